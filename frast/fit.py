import itertools
import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from frast import FrastError, matching, sizing

RUNS = Path("build/runs/fit")

# SAMPLE COUNTS
# A sample sigma of n draws has a relative standard error of 1/sqrt(2 (n - 1)), 2.2 % at 1,000. With these
# counts the fits of the committed table know every MOS and rppd coefficient to 4.2 % or better and each HBT
# exponent to 0.013 (one standard error), so four standard errors stay well inside a factor of 2.
# `make fit` took 37 s on 8 cores, most of it in the one run of 16,000 HBT instances.
MOS_PAIRS = 1000
HBT_SAMPLES = 1000
RESISTOR_PAIRS = 2000

# Narrow-long and wide-short sizes set the width and length terms apart from the area term.
MOS_SIZES_UM = ((1.0, 10.0), (10.0, 1.0), (1.0, 1.0), (3.0, 3.0), (10.0, 10.0), (2.0, 5.0))

# (Nx, instances in parallel), largest run first so that it starts first.
HBT_DEVICE = "npn13G2"
HBT_POINTS = ((1, 16), (1, 4), (1, 1), (2, 1), (4, 1), (10, 1))

RESISTOR_DEVICE = "rppd"
RESISTOR_SIZES_UM = ((0.5, 50.0), (0.5, 10.0), (0.5, 2.0), (1.0, 1.0), (2.0, 0.5), (5.0, 0.5), (10.0, 0.5),
                     (10.0, 50.0))

# Seed of the first run; each further run takes the next.
FIRST_SEED = 1

# OPERATING POINTS
PROCESS = "tt"
SUPPLY_V = 3.3
TEMPERATURE_C = 27.0

# gm/ID targets of the two MOS points in 1/V, and how far the nearest point of the sweep may lie.
GM_OVER_ID_LOW_CURRENT = 15.0
GM_OVER_ID_HIGH_CURRENT = 3.0
GM_OVER_ID_TOLERANCE = 0.2

# Current per square (W/L) of the MOS sweep in A, in eighths of a decade, each level also 2 % higher.
DENSITY_DECADES = (-9, -4)
LEVELS_PER_DECADE = 8
CURRENT_STEP = 0.02

HBT_CURRENT_A = 1e-6
RESISTOR_BIAS_V = 0.1

# Names on one .save line.
SAVE_LINE = 20


# RUNS

@dataclass(frozen=True)
class MosRun:
    """Pairs of diode-connected devices of one size, every device fed the same currents by one sweep."""
    device: str
    width_um: float
    length_um: float
    pairs: int
    seed: int

    @property
    def name(self):
        return f"{self.device}_w{self.width_um:g}_l{self.length_um:g}"

    def execute(self, folder):
        lines, control, vectors = mos_deck(self)
        return mos_row(self, sizing.run_table(lines, control, vectors, folder, "pairs"))


@dataclass(frozen=True)
class HbtRun:
    """Groups of HBT instances in parallel at one Vbe, each group's collector current read on its own."""
    device: str
    nx: int
    instances: int
    samples: int
    seed: int

    @property
    def name(self):
        return f"{self.device}_nx{self.nx}_n{self.instances}"

    def execute(self, folder):
        lines, control, vectors = hbt_deck(self)
        return hbt_row(self, sizing.run_table(lines, control, vectors, folder, "groups"))


@dataclass(frozen=True)
class ResistorRun:
    """Pairs of straight resistors of one size at one voltage."""
    device: str
    width_um: float
    length_um: float
    pairs: int
    seed: int

    @property
    def name(self):
        return f"{self.device}_w{self.width_um:g}_l{self.length_um:g}"

    def execute(self, folder):
        lines, control, vectors = resistor_deck(self)
        return resistor_row(self, sizing.run_table(lines, control, vectors, folder, "pairs"))


