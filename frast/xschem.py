import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from frast import FrastError, kit

# Group drawing, in xschem units: pitch and the step right of a pin on the symbol's middle line,
# by symbol; tracks of the nets above and below the row; joints of nets on both sides.
GROUP_PITCH = {"sg13_hv_pmos.sym": (250, 6), "sg13_hv_nmos.sym": (250, 6), "npn13G2.sym": (160, 40),
               "rppd.sym": (200, 6)}
GROUP_PITCH_DEFAULT = (250, 6)
GROUP_TRACK_START = 60
GROUP_TRACK_PITCH = 25
GROUP_JOINT_PITCH = 20
GROUP_TITLE_GAP = 60
GROUP_LABEL_ROOM = 40

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)")


def kit_symbol_folder():
    return kit.tech_path("xschem", "sg13g2_pr")


def symbol_pins(symbol_file):
    """Pin name to the centre of its box, in symbol coordinates, in the symbol's pin order."""
    pins = {}
    for line in Path(symbol_file).read_text().splitlines():
        match = PIN_BOX.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise FrastError(f"the symbol {symbol_file} has no pins")
    return pins


def attribute_text(attributes):
    return " ".join(f"{key}={value}" for key, value in attributes.items())


# VECTORS

VECTOR_NAME = re.compile(r"^([A-Za-z_][\w]*)\[(\d+)(?::(\d+))?\]$")


def vector_width(name):
    """How many instances xschem makes of an instance name: QX[1:84] is 84, QX[7] and Q1 are one."""
    if "[" not in name and "]" not in name:
        return 1
    match = VECTOR_NAME.match(name)
    if not match:
        raise FrastError(f"instance name {name} is neither plain nor a vector such as QX[1:84]")
    first = int(match.group(2))
    last = int(match.group(3)) if match.group(3) is not None else first
    return abs(last - first) + 1


def pin_label(name, pin, nets):
    """The label of a pin of instance name: one net for every instance, or a bus of one net each, in the
    order in which xschem writes the instances. xschem joins the bus to the instances by position."""
    if isinstance(nets, str):
        if "," in nets:
            raise FrastError(f"{name}: pin {pin} names a bus '{nets}'; give its nets as a list")
        return nets
    width = vector_width(name)
    if len(nets) != width:
        raise FrastError(f"{name}: pin {pin} has a bus of {len(nets)} nets for {width} instances")
    if any(not net or "," in net for net in nets):
        raise FrastError(f"{name}: pin {pin} has an empty or composite net in its bus {list(nets)}")
    return ",".join(nets)


def label_nets(label):
    return label.split(",")


# WRITING

