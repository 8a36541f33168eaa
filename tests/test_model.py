"""The model testbench's decks, netlist reading and transient figures."""

import math

import numpy as np
import pytest

from bomac_meas import MeasureError
from bomac_meas import model

NETLIST = """\
.subckt bomac vdd vss inp inn out ibias en
X7 fn2 out cap_cmim l=57.7u w=57.7u
X115 fp2 out cap_cmim l=57.7u w=57.7u
X9 vbn vss cap_cmim l=10u w=10u
.ends bomac
"""


def test_compose_puts_the_cells_in_place_of_the_schematic(tmp_path):
    deck = model.compose("wake.sp", ["/a/cells.spice"], "/a/header.spice", flat=True)
    lines = deck.splitlines()
    assert lines[0].startswith("BOMAC wake")
    assert lines[1] == ".include /a/header.spice"
    assert ".include /a/cells.spice" in lines
    assert "$ROOT/spice/bomac.spice" not in deck
    assert "v(xdut.xclassab_vabp)" in deck and "v(xdut.xclassab.vabp)" not in deck


def test_compose_keeps_block_probes_for_a_hierarchical_netlist():
    deck = model.compose("wake.sp", ["cells.spice"], "header.spice")
    assert "v(xdut.xclassab.vabp)" in deck


def test_extracted_netlist_is_flat(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(NETLIST)
    assert model.is_flat(flat)
    blocks = tmp_path / "blocks.spice"
    blocks.write_text(NETLIST + ".subckt bomac_stage1 a b\n.ends bomac_stage1\n")
    assert not model.is_flat(blocks)


def test_compensation_sums_the_two_capacitors_on_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    side = 57.7
    expected = 2 * (side * side * 1.5e-15 + 4 * side * 40e-18)
    assert model.compensation(netlist, 1.5e-15) == pytest.approx(expected)


def test_compensation_refuses_a_netlist_without_both(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("X115 fp2 out", "X115 fp2 gp"))
    with pytest.raises(MeasureError, match="found 1"):
        model.compensation(netlist, 1.5e-15)


def write_tran(path, vdd=1.2, wake_tau=1.5e-6, slew=0.1e6):
    """A record like model_tran's: enable at 5 us, the output rising to 0.4 V as an
    exponential, and steps to 0.15 V and back as ramps of the given slew (V/s)."""
    t = np.arange(0, 100e-6 + 5e-9, 10e-9)
    en = np.where(t < 5e-6, 0.0, vdd)
    out = np.where(t < 5e-6, 0.0, 0.4 * (1 - np.exp(-(t - 5e-6) / wake_tau)))
    down = np.clip(0.4 - slew * (t - 60e-6), 0.15, 0.4)
    up = np.clip(0.15 + slew * (t - 80e-6), 0.15, 0.4)
    out = np.where(t >= 60e-6, down, out)
    out = np.where(t >= 80e-6, up, out)
    idd = np.where(t < 5e-6, -2e-9, -5e-6)
    ibias = np.full_like(t, 0.55)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e} {e:.9e}"
                     for a, b, c, d, e in zip(t, out, en, ibias, idd))
    path.write_text(" time v(out) v(en) v(ibias) vdd#branch\n" + rows + "\n")


def test_transient_figures_of_a_known_record(tmp_path):
    write_tran(tmp_path / "model_tran.txt")
    figures = model.transient(tmp_path, 1.2)
    assert figures["wake_us"] == pytest.approx(1.5 * math.log(0.4 / 4e-3), rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(5.0)
    assert figures["ipd_na"] == pytest.approx(2.0)
    assert figures["vbias"] == pytest.approx(0.55)
    assert figures["slew_up_v_per_us"] == pytest.approx(0.1, rel=1e-3)
    assert figures["slew_down_v_per_us"] == pytest.approx(0.1, rel=1e-3)


def test_transient_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.transient(tmp_path, 1.2)


def test_transient_refuses_a_garbled_record(tmp_path):
    write_tran(tmp_path / "model_tran.txt")
    text = (tmp_path / "model_tran.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "model_tran.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.transient(tmp_path, 1.2)


def test_transient_refuses_a_short_record(tmp_path):
    write_tran(tmp_path / "model_tran.txt")
    text = (tmp_path / "model_tran.txt").read_text().splitlines()
    (tmp_path / "model_tran.txt").write_text("\n".join(text[:7000]) + "\n")
    with pytest.raises(MeasureError, match="before"):
        model.transient(tmp_path, 1.2)


def test_bench_fails_without_its_netlist(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    status = model.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err


def test_compose_writes_the_start_in_with_extracted_names():
    deck = model.compose("loop.sp", ["cells.spice"], "header.spice", flat=True)
    assert ".include $ROOT" not in deck and "benches/start.spice" not in deck.split("\n", 2)[1]
    assert "v(xdut.xclassab_vabn)={ns_vabn}" in deck
    assert "let ns = v(xdut.xclassab_vabn)[k]" in deck
    assert "xdut.xclassab.vabn" not in deck


def test_compose_leaves_the_start_out_for_cells_without_inner_nodes():
    deck = model.compose("loop.sp", ["model.spice"], "header.spice", start=False)
    assert ".param settle=0" in deck
    assert ".nodeset" not in deck and "ns_" not in deck
    assert "alterparam settle" not in deck
    control = deck[deck.index(".control"):]
    # the loop's own lines stay: three states, each reset before its analyses
    assert control.count("reset") == 1 and "foreach state 0 1 2" in control
    assert "ac dec 40 0.01 1g" in control


def test_compose_leaves_the_start_out_of_a_powered_down_deck_for_cells_without_inner_nodes():
    deck = model.compose("model_tran.sp", ["model.spice"], "header.spice", start=False)
    assert ".nodeset" not in deck and "ns_" not in deck
    flat = model.compose("model_tran.sp", ["cells.spice"], "header.spice", flat=True)
    assert "v(xdut.xready_det_ng)={ns_det_ng}" in flat and "ns_det_ng=0" in flat


def test_a_start_without_its_reset_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/bomac.spice\n.include $ROOT/benches/start.spice\n"
                    ".control\n* start: settle\nalterparam settle = 1\nalterparam settle = 0\n.endc\n")
    with pytest.raises(model.MeasureError):
        model.compose(deck, ["cells.spice"], "header.spice", start=False)
