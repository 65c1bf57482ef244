import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError, kit, ngspice, sizing

DEVICE = "npn13G2"
MODEL_FILE = "sg13g2_hbt_mod.lib"
CORNER_FILE = "cornerHBT.lib"
HBT_CORNERS = ("typ", "wcs", "bcs")
NX_RANGE = (1, 10)

POSITIONS = ("qx", "qy", "qw", "qo")

RUNS = Path("build/runs/translinear")

# Boltzmann constant over the elementary charge, in V/K.
THERMAL_VOLTAGE_PER_K = 8.617333262e-5

# Relative difference under which two sigmas or drops count as equal.
TIE_TOLERANCE = 1e-9

# LOOP BENCH
IY_A = 5e-6
LEVEL_SHIFT_V = 0.3
CLAMP_OFFSET_V = 0.15
FULL_SCALE_A = 25e-6
GAIN_POINT_A = (30e-6, 10e-6)

RANGE_LINE = re.compile(r"^\*\s*ic\s*:.*\bvbe\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V"
                        r"\s+vce\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V\s*$", re.IGNORECASE)
RESISTANCE_LINE = re.compile(r"^\+\s*re\s*=", re.IGNORECASE)
RESISTANCE_VALUE = re.compile(r"^\+re='([0-9.]+(?:[eE][-+]?[0-9]+)?)\*\(([0-9.]+)/Nx\)\*\*([0-9.]+)\*vbic_re'$")
CORNER_PARAMETER = re.compile(r"^\.param\s+vbic_re\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class LoopCounts:
    """Separate Nx = 1 instances of each loop position."""
    qx: int
    qy: int
    qw: int
    qo: int

    def __post_init__(self):
        for position in POSITIONS:
            count = getattr(self, position)
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise FrastError(f"the count of {position.upper()} must be a whole number of at least 1, "
                                 f"not {count!r}")

    @property
    def total(self):
        return self.qx + self.qy + self.qw + self.qo

    @property
    def gain_ratio(self):
        """Area ratio of the loop gain, (K_QW * K_QO) / (K_QX * K_QY)."""
        return self.qw * self.qo / (self.qx * self.qy)

    def by_position(self):
        return {position: getattr(self, position) for position in POSITIONS}

    def label(self):
        return " ".join(f"{position.upper()} {count}" for position, count in self.by_position().items())


@dataclass(frozen=True)
class ModelRange:
    """The Vbe and Vce ranges in V for which the kit states its npn13G2 model."""
    vbe_v: tuple
    vce_v: tuple


@dataclass(frozen=True)
class HbtPoint:
    """Operating point of one Nx = 1 instance with its collector at the base voltage.

    gm is the VBIC's internal transconductance, Cbe includes the diffusion charge.
    """
    current_a: float
    vbe_v: float
    gm_s: float
    cbe_f: float
    cbc_f: float


@dataclass(frozen=True)
class InstanceRange:
    """Per-instance current and Vbe of one position at the low and high end of its current range."""
    position: str
    count: int
    current_a: tuple
    vbe_v: tuple
    model_low_v: float

    @property
    def below_model(self):
        """For each end, whether Vbe lies below the low end of the kit's stated model range."""
        return tuple(vbe < self.model_low_v for vbe in self.vbe_v)


@dataclass(frozen=True)
class LoopCorner:
    name: str
    process: str
    hbt: str
    temperature_c: float


TYPICAL = LoopCorner("tt", "tt", "typ", 27.0)


@dataclass(frozen=True)
class PointSet:
    """Operating points of a bench as (Ix, Iw) in A, with the two calibration points among them."""
    name: str
    points: tuple
    calibration: tuple


@dataclass(frozen=True)
class CalibratedError:
    """Worst output error after the two-point gain calibration, in % of full scale, and where it occurs."""
    error_pct: float
    point: tuple
    gain: float


# HAND EQUATIONS

def thermal_voltage(temperature_c=27.0):
    return THERMAL_VOLTAGE_PER_K * (temperature_c + 273.15)


def drop_for_current_error(fraction, temperature_c=27.0):
    """The Vbe drop in V that moves a collector current by the given fraction."""
    if not fraction > 0:
        raise FrastError(f"the current error must be above 0, not {fraction!r}")
    return thermal_voltage(temperature_c) * math.log1p(fraction)


def gain_sigma(counts, hbt):
    """Relative one-sigma spread of the loop gain from the spread of the instances."""
    return math.sqrt(sum(hbt.position_sigma(count) ** 2 for count in counts.by_position().values()))


def count_floor(re_ohm, current_max_a, drop_max_v, multiple=1):
    """The fewest instances, a multiple of multiple, that keep re * I / K at or under drop_max_v."""
    if not (re_ohm > 0 and current_max_a > 0 and drop_max_v > 0):
        raise FrastError(f"count_floor needs positive values, not re {re_ohm!r} ohm, "
                         f"current {current_max_a!r} A and drop {drop_max_v!r} V")
    check_multiple(multiple)
    needed = re_ohm * current_max_a / drop_max_v

    # A drop equal to the limit within rounding meets it.
    steps = math.ceil(needed / multiple * (1 - TIE_TOLERANCE))
    return max(1, steps) * multiple


def check_multiple(multiple):
    if not isinstance(multiple, int) or isinstance(multiple, bool) or multiple < 1:
        raise FrastError(f"the count multiple must be a whole number of at least 1, not {multiple!r}")


def check_positions(table, what):
    missing = [position for position in POSITIONS if position not in table]
    unknown = sorted(set(table) - set(POSITIONS))
    if missing or unknown:
        raise FrastError(f"the {what} must name exactly the positions {', '.join(POSITIONS)}; "
                         f"missing {missing}, unknown {unknown}")


# COUNT CHOICE

def unity_gain_counts(capacity, floors, multiple):
    """Every set of counts with K_QX * K_QY == K_QW * K_QO within capacity instances.

    Each count is a multiple of multiple and at its floor or above. When there is none, the
    FrastError names the limit.
    """
    check_positions(floors, "floors")
    check_multiple(multiple)
    for position, floor in floors.items():
        if not isinstance(floor, int) or isinstance(floor, bool) or floor < 1:
            raise FrastError(f"the floor of {position.upper()} must be a whole number of at least 1, not {floor!r}")
    lowest = {position: math.ceil(floors[position] / multiple) * multiple for position in POSITIONS}
    floor_text = "+".join(str(floors[position]) for position in POSITIONS)
    if sum(lowest.values()) > capacity:
        raise FrastError(f"the floors {floor_text} need {sum(lowest.values())} instances in multiples of "
                         f"{multiple}, more than the capacity of {capacity} instances")

    found = []
    spare = capacity - sum(lowest.values())
    ranges = {position: range(lowest[position], lowest[position] + spare + 1, multiple) for position in POSITIONS}
    for qx, qy, qw in itertools.product(ranges["qx"], ranges["qy"], ranges["qw"]):
        product = qx * qy
        if product % qw:
            continue
        qo = product // qw
        if qo % multiple or qo < lowest["qo"] or qx + qy + qw + qo > capacity:
            continue
        found.append(LoopCounts(qx, qy, qw, qo))
    if not found:
        raise FrastError(f"the floors {floor_text} leave no unity-gain counts in multiples of {multiple} "
                         f"within {capacity} instances")
    return found


def largest_instance_current(counts, currents_a):
    """The largest per-instance current at the positions' maximum currents, in A.

    Every instance has the same re, so this current sets the largest re drop.
    """
    return max(currents_a[position] / count for position, count in counts.by_position().items())


def least(candidates, key):
    """The candidates whose key lies within TIE_TOLERANCE of the least."""
    lowest = min(key(candidate) for candidate in candidates)
    return [candidate for candidate in candidates if key(candidate) <= lowest * (1 + TIE_TOLERANCE)]


def break_tie(candidates, currents_a):
    """Of counts with equal gain sigma, the one of the smaller largest re drop.

    Equal drops go to the first in (qx, qy, qw, qo) order.
    """
    if not candidates:
        raise FrastError("no candidate counts to choose from")
    check_positions(currents_a, "maximum currents")
    tied = least(candidates, lambda counts: largest_instance_current(counts, currents_a))
    return min(tied, key=lambda counts: tuple(counts.by_position().values()))


def choose_counts(hbt, capacity, floors, multiple, currents_a):
    """The unity-gain counts of the smallest gain sigma; currents_a are the positions' maximum currents."""
    candidates = unity_gain_counts(capacity, floors, multiple)
    tied = least(candidates, lambda counts: gain_sigma(counts, hbt))
    return break_tie(tied, currents_a)


# KIT MODEL

def model_path(model=None):
    return Path(model) if model else kit.models_dir() / MODEL_FILE


def read_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"the kit's {what} {path} is missing")
    return path.read_text(errors="replace").splitlines()


