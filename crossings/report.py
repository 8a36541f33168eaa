#!/usr/bin/env python3
"""Write doc/crossings.rst from the output folder of a crossings run."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"sample (\d+)")
SAMPLES_A_LINE = 10


class ReportError(Exception):
    pass


# Configuration

def read_config(path, seen=()):
    path = Path(path)
    if path in seen:
        raise ReportError(f"{path}: included twice")
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]

    corners, rows = [], []
    for name in included:
        inner_corners, inner_rows = read_config(name, seen + (path,))
        corners += inner_corners
        rows += inner_rows
    corners += [dict(corner, origin=str(path)) for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


# Run output

def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise ReportError(f"{path}: the spec check did not run")
    return report


def read_table(run):
    path = run / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None

    def cells(number):
        line = lines[number].strip()
        if not (line.startswith("|") and line.endswith("|")):
            raise ReportError(f"{path}:{number + 1}: not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(0) != TABLE_HEADER:
        raise ReportError(f"{path}: not the table of a spec check")
    table = []
    for number in range(2, len(lines)):
        if not lines[number].strip():
            continue
        row = cells(number)
        if len(row) != len(TABLE_HEADER):
            raise ReportError(f"{path}:{number + 1}: {len(row)} cells, not {len(TABLE_HEADER)}")
        table.append(dict(zip(TABLE_HEADER, row)))
    return table


def read_values(run, rows, corners):
    path = run / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            records = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise ReportError(f"{path}: {error}") from None
    if not records or records[0] != VALUES_HEADER:
        raise ReportError(f"{path}: not the values of a spec check")
    if len(records) == 1:
        raise ReportError(f"{path}: the run measured no figure")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise ReportError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        if name not in rows:
            raise ReportError(f"{path}:{number}: row {name} is not in the configuration")
        corner, _, point = where.partition(" ")
        corner = corner.rstrip(",")
        if corner not in corners:
            raise ReportError(f"{path}:{number}: {where!r} names no corner of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {text!r} is not a number") from None
        values.setdefault(name, []).append({"corner": corner, "point": point.lstrip(", "),
                                            "where": where, "value": value, "text": text,
                                            "unit": unit, "netlist": netlist})
    return values


def run_date(run):
    stamp = (run / "report.json").stat().st_mtime
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def checkout():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git cannot name the checkout: {error}") from None
    files = sorted(line[3:] for line in changed.splitlines())
    return commit, files


# Judging a single figure against its row, for the detail tables only

def missed(row, value):
    if not math.isfinite(value):
        return True
    if "min" in row and value < row["min"]:
        return True
    return "max" in row and value > row["max"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


# reStructuredText

def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            mark = "   * -" if index == 0 else "     -"
            out.append(f"{mark} {cell}" if str(cell) else mark)
    out.append("")
    return out


def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def point_label(point):
    # loads print as farads (cload=5e-12)
    match = re.fullmatch(r"cload=([-+.e0-9]+)", point)
    if match:
        return f"{float(match.group(1)) * 1e12:g} pF"
    return point or "Value"


def heading(text, mark):
    return [text, mark * len(text), ""]


def cell(entry, row):
    text = number(entry["value"])
    return f"**{text}** (missed)" if missed(row, entry["value"]) else text


def detail(row, entries, corners):
    names = [corner["name"] for corner in corners]
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner["process"] == "tt"]
        expected = row.get("corners", typical)
    else:
        expected = row.get("corners", names)
    present = [name for name in names if any(e["corner"] == name for e in entries)]
    absent = [name for name in expected if name not in present]

    lines = []
    if entries and all(SAMPLE.fullmatch(e["point"]) for e in entries):
        for corner in present:
            samples = sorted((int(SAMPLE.fullmatch(e["point"]).group(1)), e)
                             for e in entries if e["corner"] == corner)
            for start in range(0, len(samples), SAMPLES_A_LINE):
                chunk = samples[start:start + SAMPLES_A_LINE]
                lines.append([corner, f"{chunk[0][0]} to {chunk[-1][0]}",
                              ", ".join(cell(e, row) for _, e in chunk)])
        header = ["Corner", "Samples", "Figures"]
    else:
        points = list(dict.fromkeys(e["point"] for e in entries))
        for corner in present:
            found = {e["point"]: e for e in entries if e["corner"] == corner}
            lines.append([corner] + [cell(found[p], row) if p in found else "no figure"
                                     for p in points])
        header = ["Corner"] + [point_label(p) for p in points]

    out = list_table(header, lines) if lines else []
    if absent:
        out += [f"No figure at {', '.join(absent)}.", ""]
    return out


def write(args):
    run = Path(args.run)
    corners, rows = read_config(args.config)
    corner_names = [corner["name"] for corner in corners]
    if len(set(corner_names)) != len(corner_names):
        raise ReportError(f"{args.config}: a corner is named twice")
    by_name = {row["name"]: row for row in rows}
    by_about = {row.get("about", row["name"]): row for row in rows}
    if len(by_about) != len(rows):
        raise ReportError(f"{args.config}: two rows share an about text")

    report = read_report(run)
    table = read_table(run)
    values = read_values(run, by_name, corner_names)
    for line in table:
        if line["Row"] not in by_about:
            raise ReportError(f"spec/table.md: row {line['Row']!r} is not in the configuration")
    listed = {line["Row"] for line in table}
    for about in by_about:
        if about not in listed:
            raise ReportError(f"spec/table.md: no line for row {about!r}")
    date = run_date(run)
    commit, changed = checkout()

    own = str(Path(args.config))
    crossing_names = [c["name"] for c in corners if c["origin"] == own]
    out = [".. generated by crossings/report.py from the output of make crossings;"
           " edit the generator, not this file", ""]
    out += heading("BOMAC at the crossings", "=")
    locked = len(corners) - len(crossing_names)
    out += [f"Every testbench of the sign-off configuration was run at the corners below by "
            f"``make crossings``, which runs ``{args.command}``. The run of {date} used signoff "
            f"{report['version']} and the schematic netlists of commit {commit}."]
    if changed:
        out[-1] += f" These files differed from the commit: {', '.join(changed)}."
    out += ["", f"The crossings add {len(crossing_names)} corners to the {locked} locked sign-off "
            f"corners, which the run repeats for comparison. The run is kept out of CI.", ""]
    out += [f"The run ended SIGNOFF {report['verdict']}.", ""]

    out += heading("Corners", "-")
    lines = []
    for corner in corners:
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                      f"{corner['temp']:g}", passives,
                      "crossing" if corner["name"] in crossing_names else "locked sign-off"])
    out += list_table(["Corner", "MOS", "VDD (V)", "Temp (C)", "Res/cap/HBT", "Kind"], lines)

    out += heading("Rows", "-")
    out += ["The worst value of each row over every corner, load and sample, as signoff's "
            "table gives it.", ""]
    lines = [[escape(line[key]) for key in ("Row", "Limit", "Worst", "Unit", "Where", "Status")]
             for line in table]
    out += list_table(["Row", "Limit", "Worst", "Unit", "Where", "Status"], lines,
                      [30, 12, 10, 8, 22, 18])

    out += heading("Failures", "-")
    failures = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") != "pass":
                failures.append(f"- {check} {item.get('name', '')}: {escape(item.get('text', ''))}")
    out += failures or ["No check failed."]
    out += [""]
    notes = [f"- {check}: {escape(note)}" for check, result in report["checks"].items()
             for note in result.get("notes", [])]
    if notes:
        out += ["signoff's notes:", ""] + notes + [""]

    out += heading("Figures beyond a limit", "-")
    misses = []
    for name, row in by_name.items():
        for entry in values.get(name, []):
            if missed(row, entry["value"]):
                kind = " (stretch)" if row.get("stretch") else ""
                misses.append([f"{name}{kind}", entry["where"],
                               f"{number(entry['value'])} {entry['unit']}", limit_text(row)])
    if misses:
        out += ["Each figure that lies beyond its row's limit, stretch rows included. "
                "A statistic row is judged on its statistic alone.", ""]
        out += list_table(["Row", "Where", "Figure", "Limit"], misses, [24, 36, 18, 22])
    else:
        out += ["Every figure lies within its row's limit.", ""]

    out += heading("Figures by row and corner", "-")
    for name, row in by_name.items():
        title = row.get("about", name)
        out += heading(f"{name}", "~")
        kind = " Stretch row." if row.get("stretch") else ""
        out += [f"{title}, {limit_text(row)} {row.get('unit', '')}.{kind}", ""]
        out += detail(row, values.get(name, []), corners)

    target = ROOT / args.output
    temporary = target.with_suffix(".tmp")
    temporary.write_text("\n".join(out).rstrip() + "\n")
    temporary.replace(target)
    print(f"wrote {args.output}: {len(table)} rows, "
          f"{sum(len(v) for v in values.values())} figures, {len(misses)} beyond a limit")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's --out folder")
    parser.add_argument("--config", default="crossings/bomac_crossings.toml")
    parser.add_argument("--command", required=True, help="the signoff command of the run")
    parser.add_argument("--output", default="doc/crossings.rst")
    args = parser.parse_args()
    try:
        write(args)
    except ReportError as error:
        print(f"crossings/report.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
