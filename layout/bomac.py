"""BOMAC core layout, written to build/gds/bomac.gds by gdstk from the kit's PCells."""
import argparse
import atexit
import math
import os
import shutil
import sys
import tempfile

import gdstk

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes fixed file names in the temp folder, so
# two builds at once (the planted faults) race. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="bomac_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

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
SCHEMATICS = ["spice/bomac_enable.spice", "spice/bomac_bias.spice", "spice/bomac_stage1.spice",
              "spice/bomac_classab.spice", "spice/bomac_output.spice", "spice/bomac_ready.spice"]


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
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_array(cell, layer, x, y, width, height, size=0.19, pitch=0.41):
    """As many vias as fit where a width x height crossing leaves 0.05 um all round."""
    columns = max(1, int((width - 0.1 - size) / pitch) + 1)
    rows = max(1, int((height - 0.1 - size) / pitch) + 1)
    for column in range(columns):
        for row in range(rows):
            box(cell, layer, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch, size, size)


def label(cell, metal, text, x, y):
    """Port label on the metal's pin-text layer; it must sit on that metal in the top cell."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[metal][0], texttype=PIN_TEXT))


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


# Transistor units

class Template:
    """A PCell variant with its source/drain stripes and gate fingers, left to right."""

    pads = False

    def __init__(self, cell):
        self.cell = cell
        metal = set()
        poly = set()
        active = []
        for polygon in self.cell.polygons:
            x0, y0 = polygon.bounding_box()[0]
            x1, y1 = polygon.bounding_box()[1]
            shape = tuple(snap(v) for v in (x0, y0, x1, y1))
            layer = (polygon.layer, polygon.datatype)
            if layer == LAYERS["Metal1"]:
                metal.add(shape)
            elif layer == LAYERS["GatPoly"]:
                poly.add(shape)
            elif layer == LAYERS["Activ"]:
                active.append(shape)
        self.stripes = sorted(metal)
        self.gates = sorted(poly)
        self.left = min(s[0] for s in active)
        self.right = max(s[2] for s in active)
        self.bottom = min(s[1] for s in active)
        self.top = max(s[3] for s in active)


class Unit:
    def __init__(self, name, template, stripes, gates):
        if len(stripes) != len(template.stripes) or len(gates) != len(template.gates):
            raise ValueError(f"{name}: {len(template.stripes)} stripes and {len(template.gates)} gates drawn")
        self.name = name
        self.template = template
        self.stripes = stripes
        self.gates = gates
        self.x = 0.0

    @property
    def width(self):
        return self.template.right - self.template.left


_templates = {}


def mos(library, name, kind, width, length, stripes, gates):
    """width and length of one finger in um; the PCell gets the total width."""
    fingers = len(gates)
    template = _templates.get((kind, width, length, fingers))
    if template is None:
        template = Template(kit_cell(library, "pmos" if kind == "p" else "nmos",
                                     w=f"{snap(width * fingers, 0.01)}u", l=f"{length}u", ng=fingers))
        _templates[(kind, width, length, fingers)] = template
    return Unit(name, template, stripes, gates)


def standing_nmos(library, name, width, length, stripes, gates):
    """One NMOS finger turned upright: source stripe at the bottom, drain at the top.

    A long channel then runs up the row instead of along it. The gate is contacted
    on a poly pad at the finger's left.
    """
    template = _templates.get(("standing", width, length))
    if template is None:
        device = kit_cell(library, "nmos", w=f"{width}u", l=f"{length}u", ng=1)
        flat = Template(device)
        cell = library.new_cell(f"{device.name}_standing")
        # (x, y) turns to (top - y, x), with top the finger's width
        top = flat.top
        cell.add(gdstk.Reference(device, (top, 0), rotation=math.pi / 2))
        template = Template(device)
        template.cell = cell
        template.stripes = sorted(tuple(snap(v) for v in (top - y1, x0, top - y0, x1))
                                  for x0, y0, x1, y1 in flat.stripes)
        gate_left, gate_bottom = snap(top - flat.gates[0][3]), flat.gates[0][0]

        pad_right = gate_left - 0.2
        pad_left = pad_right - GATE_PAD
        rect(cell, "GatPoly", pad_left, gate_bottom, gate_left + 0.05, gate_bottom + GATE_PAD)
        box(cell, "Cont", pad_left + GATE_PAD / 2, gate_bottom + GATE_PAD / 2, 0.16, 0.16)
        rect(cell, "Metal1", pad_left, gate_bottom - 0.005, pad_right, gate_bottom + GATE_PAD + 0.005)
        template.gates = [(pad_left, gate_bottom, pad_right, gate_bottom + GATE_PAD)]
        template.pads = True
        template.left, template.right = pad_left, snap(top - flat.gates[0][1])
        template.bottom, template.top = 0.0, flat.right
        _templates[("standing", width, length)] = template
    return Unit(name, template, stripes, gates)


def well_tap(library, name):
    """n-well tie drawn here: the ntap1 PCell's nBuLay fails NBL.a in a row."""
    template = _templates.get("ntap")
    if template is None:
        cell = library.new_cell("ntap")
        rect(cell, "Activ", 0, 0, 0.5, 1.0)
        rect(cell, "Metal1", 0.12, 0, 0.38, 1.0)
        for y in (0.17, 0.53):
            rect(cell, "Cont", 0.17, y, 0.33, y + 0.16)
        rect(cell, "NWell", -0.24, -0.24, 0.74, 1.24)
        template = _templates["ntap"] = Template(cell)
    return Unit(name, template, ["vdd"], [])


