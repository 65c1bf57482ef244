import copy
import math
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

from frast import FrastError, kit, spec
from frast.defuzz import area, scalers_layout
from frast.defuzz import sizing as defuzz_sizing
from frast.defuzz.budget import Line
from frast.defuzz.devices import NMOS, NPN, PMOS, RPPD, Device, Group, mos, npn, resistor
from frast.layout import primitives
from frast.layout.primitives import dbu

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = ROOT / "signoff" / "defuzz.limits.toml"
PITCH_UM = (7.1, 7.51)


def committed_sizes():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)


def footprints():
    return area.Footprints({1: (6.7, 7.11)}, {(0.5, 10.0, 2): (2.0, 12.0)})


class MosFootprintTest(unittest.TestCase):

    def test_pmos_against_the_kit_rules(self):
        # Activ 10 + 2 (Cnt.f + Cnt.a + Cnt.c) long and 2 um high, NW.c1 around it, NW.b to the next well.
        device = mos("M1", PMOS, "d", "g", "VDD", 2.0, 10.0)
        length = 10 + 2 * (0.11 + 0.16 + 0.07) + 2 * 0.62 + 0.62
        height = 2 + 2 * 0.62 + 0.62
        self.assertAlmostEqual(area.mos_footprint_um2(device), length * height, places=9)
        swapped = mos("M2", PMOS, "d", "g", "VDD", 10.0, 2.0)
        self.assertGreater(abs(area.mos_footprint_um2(swapped) / (length * height) - 1), 0.05)

    def test_nmos_against_the_kit_rules(self):
        # ThickGateOx TGO.a beside the Activ and TGO.c beyond both poly ends, one of them the gate contact.
        device = mos("M1", NMOS, "d", "g", "VSS", 10.0, 2.0)
        length = 2 + 2 * (0.11 + 0.16 + 0.07) + 2 * 0.27 + 0.62
        height = 10 + (0.18 + 0.34) + (0.14 + 0.16 + 0.07 + 0.34) + 0.62
        self.assertAlmostEqual(area.mos_footprint_um2(device), length * height, places=9)

    def test_pmos_box_is_the_primitive_drawing(self):
        layout = primitives.new_layout()
        cell = layout.create_cell("lone")
        primitives.hv_pmos_chain(cell, 0, 0, dbu(2.0), [(dbu(10.0), "top")], ["contact", "contact"],
                                 column_width=primitives.via_room(1))
        box = cell.dbbox()
        width, height = area.mos_box_um(PMOS, 2.0, 10.0)
        self.assertAlmostEqual(box.width(), width, places=6)
        self.assertAlmostEqual(box.height(), height, places=6)

    def test_narrow_gate_counts_at_the_contact_width(self):
        least = (0.16 + 2 * max(0.07, 0.05 + 0.18 - 0.14))
        _, below = area.mos_box_um(NMOS, least - 0.01, 30.0)
        _, at = area.mos_box_um(NMOS, least, 30.0)
        _, above = area.mos_box_um(NMOS, least + 0.01, 30.0)
        self.assertAlmostEqual(below, at, places=9)
        self.assertAlmostEqual(above - at, 0.01, places=9)

    def test_own_well_keeps_the_other_net_space(self):
        shared = area.mos_footprint_um2(mos("M1", PMOS, "VSS", "g", "s", 10.0, 1.0))
        own = area.mos_footprint_um2(mos("M2", PMOS, "VSS", "g", "s", 10.0, 1.0, bulk="s"))
        width, height = area.mos_box_um(PMOS, 10.0, 1.0)
        self.assertAlmostEqual(shared, (width + 0.62) * (height + 0.62), places=9)
        self.assertAlmostEqual(own, (width + 1.8) * (height + 1.8), places=9)

    def test_multiplier_counts(self):
        device = mos("M1", NMOS, "d", "g", "VSS", 4.0, 1.0)
        doubled = Device("M2", NMOS, device.nets, {**device.parameters, "m": 2})
        self.assertAlmostEqual(area.mos_footprint_um2(doubled), 2 * area.mos_footprint_um2(device), places=9)

    def test_garbled_width_fails(self):
        device = Device("M1", NMOS, ("d", "g", "VSS", "VSS"), {"w": "2x", "l": "1u", "ng": 1, "m": 1})
        with self.assertRaisesRegex(FrastError, "M1: the parameter w = '2x' is not a length"):
            area.mos_footprint_um2(device)

    def test_missing_length_fails(self):
        device = Device("M1", NMOS, ("d", "g", "VSS", "VSS"), {"w": "2u", "ng": 1, "m": 1})
        with self.assertRaisesRegex(FrastError, "M1: the parameter l = '' is not a length"):
            area.mos_footprint_um2(device)

    def test_fingers_fail(self):
        device = Device("M1", NMOS, ("d", "g", "VSS", "VSS"), {"w": "2u", "l": "1u", "ng": 2, "m": 1})
        with self.assertRaisesRegex(FrastError, "M1: no footprint for ng = 2"):
            area.mos_footprint_um2(device)