@dataclass(frozen=True)
class ResistorNominalRun:
    """Typical resistors of each size and of twice its length, for the body's share of the resistance.

    These run without the mismatch section, because there mm_ok=0 leaves each nsmm at gauss(1, 1, 0) = 1,
    one sigma off the typical resistor.
    """
    device: str
    sizes_um: tuple

    @property
    def name(self):
        return f"{self.device}_nominal"

    def execute(self, folder):
        lines, control, vectors = nominal_deck(self)
        return body_shares(self, sizing.run_table(lines, control, vectors, folder, "nominal"))


def plan(mos_pairs=MOS_PAIRS, hbt_samples=HBT_SAMPLES, resistor_pairs=RESISTOR_PAIRS, first_seed=FIRST_SEED):
    """Every run of the fit, each with its own seed."""
    seeds = itertools.count(first_seed)
    runs = [HbtRun(HBT_DEVICE, nx, instances, hbt_samples, next(seeds)) for nx, instances in HBT_POINTS]
    runs += [MosRun(device, width, length, mos_pairs, next(seeds))
             for device in matching.FITTED_MOS for width, length in MOS_SIZES_UM]
    runs += [ResistorRun(RESISTOR_DEVICE, width, length, resistor_pairs, next(seeds))
             for width, length in RESISTOR_SIZES_UM]
    return runs + [ResistorNominalRun(RESISTOR_DEVICE, RESISTOR_SIZES_UM)]


def progress(text):
    print(text, flush=True)


def execute(runs, root=RUNS, jobs=None, report=progress):
    """Run each in its own folder under root, jobs at a time, and return the results by run name."""
    jobs = jobs or os.cpu_count() or 1
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise FrastError("two runs of the fit share a name, so they would share a folder")
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run.execute, Path(root) / run.name): run for run in runs}
        try:
            for future in as_completed(futures):
                results[futures[future].name] = future.result()
                report(f"frast fit: {len(results)} of {len(runs)} runs done")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


# DECKS

def save_lines(vectors):
    # Without .save, wrdata looks each name up among every internal node, which grows with the square of the deck.
    return [".save " + " ".join(vectors[first:first + SAVE_LINE]) for first in range(0, len(vectors), SAVE_LINE)]


def density_levels():
    low, high = DENSITY_DECADES
    return [10.0 ** (low + step / LEVELS_PER_DECADE) for step in range((high - low) * LEVELS_PER_DECADE + 1)]


def is_pmos(device):
    return device.endswith("pmos")


def mos_deck(run):
    squares = run.width_um / run.length_um
    drive_ua = []
    for density in density_levels():
        drive_ua += [density * squares * 1e6, density * squares * (1 + CURRENT_STEP) * 1e6]
    lines = sizing.deck_head(f"{run.device} pairs of {run.width_um:g} x {run.length_um:g} um", PROCESS, SUPPLY_V,
                             TEMPERATURE_C, mismatch=True, seed=run.seed)

    # One drive node in uA feeds every device through its own VCCS, so the sweep is written once.
    lines += ["Vstep step 0 0", f"Bdrive drive 0 V = {sizing.pwl(drive_ua)}"]

    # mm_ok=0 turns the draws of one instance off, which leaves the typical device.
    nodes = ["nominal"] + [f"{side}{pair}" for pair in range(run.pairs) for side in "ab"]
    for node in nodes:
        nominal = " mm_ok=0" if node == "nominal" else ""
        size = f"w={run.width_um:g}u l={run.length_um:g}u{nominal}"
        if is_pmos(run.device):
            lines += [f"X{node} {node} {node} vdd vdd {run.device} {size}", f"G{node} {node} 0 drive 0 1e-6"]
        else:
            lines += [f"X{node} {node} {node} 0 0 {run.device} {size}", f"G{node} 0 {node} drive 0 1e-6"]
    vectors = [f"v({node})" for node in nodes]
    lines += save_lines(vectors)
    return lines, [f"dc Vstep 0 {len(drive_ua) - 1} 1"], vectors