# Rows and channels

UNIT_GAP = 0.7  # keeps the PCells' pSD 0.31 um apart (pSD.b)
GROUP_GAP = 2.0
TRACK = 0.2
TRACK_SPACE = 0.3
STUB = 0.16
PAD = (0.26, 0.30)  # Metal1 under a Via1, so both the side and the end enclosures hold
GATE_PAD = 0.30
RISER = 0.2

WIDE = {"out": 0.8, "vdd": 0.6, "vss": 0.6}
OUTPUT_PAIR = ("MN_out", "MP_out")

# gp and gn keep 1 um from out and the enable nets, without shields
QUIET = {"gp", "gn"}
NOISY = {"out", "en", "en_i", "enb_i"}
QUIET_SPACE = 1.0

# the fold and input nodes keep this much space from every other track and riser
SPACED = {"fn1", "fn2", "gp", "gn", "inn", "inp"}
SPACED_SPACE = 1.0
PAIRS = [{"fn1", "fn2"}, {"inn", "inp"}, {"gp", "gn"}]
PAIR_SPACE = 2.0

# a fold node coupling into the NMOS cascodes' gate costs more gain margin than any other pair
FAR = [{"fn1", "vbnc"}, {"fn2", "vbnc"}]
FAR_SPACE = 3.0
FAR_RISER_SPACE = 8.0


def spacing(net, other, default, riser=False):
    if {net, other} in FAR:
        return FAR_RISER_SPACE if riser else FAR_SPACE
    if {net, other} in PAIRS:
        return PAIR_SPACE
    if {net, other} & QUIET and {net, other} & NOISY:
        return QUIET_SPACE
    if other is not None and {net, other} & SPACED:
        return SPACED_SPACE
    return default


class Row:
    def __init__(self, name, units, pmos, order_gates=(), order_drains=(), right=False, down=(), gap=UNIT_GAP):
        self.name = name
        self.gap = gap
        self.right = right
        self.down = set(down)
        self.units = units
        self.pmos = pmos
        self.order_gates = list(order_gates)
        self.order_drains = list(order_drains)
        self.y = 0.0

    def place_x(self, x):
        for unit in self.units:
            if unit is None:
                x += GROUP_GAP - self.gap
                continue
            unit.x = snap(x - unit.template.left)
            x += unit.width + (0.6 if unit.name == "ntap" else self.gap)
        return x - self.gap

    @property
    def devices(self):
        return [unit for unit in self.units if unit is not None]

    @property
    def height(self):
        return max(unit.template.top for unit in self.devices)

    def drain_pins(self):
        pins = []
        for unit in self.devices:
            for (x0, y0, x1, y1), net in zip(unit.template.stripes, unit.stripes):
                if net not in self.down:
                    pins.append((snap(unit.x + (x0 + x1) / 2), y1, net))
        return pins

    def gate_pins(self):
        pins = []
        for unit in self.devices:
            for (x0, y0, x1, y1), net in zip(unit.template.gates, unit.gates):
                pins.append((snap(unit.x + (x0 + x1) / 2), y0, x1 - x0, unit.template.pads, net))
        return pins

    def source_pins(self):
        """Stripes of the nets in down, which leave the row downward into the gate channel."""
        pins = []
        for unit in self.devices:
            for (x0, y0, x1, y1), net in zip(unit.template.stripes, unit.stripes):
                if net in self.down:
                    pins.append((snap(unit.x + (x0 + x1) / 2), y0, net))
        return pins


class Channel:
    """Horizontal Metal2 tracks, one for each net, with Metal1 stubs from the row's pins."""

    def __init__(self, pins, up, order=()):
        self.pins = pins
        self.up = up
        nets = []
        for net in list(order) + [pin[-1] for pin in sorted(pins)]:
            if net not in nets and any(pin[-1] == net for pin in pins):
                nets.append(net)
        self.nets = nets
        offsets = {}
        position = 0.0
        previous = 0.0
        last = None
        for net in nets:
            width = WIDE.get(net, TRACK)
            space = spacing(net, last, TRACK_SPACE)
            position += (previous + width) / 2 + (space if offsets else 0)
            last = net
            offsets[net] = position
            previous = width
        self.offsets = offsets
        self.depth = position + previous / 2 if nets else 0.0
        self.y = {}

    def set_base(self, base):
        """base is the track edge nearest the row; tracks go away from it."""
        sign = 1 if self.up else -1
        self.y = {net: snap(base + sign * offset) for net, offset in self.offsets.items()}
        self.low = base if self.up else base - self.depth
        self.high = base + self.depth if self.up else base

    def spans(self):
        spans = {}
        for pin in self.pins:
            x, net = pin[0], pin[-1]
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans


