import math
import unittest
from pathlib import Path

import numpy

from frast import FrastError, calibrate, tables, translinear, trim
from frast.defuzz import budget, draws

CASES = Path(__file__).resolve().parent / "cases"

# A trim of 4 bits on 4 base units: the step is 1/11.5 and code 8 sits at 12/11.5 of c1.
TEST_TRIM = trim.BinaryTrim(4, 4)
MD_ROW = {"name": "md_error_mc", "max": 1.0}
DEFUZZ_ROW = {"name": "defuzz_error_mc", "max": 2.0}
LOOP = {"qx": 0.02, "qy": 0.03, "qw": 0.025, "qo": 0.015}


def case(name):
    return tables.read_toml(CASES / name, "the test case")


def gm_over_id(current_a):
    """An output mirror whose gm/ID falls linearly with current, so that interpolation is exact."""
    return 12.0 - 0.2 * current_a * 1e6


def shape(ix, iw):
    """A loop output over its ideal that grows with the output."""
    return 1 + 1e-3 * ix / iw


def mirror_points():
    return {current: gm_over_id(current) for current in (5e-6, 10e-6, 15e-6, 20e-6, 25e-6)}


def md_bench(flat=True):
    points = budget.md_dc_points()
    outputs = [ix * translinear.IY_A / iw * (1 if flat else shape(ix, iw)) for ix, iw in points.points]
    return draws.md_bench(MD_ROW, 0.05, points, points.points, outputs, mirror_points())


def defuzz_bench():
    points = budget.defuzz_dc_points()
    outputs = [ix * translinear.IY_A / iw * shape(ix, iw) for ix, iw in points.points]
    return draws.defuzz_bench(DEFUZZ_ROW, 0.15, points.points, outputs, mirror_points())


def md_spreads(c1=0.02):
    return draws.Spreads(dict(LOOP), c1, 0.001, 0.0005, 0.001, 0.05, 0.04)


def defuzz_spreads():
    return draws.Spreads(dict(LOOP), 0.01, 0.002, 0.0005, 0.002, 0.02, 0.015, 0.003)


def direct_worst(deviates, draw, spreads, design_trim, scalers):
    """One draw counted directly, point by point, with the exhaustive code search."""
    taken = {name: list(rows[draw]) for name, rows in deviates.items()}
    whole = design_trim.base_units + 2 ** (design_trim.bits - 1) - 1

    # TRIM CELLS
    held = sum(1 + spreads.cell * value for value in taken["reference_cells"][:whole])
    held += 0.5 * (1 + spreads.half_cell * taken["reference_cells"][whole])
    owners = [bit for bit in range(design_trim.bits) for _ in range(2 ** bit)]

    def level(code):
        total = sum(1 + spreads.cell * value for value in taken["base_cells"])
        total += sum(1 + spreads.cell * value for value, bit in zip(taken["bit_cells"], owners) if code >> bit & 1)
        return total / held

    # GAINS
    area = {position: 1 + spreads.loop[position] * value
            for position, value in zip(("qx", "qy", "qw", "qo"), taken["loop"])}
    gain = (1 + spreads.c1 * taken["c1"][0]) * (1 + spreads.copy * taken["copy"][0])
    gain *= area["qw"] * area["qo"] / (area["qx"] * area["qy"])

    # POINTS
    if scalers:
        units = dict(zip(budget.scaler_unit_names(), taken["scaler_units"]))
        unit = lambda ratio, name: 1 + spreads.scaler_unit * units[(ratio, name)]
        points = []
        for code in budget.codes():
            num = sum(height * sum(unit(ratio, f"num{index}") for index in range(1, ratio + 1)) / unit(ratio, "in")
                      for ratio, height in zip(budget.RATIOS, code))
            den = sum(height * unit(ratio, "den") / unit(ratio, "in") for ratio, height in zip(budget.RATIOS, code))
            points.append((num, den, *budget.loop_currents(code)))
        first, second = (budget.codes().index(code) for code in budget.DEFUZZ_CALIBRATION)
    else:
        points = [(ix, iw, ix, iw) for ix, iw in budget.md_dc_points().points]
        first, second = 0, len(points) - 1

    def output(point, code):
        ix, iw, nominal_ix, nominal_iw = point
        ideal = budget.C1_A * nominal_ix / nominal_iw
        mirror = 1 + spreads.output_gain * taken["output_gain"][0] \
            + spreads.output_threshold_v * taken["output_threshold"][0] * gm_over_id(ideal)
        return budget.C1_A * ix / iw * shape(nominal_ix, nominal_iw) * gain * mirror * level(code), ideal

    measured = (output(points[first], 8)[0], output(points[second], 8)[0])
    code = calibrate.exhaustive_code(calibrate.CalibrationPoints(measured, calibrate.IDEAL_A), design_trim)
    return max(abs(found - ideal) for found, ideal in (output(point, code) for point in points)) / 25e-6 * 100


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