class Schematic:
    """An xschem schematic drawn with wires inside its groups and net labels where a net leaves them."""

    def __init__(self):
        self.lines = []
        self.labels = 0
        self.ports = []
        self.ordered = []

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}")

    def instance(self, symbol, symbol_file, x, y, attributes, flip=0, order=None):
        """Place one instance, mirrored left to right where flip is 1; returns each pin's position.
        xschem netlists the instances in the order of the file, so an instance with an order key is
        written after all others, by its key, wherever it is drawn."""
        vector_width(attributes.get("name", ""))
        line = f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{{attribute_text(attributes)}}}"
        if order is None:
            self.lines.append(line)
        else:
            self.ordered.append((order, line))
        pins = {}
        for pin, (pin_x, pin_y) in symbol_pins(symbol_file).items():
            turned_x, turned_y = _turn(0, flip, pin_x, pin_y)
            pins[pin] = (x + turned_x, y + turned_y)
        return pins

    def wire(self, *points, bus=False):
        """A wire through the points in turn, each leg horizontal or vertical; a bus is drawn thick."""
        attributes = "bus=true" if bus else ""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise FrastError(f"wire from ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is neither horizontal nor vertical")
            self.lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{{attributes}}}")

    def label(self, net, x, y, side="left", hidden=False):
        """A net label at a wire's end, its text on the given side. A hidden label only names the net in
        the netlist, since xschem takes no net name from a wire's own lab attribute."""
        if side not in ("left", "right"):
            raise FrastError(f"label {net}: side '{side}' is neither left nor right")
        self.labels += 1
        flip = 1 if side == "right" else 0
        hide = " hide_texts=true" if hidden else ""
        self.lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}{hide}}}")

    def port(self, name, x, y):
        self.ports.append(name)
        self.lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{len(self.ports)} lab={name}}}")

    def group(self, title, x, top, parts, outside, orders=None):
        """One row of parts, each (symbol, symbol file, attributes, pin to net), joined by wires, under a
        title at top. Returns the lowest y that the group takes.

        Every pin leads straight up or down to a track of its net, a pin on the symbol's middle line
        after a short step to the right (clear of the symbol's texts), a gate or base pin down.
        A net with pins on both sides joins its two tracks at the left of the row. Every net carries one
        label at the left end of its track, visible only for a net in outside. orders, if given, are the
        parts' netlist order keys."""
        parts = [(symbol, symbol_file, attributes,
                  {pin: pin_label(attributes.get("name", symbol), pin, net) for pin, net in nets.items()})
                 for symbol, symbol_file, attributes, nets in parts]
        upper = set()
        for symbol, symbol_file, _, nets in parts:
            for pin, (_, pin_y) in symbol_pins(symbol_file).items():
                if pin_y < 0:
                    upper.add(nets.get(pin))
        y = top + GROUP_TITLE_GAP + GROUP_TRACK_START + GROUP_TRACK_PITCH * max(len(upper) - 1, 0)
        places, x_at = [], x
        for symbol, symbol_file, attributes, nets in parts:
            pitch, _ = GROUP_PITCH.get(Path(symbol).name, GROUP_PITCH_DEFAULT)
            places.append((x_at + pitch / 2, symbol, symbol_file, attributes, nets))
            x_at += pitch
        stubs = {}
        for index, (place_x, symbol, symbol_file, attributes, nets) in enumerate(places):
            pins = self.instance(symbol, symbol_file, place_x, y, attributes,
                                 order=None if orders is None else orders[index])
            _, jog = GROUP_PITCH.get(Path(symbol).name, GROUP_PITCH_DEFAULT)
            for pin, (pin_x, pin_y) in pins.items():
                if pin not in nets:
                    raise FrastError(f"{attributes.get('name')}: pin {pin} of {symbol} has no net")
                side = "up" if pin_y < y else "down"
                start = [(pin_x, pin_y)]
                if pin_y == y and pin_x > place_x:
                    start.append((pin_x + jog, pin_y))
                stubs.setdefault(nets[pin], []).append((side, start))
            unknown = sorted(set(nets) - set(pins))
            if unknown:
                raise FrastError(f"{attributes.get('name')}: {symbol} has no pins {unknown}")

        # TRACKS
        sides = {"up": [], "down": []}
        for net, ends in stubs.items():
            for side in ("up", "down"):
                if any(end_side == side for end_side, _ in ends):
                    sides[side].append(net)
        track_y = {}
        for side, sign in (("up", -1), ("down", 1)):
            for index, net in enumerate(sides[side]):
                track_y[(net, side)] = y + sign * (GROUP_TRACK_START + index * GROUP_TRACK_PITCH)
        both = [net for net in stubs if (net, "up") in track_y and (net, "down") in track_y]
        joint_x = {net: x - GROUP_JOINT_PITCH * (index + 1) for index, net in enumerate(both)}
        for net, ends in stubs.items():
            members = label_nets(net)
            bus = len(members) > 1
            lefts = {}
            for side, start in ends:
                level = track_y[(net, side)]
                corner_x = start[-1][0]
                self.wire(*start, (corner_x, level), bus=bus)
                lefts.setdefault(side, []).append(corner_x)
            for side, xs in lefts.items():
                level = track_y[(net, side)]
                left = joint_x.get(net, min(xs))
                if max(xs) > left:
                    self.wire((left, level), (max(xs), level), bus=bus)
            if net in joint_x:
                self.wire((joint_x[net], track_y[(net, "up")]), (joint_x[net], track_y[(net, "down")]), bus=bus)
            side = "down" if (net, "down") in track_y else "up"
            left = joint_x.get(net, min(lefts[side]))
            self.label(net, left, track_y[(net, side)], hidden=not any(member in outside for member in members))
        uses = {}
        for net, ends in stubs.items():
            for member in label_nets(net):
                uses[member] = uses.get(member, 0) + len(ends)
        for member, count in uses.items():
            if member not in outside and count < 2:
                raise FrastError(f"net {member} has one pin in the group '{title}' and does not leave it")
        self.text(title, x - GROUP_JOINT_PITCH * (len(both) + 1), top)
        below = GROUP_TRACK_START + GROUP_TRACK_PITCH * max(len(sides["down"]) - 1, 0)
        return y + below + GROUP_LABEL_ROOM

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ordered = [line for _, line in sorted(self.ordered, key=lambda item: item[0])]
        path.write_text(HEADER + "\n".join(self.lines + ordered) + "\n")
        return path