class BlockTest(unittest.TestCase):

    def test_pmos_bank_against_the_kit_rules(self):
        # Three 10/10 um stripes Act.b apart in one NWell, NW.c1 around them and NW.b to the next well.
        bank = [mos(f"MC[{index}]", PMOS, "VDD", "x", "VDD", 10.0, 10.0) for index in range(3)]
        length = 10 + 2 * (0.11 + 0.16 + 0.07) + 2 * 0.62 + 0.62
        height = 3 * 10 + 2 * 0.21 + 2 * 0.62 + 0.62
        self.assertAlmostEqual(area.block_footprint_um2(bank), length * height, places=9)

    def test_dac_cells_against_the_kit_rules(self):
        # Five 0.3/30 um cells as stripes counted at the contact column's 0.34 um, TGO.a beside the Activ and
        # TGO.c beyond both poly ends, NW.d1 to the next well.
        cells = [mos(f"MU[{index}]", NMOS, "x", "ndac", "VSS", 0.3, 30.0) for index in range(5)]
        length = 30 + 2 * (0.11 + 0.16 + 0.07) + 2 * 0.27 + 0.62
        height = 5 * 0.34 + 4 * 0.21 + (0.18 + 0.34) + (0.14 + 0.16 + 0.07 + 0.34) + 0.62
        self.assertAlmostEqual(area.block_footprint_um2(cells), length * height, places=9)

    def test_block_is_smaller_than_lone_devices(self):
        for count in (2, 8, 67):
            cells = [mos(f"MU[{index}]", NMOS, "x", "ndac", "VSS", 0.3, 30.0) for index in range(count)]
            lone = sum(area.mos_footprint_um2(device) for device in cells)
            self.assertLess(area.block_footprint_um2(cells), lone)
            self.assertGreater(area.block_footprint_um2(cells), area.block_footprint_um2(cells[:-1]))

    def test_block_of_one_is_a_lone_device(self):
        device = mos("M1", PMOS, "d", "g", "s", 4.0, 2.0, bulk="s")
        self.assertAlmostEqual(area.block_footprint_um2([device]), area.mos_footprint_um2(device), places=9)

    def test_multiplier_counts_as_stripes(self):
        device = mos("M1", NMOS, "d", "g", "VSS", 4.0, 1.0)
        tripled = Device("M2", NMOS, device.nets, {**device.parameters, "m": 3})
        copies = [Device(f"M{index}", NMOS, device.nets, device.parameters) for index in range(3)]
        self.assertAlmostEqual(area.block_footprint_um2([tripled]), area.block_footprint_um2(copies), places=9)

    def test_one_net_apart_is_not_merged(self):
        for position in range(4):
            first = mos("MA", NMOS, "d", "g", "s", 2.0, 1.0, bulk="b")
            nets = list(first.nets)
            nets[position] = "other"
            second = Device("MB", NMOS, tuple(nets), first.parameters)
            lone = area.mos_footprint_um2(first) + area.mos_footprint_um2(second)
            for pair in ([first, second], [second, first]):
                self.assertEqual(area.parallel_blocks(pair), [[0], [1]])
                lines = area.cell_lines("cref", [Group("pair", pair)], footprints(), 1.0)
                self.assertAlmostEqual(lines[0].value, lone, places=9)
                self.assertIn("2 MOS in 2 blocks", lines[0].source)
                with self.assertRaisesRegex(FrastError, f"{pair[1].name} is not parallel to {pair[0].name}"):
                    area.block_footprint_um2(pair)

    def test_other_size_or_model_is_not_merged(self):
        first = mos("MA", NMOS, "d", "g", "VSS", 2.0, 1.0)
        for second in (mos("MB", NMOS, "d", "g", "VSS", 2.5, 1.0), mos("MB", NMOS, "d", "g", "VSS", 2.0, 1.5),
                       mos("MB", PMOS, "d", "g", "VSS", 2.0, 1.0, bulk="VSS")):
            self.assertEqual(area.parallel_blocks([first, second]), [[0], [1]])
            self.assertEqual(area.parallel_blocks([second, first]), [[0], [1]])

    def test_parallel_devices_apart_in_the_list_are_one_block(self):
        bank = [mos(f"MC[{index}]", PMOS, "VDD", "x", "VDD", 10.0, 10.0) for index in range(2)]
        other = mos("MN", NMOS, "d", "g", "VSS", 2.0, 1.0)
        self.assertEqual(area.parallel_blocks([bank[0], other, bank[1]]), [[0, 2], [1]])

    def test_groups_share_a_block_by_stripes(self):
        bank = [mos(f"MC[{index}]", PMOS, "VDD", "x", "VDD", 10.0, 10.0) for index in range(3)]
        tripled = Device("MC[3]", PMOS, bank[0].nets, {**bank[0].parameters, "m": 3})
        groups = [Group("first", bank), Group("second", [tripled])]
        lines = area.cell_lines("md", groups, footprints(), 0.5)
        block = area.block_footprint_um2(bank + [tripled])
        self.assertAlmostEqual(lines[0].value, block * 0.5 * 3 / 6, places=9)
        self.assertAlmostEqual(lines[1].value, block * 0.5 * 3 / 6, places=9)
        self.assertIn("3 MOS in 1 block,", lines[0].source)

    def test_zero_stripes_fail(self):
        with self.assertRaisesRegex(FrastError, "a whole number of stripes of at least 1, not 0"):
            area.mos_box_um(NMOS, 1.0, 1.0, 0)
        device = mos("M1", NMOS, "d", "g", "VSS", 1.0, 1.0)
        with self.assertRaisesRegex(FrastError, "M1: the parameter m = 0 is not a whole number of at least 1"):
            area.block_footprint_um2([Device("M1", NMOS, device.nets, {**device.parameters, "m": 0})])

    def test_empty_block_fails(self):
        with self.assertRaisesRegex(FrastError, "a MOS block needs one device or more"):
            area.block_footprint_um2([])

    def test_missing_net_fails(self):
        device = Device("M1", NMOS, ("d", "g", "VSS"), {"w": "2u", "l": "1u", "ng": 1, "m": 1})
        with self.assertRaisesRegex(FrastError, "M1: a MOS needs four named nets"):
            area.parallel_blocks([device])
        with self.assertRaisesRegex(FrastError, "M1: a MOS needs four named nets"):
            area.cell_lines("cref", [Group("core", [device])], footprints(), 1.0)

    def test_garbled_width_in_a_block_fails(self):
        good = mos("M1", NMOS, "d", "g", "VSS", 2.0, 1.0)
        bad = Device("M2", NMOS, good.nets, {**good.parameters, "w": "2x"})
        with self.assertRaisesRegex(FrastError, "M2: the parameter w = '2x' is not a length"):
            area.parallel_blocks([good, bad])

    def test_fingers_in_a_block_fail(self):
        good = mos("M1", NMOS, "d", "g", "VSS", 2.0, 1.0)
        fingered = Device("M2", NMOS, good.nets, {**good.parameters, "ng": 2})
        with self.assertRaisesRegex(FrastError, "M2: no footprint for ng = 2"):
            area.block_footprint_um2([good, fingered])


