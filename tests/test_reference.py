import dataclasses
import statistics
import unittest
from pathlib import Path

from frast import FrastError, matching, reference, spec
from tests.test_sizing import BOUND_Z, sigma_ratio_bounds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "defuzz.limits.toml"
RUNS = ROOT / "build" / "runs" / "reference" / "test"

DRAWS = 40
SEED = 1

# A predicted shift may miss the schematic core's by a quarter of it, plus 0.02 points for
# shifts near zero, so that a factor of two or a swapped sign fails.
SHIFT_SHARE = 0.25
SHIFT_FLOOR = 0.0002

# One-point checks of the linearised core: the relative error allowed on its weights.
WEIGHT_TOLERANCE = 0.05
OFFSET_V = 1e-3
MIRROR_ERROR = 0.01


class ReferenceTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.table = matching.read_table(ROOT / "design" / "matching.toml")
        cls.corners = reference.corners_from_limits(spec.read_limits(LIMITS)) + reference.stretch_corners()
        cls.sized, cls.data = reference.size_reference(cls.table, reference.RULES, cls.corners, RUNS / "sizing")
        cls.design = cls.sized.design
        cls.typical = reference.run_core(cls.design, reference.TYPICAL, RUNS / "core_tt")

    # CORNER SHIFT AGAINST THE SCHEMATIC CORE

    def test_typical_current_against_the_schematic_core(self):
        predicted = self.sized.point.branch_current_a
        self.assertAlmostEqual(predicted / self.typical, 1.0, delta=1e-3,
                               msg=f"predicted {predicted:.6g} A, schematic core {self.typical:.6g} A")

    def test_corner_shifts_against_the_schematic_core(self):
        predicted = reference.predicted_shifts(self.design, self.data, self.corners)
        for corner in self.corners:
            if corner.name == reference.TYPICAL.name:
                continue
            with self.subTest(corner=corner.name):
                simulated = reference.run_core(self.design, corner, RUNS / f"core_{corner.name}") / self.typical - 1
                allowed = SHIFT_SHARE * abs(simulated) + SHIFT_FLOOR
                self.assertLessEqual(abs(predicted[corner.name] - simulated), allowed,
                                     f"{corner.name}: predicted {predicted[corner.name]:+.3%}, schematic core "
                                     f"{simulated:+.3%}")

    def test_shift_tolerance_catches_a_factor_of_two_and_a_sign(self):
        for shift in (0.0026, -0.086):
            allowed = SHIFT_SHARE * abs(shift) + SHIFT_FLOOR
            self.assertGreater(abs(2 * shift - shift), allowed)
            self.assertGreater(abs(-shift - shift), allowed)

    # SIZING EQUATIONS AT ONE POINT

    def test_offset_weight_against_the_schematic_core(self):
        moved = reference.run_core(self.design, reference.TYPICAL, RUNS / "core_offset", offset_v=OFFSET_V)

        # The core's input holds V(A) = V(B) + offset_v, which is V(B) = V(A) - offset in the weights.
        predicted = -OFFSET_V * self.sized.weights["offset"]
        self.assertAlmostEqual((moved / self.typical - 1) / predicted, 1.0, delta=WEIGHT_TOLERANCE)

    def test_mirror_weight_against_the_schematic_core(self):
        moved = reference.run_core(self.design, reference.TYPICAL, RUNS / "core_mirror", mirror_error=MIRROR_ERROR)
        predicted = MIRROR_ERROR * self.sized.weights["mirror_b"]
        self.assertAlmostEqual((moved / self.typical - 1) / predicted, 1.0, delta=WEIGHT_TOLERANCE)

    # SIGMA AGAINST DRAWS OF THE SCHEMATIC CORE

    def test_sigma_against_draws(self):
        currents = reference.run_core_draws(self.design, DRAWS, SEED, RUNS / "draws")
        measured = statistics.stdev(currents) / statistics.mean(currents)
        predicted = self.sized.core_sigma()
        low, high = sigma_ratio_bounds(DRAWS, BOUND_Z)
        ratio = measured / predicted
        self.assertTrue(low <= ratio <= high,
                        f"sigma {measured:.3%} over {DRAWS} draws (seed {SEED}) against the predicted {predicted:.3%} "
                        f"of the HBT areas and resistors: ratio {ratio:.3f} outside {low:.3f} to {high:.3f}")

    def test_bounds_catch_a_factor_of_two(self):
        low, high = sigma_ratio_bounds(DRAWS, BOUND_Z)
        self.assertGreater(low, 0.5)
        self.assertLess(high, 2.0)

    # SEARCH

    def test_sized_core_meets_the_limit(self):
        self.assertEqual(self.sized.failures, [])
        self.assertLessEqual(self.sized.sigma, reference.RULES.sigma_limit)
        for count in (self.design.instances_a, self.design.instances_b, self.design.r1.legs, self.design.r2.legs):
            self.assertIsInstance(count, int)

    def test_least_area_is_picked_in_either_order(self):
        self.assertEqual(reference.smallest_meeting([200.0, 100.0], [0.009, 0.008], 0.01), 1)
        self.assertEqual(reference.smallest_meeting([100.0, 200.0], [0.008, 0.009], 0.01), 0)

    def test_candidate_over_the_limit_is_passed_over_in_either_order(self):
        self.assertEqual(reference.smallest_meeting([100.0, 200.0], [0.0101, 0.009], 0.01), 1)
        self.assertEqual(reference.smallest_meeting([200.0, 100.0], [0.009, 0.0101], 0.01), 0)

    def test_no_candidate_meets_the_limit(self):
        with self.assertRaisesRegex(FrastError, "no design of the 2 on the grid meets a sigma of 1.000%"):
            reference.smallest_meeting([100.0, 200.0], [0.0101, 0.012], 0.01)

    def test_limit_that_no_design_on_the_grid_meets(self):
        rules = dataclasses.replace(reference.RULES, sigma_limit=0.002,
                                    branch_currents_a=(self.design.branch_current_a,))
        with self.assertRaisesRegex(FrastError, "on the grid meets a sigma of 0.200%; the least sigma on the grid"):
            reference.search(self.data, self.table, rules)

    def test_design_just_past_the_limit_is_unmet(self):
        sigma = self.sized.sigma
        tight = dataclasses.replace(reference.RULES, sigma_limit=sigma * (1 - 1e-4))
        loose = dataclasses.replace(reference.RULES, sigma_limit=sigma * (1 + 1e-4))
        past = reference.assess_design(self.design, self.data, self.table, tight)
        self.assertFalse(past.meets)
        self.assertTrue(past.failures[0].startswith("sigma of c1"))
        self.assertTrue(reference.assess_design(self.design, self.data, self.table, loose).meets)

    # KIT FILES

    def test_sheet_resistances_of_the_kit(self):
        sheets = reference.sheet_resistances()
        self.assertEqual(sorted(sheets), ["bcs", "typ", "wcs"])
        self.assertLess(sheets["bcs"], sheets["typ"])
        self.assertLess(sheets["typ"], sheets["wcs"])

    def test_garbled_corner_section(self):
        with self.assertRaisesRegex(FrastError, r"rsh_rppd = '286.O' of res_wcs is not a number"):
            reference.sheet_resistances(CASES / "reference_cornerRES_garbled.lib")

    def test_corner_section_without_end(self):
        with self.assertRaisesRegex(FrastError, "opens inside res_bcs, which has no .ENDL"):
            reference.sheet_resistances(CASES / "reference_cornerRES_unclosed.lib")

    def test_missing_corner_file(self):
        with self.assertRaisesRegex(FrastError, "are missing"):
            reference.sheet_resistances(CASES / "reference_no_such_cornerRES.lib")

    # FOOTPRINTS AND NETLIST

    def test_footprints_against_the_kit_pcells(self):
        width, height = self.data.npn_boxes[1]
        self.assertAlmostEqual(width, 6.7, delta=0.05)
        self.assertAlmostEqual(height, 7.1, delta=0.05)
        resistors = (self.design.r1, self.design.r2)
        _, boxes = reference.pcell_boxes((), resistors, RUNS / "pcells")
        for resistor, (pcell_width, pcell_height) in zip(resistors, boxes):
            with self.subTest(resistor=resistor.label()):
                width, height = reference.resistor_box_um(resistor.width_um, resistor.leg_length_um, resistor.legs)
                self.assertGreaterEqual(width + 1e-6, pcell_width)
                self.assertGreaterEqual(height + 1e-6, pcell_height)
                self.assertLessEqual(width * height, 1.03 * pcell_width * pcell_height)

    def test_pcells_drawn_by_runs_side_by_side(self):
        # The kit's PCell library preprocesses its modules under fixed names in the temporary folder;
        # eight runs at once each drew every PCell only with a temporary folder of their own.
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(6) as pool:
            found = list(pool.map(lambda index: reference.pcell_boxes((1,), (), RUNS / f"side_by_side_{index}"),
                                  range(6)))
        for npn, _ in found:
            self.assertAlmostEqual(npn[1][0], 6.7, delta=0.05)

    def test_core_netlist_has_whole_instances_and_no_multiplier(self):
        lines = reference.core_lines(self.design)
        hbts = [line for line in lines if f" {reference.HBT_DEVICE} " in line]
        self.assertEqual(len(hbts), self.design.instances_a + self.design.instances_b)
        self.assertFalse([line for line in lines if " m=" in line.lower()])


if __name__ == "__main__":
    unittest.main()
