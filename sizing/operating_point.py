#!/usr/bin/env python3
"""Operating point of the follower at the four locked corners, written as doc/operating_point.rst."""

import argparse
from datetime import datetime, timezone
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bomac_meas import MeasureError  # noqa: E402
from bomac_meas import vds_margin  # noqa: E402

RUN = ROOT / "build" / "operating_point"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE / "models"
NETLISTS = sorted((ROOT / "spice").glob("*.spice"))
SIGNAL_BLOCKS = ("xstage1", "xclassab", "xoutput")
MARGIN_V = 0.05

# corner: MOS, resistor and capacitor sections, VDD, temperature in C
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_1p08V_0C": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 0),
    "ss_1p08V_70C": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 70),
    "ff_1p32V_70C": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 70),
}
OP_NAMES = ["ids", "vgs", "vds", "vdss", "gm", "gmb", "gds"]
NODES = ["inp", "out", "xdut.xstage1.tail", "xdut.xstage1.fn1", "xdut.fn2", "xdut.xstage1.fp1",
         "xdut.fp2", "xdut.xstage1.d1", "xdut.gp", "xdut.gn", "ibias", "xdut.vbn", "xdut.vbp", "xdut.vbnc",
         "xdut.vbpc", "xdut.xclassab.vabp", "xdut.xclassab.vabn"]


def simulate(mos, corner):
    mos_lib, res_lib, cap_lib, vdd, temp = CORNERS[corner]
    RUN.mkdir(parents=True, exist_ok=True)
    header = RUN / f"{corner}_header.spice"
    header.write_text("\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {mos_lib}",
        f".lib {MODELS}/cornerRES.lib {res_lib}",
        f".lib {MODELS}/cornerCAP.lib {cap_lib}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ]))

    # the kit's start-up file loads the PSP model
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(NGSPICE))
    try:
        return vds_margin.simulate(RUN / corner, header, list(map(str, NETLISTS)), mos,
                                   OP_NAMES, NODES, environment=environment)
    except MeasureError as error:
        sys.exit(f"no operating point at {corner}: {error}")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return lines + [rule]


def corner_section(corner, mos):
    nodes, values = simulate(mos, corner)
    mos_lib, res_lib, cap_lib, vdd, temp = CORNERS[corner]

    device_rows, short = [], []
    for device in mos:
        name, label = device.path, device.name[1:]
        # clamps, switches and holds are off while enabled
        if (name.split(".")[1] not in SIGNAL_BLOCKS or "clamp" in name
                or name.endswith(("_sw", "_hold"))):
            continue
        v = values[name]
        current = abs(v["ids"])
        margin = vds_margin.margin(v)
        if margin < MARGIN_V:
            short.append(f"{label} ({margin * 1e3:+.0f} mV)")
        device_rows.append([
            label,
            f"{current * 1e6:.3f}", f"{abs(v['vgs']):.3f}", f"{abs(v['vds']):.3f}",
            f"{abs(v['vdss']):.3f}", f"{margin:+.3f}",
            f"{v['gm'] / current:.1f}", f"{v['gm'] * 1e6:.2f}", f"{v['gm'] / v['gds']:.0f}",
        ])
    node_rows = [[node.split(".")[-1], f"{voltage:.3f}"] for node, voltage in nodes.items()]

    def source_gm(name):
        v = values[name]
        return v["gm"] + v["gmb"] + v["gds"]

    gm1 = values["xdut.xstage1.xmp_in2"]["gm"]
    gm_c = source_gm("xdut.xstage1.xmn_cas2") + source_gm("xdut.xstage1.xmp_cas2")
    title = f"{corner}: {mos_lib[4:]}, {vdd:g} V, {temp} C, {res_lib}, {cap_lib}"
    lines = [title, "-" * len(title), ""]
    lines += rst_table(["Device", "ID (uA)", "|Vgs| (V)", "|Vds| (V)", "Vdsat (V)",
                        "Vds-Vdsat (V)", "gm/ID (1/V)", "gm (uS)", "gm/gds"], device_rows)
    lines += [""]
    if short:
        lines += [f"Below the {MARGIN_V * 1e3:.0f} mV margin: {', '.join(short)}.", ""]
    else:
        lines += [f"Every signal-path device is at least {MARGIN_V * 1e3:.0f} mV above its Vdsat.", ""]
    lines += rst_table(["Node", "V"], node_rows)
    lines += ["", f"gm1 (one input device) is {gm1 * 1e6:.1f} uS. The source transconductance of "
              "the two output cascodes", f"(gm + gmb + gds of MN_cas2 and MP_cas2) is "
              f"{gm_c * 1e6:.1f} uS, so gm_c / gm1 = {gm_c / gm1:.2f}.", ""]
    return lines, short, gm_c / gm1


def main():
    parser = argparse.ArgumentParser(description="follower operating point at the locked corners")
    parser.add_argument("--corner", choices=CORNERS, help="print one corner instead of writing the document")
    args = parser.parse_args()
    mos = vds_margin.devices(NETLISTS)

    if args.corner:
        lines, short, ratio = corner_section(args.corner, mos)
        print("\n".join(lines))
        return

    lines = [
        ".. generated by sizing/operating_point.py; edit the generator, not this file",
        "",
        "Follower operating point",
        "========================",
        "",
        "ngspice operating points of the offset testbench circuit (follower at 0.4 V, 20 pF,",
        "1 kOhm input, 100 nA reference) at the four locked corners, with the schematic",
        "netlists. Vdsat is the model's own saturation voltage (PSP vdss). Written by",
        f"``python3 sizing/operating_point.py`` on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC from",
        "its runs in build/operating_point/. The row vds_margin_mv judges the same margins",
        "on the extracted core.",
        "",
    ]
    failed = []
    for corner in CORNERS:
        section, short, ratio = corner_section(corner, mos)
        lines += section
        failed += [f"{corner}: {name}" for name in short]
    (ROOT / "doc" / "operating_point.rst").write_text("\n".join(lines))
    print("wrote doc/operating_point.rst")
    if failed:
        sys.exit("below the margin: " + "; ".join(failed))


if __name__ == "__main__":
    main()
