import re
from dataclasses import dataclass

from frast import FrastError, xschem

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"
NPN = "npn13G2"
RPPD = "rppd"


@dataclass(frozen=True)
class Device:
    """One kit device: its nets in the kit model's pin order and its parameters."""

    name: str
    model: str
    nets: tuple
    parameters: dict

    def line(self):
        words = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {words}"


@dataclass
class Group:
    """Devices of one function, under a title."""

    title: str
    devices: list


def um(value):
    return f"{value:g}u"


def mos(name, model, drain, gate, source, width, length, bulk=None):
    if bulk is None:
        bulk = "VDD" if model == PMOS else "VSS"
    return Device(name, model, (drain, gate, source, bulk),
                  {"w": um(width), "l": um(length), "ng": 1, "m": 1})


def npn(name, collector, base, emitter, nx):
    return Device(name, NPN, (collector, base, emitter, "VSS"), {"Nx": nx})


def resistor(name, plus, minus, width, length, bends):
    return Device(name, RPPD, (plus, minus, "VSS"), {"w": um(width), "l": um(length), "b": bends, "m": 1})


# UNITS

def pmos_unit(name, output, gate, cascode_gate, unit, width_scale=1.0, diode=False):
    """A cascoded pMOS mirror unit: chains of series segments from VDD, each with its cascode.
    A diode unit ties the mirror gate to its own output, the wide-swing way."""
    devices = []
    for chain in range(1, unit["chains"] + 1):
        source = "VDD"
        for segment in range(1, unit["segments"] + 1):
            drain = f"{name}_{chain}_{segment}"
            devices.append(mos(f"M{name}_{chain}_mirror{segment}", PMOS, drain, gate, source,
                               unit["width_um"] * width_scale, unit["segment_length_um"]))
            source = drain
        devices.append(mos(f"M{name}_{chain}_cascode", PMOS, output, cascode_gate, source,
                           unit["width_um"] * width_scale, unit["cascode_length_um"]))
    if diode and gate != output:
        raise FrastError(f"the diode unit {name} must have its gate on its output")
    return devices


def nmos_unit(name, output, gate, unit):
    """An nMOS mirror unit from VSS: chains of series segments, the last segment's drain on the output."""
    devices = []
    for chain in range(1, unit["chains"] + 1):
        source = "VSS"
        for segment in range(1, unit["segments"] + 1):
            drain = output if segment == unit["segments"] else f"{name}_{chain}_{segment}"
            devices.append(mos(f"M{name}_{chain}_segment{segment}", NMOS, drain, gate, source,
                               unit["width_um"], unit["segment_length_um"]))
            source = drain
    return devices


def subcircuit(name, ports, groups):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for group in groups:
        lines.append(f"* {group.title}")
        lines += [device.line() for device in group.devices]
    lines.append(".ends")
    return lines


# BENCH NETS

def hbt_terminals(instance, ports, groups):
    """(collector, emitter) bench nets of every npn13G2 of a cell instantiated by the instance line
    `instance` (name, one net for each port, cell). Inner nets are read through the instance, and an
    emitter on the bench's ground is None. Each distinct pair once, in the device list's order."""
    words = instance.split()
    if len(words) != len(ports) + 2:
        raise FrastError(f"the instance line '{instance}' has {len(words) - 2} nets for {len(ports)} ports")
    outer = dict(zip(ports, words[1:-1]))

    def bench_net(net):
        found = outer.get(net, f"{words[0]}.{net}")
        return None if found == "0" else found

    pairs = []
    for group in groups:
        for device in group.devices:
            if device.model != NPN:
                continue
            collector, _, emitter = device.nets[:3]
            pair = (bench_net(collector), bench_net(emitter))
            if pair[0] is None:
                raise FrastError(f"{device.name} has its collector on the bench's ground")
            if pair not in pairs:
                pairs.append(pair)
    if not pairs:
        raise FrastError(f"the cell of '{instance}' has no npn13G2")
    return pairs


# SCHEMATIC

