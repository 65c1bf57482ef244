import math
from dataclasses import dataclass, replace

import numpy

from frast import FrastError, calibrate, translinear
from frast.defuzz import budget

# The deviates of one draw come in these groups, in this order, each a row of standard normal values.
GROUPS = ("loop", "c1", "copy", "output_threshold", "output_gain", "reference_cells", "base_cells", "bit_cells",
          "scaler_units")


@dataclass(frozen=True)
class Spreads:
    """One-sigma spreads that a draw takes, relative unless named in V.

    loop maps each loop position to the spread of its summed emitter area. copy is the pair of the
    sum diode and the copy into Y, output_threshold_v and output_gain the output mirror's pair, split
    into its threshold, which acts through gm/ID, and the rest, which is a gain. cell and half_cell
    are one trim cell of the DAC, the half cell being the one of twice the length in the reference.
    scaler_unit is one unit of the scalers at 5 uA, and None for a bench without scalers.
    """
    loop: dict
    c1: float
    copy: float
    output_threshold_v: float
    output_gain: float
    cell: float
    half_cell: float
    scaler_unit: float = None

    def check(self, needs_scalers):
        if not isinstance(self.loop, dict):
            raise FrastError(f"the loop spreads must be a table of positions, not {self.loop!r}")
        translinear.check_positions(self.loop, "loop spreads")
        values = dict(self.loop)
        values.update(c1=self.c1, copy=self.copy, output_threshold_v=self.output_threshold_v,
                      output_gain=self.output_gain, cell=self.cell, half_cell=self.half_cell)
        if needs_scalers:
            values["scaler_unit"] = self.scaler_unit
        elif self.scaler_unit is not None:
            raise FrastError("a bench without scalers takes no scaler spread")
        for name, value in values.items():
            check_spread(name, value)


def check_spread(name, value):
    good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not (good and value >= 0):
        raise FrastError(f"the spread {name} must be a finite number of at least 0, not {value!r}")


@dataclass(frozen=True)
class Bench:
    """The points of one error row as the draws see them, in A.

    currents holds the nominal (Ix, Iw) of every point, heights the h_k of every point for a bench
    with scalers (None without), shape the schematic loop's output over its ideal at each point,
    gm_over_id the output mirror's gm/ID at each point's ideal output, and calibration the indices
    of the two test points.
    """
    row: str
    limit_pct: float
    wiring_pct: float
    currents: tuple
    heights: tuple
    shape: tuple
    gm_over_id: tuple
    calibration: tuple

    @property
    def ideal_a(self):
        return numpy.array([budget.C1_A * ix / iw for ix, iw in self.currents])


@dataclass(frozen=True)
class DrawErrors:
    """The worst error over a bench's points of each draw, in % of full scale, and whether the draw's
    calibration needed a scale beyond the trim's range."""
    errors_pct: numpy.ndarray
    beyond_range: numpy.ndarray


@dataclass(frozen=True)
class Figures:
    """A row over sets of draws: the worst of the first set, the median worst, the share of sets over its
    limit and over its limit less the wiring share, which the draws do not hold, and the count of draws
    whose calibration needed a scale beyond the trim's range."""
    row: str
    limit_pct: float
    wiring_pct: float
    sets: int
    set_size: int
    first_worst_pct: float
    median_worst_pct: float
    share_over: float
    share_over_with_wiring: float
    beyond_range: int = 0


@dataclass(frozen=True)
class LeverRow:
    """The defuzzifier's error row and the scalers' ratio row at one gate area of the scaler unit."""
    gate_area_um2: float
    unit_sigma: float
    error: Figures
    ratio: Figures


# BENCHES

def bench_shape(points, outputs, currents):
    """The loop's output over its ideal at each of currents, from the loop outputs at points with Iy = 5 uA."""
    points, outputs = list(points), list(outputs)
    if len(points) != len(outputs):
        raise FrastError(f"{len(outputs)} loop outputs given for {len(points)} points")
    if not all(isinstance(output, (int, float)) and math.isfinite(output) and output > 0 for output in outputs):
        raise FrastError("a loop output is not a positive finite current")
    found = {}
    for (ix, iw), output in zip(points, outputs):
        found[(round(ix * 1e9), round(iw * 1e9))] = output / (ix * translinear.IY_A / iw)
    try:
        return tuple(found[(round(ix * 1e9), round(iw * 1e9))] for ix, iw in currents)
    except KeyError as error:
        raise FrastError(f"the loop outputs hold no point Ix = {error.args[0][0] / 1e3:g} uA, "
                         f"Iw = {error.args[0][1] / 1e3:g} uA") from None


