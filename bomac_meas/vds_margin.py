"""Vds - Vdsat testbench: the least saturation margin of the signal path, follower at 0.4 V."""

import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .benches import check_log, flat_name
from .errors import MeasureError
from .model import compose, is_flat, run_deck
from .output import command_bench

DECK = "vds_margin.sp"
RUN = "follower_op"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MOS = (NMOS, PMOS)
RAILS = ("vdd", "vss")
QUANTITIES = ("ids", "vgs", "vds", "vdss")

# Signal path: role, model, drain, gate, source. A block's own nets take its instance
# name (fn1 inside xstage1 is xstage1_fn1), nets of the top cell keep theirs, and drain
# and source may be either way round.
SIGNAL_PATH = [
    # input pair
    ("MP_in1", PMOS, "xstage1_fn1", "inn", "xstage1_tail"),
    ("MP_in2", PMOS, "fn2", "inp", "xstage1_tail"),

    # folding sinks
    ("MN_sink1", NMOS, "xstage1_fn1", "vbn", "vss"),
    ("MN_sink2", NMOS, "fn2", "vbn", "vss"),

    # cascodes
    ("MN_cas1", NMOS, "xstage1_d1", "vbnc", "xstage1_fn1"),
    ("MN_cas2", NMOS, "gn", "vbnc", "fn2"),
    ("MP_cas1", PMOS, "xstage1_d1", "vbpc", "xstage1_fp1"),
    ("MP_cas2", PMOS, "gp", "vbpc", "fp2"),

    # top mirror
    ("MP_mir1", PMOS, "xstage1_fp1", "xstage1_d1", "vdd"),
    ("MP_mir2", PMOS, "fp2", "xstage1_d1", "vdd"),

    # floating pair
    ("MP_ab", PMOS, "xclassab_abd", "xclassab_vabp", "gp"),
    ("MN_ab", NMOS, "gp", "xclassab_vabn", "xclassab_nab"),

    # output pair
    ("MP_out", PMOS, "out", "gp", "vdd"),
    ("MN_out", NMOS, "out", "gn", "vss"),
]


@dataclass(frozen=True)
class Device:
    name: str
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def probe(self):
        # the kit's MOS is a subcircuit around one PSP instance named after the model
        return f"@n.{self.path}.n{self.model}"


# Netlist