def hbt_deck(run):
    lines = sizing.deck_head(f"{run.device} groups of {run.instances} at Nx = {run.nx}", PROCESS, SUPPLY_V,
                             TEMPERATURE_C, mismatch=True, seed=run.seed)

    # A typical Nx = 1 diode at HBT_CURRENT_A sets the Vbe of every group.
    lines += [f"Iref 0 reference {HBT_CURRENT_A:g}",
              f"Xreference reference reference 0 0 {run.device} Nx=1 mm_ok=0",
              "Ebase base 0 reference 0 1"]
    for group in range(run.samples):
        lines.append(f"Vc{group} base c{group} 0")
        lines += [f"Xq{group}_{instance} c{group} base 0 0 {run.device} Nx={run.nx}"
                  for instance in range(run.instances)]
    vectors = [f"i(vc{group})" for group in range(run.samples)]
    lines += save_lines(vectors)
    return lines, [f"dc Iref {HBT_CURRENT_A:g} {HBT_CURRENT_A:g} 1"], vectors


def resistor_lines(device, name, width_um, length_um):
    return [f"X{name} top {name} 0 {device} w={width_um:g}u l={length_um:g}u b=0", f"V{name} {name} 0 0"]


def resistor_deck(run):
    lines = sizing.deck_head(f"{run.device} pairs of {run.width_um:g} x {run.length_um:g} um", PROCESS, SUPPLY_V,
                             TEMPERATURE_C, mismatch=True, seed=run.seed)
    lines.append(f"Vbias top 0 {RESISTOR_BIAS_V:g}")
    names = [f"r{index}" for index in range(2 * run.pairs)]
    for name in names:
        lines += resistor_lines(run.device, name, run.width_um, run.length_um)
    vectors = [f"i(v{name})" for name in names]
    lines += save_lines(vectors)
    return lines, [f"dc Vbias {RESISTOR_BIAS_V:g} {RESISTOR_BIAS_V:g} 1"], vectors


def nominal_deck(run):
    lines = sizing.deck_head(f"typical {run.device}", PROCESS, SUPPLY_V, TEMPERATURE_C)
    lines.append(f"Vbias top 0 {RESISTOR_BIAS_V:g}")
    vectors = []
    for index, (width, length) in enumerate(run.sizes_um):
        for name, drawn in ((f"single{index}", length), (f"double{index}", 2 * length)):
            lines += resistor_lines(run.device, name, width, drawn)
            vectors.append(f"i(v{name})")
    lines += save_lines(vectors)
    return lines, [f"dc Vbias {RESISTOR_BIAS_V:g} {RESISTOR_BIAS_V:g} 1"], vectors


# READING THE RUNS

def column(run, columns, name, points):
    """One vector of a run's table as an array, refused unless it has every point and each is finite."""
    if name not in columns:
        raise FrastError(f"run {run.name}: ngspice wrote no {name}")
    values = numpy.array(columns[name], dtype=float)
    if len(values) != points:
        raise FrastError(f"run {run.name}: ngspice wrote {len(values)} points of {name}, not {points}")
    if not numpy.isfinite(values).all():
        raise FrastError(f"run {run.name}: ngspice wrote a value of {name} that is not a number")
    return values


def sample_sigma(values):
    return statistics.stdev(float(value) for value in values)


def nearest_level(gm_over_id, target):
    """The sweep level whose gm/ID lies nearest the target, on a log scale."""
    distances = [abs(math.log(value / target)) for value in gm_over_id]
    best = min(range(len(distances)), key=distances.__getitem__)
    if distances[best] > math.log(1 + GM_OVER_ID_TOLERANCE):
        raise FrastError(f"no point of the sweep comes within {GM_OVER_ID_TOLERANCE:.0%} of gm/ID = {target:g} /V "
                         f"(nearest {gm_over_id[best]:.3g} /V)")
    return best