SYMBOLS = {PMOS: ("sg13_hv_pmos.sym", ("D", "G", "S", "B")), NMOS: ("sg13_hv_nmos.sym", ("D", "G", "S", "B")),
           NPN: ("npn13G2.sym", ("C", "B", "E", "S")), RPPD: ("rppd.sym", ("P", "M"))}

PORT_X = -400

# Banks of chains, in xschem units.
BANK_PITCH = 240
BANK_FIRST_ROW = 50
BANK_ROW_PITCH = 100
BANK_GATE_DROP = 45
BANK_OUTPUT_DROP = 75
BANK_GATE_LEFT = 60
BANK_COMPACT_PITCH = 90
BANK_LABEL_ROOM = 30
BULK_JOG = 6


MEMBER = re.compile(r"^(.+)\[(\d+)\]$")


@dataclass(frozen=True)
class Run:
    """Devices drawn as one instance: a vector of consecutive members base[first] to base[last], or one
    plain device. A pin's net is one net for every member, or a tuple of one net each."""

    name: str
    model: str
    parameters: dict
    nets: tuple
    devices: tuple


def runs(devices):
    """Consecutive devices named base[1], base[2] and so on, of one model and size, as vectors; every
    other device alone. The vector keeps the devices' order, so the netlist keeps it too."""
    found, current = [], []

    def close():
        if not current:
            return
        first, last = current[0], current[-1]
        if len(current) == 1:
            name = first.name
        else:
            base = MEMBER.match(first.name).group(1)
            name = f"{base}[{MEMBER.match(first.name).group(2)}:{MEMBER.match(last.name).group(2)}]"
        nets = []
        for pin in range(len(first.nets)):
            members = tuple(device.nets[pin] for device in current)
            nets.append(members[0] if len(set(members)) == 1 else members)
        found.append(Run(name, first.model, first.parameters, tuple(nets), tuple(current)))
        current.clear()

    for device in devices:
        member = MEMBER.match(device.name)
        if current and member:
            last = MEMBER.match(current[-1].name)
            if last and last.group(1) == member.group(1) and int(member.group(2)) == int(last.group(2)) + 1:
                if (device.model, device.parameters) != (current[-1].model, current[-1].parameters):
                    raise FrastError(f"{device.name} differs in model or size from {current[-1].name} "
                                     f"of the same vector")
                current.append(device)
                continue
        close()
        current.append(device)
    close()
    return found


def part(run):
    if run.model not in SYMBOLS:
        raise FrastError(f"{run.name}: no symbol for the model {run.model}")
    file_name, pins = SYMBOLS[run.model]
    attributes = {"name": run.name, **run.parameters, "model": run.model, "spiceprefix": "X"}
    if run.model == RPPD:
        attributes["body"] = run.nets[2]
        attributes["value"] = resistance_label(run.devices[0])
    nets = dict(zip(pins, run.nets))
    return f"sg13g2_pr/{file_name}", xschem.kit_symbol_folder() / file_name, attributes, nets


def resistance_label(device):
    width = float(device.parameters["w"].rstrip("u"))
    length = float(device.parameters["l"].rstrip("u"))
    squares = (device.parameters["b"] + 1) * length / width
    return f"{squares:.0f}sq"


def run_nets(run):
    return {net for pin in run.nets for net in ((pin,) if isinstance(pin, str) else pin)}


# PLACED SHEETS

class Placed:
    """A run placed on a sheet: where each pin is and the label of its net."""

    def __init__(self, name, pins, nets):
        self.name = name
        self.pins = pins
        self.nets = nets

    def __getitem__(self, pin):
        if pin not in self.pins:
            raise FrastError(f"{self.name} has no pin {pin}")
        return self.pins[pin]


