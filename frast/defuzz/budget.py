import itertools
from dataclasses import dataclass

import numpy

from frast import FrastError, translinear

FULL_SCALE_A = 25e-6
C1_A = 5e-6
HEIGHTS_A = (0.0, 5e-6, 10e-6)
RATIOS = (1, 2, 3, 4, 5)

# Two-point calibration of the defuzzifier: h1 = 10 uA alone and h5 = 10 uA alone.
DEFUZZ_CALIBRATION = ((10e-6, 0, 0, 0, 0), (0, 0, 0, 0, 10e-6))


# CODES AND POINTS

def codes():
    """The 242 codes of the grid: every h_k in {0, 5, 10} uA, not all zero, in counting order."""
    return [code for code in itertools.product(HEIGHTS_A, repeat=len(RATIOS)) if any(code)]


def loop_currents(code):
    """(Ix, Iw) of one code: NUM = sum k*h_k, DEN = sum h_k."""
    return sum(ratio * height for ratio, height in zip(RATIOS, code)), sum(code)


def ideal_output(ix_a, iw_a):
    return C1_A * ix_a / iw_a


def md_dc_points():
    """md_dc at Iw = 10 uA, calibrated at Ix = 10 and 50 uA."""
    points = tuple((ix / 1e6, 10 / 1e6) for ix in (10, 20, 30, 40, 50))
    return translinear.PointSet("md_dc", points, (points[0], points[-1]))


def defuzz_dc_points():
    """The distinct (Ix, Iw) of the 242 codes, calibrated at the codes of h1 and h5 alone at 10 uA.

    The points run by rising Iw, and each row of one Iw runs the opposite way to the one before,
    so that each point of a sweep starts near the one before.
    """
    pairs = {tuple(round(value * 1e6) for value in loop_currents(code)) for code in codes()}
    rows = sorted({iw for _, iw in pairs})
    ordered = []
    for row, iw in enumerate(rows):
        line = sorted(ix for ix, other in pairs if other == iw)
        ordered += [(ix, iw) for ix in (line if row % 2 == 0 else reversed(line))]
    points = tuple((ix / 1e6, iw / 1e6) for ix, iw in ordered)
    calibration = tuple(tuple(round(value * 1e6) / 1e6 for value in loop_currents(code))
                        for code in DEFUZZ_CALIBRATION)
    return translinear.PointSet("defuzz_dc", points, calibration)


# SCALER SPREAD

def scaler_unit_names():
    """The units of the five scalers in a fixed order: input, NUM units, DEN unit, scaler by scaler."""
    names = []
    for ratio in RATIOS:
        names.append((ratio, "in"))
        names += [(ratio, f"num{index}") for index in range(1, ratio + 1)]
        names.append((ratio, "den"))
    return names


def code_sensitivity(code, names):
    """Relative output error of one code per relative error of each unit (first order)."""
    num, den = loop_currents(code)
    row = numpy.zeros(len(names))
    for index, (ratio, unit) in enumerate(names):
        height = code[ratio - 1]
        if unit == "in":
            row[index] = -ratio * height / num + height / den
        elif unit.startswith("num"):
            row[index] = height / num
        else:
            row[index] = -height / den
    return row


def scaler_spread(unit_sigma):
    """One-sigma output error of each code after the two-point calibration, in % of full scale.

    Every unit of every scaler draws its own relative error of sigma unit_sigma. The
    calibration takes out the gain that a least-squares fit through the two calibration
    codes sees, so what is left is the spread between the scalers. Returns (code, sigma)
    of every code.
    """
    names = scaler_unit_names()
    calibration = [code_sensitivity(code, names) for code in DEFUZZ_CALIBRATION]
    ideals = [ideal_output(*loop_currents(code)) for code in DEFUZZ_CALIBRATION]
    weights = [ideal * ideal / sum(value * value for value in ideals) for ideal in ideals]
    gain = sum(weight * row for weight, row in zip(weights, calibration))
    found = []
    for code in codes():
        ideal = ideal_output(*loop_currents(code))
        row = (code_sensitivity(code, names) - gain) * ideal / FULL_SCALE_A * 100
        found.append((code, unit_sigma * float(numpy.linalg.norm(row))))
    return found


def scaler_gain_sigma(unit_sigma):
    """One-sigma gain that the scalers put into the calibration, relative (a part of the trim need)."""
    names = scaler_unit_names()
    ideals = [ideal_output(*loop_currents(code)) for code in DEFUZZ_CALIBRATION]
    weights = [ideal * ideal / sum(value * value for value in ideals) for ideal in ideals]
    gain = sum(weight * code_sensitivity(code, names) for weight, code in zip(weights, DEFUZZ_CALIBRATION))
    return unit_sigma * float(numpy.linalg.norm(gain))


def worst(found):
    """The entry of largest figure; the first of equal ones."""
    if not found:
        raise FrastError("no figure to take the worst of")
    return max(found, key=lambda entry: entry[1])


# ERROR BUDGET

@dataclass(frozen=True)
class Line:
    """One line of a budget: a figure, what it is, and whether it was computed or allowed."""
    name: str
    value: float
    source: str


@dataclass(frozen=True)
class Budget:
    name: str
    limit: float
    unit: str
    lines: tuple

    @property
    def total(self):
        return sum(line.value for line in self.lines)

    @property
    def closes(self):
        return self.total <= self.limit

    @property
    def margin(self):
        return self.limit - self.total
