import bisect
import math
import re
from dataclasses import dataclass

from frast import FrastError

# TEST POINTS
# The defuzzifier reads h1 = 10 uA alone and h5 = 10 uA alone, the multiplier-divider Ix = 10 and
# 50 uA at Iw = 10 uA. Both give these ideal outputs, with the trim at its middle code.
IDEAL_A = (5e-6, 25e-6)
FULL_SCALE_A = 25e-6
MIDDLE_CODE = 8

# CRITERION
# Errors within TIE_TOLERANCE of full scale count as a tie. A tie built in rationals comes out
# a few ulp apart in doubles, and apart differently in Python and in ngspice, whose number
# parser misses the nearest double on about a third of the values we tried.
TIE_TOLERANCE = 1e-12

# A reading below this share of full scale is no measurement. Far below it the errors of
# neighbouring codes differ by less than the tie tolerance, and the search over two codes
# parts from the search over all of them (1 fA at the 5 uA point with 30 uA at the other).
SMALLEST_READING = 1e-6

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CalibrationOutOfRange(FrastError):
    """The two test points need a scale beyond the trim's range; the code is not clipped."""

    def __init__(self, scale, lowest, highest, message):
        super().__init__(message)
        self.scale = scale
        self.lowest = lowest
        self.highest = highest


@dataclass(frozen=True)
class CalibrationPoints:
    """Output currents at the test points with the trim at its middle code, and their ideals. Currents in A.

    measured_a and ideal_a hold one current per point, in the same order.
    """
    measured_a: tuple
    ideal_a: tuple
    full_scale_a: float = FULL_SCALE_A


@dataclass(frozen=True)
class Calibration:
    """The chosen code, the scale s* that the points ask for, and the error predicted at the code in % of full scale."""
    code: int
    scale: float
    error_pct: float


# INPUTS