def write_symbol(path, ports, left, title):
    """A box symbol of a subcircuit: ports in `left` on the left side, the rest on the right, in port order."""
    right = [port for port in ports if port not in left]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"B 4 -100 -20 100 {height - 20} {{}}",
        f"T {{{title}}} 0 {height - 15} 0 0 0.3 0.3 {{hcenter=true}}",
        "T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}",
    ]
    for port in ports:
        if port in left:
            y = 20 * left.index(port)
            lines.append(f"L 4 -120 {y} -100 {y} {{}}")
            lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir=inout}}")
            lines.append(f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            y = 20 * right.index(port)
            lines.append(f"L 4 100 {y} 120 {y} {{}}")
            lines.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={port} dir=inout}}")
            lines.append(f"T {{{port}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# NETLISTING

def write_cell_views(drawing, name, ports, left, schematic_path, symbol_path, netlist_path):
    """A cell's schematic, refused on any overlap, its symbol and its netlist."""
    drawn = drawing.write(schematic_path)
    refuse_overlaps(drawn)
    write_symbol(symbol_path, ports, left, name)
    netlist(schematic_path, netlist_path,
            f"Generated by frast schematic (make) with xschem from {schematic_path.name}; do not edit.")


def netlist(schematic_path, output_path, generated_note):
    """Netlist one schematic as a subcircuit with xschem and the kit's xschemrc."""
    if shutil.which("xschem") is None:
        raise FrastError("xschem is not on PATH")
    schematic_path = Path(schematic_path).resolve()
    output_path = Path(output_path)
    rcfile = kit.tech_path("xschem", "xschemrc")
    with tempfile.TemporaryDirectory(prefix="frast_xschem_") as work:
        # xschem exits 1 without a netlist where HOME has no .xschem folder.
        home = Path(work) / "home"
        (home / ".xschem").mkdir(parents=True)
        environment = dict(os.environ, HOME=str(home))
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", work, str(schematic_path)]
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
        produced = Path(work) / (schematic_path.stem + ".spice")
        if result.returncode != 0 or not produced.exists():
            raise FrastError(f"xschem could not netlist {schematic_path}: "
                             f"{(result.stderr or result.stdout).strip()[:400]}")
        text = produced.read_text()
    if f".subckt {schematic_path.stem} " not in text or ".ends" not in text:
        raise FrastError(f"xschem wrote no subcircuit {schematic_path.stem} for {schematic_path}")

    # The netlist names its schematic by absolute path; a relative one keeps builds comparable.
    lines = text.splitlines()
    body = [line for line in lines if not line.startswith("** sch_path:")]
    output_path.parent.mkdir(parents=True, exist_ok=True)
    output_path.write_text(f"* {generated_note}\n" + "\n".join(body) + "\n")
    return output_path


def render_svg(schematic_path, svg_path):
    """An SVG of the whole schematic, drawn by xschem itself."""
    if shutil.which("xschem") is None:
        raise FrastError("xschem is not on PATH")
    schematic_path = Path(schematic_path).resolve()
    svg_path = Path(svg_path).resolve()
    svg_path.parent.mkdir(parents=True, exist_ok=True)
    drawing = read_schematic(schematic_path)
    extent = drawing_extent(drawing)
    width = max(SVG_MIN_PIXELS, int((extent.x2 - extent.x1 + 2 * SVG_MARGIN) * SVG_PIXELS_PER_UNIT))
    height = max(SVG_MIN_PIXELS, int((extent.y2 - extent.y1 + 2 * SVG_MARGIN) * SVG_PIXELS_PER_UNIT))
    rcfile = kit.tech_path("xschem", "xschemrc")
    with tempfile.TemporaryDirectory(prefix="frast_xschem_") as work:
        home = Path(work) / "home"
        (home / ".xschem").mkdir(parents=True)
        environment = dict(os.environ, HOME=str(home))
        view = f"{extent.x1 - SVG_MARGIN:g} {extent.y1 - SVG_MARGIN:g} {extent.x2 + SVG_MARGIN:g} {extent.y2 + SVG_MARGIN:g}"
        command = ["xschem", "-x", "-q", "--rcfile", str(rcfile),
                   "--tcl", "set undo_type memory; set dark_colorscheme 0",
                   "--command", f"xschem zoom_box {view}; xschem print svg {{{svg_path}}} {width} {height}",
                   "--quit", str(schematic_path)]
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not svg_path.exists() or "<svg" not in svg_path.read_text()[:400]:
        raise FrastError(f"xschem drew no SVG of {schematic_path}: {(result.stderr or result.stdout).strip()[:400]}")
    return svg_path


# READING

# Text extents at size 1, measured with xschem 3.4.7's instance_bbox on its cairo Sans font, each class
# rounded up to its widest character, so that a text's box holds what xschem draws.
NARROW_CHARACTERS = set("!',-./:;()[]IJfijlrt| ")
WIDE_CHARACTERS = set("#%&+<=>^~MWmw")
NARROW_WIDTH, NORMAL_WIDTH, WIDE_WIDTH = 21.0, 41.0, 51.0
TEXT_HEIGHT = 61.0

SVG_PIXELS_PER_UNIT = 1.0
SVG_MIN_PIXELS = 400
SVG_MARGIN = 40

# Overlaps below this area are rounding where two boxes only touch.
TOUCH_AREA = 1e-6

ATTRIBUTE = re.compile(r'([A-Za-z_][\w.]*)=("(?:[^"\\]|\\.)*"|\S*)')
TOKEN = re.compile(r"@([A-Za-z_]\w*)")


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @staticmethod
    def around(points):
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        return Box(min(xs), min(ys), max(xs), max(ys))

    def overlap(self, other):
        width = min(self.x2, other.x2) - max(self.x1, other.x1)
        height = min(self.y2, other.y2) - max(self.y1, other.y1)
        return width * height if width > 0 and height > 0 else 0.0

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


@dataclass(frozen=True)
class Text:
    words: str
    x: float
    y: float
    rotation: int
    flip: int
    width_scale: float
    height_scale: float
    properties: dict


@dataclass
class Symbol:
    name: str
    graphics: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)
    template: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Placement:
    symbol: str
    x: float
    y: float
    rotation: int
    flip: int
    attributes: dict