def output_slopes(currents, gm_over_id):
    """The output mirror's gm/ID at each point's ideal output, from its points over current."""
    known = sorted(gm_over_id)
    if not known:
        raise FrastError("the output mirror has no gm/ID points")
    found = []
    for ix, iw in currents:
        ideal = budget.ideal_output(ix, iw)
        if not known[0] * (1 - 1e-9) <= ideal <= known[-1] * (1 + 1e-9):
            raise FrastError(f"an output of {ideal * 1e6:.3g} uA lies outside the mirror's gm/ID points")
        found.append(float(numpy.interp(ideal, known, [gm_over_id[current] for current in known])))
    return tuple(found)


def check_calibration(currents, calibration):
    ideals = tuple(budget.ideal_output(*currents[index]) for index in calibration)
    if not all(math.isclose(ideal, wanted, rel_tol=1e-9) for ideal, wanted in zip(ideals, calibrate.IDEAL_A)):
        raise FrastError(f"the test points give {ideals[0] * 1e6:g} and {ideals[1] * 1e6:g} uA, not the "
                         "calibration's ideals")


def md_bench(limits_row, wiring_pct, point_set, loop_points, loop_outputs, gm_over_id):
    """md_dc: the points of the point set, with the loop's shape from outputs at loop_points."""
    currents = tuple(point_set.points)
    calibration = tuple(translinear.find_point(currents, point) for point in point_set.calibration)
    check_calibration(currents, calibration)
    return Bench(limits_row["name"], limits_row["max"], wiring_pct, currents, None,
                 bench_shape(loop_points, loop_outputs, currents), output_slopes(currents, gm_over_id), calibration)


def defuzz_bench(limits_row, wiring_pct, loop_points, loop_outputs, gm_over_id):
    """defuzz_dc: the 242 codes, each at the loop's shape of its nominal (Ix, Iw)."""
    heights = tuple(budget.codes())
    currents = tuple(budget.loop_currents(code) for code in heights)
    calibration = tuple(heights.index(code) for code in budget.DEFUZZ_CALIBRATION)
    check_calibration(currents, calibration)
    return Bench(limits_row["name"], limits_row["max"], wiring_pct, currents, heights,
                 bench_shape(loop_points, loop_outputs, currents), output_slopes(currents, gm_over_id), calibration)


# DEVIATES

def cell_counts(design_trim):
    """Whole cells of the DAC's reference (which also holds one half cell), base cells and bit cells."""
    return design_trim.base_units + 2 ** (design_trim.bits - 1) - 1, design_trim.base_units, design_trim.codes - 1


def group_widths(bench, design_trim):
    whole, base, bits = cell_counts(design_trim)
    widths = {"loop": len(translinear.POSITIONS), "c1": 1, "copy": 1, "output_threshold": 1, "output_gain": 1,
              "reference_cells": whole + 1, "base_cells": base, "bit_cells": bits}
    if bench.heights is not None:
        widths["scaler_units"] = len(budget.scaler_unit_names())
    return widths


def draw_deviates(widths, draws, seed):
    """Standard normal deviates of every group for draws draws, group by group in the order of GROUPS."""
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise FrastError(f"the number of draws must be a whole number of at least 1, not {draws!r}")
    generator = numpy.random.default_rng(seed)
    return {name: generator.standard_normal((draws, widths[name])) for name in GROUPS if name in widths}


def checked_deviates(deviates, widths):
    """The deviates as arrays of (draws, width), each group present, finite and of one count of draws."""
    if not isinstance(deviates, dict):
        raise FrastError("the deviates must be a table of groups")
    unknown = sorted(set(deviates) - set(widths))
    missing = [name for name in widths if name not in deviates]
    if unknown or missing:
        raise FrastError(f"the deviates must hold exactly the groups {', '.join(widths)}; "
                         f"missing {missing}, unknown {unknown}")
    found, draws = {}, None
    for name, width in widths.items():
        try:
            values = numpy.asarray(deviates[name], dtype=float)
        except (TypeError, ValueError):
            raise FrastError(f"the deviates of {name} are not numbers") from None
        if values.ndim != 2 or values.shape[1] != width:
            raise FrastError(f"the deviates of {name} must be rows of {width} values, not of shape {values.shape}")
        if values.shape[0] < 1:
            raise FrastError("the deviates hold no draw")
        if draws is not None and values.shape[0] != draws:
            raise FrastError(f"the deviates of {name} hold {values.shape[0]} draws, the others {draws}")
        if not numpy.all(numpy.isfinite(values)):
            raise FrastError(f"a deviate of {name} is not a finite number")
        draws = values.shape[0]
        found[name] = values
    return found


