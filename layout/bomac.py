"""BOMAC core layout, written to build/gds/bomac.gds by gdstk from the kit's PCells."""
import os
import sys
import tempfile

import gdstk

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_TEXT = 25

GDS = "build/gds/bomac.gds"


# Kit devices

_variants = {}


def kit_cell(library, name, **params):
    """One PCell variant of SG13_dev, flattened into a gdstk cell of its own name.

    Sizes go in as strings ('2u'), counts as integers: via_stack fails on a string count.
    """
    key = (name, tuple(sorted(params.items())))
    if key in _variants:
        return _variants[key]

    variant = "_".join([name] + [f"{k}{v}" for k, v in sorted(params.items())])
    variant = variant.replace(".", "p").replace("-", "m")
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    top = layout.create_cell(variant)
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    top.flatten(True)
    # a PCell that raises still returns a cell, often an empty one
    if top.bbox().empty():
        raise RuntimeError(f"PCell {name} drew nothing for {params}")

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "variant.gds")
        options = kdb.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(path, options)
        cell = next(c for c in gdstk.read_gds(path).cells if c.name == variant)
    library.add(cell)
    _variants[key] = cell
    return cell


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def via(cell, library, bottom, top, x, y, columns=2, rows=2):
    """Via stack from metal bottom up to metal top, centred on (x, y)."""
    stack = kit_cell(library, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)
    return stack


# Drawing

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def path(cell, layer, points, width):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.FlexPath(points, width, layer=number, datatype=datatype, simple_path=True))


def label(cell, metal, text, x, y):
    """Port label on the metal's pin-text layer; it must sit on that metal in the top cell."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[metal][0], texttype=PIN_TEXT))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def contact_row(cell, x0, y0, x1, y1, end=0.1, size=0.16, pitch=0.36):
    """Contacts on a 0.36 um pitch down the middle of a bar, kept end um from its ends."""
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = snap(((y0 + y1) if horizontal else (x0 + x1)) / 2 - size / 2)
    count = int((stop - start - 2 * end - size) / pitch) + 1
    first = snap(start + (stop - start - (count - 1) * pitch - size) / 2)
    for index in range(count):
        a = first + index * pitch
        if horizontal:
            rect(cell, "Cont", a, middle, a + size, middle + size)
        else:
            rect(cell, "Cont", middle, a, middle + size, a + size)


def tie_ring(cell, x, y, width, height, ring=0.5):
    """Substrate tie around an inner clear area width x height at (x, y), on Metal1."""
    # p+ diffusion, implant and Metal1 as four bars each
    outer = (x - ring, y - ring, x + width + ring, y + height + ring)
    bars = [
        (outer[0], outer[1], outer[2], y),
        (outer[0], y + height, outer[2], outer[3]),
        (outer[0], y, x, y + height),
        (x + width, y, outer[2], y + height),
    ]
    for bar in bars:
        rect(cell, "Activ", *bar)
        rect(cell, "Metal1", *bar)
    implant = 0.03
    for bar in bars:
        rect(cell, "pSD", bar[0] - implant, bar[1] - implant, bar[2] + implant, bar[3] + implant)

    for bar in bars:
        contact_row(cell, *bar)
    return outer


# Compensation capacitors

CAP_SIDE = 57.7  # 5 pF at 1.5 fF/um2, under the 5,625 um2 MIM.g limit
PLATE_OVER = 0.6  # cmim draws Metal5 0.6 um beyond MIM on every side
RING_CLEAR = 1.0
RING = 0.5
RING_GAP = 2.0
PIN_ROW = 1.2  # centre of the fp2, out and fn2 via stacks
RING_Y = 3.5  # ring's outer bottom edge above the block origin


def compensation(cell, library, x, y):
    """Cc_p and Cc_n side by side, ports fp2, out, fn2 on Metal2 along the bottom, vss on the rings.

    Returns the port positions in the cell's coordinates.
    """
    cap = kit_cell(library, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    inner = CAP_SIDE + 2 * PLATE_OVER + 2 * RING_CLEAR
    pitch = inner + 2 * RING + RING_GAP
    ports = {}

    for index, (name, net) in enumerate([("Cc_p", "fp2"), ("Cc_n", "fn2")]):
        left = x + index * pitch
        ring_x = left + RING
        ring_y = y + RING_Y + RING
        tie_ring(cell, ring_x, ring_y, inner, inner, RING)

        # cmim: MIM at (0, 0), Metal5 bottom plate 0.6 um outside it, TopMetal1 top plate 0.5 um inside
        mim_x = ring_x + RING_CLEAR + PLATE_OVER
        mim_y = ring_y + RING_CLEAR + PLATE_OVER
        place(cell, cap, mim_x, mim_y)

        # top plate down to Metal2, below the ring
        tap_x = mim_x + 8.0
        tap_y = y + PIN_ROW
        via(cell, library, "Metal2", "TopMetal1", tap_x, tap_y)
        rect(cell, "TopMetal1", tap_x - 1.05, tap_y, tap_x + 1.05, mim_y + 2.0)
        ports[net] = (tap_x, tap_y)

    # bottom plates joined across the gap, then down to Metal2 below the rings
    gap_left = x + inner + 2 * RING - RING_CLEAR - RING
    gap_right = x + pitch + RING + RING_CLEAR
    plate_bottom = y + RING_Y + RING + RING_CLEAR
    out_x = x + pitch - RING_GAP / 2
    rect(cell, "Metal5", gap_left - 1.0, plate_bottom, gap_right + 1.0, plate_bottom + 10.0)
    rect(cell, "Metal5", out_x - 1.0, y + PIN_ROW, out_x + 1.0, plate_bottom + 1.0)
    via(cell, library, "Metal2", "Metal5", out_x, y + PIN_ROW)
    ports["out"] = (out_x, y + PIN_ROW)

    # the two rings share vss through a Metal1 strap
    strap_y = y + RING_Y + RING / 2
    rect(cell, "Metal1", x + inner + RING, strap_y - RING / 2, x + pitch + RING, strap_y + RING / 2)
    ports["vss"] = (x + RING / 2, strap_y)
    return ports


def label_ports(cell, ports, metals):
    for net, (x, y) in ports.items():
        label(cell, metals[net], net, x, y)


def main(output=GDS):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("bomac_comp")
    ports = compensation(top, library, 0.0, 0.0)
    label_ports(top, ports, {"fp2": "Metal2", "fn2": "Metal2", "out": "Metal2", "vss": "Metal1"})

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
