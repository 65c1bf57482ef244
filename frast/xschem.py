import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from frast import FrastError, kit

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


class Schematic:
    """An xschem schematic whose connections are net labels placed on every pin."""

    def __init__(self):
        self.lines = []
        self.labels = 0
        self.ports = []

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}")

    def instance(self, symbol, symbol_file, x, y, attributes, nets):
        pins = symbol_pins(symbol_file)
        missing = sorted(set(pins) - set(nets))
        unknown = sorted(set(nets) - set(pins))
        if missing or unknown:
            raise FrastError(f"instance {attributes.get('name')} of {symbol}: "
                             f"pins left open {missing}, pins not on the symbol {unknown}")
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{attribute_text(attributes)}}}")
        for pin, (pin_x, pin_y) in pins.items():
            self.labels += 1
            flip = 1 if pin_x > 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {flip} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={nets[pin]}}}")

    def port(self, name, x, y):
        self.ports.append(name)
        self.lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{len(self.ports)} lab={name}}}")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(HEADER + "\n".join(self.lines) + "\n")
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