# MODEL

def trim_levels(design_trim, spreads, deviates):
    """Iy of every code over the design value at the centre, in each draw: (draws, codes).

    The reference diode holds the whole cells and the half cell, whose sum sets the current of
    every cell. A code's level is its base and bit cells over that sum.
    """
    whole, base, _ = cell_counts(design_trim)
    reference = deviates["reference_cells"]
    held = (1 + spreads.cell * reference[:, :whole]).sum(axis=1) + 0.5 * (1 + spreads.half_cell * reference[:, whole])
    cells = 1 + spreads.cell * deviates["bit_cells"]
    bits = numpy.stack([cells[:, 2 ** bit - 1:2 ** (bit + 1) - 1].sum(axis=1) for bit in range(design_trim.bits)],
                       axis=1)
    switched = numpy.array([[(code >> bit) & 1 for bit in range(design_trim.bits)]
                            for code in range(design_trim.codes)], dtype=float)
    levels = (1 + spreads.cell * deviates["base_cells"]).sum(axis=1)[:, None] + bits @ switched.T
    return levels / held[:, None]


def loop_gain(spreads, deviates):
    """(A_QW A_QO) / (A_QX A_QY) of each draw."""
    area = {position: 1 + spreads.loop[position] * deviates["loop"][:, index]
            for index, position in enumerate(translinear.POSITIONS)}
    return area["qw"] * area["qo"] / (area["qx"] * area["qy"])


def scaler_outputs(unit_sigma, deviates):
    """NUM and DEN gains of each scaler in each draw, (draws, scalers) each: k and 1 when nothing is drawn."""
    names = budget.scaler_unit_names()
    units = 1 + unit_sigma * deviates["scaler_units"]
    num, den = [], []
    for ratio in budget.RATIOS:
        held = units[:, names.index((ratio, "in"))]
        num.append(sum(units[:, names.index((ratio, f"num{index}"))] for index in range(1, ratio + 1)) / held)
        den.append(units[:, names.index((ratio, "den"))] / held)
    return numpy.stack(num, axis=1), numpy.stack(den, axis=1)


def loop_currents(bench, spreads, deviates, draws):
    """Ix and Iw of every point in each draw, (draws, points) each."""
    if bench.heights is None:
        currents = numpy.array(bench.currents)
        return numpy.tile(currents[:, 0], (draws, 1)), numpy.tile(currents[:, 1], (draws, 1))
    num, den = scaler_outputs(spreads.scaler_unit, deviates)
    heights = numpy.array(bench.heights)
    return num @ heights.T, den @ heights.T


def chosen_code(measured_a, design_trim, middle_code):
    """The code that the calibration sets, as frast.calibrate picks it, and whether the need lies beyond the
    range, where the bench sets the end code on the side of the need."""
    points = calibrate.CalibrationPoints(tuple(float(value) for value in measured_a), calibrate.IDEAL_A)
    try:
        return calibrate.choose_code(points, design_trim, middle_code).code, False
    except calibrate.CalibrationOutOfRange as error:
        return (design_trim.codes - 1 if error.scale > 1 else 0), True


def errors_pct(bench, spreads, design_trim, deviates, middle_code=calibrate.MIDDLE_CODE):
    """The worst error over the bench's points after calibration, in % of full scale, of each draw."""
    spreads.check(bench.heights is not None)
    if isinstance(middle_code, bool) or not isinstance(middle_code, int) or not 0 <= middle_code < design_trim.codes:
        raise FrastError(f"the middle code {middle_code!r} is not a code of the {design_trim.bits}-bit trim")
    deviates = checked_deviates(deviates, group_widths(bench, design_trim))
    draws = deviates["loop"].shape[0]
    levels = trim_levels(design_trim, spreads, deviates)

    # OUTPUT AT THE MIDDLE CODE
    ix, iw = loop_currents(bench, spreads, deviates, draws)
    iy = budget.C1_A * (1 + spreads.c1 * deviates["c1"][:, 0]) * (1 + spreads.copy * deviates["copy"][:, 0])
    mirror = (1 + spreads.output_gain * deviates["output_gain"]
              + spreads.output_threshold_v * deviates["output_threshold"] * numpy.array(bench.gm_over_id))
    middle = (ix * iy[:, None] / iw * numpy.array(bench.shape) * loop_gain(spreads, deviates)[:, None] * mirror
              * levels[:, middle_code][:, None])

    # CALIBRATION
    chosen = [chosen_code(row, design_trim, middle_code) for row in middle[:, list(bench.calibration)]]
    codes = numpy.array([code for code, _ in chosen])

    # OUTPUT AT THE CHOSEN CODE
    scale = levels[numpy.arange(draws), codes] / levels[:, middle_code]
    errors = numpy.abs(middle * scale[:, None] - bench.ideal_a).max(axis=1) / budget.FULL_SCALE_A * 100
    return DrawErrors(errors, numpy.array([beyond for _, beyond in chosen]))