class DrawTest(unittest.TestCase):

    def test_hand_calculation_of_md(self):
        # Draw 1: at code 8 the output is 1.02 * 12/11.5 of its ideal. The fitted scale, 11.5/12/1.02,
        # lies between codes 7 (11/12) and 8 (1), and code 7 leaves 1.02 * 11/11.5 - 1 at 25 uA.
        # Draw 2: the same code holds T0's one cell, 5 % high, which the table does not know.
        # Draw 3: c1 three times its value needs a scale under code 0's 4/12, so the trim sits at code 0.
        found = draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, case("draws_md.toml"))
        self.assertEqual(list(found.beyond_range), [False, False, True])
        hand = [abs(1.02 * 11 / 11.5 - 1) * 100,
                abs(1.02 * (4 + 1.05 + 2 + 4) / 11.5 - 1) * 100,
                abs(3 * 4 / 11.5 - 1) * 100]
        for value, expected in zip(found.errors_pct, hand):
            self.assertAlmostEqual(value, expected, places=9)

        # c1 at 0.6 of its value needs a scale over code 15's 19/12, so the trim sits at code 15.
        deviates = case("draws_md.toml")
        deviates["c1"][2] = [-20.0]
        found = draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, deviates)
        self.assertTrue(found.beyond_range[2])
        self.assertAlmostEqual(found.errors_pct[2], abs(0.6 * 19 / 11.5 - 1) * 100, places=9)

    def test_md_against_a_direct_count(self):
        deviates = case("draws_md.toml")
        spreads = md_spreads()
        found = draws.errors_pct(md_bench(flat=False), spreads, TEST_TRIM, deviates)
        direct = [direct_worst(deviates, draw, spreads, TEST_TRIM, False) for draw in range(3)]
        numpy.testing.assert_allclose(found.errors_pct, direct, rtol=1e-9)

    def test_defuzz_against_a_direct_count(self):
        deviates = case("draws_defuzz.toml")
        spreads = defuzz_spreads()
        found = draws.errors_pct(defuzz_bench(), spreads, TEST_TRIM, deviates)
        direct = [direct_worst(deviates, draw, spreads, TEST_TRIM, True) for draw in range(2)]
        numpy.testing.assert_allclose(found.errors_pct, direct, rtol=1e-9)
        self.assertAlmostEqual(draws.row_figures(found, 2, defuzz_bench()).first_worst_pct, max(direct), places=9)

    def test_drawn_set_against_a_direct_count(self):
        bench, spreads = defuzz_bench(), defuzz_spreads()
        deviates = draws.draw_deviates(draws.group_widths(bench, TEST_TRIM), 40, 5)
        found = draws.row_figures(draws.errors_pct(bench, spreads, TEST_TRIM, deviates), 40, bench)
        direct = [direct_worst(deviates, draw, spreads, TEST_TRIM, True) for draw in range(40)]
        self.assertAlmostEqual(found.first_worst_pct, max(direct), places=9)

    def test_worst_of_two_draws_in_both_orders(self):
        deviates = case("draws_md.toml")
        both = {name: rows[:2] for name, rows in deviates.items()}
        swapped = {name: rows[1::-1] for name, rows in deviates.items()}
        worst = abs(1.02 * 11 / 11.5 - 1) * 100
        for order in (both, swapped):
            found = draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, order)
            self.assertAlmostEqual(draws.row_figures(found, 2, md_bench()).first_worst_pct, worst, places=9)
        self.assertEqual(list(draws.worst_of_sets([0.3, 0.7], 2)), [0.7])
        self.assertEqual(list(draws.worst_of_sets([0.7, 0.3], 2)), [0.7])

    def test_sets_just_past_the_limit(self):
        errors = [0.3, 0.7, 0.2, 0.5]
        at = draws.figures(errors, 2, "row", 0.7, 0.2)
        self.assertEqual((at.share_over, at.share_over_with_wiring), (0.0, 0.5))
        past = draws.figures(errors, 2, "row", 0.6999, 0.2)
        self.assertEqual((past.share_over, past.share_over_with_wiring), (0.5, 1.0))
        self.assertEqual((at.first_worst_pct, at.median_worst_pct), (0.7, 0.6))

    def test_scaler_ratios_by_hand(self):
        names = budget.scaler_unit_names()
        units = numpy.zeros((2, len(names)))
        units[0, names.index((1, "den"))] = 2.0
        units[0, names.index((5, "num3"))] = -1.0
        units[1, names.index((2, "in"))] = 1.0
        found = draws.scaler_ratio_errors_pct(1e-3, {"scaler_units": units})
        self.assertAlmostEqual(found[0], 0.2, places=9)
        self.assertAlmostEqual(found[1], (1 - 1 / 1.001) * 100, places=9)

    def test_lever_scales_the_unit(self):
        bench, spreads = defuzz_bench(), defuzz_spreads()
        rows = draws.scaler_lever(bench, spreads, TEST_TRIM, 216.0, (1.0, 0.25), 0.5, 2, 2, 3)
        self.assertEqual([row.gate_area_um2 for row in rows], [216.0, 54.0])
        self.assertAlmostEqual(rows[1].unit_sigma, 2 * spreads.scaler_unit, places=12)
        for shares in ((1.0001,), (0.0,), ()):
            with self.assertRaises(FrastError):
                draws.scaler_lever(bench, spreads, TEST_TRIM, 216.0, shares, 0.5, 2, 2, 3)

    def test_garbled_deviates_fail(self):
        with self.assertRaises(FrastError):
            draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, case("draws_garbled.toml"))
        deviates = case("draws_md.toml")
        deviates["loop"][1] = [0.0, 0.0, 0.0]
        with self.assertRaises(FrastError):
            draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, deviates)
        deviates = case("draws_md.toml")
        deviates["c1"][0] = ["high"]
        with self.assertRaises(FrastError):
            draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, deviates)

    def test_no_draws_fail(self):
        empty = {name: numpy.zeros((0, width)) for name, width in draws.group_widths(md_bench(), TEST_TRIM).items()}
        with self.assertRaises(FrastError):
            draws.errors_pct(md_bench(), md_spreads(), TEST_TRIM, empty)
        with self.assertRaises(FrastError):
            draws.draw_deviates(draws.group_widths(md_bench(), TEST_TRIM), 0, 1)
        for errors in ([], [0.3, 0.7, 0.5], [0.3, math.nan]):
            with self.assertRaises(FrastError):
                draws.worst_of_sets(errors, 2)

    def test_nan_or_negative_spread_fails(self):
        deviates = case("draws_md.toml")
        draws.errors_pct(md_bench(), md_spreads(c1=0.0), TEST_TRIM, deviates)
        for c1 in (math.nan, -1e-12, None):
            with self.assertRaises(FrastError):
                draws.errors_pct(md_bench(), md_spreads(c1=c1), TEST_TRIM, deviates)
        with self.assertRaises(FrastError):
            draws.errors_pct(md_bench(), defuzz_spreads(), TEST_TRIM, deviates)
        with self.assertRaises(FrastError):
            draws.scaler_ratio_errors_pct(math.nan, {"scaler_units": numpy.zeros((1, 25))})

    def test_missing_or_garbled_loop_outputs_fail(self):
        points = budget.md_dc_points()
        with self.assertRaises(FrastError):
            draws.md_bench(MD_ROW, 0.05, points, points.points[:-1], [1e-6] * 4, mirror_points())
        with self.assertRaises(FrastError):
            draws.md_bench(MD_ROW, 0.05, points, points.points, [1e-6] * 4 + [math.nan], mirror_points())
        with self.assertRaises(FrastError):
            draws.md_bench(MD_ROW, 0.05, points, points.points, [1e-6] * 5, {})


class BudgetTest(unittest.TestCase):

    def test_just_past_the_limit(self):
        lines = (budget.Line("a", 0.6, "computed"), budget.Line("b", 0.4, "allowed"))
        self.assertTrue(budget.Budget("row", 1.0, "%", lines).closes)
        self.assertFalse(budget.Budget("row", 0.999, "%", lines).closes)


if __name__ == "__main__":
    unittest.main()