class PcellFootprintTest(unittest.TestCase):

    def test_npn_at_the_array_gap(self):
        self.assertAlmostEqual(footprints().area_um2(npn("Q1", "c", "b", "e", 1)), 7.1 * 7.51, places=9)

    def test_rppd_with_its_space(self):
        spacing = max(kit.rule("pSD_b"), kit.rule("EXTB_b"))
        found = footprints().area_um2(resistor("R1", "p", "m", 0.5, 10.0, 2))
        self.assertAlmostEqual(found, (2.0 + spacing) * (12.0 + spacing), places=9)

    def test_npn_not_drawn_fails(self):
        with self.assertRaisesRegex(FrastError, "Q1: no npn13G2 PCell of Nx = 2 was drawn"):
            footprints().area_um2(npn("Q1", "c", "b", "e", 2))

    def test_unknown_model_fails(self):
        device = Device("C1", "cap_cmim", ("a", "b"), {"w": "5u", "l": "5u"})
        with self.assertRaisesRegex(FrastError, "C1: no footprint for the model cap_cmim"):
            footprints().area_um2(device)
        with self.assertRaisesRegex(FrastError, "C1: no footprint for the model cap_cmim"):
            area.measure([device])

    def test_unknown_mos_model_fails(self):
        device = Device("M1", "sg13_lv_nmos", ("d", "g", "s", "b"), {"w": "1u", "l": "1u", "ng": 1, "m": 1})
        with self.assertRaisesRegex(FrastError, "M1: no footprint for the model sg13_lv_nmos"):
            footprints().area_um2(device)

    def test_kit_pcells(self):
        with tempfile.TemporaryDirectory() as folder:
            found = area.measure([npn("Q1", "c", "b", "e", 1), resistor("R1", "p", "m", 0.5, 10.0, 2)], folder)
        width, height = found.npn_boxes[1]
        self.assertAlmostEqual(width, 6.7, places=3)
        self.assertAlmostEqual(height, 7.11, places=3)
        self.assertIn((0.5, 10.0, 2), found.resistor_boxes)


