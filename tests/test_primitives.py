import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from frast import kit
from frast.layout import primitives as p
from frast.layout.primitives import dbu

SIZE = re.compile(r"^([0-9.eE+-]+)([a-z]?)$")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def write_chain(folder, width_um, gates_um, regions):
    layout = p.new_layout()
    cell = layout.create_cell("chain")
    gates = [(dbu(length), "top") for length in gates_um]
    p.hv_pmos_chain(cell, 0, 0, dbu(width_um), gates, regions)
    path = Path(folder) / "chain.gds"
    layout.write(str(path))
    return path


def magic_devices(gds):
    """(model, drain, gate, source, w_um, l_um) of each device that Magic extracts from the cell chain."""
    folder = gds.parent
    script = folder / "extract.tcl"
    script.write_text("gds readonly true\n"
                      f"gds read {gds.name}\n"
                      "load chain\nselect top cell\nextract all\n"
                      "ext2spice lvs\next2spice -o chain.spice\nquit -noprompt\n")
    rc = kit.tech_path("magic", "ihp-sg13g2.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / "chain.spice"
    if not netlist.exists():
        raise AssertionError(f"Magic wrote no netlist:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    devices = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if p.HV_PMOS not in words:
            continue
        model = words.index(p.HV_PMOS)
        values = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
        devices.append((p.HV_PMOS, words[1], words[2], words[3], micrometres(values["w"]), micrometres(values["l"])))
    return devices


def micrometres(text):
    number, unit = SIZE.match(text).groups()
    return float(number) * SCALE[unit]


class MagicExtractionTest(unittest.TestCase):

    def setUp(self):
        self.assertIsNotNone(shutil.which("magic"), "magic is not on PATH; the primitives cannot be checked")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_single_gate(self):
        devices = magic_devices(write_chain(self.folder.name, 5.5, [8.0], ["contact", "contact"]))
        self.assertEqual(len(devices), 1)
        _, drain, gate, source, width, length = devices[0]
        self.assertAlmostEqual(width, 5.5, places=3)
        self.assertAlmostEqual(length, 8.0, places=3)
        self.assertEqual(len({drain, gate, source}), 3)

    def test_two_gates_in_series(self):
        devices = magic_devices(write_chain(self.folder.name, 5.5, [8.0, 1.0], ["contact", "open", "contact"]))
        self.assertEqual(sorted((round(w, 3), round(l, 3)) for *_, w, l in devices), [(5.5, 1.0), (5.5, 8.0)])
        terminals = [{drain, source} for _, drain, _, source, _, _ in devices]
        shared = terminals[0] & terminals[1]
        self.assertEqual(len(shared), 1, "the two gates must share exactly one diffusion node")
        self.assertEqual(len(terminals[0] | terminals[1]), 3)


# DRC

def write_sampler(path):
    """Every primitive once, in one NWell with its tie and a substrate ring around it."""
    layout = p.new_layout()
    cell = layout.create_cell("sampler")
    chain = p.hv_pmos_chain(cell, 0, 0, dbu(5.5), [(dbu(8), "top"), (dbu(8), "top"), (dbu(1), "bottom")],
                            ["contact", "open", "contact", "contact"], column_width=p.via_room(1), well=False)
    tie = db.Box(chain.activ.left, chain.activ.top + dbu(1.0), chain.activ.right, chain.activ.top + dbu(1.3))
    p.ntap(cell, tie)
    body = chain.activ + tie
    well = body.enlarged(p.rule("NW_e1"), p.rule("NW_e1"))
    p.rectangle(cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)
    p.rectangle(cell, "ThickGateOx.drawing", well.left, well.bottom, well.right, well.top)

    column = chain.columns[0]
    p.via_stack(cell, db.Box(column.left + p.rule("V1_c"), dbu(1), column.left + p.rule("V1_c") + p.rule("V1_a"),
                             dbu(1) + p.rule("V1_a")), 1, 3)
    pads = p.via_stack(cell, db.Box(dbu(25), dbu(0), dbu(26.5), dbu(1.5)), 1, 3)
    p.port(cell, 3, "PAD", pads[3])
    p.poly_contacts(cell, dbu(25), dbu(26), dbu(3))

    clear = dbu(0.3)
    ring = p.ptap_ring(cell, db.Box(well.left - clear, well.bottom - clear, dbu(28), well.top + clear), dbu(0.3))
    p.port(cell, 1, "VSS", db.Box(ring.left, ring.bottom, ring.left + dbu(0.5), ring.bottom + p.rule("Cnt_a")))
    layout.write(str(path))


def kit_drc(gds, folder):
    """Rule names and counts that the kit's full deck reports, density aside (a chip-level fill matter)."""
    deck = kit.tech_path("klayout", "tech", "drc", "run_drc.py")
    subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--run_dir={folder}", "--mp=1", "--no_density"],
                   cwd=folder, capture_output=True, text=True, timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
    reports = list(Path(folder).glob("*.lyrdb"))
    if not reports:
        raise AssertionError(f"the kit's DRC deck wrote no report in {folder}")
    found = {}
    for report in reports:
        for item in ElementTree.parse(report).getroot().iter("item"):
            name = item.findtext("category").strip("'")
            found[name] = found.get(name, 0) + 1
    return found


class KitDeckTest(unittest.TestCase):

    def test_primitives_are_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / "sampler.gds"
            write_sampler(gds)
            self.assertEqual(kit_drc(gds, folder), {})


if __name__ == "__main__":
    unittest.main()
