"""The vds_margin testbench's netlist reading, deck, log checks and margins."""

import shutil
from pathlib import Path

import pytest

from bomac_meas import MeasureError
from bomac_meas import vds_margin

CASES = Path(__file__).parent / "cases" / "vds_margin"
ROLES = [role for role, *_ in vds_margin.SIGNAL_PATH]


def flat_devices():
    return vds_margin.devices([CASES / "flat.spice"])


def run_folder(tmp_path, log):
    shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def figures_of(tmp_path, log):
    mos = flat_devices()
    _, values = vds_margin.read(run_folder(tmp_path, log), mos)
    return vds_margin.judge(vds_margin.signal_path(mos), values)


# Netlists

def test_flat_netlist_skips_dummies_and_capacitors():
    paths = [device.path for device in flat_devices()]
    assert paths == [f"xdut.x{number}" for number in list(range(16)) + [18]]


def test_fingers_are_found_with_drain_and_source_either_way():
    path = vds_margin.signal_path(flat_devices())
    assert list(path) == ROLES
    assert [device.path for device in path["MP_in1"]] == ["xdut.x0", "xdut.x1"]
    assert [device.path for device in path["MN_sink2"]] == ["xdut.x4", "xdut.x5"]
    assert [device.path for device in path["MP_out"]] == ["xdut.x14"]
    assert all(device.path != "xdut.x18" for fingers in path.values() for device in fingers)


def test_block_nets_read_as_extraction_names_them():
    mos = vds_margin.devices([CASES / "hierarchical.spice"])
    sink = next(device for device in mos if device.name == "XMN_sink1")
    assert sink.path == "xdut.xstage1.xmn_sink1"
    assert (sink.drain, sink.gate, sink.source, sink.bulk) == ("xstage1_fn1", "vbn", "vss", "vss")
    assert sink.probe == "@n.xdut.xstage1.xmn_sink1.nsg13_lv_nmos"

    path = vds_margin.signal_path(mos)
    assert {role: [device.path for device in fingers] for role, fingers in path.items()} == {
        "MP_in1": ["xdut.xstage1.xmp_in1"], "MP_in2": ["xdut.xstage1.xmp_in2"],
        "MN_sink1": ["xdut.xstage1.xmn_sink1"], "MN_sink2": ["xdut.xstage1.xmn_sink2"],
        "MN_cas1": ["xdut.xstage1.xmn_cas1"], "MN_cas2": ["xdut.xstage1.xmn_cas2"],
        "MP_cas1": ["xdut.xstage1.xmp_cas1"], "MP_cas2": ["xdut.xstage1.xmp_cas2"],
        "MP_mir1": ["xdut.xstage1.xmp_mir1"], "MP_mir2": ["xdut.xstage1.xmp_mir2"],
        "MP_ab": ["xdut.xclassab.xmp_ab"], "MN_ab": ["xdut.xclassab.xmn_ab"],
        "MP_out": ["xdut.xoutput.xmp_out"], "MN_out": ["xdut.xoutput.xmn_out"],
    }


def test_a_role_missing_from_the_netlist_fails():
    mos = vds_margin.devices([CASES / "no_output_sink.spice"])
    with pytest.raises(MeasureError, match="MN_out"):
        vds_margin.signal_path(mos)


def test_a_device_that_fits_two_roles_fails():
    table = vds_margin.SIGNAL_PATH + [("MN_extra", vds_margin.NMOS, "out", "gn", "vss")]
    with pytest.raises(MeasureError, match="MN_out and MN_extra"):
        vds_margin.signal_path(flat_devices(), table)


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(MeasureError, match="no subcircuit bomac"):
        vds_margin.devices([netlist])


# Deck

def test_deck_echoes_every_device_after_the_op():
    mos = flat_devices()
    lines = vds_margin.deck("/a/header.spice", ["/a/cells.spice"], mos, flat=True).splitlines()
    assert lines[1] == ".include /a/header.spice"
    assert ".include /a/cells.spice" in lines
    echoes = [line for line in lines if line.startswith("echo ")]
    assert len(echoes) == len(mos)
    assert lines.index(echoes[0]) > lines.index("op")
    assert lines.index(echoes[-1]) + 1 == lines.index(".endc")
    assert echoes[5] == ('echo "device xdut.x5 $&@n.xdut.x5.nsg13_lv_nmos[ids] '
                         '$&@n.xdut.x5.nsg13_lv_nmos[vgs] $&@n.xdut.x5.nsg13_lv_nmos[vds] '
                         '$&@n.xdut.x5.nsg13_lv_nmos[vdss]"')


def test_deck_names_nodes_inside_blocks_as_extraction_does():
    mos = flat_devices()[:1]
    text = vds_margin.deck("h.spice", ["c.spice"], mos, nodes=["xdut.xstage1.fn1"], flat=True)
    assert 'echo "node xdut.xstage1.fn1 $&v(xdut.xstage1_fn1)"' in text


# Margins

def test_known_margins_give_the_least_over_every_finger(tmp_path):
    figures, (role, device, value) = figures_of(tmp_path, "known.log")
    assert figures["vds_margin_mv"] == pytest.approx(30.0)
    assert (role, device.path) == ("MN_sink2", "xdut.x5")
    assert value == pytest.approx(0.030)
    assert figures["mp_in1_mv"] == pytest.approx(425.0)
    assert figures["mn_sink2_mv"] == pytest.approx(30.0)
    assert figures["mp_cas2_mv"] == pytest.approx(73.0)
    assert figures["mn_out_mv"] == pytest.approx(273.0)
    assert list(figures) == ["vds_margin_mv"] + [f"{role.lower()}_mv" for role in ROLES]


def test_a_device_in_triode_gives_a_negative_figure(tmp_path):
    figures, (role, device, _) = figures_of(tmp_path, "triode.log")
    assert figures["vds_margin_mv"] == pytest.approx(-35.0)
    assert figures["mn_cas2_mv"] == pytest.approx(-35.0)
    assert (role, device.path) == ("MN_cas2", "xdut.x7")


def test_pmos_margin_reads_magnitudes():
    assert vds_margin.margin({"vds": -0.186, "vdss": -0.113}) == pytest.approx(0.073)
    assert vds_margin.margin({"vds": 0.186, "vdss": 0.113}) == pytest.approx(0.073)


# Logs that give no figure

def test_a_transient_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="Transient op"):
        figures_of(tmp_path, "transient.log")


def test_a_device_that_ngspice_did_not_find_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such device"):
        figures_of(tmp_path, "missing_device.log")
    text = (CASES / "missing_device.log").read_text()
    with pytest.raises(MeasureError, match="xdut.x7 has 0 values"):
        vds_margin.parse(text, flat_devices())


def test_a_device_without_a_line_fails():
    text = (CASES / "known.log").read_text()
    with pytest.raises(MeasureError, match="no operating point of device xdut.x18"):
        vds_margin.parse(text.replace("device xdut.x18", "device xdut.x81"), flat_devices())


def test_an_unparsable_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read device xdut.x7"):
        figures_of(tmp_path, "garbled.log")


def test_a_truncated_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="xdut.x7 has 3 values, not 4"):
        figures_of(tmp_path, "truncated.log")


def test_a_value_that_is_not_finite_fails():
    text = (CASES / "known.log").read_text().replace("0.399 0.126", "nan 0.126")
    with pytest.raises(MeasureError, match="cannot read device xdut.x15"):
        vds_margin.parse(text, flat_devices())


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        vds_margin.read(tmp_path, flat_devices())
