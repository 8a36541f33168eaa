"""layout/rules.py on small GDS files with known answers."""

import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


# Writing and running

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(name, draw, tops=("top",)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for top in tops:
        draw(library.new_cell(top))
    path = CASES / f"rules_{name}.gds"
    library.write_gds(path)
    return path


def measure(capsys, path, *options):
    status = rules.main([str(path), *options])
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            assert match[1] not in figures
            figures[match[1]] = float(match[2])
        else:
            assert " = " not in line
    return status, figures, lines


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


# LU.b

def nplus_and_tie(cell, gap):
    """N+ active 0.5 um wide; its far edge is gap + 0.5 um from a tall tie."""
    box(cell, ACTIV, 0, 0, 0.5, 1)
    tie = 0.5 + gap
    box(cell, ACTIV, tie, -1, tie + 1, 2)
    box(cell, PSD, tie - 0.1, -1.1, tie + 1.1, 2.1)


@pytest.mark.parametrize("far, passes", [(19, True), (21, False)])
def test_lu_b_distance(capsys, far, passes):
    path = write(f"lu_b_{far}", lambda cell: nplus_and_tie(cell, far - 0.5))
    status, figures, lines = measure(capsys, path, "--only", "lu_b")
    assert status == 0
    assert figures == {"lu_b_max_um": pytest.approx(far, abs=0.002)}
    assert (figures["lu_b_max_um"] <= rules.LU_B) == passes
    assert "(0.000, 0.500)" in lines[1]


def test_lu_b_diagonal(capsys):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 1, 1)
        box(cell, ACTIV, 13, 13, 14, 14)
        box(cell, PSD, 12.9, 12.9, 14.1, 14.1)

    status, figures, _ = measure(capsys, write("lu_b_diagonal", draw), "--only", "lu_b")
    assert status == 0
    assert figures["lu_b_max_um"] == pytest.approx(13 * 2 ** 0.5, abs=0.003)


def test_lu_b_wells(capsys):
    # a PMOS diffusion beside the N+ active is no tie, and an n-well tap is no N+ active
    def draw(cell):
        nplus_and_tie(cell, 18.5)
        box(cell, NWELL, 1.5, -2, 6, 3)
        box(cell, ACTIV, 2.5, 0, 3.5, 1)
        box(cell, PSD, 2.4, -0.1, 3.6, 1.1)
        box(cell, NWELL, -45, -2, -39, 3)
        box(cell, ACTIV, -43, 0, -41, 1)

    status, figures, _ = measure(capsys, write("lu_b_wells", draw), "--only", "lu_b")
    assert status == 0
    assert figures["lu_b_max_um"] == pytest.approx(19, abs=0.002)


def test_lu_b_without_tie_fails(capsys):
    path = write("lu_b_no_tie", lambda cell: box(cell, ACTIV, 0, 0, 0.5, 1))
    status, figures, _ = measure(capsys, path, "--only", "lu_b")
    assert status != 0 and not figures


def test_lu_b_without_nplus_fails(capsys):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 1, 1)
        box(cell, PSD, -0.1, -0.1, 1.1, 1.1)

    status, figures, _ = measure(capsys, write("lu_b_no_nplus", draw), "--only", "lu_b")
    assert status != 0 and not figures


# Wide-line spacing

def two_lines(layer, width, space, length, overlap=None):
    """Two lines side by side; overlap shifts the upper one so the run is shorter than length."""
    shift = 0 if overlap is None else length - overlap

    def draw(cell):
        box(cell, layer, 0, 0, length, width)
        box(cell, layer, shift, width + space, shift + length, 2 * width + space)
    return draw


def margin(capsys, name, draw):
    status, figures, lines = measure(capsys, write(name, draw), "--only", "wide_space")
    assert status == 0
    return figures["wide_space_margin_um"], lines


@pytest.mark.parametrize("space, expected", [(0.21, -0.01), (0.23, 0.01)])
def test_metal1_wide(capsys, space, expected):
    result, lines = margin(capsys, f"m1_{space}", two_lines(METALS["Metal1"], 0.5, space, 2))
    assert result == pytest.approx(expected, abs=1e-6)
    assert "Metal1" in lines[1] and "M1.e" in lines[1]


def test_metal1_worst_place(capsys):
    _, lines = margin(capsys, "m1_place", two_lines(METALS["Metal1"], 0.5, 0.21, 2))
    assert "(1.000, 0.605)" in lines[1]


@pytest.mark.parametrize("run, expected", [(0.9, rules.MARGIN_CAP), (1.1, -0.01)])
def test_parallel_run(capsys, run, expected):
    result, _ = margin(capsys, f"m1_run_{run}", two_lines(METALS["Metal1"], 0.5, 0.21, 3, overlap=run))
    assert result == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.23, -0.01), (0.25, 0.01)])