def current(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FrastError(f"{what} must be a positive finite current in A, not {value!r}")
    return float(value)


def ideal_currents(ideal_a, full_scale_a):
    """The ideal currents and full scale, checked."""
    full_scale = current(full_scale_a, "the full scale")
    if isinstance(ideal_a, (str, bytes)) or not hasattr(ideal_a, "__len__") or len(ideal_a) != 2:
        raise FrastError(f"the calibration needs exactly two test points, not the ideals {ideal_a!r}")
    ideals = tuple(current(value, f"the ideal current of test point {index + 1}")
                   for index, value in enumerate(ideal_a))
    if ideals[0] == ideals[1]:
        raise FrastError(f"the two test points have the same ideal current, {ideals[0]:g} A, "
                         "so they cannot fit a gain")
    return ideals, full_scale


def checked(points):
    """Measured currents, ideal currents and full scale of the points, each checked."""
    ideals, full_scale = ideal_currents(points.ideal_a, points.full_scale_a)
    measured_a = points.measured_a
    if isinstance(measured_a, (str, bytes)) or not hasattr(measured_a, "__len__") or len(measured_a) != 2:
        raise FrastError(f"the calibration needs exactly two measured currents, not {measured_a!r}")
    measured = tuple(current(value, f"the measured current of test point {index + 1}")
                     for index, value in enumerate(measured_a))

    smallest = SMALLEST_READING * full_scale
    for index, value in enumerate(measured):
        if value < smallest:
            raise FrastError(f"the measured current of test point {index + 1}, {value:g} A, is below "
                             f"{smallest:g} A, a millionth of full scale, and is no measurement")
    return measured, ideals, full_scale


def scales(trim, middle_code):
    """The step table: m(c) / m(middle_code) of every code."""
    if trim.codes < 2:
        raise FrastError(f"a trim of {trim.codes} code has nothing to choose from")
    if isinstance(middle_code, bool) or not isinstance(middle_code, int) or not 0 <= middle_code < trim.codes:
        raise FrastError(f"the middle code {middle_code!r} is not a code of the {trim.bits}-bit trim")
    middle = trim.multiplier(middle_code)
    return [trim.multiplier(code) / middle for code in range(trim.codes)]


# CRITERION

def predicted_error(measured, ideals, full_scale, scale):
    """The larger error of the two points at a scale, as a share of full scale."""
    first = abs(measured[0] * scale - ideals[0])
    second = abs(measured[1] * scale - ideals[1])
    return max(first, second) / full_scale


def fitted_scale(measured, ideals):
    """The scale s* that minimises the larger error of the two points.

    Each error is |I_k s - ideal_k|, a V in s with its zero at ideal_k / I_k. The larger of the
    two is least where the rising error of one point meets the falling error of the other,
    I_1 s - ideal_1 = ideal_2 - I_2 s. Where both zeros coincide, that is the same point.
    """
    return (ideals[0] + ideals[1]) / (measured[0] + measured[1])


def choose_code(points, trim, middle_code=MIDDLE_CODE):
    """The code of least predicted error, from the two codes that bracket the fitted scale.

    The larger error is convex in the scale and the step table rises with the code, so the
    least error over all codes lies at one of the two codes on either side of s*. A need
    beyond either end raises CalibrationOutOfRange with s* and the range.
    """
    measured, ideals, full_scale = checked(points)
    table = scales(trim, middle_code)
    scale = fitted_scale(measured, ideals)

    # RANGE
    if scale < table[0] or scale > table[-1]:
        raise CalibrationOutOfRange(
            scale, table[0], table[-1],
            f"the test points need a scale of {scale:.6f}, outside the trim's {table[0]:.6f} (code 0) "
            f"to {table[-1]:.6f} (code {len(table) - 1}) about middle code {middle_code}")

    # BRACKETING CODES
    lower = min(bisect.bisect_right(table, scale) - 1, len(table) - 2)
    upper = lower + 1
    lower_error = predicted_error(measured, ideals, full_scale, table[lower])
    upper_error = predicted_error(measured, ideals, full_scale, table[upper])

    # LEAST ERROR, LOWER CODE ON A TIE
    if upper_error < lower_error - TIE_TOLERANCE:
        return Calibration(upper, scale, 100 * upper_error)
    return Calibration(lower, scale, 100 * lower_error)


def exhaustive_code(points, trim, middle_code=MIDDLE_CODE):
    """The code of least predicted error over every code, the lowest on a tie.

    This is the reference for choose_code. It does not know the range, so a need beyond
    either end comes out as the end code, which choose_code reports instead.
    """
    measured, ideals, full_scale = checked(points)
    errors = [predicted_error(measured, ideals, full_scale, scale) for scale in scales(trim, middle_code)]
    least = min(errors)
    return next(code for code, error in enumerate(errors) if error <= least + TIE_TOLERANCE)


# BENCH CONTROL SCRIPT

def control_lines(trim, middle_code=MIDDLE_CODE, ideal_a=IDEAL_A, full_scale_a=FULL_SCALE_A, prefix="calibration"):
    """The same routine as lines of an ngspice control script.

    The bench sets two scalar vectors before these lines, `{prefix}_first` and `{prefix}_second`,
    the output currents in A measured at the test points in the order of ideal_a with the trim at
    middle_code. The lines leave the code in `{prefix}_code` and print `{prefix}_code`,
    `{prefix}_scale` and `{prefix}_predicted_error_pct`.

    A need beyond either end prints `{prefix}_out_of_range` with the scale needed. A reading that
    is missing, not one positive finite number, or below a millionth of full scale prints
    `{prefix}_error = 1` with a line that says which. Either way `{prefix}_code` is -1. A vector that
    was never set is an error in a `let`, but ngspice's `if` takes it as false with a warning, so
    the readings are checked in an `if` before any `let` uses them.
    """
    if not isinstance(prefix, str) or not NAME.match(prefix):
        raise FrastError(f"the prefix {prefix!r} is not an ngspice vector name")
    ideals, full_scale = ideal_currents(ideal_a, full_scale_a)
    table = scales(trim, middle_code)
    last = len(table) - 1
    smallest = SMALLEST_READING * full_scale
    first, second, code, scale = f"{prefix}_first", f"{prefix}_second", f"{prefix}_code", f"{prefix}_scale"
    ready, lower, upper = f"{prefix}_ready", f"{prefix}_lower", f"{prefix}_upper"
    steps = f"{prefix}_table"

    lines = [f"let {code} = -1", f"let {ready} = 1"]

    # READINGS
    # x - x = 0 fails for inf and nan, and length() for a vector of several values.
    for name, ideal in ((first, ideals[0]), (second, ideals[1])):
        lines += [f"if length({name}) = 1 & {name} >= {smallest!r} & {name} - {name} = 0",
                  "else",
                  f"  echo \"{prefix}: the reading {name} of the test point of ideal {ideal:g} A is missing "
                  f"or is not one finite current of at least {smallest:g} A\"",
                  f"  let {ready} = 0",
                  "end"]
    lines += [f"if {ready} = 0",
              f"  let {prefix}_error = 1",
              f"  print {prefix}_error",
              "else"]

    # FITTED SCALE AND RANGE
    lines += [f"  let {scale} = ({ideals[0]!r} + {ideals[1]!r}) / ({first} + {second})",
              f"  compose {steps} values " + " ".join(repr(value) for value in table),
              f"  if {scale} < {steps}[0] | {scale} > {steps}[{last}]",
              f"    let {prefix}_out_of_range = {scale}",
              f"    print {prefix}_out_of_range",
              f"    echo \"{prefix}: the test points need a scale of $&{scale}, outside the trim's "
              f"{table[0]:.6f} at code 0 to {table[-1]:.6f} at code {last}\"",
              "  else"]

    # BRACKETING CODES
    lines += [f"    print {scale}",
              f"    let {lower} = 0",
              f"    while {lower} < {last - 1} & {steps}[{lower} + 1] <= {scale}",
              f"      let {lower} = {lower} + 1",
              "    end",
              f"    let {upper} = {lower} + 1"]
    for bound in (lower, upper):
        lines += [f"    let {bound}_first = abs({first} * {steps}[{bound}] - {ideals[0]!r})",
                  f"    let {bound}_second = abs({second} * {steps}[{bound}] - {ideals[1]!r})",
                  f"    let {bound}_error = {bound}_first / {full_scale!r}",
                  f"    if {bound}_second > {bound}_first",
                  f"      let {bound}_error = {bound}_second / {full_scale!r}",
                  "    end"]

    # LEAST ERROR, LOWER CODE ON A TIE
    lines += [f"    let {code} = {lower}",
              f"    let {prefix}_predicted_error_pct = 100 * {lower}_error",
              f"    if {upper}_error < {lower}_error - {TIE_TOLERANCE!r}",
              f"      let {code} = {upper}",
              f"      let {prefix}_predicted_error_pct = 100 * {upper}_error",
              "    end",
              f"    print {code}",
              f"    print {prefix}_predicted_error_pct",
              "  end",
              "end"]
    return lines