class Sheet:
    """A schematic whose runs a cell's generator places at points of its own choosing. Every run of the
    device list is placed once, and the netlist keeps the device list's order. Wires run from pin to pin
    or point, and a wire between two pins of different nets is refused, so a drawing error stops the
    writer."""

    def __init__(self, ports, groups, port_x=PORT_X):
        self.drawing = xschem.Schematic()
        self.runs = {}
        for index, run in enumerate(runs([device for group in groups for device in group.devices])):
            if run.name in self.runs:
                raise FrastError(f"two runs of the device list are both named {run.name}")
            self.runs[run.name] = (index, run)
        self.placed = {}
        for number, port in enumerate(ports):
            self.drawing.port(port, port_x, 40 * number)

    def place(self, name, x, y, flip=0, hidden=False):
        if name not in self.runs:
            raise FrastError(f"no run {name} in the device list; runs are {', '.join(self.runs)}")
        if name in self.placed:
            raise FrastError(f"{name} is placed twice")
        index, run = self.runs[name]
        symbol, symbol_file, attributes, nets = part(run)
        if hidden:
            attributes["hide_texts"] = "true"
        labels = {pin: xschem.pin_label(run.name, pin, net) for pin, net in nets.items()}
        pins = self.drawing.instance(symbol, symbol_file, x, y, attributes, flip=flip, order=index)
        self.placed[name] = Placed(name, pins, labels)
        return self.placed[name]

    def point(self, end):
        return end[0][end[1]] if isinstance(end[0], Placed) else end

    def wire(self, *ends, bus=False):
        """A wire through pins, given as (placed, pin), and points; every pin on it must share one net."""
        nets = {end[0].nets[end[1]] for end in ends if isinstance(end[0], Placed)}
        if len(nets) > 1:
            raise FrastError(f"a wire joins the nets {', '.join(sorted(nets))}")
        self.drawing.wire(*(self.point(end) for end in ends), bus=bus)

    def lead(self, placed, pin, *points, side="left"):
        """A wire from a pin through points, ending in a label of the pin's net."""
        net = placed.nets[pin]
        self.drawing.wire(placed[pin], *points, bus="," in net)
        end = points[-1] if points else placed[pin]
        self.drawing.label(net, *end, side=side)

    def label(self, net, x, y, side="left", hidden=False):
        self.drawing.label(net, x, y, side=side, hidden=hidden)

    def group(self, title, x, top, names, outside):
        """Runs drawn in a row by the schematic's group drawer; returns the lowest y that it takes."""
        for name in names:
            if name not in self.runs or name in self.placed:
                raise FrastError(f"{name} is not in the device list or is placed twice")
        parts = [part(self.runs[name][1]) for name in names]
        bottom = self.drawing.group(title, x, top, parts, outside, orders=[self.runs[name][0] for name in names])
        for name in names:
            self.placed[name] = None
        return bottom

    def bank_runs(self, stem):
        """The chains of unit stem, each its run names from the supply: a pMOS unit's mirror segments and
        cascode, or an nMOS unit's segments."""
        chains = {}
        for name in self.runs:
            match = re.match(rf"^M{stem}_(\d+)_(mirror\d+|cascode|segment\d+)$", name)
            if match:
                chains.setdefault(int(match.group(1)), []).append(name)
        if not chains:
            raise FrastError(f"no chains of the unit {stem} in the device list")
        columns = [chains[number] for number in sorted(chains)]
        if len({len(names) for names in columns}) != 1:
            raise FrastError(f"the chains of {stem} differ in length")
        return columns

    def bank_width(self, stem):
        return BANK_PITCH + (len(self.bank_runs(stem)) - 1) * BANK_COMPACT_PITCH

    def bank(self, stem, x, top):
        """The chains of a mirror unit side by side, each a column from its supply rail: a pMOS unit's
        series mirror segments and cascode from the VDD rail down, an nMOS unit's segments from the VSS
        rail up. Each row's gates meet on a line under it, the outputs on a line at the far end, and
        every bulk on one line beside its chain. The first chain shows its names and sizes, the others
        repeat it with their texts hidden. Returns the lowest y taken."""
        columns = self.bank_runs(stem)
        count = len(columns[0])
        pmos = self.runs[columns[0][0]][1].model == PMOS
        first = top + BANK_FIRST_ROW + (0 if pmos else BANK_OUTPUT_DROP)
        rows = [first + row * BANK_ROW_PITCH for row in range(count)]
        if not pmos:
            rows = rows[::-1]
        left = x - BANK_GATE_LEFT
        rail = top if pmos else rows[0] + BANK_OUTPUT_DROP
        placed = [self.chain_column(names, x + (index and BANK_PITCH + (index - 1) * BANK_COMPACT_PITCH), rows, rail,
                                    hidden=index > 0)
                  for index, names in enumerate(columns)]
        self.rail_and_gates(placed, left, rail)

        # OUTPUTS
        last = placed[0][-1]
        output = last["D"][1] + (BANK_OUTPUT_DROP - 30 if pmos else -BANK_OUTPUT_DROP + 30)
        for chain in placed:
            self.wire((chain[-1], "D"), (chain[-1]["D"][0], output))
        self.wire((left, output), (placed[-1][-1]["D"][0], output))
        self.label(last.nets["D"], left, output)
        if len(columns) > 1:
            self.text(f"{len(columns)} chains, each drawn as the first", x - 40, top - 40, size=0.3)
        return max(output, rail)

    def chain_column(self, names, x, rows, rail, hidden=False):
        """One chain as a column from its supply rail: each device's drain on the next one's source under a
        hidden label, and every bulk on one line beside the column."""
        chain = [self.place(name, x, row, hidden=hidden) for name, row in zip(names, rows)]
        self.wire((chain[0], "S"), (chain[0]["S"][0], rail))
        for lower, upper in zip(chain, chain[1:]):
            self.wire((lower, "D"), (upper, "S"))
            self.label(lower.nets["D"], *lower["D"], hidden=True)
        bulk_x = chain[0]["B"][0] + BULK_JOG
        for device in chain:
            self.wire((device, "B"), (bulk_x, device["B"][1]))
        self.wire((bulk_x, rail), (bulk_x, chain[-1]["B"][1]))
        return chain

    def rail_and_gates(self, placed, left, rail):
        """The supply rail over the columns' first sources and bulk lines, and under each row a gate line
        that takes every column's gate, each with its label at the left end."""
        self.wire((left, rail), (placed[-1][0]["B"][0] + BULK_JOG, rail))
        self.label(placed[0][0].nets["S"], left, rail)
        for row in range(len(placed[0])):
            level = placed[0][row]["G"][1] + BANK_GATE_DROP
            for chain in placed:
                self.wire((chain[row], "G"), (chain[row]["G"][0], level))
            self.wire((left, level), (placed[-1][row]["G"][0], level))
            self.label(placed[0][row].nets["G"], left, level)

    def names(self, bases):
        """The run names of the given bases, a base being a vector's name before its brackets."""
        found = []
        for base in bases:
            names = [name for name in self.runs if name.split("[")[0] == base]
            if not names:
                raise FrastError(f"no run {base} in the device list")
            found += names
        return found

    def unit_row(self, stems, x, top):
        """One-chain pMOS units side by side on common gate lines, each a column from the VDD rail with its
        output labelled under it. Returns the lowest y taken."""
        columns = []
        for stem in stems:
            chains = self.bank_runs(stem)
            if len(chains) != 1:
                raise FrastError(f"{stem} has {len(chains)} chains; a unit row draws one-chain units")
            columns.append(chains[0])
        if len({len(names) for names in columns}) != 1:
            raise FrastError(f"the units {', '.join(stems)} differ in their count of devices")
        rows = [top + BANK_FIRST_ROW + row * BANK_ROW_PITCH for row in range(len(columns[0]))]
        placed = [self.chain_column(names, x + index * BANK_PITCH, rows, top) for index, names in enumerate(columns)]
        self.rail_and_gates(placed, x - BANK_GATE_LEFT, top)
        bottom = rows[-1] + BANK_OUTPUT_DROP
        for chain in placed:
            self.lead(chain[-1], "D", (chain[-1]["D"][0], bottom), side="right")
        return bottom + BANK_LABEL_ROOM

    def text(self, words, x, y, size=0.4):
        self.drawing.text(words, x, y, size)

    def finish(self):
        missing = [name for name in self.runs if name not in self.placed]
        if missing:
            raise FrastError(f"the sheet leaves out {', '.join(missing)}")
        return self.drawing