def _lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(netlists):
    """{name: (ports, instances)} of the files, each instance its words without parameters."""
    table = {}
    for path in netlists:
        current = None
        for line in _lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = ([word.lower() for word in words[2:] if "=" not in word], [])
                table[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current[1].append([word for word in words if "=" not in word])
    return table


def devices(netlists, cell="bomac", instance="xdut"):
    """Every MOS device under cell, in netlist order, with nets named as extraction names
    them. Dummies, with every terminal on one rail, are left out."""
    table = subcircuits(netlists)
    if cell not in table:
        raise MeasureError(f"no subcircuit {cell} in {', '.join(map(str, netlists))}")
    found = []

    def walk(name, path, nets, prefix):
        for words in table[name][1]:
            label, model = words[0], words[-1].lower()
            local = [nets.get(net.lower(), prefix + net.lower()) for net in words[1:-1]]
            inner = f"{path}.{label.lower()}"
            if model in MOS:
                if len(local) != 4:
                    raise MeasureError(f"{label} in {name} has {len(local)} terminals, not 4")
                if len(set(local)) == 1 and local[0] in RAILS:
                    continue
                found.append(Device(label, inner, model, *local))
            elif model in table:
                ports = table[model][0]
                if len(ports) != len(local):
                    raise MeasureError(f"{label} in {name} has {len(local)} nets, "
                                       f"{model} has {len(ports)} ports")
                walk(model, inner, dict(zip(ports, local)), f"{prefix}{label.lower()}_")

    walk(cell, instance, {port: port for port in table[cell][0]}, "")
    return found


def signal_path(mos, table=SIGNAL_PATH):
    """{role: its devices, one for each finger}. Every role must be found, and a device
    that fits two roles means the table can't tell them apart."""
    found = {role: [] for role, *_ in table}
    for device in mos:
        roles = [role for role, model, drain, gate, source in table
                 if device.model == model and device.gate == gate
                 and {device.drain, device.source} == {drain, source}]
        if len(roles) > 1:
            raise MeasureError(f"{device.name} ({device.path}) fits {' and '.join(roles)}")
        if roles:
            found[roles[0]].append(device)
    missing = [role for role, fingers in found.items() if not fingers]
    if missing:
        raise MeasureError(f"no device of the netlist has the model and nets of "
                           f"{', '.join(missing)}")
    return found


# Deck and run

def deck(header, cells, mos, quantities=QUANTITIES, nodes=(), flat=False):
    """The deck with an echo line for each node and each device after its op."""
    text = compose(DECK, cells, header, flat)
    echoes = []
    for node in nodes:
        vector = flat_name(f"v({node})") if flat else f"v({node})"
        echoes.append(f'echo "node {node} $&{vector}"')
    for device in mos:
        values = " ".join(f"$&{device.probe}[{quantity}]" for quantity in quantities)
        echoes.append(f'echo "device {device.path} {values}"')
    head, end, tail = text.rpartition("\n.endc\n")
    if not end:
        raise MeasureError(f"benches/{DECK} has no .endc line")
    return "\n".join([head] + echoes) + end + tail


def simulate(run, header, cells, mos, quantities=QUANTITIES, nodes=(), flat=False,
             environment=None):
    """Solve the operating point in the fresh folder run and return its nodes and devices."""
    run = Path(run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(deck(header, cells, mos, quantities, nodes, flat))
    return read(run_deck(run, environment), mos, quantities, nodes)


def read(run, mos, quantities=QUANTITIES, nodes=()):
    """The nodes and devices of a finished run, whose log must show a solved operating point."""
    check_log(run)
    log = Path(run) / "run.log"
    return parse(log.read_text(errors="replace"), mos, quantities, nodes, log)


def parse(text, mos, quantities=QUANTITIES, nodes=(), where="run.log"):
    """({node: V}, {device path: {quantity: value}}) from the echo lines of a log."""
    lines = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) >= 2 and words[0] in ("node", "device"):
            lines[words[0], words[1]] = (number, words[2:])

    def read(kind, name, count):
        if (kind, name) not in lines:
            raise MeasureError(f"{where}: no operating point of {kind} {name}")
        number, words = lines[kind, name]
        if len(words) != count:
            raise MeasureError(f"{where}:{number}: {kind} {name} has {len(words)} values, "
                               f"not {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count or not all(map(math.isfinite, values)):
            raise MeasureError(f"{where}:{number}: cannot read {kind} {name}: {' '.join(words)}")
        return values

    node_values = {node: read("node", node, 1)[0] for node in nodes}
    device_values = {device.path: dict(zip(quantities, read("device", device.path, len(quantities))))
                     for device in mos}
    return node_values, device_values


# Margins

def margin(values):
    """|Vds| - |Vdsat| in V, which reads the same for PMOS and for swapped drain and source."""
    return abs(values["vds"]) - abs(values["vdss"])


def judge(path, values):
    """Figures in mV, the least margin of all and of each role over its fingers, and the
    worst (role, device, margin)."""
    figures, worst = {}, None
    for role, fingers in path.items():
        least = min(fingers, key=lambda device: margin(values[device.path]))
        value = margin(values[least.path])
        figures[f"{role.lower()}_mv"] = value * 1e3
        if worst is None or value < worst[2]:
            worst = (role, least, value)
    return {"vds_margin_mv": worst[2] * 1e3, **figures}, worst


# Bench

def run_bench(folder, header, netlist):
    mos = devices([netlist])
    path = signal_path(mos)
    cells = [str(Path(netlist).resolve())]
    _, values = simulate(Path(folder) / RUN, header, cells, mos, flat=is_flat(netlist))
    figures, (role, device, value) = judge(path, values)

    # signoff reads only 'name = number' lines, so this one is for the reader
    print(f"worst device: {role} ({device.path}) at {value * 1e3:+.1f} mV")
    return figures


def main(argv):
    return command_bench("vds_margin", run_bench, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
