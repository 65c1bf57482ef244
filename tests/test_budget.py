import math
import unittest

from frast import FrastError
from frast.defuzz import budget


class CodeTest(unittest.TestCase):

    def test_grid(self):
        codes = budget.codes()
        self.assertEqual(len(codes), 242)
        self.assertEqual(len(set(codes)), 242)
        self.assertEqual(budget.loop_currents((10e-6, 0, 0, 0, 10e-6)), (60e-6, 20e-6))

    def test_defuzz_points(self):
        points = budget.defuzz_dc_points()
        self.assertEqual(len(points.points), 90)
        self.assertEqual(len(set(points.points)), 90)
        self.assertEqual(points.calibration, ((10e-6, 10e-6), (50e-6, 10e-6)))
        for point in points.calibration:
            self.assertIn(point, points.points)


class ScalerSpreadTest(unittest.TestCase):

    def test_hand_calculation_at_h1_alone(self):
        # h1 alone reads NUM1/DEN1 - 1 = e_num - e_den; h5 alone reads the mean of five NUM units less
        # its DEN unit. The least-squares gain through outputs of 5 and 25 uA weighs them 1/26 and 25/26.
        sigma = 1e-3
        found = dict(budget.scaler_spread(sigma))
        first, fifth = 1 / 26, 25 / 26
        hand = math.sqrt((1 - first) ** 2 * 2 + fifth ** 2 * 1.2) * sigma * 5 / 25 * 100
        self.assertAlmostEqual(found[(10e-6, 0, 0, 0, 0)], hand, places=9)

    def test_calibration_codes_of_one_scaler_cancel_alone(self):
        # h5 = 5 uA alone reads the same ratio as h5 = 10 uA alone, which the calibration takes out
        # but for h1's share of the least-squares gain.
        found = dict(budget.scaler_spread(1e-3))
        hand = math.sqrt((1 / 26) ** 2 * 2 + (1 / 26) ** 2 * 1.2) * 1e-3 * 25 / 25 * 100
        self.assertAlmostEqual(found[(0, 0, 0, 0, 5e-6)], hand, places=9)

    def test_worst_in_both_orders(self):
        small, large = ((0, 0, 0, 0, 5e-6), 0.1), ((0, 0, 0, 5e-6, 0), 0.3)
        self.assertEqual(budget.worst([small, large]), large)
        self.assertEqual(budget.worst([large, small]), large)
        with self.assertRaises(FrastError):
            budget.worst([])


class BudgetTest(unittest.TestCase):

    def test_just_past_the_limit(self):
        lines = (budget.Line("a", 0.6, "computed"), budget.Line("b", 0.4, "allowed"))
        self.assertTrue(budget.Budget("row", 1.0, "%", lines).closes)
        self.assertFalse(budget.Budget("row", 0.999, "%", lines).closes)


if __name__ == "__main__":
    unittest.main()
