"""The bench start (benches/start.spice): power-down levels by default, and every deck that
settles a transient for it copies every nodeset."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
START = (ROOT / "benches" / "start.spice").read_text()


def joined(text):
    """The deck's lines with SPICE continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


NODESETS = dict(re.findall(r"v\(([\w.]+)\)=\{(ns_\w+)\}", joined(START)))
DEFAULTS = dict(re.findall(r"\b(ns_\w+)=(\{vdd\}|0)(?=\s|$)", joined(START)))
POWERDOWN = {node: DEFAULTS[param] for node, param in NODESETS.items()}
USERS = sorted(p.name for p in (ROOT / "benches").glob("*.sp") if "benches/start.spice" in p.read_text())
SETTLERS = sorted(p.name for p in (ROOT / "benches").glob("*.sp") if "alterparam settle = 1" in p.read_text())


def test_start_covers_the_bomac_instance():
    # 15 nets of the top cell, 27 inside its blocks, and the output
    assert len(NODESETS) == 43
    assert len(set(NODESETS.values())) == 43
    assert set(DEFAULTS) == set(NODESETS.values())


def test_power_down_levels_are_the_switched_rails():
    # the enable's clamps hold these nodes at vdd in power-down, and every other node starts from 0
    high = {n for n, level in POWERDOWN.items() if level == "{vdd}"}
    assert {"xdut.enb_i", "xdut.vbp", "xdut.vbpc", "xdut.gp", "xdut.fp2", "xdut.ready_b", "xdut.boost"} <= high
    assert not high & {"xdut.en_i", "xdut.vbn", "xdut.vbnc", "xdut.gn", "xdut.fn2", "xdut.ready", "out"}


def test_decks_that_start_powered_down_use_the_start_and_iq_and_loop_settle_for_it():
    assert USERS == ["en_level.sp", "iq.sp", "loop.sp", "model_tran.sp", "pd.sp", "wake.sp"]
    assert SETTLERS == ["iq.sp", "loop.sp"]


@pytest.mark.parametrize("deck", SETTLERS)
def test_deck_copies_every_node_after_a_settling_transient(deck):
    text = (ROOT / "benches" / deck).read_text()
    control = text[text.index(".control"):]
    copies = re.findall(r"let ns = v\(([\w.]+)\)\[k\]\s+alterparam (ns_\w+) = \$&ns", control)
    assert dict(copies) == NODESETS
    settle = control.index("alterparam settle = 1")
    tran = control.index("tran ", settle)
    first_copy = control.index("let ns = ")
    back = control.index("alterparam settle = 0")
    assert settle < tran < first_copy < back
    # the copies take effect only through a reset, before the analyses that need them
    assert control[back:].lstrip().split("\n", 2)[1].strip() == "reset"


@pytest.mark.parametrize("deck", SETTLERS)
def test_settle_holds_en_low_first(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "Ven en_source 0 pwl(0 {vdd * (1 - settle)} 1u {vdd * (1 - settle)} 1.01u {vdd})" in text