def subcircuit_start(lines, path):
    """Index of the line that opens the npn13G2 subcircuit."""
    opening = re.compile(rf"^\.subckt\s+{DEVICE}\s", re.IGNORECASE)
    for index, line in enumerate(lines):
        if opening.match(line):
            return index
    raise FrastError(f"{path} has no .subckt {DEVICE}")


def model_vbe_range(model=None):
    """The Vbe and Vce ranges that the kit's comment block before the npn13G2 subcircuit states."""
    path = model_path(model)
    lines = read_lines(path, "HBT model")
    start = subcircuit_start(lines, path)
    stated = [index for index in range(start) if re.match(r"^\*\s*ic\s*:", lines[index], re.IGNORECASE)]
    if not stated:
        raise FrastError(f"{path} states no '* ic: ... vbe : ... vce : ...' range before .subckt {DEVICE}")
    number = stated[-1]
    match = RANGE_LINE.match(lines[number])
    if not match:
        raise FrastError(f"{path}:{number + 1}: cannot read the model range line '{lines[number].strip()}'")
    try:
        vbe_low, vbe_high, vce_low, vce_high = (float(text) for text in match.groups())
    except ValueError:
        raise FrastError(f"{path}:{number + 1}: cannot read the model range line '{lines[number].strip()}'") from None
    if not (vbe_low < vbe_high and vce_low < vce_high):
        raise FrastError(f"{path}:{number + 1}: the model range line '{lines[number].strip()}' has a low end "
                         "at or above its high end")
    return ModelRange((vbe_low, vbe_high), (vce_low, vce_high))


