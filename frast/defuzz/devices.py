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
    """Devices drawn together in the schematic, under a title."""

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
    return Device(name, RPPD, (plus, minus, "VSS"), {"w": um(width), "l": um(length), "b": bends})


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


# SCHEMATIC

SYMBOLS = {PMOS: ("sg13_hv_pmos.sym", ("D", "G", "S", "B")), NMOS: ("sg13_hv_nmos.sym", ("D", "G", "S", "B")),
           NPN: ("npn13G2.sym", ("C", "B", "E", "S")), RPPD: ("rppd.sym", ("P", "M"))}

GROUP_SIZE = 16
GROUP_GAP = 120
PORT_X = -400


def part(device):
    if device.model not in SYMBOLS:
        raise FrastError(f"{device.name}: no symbol for the model {device.model}")
    file_name, pins = SYMBOLS[device.model]
    attributes = {"name": device.name, **device.parameters, "model": device.model, "spiceprefix": "X"}
    if device.model == RPPD:
        attributes["body"] = device.nets[2]
        attributes["value"] = resistance_label(device)
    nets = dict(zip(pins, device.nets))
    return f"sg13g2_pr/{file_name}", xschem.kit_symbol_folder() / file_name, attributes, nets


def resistance_label(device):
    width = float(device.parameters["w"].rstrip("u"))
    length = float(device.parameters["l"].rstrip("u"))
    squares = (device.parameters["b"] + 1) * length / width
    return f"{squares:.0f}sq"


def chunks(group):
    devices = group.devices
    count = (len(devices) + GROUP_SIZE - 1) // GROUP_SIZE
    for index in range(count):
        title = group.title if count == 1 else f"{group.title} ({index + 1} of {count})"
        yield title, devices[index * GROUP_SIZE:(index + 1) * GROUP_SIZE]


def schematic(ports, groups):
    """Groups drawn one under another, with visible labels on the ports and on nets that leave a group.
    Every other net carries a hidden label, so that each net keeps its name in the netlist."""
    drawing = xschem.Schematic()
    for number, port in enumerate(ports):
        drawing.port(port, PORT_X, 40 * number)
    pieces = [(title, devices) for group in groups for title, devices in chunks(group)]
    users = {}
    for index, (_, devices) in enumerate(pieces):
        for device in devices:
            for net in device.nets:
                users.setdefault(net, set()).add(index)
    leaving = {net for net, found in users.items() if len(found) > 1} | set(ports)
    top = 0
    for title, devices in pieces:
        top = drawing.group(title, 0, top, [part(device) for device in devices], leaving) + GROUP_GAP
    return drawing