def test_upper_metal_wide(capsys, metal, space, expected):
    result, _ = margin(capsys, f"{metal.lower()}_{space}", two_lines(METALS[metal], 0.5, space, 2))
    assert result == pytest.approx(expected, abs=1e-6)


def test_upper_metal_narrow(capsys):
    # 0.35 um is wide on Metal1 but not on Metal2
    result, lines = margin(capsys, "metal2_narrow", two_lines(METALS["Metal2"], 0.35, 0.23, 2))
    assert result == pytest.approx(rules.MARGIN_CAP)
    assert "no pair" in lines[1]


@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.5, -0.1), (0.7, 0.1)])
def test_ten_micron_class(capsys, metal, space, expected):
    result, lines = margin(capsys, f"{metal.lower()}_10um_{space}", two_lines(METALS[metal], 10.5, space, 12))
    assert result == pytest.approx(expected, abs=1e-6)
    assert ".f)" in lines[1]


@pytest.mark.parametrize("space, expected", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2(capsys, space, expected):
    result, lines = margin(capsys, f"topmetal2_{space}", two_lines(METALS["TopMetal2"], 5.5, space, 52))
    assert result == pytest.approx(expected, abs=1e-6)
    assert "TM2.bR" in lines[1]


def test_no_metal_fails(capsys):
    status, figures, _ = measure(capsys, write("no_metal", lambda cell: box(cell, ACTIV, 0, 0, 1, 1)),
                                 "--only", "wide_space")
    assert status != 0 and not figures


# Files and cells

def test_bench_command():
    def draw(cell):
        nplus_and_tie(cell, 18.5)
        two_lines(METALS["Metal1"], 0.5, 0.23, 2)(cell)

    result = run_script(write("both", draw))
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines() if FIGURE.match(line))
    assert figures == {"lu_b_max_um": "19.000", "wide_space_margin_um": "0.010"}


def port_labels(*names):
    def draw(cell):
        nplus_and_tie(cell, 5)
        two_lines(METALS["Metal1"], 0.5, 0.23, 2)(cell)
        for index, name in enumerate(names):
            cell.add(gdstk.Label(name, (index, 3), layer=8, texttype=25))
    return draw


@pytest.mark.parametrize("ports, status", [("vdd out", 0), ("vdd out en", 1)])
def test_netlist_ports(ports, status):
    netlist = CASES / "rules_netlist.spice"
    netlist.write_text(f"* extracted\n.subckt top {ports}\nR1 vdd out 1k\n.ends top\n")
    result = run_script(write("ports", port_labels("vdd", "out")), "--netlist", netlist)
    assert result.returncode == status
    assert ("no pin label for port en" in result.stderr) == bool(status)


def test_netlist_names_the_cell():
    netlist = CASES / "rules_other.spice"
    netlist.write_text(".subckt other vdd\n.ends other\n")
    result = run_script(write("other", port_labels("vdd")), "--netlist", netlist)
    assert result.returncode == 1 and "has no cell other" in result.stderr


@pytest.mark.parametrize("text", [None, "* no subcircuit here\n"])
def test_netlist_missing_or_without_subckt(text):
    netlist = CASES / "rules_bad.spice"
    netlist.unlink(missing_ok=True)
    if text is not None:
        netlist.write_text(text)
    result = run_script(write("bad", port_labels("vdd")), "--netlist", netlist)
    assert result.returncode == 1 and "rules.py:" in result.stderr


def test_missing_gds():
    result = run_script(CASES / "rules_absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and not result.stdout


def test_garbled_gds():
    path = CASES / "rules_garbled.gds"
    path.write_bytes(random.Random(7).randbytes(2048))
    result = run_script(path)
    assert result.returncode != 0 and not result.stdout


def test_truncated_gds():
    whole = write("whole", lambda cell: box(cell, METALS["Metal1"], 0, 0, 1, 1)).read_bytes()
    path = CASES / "rules_truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_script(path)
    assert result.returncode != 0 and not result.stdout


def test_two_top_cells(capsys):
    path = write("two_tops", two_lines(METALS["Metal1"], 0.5, 0.21, 2), tops=("one", "two"))
    status, figures, _ = measure(capsys, path, "--only", "wide_space")
    assert status != 0 and not figures
    status, figures, _ = measure(capsys, path, "--only", "wide_space", "--cell", "two")
    assert status == 0 and figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)


def test_missing_cell(capsys):
    path = write("one_top", two_lines(METALS["Metal1"], 0.5, 0.21, 2))
    status, figures, _ = measure(capsys, path, "--cell", "nosuchcell")
    assert status != 0 and not figures