def corner_re_factor(corner="typ", corners=None):
    """vbic_re of the corner's section of the kit's cornerHBT.lib."""
    if corner not in HBT_CORNERS:
        raise FrastError(f"HBT corner '{corner}' is not one of {', '.join(HBT_CORNERS)}")
    path = Path(corners) if corners else kit.models_dir() / CORNER_FILE
    lines = read_lines(path, "HBT corner library")
    section = f"hbt_{corner}"
    inside = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
        elif len(words) == 2 and words[0].lower() == ".endl" and words[1] == section:
            break
        elif inside and re.match(r"^\.param\s+vbic_re\b", line, re.IGNORECASE):
            match = CORNER_PARAMETER.match(line)
            try:
                value = float(match.group(1)) if match else None
            except ValueError:
                value = None
            if value is None or not value > 0:
                raise FrastError(f"{path}:{number}: cannot read vbic_re from '{line.strip()}'")
            return value
    raise FrastError(f"{path} has no .param vbic_re in the section {section}")


def emitter_resistance_ohm(nx=1, corner="typ", model=None, corners=None):
    """re of one npn13G2 instance at the model's nominal temperature, from the kit's model and corner files."""
    if not isinstance(nx, int) or isinstance(nx, bool) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise FrastError(f"Nx = {nx!r} lies outside the kit's range of {NX_RANGE[0]} to {NX_RANGE[1]}")
    path = model_path(model)
    lines = read_lines(path, "HBT model")
    start = subcircuit_start(lines, path)
    for number in range(start, len(lines)):
        line = lines[number]
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            break
        if RESISTANCE_LINE.match(line):
            match = RESISTANCE_VALUE.match(re.sub(r"\s+", "", line))
            if not match:
                raise FrastError(f"{path}:{number + 1}: cannot read the emitter resistance line '{line.strip()}'; "
                                 "Frast expects re = 'R*(N/Nx)**P*vbic_re'")
            scale, reference, power = (float(text) for text in match.groups())
            return scale * (reference / nx) ** power * corner_re_factor(corner, corners)
    raise FrastError(f"{path} has no re line in .subckt {DEVICE}")


# DECKS

def bench_head(title, corner, mismatch=False, seed=None):
    return sizing.deck_head(title, corner.process, None, corner.temperature_c, mismatch, seed, hbt=corner.hbt)


def index_values(values):
    """A pwl of the sweep index; a single value is held over two indices."""
    values = list(values)
    return sizing.pwl(values if len(values) > 1 else values * 2)


