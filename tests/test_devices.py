import unittest

from frast import FrastError
from frast.defuzz import devices
from frast.defuzz.devices import NMOS, PMOS, Group, mos, npn


def loop_group():
    parts = [npn(f"Q[{index}]", "C", "B", "VSS", 1) for index in range(1, 4)]
    parts += [mos(f"MS[{index}]", PMOS, f"s{index}", "VSS", "VDD" if index == 1 else f"s{index - 1}", 1, 10)
              for index in range(1, 3)]
    parts += [mos("MN", NMOS, "B", "C", "VSS", 1, 1)]
    return Group("a test group", parts)


class RunTest(unittest.TestCase):

    def test_consecutive_members_form_one_vector(self):
        found = devices.runs(loop_group().devices)
        self.assertEqual([run.name for run in found], ["Q[1:3]", "MS[1:2]", "MN"])
        self.assertEqual(found[0].nets, ("C", "B", "VSS", "VSS"))

    def test_nets_that_differ_become_a_bus_in_member_order(self):
        stack = devices.runs(loop_group().devices)[1]
        self.assertEqual(stack.nets[0], ("s1", "s2"))
        self.assertEqual(stack.nets[2], ("VDD", "s1"))

    def test_a_gap_in_the_indices_starts_a_new_run(self):
        parts = [npn("Q[1]", "C", "B", "VSS", 1), npn("Q[3]", "C", "B", "VSS", 1)]
        self.assertEqual([run.name for run in devices.runs(parts)], ["Q[1]", "Q[3]"])

    def test_members_of_unequal_size_fail(self):
        parts = [npn("Q[1]", "C", "B", "VSS", 1), npn("Q[2]", "C", "B", "VSS", 2)]
        with self.assertRaisesRegex(FrastError, "differs in model or size"):
            devices.runs(parts)


class SheetTest(unittest.TestCase):

    def setUp(self):
        self.sheet = devices.Sheet(["VDD", "VSS", "C", "B"], [loop_group()])

    def test_wire_between_two_nets_fails(self):
        loop = self.sheet.place("Q[1:3]", 0, 0)
        diode = self.sheet.place("MN", 300, 0)
        with self.assertRaisesRegex(FrastError, "joins the nets"):
            self.sheet.wire((loop, "C"), (diode, "S"))

    def test_run_left_out_fails(self):
        self.sheet.place("Q[1:3]", 0, 0)
        with self.assertRaisesRegex(FrastError, "leaves out MS\\[1:2\\], MN"):
            self.sheet.finish()

    def test_run_placed_twice_fails(self):
        self.sheet.place("MN", 0, 0)
        with self.assertRaisesRegex(FrastError, "placed twice"):
            self.sheet.place("MN", 300, 0)

    def test_unknown_run_fails(self):
        with self.assertRaisesRegex(FrastError, "no run QX"):
            self.sheet.place("QX", 0, 0)

    def test_instances_keep_the_device_order(self):
        self.sheet.place("MN", 0, 0)
        self.sheet.place("MS[1:2]", 300, 0)
        self.sheet.place("Q[1:3]", 600, 0)
        lines = [line for line in self.sheet.finish().ordered]
        self.assertEqual([order for order, _ in sorted(lines)], [0, 1, 2])
        self.assertIn("name=Q[1:3]", sorted(lines)[0][1])


if __name__ == "__main__":
    unittest.main()
