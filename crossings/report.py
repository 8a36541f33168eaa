#!/usr/bin/env python3
"""Write doc/crossings.rst from the output folder of a crossings run."""

import argparse
import csv
import fnmatch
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

# the top cell, and the first line of a netlist that Magic extracted
TOP_CELL = ("bomac", "spice/bomac.spice")
EXTRACTED = re.compile(r"extracted by magic", re.IGNORECASE)
LAYOUT_SCRIPT = "layout"

# inputs besides the netlists, judged by the checkout when the report is written
OTHER_INPUTS = ["benches", "bomac_meas", "signoff/*.toml", "crossings/*.toml"]

# ngspice lines that void a run or hint at a bad operating point
TROUBLE = re.compile(r"error|too small|singular|not converge|no convergence|abort|fail",
                     re.IGNORECASE)
STEPPING_FAILED = re.compile(r"Warning: (Dynamic|True) gmin stepping failed")
OSDI_WARNING = re.compile(r"OSDI\(debug\) (\S+): WARNING: (.*)")

# worst figures of the first cut's review run at the crossings: row, figure, place
FIRST_CUT = [
    ("ugb", "211", {"process": "ss", "vdd": 1.08, "temp": 70, "passives": "wcs"}),
    ("gain_margin_20k", "17.0", {"process": "ff", "vdd": 1.32, "temp": 0, "cload": 5e-12}),
    ("noise_1k", "298", {"process": "ff", "vdd": 1.08, "temp": 70}),
    ("dc_gain", "70.7", {"process": "ff", "vdd": 1.08, "temp": 70}),
]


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

    config = {"corners": [], "rows": [], "library": {}, "names": []}
    for name in included:
        inner = read_config(name, seen + (path,))
        config["corners"] += inner["corners"]
        config["rows"] += inner["rows"]
        config["library"].update(inner["library"])
        config["names"] += inner["names"]
    config["corners"] += [dict(corner, origin=str(path)) for corner in data.get("corner", [])]
    config["rows"] += data.get("spec", [])
    config["library"].update(data.get("library", {}))
    config["names"].append(data.get("name", path.stem))
    return config


def read_pending():
    # the sign-off configuration's open items, to explain a failure the crossings share
    path = ROOT / "signoff" / "pending"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        return {}
    pending = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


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


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True,
                              text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git {' '.join(args)}: {error}") from None


def significant(text):
    # netlist lines as ngspice reads them, without comments, blank lines or spacing
    lines = []
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(" ".join(line.split()).casefold())
    return lines


def top_cell(deck, name):
    lines, inside = [], False
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
        if inside and words[:2] == [".ends", name]:
            return "\n".join(lines)
    return None


def simulated_circuit(run, library, commit):
    """The netlists that the run simulated, against the commit's sources.
    Returns the kinds of netlist copied and a list of differences."""
    folder = run / "netlists"
    copies = sorted(folder.glob("*.spice"))
    if not copies:
        raise ReportError(f"{folder}: no netlist was copied by the run")
    schematic = library.get("schematic")
    if isinstance(schematic, str):
        sources = {}
    elif isinstance(schematic, list) and all(isinstance(path, str) for path in schematic):
        sources = {Path(path).stem: path for path in schematic}
    else:
        raise ReportError("[library] schematic is neither a path pattern nor a list of paths")

    kinds, differences, extracted = set(), [], {}
    for copy in copies:
        cell, _, kind = copy.name.removesuffix(".spice").partition(".")
        text = copy.read_text()
        if EXTRACTED.search(text.split("\n", 1)[0]):
            kinds.add("extracted")
            extracted[cell] = significant(top_cell(text, cell) or "")
            continue
        kinds.add(kind or "plain")
        if kind != "schematic":
            continue
        source = sources.get(cell) or schematic.format(cell=cell)
        committed = git("show", f"{commit}:{source}")
        if significant(committed) != significant(text):
            differences.append(f"{source} (as {copy.name})")

    # every deck must hold the top cell that the run copied, or the committed schematic
    name, source = TOP_CELL
    if name in extracted:
        expected, label = extracted[name], f"netlists/{name}.spice"
    else:
        expected, label = significant(git("show", f"{commit}:{source}")), source
    decks = sorted((run / "spec").glob("*/*/run.sp"))
    if not decks:
        raise ReportError(f"{run}/spec: no deck was written by the run")
    unlike = []
    for deck in decks:
        text = deck.read_text()
        cells = deck.parent / "cells.spice"
        if cells.is_file():
            text += "\n" + cells.read_text()
        found = top_cell(text, name)
        if found is None or significant(found) != expected:
            unlike.append(deck.parent.name)
    if unlike:
        differences.append(f"{label} in {len(unlike)} of {len(decks)} decks")
    return kinds, differences