class PartsTest(unittest.TestCase):

    def test_lines_by_group_with_the_packing_factor(self):
        capacitor = mos("MC", PMOS, "VDD", "x", "VDD", 10.0, 10.0)
        groups = [Group("core", [npn("Q1", "c", "b", "e", 1), resistor("R1", "p", "m", 0.5, 10.0, 2)]),
                  Group("caps", [capacitor, capacitor])]
        lines = area.cell_lines("cref", groups, footprints(), 0.5)
        self.assertEqual([line.name for line in lines], ["cref: core", "cref: caps"])
        self.assertAlmostEqual(lines[0].value, footprints().area_um2(groups[0].devices[0])
                               + footprints().area_um2(groups[0].devices[1]), places=9)
        self.assertAlmostEqual(lines[1].value, area.block_footprint_um2([capacitor, capacitor]) * 0.5, places=9)

    def test_loop_instances_go_to_the_array(self):
        groups = [Group("loop", [npn(f"Q{index}", "c", "b", "e", 1) for index in range(4)]),
                  Group("rest", [npn("QE", "c", "b", "e", 1), mos("M1", NMOS, "d", "g", "VSS", 1.0, 1.0)])]
        lines = area.cell_lines("md", groups, footprints(), 1.0, array_instances=4)
        self.assertEqual([line.name for line in lines], ["md: rest"])
        self.assertIn("1 npn13G2", lines[0].source)

    def test_no_footprint_fails(self):
        groups = [Group("loop", [npn(f"Q{index}", "c", "b", "e", 1) for index in range(4)])]
        with self.assertRaisesRegex(FrastError, "md: the device list yields no footprint"):
            area.cell_lines("md", groups, footprints(), 1.0, array_instances=4)

    def test_fewer_loop_instances_than_the_array_fails(self):
        groups = [Group("loop", [npn(f"Q{index}", "c", "b", "e", 1) for index in range(3)]),
                  Group("rest", [mos("M1", NMOS, "d", "g", "VSS", 1.0, 1.0)])]
        with self.assertRaisesRegex(FrastError, "md holds 3 npn13G2 instances, fewer than the 4"):
            area.cell_lines("md", groups, footprints(), 1.0, array_instances=4)

    def test_loop_instance_of_other_nx_fails(self):
        groups = [Group("loop", [npn("Q1", "c", "b", "e", 2)])]
        with self.assertRaisesRegex(FrastError, "md: Q1 has Nx = 2"):
            area.cell_lines("md", groups, footprints(), 1.0, array_instances=1)

    def test_empty_group_fails(self):
        with self.assertRaisesRegex(FrastError, "cref: the group 'caps' holds no devices"):
            area.cell_lines("cref", [Group("caps", [])], footprints(), 1.0)

    def test_part_missing_from_the_table_fails(self):
        lines = [Line("HBT array", 1.0, ""), Line("scalers", 1.0, ""), Line("md: caps", 1.0, "")]
        with self.assertRaisesRegex(FrastError, "the area table has no line of cref"):
            area.check_parts(lines, defuzz_sizing.AREA_CELLS)
        area.check_parts(lines + [Line("cref: core", 1.0, "")], defuzz_sizing.AREA_CELLS)

    def test_part_without_area_fails(self):
        lines = [Line("HBT array", 1.0, ""), Line("scalers", 1.0, ""), Line("cref: core", 0.0, ""),
                 Line("md: caps", 1.0, "")]
        with self.assertRaisesRegex(FrastError, "the area table's line 'cref: core' has no area"):
            area.check_parts(lines, defuzz_sizing.AREA_CELLS)

    def test_loop_beyond_the_array_fails(self):
        sizes = committed_sizes()
        sizes["hbt_loop"]["qx"] += defuzz_sizing.LOOP_ROWS * defuzz_sizing.LOOP_COLUMNS - sum(
            sizes["hbt_loop"][position] for position in ("qx", "qy", "qw", "qo")) + 1
        with self.assertRaisesRegex(FrastError, "the loop's 241 HBTs do not fit the array's 240 active sites"):
            defuzz_sizing.area_budget(spec.read_limits(LIMITS), sizes, (1.0, 1.0), PITCH_UM, "unused")


