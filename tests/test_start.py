"""The bench start (benches/start.spice): every deck that includes it copies every nodeset."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
START = (ROOT / "benches" / "start.spice").read_text()


def joined(text):
    """The deck's lines with SPICE continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


NODESETS = dict(re.findall(r"v\(([\w.]+)\)=\{(ns_\w+)\}", joined(START)))
POWERDOWN_START = (ROOT / "benches" / "powerdown.spice").read_text()
POWERDOWN = dict(re.findall(r"v\(([\w.]+)\)=(\{vdd\}|0)(?=\s|$)", joined(POWERDOWN_START)))
USERS = sorted(p.name for p in (ROOT / "benches").glob("*.sp") if "benches/start.spice" in p.read_text())


def test_start_covers_the_bomac_instance():
    # 15 nets of the top cell, 27 inside its blocks, and the output
    assert len(NODESETS) == 43
    assert len(set(NODESETS.values())) == 43
    params = set(re.findall(r"\b(ns_\w+)=0", joined(START)))
    assert params == set(NODESETS.values())


def test_power_down_start_covers_the_same_nodes():
    assert set(POWERDOWN) == set(NODESETS)


def test_power_down_levels_are_the_switched_rails():
    # the enable's clamps hold these nodes at vdd in power-down, and every other node starts from 0
    high = {n for n, level in POWERDOWN.items() if level == "{vdd}"}
    assert {"xdut.enb_i", "xdut.vbp", "xdut.vbpc", "xdut.gp", "xdut.fp2", "xdut.ready_b", "xdut.boost"} <= high
    assert not high & {"xdut.en_i", "xdut.vbn", "xdut.vbnc", "xdut.gn", "xdut.fn2", "xdut.ready", "out"}


@pytest.mark.parametrize("deck", ["wake.sp", "en_level.sp", "pd.sp", "model_tran.sp"])
def test_decks_that_start_powered_down_use_the_power_down_start(deck):
    assert "benches/powerdown.spice" in (ROOT / "benches" / deck).read_text()


def test_iq_and_loop_use_the_start():
    assert USERS == ["iq.sp", "loop.sp"]


@pytest.mark.parametrize("deck", USERS)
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


@pytest.mark.parametrize("deck", USERS)
def test_settle_holds_en_low_first(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "Ven en_source 0 pwl(0 {vdd * (1 - settle)} 1u {vdd * (1 - settle)} 1.01u {vdd})" in text
