import unittest

from frast import FrastError, trim


class TrimTest(unittest.TestCase):

    def test_hand_calculation(self):
        # 64 base units and a centre at 7.5 units: a step of 1/71.5 and a range of 7.5 steps.
        design = trim.BinaryTrim(4, 64)
        self.assertAlmostEqual(design.step, 1 / 71.5)
        self.assertAlmostEqual(design.range, 7.5 / 71.5)
        self.assertAlmostEqual(design.multiplier(0), 64 / 71.5)
        self.assertAlmostEqual(design.multiplier(15), 79 / 71.5)

    def test_finest_step_that_covers(self):
        self.assertEqual(trim.size_trim(7.5 / 71.5, 4).base_units, 64)
        self.assertEqual(trim.size_trim(7.5 / 71.5 + 1e-6, 4).base_units, 63)

    def test_need_one_step_beyond_is_unmet(self):
        design = trim.BinaryTrim(4, 64)
        inside, beyond = trim.cover(design, [trim.Need("inside", -design.range),
                                              trim.Need("beyond", design.range + design.step)])
        self.assertTrue(inside.met)
        self.assertAlmostEqual(inside.margin_steps, 0.0)
        self.assertFalse(beyond.met)
        self.assertAlmostEqual(beyond.margin_steps, -1.0)

    def test_largest_need_in_both_orders(self):
        small, large = trim.Need("slow", 0.09), trim.Need("fast", -0.10)
        self.assertEqual(trim.largest([small, large]), large)
        self.assertEqual(trim.largest([large, small]), large)

    def test_correction_for_a_shift(self):
        self.assertAlmostEqual(trim.correction_for_shift(-0.1), 1 / 0.9 - 1)
        self.assertAlmostEqual(trim.correction_for_shift(0.25), -0.2)

    def test_bad_inputs(self):
        with self.assertRaises(FrastError):
            trim.size_trim(1.5, 4)
        with self.assertRaises(FrastError):
            trim.size_trim(0.0, 4)
        with self.assertRaises(FrastError):
            trim.BinaryTrim(4, 64).multiplier(16)
        with self.assertRaises(FrastError):
            trim.largest([])


if __name__ == "__main__":
    unittest.main()