def draw_drains(cell, row, channel):
    for unit in row.devices:
        last = len(unit.stripes) - 1
        for index, ((x0, y0, x1, y1), net) in enumerate(zip(unit.template.stripes, unit.stripes)):
            x = snap(unit.x + (x0 + x1) / 2)
            bottom, top = row.y + y0, row.y + y1
            if net in row.down:
                y_track = row.gate_channel.y[net]
                rect(cell, "Metal1", x - STUB / 2, bottom + 0.1, x + STUB / 2, y_track)
                box(cell, "Metal1", x, y_track, *PAD)
                box(cell, "Via1", x, y_track, 0.19, 0.19)
                continue
            y_track = channel.y[net]
            if unit.name in OUTPUT_PAIR and net == "out":
                # out strapped on Metal2 straight into the first track
                rect(cell, "Metal1", x - 0.13, bottom, x + 0.13, top)
                count = int((top - bottom - 0.3) / 0.45) + 1
                for step in range(count):
                    box(cell, "Via1", x, bottom + 0.25 + step * 0.45, 0.19, 0.19)
                rect(cell, "Metal2", x - 0.25, bottom, x + 0.25, y_track)
                continue
            left, right = x - STUB / 2, x + STUB / 2
            if unit.name in OUTPUT_PAIR and index in (0, last):
                # the supply strap widened outward to 0.5 um for the output current
                if index == 0:
                    left = right - 0.5
                else:
                    right = left + 0.5
                rect(cell, "Metal1", left, bottom, right, top)
            rect(cell, "Metal1", left, top - 0.1, right, y_track)
            box(cell, "Metal1", x, y_track, *PAD)
            box(cell, "Via1", x, y_track, 0.19, 0.19)


def draw_gates(cell, row, channel):
    for x, bottom, length, padded, net in row.gate_pins():
        y_track = channel.y[net]
        if padded:
            rect(cell, "Metal1", x - STUB / 2, row.y + bottom + GATE_PAD / 2, x + STUB / 2, y_track)
            box(cell, "Metal1", x, y_track, *PAD)
            box(cell, "Via1", x, y_track, 0.19, 0.19)
            continue
        y_end = row.y + bottom
        pad_top = y_end - 0.12
        pad_width = max(length, GATE_PAD)
        rect(cell, "GatPoly", x - length / 2, y_end + 0.05, x + length / 2, pad_top)
        rect(cell, "GatPoly", x - pad_width / 2, pad_top, x + pad_width / 2, pad_top - GATE_PAD)
        box(cell, "Cont", x, pad_top - GATE_PAD / 2, 0.16, 0.16)
        rect(cell, "Metal1", x - GATE_PAD / 2, pad_top, x + GATE_PAD / 2, pad_top - GATE_PAD - 0.01)
        rect(cell, "Metal1", x - STUB / 2, pad_top - GATE_PAD / 2, x + STUB / 2, y_track)
        box(cell, "Metal1", x, y_track, *PAD)
        box(cell, "Via1", x, y_track, 0.19, 0.19)


def draw_tracks(cell, channel, reach):
    """reach[net] widens a track's span to its risers and ports."""
    for net, (low, high) in channel.spans().items():
        for x in reach.get((id(channel), net), []):
            low, high = min(low, x), max(high, x)
        if high - low < 1.0:
            middle = (low + high) / 2
            low, high = middle - 0.5, middle + 0.5
        width = WIDE.get(net, TRACK)
        y = channel.y[net]
        rect(cell, "Metal2", low - 0.6, y - width / 2, high + 0.6, y + width / 2)


def draw_wells(cell, row):
    if not row.pmos:
        return
    left = min(unit.x + unit.template.left for unit in row.devices) - 0.31
    right = max(unit.x + unit.template.right for unit in row.devices) + 0.31
    rect(cell, "NWell", left, row.y - 0.31, right, row.y + row.height + 0.31)


def substrate_strip(cell, library, x0, x1, y):
    """ptap strip 0.4 um tall from x0 to x1 with its bottom edge at y."""
    strip = kit_cell(library, "ptap1", w=f"{snap(x1 - x0, 0.01)}u", l="0.4u")
    place(cell, strip, x0, y)


# Compensation capacitors

CAP_SIDE = 57.7  # 5 pF at 1.5 fF/um2, under the 5,625 um2 MIM.g limit
PLATE_OVER = 0.6  # cmim draws Metal5 0.6 um beyond MIM on every side
RING_CLEAR = 1.0
RING = 0.5
RING_GAP = 3.0
INNER = CAP_SIDE + 2 * PLATE_OVER + 2 * RING_CLEAR
CAP_PITCH = INNER + 2 * RING + RING_GAP