def mos_row(run, columns):
    """The one-sigma threshold and current-factor spread of one device, from the pairs of one run.

    For each pair, dVgs = dVT - (dbeta/beta) / (gm/ID) at the low and the high current gives both.
    """
    points = 2 * len(density_levels())
    sign = -1.0 if is_pmos(run.device) else 1.0
    nominal = sign * column(run, columns, "v(nominal)", points)
    steps = nominal[1::2] - nominal[0::2]
    if not (steps > 0).all():
        raise FrastError(f"run {run.name}: the typical device's Vgs does not rise with its current")
    gm_over_id = math.log(1 + CURRENT_STEP) / steps
    low = nearest_level(gm_over_id, GM_OVER_ID_LOW_CURRENT)
    high = nearest_level(gm_over_id, GM_OVER_ID_HIGH_CURRENT)

    low_differences, high_differences = [], []
    for pair in range(run.pairs):
        first = column(run, columns, f"v(a{pair})", points)
        second = column(run, columns, f"v(b{pair})", points)
        low_differences.append(sign * (first[2 * low] - second[2 * low]))
        high_differences.append(sign * (first[2 * high] - second[2 * high]))
    low_differences, high_differences = numpy.array(low_differences), numpy.array(high_differences)
    beta = (low_differences - high_differences) / (1 / gm_over_id[high] - 1 / gm_over_id[low])
    threshold = low_differences + beta / gm_over_id[low]

    # A pair's difference spreads by sqrt(2) times one device.
    return {
        "width_um": run.width_um,
        "length_um": run.length_um,
        "pairs": run.pairs,
        "seed": run.seed,
        "gm_over_id_low": float(gm_over_id[low]),
        "gm_over_id_high": float(gm_over_id[high]),
        "threshold_sigma_v": sample_sigma(threshold) / math.sqrt(2),
        "beta_sigma": sample_sigma(beta) / math.sqrt(2),
    }


def hbt_row(run, columns):
    currents = numpy.array([column(run, columns, f"i(vc{group})", 1)[0] for group in range(run.samples)])
    if not (currents > 0).all():
        raise FrastError(f"run {run.name}: a group's collector current is not positive")
    return {
        "nx": run.nx,
        "instances": run.instances,
        "samples": run.samples,
        "seed": run.seed,
        "sigma": sample_sigma(currents) / float(numpy.mean(currents)),
    }


def resistances(run, columns, names):
    currents = numpy.array([column(run, columns, f"i(v{name})", 1)[0] for name in names])
    if not (currents > 0).all():
        raise FrastError(f"run {run.name}: a resistor's current is not positive")
    return RESISTOR_BIAS_V / currents


def resistor_row(run, columns):
    """The relative spread of one whole resistance, from the ratio of each pair; body_share is added later."""
    values = resistances(run, columns, [f"r{index}" for index in range(2 * run.pairs)])
    ratios = numpy.log(values[0::2] / values[1::2])
    return {
        "width_um": run.width_um,
        "length_um": run.length_um,
        "pairs": run.pairs,
        "seed": run.seed,
        "sigma": sample_sigma(ratios) / math.sqrt(2),
    }


def body_shares(run, columns):
    """(width, length) to the body's share of the typical resistance; the ends add the same at both lengths."""
    shares = {}
    for index, size in enumerate(run.sizes_um):
        single, double = resistances(run, columns, [f"single{index}", f"double{index}"])
        share = (double - single) / single
        if not 0 < share <= 1:
            raise FrastError(f"run {run.name}: the body of the {size[0]:g} x {size[1]:g} um resistor comes out "
                             f"as {share:.3g} of its resistance")
        shares[size] = float(share)
    return shares


# FIT ARITHMETIC

@dataclass(frozen=True)
class Estimate:
    """A fitted coefficient and its standard error."""
    value: float
    error: float

    @property
    def relative_error(self):
        return self.error / abs(self.value)