def checkout():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *OTHER_INPUTS)
    return commit, sorted(line[3:] for line in changed.splitlines())


def corner_of(folder, names):
    matches = [name for name in names if folder == name or folder.startswith(name + "_")]
    return max(matches, key=len) if matches else None


def read_runs(run, names):
    """Each simulation's bench and corner, and what its ngspice log says."""
    benches, logs = {}, []
    for bench in sorted(path for path in (run / "spec").iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(folder.name, names)
            if corner is None:
                raise ReportError(f"{folder}: names no corner of the configuration")
            entry = benches.setdefault(bench.name, {"corners": [], "runs": 0})
            entry["runs"] += 1
            if corner not in entry["corners"]:
                entry["corners"].append(corner)
            logs.extend(read_log(path, run / "spec") for path in deck_logs(folder))
    if not logs:
        raise ReportError(f"{run}/spec: no simulation was run")
    return benches, logs


def deck_logs(folder):
    """The ngspice logs of one simulation folder: its own run.log, or for a project
    command (command.log beside its decks) the run.log of each deck it ran."""
    if (folder / "run.log").exists() or not (folder / "command.log").exists():
        return [folder / "run.log"]
    decks = sorted(folder.glob("*/run.log"))
    return decks if decks else [folder / "run.log"]


def read_log(path, spec=None):
    name = str(path.parent.relative_to(spec)) if spec else path.parent.name
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        return {"path": path, "name": name, "missing": str(error)}
    log = {"path": path, "name": name, "analyses": 0, "stepping": 0, "stepped": 0,
           "sourced": 0, "trouble": [], "searching": set(), "after": []}
    search = False
    for line in lines:
        warning = OSDI_WARNING.match(line)
        if warning:
            # warnings are kept apart from trouble: they name the device, not a failure
            if search:
                log["searching"].add((warning.group(1), warning.group(2).strip()))
            else:
                log["after"].append(line.strip())
            continue
        if line.startswith("Doing analysis"):
            log["analyses"] += 1
        if line.startswith("Using SPARSE"):
            search = True
        if "Starting dynamic gmin stepping" in line:
            log["stepping"] += 1
        if "gmin stepping completed" in line:
            log["stepped"] += 1
        if "Source stepping completed" in line:
            log["sourced"] += 1
        if re.search(r"gmin stepping completed|Source stepping completed|"
                     r"Initial Transient Solution|No. of Data Rows", line):
            search = False
        if STEPPING_FAILED.search(line):
            # a failed gmin stepping is counted against the source stepping that follows
            continue
        if TROUBLE.search(line):
            log["trouble"].append(line.strip())
    return log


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

def simple_table(header, lines):
    rows = [[str(cell) for cell in line] for line in [header] + lines]
    for row in rows[1:]:
        if not row[0]:
            raise ReportError("a table line has an empty first cell")
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, text(rows[0]), rule] + [text(row) for row in rows[1:]] + [rule, ""]


def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def point_label(point):
    # loads print as farads (cload=5e-12)
    match = re.fullmatch(r"cload=([-+.e0-9]+)", point)
    if match:
        return f"{float(match.group(1)) * 1e12:g} pF"
    return point or "Value"


def where_label(where):
    corner, _, point = where.partition(" ")
    return f"{corner} {point_label(point)}" if point.startswith("cload=") else where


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

    out = simple_table(header, lines) if lines else []
    if absent:
        out += [f"No figure at {', '.join(absent)}.", ""]
    return out


