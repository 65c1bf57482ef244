import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from frast import FrastError, kit, netlist, xschem
from frast.defuzz import scalers, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INSTANCE_BOX = re.compile(r"Instance: (\S+) (\S+) (\S+) (\S+)")

# Our text boxes are rounded up per class of character, so they may be this much wider than xschem's.
WIDEST_RATIO = 1.5


def xschem_instance_boxes(schematic, indices):
    """xschem's own box, texts included, of each instance index of a schematic."""
    with tempfile.TemporaryDirectory() as work:
        home = Path(work) / "home"
        (home / ".xschem").mkdir(parents=True)
        result_file = Path(work) / "boxes.txt"
        listing = " ".join(str(index) for index in indices)
        command = (f"set out [open {{{result_file}}} w]; foreach i {{{listing}}} "
                   "{puts $out [xschem instance_bbox $i]}; close $out")
        subprocess.run(["xschem", "-x", "-q", "--rcfile", str(kit.tech_path("xschem", "xschemrc")),
                        "--tcl", "set undo_type memory", "--command", command, "--quit", str(schematic)],
                       cwd=work, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
        if not result_file.exists():
            raise AssertionError("xschem wrote no instance boxes")
        found = [tuple(float(value) for value in match.groups())
                 for match in INSTANCE_BOX.finditer(result_file.read_text())]
    if len(found) != len(indices):
        raise AssertionError(f"xschem gave {len(found)} boxes for {len(indices)} instances")
    return [xschem.Box(*values) for values in found]


class OverlapTest(unittest.TestCase):

    def test_scalers_schematic_has_no_overlap(self):
        self.assertEqual(xschem.overlaps(ROOT / "xschem" / "scalers.sch"), [])

    def test_overlapping_case_fails(self):
        found = xschem.overlaps(CASES / "schematic_overlap.sch")
        pairs = {frozenset((owner, other)) for owner, _, other, _, _ in found}
        self.assertIn(frozenset(("M_first", "M_second")), pairs)
        self.assertIn(frozenset(("text 1", "M_first")), pairs)
        self.assertIn(frozenset(("l1", "M_first")), pairs)

    def test_overlap_found_in_either_order(self):
        text = (CASES / "schematic_overlap.sch").read_text().splitlines()
        instances = [line for line in text if line.startswith("C ")]
        others = [line for line in text if not line.startswith("C ")]
        with tempfile.TemporaryDirectory() as work:
            path = Path(work) / "reversed.sch"
            path.write_text("\n".join(others + instances[::-1]) + "\n")
            shutil.copy(CASES / "schematic_overlap.sch", Path(work) / "forward.sch")
            forward = xschem.overlaps(Path(work) / "forward.sch")
            backward = xschem.overlaps(path)
        key = lambda found: sorted(frozenset((a, b)) for a, _, b, _, _ in found)
        self.assertEqual(len(forward), len(backward))
        self.assertEqual(set(map(frozenset, key(forward))), set(map(frozenset, key(backward))))

    def test_writer_refuses_an_overlapping_schematic(self):
        with self.assertRaisesRegex(FrastError, "overlaps of texts or symbols"):
            xschem.refuse_overlaps(CASES / "schematic_overlap.sch")
        xschem.refuse_overlaps(ROOT / "xschem" / "scalers.sch")

    def test_boxes_that_only_touch_do_not_overlap(self):
        self.assertEqual(xschem.Box(0, 0, 10, 10).overlap(xschem.Box(10, 0, 20, 10)), 0.0)
        self.assertGreater(xschem.Box(0, 0, 10, 10).overlap(xschem.Box(9.9, 0, 20, 10)), 0.0)

    def test_text_box_against_hand_placement(self):
        # A text of size 0.2 right of its anchor and growing up from it (rotation 2 with flip), as the
        # kit's MOS symbols place their model name.
        box = xschem.text_box("sg", 30, 31.25, 2, 1, 0.2, 0.2, {})
        width = (xschem.NORMAL_WIDTH + xschem.NORMAL_WIDTH) * 0.2
        self.assertAlmostEqual(box.x1, 30)
        self.assertAlmostEqual(box.x2, 30 + width)
        self.assertAlmostEqual(box.y1, 31.25 - xschem.TEXT_HEIGHT * 0.2)
        self.assertAlmostEqual(box.y2, 31.25)
        left = xschem.text_box("sg", 5, -30, 0, 1, 0.2, 0.2, {})
        self.assertAlmostEqual(left.x2, 5)
        self.assertAlmostEqual(left.x1, 5 - width)
        centred = xschem.text_box("sg", 0, 0, 0, 0, 0.2, 0.2, {"hcenter": "true"})
        self.assertAlmostEqual(centred.x1, -width / 2)

    def test_boxes_hold_what_xschem_draws(self):
        path = ROOT / "xschem" / "scalers.sch"
        drawing = xschem.read_schematic(path)
        chosen = {}
        # A hidden text is not drawn, though xschem's box still holds it.
        for index, placement in enumerate(drawing.instances):
            if placement.attributes.get("hide_texts") != "true":
                chosen.setdefault(placement.symbol, index)
        indices = sorted(chosen.values())
        self.assertEqual(len(indices), 3)
        theirs = xschem_instance_boxes(path, indices)
        for index, their in zip(indices, theirs):
            placement = drawing.instances[index]
            symbol = xschem.read_symbol(xschem.find_symbol(placement.symbol, path.parent))
            graphics, pins, texts = xschem.instance_parts(placement, symbol)
            ours = None
            for box in [graphics, *pins.values(), *(box for _, box in texts)]:
                if box is not None:
                    ours = box if ours is None else ours.union(box)
            with self.subTest(symbol=placement.symbol):
                self.assertLessEqual(ours.x1, their.x1 + 0.01)
                self.assertLessEqual(ours.y1, their.y1 + 0.01)
                self.assertGreaterEqual(ours.x2, their.x2 - 0.01)
                self.assertGreaterEqual(ours.y2, their.y2 - 0.01)
                self.assertLess(ours.x2 - ours.x1, WIDEST_RATIO * (their.x2 - their.x1))
                self.assertLess(ours.y2 - ours.y1, WIDEST_RATIO * (their.y2 - their.y1))


class ReadingTest(unittest.TestCase):

    def test_missing_schematic_fails(self):
        with self.assertRaisesRegex(FrastError, "no such schematic"):
            xschem.overlaps(CASES / "absent.sch")

    def test_unclosed_brace_fails(self):
        with self.assertRaisesRegex(FrastError, "never closed"):
            xschem.overlaps(CASES / "schematic_unclosed.sch")

    def test_garbled_coordinate_fails(self):
        with self.assertRaisesRegex(FrastError, "has no 4 numbers"):
            xschem.overlaps(CASES / "schematic_garbled.sch")

    def test_unknown_symbol_fails(self):
        with self.assertRaisesRegex(FrastError, "no_such_device.sym is in none of"):
            xschem.overlaps(CASES / "schematic_unknown_symbol.sch")

    def test_diagonal_wire_is_refused(self):
        with self.assertRaisesRegex(FrastError, "neither horizontal nor vertical"):
            xschem.Schematic().wire((0, 0), (10, 10))


class DrawingTest(unittest.TestCase):

    def setUp(self):
        self.assertIsNotNone(shutil.which("xschem"), "xschem is not on PATH")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_redrawn_scalers_keep_devices_and_connections(self):
        sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        out = Path(self.folder.name)
        scalers.write_views(sizes, out / "scalers.sch", out / "scalers.sym", out / "scalers.spice")
        found = netlist.differences(netlist.read_file(CASES / "scalers_labels_only.spice"),
                                    netlist.read_file(out / "scalers.spice"))
        self.assertEqual(found, [])
        placements = xschem.read_schematic(out / "scalers.sch").instances
        labels = [placement for placement in placements if placement.symbol == "lab_pin.sym"]
        visible = [label for label in labels if label.attributes.get("hide_texts") != "true"]
        # Per scaler, a label for VDD and H, and two for each role drawn: its cascode gate and its
        # output, the input unit's output being the H line. Each role's joints carry hidden bus labels.
        roles = 3
        self.assertEqual(len(visible), 5 * (2 + 2 * roles - 1))
        self.assertEqual(len(labels) - len(visible), 5 * roles * sizes["scaler_unit"]["mirror_segments"])
        devices = [placement for placement in placements if placement.symbol.endswith("sg13_hv_pmos.sym")]
        self.assertEqual(len(devices), 5 * roles * (sizes["scaler_unit"]["mirror_segments"] + 1))

    def test_vector_instance_is_its_count_of_separate_instances(self):
        symbol_file = xschem.kit_symbol_folder() / "npn13G2.sym"
        parts = [("sg13g2_pr/npn13G2.sym", symbol_file,
                  {"name": "QX[1:4]", "model": "npn13G2", "spiceprefix": "X", "Nx": 1},
                  {"C": ("c1", "c2", "c3", "c4"), "B": "B", "E": "VSS", "S": "VSS"})]
        drawing = xschem.Schematic()
        for number, port in enumerate(("c1", "c2", "c3", "c4", "B", "VSS")):
            drawing.port(port, -400, 40 * number)
        drawing.group("a vector", 0, 0, parts, {"c1", "c2", "c3", "c4", "B", "VSS"})
        path = drawing.write(Path(self.folder.name) / "vector.sch")
        self.assertEqual(xschem.overlaps(path), [])
        written = xschem.netlist(path, Path(self.folder.name) / "vector.spice", "vector test")
        lines = [line.split() for line in written.read_text().splitlines() if line.startswith("XQX")]
        self.assertEqual([words[:5] for words in lines],
                         [[f"XQX[{index}]", f"c{index}", "B", "VSS", "VSS"] for index in range(1, 5)])
        self.assertFalse(any(word.startswith("m=") for words in lines for word in words))

    def test_vector_with_unequal_bus_fails(self):
        symbol_file = xschem.kit_symbol_folder() / "npn13G2.sym"
        part = ("sg13g2_pr/npn13G2.sym", symbol_file, {"name": "QX[1:4]", "model": "npn13G2"},
                {"C": ("c1", "c2", "c3"), "B": "B", "E": "VSS", "S": "VSS"})
        with self.assertRaisesRegex(FrastError, r"QX\[1:4\]: pin C has a bus of 3 nets for 4 instances"):
            xschem.Schematic().group("a vector", 0, 0, [part], {"c1", "c2", "c3", "B", "VSS"})

    def test_garbled_vector_name_fails(self):
        symbol_file = xschem.kit_symbol_folder() / "npn13G2.sym"
        with self.assertRaisesRegex(FrastError, "neither plain nor a vector"):
            xschem.Schematic().instance("sg13g2_pr/npn13G2.sym", symbol_file, 0, 0, {"name": "QX[1:"})

    def test_vector_widths(self):
        self.assertEqual(xschem.vector_width("QX[1:84]"), 84)
        self.assertEqual(xschem.vector_width("QX[84:1]"), 84)
        self.assertEqual(xschem.vector_width("QX[7]"), 1)
        self.assertEqual(xschem.vector_width("Q1"), 1)

    def test_instances_keep_their_order_keys(self):
        symbol_file = xschem.kit_symbol_folder() / "npn13G2.sym"
        drawing = xschem.Schematic()
        for name, order in (("Q2", 2), ("Q1", 1), ("Q3", 3)):
            drawing.instance("sg13g2_pr/npn13G2.sym", symbol_file, 100 * order, 0, {"name": name}, order=order)
        path = drawing.write(Path(self.folder.name) / "order.sch")
        names = [placement.attributes["name"] for placement in xschem.read_schematic(path).instances]
        self.assertEqual(names, ["Q1", "Q2", "Q3"])

    def test_group_joins_pins_by_tracks(self):
        symbol_file = xschem.kit_symbol_folder() / "sg13_hv_nmos.sym"
        parts = [("sg13g2_pr/sg13_hv_nmos.sym", symbol_file,
                  {"name": f"M{index}", "w": "1u", "l": "1u", "ng": 1, "m": 1, "model": "sg13_hv_nmos",
                   "spiceprefix": "X"}, {"D": f"out{index}", "G": "gate", "S": "VSS", "B": "VSS"})
                 for index in (1, 2)]
        parts[0][3]["D"] = "gate"
        drawing = xschem.Schematic()
        for number, port in enumerate(("gate", "out2", "VSS")):
            drawing.port(port, -400, 40 * number)
        drawing.group("a mirror", 0, 0, parts, {"out2", "VSS", "gate"})
        path = drawing.write(Path(self.folder.name) / "mirror.sch")
        self.assertEqual(xschem.overlaps(path), [])
        netlist = xschem.netlist(path, Path(self.folder.name) / "mirror.spice", "group test")
        lines = sorted(line.split()[:5] for line in netlist.read_text().splitlines() if line.startswith("XM"))
        self.assertEqual(lines, [["XM1", "gate", "gate", "VSS", "VSS"], ["XM2", "out2", "gate", "VSS", "VSS"]])

    def test_group_refuses_a_net_that_goes_nowhere(self):
        symbol_file = xschem.kit_symbol_folder() / "sg13_hv_nmos.sym"
        part = ("sg13g2_pr/sg13_hv_nmos.sym", symbol_file, {"name": "M1", "model": "sg13_hv_nmos"},
                {"D": "open", "G": "gate", "S": "VSS", "B": "VSS"})
        with self.assertRaisesRegex(FrastError, "net open has one pin"):
            xschem.Schematic().group("one device", 0, 0, [part], {"gate", "VSS"})

    def test_svg_is_drawn_by_xschem(self):
        svg = xschem.render_svg(CASES / "schematic_overlap.sch", Path(self.folder.name) / "case.svg")
        text = svg.read_text()
        self.assertIn("<svg", text[:400])
        self.assertIn("M_second", text)


if __name__ == "__main__":
    unittest.main()
