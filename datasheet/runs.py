"""Run folders of make datasheet, read for the plots and the tables."""

import csv
import re
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from bomac_meas import MeasureError
from bomac_meas.benches import check_log

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/bomac.limits.toml"
CONFIG = "signoff/bomac.toml"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# what make datasheet runs, under its output folder
RUNS = ["corners", "mismatch", "iout_sweep"]


class RunError(Exception):
    pass


def read_toml(name):
    path = ROOT / name
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


def locked_corners():
    """The locked corners, in the order of the limits file."""
    corners = read_toml(LIMITS).get("corner", [])
    if not corners:
        raise RunError(f"{LIMITS}: no corners")
    return corners


def spec_rows():
    """Every [[spec]] row of the sign-off configuration and its limits, by name."""
    rows = {}
    for name in (LIMITS, CONFIG):
        for row in read_toml(name).get("spec", []):
            rows[row["name"]] = row
    return rows


class Run:
    """One signoff sim output folder and the command recorded beside it."""

    def __init__(self, root, name):
        self.name = name
        self.folder = Path(root) / name
        command = Path(root) / f"{name}.command"
        if not (self.folder / "spec").is_dir():
            raise RunError(f"{self.folder}/spec: no such folder (run make datasheet)")
        if not command.is_file():
            raise RunError(f"{command}: no such file, so the run is not known to have finished")
        self.command = command.read_text().strip()
        if not self.command:
            raise RunError(f"{command}: empty file")
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            raise RunError(f"{values}: no such file")
        stamp = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc)
        self.finished = stamp.strftime("%Y-%m-%d %H:%M UTC")

    def bench(self, bench, where):
        """One simulation's folder, whose ngspice log must be clean."""
        folder = self.folder / "spec" / bench / where
        if not folder.is_dir():
            raise RunError(f"{folder}: no such folder")
        check_log(folder)
        return folder

    def printed(self, bench, where):
        """The figures that the bench's post step printed for one run."""
        path = self.bench(bench, where) / "post.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise RunError(f"{path}: {error}") from None
        figures = {}
        for line in lines:
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise RunError(f"{path}: not a number: {line.strip()}") from None
        if not figures:
            raise RunError(f"{path}: no figures")
        return figures

    def figure(self, bench, where, name):
        figures = self.printed(bench, where)
        if name not in figures:
            raise RunError(f"{self.bench(bench, where)}/post.log: no figure {name}")
        return figures[name]

    def values(self):
        """row -> [(where, value)] from spec/values.csv."""
        path = self.folder / "spec" / "values.csv"
        try:
            with path.open(newline="") as handle:
                reader = csv.reader(handle)
                header = next(reader, None)
                if header != VALUES_HEADER:
                    raise RunError(f"{path}: header is {header}, not {VALUES_HEADER}")
                values = {}
                for number, line in enumerate(reader, start=2):
                    if len(line) != len(VALUES_HEADER):
                        raise RunError(f"{path}:{number}: {len(line)} fields")
                    try:
                        value = float(line[2])
                    except ValueError:
                        raise RunError(f"{path}:{number}: not a number: {line[2]!r}") from None
                    values.setdefault(line[0], []).append((line[1], value))
        except OSError as error:
            raise RunError(f"{path}: {error}") from None
        return values

    def samples(self, bench, corner="tt"):
        """The folders of every mismatch sample that the bench's rows ask for."""
        counts = [row["samples"] for row in spec_rows().values()
                  if row["figure"].startswith(f"{bench}.") and "samples" in row]
        if not counts:
            raise RunError(f"no [[spec]] row takes mismatch samples of bench {bench}")
        count = max(counts)
        folders = [self.folder / "spec" / bench / f"{corner}_sample_{number}"
                   for number in range(1, count + 1)]
        missing = [folder.name for folder in folders if not folder.is_dir()]
        if missing:
            raise RunError(f"{self.folder}/spec/{bench}: {len(missing)} of {count} samples "
                           f"missing ({', '.join(missing[:5])})")
        for folder in folders:
            check_log(folder)
        return folders


def open_runs(root):
    return {name: Run(root, name) for name in RUNS}


ERRORS = (RunError, MeasureError)