def check_currents(currents_a, what):
    currents_a = [float(current) for current in currents_a]
    if not currents_a:
        raise FrastError(f"no {what} given")
    bad = [current for current in currents_a if not (math.isfinite(current) and current > 0)]
    if bad:
        raise FrastError(f"the {what} must be positive and finite; {bad[0]!r} is not")
    return currents_a


# SINGLE INSTANCE

def hbt_points(currents_a, hbt="typ", temperature_c=27.0, folder=RUNS / "hbt_points"):
    """Vbe, gm, Cbe and Cbc of one Nx = 1 instance at each collector current, from one DC sweep.

    An ideal follower holds the collector at the base voltage, so the source sets Ic alone.
    The VBIC operating-point names used are gm, cbe and cbex, cbc, cbcx and cbep, and the
    overlap capacitances cbeo and cbco of the model.
    """
    currents_a = check_currents(currents_a, "collector currents")
    corner = LoopCorner("points", "tt", hbt, temperature_c)
    device = "q.x1.qnpn13g2"

    # ngspice gives each subcircuit instance its own copy of the model, named after the instance.
    model = "x1:npn13g2_nx_vbic"
    lines = bench_head("npn13G2 operating points", corner)
    lines += ["X1 c b 0 0 npn13G2 Nx=1",
              "E1 b 0 c 0 1",
              "Vstep step 0 0",
              f"B1 0 c I = {index_values(currents_a)}"]
    names = ("gm", "cbe", "cbex", "cbc", "cbcx", "cbep")
    lines.append(".save v(b) " + " ".join(f"@{device}[{name}]" for name in names))
    control = [f"dc Vstep 0 {len(currents_a) - 1} 1",
               "let vbe = v(b)",
               f"let gm = @{device}[gm]",
               f"let cbe = @{device}[cbe] + @{device}[cbex] + @{model}[cbeo]",
               f"let cbc = @{device}[cbc] + @{device}[cbcx] + @{device}[cbep] + @{model}[cbco]"]
    columns = sizing.run_table(lines, control, ["vbe", "gm", "cbe", "cbc"], folder, "points")
    if len(columns["vbe"]) != len(currents_a):
        raise FrastError(f"the sweep in {folder} has {len(columns['vbe'])} points, not {len(currents_a)}")
    return [HbtPoint(current, columns["vbe"][index], columns["gm"][index], columns["cbe"][index],
                     columns["cbc"][index]) for index, current in enumerate(currents_a)]


def instance_currents(counts, ranges, hbt="typ", temperature_c=27.0, folder=RUNS / "instance_currents",
                      model_low_v=None):
    """Per-instance current and Vbe of each position at both ends of its current range.

    ranges maps each position to its (low, high) current in A. model_low_v defaults to the low
    end of the kit's stated Vbe range.
    """
    check_positions(ranges, "current ranges")
    for position, (low, high) in ranges.items():
        if not 0 < low <= high:
            raise FrastError(f"the current range of {position.upper()} must satisfy 0 < low <= high, "
                             f"not ({low!r}, {high!r})")
    if model_low_v is None:
        model_low_v = model_vbe_range().vbe_v[0]
    currents = {position: tuple(end / getattr(counts, position) for end in ranges[position])
                for position in POSITIONS}
    points = hbt_points([current for position in POSITIONS for current in currents[position]],
                        hbt, temperature_c, folder)
    found = {}
    for index, position in enumerate(POSITIONS):
        low, high = points[2 * index], points[2 * index + 1]
        found[position] = InstanceRange(position, getattr(counts, position), currents[position],
                                        (low.vbe_v, high.vbe_v), model_low_v)
    return found


# LOOP BENCH