class FloorplanTest(unittest.TestCase):

    def test_smallest_in_both_orders(self):
        wide = area.Floorplan("wide", 300.0, 120.0, "")
        tall = area.Floorplan("tall", 180.0, 190.0, "")
        self.assertIs(area.smallest([wide, tall]), tall)
        self.assertIs(area.smallest([tall, wide]), tall)

    def test_equal_boxes_keep_the_first(self):
        first = area.Floorplan("first", 100.0, 200.0, "")
        second = area.Floorplan("second", 200.0, 100.0, "")
        self.assertIs(area.smallest([first, second]), first)
        self.assertIs(area.smallest([second, first]), second)

    def test_nothing_to_choose_fails(self):
        with self.assertRaisesRegex(FrastError, "no floorplan to choose from"):
            area.smallest([])

    def test_column_width_against_a_scan(self):
        # The box of every column width on a fine grid, against the width that banded takes.
        for whole, block, column in (((241.8, 38.6), (168.7, 90.1), 31889.0),
                                     ((241.8, 38.6), (168.7, 90.1), 2000.0),
                                     ((168.7, 105.1), (162.8, 67.4), 20000.0)):
            plan = area.banded("test", whole, block, column, 10.0, 5.0, "")
            best = math.inf
            for step in range(1, 200000):
                width = step * 0.005
                outer = max(whole[0], block[0] + 10.0 + width) + 10.0
                best = min(best, outer * (whole[1] + 10.0 + max(block[1], column / width) + 10.0))
            self.assertLessEqual(plan.area_um2, best * (1 + 1e-9))
            self.assertGreater(plan.area_um2, best * (1 - 1e-4))

    def test_column_beside_the_block_within_the_width(self):
        # 1000 um2 fit beside a 100 um block in a 200 um wide box, so the box is the blocks' with the channel.
        plan = area.banded("test", (200.0, 40.0), (100.0, 50.0), 1000.0, 10.0, 5.0, "")
        self.assertAlmostEqual(plan.width_um, 210.0, places=9)
        self.assertAlmostEqual(plan.height_um, 40.0 + 10.0 + 50.0 + 10.0, places=9)

    def test_empty_column_fails(self):
        with self.assertRaisesRegex(FrastError, "test: the column holds no area"):
            area.banded("test", (200.0, 40.0), (100.0, 50.0), 0.0, 10.0, 5.0, "")