def nonnegative_fit(design, values, weights):
    """Weighted least squares with no negative coefficient: the best of the fits on each subset of columns."""
    scale = numpy.sqrt(weights)
    columns = design.shape[1]
    best = None
    for size in range(columns, 0, -1):
        for subset in itertools.combinations(range(columns), size):
            solution = numpy.linalg.lstsq(design[:, subset] * scale[:, None], values * scale, rcond=None)[0]
            if (solution < 0).any():
                continue
            coefficients = numpy.zeros(columns)
            coefficients[list(subset)] = solution
            residual = float(numpy.sum(((design @ coefficients - values) * scale) ** 2))
            if best is None or residual < best[0]:
                best = (residual, coefficients)
    return best[1]


def variance_fit(design, variances, counts, what):
    """Nonnegative coefficients of variances = design @ coefficients, and their standard errors.

    A sample variance of n draws has a standard error of sqrt(2 / (n - 1)) times the variance.
    The first pass weighs each point by its own variance, the second by the first pass's fit.
    """
    design = numpy.array(design, dtype=float)
    values = numpy.array(variances, dtype=float)
    freedom = numpy.array(counts, dtype=float) - 1
    if not (values > 0).all() or not (freedom > 0).all():
        raise FrastError(f"the {what} fit needs positive spreads from at least two samples each")
    if len(values) < design.shape[1] or numpy.linalg.matrix_rank(design) < design.shape[1]:
        raise FrastError(f"the sizes of the {what} fit cannot tell its {design.shape[1]} terms apart")
    expected = values
    for _ in range(2):
        weights = freedom / (2 * expected ** 2)
        coefficients = nonnegative_fit(design, values, weights)
        expected = design @ coefficients
    covariance = numpy.linalg.inv(design.T @ (design * weights[:, None]))
    return coefficients, numpy.sqrt(numpy.diag(covariance))


def sigma_estimates(names, coefficients, errors):
    """Square roots of fitted variance coefficients, with the standard error carried over."""
    found = {}
    for name, coefficient, error in zip(names, coefficients, errors):
        value = math.sqrt(coefficient)
        found[name] = Estimate(value, error / (2 * value) if value > 0 else math.sqrt(error))
    return found


def threshold_fit(rows):
    """A_VT in V um from the threshold spread of each size: sigma^2 = A_VT^2 / (W L)."""
    design = [[1 / (row["width_um"] * row["length_um"])] for row in rows]
    coefficients, errors = variance_fit(design, [row["threshold_sigma_v"] ** 2 for row in rows],
                                        [row["pairs"] for row in rows], "threshold")
    return sigma_estimates(["threshold_v_um"], coefficients, errors)["threshold_v_um"]


def beta_fit(rows):
    """A_beta, dW and dL in um from the current-factor spread: sigma^2 = A_beta^2/(W L) + (dW/W)^2 + (dL/L)^2."""
    design = [[1 / (row["width_um"] * row["length_um"]), 1 / row["width_um"] ** 2, 1 / row["length_um"] ** 2]
              for row in rows]
    coefficients, errors = variance_fit(design, [row["beta_sigma"] ** 2 for row in rows],
                                        [row["pairs"] for row in rows], "current factor")
    return sigma_estimates(["beta_um", "width_um", "length_um"], coefficients, errors)


def resistor_fit(rows):
    """The body's law, sigma^2 = sheet^2/(W L) + width^2/(W^2 L) + length^2/(L^2 W), from the runs."""
    design = [[1 / (row["width_um"] * row["length_um"]), 1 / (row["width_um"] ** 2 * row["length_um"]),
               1 / (row["length_um"] ** 2 * row["width_um"])] for row in rows]
    variances = [(row["sigma"] / row["body_share"]) ** 2 for row in rows]
    coefficients, errors = variance_fit(design, variances, [row["pairs"] for row in rows], "resistor")
    return sigma_estimates(["sheet_um", "width_um15", "length_um15"], coefficients, errors)