def loop_lines(counts, suffix, ix, iw, iy=IY_A):
    """One loop of kit instances with ideal sources; ix and iw are numbers in A or source expressions."""
    def node(name):
        return f"{name}{suffix}"

    def current(value):
        return f"{value:.9g}" if isinstance(value, (int, float)) else value

    lines = [f"BIX{suffix} 0 {node('a')} I = {current(ix)}",
             f"IY{suffix} 0 {node('y')} DC {iy:.9g}",
             f"IYC{suffix} {node('a')} 0 DC {iy:.9g}",
             f"BIW{suffix} 0 {node('w')} I = {current(iw)}",
             f"BB{suffix} {node('b')} 0 V = v({node('y')}) - {LEVEL_SHIFT_V:g}",
             f"BE{suffix} {node('e')} 0 V = v({node('w')}) - {LEVEL_SHIFT_V:g}",
             f"BC{suffix} {node('h')} 0 V = v({node('b')}) + {CLAMP_OFFSET_V:g}",
             f"VOUT{suffix} {node('h')} {node('c')} 0"]
    pins = {"qx": ("a", "a", "0"), "qy": ("y", "b", "a"), "qw": ("w", "e", "0"), "qo": ("c", "b", "e")}
    for position in POSITIONS:
        collector, base, emitter = (node(name) if name != "0" else "0" for name in pins[position])
        for instance in range(getattr(counts, position)):
            lines.append(f"X{position}{instance}{suffix} {collector} {base} {emitter} 0 npn13G2 Nx=1")
    return lines


def loop_outputs(counts, points, corner, folder=RUNS / "loop_outputs"):
    """Nominal Iout in A of the schematic loop at each (Ix, Iw) point in A with Iy = 5 uA, in one DC sweep."""
    points = list(points)
    if not points:
        raise FrastError("no loop points given")
    check_currents([current for point in points for current in point], "loop currents")
    lines = bench_head(f"translinear loop {counts.label()}", corner)
    lines.append("Vstep step 0 0")
    lines += loop_lines(counts, "", index_values([ix for ix, _ in points]), index_values([iw for _, iw in points]))
    lines.append(".save i(VOUT)")
    control = [f"dc Vstep 0 {len(points) - 1} 1", "let iout = i(VOUT)"]
    columns = sizing.run_table(lines, control, ["iout"], folder, "loop")
    if len(columns["iout"]) != len(points):
        raise FrastError(f"the loop sweep in {folder} has {len(columns['iout'])} points, not {len(points)}")
    return columns["iout"]


def loop_gain_draws(counts, draws, seed, folder=RUNS / "loop_draws"):
    """Gain Iout / (Ix * Iy / Iw) of each of draws independent loops in one deck, mismatch at tt."""
    if not isinstance(draws, int) or draws < 1:
        raise FrastError(f"the number of draws must be a whole number of at least 1, not {draws!r}")
    ix, iw = GAIN_POINT_A
    lines = bench_head(f"translinear loop draws {counts.label()}", TYPICAL, mismatch=True, seed=seed)
    control = ["op"]
    for loop in range(draws):
        lines += loop_lines(counts, f"d{loop}", ix, iw)
        control.append(f"echo iout{loop} = $&i(VOUTd{loop})")
    saves = [f"i(VOUTd{loop})" for loop in range(draws)]
    lines += [".save " + " ".join(saves[first:first + 8]) for first in range(0, draws, 8)]
    figures = ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), folder, "draws",
                          expect=[f"iout{loop}" for loop in range(draws)])
    ideal = ix * IY_A / iw
    return [figures[f"iout{loop}"] / ideal for loop in range(draws)]


# NONLINEARITY

def find_point(points, wanted):
    for index, point in enumerate(points):
        if all(math.isclose(value, target, rel_tol=1e-9, abs_tol=1e-15) for value, target in zip(point, wanted)):
            return index
    raise FrastError(f"the point Ix = {wanted[0] * 1e6:g} uA, Iw = {wanted[1] * 1e6:g} uA is not among the "
                     f"{len(points)} points")


def calibrated_error_pct(points, outputs, calibration, full_scale=FULL_SCALE_A, iy_a=IY_A):
    """The worst |Iout / g - ideal| in % of full scale, with ideal = Ix * Iy / Iw.

    g is the least-squares gain through the two calibration points.
    """
    points, outputs = list(points), list(outputs)
    if len(points) != len(outputs):
        raise FrastError(f"{len(outputs)} outputs given for {len(points)} points")
    if not all(math.isfinite(output) for output in outputs):
        raise FrastError("an output is not a finite number")
    if len(calibration) != 2:
        raise FrastError(f"the calibration needs two points, not {len(calibration)}")
    ideal = [ix * iy_a / iw for ix, iw in points]
    chosen = [find_point(points, point) for point in calibration]
    gain = sum(outputs[index] * ideal[index] for index in chosen) / sum(ideal[index] ** 2 for index in chosen)
    errors = [abs(output / gain - target) for output, target in zip(outputs, ideal)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return CalibratedError(100 * errors[worst] / full_scale, points[worst], gain)