@dataclass
class Drawing:
    path: Path
    instances: list = field(default_factory=list)
    texts: list = field(default_factory=list)
    wires: list = field(default_factory=list)


def _records(path):
    """(tag, fields) of each record of an xschem file; a field in braces may span lines."""
    text = Path(path).read_text()
    records = []
    position = 0
    while position < len(text):
        if text[position] in " \t\r\n":
            position += 1
            continue
        tag = text[position]
        position += 1
        fields = []
        while True:
            while position < len(text) and text[position] in " \t\r":
                position += 1
            if position >= len(text) or text[position] == "\n":
                break
            if text[position] == "{":
                value, position = _braced(path, text, position)
            else:
                stop = position
                while stop < len(text) and text[stop] not in " \t\r\n":
                    stop += 1
                value, position = text[position:stop], stop
            fields.append(value)
        records.append((tag, fields))
    return records


def _braced(path, text, start):
    """The text inside the braces that open at start, and the position after them."""
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
        position += 1
    raise FrastError(f"{path}: a brace that opens at character {start} is never closed")


def attributes_of(text):
    values = {}
    for key, value in ATTRIBUTE.findall(text or ""):
        if value.startswith('"') and value.endswith('"') and len(value) >= 2:
            value = value[1:-1].replace('\\"', '"')
        values[key] = value
    return values