def hbt_fit(rows):
    """ln sigma = ln s - p ln Nx - q ln n by least squares, each point weighed by its sample's own error.

    Both series of runs share s, the spread of one Nx = 1 instance.
    """
    design = numpy.array([[1.0, -math.log(row["nx"]), -math.log(row["instances"])] for row in rows])
    values = numpy.array([math.log(row["sigma"]) for row in rows])
    weights = numpy.array([2.0 * (row["samples"] - 1) for row in rows])
    if len(rows) < 3 or numpy.linalg.matrix_rank(design) < 3 or not (weights > 0).all():
        raise FrastError("the HBT fit needs at least two values of Nx, two instance counts and two samples a run")
    information = design.T @ (design * weights[:, None])
    coefficients = numpy.linalg.solve(information, design.T @ (weights * values))
    errors = numpy.sqrt(numpy.diag(numpy.linalg.inv(information)))
    spread = math.exp(coefficients[0])
    return {
        "instance_sigma": Estimate(spread, spread * errors[0]),
        "nx_exponent": Estimate(float(coefficients[1]), float(errors[1])),
        "instances_exponent": Estimate(float(coefficients[2]), float(errors[2])),
    }


# TABLE

def mos_parameters(device, rows):
    found = beta_fit(rows)
    return matching.MismatchParameters(
        device=device,
        threshold_v_um=matching.significant(threshold_fit(rows).value),
        beta_um=matching.significant(found["beta_um"].value),
        width_um=matching.significant(found["width_um"].value),
        length_um=matching.significant(found["length_um"].value),
    )


def hbt_mismatch(device, rows):
    found = hbt_fit(rows)
    return matching.HbtMismatch(
        device=device,
        instance_sigma=matching.significant(found["instance_sigma"].value),
        nx_exponent=matching.significant(found["nx_exponent"].value),
        nx_exponent_error=matching.significant(found["nx_exponent"].error),
        instances_exponent=matching.significant(found["instances_exponent"].value),
        instances_exponent_error=matching.significant(found["instances_exponent"].error),
    )


def resistor_mismatch(device, rows):
    found = resistor_fit(rows)
    return matching.ResistorMismatch(device=device, **{key: matching.significant(estimate.value)
                                                       for key, estimate in found.items()})


def rounded(row):
    return {key: value if isinstance(value, int) else matching.significant(value) for key, value in row.items()}


def build(runs, results):
    """The matching table and its runs, fitted to the rounded figures that the table keeps."""
    shares = {}
    for run in runs:
        if isinstance(run, ResistorNominalRun):
            shares.update(results[run.name])
    rows = {"mos": {}, "hbt": [], "resistor": []}
    for run in runs:
        if isinstance(run, MosRun):
            rows["mos"].setdefault(run.device, []).append(rounded(results[run.name]))
        elif isinstance(run, HbtRun):
            rows["hbt"].append(rounded(results[run.name]))
        elif isinstance(run, ResistorRun):
            size = (run.width_um, run.length_um)
            if size not in shares:
                raise FrastError(f"no typical run gives the body share of {run.name}")
            rows["resistor"].append(rounded(dict(results[run.name], body_share=shares[size])))
    table = matching.MatchingTable(
        mos={device: mos_parameters(device, found) for device, found in rows["mos"].items()},
        hbt=hbt_mismatch(HBT_DEVICE, rows["hbt"]),
        resistor=resistor_mismatch(RESISTOR_DEVICE, rows["resistor"]),
    )
    return table, rows


def fit_matching(out=matching.DEFAULT, jobs=None, root=RUNS, report=progress):
    """Run every Monte Carlo run, fit the matching and write the table to out."""
    runs = plan()
    results = execute(runs, root, jobs, report)
    table, rows = build(runs, results)
    matching.write_table(table, rows, out)
    return table