def scaler_ratio_errors_pct(unit_sigma, deviates):
    """The worst |I(out) / (k h_k) - 1| in % over each scaler's NUM output and DEN copy, of each draw."""
    check_spread("scaler_unit", unit_sigma)
    if not isinstance(deviates, dict) or "scaler_units" not in deviates:
        raise FrastError("the deviates hold no scaler units")
    units = checked_deviates({"scaler_units": deviates["scaler_units"]},
                             {"scaler_units": len(budget.scaler_unit_names())})
    num, den = scaler_outputs(unit_sigma, units)
    ratios = numpy.concatenate([num / numpy.array(budget.RATIOS, dtype=float) - 1, den - 1], axis=1)
    return numpy.abs(ratios).max(axis=1) * 100


# SETS OF DRAWS

def worst_of_sets(errors, set_size):
    """The worst error of each set of set_size draws, the draws taken in order."""
    if isinstance(set_size, bool) or not isinstance(set_size, int) or set_size < 1:
        raise FrastError(f"the set size must be a whole number of at least 1, not {set_size!r}")
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise FrastError("no draws were given to take the worst of")
    if errors.size % set_size:
        raise FrastError(f"{errors.size} draws do not make whole sets of {set_size}")
    if not numpy.all(numpy.isfinite(errors)):
        raise FrastError("an error of a draw is not a finite number")
    return errors.reshape(-1, set_size).max(axis=1)


def figures(errors, set_size, row, limit_pct, wiring_pct=0.0, beyond_range=0):
    """The figures of a row from the errors of its draws, taken in sets of set_size in order."""
    worsts = worst_of_sets(errors, set_size)
    return Figures(row, limit_pct, wiring_pct, int(worsts.size), set_size, float(worsts[0]),
                   float(numpy.median(worsts)), float(numpy.mean(worsts > limit_pct)),
                   float(numpy.mean(worsts + wiring_pct > limit_pct)), beyond_range)


def row_figures(found, set_size, bench):
    """The figures of a bench's row from its draws."""
    return figures(found.errors_pct, set_size, bench.row, bench.limit_pct, bench.wiring_pct,
                   int(found.beyond_range.sum()))


def bench_figures(bench, spreads, design_trim, sets, set_size, seed):
    """The figures of one error row over sets of draws of a fixed seed."""
    deviates = draw_deviates(group_widths(bench, design_trim), sets * set_size, seed)
    return row_figures(errors_pct(bench, spreads, design_trim, deviates), set_size, bench)


def scaler_lever(bench, spreads, design_trim, gate_area_um2, area_shares, ratio_limit_pct, sets, set_size, seed):
    """The defuzzifier's error row and the scalers' ratio row with the unit at shares of its gate area.

    Every area takes the same deviates, and the unit's spread grows as one over the root of the area.
    """
    spreads.check(True)
    if not area_shares or not all(isinstance(share, (int, float)) and 0 < share <= 1 for share in area_shares):
        raise FrastError(f"the shares of the unit's area must lie above 0 and at most 1, not {area_shares!r}")
    deviates = draw_deviates(group_widths(bench, design_trim), sets * set_size, seed)
    rows = []
    for share in area_shares:
        sigma = spreads.scaler_unit / math.sqrt(share)
        found = errors_pct(bench, replace(spreads, scaler_unit=sigma), design_trim, deviates)
        error = row_figures(found, set_size, bench)
        ratio = figures(scaler_ratio_errors_pct(sigma, deviates), set_size, "scaler_ratio_mc", ratio_limit_pct)
        rows.append(LeverRow(gate_area_um2 * share, sigma, error, ratio))
    return rows