def _numbers(path, tag, fields, count):
    try:
        return [float(value) for value in fields[:count]]
    except (ValueError, IndexError):
        raise FrastError(f"{path}: the record '{tag} {' '.join(fields[:count])}' has no {count} numbers") from None


def _text(path, fields):
    if len(fields) < 7:
        raise FrastError(f"{path}: the text record '{fields[:1]}' is cut short")
    x, y, rotation, flip, width_scale, height_scale = _numbers(path, "T", fields[1:], 6)
    properties = attributes_of(fields[7]) if len(fields) > 7 else {}
    return Text(fields[0], x, y, int(rotation) % 4, int(flip) % 2, width_scale, height_scale, properties)


def read_symbol(path):
    symbol = Symbol(Path(path).name)
    for tag, fields in _records(path):
        if tag == "K":
            template = attributes_of(fields[0] if fields else "").get("template", "")
            symbol.template = attributes_of(template)
        elif tag == "L":
            x1, y1, x2, y2 = _numbers(path, tag, fields[1:], 4)
            symbol.graphics.append(Box.around([(x1, y1), (x2, y2)]))
        elif tag == "B":
            x1, y1, x2, y2 = _numbers(path, tag, fields[1:], 4)
            box = Box.around([(x1, y1), (x2, y2)])
            properties = attributes_of(fields[5] if len(fields) > 5 else "")
            if "name" in properties:
                symbol.pins[properties["name"]] = box
            else:
                symbol.graphics.append(box)
        elif tag == "P":
            count = int(_numbers(path, tag, fields[1:], 1)[0])
            values = _numbers(path, tag, fields[2:], 2 * count)
            symbol.graphics.append(Box.around(list(zip(values[0::2], values[1::2]))))
        elif tag == "A":
            x, y, radius = _numbers(path, tag, fields[1:], 3)
            symbol.graphics.append(Box(x - radius, y - radius, x + radius, y + radius))
        elif tag == "T":
            symbol.texts.append(_text(path, fields))
    if not symbol.pins:
        raise FrastError(f"the symbol {path} has no pins")
    return symbol


def read_schematic(path):
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"{path}: no such schematic")
    drawing = Drawing(path)
    for tag, fields in _records(path):
        if tag == "C":
            if len(fields) < 5:
                raise FrastError(f"{path}: the instance record '{' '.join(fields[:1])}' is cut short")
            x, y, rotation, flip = _numbers(path, tag, fields[1:], 4)
            attributes = attributes_of(fields[5] if len(fields) > 5 else "")
            drawing.instances.append(Placement(fields[0], x, y, int(rotation) % 4, int(flip) % 2, attributes))
        elif tag == "T":
            drawing.texts.append(_text(path, fields))
        elif tag == "N":
            drawing.wires.append(tuple(_numbers(path, tag, fields, 4)))
    return drawing


def symbol_folders(schematic_folder):
    folders = [Path(schematic_folder), kit.tech_path("xschem")]
    program = shutil.which("xschem")
    if program is not None:
        share = Path(program).resolve().parents[1] / "share" / "xschem" / "xschem_library"
        folders += [share / "devices", share]
    return folders


def find_symbol(reference, schematic_folder):
    for folder in symbol_folders(schematic_folder):
        candidate = folder / reference
        if candidate.is_file():
            return candidate
    raise FrastError(f"symbol {reference} is in none of {', '.join(str(f) for f in symbol_folders(schematic_folder))}")


def text_width(words):
    widest = 0.0
    for line in words.split("\n"):
        width = 0.0
        for character in line:
            if character in NARROW_CHARACTERS:
                width += NARROW_WIDTH
            elif character in WIDE_CHARACTERS or not character.isascii():
                width += WIDE_WIDTH
            else:
                width += NORMAL_WIDTH
        widest = max(widest, width)
    return widest


