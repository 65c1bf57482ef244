import contextlib
import io
import math
import tempfile
import unittest

from frast import FrastError, cli, rules
from tests.cases import rule_layouts as cases

# The farthest-point search is exact to a database unit along the axes and within 2 nm elsewhere.
TOLERANCE_UM = 0.002


def margin(path, rule):
    _, margins = rules.measure(path)
    found = [entry for entry in margins if entry.rule == rule]
    if len(found) != 1:
        raise AssertionError(f"{rule} is reported {len(found)} times")
    return found[0]


class RulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, maker, *arguments):
        return maker(self.folder.name, self._testMethodName, *arguments)

    # LATCH-UP

    def test_tie_distance_just_inside(self):
        found = margin(self.draw(cases.latchup_beside, [19.99]), "LU.b")
        self.assertAlmostEqual(found.found_um, 19.99, delta=TOLERANCE_UM)
        self.assertGreater(found.margin_um, 0)
        self.assertFalse(found.failed)

    def test_tie_distance_just_past(self):
        found = margin(self.draw(cases.latchup_beside, [20.01]), "LU.b")
        self.assertAlmostEqual(found.found_um, 20.01, delta=TOLERANCE_UM)
        self.assertTrue(found.failed)

    def test_tie_distance_worst_of_two_in_both_orders(self):
        for gaps in ([21.0, 22.0], [22.0, 21.0]):
            with self.subTest(gaps=gaps):
                path = cases.latchup_beside(self.folder.name, f"order_{gaps[0]:g}", gaps)
                found = margin(path, "LU.b")
                self.assertAlmostEqual(found.found_um, 22.0, delta=TOLERANCE_UM)
                far_side = 1.0 if gaps[0] == 22.0 else -1.0
                self.assertGreater(found.where[0] * far_side, 21.5)

    def test_tie_distance_against_hand_calculation(self):
        # The far corner of the N+ square lies 9 um across and 12 um up from the tie's near corner:
        # sqrt(9^2 + 12^2) = 15 um, where a Manhattan reading gives 21 um and a square one 12 um.
        found = margin(self.draw(cases.latchup_diagonal, 9.0, 12.0), "LU.b")
        self.assertAlmostEqual(found.found_um, math.hypot(9.0, 12.0), delta=TOLERANCE_UM)
        self.assertAlmostEqual(found.margin_um, 20.0 - 15.0, delta=TOLERANCE_UM)
        self.assertAlmostEqual(found.where[0], 10.0, delta=0.01)
        self.assertAlmostEqual(found.where[1], 13.0, delta=0.01)

    def test_n_plus_in_nwell_or_under_pwell_block_is_not_measured(self):
        found = margin(self.draw(cases.latchup_in_well, 30.0), "LU.b")
        self.assertIsNone(found.margin_um)
        self.assertFalse(found.failed)

    def test_n_plus_without_any_tie_fails(self):
        found = margin(self.draw(cases.latchup_no_tie), "LU.b")
        self.assertTrue(found.failed)
        self.assertIn("no substrate tie", found.note)

    # WIDE-LINE SPACING

    def check_case(self, rule, layer, width, run, space):
        for step, fails in ((+0.001, False), (-0.001, True)):
            with self.subTest(rule=rule, space=space + step):
                path = cases.spacing(self.folder.name, f"{rule}_{step:+g}", layer, width, run, [space + step])
                found = margin(path, rule)
                self.assertAlmostEqual(found.found_um, space + step, places=6)
                self.assertAlmostEqual(found.margin_um, step, places=6)
                self.assertEqual(found.failed, fails)

    def test_metal1_wide_line(self):
        self.check_case("M1.e", "Metal1", 0.31, 1.1, 0.22)

    def test_metal1_very_wide_line(self):
        self.check_case("M1.f", "Metal1", 10.1, 10.1, 0.6)

    def test_metal2_to_metal5_wide_line(self):
        for level in range(2, 6):
            self.check_case(f"M{level}.e", f"Metal{level}", 0.4, 1.1, 0.24)

    def test_metal2_to_metal5_very_wide_line(self):
        for level in range(2, 6):
            self.check_case(f"M{level}.f", f"Metal{level}", 10.1, 10.1, 0.6)

    def test_topmetal2_wide_line(self):
        self.check_case("TM2.bR", "TopMetal2", 5.1, 50.1, 5.0)

    def test_run_of_exactly_one_micrometre_is_not_a_wide_line_case(self):
        found = margin(self.draw(cases.spacing, "Metal1", 0.31, 1.0, [0.219]), "M1.e")
        self.assertIsNone(found.margin_um)
        self.assertFalse(found.failed)

    def test_line_of_exactly_the_width_is_not_wide(self):
        found = margin(self.draw(cases.spacing, "Metal1", 0.30, 1.1, [0.219]), "M1.e")
        self.assertIsNone(found.margin_um)
        self.assertIn("wider than 0.3 um", found.note)

    def test_spacing_worst_of_two_in_both_orders(self):
        for spaces in ([0.20, 0.21], [0.21, 0.20]):
            with self.subTest(spaces=spaces):
                path = cases.spacing(self.folder.name, f"order_{spaces[0]:g}", "Metal1", 0.31, 1.1, spaces)
                found = margin(path, "M1.e")
                self.assertAlmostEqual(found.margin_um, -0.02, places=6)
                right = spaces[0] == 0.20
                self.assertEqual(found.where[0] > 0.155, right)

    # INPUTS THAT MUST FAIL

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(FrastError, "no such layout file"):
            rules.measure(f"{self.folder.name}/absent.gds")

    def test_text_file_fails(self):
        with self.assertRaisesRegex(FrastError, "is not a GDS file"):
            rules.measure(self.draw(cases.not_gds))

    def test_cut_short_file_fails(self):
        with self.assertRaisesRegex(FrastError, "cannot read"):
            rules.measure(self.draw(cases.cut_short))

    def test_layout_without_the_measured_layers_fails(self):
        with self.assertRaisesRegex(FrastError, "no shapes on any layer that the rules read"):
            rules.measure(self.draw(cases.poly_only))

    def test_two_top_cells_fail(self):
        with self.assertRaisesRegex(FrastError, "2 top cells"):
            rules.measure(self.draw(cases.two_tops))

    # COMMAND

    def run_command(self, *paths):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = cli.main(["rules", *map(str, paths)])
        return status, output.getvalue(), errors.getvalue()

    def test_command_passes_inside_the_rules(self):
        status, output, _ = self.run_command(self.draw(cases.spacing, "Metal1", 0.31, 1.1, [0.221]))
        self.assertEqual(status, 0)
        self.assertIn("every margin holds", output)

    def test_command_fails_on_a_negative_margin(self):
        status, output, _ = self.run_command(self.draw(cases.latchup_beside, [20.01]))
        self.assertEqual(status, 1)
        self.assertIn("negative margin in LU.b", output)

    def test_command_fails_on_an_unreadable_layout_and_still_measures_the_others(self):
        good = cases.spacing(self.folder.name, "good", "Metal1", 0.31, 1.1, [0.221])
        status, output, errors = self.run_command(self.draw(cases.not_gds), good)
        self.assertEqual(status, 2)
        self.assertIn("is not a GDS file", errors)
        self.assertIn("good.gds", output)


if __name__ == "__main__":
    unittest.main()