def compensation(cell, library, x, y):
    """Cc_n at the bottom and Cc_p above it, each in its tie ring.

    (x, y) is the outer corner of Cc_n's ring. Returns the nets' attachment points:
    fp2 and fn2 on Metal4 left of the rings, out on Metal5 in the gap between them.
    """
    cap = kit_cell(library, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    points = {}
    for index, net in enumerate(["fn2", "fp2"]):
        ring_x = x + RING
        ring_y = y + index * CAP_PITCH + RING
        tie_ring(cell, ring_x, ring_y, INNER, INNER, RING)
        mim_x = ring_x + RING_CLEAR + PLATE_OVER
        mim_y = ring_y + RING_CLEAR + PLATE_OVER
        place(cell, cap, mim_x, mim_y)

        # top plate out to the left over the ring, down to Metal4 clear of the bottom plate
        tap_x = x - 2.0
        tap_y = mim_y + CAP_SIDE / 2
        rect(cell, "TopMetal1", tap_x - 1.05, tap_y - 1.05, mim_x + 2.0, tap_y + 1.05)
        via(cell, library, "Metal4", "TopMetal1", tap_x, tap_y)
        points[net] = (tap_x, tap_y)

    # bottom plates joined across the gap
    gap_y = y + CAP_PITCH - RING_GAP / 2
    plate_left = x + RING + RING_CLEAR
    rect(cell, "Metal5", plate_left + 2.0, gap_y - RING_GAP / 2 - RING - RING_CLEAR,
         plate_left + 6.0, gap_y + RING_GAP / 2 + RING + RING_CLEAR)
    points["out"] = (plate_left + 4.0, gap_y)

    # the rings share vss through a Metal1 strap on the right
    right = x + 2 * RING + INNER
    rect(cell, "Metal1", right - RING, y + INNER + RING, right, y + CAP_PITCH + RING)
    points["right"] = right
    points["top"] = y + CAP_PITCH + INNER + 2 * RING
    return points


# Soft-start capacitors

SOFT_SIDE = 18.2  # 0.5 pF
SOFT_TAP = 3.5  # top-plate tap left of the plate, clear of the Metal5 bottom plate
SOFT_PITCH = SOFT_SIDE + 2 * PLATE_OVER + SOFT_TAP + 2.5


def soft_start(cell, library, x, y, rail_y):
    """Cab_p and Cab_n side by side, MIM corners from (x + SOFT_TAP, y).

    The bottom plates rise on Metal5 to the vdd rail at rail_y. Returns each top
    plate's tap on Metal4, at heights 6 um apart so that Cab_n's line passes under
    Cab_p clear of Cab_p's tap.
    """
    cap = kit_cell(library, "cmim", w=f"{SOFT_SIDE}u", l=f"{SOFT_SIDE}u")
    points = {}
    for index, net in enumerate(["vabp", "vabn"]):
        mim_x = x + index * SOFT_PITCH + SOFT_TAP
        place(cell, cap, mim_x, y)
        tap_x = mim_x - SOFT_TAP
        tap_y = y + 4.0 + 6.0 * index
        rect(cell, "TopMetal1", tap_x - 1.05, tap_y - 1.05, mim_x + 2.0, tap_y + 1.05)
        via(cell, library, "Metal4", "TopMetal1", tap_x, tap_y)
        points[net] = (tap_x, tap_y)

        # bottom plate up to the rail
        plate_top = y + SOFT_SIDE + PLATE_OVER
        middle = mim_x + SOFT_SIDE / 2
        rect(cell, "Metal5", middle - 3.0, plate_top - 1.0, middle + 3.0, rail_y + 0.5)
        for offset in (-1.5, 1.5):
            via(cell, library, "Metal2", "Metal5", middle + offset, rail_y)
    points["top"] = y + SOFT_SIDE + PLATE_OVER
    return points


# Floorplan

def floorplan(library):
    def n(name, width, length, stripes, gates):
        return mos(library, name, "n", width, length, stripes, gates)

    def p(name, width, length, stripes, gates):
        return mos(library, name, "p", width, length, stripes, gates)

    def tap():
        return well_tap(library, "ntap")

    # NMOS array, 1 um by 10 um fingers standing upright
    def finger(name, drain, gate="vbn"):
        return standing_nmos(library, name, 1, 10, ["vss", drain], ["vss" if name == "dummy" else gate])

    def sinks(pattern):
        return [finger(f"MN_sink{side}", f"fn{side}") for side in pattern]

    groups = [
        [finger("MN_ref", "vbn"), finger("MN_refx", "refx_d", "refx_d")],
        [finger("MN_refx", "refx_d", "refx_d"), finger("MN_refx", "refx_d", "refx_d")],
        [finger("MN_pstack", "pstack_d"), finger("MN_pstack", "pstack_d")],
        [finger("MN_bpc", "bpc_d")],
    ]
    array = []
    for index, middle in enumerate(groups):
        pattern = "1221" if index % 2 == 0 else "2112"
        array += [finger("dummy", "vss")] + sinks(pattern) + middle + sinks(pattern) + [finger("dummy", "vss")]
    # sources go down to the gate channel's vss, so no vss track runs beside fn1 or fn2
    rows = [Row("array", array, False, order_drains=["fn1"], down=["vss"], gap=0.35)]

    # NMOS of the enable, bias, fold and output blocks
    rows.append(Row("nmos", [
        n("MN_in", 0.15, 0.13, ["x", "s"], ["en"]),
        n("MN_inv1", 0.15, 0.13, ["vss", "en_i"], ["s"]),
        n("MN_inv2", 0.15, 0.13, ["vss", "enb_i"], ["en_i"]),
        None,
        n("MN_det_sw", 0.3, 0.13, ["vss", "det_d"], ["en_i"]),
        n("MN_det_hold", 0.3, 0.13, ["det_d", "bias_low"], ["boost_b"]),
        n("MN_det_pass", 0.15, 0.13, ["det_ng", "vbn"], ["boost"]),
        n("MN_det_gate_off", 0.15, 0.13, ["vss", "det_ng"], ["boost_b"]),
        n("MN_ready", 0.3, 0.13, ["vss", "ready"], ["bias_low"]),
        n("MN_ready_b", 0.3, 0.13, ["vss", "ready_b"], ["ready"]),
        n("MN_dly_rst", 0.3, 0.13, ["vss", "dly"], ["ready_b"]),
        n("MN_dinv1", 0.15, 8, ["vss", "dly1"], ["dly"]),
        n("MN_dinv2", 0.3, 0.13, ["vss", "settled"], ["dly1"]),
        n("MN_boost", 0.3, 0.13, ["vss", "boost"], ["settled"]),
        # the timer's gate capacitor in two 2 um fingers, source and drain on vss
        n("MN_cdly", 2, 8, ["vss", "vss", "vss"], ["dly"] * 2),
        None,
        n("MN_ibias_clamp", 0.5, 0.13, ["vss", "ibias"], ["enb_i"]),
        n("MN_refc", 0.4, 0.5, ["vbn_in", "ibias"], ["ibias"]),
        n("MN_vbn_clamp", 0.5, 0.13, ["vss", "vbn"], ["enb_i"]),
        n("MN_refx_sw", 0.3, 0.13, ["refx_d", "vbn"], ["boost"]),
        n("MN_boost_b", 0.3, 0.13, ["vss", "boost_b"], ["boost"]),
        n("MN_boost_bb", 0.3, 0.13, ["vss", "boost_bb"], ["boost_b"]),
        n("MN_ref_cas", 0.4, 0.5, ["ref_m", "ref_d"], ["ibias"]),
        n("MN_bpc_sw", 0.3, 0.13, ["bpc_d", "vbpc"], ["en_i"]),
        n("MN_vbnc_clamp", 0.5, 0.13, ["vss", "vbnc"], ["enb_i"]),
        None,
        n("MN_cas1", 2, 0.5, ["fn1", "d1"], ["vbnc"]),
        n("MN_cas2", 2, 0.5, ["fn2", "gn"], ["vbnc"]),
        None,
        n("MN_pstack_sw", 0.3, 0.13, ["pstack_d", "vabp"], ["ready"]),
        n("MN_vabn_clamp", 0.3, 0.13, ["vss", "vabn"], ["ready_b"]),
        n("MN_abd_pd", 0.15, 0.13, ["vss", "abd"], ["enb_i"]),
        n("MN_abd_sw", 1, 0.13, ["abd", "gn"], ["en_i"]),
        n("MN_ab_sw", 1, 0.13, ["gn", "nab"], ["ready"]),
        n("MN_ab", 1, 1, ["nab", "gp", "nab", "gp", "nab"], ["vabn"] * 4),
        n("MN_d2", 1, 1, ["nstack", "vabn"], ["vabn"]),
        n("MN_ab", 1, 1, ["nab", "gp", "nab", "gp", "nab"], ["vabn"] * 4),
        None,
        n("MN_fn2_hold", 0.3, 0.5, ["vss", "fn2"], ["ready_b"]),
        n("MN_gn_clamp", 0.5, 0.13, ["vss", "gn"], ["ready_b"]),
        n("MN_out", 1.15, 0.13, ["vss", "out"], ["gn"]),
        n("MN_d1", 1.15, 0.13, ["vss", "nstack"], ["nstack"]),
        n("MN_out", 1.15, 0.13, ["vss", "out"], ["gn"]),
    ], False, order_gates=["gn"], order_drains=["out", "gp", "gn", "fn1", "fn2"], right=True))

    # long NMOS: the enable's starved devices, the vbnc diode, the reference diode and its
    # mirror, and the ready comparator's sinks, all beside each other's kind
    rows.append(Row("long", [
        n("MN_bot", 0.15, 24, ["vss", "x"], ["en"]),
        n("MN_fb", 0.15, 16, ["x", "vdd"], ["s"]),
        None,
        n("MN_bnc", 0.15, 21, ["vss", "vbnc"], ["vbnc"]),
        None,
        finger("MN_ref_mir", "ref_m", "vbn_in"),
        finger("MN_ref_in", "vbn_in", "vbn_in"),
        None,
        # the detector's four sink fingers, their sources on det_d down into the gate channel
        standing_nmos(library, "MN_det", 1, 10, ["det_d", "bias_low"], ["det_ng"]),
        standing_nmos(library, "MN_det", 1, 10, ["det_d", "bias_low"], ["det_ng"]),
        standing_nmos(library, "MN_det", 1, 10, ["det_d", "bias_low"], ["det_ng"]),
        standing_nmos(library, "MN_det", 1, 10, ["det_d", "bias_low"], ["det_ng"]),
    ], False, down=["vss", "det_d"], gap=0.35))

    # PMOS of the enable, bias, fold and output blocks
    rows.append(Row("pmos", [
        tap(),
        p("MP_top", 0.15, 10, ["vdd", "y"], ["en"]),
        p("MP_in", 0.15, 0.13, ["y", "s"], ["en"]),
        p("MP_fb", 0.15, 5, ["vss", "y"], ["s"]),
        p("MP_inv1", 0.3, 0.5, ["vdd", "en_i"], ["s"]),
        p("MP_inv2", 0.3, 0.5, ["vdd", "enb_i"], ["en_i"]),
        tap(),
        p("MP_det_rst", 0.3, 0.13, ["vdd", "bias_low"], ["en_i"]),
        p("MP_ready", 0.3, 0.5, ["vdd", "ready"], ["bias_low"]),
        p("MP_ready_b", 0.3, 0.5, ["vdd", "ready_b"], ["ready"]),
        p("MP_det_pass", 0.5, 0.5, ["det_g", "vbp"], ["boost_b"]),
        p("MP_det_gate_off", 0.15, 0.13, ["vdd", "det_g"], ["boost_bb"]),
        p("MP_dly", 0.5, 4, ["vdd", "dly"], ["vbp"]),
        p("MP_dinv1", 0.15, 8, ["vdd", "dly1"], ["dly"]),
        p("MP_dinv2", 0.3, 0.5, ["vdd", "settled"], ["dly1"]),
        p("MP_boost", 0.3, 0.5, ["vdd", "boost"], ["settled"]),
        p("MP_boost_b", 0.3, 0.5, ["vdd", "boost_b"], ["boost"]),
        p("MP_boost_bb", 0.3, 0.5, ["vdd", "boost_bb"], ["boost_b"]),
        p("MP_upx_off", 0.15, 0.13, ["vdd", "upx_g"], ["boost_bb"]),
        p("MP_upx_pass", 0.5, 0.5, ["upx_g", "vbp"], ["boost_b"]),
        tap(),
        # the NMOS reference's four units and the detector's three interleaved, so that the
        # detector's threshold sees their ratio and not a gradient
        p("MP_up", 0.5, 2, ["vdd", "vbn"], ["vbp"]),
        p("MP_det", 0.5, 2, ["vdd", "bias_low"], ["det_g"]),
        p("MP_upx", 0.5, 2, ["vdd", "refx_d"], ["upx_g"]),
        p("MP_det", 0.5, 2, ["vdd", "bias_low"], ["det_g"]),
        p("MP_upx", 0.5, 2, ["vdd", "refx_d"], ["upx_g"]),
        p("MP_det", 0.5, 2, ["vdd", "bias_low"], ["det_g"]),
        p("MP_upx", 0.5, 2, ["vdd", "refx_d"], ["upx_g"]),
        tap(),
        p("MP_vbp_clamp", 0.5, 0.13, ["vdd", "vbp"], ["en_i"]),
        p("MP_ref_sw", 0.3, 0.5, ["ref_d", "vbp"], ["enb_i"]),
        p("MP_vbpc_clamp", 0.5, 0.13, ["vdd", "vbpc"], ["en_i"]),
        p("MP_bpc", 0.15, 2.5, ["vdd", "vbpc"], ["vbpc"]),
        tap(),
        p("MP_d1_clamp", 0.5, 0.13, ["vdd", "d1"], ["en_i"]),
        p("MP_cas1", 3.5, 0.5, ["fp1", "d1", "fp1"], ["vbpc"] * 2),
        p("MP_cas2", 3.5, 0.5, ["fp2", "gp", "fp2"], ["vbpc"] * 2),
        tap(),
        p("MP_vabp_clamp", 0.3, 0.13, ["vdd", "vabp"], ["ready"]),
        p("MP_ab", 2, 0.5, ["gp", "abd", "gp"], ["vabp"] * 2),
        p("MP_d2", 2, 0.5, ["pstack", "vabp"], ["vabp"]),
        p("MP_ab", 2, 0.5, ["gp", "abd", "gp"], ["vabp"] * 2),
        p("MP_abd_sw", 1, 0.13, ["abd", "gn"], ["enb_i"]),
        tap(),
        p("MP_fp2_hold", 0.3, 0.13, ["vdd", "fp2"], ["ready"]),
        p("MP_gp_clamp", 0.5, 0.13, ["vdd", "gp"], ["ready"]),
        p("MP_out", 2, 0.5, ["vdd", "out", "vdd"], ["gp"] * 2),
        p("MP_d1", 2, 0.5, ["vdd", "pstack"], ["pstack"]),
        p("MP_out", 2, 0.5, ["vdd", "out", "vdd"], ["gp"] * 2),
        tap(),
    ], True, order_gates=["gp"], order_drains=["out", "gp", "gn"], right=True))

    # PMOS bias array, 0.5 um by 2 um fingers, and the input pair
    def unit(name, drain):
        return p(name, 0.5, 2, ["vdd", drain], ["vbp"])

    def pdummy(width, length):
        return p("dummy", width, length, ["vdd", "vdd"], ["vdd"])

    def tails():
        return [unit("MP_tail", "tail") for _ in range(3)]

    bias = ([pdummy(0.5, 2)] + tails() + [tap()] + tails() + [unit("MP_nstack", "vabn"), unit("MP_ref", "vbp"),
            unit("MP_bnc", "vbnc"), unit("MP_nstack", "vabn")] + tails() + [tap()] + tails() + [pdummy(0.5, 2)])
    fingers = {"A": ("MP_in1", "fn1", "inn"), "B": ("MP_in2", "fn2", "inp")}
    pair = [p(fingers[side][0], 5, 0.8, ["tail", fingers[side][1]], [fingers[side][2]])
            for side in "ABBAABBABAABBAAB"]
    pair = pair[:8] + [tap()] + pair[8:]
    # inp lies between inn and vbp, since out drives inn in the loop
    rows.append(Row("bias", [tap()] + bias + [None] + [pdummy(5, 0.8)] + pair + [pdummy(5, 0.8), tap()], True,
                    order_gates=["vbp", "vdd", "inp", "inn"]))

    # top mirror, two rows of six 7 um by 6 um fingers
    def mirror(pattern):
        fingers = [p(f"MP_mir{side}", 7, 6, ["vdd", f"fp{side}"], ["d1"]) for side in pattern]
        return [tap(), pdummy(7, 6)] + fingers[:3] + [tap()] + fingers[3:] + [pdummy(7, 6), tap()]

    rows.append(Row("mirror1", mirror("122112"), True, order_drains=["fp1", "vdd", "fp2"], right=True))
    rows.append(Row("mirror2", mirror("211221"), True, order_drains=["fp1", "vdd", "fp2"], right=True))
    return rows


# Assembly

RAIL = 3.0
AREA_LEFT = 3.0
EDGE_RISERS = {"vss": 1.0, "vdd": 2.6}
EDGE_RISER = 1.0
CAP_CLEAR = 6.0
PORT_TRACKS = {"inp": "bias", "inn": "bias", "ibias": "nmos", "en": "nmos"}


def blocks():
    """Instance name to subcircuit, from the schematic files."""
    owner = {}
    for path in SCHEMATICS:
        subcircuit = None
        with open(path) as deck:
            for line in deck:
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    subcircuit = words[1]
                    owner[subcircuit] = words[2:]
                elif words and words[0].upper().startswith("X") and subcircuit:
                    owner[words[0][1:]] = subcircuit
    return owner


def stack_rows(cell, library, rows):
    """Bottom to top: ptap strip under each NMOS row, gate channel, row, drain channel."""
    y = RAIL + 0.8
    strips = []
    for row in rows:
        row.gate_channel = Channel(row.gate_pins() + row.source_pins(), False, row.order_gates)
        row.drain_channel = Channel(row.drain_pins(), True, row.order_drains)
        if not row.pmos:
            strips.append(y)
            y += 0.4 + 0.6
        lowest = min(pin[1] for pin in row.gate_pins()) - 0.12 - 0.31 - 0.3
        row.y = snap(y + row.gate_channel.depth - lowest)
        row.gate_channel.set_base(row.y + lowest)
        row.drain_channel.set_base(snap(row.y + row.height + 0.35))
        y = row.drain_channel.high + 0.6
    return y, strips


def main(output=GDS, block=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    owner = blocks()
    top = library.new_cell(block or "bomac")
    rows = floorplan(library)

    ends = {row.name: row.place_x(AREA_LEFT) for row in rows}
    right = max(ends.values())
    for row in rows:
        if row.right:
            row.place_x(AREA_LEFT + right - ends[row.name])
    if block:
        # a block alone, for matching it by itself; dummies and taps stay in every row
        for row in rows:
            row.units = [unit for unit in row.units if unit is not None
                         and (unit.name in ("dummy", "ntap") or owner.get(unit.name) == block)]
        rows = [row for row in rows if any(owner.get(unit.name) == block for unit in row.units)]
        ports = owner[block]
    else:
        ports = ["vdd", "vss", "inp", "inn", "out", "ibias", "en"]

    height, strips = stack_rows(top, library, rows)

    # devices, wells, stubs
    for row in rows:
        for unit in row.devices:
            place(top, unit.template.cell, unit.x, row.y)
        draw_wells(top, row)
        draw_gates(top, row, row.gate_channel)
        draw_drains(top, row, row.drain_channel)

    # caps and the outer frame
    if block:
        width = right + 3.0
        top_y = height + 0.5
    else:
        cap_x = right + CAP_CLEAR
        cap_points = compensation(top, library, cap_x, RAIL / 2 - RING)
        width = cap_points["right"] + 1.5
        soft_y = cap_points["top"] + 3.0
        top_y = max(height + 0.5, soft_y + SOFT_SIDE + PLATE_OVER + 3.0)
        # Cc_n's ring lies under the vss rail
        for x in range(int(cap_x) + 2, int(cap_points["right"]) - 1, 4):
            via(top, library, "Metal1", "Metal2", x, RAIL / 2 - RING / 2, columns=2, rows=1)
    rect(top, "Metal2", 0, 0, width, RAIL)
    rect(top, "Metal2", 0, top_y, width, top_y + RAIL)
    rail_y = {"vss": RAIL / 2, "vdd": top_y + RAIL / 2}
    if not block:
        soft_points = soft_start(top, library, cap_x, soft_y, rail_y["vdd"])

    # substrate strips, tied at the vss risers
    edge = {net: [x, right + x] for net, x in EDGE_RISERS.items()}
    for y in strips:
        substrate_strip(top, library, 0.5, right + 1.5, y)
        for x in edge["vss"]:
            box(top, "Via1", x, y + 0.2, 0.19, 0.19)
            box(top, "Metal2", x, y + 0.2, 0.6, 0.3)
            box(top, "Via2", x, y + 0.2, 0.19, 0.19)

    # attachments of each net: (y, channel or None)
    attach = {}
    for row in rows:
        for channel in (row.gate_channel, row.drain_channel):
            for net, y in channel.y.items():
                attach.setdefault(net, []).append((y, channel))
    extra = {net: [y] for net, y in rail_y.items()}
    extra["vss"] += [y + 0.2 for y in strips]
    if not block:
        for net in ("fp2", "fn2", "out"):
            extra[net] = [cap_points[net][1]]
        for net in ("vabp", "vabn"):
            extra[net] = [soft_points[net][1]]

    reach = {}
    risers = []

    def riser(net, x, width=RISER):
        ys = [y for y, _ in attach.get(net, [])] + extra.get(net, [])
        if net in rail_y:
            ys += [rail_y[net] - 0.6, rail_y[net] + 0.6]
        low, high = min(ys), max(ys)
        rect(top, "Metal3", x - width / 2, low - 0.5, x + width / 2, high + 0.5)
        for y, channel in attach.get(net, []):
            via_array(top, "Via2", x, y, width, WIDE.get(net, TRACK))
            reach.setdefault((id(channel), net), []).append(x)
        if net in rail_y:
            for offset in (-0.6, 0, 0.6):
                via_array(top, "Via2", x, rail_y[net] + offset, width, 0.2)
        risers.append((x, low, high, width, net))

    for net, xs in edge.items():
        for x in xs:
            riser(net, x, EDGE_RISER)

    def track_span(net, channel, x=None):
        low, high = channel.spans()[net]
        for end in reach.get((id(channel), net), []) + ([x] if x is not None else []):
            low, high = min(low, end), max(high, end)
        return low, high

    def crosses(net, x, other, other_x, other_low, other_high):
        """True if a track of net, stretched to its riser at x, passes the other riser."""
        for y, channel in attach.get(net, []):
            if other_low - 0.5 <= y <= other_high + 0.5:
                start, end = track_span(net, channel, x)
                if start - FAR_SPACE < other_x < end + FAR_SPACE:
                    return True
        return False

    def free(x, low, high, width, net):
        for other_x, other_low, other_high, other_width, other in risers:
            space = spacing(net, other, 0.3, riser=True)
            # each riser is drawn 0.5 um past its end tracks, so two risers in line need 1 um
            # and the spacing between their ends
            if abs(x - other_x) < (width + other_width) / 2 + space and low < other_high + 1.0 + space and high > other_low - 1.0 - space:
                return False
            if {net, other} in FAR and crosses(net, x, other, other_x, other_low, other_high):
                return False

        # nor may this riser cross a track of a net it must keep away from
        for pair in FAR:
            if net not in pair:
                continue
            (other,) = pair - {net}
            for y, channel in attach.get(other, []):
                if low - 0.5 <= y <= high + 0.5:
                    start, end = track_span(other, channel)
                    if start - FAR_SPACE < x < end + FAR_SPACE:
                        return False
        return AREA_LEFT < x < right

    nets = [net for net in attach if net not in edge
            and len(attach[net]) + len(extra.get(net, [])) > 1]
    # vbnc goes first, and the fold nodes' risers then find room clear of its tracks
    first = set().union(*FAR) - SPACED
    nets.sort(key=lambda net: (net not in first, -(max(y for y, _ in attach[net]) - min(y for y, _ in attach[net]))))
    for net in nets:
        xs = sorted(pin[0] for row in rows for channel in (row.gate_channel, row.drain_channel)
                    for pin in channel.pins if pin[-1] == net)
        ys = [y for y, _ in attach[net]] + extra.get(net, [])
        thickness = WIDE.get(net, RISER)
        start = xs[len(xs) // 2]
        for step in range(2000):
            x = snap(start + (step // 2 + 1) * 0.25 * (1 if step % 2 else -1) if step else start)
            if free(x, min(ys), max(ys), thickness, net):
                break
        else:
            raise RuntimeError(f"no room for the riser of {net}")
        riser(net, x, thickness)

    # ports on the left edge
    for net, row_name in PORT_TRACKS.items():
        if net not in ports:
            continue
        row = next(row for row in rows if row.name == row_name)
        channel = row.gate_channel if net in row.gate_channel.y else row.drain_channel
        reach.setdefault((id(channel), net), []).append(0.6)
        label(top, "Metal2", net, 0.3, channel.y[net])

    for row in rows:
        draw_tracks(top, row.gate_channel, reach)
        draw_tracks(top, row.drain_channel, reach)

    # the capacitors' nets from their risers
    if not block:
        x_of = {net: x for x, low, high, width, net in risers}
        for net in ("fp2", "fn2"):
            x, y = x_of[net], cap_points[net][1]
            via(top, library, "Metal3", "Metal4", x, y, columns=1, rows=1)
            rect(top, "Metal4", x - 0.3, y - 0.5, cap_points[net][0] + 0.5, y + 0.5)
        for net in ("vabp", "vabn"):
            x, y = x_of[net], soft_points[net][1]
            via(top, library, "Metal3", "Metal4", x, y, columns=1, rows=1)
            rect(top, "Metal4", x - 0.3, y - 0.5, soft_points[net][0] + 0.5, y + 0.5)
        x, y = x_of["out"], cap_points["out"][1]
        via(top, library, "Metal3", "Metal5", x, y, columns=2, rows=2)
        rect(top, "Metal5", x - 0.4, y - 0.5, width, y + 0.5)
        via(top, library, "Metal3", "Metal5", width - 0.6, y, columns=2, rows=2)
        rect(top, "Metal3", width - 1.0, y - 0.5, width, y + 0.5)
        label(top, "Metal3", "out", width - 0.3, y)

    for net in ("vss", "vdd"):
        if net in ports:
            label(top, "Metal2", net, 1.0, rail_y[net])
    if block:
        labelled = set(PORT_TRACKS) | {"vss", "vdd"}
        for net in ports:
            if net in labelled or net not in attach:
                continue
            y, channel = attach[net][0]
            label(top, "Metal2", net, channel.spans()[net][0], y)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    print(f"{output}: {width:.1f} um by {top_y + RAIL:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=GDS)
    parser.add_argument("--block", help="one subcircuit alone, as its own top cell")
    arguments = parser.parse_args()
    main(arguments.output, arguments.block)