def runs_section(benches, logs, names):
    out = heading("Runs", "-")
    lines = []
    for bench, entry in benches.items():
        where = (f"all {len(names)}" if len(entry["corners"]) == len(names)
                 else ", ".join(entry["corners"]))
        lines.append([bench, where, entry["runs"]])
    out += simple_table(["Testbench", "Corners", "Runs"], lines)

    missing = [log for log in logs if "missing" in log]
    found = [log for log in logs if "missing" not in log]
    analyses = sum(log["analyses"] for log in found)
    stepping = sum(log["stepping"] for log in found)
    unfinished = [log for log in found if log["stepped"] != log["stepping"]]
    # gmin stepping that failed, after which source stepping found the operating point
    sourced = [log for log in unfinished
               if log["sourced"] >= log["stepping"] - log["stepped"]]
    unfinished = [log for log in unfinished if log not in sourced]
    troubled = [log for log in found if log["trouble"]]
    text = (f"The {len(logs)} ngspice runs ran {analyses} analyses. {stepping} of them "
            f"started dynamic gmin stepping to find their operating point")
    text += (", and every stepping completed." if not unfinished and not sourced else
             f"; in {len(sourced)} logs a gmin stepping failed and source stepping then "
             f"found the operating point ({', '.join(log['name'] for log in sourced)})"
             if not unfinished else
             f", which did not complete in {len(unfinished)} logs.")
    if sourced and not unfinished:
        text += "."
    if not troubled and not missing and not unfinished:
        text += " No log reports an error, a time step too small or a failed convergence."
    out += [text, ""]

    problems = ([f"- {log['name']}: no log ({log['missing']})" for log in missing]
                + [f"- {log['name']}: gmin stepping started {log['stepping']} "
                   f"times, completed {log['stepped']}, and source stepping completed "
                   f"{log['sourced']}" for log in unfinished]
                + [f"- {log['name']}: {escape(line)}"
                   for log in troubled for line in log["trouble"]])
    if problems:
        out += ["These logs need a look:", ""] + problems + [""]

    devices = sorted({device for log in found for device, _ in log["searching"]})
    if devices:
        warned = sum(1 for log in found if log["searching"])
        inside = [device for device in devices if ".xdut." in device]
        kinds = sorted({message for log in found for _, message in log["searching"]})
        text = (f"{warned} logs hold OSDI warnings from {', '.join(devices)}, all printed "
                f"while the operating point was still being searched for. They read: "
                f"{'; '.join(escape(kind) for kind in kinds)}.")
        text += (f" Of these, {', '.join(inside)} lie inside the amplifier." if inside else
                 " None of these devices lies inside the amplifier (xdut).")
        out += [text, ""]
    after = [(log, line) for log in found for line in log["after"]]
    if after:
        out += ["These warnings come after an operating point was found:", ""]
        out += [f"- {log['name']}: {escape(line)}" for log, line in after]
        out += [""]
    elif devices:
        out[-2] += " No warning follows a converged operating point."
    return out


def place_text(place):
    parts = [place["process"], f"{place['vdd']:g} V", f"{place['temp']:g} C"]
    if "passives" in place:
        parts.append(place["passives"])
    if "cload" in place:
        parts.append(f"{place['cload'] * 1e12:g} pF")
    return ", ".join(parts)


def at_place(entries, place, corners):
    # the run's figure at the first cut's place, the worst one if several corners match
    names = [corner["name"] for corner in corners
             if corner["process"] == place["process"] and corner["vdd"] == place["vdd"]
             and corner["temp"] == place["temp"]
             and ("passives" not in place or all(corner.get(key) == place["passives"]
                                                 for key in ("res", "cap", "hbt")))]
    chosen = [entry for entry in entries if entry["corner"] in names]
    if "cload" in place:
        chosen = [entry for entry in chosen
                  if entry["point"] == f"cload={place['cload']:g}"]
    return chosen


def comparison_section(by_name, values, corners):
    out = heading("Against the first cut", "-")
    out += ["The review of the first cut (Design review of the BOMAC plan, Review of the "
            "first cut) ran six of these crossings and held every binding row there. Its "
            "worst figures stand below "
            "beside this run's worst and this run's figure at the same place.", ""]
    lines = []
    for name, figure, place in FIRST_CUT:
        row = by_name.get(name)
        entries = values.get(name, [])
        if row is None or not entries:
            raise ReportError(f"row {name} of the first cut's figures has no figure in the run")
        pick = min if "min" in row else max
        worst = pick(entries, key=lambda e: e["value"])
        here = at_place(entries, place, corners)
        here_text = "not run"
        if here:
            entry = pick(here, key=lambda e: e["value"])
            here_text = f"{number(entry['value'])} ({where_label(entry['where'])})"
        lines.append([name, row.get("unit", ""), f"{figure} ({place_text(place)})",
                      f"{number(worst['value'])} ({where_label(worst['where'])})", here_text])
    out += simple_table(["Row", "Unit", "First cut, worst", "This run, worst",
                         "This run, same place"], lines)
    return out


def expected_figures(row, corners):
    names = [corner["name"] for corner in corners]
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner["process"] == "tt"]
        count = len(row.get("corners", typical))
        return count if row.get("statistic") else count * row["samples"]
    loads = row.get("at", {}).get("cload", [None])
    loads = loads if isinstance(loads, list) else [loads]
    return len(row.get("corners", names)) * len(loads)


def coverage_text(by_name, values, corners):
    short = [f"{name} ({len(values.get(name, []))} of {expected_figures(row, corners)})"
             for name, row in by_name.items()
             if len(values.get(name, [])) < expected_figures(row, corners)]
    if not short:
        return "Every row has a figure at every corner, load and sample that it is held to."
    return (f"Every row has a figure at every corner, load and sample that it is held to, "
            f"except {', '.join(short)}.")


