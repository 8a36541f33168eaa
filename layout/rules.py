"""Our own measurements of LU.b and the wide-line spacing rules on a flattened GDS."""
import argparse
import math
import sys

import klayout.db as kdb

GDS = "build/gds/bomac.gds"
GDS_HEADER = b"\x00\x06\x00\x02"

# Layers as the kit's KLayout deck derives them (ihp-sg13g2.drc, layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0
PIN_TEXT = 25

# rule, metals, wider than, parallel run above, spacing (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Neighbours are searched out to each rule's spacing plus this much, so the
# figure is capped there: with no pair in reach it reads exactly this value.
MARGIN_CAP = min(rule[4] for rule in WIDE_RULES)

DISK_SIDES = 256


class RuleError(Exception):
    pass


# Reading

def load(path, cell_name=None):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS file: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs exactly one top cell or --cell, it has: {names}")
    return layout, tops[0]


def subckt(path):
    """Name and ports of the first .subckt in a netlist, the circuit whose layout is measured."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise RuleError(f"{path}: .subckt without a name")
            return words[1], [word for word in words[2:] if "=" not in word]
    raise RuleError(f"{path} holds no .subckt")


def check_ports(layout, cell, ports):
    """Every port of the netlist is a pin label of the measured cell, so the GDS is that circuit's."""
    labelled = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != PIN_TEXT:
            continue
        for shape in cell.shapes(layer).each(kdb.Shapes.STexts):
            labelled.add(shape.text_string.lower())
    missing = [port for port in ports if port.lower() not in labelled]
    if missing:
        raise RuleError(f"cell {cell.name} has no pin label for port {', '.join(missing)}")


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


def point_text(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f})"


# LU.b

def disk(radius):
    """Polygon inscribed in a circle, so a grown shape never reaches beyond the true distance."""
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                        round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return kdb.Polygon(points)


def uncovered(nplus, tie_pieces, radius):
    grown = tie_pieces.minkowski_sum(disk(radius))
    return nplus - grown


def lu_b(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    one = max(1, dbu(layout, 0.001))

    # PWell is the extent minus NWell, PWell block and the DigiSub outline
    pwell = kdb.Region(cell.bbox())
    pwell -= shapes(layout, cell, NWELL)
    pwell -= shapes(layout, cell, PWELL_BLOCK)
    pwell -= digisub - digisub.sized(-one)

    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        raise RuleError(f"LU.b found no N+ active outside NWell in {cell.name}")
    if ties.is_empty():
        raise RuleError(f"LU.b found N+ active but no substrate tie in {cell.name}")

    # Minkowski sums of convex pieces only, because a tie ring has a hole
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # Bisect on the radius that covers every N+ point, to 1 dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    worst = uncovered(nplus, pieces, low).bbox().center()
    return um(layout, high), worst


# Wide-line spacing

def projection(edge, onto):
    """Length of edge projected on the line of onto, within onto's extent."""
    length = onto.length()
    if length == 0:
        return 0.0
    ux, uy = onto.dx() / length, onto.dy() / length
    ends = [(point.x - onto.p1.x) * ux + (point.y - onto.p1.y) * uy for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_pairs(layout, cell, rule):
    """Margins of every wide-line edge against the metal edges facing it, within reach."""
    name, metals, width, run, space = rule
    half = dbu(layout, width / 2)
    least_run = dbu(layout, run) + 1
    reach = dbu(layout, space + MARGIN_CAP)
    found = []

    for metal_name in metals:
        metal = shapes(layout, cell, METALS[metal_name])
        source = metal - shapes(layout, cell, IND) if name == "TM2.bR" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()

        # A space check keeps the shielding right. The run is then taken on
        # the wide part of each edge alone, as the kit's deck does with sep.
        candidates = metal.space_check(reach, whole_edges=True, min_projection=least_run)
        for pair in candidates.each():
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for piece in (kdb.Edges([edge]) & wide_edges).each():
                    parallel = max(projection(piece, other), projection(other, piece))
                    if parallel < least_run:
                        continue
                    facing = kdb.EdgePair(piece, other)
                    distance = facing.distance()
                    if distance < reach:
                        margin = um(layout, distance) - space
                        found.append((margin, name, metal_name, um(layout, distance), space,
                                      facing.bbox().center()))
    return found


def wide_space(layout, cell):
    if all(shapes(layout, cell, layer).is_empty() for layer in METALS.values()):
        raise RuleError(f"wide-line spacing found no metal in {cell.name}")
    found = []
    for rule in WIDE_RULES:
        found += wide_pairs(layout, cell, rule)
    return min(found, key=lambda item: item[0]) if found else None


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("--cell", help="cell to measure, default the only top cell")
    parser.add_argument("--netlist", help="netlist of the circuit: its .subckt names the cell, "
                        "and each of its ports must be a pin label there")
    parser.add_argument("--only", choices=["lu_b", "wide_space"], help="run one check")
    args = parser.parse_args(argv)

    try:
        ports = None
        if args.netlist:
            name, ports = subckt(args.netlist)
            if args.cell and args.cell != name:
                raise RuleError(f"--cell {args.cell} is not the netlist's {name}")
            args.cell = name
        layout, cell = load(args.gds, args.cell)
        if ports is not None:
            check_ports(layout, cell, ports)

        if args.only in (None, "lu_b"):
            distance, worst = lu_b(layout, cell)
            print(f"lu_b_max_um = {distance:.3f}")
            print(f"LU.b worst N+ active point at {point_text(layout, worst)} um lies "
                  f"{distance:.3f} um from the nearest substrate tie (limit {LU_B:g})")

        if args.only in (None, "wide_space"):
            worst = wide_space(layout, cell)
            if worst is None:
                print(f"wide_space_margin_um = {MARGIN_CAP:.3f}")
                print(f"wide-line spacing measured no pair within {MARGIN_CAP:g} um of its rule, "
                      f"so the margin reads the cap of {MARGIN_CAP:g}")
            else:
                margin, name, metal_name, distance, space, where = worst
                print(f"wide_space_margin_um = {margin:.3f}")
                print(f"wide-line spacing worst on {metal_name} at {point_text(layout, where)} um, "
                      f"{distance:.3f} um apart against {space:g} ({name})")
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