def _turn(rotation, flip, x, y):
    x = -x if flip else x
    return {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[rotation]


def text_box(words, x, y, rotation, flip, width_scale, height_scale, properties):
    """The box that xschem gives a text anchored at x, y."""
    width = text_width(words) * width_scale
    height = TEXT_HEIGHT * height_scale * (words.count("\n") + 1)
    left = -width if flip else 0.0
    top = 0.0
    if properties.get("hcenter") == "true":
        left = -width / 2
    if properties.get("vcenter") == "true":
        top = -height / 2
    corners = [(left, top), (left + width, top + height)]
    # The corner rotation carries no flip of its own: the flip already chose the side.
    turned = [_turn(rotation, 0, corner_x, corner_y) for corner_x, corner_y in corners]
    return Box.around([(x + turned_x, y + turned_y) for turned_x, turned_y in turned])


def _substitute(words, placement, symbol):
    def value(match):
        key = match.group(1)
        if key in placement.attributes:
            return placement.attributes[key]
        return symbol.template.get(key, "")
    return TOKEN.sub(value, words)


def instance_parts(placement, symbol):
    """The graphics box of a placed symbol (None when it draws only pins), its pin boxes and its text boxes."""

    def placed(box):
        corners = [_turn(placement.rotation, placement.flip, x, y) for x, y in ((box.x1, box.y1), (box.x2, box.y2))]
        return Box.around([(placement.x + x, placement.y + y) for x, y in corners])

    graphics = None
    for box in symbol.graphics:
        graphics = placed(box) if graphics is None else graphics.union(placed(box))
    pins = {name: placed(box) for name, box in symbol.pins.items()}
    texts = []
    for text in symbol.texts:
        if text.properties.get("hide") == "true" or placement.attributes.get("hide_texts") == "true":
            continue
        words = _substitute(text.words, placement, symbol)
        anchor_x, anchor_y = _turn(placement.rotation, placement.flip, text.x, text.y)
        box = text_box(words, placement.x + anchor_x, placement.y + anchor_y,
                       (placement.rotation + text.rotation) % 4, placement.flip ^ text.flip,
                       text.width_scale, text.height_scale, text.properties)
        texts.append((words, box))
    return graphics, pins, texts


def drawn_boxes(path):
    """(owner, what, box) of every symbol's graphics and every text of a schematic. Pin boxes are left out,
    since they sit where wires and labels join."""
    drawing = read_schematic(path)
    symbols = {}
    boxes = []
    for index, placement in enumerate(drawing.instances):
        if placement.symbol not in symbols:
            symbols[placement.symbol] = read_symbol(find_symbol(placement.symbol, drawing.path.parent))
        graphics, _, texts = instance_parts(placement, symbols[placement.symbol])
        owner = placement.attributes.get("name", f"instance {index + 1}")
        if graphics is not None:
            boxes.append((owner, f"symbol {placement.symbol}", graphics))
        boxes += [(owner, f"text '{words}'", box) for words, box in texts if box.x2 > box.x1]
    for index, text in enumerate(drawing.texts):
        box = text_box(text.words, text.x, text.y, text.rotation, text.flip, text.width_scale,
                       text.height_scale, text.properties)
        boxes.append((f"text {index + 1}", f"text '{text.words}'", box))
    return boxes


def drawing_extent(drawing):
    boxes = [box for _, _, box in drawn_boxes(drawing.path)]
    boxes += [Box.around([(x1, y1), (x2, y2)]) for x1, y1, x2, y2 in drawing.wires]
    if not boxes:
        raise FrastError(f"{drawing.path} draws nothing")
    extent = boxes[0]
    for box in boxes[1:]:
        extent = extent.union(box)
    return extent


def overlaps(path):
    """Every pair of boxes of different owners that overlap, as (owner, what, owner, what, area)."""
    boxes = sorted(drawn_boxes(path), key=lambda item: item[2].x1)
    found = []
    for index, (owner, what, box) in enumerate(boxes):
        for other_owner, other_what, other in boxes[index + 1:]:
            if other.x1 >= box.x2:
                break
            if other_owner == owner:
                continue
            area = box.overlap(other)
            if area > TOUCH_AREA:
                found.append((owner, what, other_owner, other_what, area))
    return found


def refuse_overlaps(path):
    """Raise FrastError where two symbols or texts of a schematic overlap."""
    crowded = overlaps(path)
    if crowded:
        owner, what, other_owner, other_what, _ = crowded[0]
        raise FrastError(f"{path}: {len(crowded)} overlaps of texts or symbols, the first {owner} {what} "
                         f"over {other_owner} {other_what}")