def write(args):
    run = Path(args.run)
    config = read_config(args.config)
    corners, rows = config["corners"], config["rows"]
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
    schematic = config["library"].get("schematic", "")
    sources = (schematic if isinstance(schematic, list) else [schematic]) + [TOP_CELL[1]]
    if config["library"].get("layout"):
        sources.append(f"{LAYOUT_SCRIPT}/bomac.py")
    folders = sorted({str(Path(source).parent) for source in sources})
    netlist_commit = git("log", "-1", "--format=%h", commit, "--", *folders).strip() or commit
    kinds, differences = simulated_circuit(run, config["library"], netlist_commit)
    benches, logs = read_runs(run, corner_names)
    pending = read_pending()

    own = str(Path(args.config))
    crossing_names = [c["name"] for c in corners if c["origin"] == own]
    locked = len(corners) - len(crossing_names)
    out = [".. generated by crossings/report.py from the output of make crossings;"
           " edit the generator, not this file", ""]
    out += heading("BOMAC at the crossings", "=")
    extremes = sum(1 for c in corners if c["name"] not in crossing_names and c["process"] != "tt")
    out += [f"BOMAC is signed off at {locked} locked corners, typical and {extremes} where "
            f"process, supply and temperature are taken to their extremes together. This run "
            f"adds the {len(crossing_names)} crossings of those ranges, where they pull against "
            f"each other or against the passives, and it is kept out of CI. Its configuration "
            f"includes the sign-off one, whose corners cannot be left out, so the locked "
            f"corners are run again alongside.", ""]
    text = (f"The run was ``{args.command}``, finished on {date}, with signoff "
            f"{report['version']}, on the {' and '.join(sorted(kinds))} netlists of "
            f"commit {netlist_commit}, the last to change {' and '.join(f + '/' for f in folders)}.")
    if "extracted" in kinds:
        edited = git("status", "--porcelain", "--untracked-files=no", "--", *folders)
        differences += sorted(f"{line[3:]} (edited in the checkout)" for line in edited.splitlines())
        text += (" The extracted netlist is Magic's extraction of the GDS that layout/bomac.py "
                 "wrote, which this report cannot compare with the commit itself. It checks "
                 "that every deck simulated the copy of that extraction and that the "
                 "checkout's sources of it equal the commit's.")
    if differences:
        text += f" These netlists differ from the commit: {', '.join(differences)}."
    elif "extracted" in kinds:
        text += " Every deck holds the extraction, and the sources are unchanged."
    else:
        text += " Every netlist the run simulated equals the commit's."
    if changed:
        text += (f" When this file was written, these other inputs differed from the "
                 f"commit: {', '.join(changed)}.")
    out += [text, "", f"The run ended SIGNOFF {report['verdict']}.", ""]

    out += heading("Corners", "-")
    lines = []
    for corner in corners:
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                      f"{corner['temp']:g}", passives,
                      "crossing" if corner["name"] in crossing_names else "locked sign-off"])
    out += simple_table(["Corner", "MOS", "VDD (V)", "Temp (C)", "Res/cap/HBT", "Kind"], lines)

    out += runs_section(benches, logs, corner_names)
    out += [coverage_text(by_name, values, corners), ""]

    out += heading("Rows", "-")
    out += ["The worst value of each row over every corner, load and sample, as signoff's "
            "table gives it.", ""]
    names = {row.get("about", row["name"]): row["name"] for row in rows}
    lines = [[names[line["Row"]], escape(line["Limit"]), line["Worst"] or "none",
              line["Unit"], escape(where_label(line["Where"])) or "nowhere",
              escape(line["Status"])] for line in table]
    out += simple_table(["Row", "Limit", "Worst", "Unit", "Where", "Status"], lines)

    out += comparison_section(by_name, values, corners)

    out += heading("Failures", "-")
    failures = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") == "pass":
                continue
            text = f"- {check} {item.get('name', '')}: {escape(item.get('text', ''))}"
            keys = [key for key in pending for name in config["names"]
                    if fnmatch.fnmatchcase(f"{name}:{check}:{item.get('name', '')}", key)]
            if keys:
                text += (f". The sign-off configuration lists it as open ({keys[0]}): "
                         f"{escape(pending[keys[0]])}.")
            failures.append(text)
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
                misses.append([f"{name}{kind}", where_label(entry["where"]),
                               f"{number(entry['value'])} {entry['unit']}", limit_text(row)])
    if misses:
        out += ["Each figure that lies beyond its row's limit, stretch rows included. "
                "A statistic row is judged on its statistic alone.", ""]
        out += simple_table(["Row", "Where", "Figure", "Limit"], misses)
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
