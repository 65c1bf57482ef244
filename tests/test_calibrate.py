import math
import unittest
from fractions import Fraction
from pathlib import Path

from frast import FrastError, calibrate, ngspice, trim
from frast.calibrate import IDEAL_A, CalibrationPoints
from frast.defuzz.sizing import read_sizes

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "calibrate"

# Where a case puts the fitted scale, in steps of the trim past a code.
JUST_PAST = 0.01
OFFSET_A = 0.5e-6
TIE_OFFSETS_A = {"gain": 0.0, "plus": OFFSET_A, "minus": -OFFSET_A}
SMALLEST_A = calibrate.SMALLEST_READING * calibrate.FULL_SCALE_A


def design_trim():
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    return trim.BinaryTrim(sizes["trim"]["bits"], sizes["trim"]["base_units"])


def readings(scale, offset_a=0.0):
    """Measured currents of a gain error and an offset on both points that together ask for `scale`."""
    total = sum(IDEAL_A)
    gain = (total / scale - 2 * offset_a) / total
    return tuple(gain * ideal + offset_a for ideal in IDEAL_A)


def exact_table(design):
    """The step table in rationals: m(c) / m(middle) is (base_units + c) / (base_units + middle)."""
    middle = design.base_units + calibrate.MIDDLE_CODE
    return [Fraction(design.base_units + code, middle) for code in range(design.codes)]


def exact_error(measured, scale):
    ideals = [Fraction(ideal) for ideal in IDEAL_A]
    errors = [abs(Fraction(current) * scale - ideal) for current, ideal in zip(measured, ideals)]
    return max(errors) / Fraction(calibrate.FULL_SCALE_A)


def tie_readings(design, code, offset_a):
    """Readings in rationals whose errors at code and code + 1 are equal.

    With no offset both points ask for the scale half-way between the two codes. With an offset
    the point that asks for the larger scale sets the error at code, the other at code + 1.
    """
    table = exact_table(design)
    ideals = [Fraction(ideal) for ideal in IDEAL_A]
    offset = Fraction(offset_a)
    if offset == 0:
        scale = (table[code] + table[code + 1]) / 2
        return tuple(ideal / scale for ideal in ideals)

    falling, rising = (1, 0) if offset > 0 else (0, 1)
    gain = ((sum(ideals) - offset * (table[code] + table[code + 1]))
            / (ideals[falling] * table[code] + ideals[rising] * table[code + 1]))
    return tuple(gain * ideal + offset for ideal in ideals)


def points(measured, reverse=False):
    if reverse:
        return CalibrationPoints(tuple(reversed(measured)), tuple(reversed(IDEAL_A)))
    return CalibrationPoints(measured, IDEAL_A)


class CalibrateTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.trim = design_trim()
        cls.table = calibrate.scales(cls.trim, calibrate.MIDDLE_CODE)
        cls.step = cls.table[1] - cls.table[0]
        last = len(cls.table) - 1
        tie = (cls.table[6] + cls.table[7]) / 2
        cls.ties = {(code, name): tie_readings(cls.trim, code, offset) for code in range(last)
                    for name, offset in TIE_OFFSETS_A.items()}

        # CASES
        # With the same offset on both points, the error rises past s* with the 5 uA point's reading,
        # about 5.2 uA a unit of scale, and below s* with the 25 uA point's, about 24.2 uA. Code 10,
        # 0.6 steps above s*, then beats code 9, 0.4 steps below.
        cls.in_range = {
            "code_zero": (readings(cls.table[0] + JUST_PAST * cls.step), 0),
            "code_last": (readings(cls.table[last] - JUST_PAST * cls.step), last),
            "code_middle": (readings(cls.table[5] + 0.3 * cls.step), 5),
            "past_tie": (readings(tie + 1e-6 * cls.step), 7),
            "offset": (readings(cls.table[9] + 0.4 * cls.step, OFFSET_A), 10),
            "smallest": ((SMALLEST_A, sum(IDEAL_A) - SMALLEST_A), 8),
        }
        cls.in_range.update({f"tie_{code}_{name}": (tuple(float(current) for current in measured), code)
                             for (code, name), measured in cls.ties.items()})
        cls.out_of_range = {
            "below": readings(cls.table[0] - JUST_PAST * cls.step),
            "above": readings(cls.table[last] + JUST_PAST * cls.step),
        }

        # Readings of the first point that the control script must refuse; the first is never set.
        cls.garbled = {
            "never_set": None,
            "placeholder": "0",
            "negative": "-5e-06",
            "below_smallest": repr(SMALLEST_A * 0.99),
            "two_values": "vector(2) + 5e-06",
        }

        # CONTROL SCRIPT
        # One deck holds every case, each under its own prefix, in both orders of the points.
        # The middle case in the first order uses the bench's own names.
        lines = ["* calibration control script", "R1 top 0 1k", "V1 top 0 1", ".control", "op"]
        measured_cases = {name: measured for name, (measured, _) in cls.in_range.items()}
        measured_cases.update(cls.out_of_range)
        cls.prefixes = {}
        for name, measured in measured_cases.items():
            for reverse in (False, True):
                prefix = name + ("_reversed" if reverse else "")
                if name == "code_middle" and not reverse:
                    prefix = "calibration"
                case = points(measured, reverse)
                lines += [f"let {prefix}_first = {case.measured_a[0]!r}",
                          f"let {prefix}_second = {case.measured_a[1]!r}"]
                lines += calibrate.control_lines(cls.trim, ideal_a=case.ideal_a, prefix=prefix)
                lines.append(f"print {prefix}_code")
                cls.prefixes[name, reverse] = prefix

        for prefix, value in cls.garbled.items():
            if value is not None:
                lines.append(f"let {prefix}_first = {value}")
            lines.append(f"let {prefix}_second = {IDEAL_A[1]!r}")
            lines += calibrate.control_lines(cls.trim, prefix=prefix)
            lines.append(f"print {prefix}_code")

        lines += [".endc", ".end", ""]
        cls.figures = ngspice.run("\n".join(lines), RUNS / "cases", "cases")

    # CASES ARE WHAT THEY SAY

    def test_ties_are_exact_in_rationals(self):
        table = exact_table(self.trim)
        apart = 0
        for (code, name), measured in self.ties.items():
            with self.subTest(code=code, offset=name):
                errors = [exact_error(measured, scale) for scale in table]
                self.assertEqual(errors[code], errors[code + 1])
                self.assertEqual(errors[code], min(errors))

                doubles = calibrate.checked(points(self.in_range[f"tie_{code}_{name}"][0]))
                lower = calibrate.predicted_error(*doubles, self.table[code])
                upper = calibrate.predicted_error(*doubles, self.table[code + 1])
                self.assertLessEqual(abs(upper - lower), calibrate.TIE_TOLERANCE)
                apart += upper < lower

        # Rounding to doubles tips some ties towards the upper code, which is why the tolerance is there.
        self.assertGreater(apart, 0)

    def test_past_tie_is_not_a_tie(self):
        doubles = calibrate.checked(points(self.in_range["past_tie"][0]))
        lower = calibrate.predicted_error(*doubles, self.table[6])
        upper = calibrate.predicted_error(*doubles, self.table[7])
        self.assertLess(upper, lower - 1000 * calibrate.TIE_TOLERANCE)

    def test_offset_case_nearest_code_is_not_the_least_error(self):
        case = points(self.in_range["offset"][0])
        scale = calibrate.choose_code(case, self.trim).scale
        nearest = min(range(len(self.table)), key=lambda code: abs(self.table[code] - scale))
        self.assertEqual(nearest, 9)
        self.assertEqual(calibrate.exhaustive_code(case, self.trim), 10)

    # PYTHON ROUTINE AGAINST THE EXHAUSTIVE SEARCH

    def test_cases_in_both_orders(self):
        for name, (measured, expected) in self.in_range.items():
            for reverse in (False, True):
                with self.subTest(case=name, reverse=reverse):
                    case = points(measured, reverse)
                    chosen = calibrate.choose_code(case, self.trim)
                    self.assertEqual(chosen.code, expected)
                    self.assertEqual(chosen.code, calibrate.exhaustive_code(case, self.trim))

    def test_sweep_over_the_range(self):
        count = 50 * (len(self.table) - 1)
        for index in range(count):
            scale = self.table[0] + (self.table[-1] - self.table[0]) * (index + 0.5) / count
            for offset in (-OFFSET_A, 0.0, OFFSET_A):
                for reverse in (False, True):
                    case = points(readings(scale, offset), reverse)
                    self.assertEqual(calibrate.choose_code(case, self.trim).code,
                                     calibrate.exhaustive_code(case, self.trim),
                                     f"scale {scale:.6f}, offset {offset:g} A, reversed {reverse}")

    def test_need_beyond_either_end_is_not_clipped(self):
        for name, end in (("below", 0), ("above", len(self.table) - 1)):
            for reverse in (False, True):
                with self.subTest(case=name, reverse=reverse):
                    case = points(self.out_of_range[name], reverse)
                    with self.assertRaisesRegex(calibrate.CalibrationOutOfRange,
                                                r"need a scale of [0-9.]+, outside the trim's 0\.882353 \(code 0\) "
                                                r"to 1\.102941 \(code 15\)") as raised:
                        calibrate.choose_code(case, self.trim)
                    needed = calibrate.fitted_scale(case.measured_a, case.ideal_a)
                    self.assertAlmostEqual(raised.exception.scale, needed)
                    self.assertEqual(calibrate.exhaustive_code(case, self.trim), end)

    def test_predicted_error_at_the_chosen_code(self):
        # Both points read their ideal over 0.98, so the error at a code is its scale over 0.98, less one.
        chosen = calibrate.choose_code(points(readings(0.98)), self.trim)
        self.assertEqual(chosen.code, 7)
        self.assertAlmostEqual(chosen.scale, 0.98)
        self.assertAlmostEqual(chosen.error_pct, 100 * abs(self.table[7] / 0.98 - 1))

    # CONTROL SCRIPT AGAINST THE PYTHON ROUTINE

    def test_control_script_in_range(self):
        for name, (measured, _) in self.in_range.items():
            for reverse in (False, True):
                with self.subTest(case=name, reverse=reverse):
                    prefix = self.prefixes[name, reverse]
                    chosen = calibrate.choose_code(points(measured, reverse), self.trim)
                    self.assertEqual(self.figures.get(f"{prefix}_code"), chosen.code)
                    self.assertAlmostEqual(self.figures[f"{prefix}_scale"], chosen.scale, delta=1e-6)
                    self.assertAlmostEqual(self.figures[f"{prefix}_predicted_error_pct"], chosen.error_pct,
                                           delta=1e-6 * max(chosen.error_pct, 1.0))

    def test_control_script_beyond_either_end(self):
        for name in self.out_of_range:
            for reverse in (False, True):
                with self.subTest(case=name, reverse=reverse):
                    prefix = self.prefixes[name, reverse]
                    case = points(self.out_of_range[name], reverse)
                    self.assertAlmostEqual(self.figures.get(f"{prefix}_out_of_range"),
                                           calibrate.fitted_scale(case.measured_a, case.ideal_a), delta=1e-6)
                    self.assertEqual(self.figures[f"{prefix}_code"], -1)
                    self.assertNotIn(f"{prefix}_scale", self.figures)
                    self.assertNotIn(f"{prefix}_predicted_error_pct", self.figures)

    def test_control_script_garbled_readings(self):
        log = (RUNS / "cases" / "cases.log").read_text()
        for prefix in self.garbled:
            with self.subTest(case=prefix):
                self.assertEqual(self.figures.get(f"{prefix}_error"), 1)
                self.assertEqual(self.figures[f"{prefix}_code"], -1)
                self.assertNotIn(f"{prefix}_scale", self.figures)
                self.assertIn(f"{prefix}: the reading {prefix}_first of the test point of ideal 5e-06 A is missing",
                              log)
                self.assertNotIn(f"the reading {prefix}_second", log)

    # BAD INPUTS

    def test_garbled_readings(self):
        for measured in ((math.nan, 25e-6), (5e-6, math.inf), (0.0, 25e-6), (5e-6, -25e-6), ("5e-6", 25e-6),
                         (None, 25e-6), (True, 25e-6), (SMALLEST_A * 0.99, 25e-6)):
            with self.subTest(measured=measured):
                with self.assertRaisesRegex(FrastError, "measured current of test point"):
                    calibrate.choose_code(CalibrationPoints(measured, IDEAL_A), self.trim)
                with self.assertRaisesRegex(FrastError, "measured current of test point"):
                    calibrate.exhaustive_code(CalibrationPoints(measured, IDEAL_A), self.trim)

    def test_wrong_number_of_points(self):
        for measured, ideal in (((5e-6,), (5e-6,)), ((5e-6,), IDEAL_A), ((5e-6, 15e-6, 25e-6), IDEAL_A),
                                (5e-6, IDEAL_A), (IDEAL_A, (5e-6, 15e-6, 25e-6))):
            with self.subTest(measured=measured, ideal=ideal):
                with self.assertRaisesRegex(FrastError, "exactly two"):
                    calibrate.choose_code(CalibrationPoints(measured, ideal), self.trim)

    def test_equal_ideals(self):
        with self.assertRaisesRegex(FrastError, "same ideal current"):
            calibrate.choose_code(CalibrationPoints((5e-6, 5.1e-6), (5e-6, 5e-6)), self.trim)
        with self.assertRaisesRegex(FrastError, "same ideal current"):
            calibrate.control_lines(self.trim, ideal_a=(25e-6, 25e-6))

    def test_bad_full_scale_middle_code_and_prefix(self):
        with self.assertRaisesRegex(FrastError, "full scale"):
            calibrate.choose_code(CalibrationPoints(IDEAL_A, IDEAL_A, 0.0), self.trim)
        for middle in (16, -1, 7.5):
            with self.assertRaisesRegex(FrastError, "middle code"):
                calibrate.choose_code(CalibrationPoints(IDEAL_A, IDEAL_A), self.trim, middle)
        for prefix in ("1st", "calibration code", ""):
            with self.assertRaisesRegex(FrastError, "not an ngspice vector name"):
                calibrate.control_lines(self.trim, prefix=prefix)


if __name__ == "__main__":
    unittest.main()