class ScalerOutlineTest(unittest.TestCase):
    """The area table's line of the scalers against the GDS that `frast layout` draws."""

    @classmethod
    def setUpClass(cls):
        cls.sizes = committed_sizes()
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        result = subprocess.run([sys.executable, "-m", "frast", "layout", "--sizes", str(SIZES), "--out",
                                 str(folder / "gds")], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"frast layout failed:\n{result.stdout}{result.stderr}")
        layout = db.Layout()
        layout.read(str(folder / "gds" / "scalers.gds"))
        box = layout.top_cell().dbbox()
        cls.drawn_um2 = box.width() * box.height()
        cls.parts, cls.packing, cls.floorplans = defuzz_sizing.area_budget(
            spec.read_limits(LIMITS), copy.deepcopy(cls.sizes), scalers_layout.outline_um(cls.sizes), PITCH_UM,
            folder / "area")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_scalers_line_is_the_drawn_outline(self):
        line = next(line for line in self.parts.lines if line.name == "scalers")
        self.assertLess(abs(line.value / self.drawn_um2 - 1), 0.01, f"{line.value:.0f} against {self.drawn_um2:.0f}")

    def test_packing_factor_from_the_scalers(self):
        devices = area.scaler_devices(self.sizes)
        unit = self.sizes["scaler_unit"]
        units = sum(1 + outputs + den for outputs, den in zip(self.sizes["scalers"]["num_units"],
                                                              self.sizes["scalers"]["den_units"]))
        self.assertEqual(len(devices), units * unit["chains"] * (unit["mirror_segments"] + 1))
        self.assertAlmostEqual(self.packing.factor, self.drawn_um2 / sum(area.mos_footprint_um2(device)
                                                                         for device in devices), delta=0.01)

    def test_every_part_in_the_table(self):
        names = [line.name for line in self.parts.lines]
        self.assertEqual(names[:2], ["HBT array", "scalers"])
        self.assertTrue(any(name.startswith("cref:") for name in names))
        self.assertTrue(any(name.startswith("md:") for name in names))

    def test_both_layouts_are_given(self):
        names = [plan.name for plan in self.floorplans]
        self.assertEqual(names[0], "stacked")
        self.assertTrue(all(name.startswith("folded") for name in names[1:]) and len(names) > 1)


if __name__ == "__main__":
    unittest.main()
