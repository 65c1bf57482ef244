import re
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from frast import kit
from frast.defuzz import scalers, scalers_layout, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ("scalers", "cref", "md")
MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "npn13G2", "rppd")

# xschem names a net that carries no label net1, net2 and so on, #net1 in the schematic.
AUTOMATIC = re.compile(r"#?net\d+")

# Label layers that Magic reads onto the node under them, with the layer that must lie under each label.
LABEL_LAYERS = {"Activ.drawing": "Activ.drawing"}
for level in range(1, 6):
    for purpose in ("drawing", "pin", "text"):
        LABEL_LAYERS[f"Metal{level}.{purpose}"] = f"Metal{level}.drawing"


def device_nets(netlist):
    """Device name to its nets, from the device lines of a subcircuit netlist."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next(index for index, word in enumerate(words) if word in MODELS)
        found[words[0]] = words[1:model]
    return found


def automatic_names(netlist):
    return sorted({net for nets in device_nets(netlist).values() for net in nets if AUTOMATIC.fullmatch(net)})


def labels(gds):
    """Label text to its positions in um, for the labels of the top cell that lie on their layer's
    shapes, and on diffusion outside a gate where the layer is Activ."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))

    gates = region("GatPoly.drawing")
    found = {}
    for name, under in LABEL_LAYERS.items():
        shapes = region(under)
        for shape in cell.shapes(layout.layer(*kit.layer(name))).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            if (spot & shapes).is_empty() or (name.startswith("Activ") and not (spot & gates).is_empty()):
                continue
            found.setdefault(shape.text.string, []).append((point.x * layout.dbu, point.y * layout.dbu))
    return found


def unlabelled(gds, netlist):
    nets = {net for nets in device_nets(netlist).values() for net in nets}
    return sorted(nets - set(labels(gds)))


class NetlistNameTest(unittest.TestCase):

    def test_committed_netlists_have_no_automatic_name(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.assertEqual(automatic_names(ROOT / "cells" / f"{cell}.spice"), [])

    def test_automatic_name_is_found(self):
        self.assertEqual(automatic_names(CASES / "netlist_automatic_name.spice"), ["net1"])


class LayoutLabelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = Path(cls.folder.name) / "scalers.gds"
        scalers_layout.draw(cls.sizes, cls.gds)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_net_of_the_schematic_is_labelled(self):
        self.assertEqual(unlabelled(self.gds, ROOT / "cells" / "scalers.spice"), [])

    def test_unit_has_its_inner_names_in_chain_order(self):
        scaler, unit = 3, "num2"
        found = labels(self.gds)
        # Each inner net is the drain of one mirror segment whose source is the segment before it.
        drains = {nets[0]: nets[2] for nets in device_nets(ROOT / "cells" / "scalers.spice").values()}
        places = []
        for side in scalers.SIDES:
            names = scalers.chain_nets(self.sizes, scaler, unit, side)
            self.assertEqual(names, [f"scaler3_num2_{side}_mirror1", f"scaler3_num2_{side}_mirror2"])
            for source, name in zip(["VDD"] + names, names):
                self.assertEqual(drains[name], source)
                self.assertEqual(len(found[name]), 1)
                places.append(found[name][0])

        # From the left: the left chain from VDD to its cascode, then the right chain back to VDD.
        left_first, left_second, right_first, right_second = places
        self.assertEqual(len({y for _, y in places}), 1)
        self.assertLess(left_first[0], left_second[0])
        self.assertLess(left_second[0], right_second[0])
        self.assertLess(right_second[0], right_first[0])

    def test_missing_label_is_found(self):
        layout = db.Layout()
        layout.read(str(self.gds))
        shapes = layout.top_cell().shapes(layout.layer(*kit.layer("Activ.drawing")))
        dropped = [shape for shape in shapes.each()
                   if shape.is_text() and shape.text.string == "scaler3_num2_right_mirror2"]
        self.assertEqual(len(dropped), 1)
        shapes.erase(dropped[0])
        path = Path(self.folder.name) / "dropped.gds"
        layout.write(str(path))
        self.assertEqual(unlabelled(path, ROOT / "cells" / "scalers.spice"), ["scaler3_num2_right_mirror2"])


if __name__ == "__main__":
    unittest.main()
