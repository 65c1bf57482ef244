import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from frast import FrastError, kit, matching, ngspice, sizing, translinear

HBT_DEVICE = "npn13G2"
RESISTOR_DEVICE = "rppd"
RESISTOR_CORNER_FILE = "cornerRES.lib"
RESISTOR_SECTIONS = ("res_typ", "res_wcs", "res_bcs")

RUNS = Path("build/runs/reference")

NOMINAL_C = 27.0
# The temperature slope at 27 C is a central difference over this step.
SLOPE_STEP_C = 10.0
STRETCH_TEMPERATURES_C = (-40.0, 125.0)

# Current of one Nx = 1 share of an HBT, and of one MOS instance, in the operating point sweeps.
HBT_UNIT_CURRENTS_A = tuple(10 ** (-9 + step / 20) for step in range(91))
MOS_CURRENTS_A = tuple(10 ** (-8 + step / 20) for step in range(61))

# Straight bars of two lengths and one bent bar give the body, bend and end resistance of rppd.
PROBE_LENGTHS_UM = (10.0, 30.0)
PROBE_BENDS = 4
PROBE_V = 0.1

# Ideal amplifier and mirror of the schematic core. A VCVS of CORE_GAIN drives both branch
# currents through a logistic of its output, from zero to CORE_CEILING times the design current
# over a few CORE_SLOPE_V. The core cannot rest at zero current that way, and Newton's steps stay
# bounded. With a linear VCCS the core at -40 C converged only through ngspice's transient
# fallback, and its current came out 0.03 % off.
CORE_GAIN = 1e5
CORE_CEILING = 4.0
CORE_SLOPE_V = 0.1

LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
ENDL_LINE = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
SHEET_LINE = re.compile(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", re.IGNORECASE)
BOX_LINE = re.compile(r"^(npn13G2|rppd)\s+(\d+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*$")


# RULES

@dataclass(frozen=True)
class ReferenceRules:
    """Targets and grids of the c1 reference core. Currents in A, lengths in um, voltages in V.

    QB's emitter area is at least smallest_ratio times QA's. The amplifier's tail carries the
    branch current, so each pair and load device runs at half of it, shared by its parallel
    instances. MOS area is the gate area times mos_area_factor, which stands for the
    diffusion, contacts and spacing around the gate. The mirror units are assessed with
    frast.sizing at the branch current and, for headroom, at full_current_factor times it
    with their outputs at output_max_v, which bounds the voltage at the trim DAC's input.
    mos_gate_max_v bounds Vgs of every MOS device at the typical corner.
    """
    sigma_limit: float
    branch_currents_a: tuple
    instances_a: tuple
    instances_b: tuple
    nx_values: tuple
    smallest_ratio: float
    resistor_widths_um: tuple
    longest_leg_um: float
    hbt_gap_um: float
    mirror_grid: sizing.UnitGrid
    amplifier_instances: tuple
    amplifier_widths_um: tuple
    amplifier_lengths_um: tuple
    mos_area_factor: float
    mos_gate_max_v: float
    full_current_factor: float
    output_max_v: float
    vcp_below_vdd_grid_v: tuple
    saturation_margin_v: float
    mirror_device: str = "sg13_hv_pmos"
    pair_device: str = "sg13_hv_pmos"
    load_device: str = "sg13_hv_nmos"
    typical_process: str = "tt"
    typical_vdd_v: float = 3.3
    slow_process: str = "ss"
    slow_vdd_v: float = 3.0

    def mirror_rules(self, current_a):
        """The frast.sizing rules that assess the core's mirror units at one branch current."""
        return sizing.MirrorRules(
            device=self.mirror_device, sigma_target=1.0, design_margin=0.0, sigma_current_a=current_a,
            full_current_a=current_a * self.full_current_factor, bench_output_v=self.output_max_v,
            output_max_v=self.output_max_v, typical_process=self.typical_process,
            typical_vdd_v=self.typical_vdd_v, slow_process=self.slow_process, slow_vdd_v=self.slow_vdd_v,
            temperature_c=NOMINAL_C, saturation_margin_v=self.saturation_margin_v,
            vcp_below_vdd_grid_v=self.vcp_below_vdd_grid_v, input_vsg_max_v=self.mos_gate_max_v)


# The c1 reference of the defuzzifier
RULES = ReferenceRules(
    sigma_limit=0.010,
    branch_currents_a=(2e-6, 3e-6, 4e-6, 5e-6),
    instances_a=tuple(range(1, 17)),
    instances_b=tuple(range(1, 49)),
    nx_values=tuple(range(1, 11)),
    smallest_ratio=2.0,
    resistor_widths_um=(0.5, 1.0, 2.0),
    longest_leg_um=20.0,
    hbt_gap_um=0.4,
    mirror_grid=sizing.UnitGrid(chain_widths_um=(1.0, 2.0, 3.0, 4.0, 6.0, 8.0),
                                segment_lengths_um=(2.0, 4.0, 6.0, 8.0, 10.0),
                                chains=(1, 2), segments=(1, 2, 3, 4), cascode_length_um=1.0),
    amplifier_instances=(1, 2, 4, 8),
    amplifier_widths_um=(1.0, 2.0, 4.0, 6.0, 8.0, 10.0),
    amplifier_lengths_um=(1.0, 2.0, 4.0, 6.0, 8.0, 10.0),
    mos_area_factor=2.0,
    mos_gate_max_v=1.75,
    full_current_factor=1.2,
    output_max_v=1.0,
    vcp_below_vdd_grid_v=(1.0, 2.95, 0.05),
    saturation_margin_v=0.1,
)


@dataclass(frozen=True)
class Corner:
    """One operating condition of the core: kit sections, supply in V and temperature in C."""
    name: str
    process: str
    vdd_v: float
    temperature_c: float
    hbt: str
    res: str


TYPICAL = Corner("tt", "tt", 3.3, NOMINAL_C, "typ", "typ")


def corners_from_limits(limits):
    """Every corner of a specification read with frast.spec, in its order."""
    found = []
    for entry in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp", "hbt", "res") if key not in entry]
        if missing:
            raise FrastError(f"corner {entry.get('name', '?')} of the specification has no {missing[0]}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["hbt"], entry["res"]))
    if not found:
        raise FrastError("the specification lists no corners")
    return found


def stretch_corners(typical=TYPICAL):
    """The typical sections at the temperatures of the stretch rows."""
    return [Corner(f"{typical.name}_{temperature:g}c", typical.process, typical.vdd_v, temperature,
                   typical.hbt, typical.res) for temperature in STRETCH_TEMPERATURES_C]


# KIT FILES

def sheet_resistances(path=None):
    """rsh_rppd of each section of the kit's cornerRES.lib, in ohm per square."""
    path = Path(path) if path else kit.models_dir() / RESISTOR_CORNER_FILE
    if not path.is_file():
        raise FrastError(f"the kit's resistor corners {path} are missing")
    sheets, section = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        opening = LIB_LINE.match(line)
        if opening:
            if section:
                raise FrastError(f"{path}:{number}: section {opening.group(1)} opens inside {section}, "
                                 "which has no .ENDL")
            section = opening.group(1)
            continue
        if ENDL_LINE.match(line):
            if not section:
                raise FrastError(f"{path}:{number}: .ENDL outside a section")
            if section in RESISTOR_SECTIONS and section not in sheets:
                raise FrastError(f"{path}: section {section} sets no rsh_rppd")
            section = None
            continue
        if section not in RESISTOR_SECTIONS or "rsh_rppd" not in line.lower():
            continue
        match = SHEET_LINE.match(line)
        if not match:
            raise FrastError(f"{path}:{number}: cannot read the rsh_rppd line '{line.strip()}' of {section}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FrastError(f"{path}:{number}: rsh_rppd = '{match.group(1)}' of {section} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise FrastError(f"{path}:{number}: rsh_rppd = {match.group(1)} of {section} is not a sheet resistance")
        sheets[section] = value
    if section:
        raise FrastError(f"{path}: section {section} has no .ENDL")
    missing = [name for name in RESISTOR_SECTIONS if name not in sheets]
    if missing:
        raise FrastError(f"{path} has no section {missing[0]}")
    return {name.removeprefix("res_"): value for name, value in sheets.items()}


def kit_length_um(name):
    """A length of the kit's rule table, such as '0.18u', in um."""
    value = kit.rules().get(name)
    if value is None:
        raise FrastError(f"the kit's rule table has no rule '{name}'")
    text = str(value).strip()
    try:
        return float(text[:-1]) if text.endswith("u") else float(text)
    except ValueError:
        raise FrastError(f"the kit's rule {name} = '{text}' is not a length") from None


# RESISTOR GEOMETRY

@dataclass(frozen=True)
class Resistor:
    """A bent rppd as the kit's PCell draws it: legs of equal length joined by legs - 1 bends."""
    width_um: float
    leg_length_um: float
    legs: int

    @property
    def bends(self):
        return self.legs - 1

    @property
    def effective_width_um(self):
        return effective_size_um(self.width_um, self.leg_length_um, self.legs)[0]

    @property
    def effective_length_um(self):
        return effective_size_um(self.width_um, self.leg_length_um, self.legs)[1]

    @property
    def squares(self):
        return self.effective_length_um / self.effective_width_um

    def parameters(self):
        return f"w={self.width_um:g}u l={self.leg_length_um:g}u b={self.bends}"

    def label(self):
        return f"{self.legs} x {self.leg_length_um:g} um legs of {self.width_um:g} um"


def effective_size_um(width_um, leg_length_um, legs):
    """The kit model's weff and leff of a bent rppd: every bend adds 2/kappa of weff plus the poly space."""
    width = width_um + kit_length_um("rppdG2_lwd")
    bend = 2 / float(kit.rules()["rppd_kappa"]) * width + kit_length_um("rppd_minPS")
    return width, legs * leg_length_um + (legs - 1) * bend


def resistor_box_um(width_um, leg_length_um, legs):
    """Width and height of the PCell's drawing from the kit's rules, for any number of legs.

    Beyond one leg the height is an upper bound: the PCell pulls its contacts into the
    bends by up to one width plus the SalBlock overlap.
    """
    side = max(kit.rule("Sal_c"), kit.rule("Rppd_b"))
    head = kit.rule("Sal_e") + kit.rule("Cnt_a") + kit.rule("Cnt_d") + kit.rule("Rppd_b")
    poly_space = kit_length_um("rppd_minPS")
    width = legs * width_um + (legs - 1) * poly_space + 2 * side
    height = leg_length_um + 2 * numpy.where(legs > 1, head + width_um + side, head)
    return width, height


def resistor_area_um2(width_um, leg_length_um, legs):
    """Footprint with the space to a neighbour, the larger of the pSD and EXTBlock spaces."""
    spacing = max(kit.rule("pSD_b"), kit.rule("EXTB_b"))
    width, height = resistor_box_um(width_um, leg_length_um, legs)
    return (width + spacing) * (height + spacing)


# FOOTPRINTS FROM THE KIT'S PCELLS

def pcell_boxes(nx_values, resistors=(), folder=RUNS / "pcells"):
    """Bounding boxes in um of npn13G2 PCells of each Nx and of rppd PCells, from one klayout run."""
    if shutil.which("klayout") is None:
        raise FrastError("klayout is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["import pya", "layout = pya.Layout()", "layout.technology_name = 'sg13g2'"]
    for nx in nx_values:
        lines += [f"cell = layout.create_cell('{HBT_DEVICE}', 'SG13_dev', {{'Nx': {int(nx)}}})",
                  "box = cell.dbbox()",
                  f"print('{HBT_DEVICE} {int(nx)} %.4f %.4f' % (box.width(), box.height()))"]
    for index, resistor in enumerate(resistors):
        lines += [f"cell = layout.create_cell('{RESISTOR_DEVICE}', 'SG13_dev', {{'w': '{resistor.width_um:g}u', "
                  f"'l': '{resistor.leg_length_um:g}u', 'b': '{resistor.bends}'}})",
                  "box = cell.dbbox()",
                  f"print('{RESISTOR_DEVICE} {index} %.4f %.4f' % (box.width(), box.height()))"]
    script = folder / "boxes.py"
    script.write_text("\n".join(lines) + "\n")
    # klayout keeps its settings under HOME, and the kit's PCell library writes its preprocessed modules
    # under a fixed name in the temporary folder, where two klayout runs at once removed each other's
    # and one drew no PCell. A HOME and a TMPDIR of its own keep parallel builds apart.
    home, temporary = folder / "home", folder / "tmp"
    home.mkdir(exist_ok=True)
    temporary.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.tech_path("klayout")), HOME=str(home.resolve()),
                       TMPDIR=str(temporary.resolve()))
    result = subprocess.run(["klayout", "-zz", "-r", script.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "boxes.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = (result.stderr or result.stdout).strip()[-400:]
        raise FrastError(f"klayout failed on {script} with exit status {result.returncode}: {said}")
    npn, rppd = {}, {}
    for line in result.stdout.splitlines():
        match = BOX_LINE.match(line.strip())
        if match:
            target = npn if match.group(1) == HBT_DEVICE else rppd
            target[int(match.group(2))] = (float(match.group(3)), float(match.group(4)))
    if sorted(npn) != sorted(int(nx) for nx in nx_values) or sorted(rppd) != list(range(len(resistors))):
        raise FrastError(f"klayout drew not every PCell asked for; see {folder / 'boxes.log'}")
    return npn, [rppd[index] for index in range(len(resistors))]


# OPERATING POINTS

@dataclass(frozen=True)
class HbtCurves:
    """Vbe in V of one diode-connected npn13G2 instance of each Nx over the current of one Nx share.

    vbe maps (hbt section, temperature in C) to a map of Nx to the values over unit_currents_a.
    """
    unit_currents_a: tuple
    vbe: dict

    def table(self, section, temperature_c, nx):
        key = (section, float(temperature_c))
        if key not in self.vbe:
            raise FrastError(f"no HBT curve was run at hbt {section} and {temperature_c:g} C")
        if nx not in self.vbe[key]:
            raise FrastError(f"no HBT curve was run for Nx = {nx}")
        return self.vbe[key][nx]

    def lookup(self, section, temperature_c, nx, current_a, slope=False):
        """Vbe, or its slope dVbe/dln(I) in V when slope is set, of instances of Nx at a current each."""
        nx, current = numpy.broadcast_arrays(numpy.asarray(nx), numpy.asarray(current_a, dtype=float))
        grid = numpy.log(self.unit_currents_a)
        share = numpy.log(current / nx)
        if share.size and (numpy.nanmin(share) < grid[0] or numpy.nanmax(share) > grid[-1]):
            share_a = current / nx
            raise FrastError(f"an HBT current of {numpy.nanmin(share_a):.3g} to {numpy.nanmax(share_a):.3g} A "
                             f"per Nx lies outside the simulated {self.unit_currents_a[0]:.3g} to "
                             f"{self.unit_currents_a[-1]:.3g} A")
        values = numpy.empty(share.shape)
        for each in numpy.unique(nx):
            mask = nx == each
            curve = numpy.asarray(self.table(section, temperature_c, int(each)))
            if slope:
                curve = numpy.gradient(curve, grid)
            values[mask] = numpy.interp(share[mask], grid, curve)
        return values


def hbt_curves(points, nx_values, folder=RUNS / "hbt"):
    """Run the HBT curves at each (hbt section, temperature) of points, one deck each."""
    table = {}
    currents = HBT_UNIT_CURRENTS_A
    for section, temperature in sorted(set((section, float(temperature)) for section, temperature in points)):
        lines = sizing.deck_head(f"npn13G2 Vbe at hbt {section}, {temperature:g} C", "tt", None, temperature,
                                 hbt=section)
        lines.append("Vstep step 0 0")
        for nx in nx_values:
            lines.append(f"Xq{nx} c{nx} c{nx} 0 0 {HBT_DEVICE} Nx={nx}")
            lines.append(f"B{nx} 0 c{nx} I = {sizing.pwl([current * nx for current in currents])}")
        name = f"{section}_{temperature:g}c".replace("-", "m")
        columns = sizing.run_table(lines, [f"dc Vstep 0 {len(currents) - 1} 1"],
                                   [f"v(c{nx})" for nx in nx_values], Path(folder) / name, "vbe")
        entry = {}
        for nx in nx_values:
            values = columns[f"v(c{nx})"]
            if len(values) != len(currents):
                raise FrastError(f"the Vbe sweep in {Path(folder) / name} has {len(values)} points, "
                                 f"not {len(currents)}")
            entry[nx] = tuple(values)
        table[(section, temperature)] = entry
    return HbtCurves(currents, table)


@dataclass(frozen=True)
class ResistorFit:
    """rppd at one width and temperature in the typical section: ohm per um of leg, per bend, and both ends."""
    per_um_ohm: float
    per_bend_ohm: float
    ends_ohm: float


@dataclass(frozen=True)
class ResistorFits:
    """Resistor fits by (width in um, temperature in C), and rsh_rppd by section for the corners.

    The kit's sections change rsh_rppd only, so the body scales with the sheet ratio and the
    ends do not.
    """
    fits: dict
    sheets: dict

    def fit(self, width_um, temperature_c=NOMINAL_C):
        key = (float(width_um), float(temperature_c))
        if key not in self.fits:
            raise FrastError(f"no rppd fit was run at {width_um:g} um and {temperature_c:g} C")
        return self.fits[key]

    def sheet_ratio(self, section):
        if section not in self.sheets:
            raise FrastError(f"rppd has no sheet resistance for section {section}")
        return self.sheets[section] / self.sheets["typ"]

    def resistance(self, resistor, temperature_c=NOMINAL_C, section="typ"):
        fit = self.fit(resistor.width_um, temperature_c)
        body = fit.per_um_ohm * resistor.legs * resistor.leg_length_um + fit.per_bend_ohm * resistor.bends
        return body * self.sheet_ratio(section) + fit.ends_ohm

    def temperature_coefficient(self, width_um, resistance_ohm):
        """dR/dT over R at 27 C of a resistor of this width and value, from the fits either side."""
        low, middle, high = (self.fit(width_um, NOMINAL_C + step) for step in (-SLOPE_STEP_C, 0.0, SLOPE_STEP_C))
        body = (high.per_um_ohm - low.per_um_ohm) / (2 * SLOPE_STEP_C * middle.per_um_ohm)
        ends = (high.ends_ohm - low.ends_ohm) / (2 * SLOPE_STEP_C * middle.ends_ohm)
        return (body * (resistance_ohm - middle.ends_ohm) + ends * middle.ends_ohm) / resistance_ohm

    def design(self, width_um, resistance_ohm, longest_leg_um):
        """Legs and leg length of a resistor of this width and value, the fewest legs within longest_leg_um."""
        fit = self.fit(width_um)
        grid = kit.rule("grid")
        legs = numpy.ceil((resistance_ohm - fit.ends_ohm + fit.per_bend_ohm)
                          / (fit.per_um_ohm * longest_leg_um + fit.per_bend_ohm))
        legs = numpy.maximum(legs, 1)
        leg = (resistance_ohm - fit.ends_ohm - fit.per_bend_ohm * (legs - 1)) / (fit.per_um_ohm * legs)
        return legs.astype(int), numpy.round(leg / grid) * grid


def resistor_fits(widths_um, temperatures_c, folder=RUNS / "rppd"):
    """Fit body, bend and end resistance of rppd at each width and temperature, one deck in all."""
    short, long = PROBE_LENGTHS_UM
    probes = []
    for width in widths_um:
        probes += [(width, short, 0), (width, long, 0), (width, short, PROBE_BENDS)]
    lines = sizing.deck_head("rppd probes", "tt", None, NOMINAL_C)
    for index, (width, length, bends) in enumerate(probes):
        lines.append(f"V{index} p{index} 0 {PROBE_V:g}")
        lines.append(f"X{index} p{index} 0 0 {RESISTOR_DEVICE} w={width:g}u l={length:g}u b={bends}")
    temperatures = sorted(set(float(value) for value in temperatures_c))
    control, expect = [], []
    for step, temperature in enumerate(temperatures):
        control += [f"option temp={temperature:g}", "op"]
        for index in range(len(probes)):
            control.append(f"echo r{index}_t{step} = $&i(V{index})")
            expect.append(f"r{index}_t{step}")
    figures = ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), folder, "probes",
                          expect=expect)
    fits = {}
    for step, temperature in enumerate(temperatures):
        for number, width in enumerate(widths_um):
            straight, longer, bent = (PROBE_V / -figures[f"r{3 * number + offset}_t{step}"] for offset in range(3))
            per_um = (longer - straight) / (long - short)
            ends = straight - per_um * short
            per_bend = (bent - per_um * (PROBE_BENDS + 1) * short - ends) / PROBE_BENDS
            if min(per_um, ends, per_bend) <= 0:
                raise FrastError(f"the rppd probes at {width:g} um and {temperature:g} C in {folder} give no "
                                 "positive body, bend and end resistance")
            fits[(float(width), temperature)] = ResistorFit(per_um, per_bend, ends)
    return ResistorFits(fits, sheet_resistances())


@dataclass(frozen=True)
class MosCurves:
    """Gate-source voltage in V of diode-connected MOS instances over MOS_CURRENTS_A, by (device, W, L)."""
    vgs: dict

    def lookup(self, device, width_um, length_um, current_a):
        """Vgs and gm/ID in 1/V at a current."""
        key = (device, float(width_um), float(length_um))
        if key not in self.vgs:
            raise FrastError(f"no operating point was run for {device} {width_um:g}/{length_um:g} um")
        grid = numpy.log(MOS_CURRENTS_A)
        if not grid[0] <= math.log(current_a) <= grid[-1]:
            raise FrastError(f"{current_a:.3g} A lies outside the simulated MOS currents")
        curve = numpy.asarray(self.vgs[key])
        vgs = float(numpy.interp(math.log(current_a), grid, curve))
        slope = float(numpy.interp(math.log(current_a), grid, numpy.gradient(curve, grid)))
        return vgs, 1.0 / slope


def mos_curves(devices, process="tt", vdd=3.3, folder=RUNS / "mos"):
    """Vgs over current of each (device, W, L) as a diode at 27 C, one sweep in one deck."""
    lines = sizing.deck_head("reference amplifier devices", process, vdd, NOMINAL_C)
    lines.append("Vstep step 0 0")
    control, vectors = [f"dc Vstep 0 {len(MOS_CURRENTS_A) - 1} 1"], []
    current = sizing.pwl(MOS_CURRENTS_A)
    for index, (device, width, length) in enumerate(devices):
        size = f"w={width:g}u l={length:g}u"
        if "pmos" in device:
            lines += [f"Xm{index} g{index} g{index} vdd vdd {device} {size}", f"B{index} g{index} 0 I = {current}"]
            control.append(f"let vgs{index} = v(vdd) - v(g{index})")
        else:
            lines += [f"Xm{index} g{index} g{index} 0 0 {device} {size}", f"B{index} vdd g{index} I = {current}"]
            control.append(f"let vgs{index} = v(g{index})")
        vectors.append(f"vgs{index}")
    columns = sizing.run_table(lines, control, vectors, folder, "vgs")
    found = {}
    for index, (device, width, length) in enumerate(devices):
        values = columns[f"vgs{index}"]
        if len(values) != len(MOS_CURRENTS_A):
            raise FrastError(f"the Vgs sweep in {folder} has {len(values)} points, not {len(MOS_CURRENTS_A)}")
        found[(device, float(width), float(length))] = tuple(values)
    return MosCurves(found)


@dataclass
class OperatingData:
    """Everything the search and the corner prediction read from simulation and from the kit's PCells."""
    curves: HbtCurves
    resistors: ResistorFits
    amplifier: MosCurves
    mirrors: dict
    npn_boxes: dict
    vbe_range_v: tuple


def operating_data(table, rules=RULES, corners=(), folder=RUNS):
    """Run the operating points for the search and for the corners given, and draw the npn13G2 PCells."""
    folder = Path(folder)
    slope = (NOMINAL_C - SLOPE_STEP_C, NOMINAL_C, NOMINAL_C + SLOPE_STEP_C)
    temperatures = set(slope) | set(STRETCH_TEMPERATURES_C) | {corner.temperature_c for corner in corners}
    points = {("typ", temperature) for temperature in temperatures}
    points |= {(corner.hbt, corner.temperature_c) for corner in corners}
    curves = hbt_curves(points, rules.nx_values, folder / "hbt")
    resistors = resistor_fits(rules.resistor_widths_um, temperatures, folder / "rppd")
    devices = [(device, width, length) for device in (rules.pair_device, rules.load_device)
               for width in rules.amplifier_widths_um for length in rules.amplifier_lengths_um]
    amplifier = mos_curves(devices, rules.typical_process, rules.typical_vdd_v, folder / "mos")
    mirrors = {}
    units = rules.mirror_grid.units(rules.mirror_device)
    for current in rules.branch_currents_a:
        mirrors[current] = sizing.assess(units, rules.mirror_rules(current),
                                         folder / f"mirror_{current * 1e6:g}ua",
                                         table.mos_parameters(rules.mirror_device))
    npn_boxes, _ = pcell_boxes(rules.nx_values, (), folder / "pcells")
    return OperatingData(curves, resistors, amplifier, mirrors, npn_boxes, translinear.model_vbe_range().vbe_v)


# CORE EQUATIONS

def zero_tc_point(data, current_a, instances_a, nx_a, instances_b, nx_b, width_um, iterations=40):
    """PTAT current, Vbe of QA, slopes and resistors that make dI/dT = 0 at 27 C, on arrays of designs.

    With x = (Vbe_A/R1) / I_p, g the relative temperature slope of I_p, and t1 the
    temperature coefficient of R1, dI/dT = 0 reads x * (dVbe_A/dT / Vbe_A - t1) + g = 0.
    I_p follows from x, and the densities from I_p, so we iterate.
    """
    curves, fits = data.curves, data.resistors
    current = numpy.asarray(current_a, dtype=float)
    ratio = numpy.full(numpy.broadcast(current, instances_a, nx_a, instances_b, nx_b).shape, 1.3)
    low, high = NOMINAL_C - SLOPE_STEP_C, NOMINAL_C + SLOPE_STEP_C
    span = high - low
    with numpy.errstate(all="ignore"):
        for _ in range(iterations):
            ptat = current / (1 + ratio)
            each_a, each_b = ptat / instances_a, ptat / instances_b
            vbe_a = curves.lookup("typ", NOMINAL_C, nx_a, each_a)
            vbe_b = curves.lookup("typ", NOMINAL_C, nx_b, each_b)
            delta = vbe_a - vbe_b
            slope_a = curves.lookup("typ", NOMINAL_C, nx_a, each_a, slope=True)
            slope_b = curves.lookup("typ", NOMINAL_C, nx_b, each_b, slope=True)
            drift_a = (curves.lookup("typ", high, nx_a, each_a) - curves.lookup("typ", low, nx_a, each_a)) / span
            drift_b = (curves.lookup("typ", high, nx_b, each_b) - curves.lookup("typ", low, nx_b, each_b)) / span
            r1 = vbe_a / (current - ptat)
            r2 = delta / ptat
            tc1 = fits.temperature_coefficient(width_um, r1)
            tc2 = fits.temperature_coefficient(width_um, r2)

            # Both HBT currents move by g, which moves dVbe by (slope_a - slope_b) * g as well.
            growth = ((drift_a - drift_b) / delta - tc2) / (1 - (slope_a - slope_b) / delta)
            updated = growth / (tc1 - (drift_a + slope_a * growth) / vbe_a)
            updated = numpy.where(numpy.isfinite(updated) & (updated > 0.05) & (updated < 20), updated, numpy.nan)
            settled = numpy.abs(updated - ratio) <= 1e-9 * ratio
            if numpy.all(settled | numpy.isnan(updated)):
                break
            ratio = updated
    valid = settled & (delta > 0)
    return {"ratio": ratio, "ptat": ptat, "vbe_a": vbe_a, "vbe_b": vbe_b, "slope_a": slope_a, "slope_b": slope_b,
            "r1": r1, "r2": r2, "valid": valid}


def sensitivities(current_a, ptat_a, vbe_a, slope_a, slope_b, r1_ohm, r2_ohm):
    """Relative change of c1 per unit of each cause, from the linearised core.

    hbt_a and hbt_b are relative area changes of QA and QB, r1a, r1b and r2 relative resistor
    changes, offset the amplifier's offset in V (V(B) = V(A) + offset), and mirror_a,
    mirror_b and output the relative current errors of the three mirror devices against
    their common gate.
    """
    conductance_a = ptat_a / slope_a
    conductance_b = 1 / (slope_b / ptat_a + r2_ohm)
    gain = (1 / r1_ohm + conductance_a) / (conductance_a - conductance_b)
    ctat = vbe_a / r1_ohm
    return {
        "hbt_a": ptat_a * (1 - gain) / current_a,
        "hbt_b": conductance_b * slope_b * gain / current_a,
        "r1a": ctat * (gain - 1) / current_a,
        "r1b": -ctat * gain / current_a,
        "r2": -conductance_b * ptat_a * r2_ohm * gain / current_a,
        "offset": (1 / r1_ohm + conductance_b) * gain / current_a,
        "mirror_a": gain - 1,
        "mirror_b": -gain,
        "output": numpy.ones_like(gain),
    }


@dataclass(frozen=True)
class CoreDesign:
    """The sized reference core. Counts are separate kit instances; currents in A.

    pair and load are the amplifier's devices as (parallel instances, W in um, L in um).
    """
    branch_current_a: float
    instances_a: int
    nx_a: int
    instances_b: int
    nx_b: int
    r1: Resistor
    r2: Resistor
    mirror: sizing.MirrorUnit
    mirror_vcp_below_vdd_v: float
    pair: tuple
    load: tuple

    @property
    def ratio(self):
        return self.instances_b * self.nx_b / (self.instances_a * self.nx_a)


@dataclass(frozen=True)
class CorePoint:
    """The core solved at one corner: currents in A, voltages in V, resistors in ohm."""
    branch_current_a: float
    ptat_current_a: float
    vbe_a_v: float
    vbe_b_v: float
    slope_a_v: float
    slope_b_v: float
    r1_ohm: float
    r2_ohm: float

    @property
    def ctat_current_a(self):
        return self.branch_current_a - self.ptat_current_a

    @property
    def dvbe_v(self):
        return self.vbe_a_v - self.vbe_b_v


def solve_core(design, data, corner=TYPICAL):
    """The ideal core at a corner: I_p from Vbe_A - Vbe_B = I_p * R2, then I = Vbe_A / R1 + I_p."""
    curves, temperature = data.curves, corner.temperature_c
    r1 = data.resistors.resistance(design.r1, temperature, corner.res)
    r2 = data.resistors.resistance(design.r2, temperature, corner.res)

    def excess(ptat):
        vbe_a = curves.lookup(corner.hbt, temperature, design.nx_a, ptat / design.instances_a)
        vbe_b = curves.lookup(corner.hbt, temperature, design.nx_b, ptat / design.instances_b)
        return float(vbe_a - vbe_b) - ptat * r2

    shares = (design.instances_a * design.nx_a, design.instances_b * design.nx_b)
    low = max(design.branch_current_a / 50, curves.unit_currents_a[0] * max(shares))
    high = min(design.branch_current_a * 2, curves.unit_currents_a[-1] * min(shares))
    if not excess(low) > 0 > excess(high):
        raise FrastError(f"the core has no PTAT current between {low:.3g} and {high:.3g} A at corner {corner.name}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    ptat = math.sqrt(low * high)
    each_a, each_b = ptat / design.instances_a, ptat / design.instances_b
    vbe_a = float(curves.lookup(corner.hbt, temperature, design.nx_a, each_a))
    return CorePoint(
        branch_current_a=vbe_a / r1 + ptat,
        ptat_current_a=ptat,
        vbe_a_v=vbe_a,
        vbe_b_v=float(curves.lookup(corner.hbt, temperature, design.nx_b, each_b)),
        slope_a_v=float(curves.lookup(corner.hbt, temperature, design.nx_a, each_a, slope=True)),
        slope_b_v=float(curves.lookup(corner.hbt, temperature, design.nx_b, each_b, slope=True)),
        r1_ohm=r1,
        r2_ohm=r2,
    )


def predicted_shifts(design, data, corners):
    """c1(corner) / c1(tt) - 1 of the ideal core at each corner, by name."""
    typical = solve_core(design, data, TYPICAL).branch_current_a
    return {corner.name: solve_core(design, data, corner).branch_current_a / typical - 1 for corner in corners}


# MISMATCH OF THE MOS PARTS

def mirror_options(data, rules, current_a):
    """(footprint in um2 of the three mirror devices, sigma of one device, assessment), least area first."""
    options = []
    for item in data.mirrors[current_a]:
        if not item.meets:
            continue
        unit = item.unit
        gate = unit.gate_area_um2 + unit.width_um * unit.cascode_length_um
        options.append((3 * gate * rules.mos_area_factor, item.sigma, item))
    return pareto(options)


def amplifier_device(data, table, device, size, current_a):
    """Vgs in V, gm/ID in 1/V and relative current sigma of one amplifier device of (instances, W, L)."""
    instances, width, length = size
    vgs, gm_over_id = data.amplifier.lookup(device, width, length, current_a / instances)
    spread = matching.unit_sigma(table.mos_parameters(device), instances, width, 1, length, [gm_over_id]).total
    return vgs, gm_over_id, spread


def amplifier_offset(data, table, rules, current_a, pair, load):
    """Sigma of the input offset in V for pair and load devices of (instances, W, L), and the largest Vgs.

    The offset is sqrt(2) times the current spread of one pair device and one load device,
    referred to the input through the pair's gm/ID.
    """
    pair_vgs, pair_gm_over_id, pair_spread = amplifier_device(data, table, rules.pair_device, pair, current_a / 2)
    load_vgs, _, load_spread = amplifier_device(data, table, rules.load_device, load, current_a / 2)
    return math.sqrt(2 * (pair_spread ** 2 + load_spread ** 2)) / pair_gm_over_id, max(pair_vgs, load_vgs)


def amplifier_area_um2(rules, pair, load):
    return 2 * (math.prod(pair) + math.prod(load)) * rules.mos_area_factor


def amplifier_options(data, table, rules, current_a):
    """(footprint in um2 of pair and load, sigma of the input offset in V, (pair, load)), least area first."""
    sizes = [(instances, width, length) for instances in rules.amplifier_instances
             for width in rules.amplifier_widths_um for length in rules.amplifier_lengths_um]
    pairs, loads = [], []
    for size in sizes:
        for device, found in ((rules.pair_device, pairs), (rules.load_device, loads)):
            vgs, gm_over_id, spread = amplifier_device(data, table, device, size, current_a / 2)
            if vgs <= rules.mos_gate_max_v:
                found.append((size, gm_over_id, spread))
    options = []
    for pair, pair_gm_over_id, pair_spread in pairs:
        for load, _, load_spread in loads:
            offset = math.sqrt(2 * (pair_spread ** 2 + load_spread ** 2)) / pair_gm_over_id
            options.append((amplifier_area_um2(rules, pair, load), offset, (pair, load)))
    return pareto(options)


def pareto(options):
    """The options that no other beats on both area and sigma, least area first."""
    kept = []
    for option in sorted(options, key=lambda entry: (entry[0], entry[1])):
        if not kept or option[1] < kept[-1][1]:
            kept.append(option)
    return kept


def best_mos(budget, mirror_weight, offset_weight, mirrors, amplifiers):
    """Least MOS footprint per design whose mirror and offset variance fits the budget left.

    The mirror variance is mirror_weight * sigma**2 and the offset variance offset_weight *
    sigma**2. Returns the area (inf where nothing fits) and the chosen option indices.
    """
    offsets = numpy.array([option[1] ** 2 for option in amplifiers])
    offset_areas = numpy.array([option[0] for option in amplifiers])
    area = numpy.full(budget.shape, numpy.inf)
    mirror_index = numpy.full(budget.shape, -1)
    offset_index = numpy.full(budget.shape, -1)
    for index, (mirror_area, spread, _) in enumerate(mirrors):
        left = (budget - mirror_weight * spread ** 2) / offset_weight

        # offsets falls as the area grows, so the first option within the budget left is the least.
        first = numpy.searchsorted(-offsets, -numpy.where(left >= 0, left, -1.0), side="left")
        fits = first < len(offsets)
        total = numpy.where(fits, mirror_area + offset_areas[numpy.minimum(first, len(offsets) - 1)], numpy.inf)
        better = total < area
        area = numpy.where(better, total, area)
        mirror_index = numpy.where(better, index, mirror_index)
        offset_index = numpy.where(better, first, offset_index)
    return area, mirror_index, offset_index


# SEARCH

def smallest_meeting(areas, sigmas, limit):
    """Index of the least area among candidates whose sigma is at most limit, the first on a tie."""
    areas = numpy.asarray(areas, dtype=float)
    sigmas = numpy.asarray(sigmas, dtype=float)
    meets = numpy.isfinite(areas) & (sigmas <= limit)
    if not meets.any():
        finite = sigmas[numpy.isfinite(sigmas)]
        best = f"; the least sigma among them is {finite.min():.3%}" if finite.size else ""
        raise FrastError(f"no design of the {len(areas)} on the grid meets a sigma of {limit:.3%}{best}")
    return int(numpy.argmin(numpy.where(meets, areas, numpy.inf)))


def hbt_pitch_area_um2(data, rules, nx):
    width, height = data.npn_boxes[int(nx)]
    return (width + rules.hbt_gap_um) * (height + rules.hbt_gap_um)


def search(data, table, rules=RULES):
    """The core of least area whose c1 sigma is at most rules.sigma_limit over the whole grid, assessed."""
    kinds = numpy.array(numpy.meshgrid(rules.instances_a, rules.nx_values, rules.instances_b, rules.nx_values,
                                       indexing="ij")).reshape(4, -1)
    instances_a, nx_a, instances_b, nx_b = kinds
    keep = instances_b * nx_b >= rules.smallest_ratio * instances_a * nx_a
    instances_a, nx_a, instances_b, nx_b = (values[keep] for values in (instances_a, nx_a, instances_b, nx_b))
    spread = {(count, nx): table.hbt.position_sigma(int(count), int(nx))
              for count in set(rules.instances_a) | set(rules.instances_b) for nx in rules.nx_values}
    hbt_spread_a = numpy.array([spread[key] for key in zip(instances_a, nx_a)])
    hbt_spread_b = numpy.array([spread[key] for key in zip(instances_b, nx_b)])
    pitch = {nx: hbt_pitch_area_um2(data, rules, nx) for nx in rules.nx_values}
    hbt_area = instances_a * numpy.array([pitch[nx] for nx in nx_a]) + \
        instances_b * numpy.array([pitch[nx] for nx in nx_b])
    resistor_sigma = numpy.vectorize(table.resistor.sigma)

    winners, least_sigma, assessed = [], math.inf, 0
    for current in rules.branch_currents_a:
        mirrors = mirror_options(data, rules, current)
        amplifiers = amplifier_options(data, table, rules, current)
        if not mirrors or not amplifiers:
            raise FrastError(f"no mirror unit or amplifier device on the grid holds the gate and headroom rules "
                             f"at {current * 1e6:g} uA")
        for width in rules.resistor_widths_um:
            point = zero_tc_point(data, current, instances_a, nx_a, instances_b, nx_b, width)
            valid = point["valid"]
            r1 = numpy.where(valid, point["r1"], 1e6)
            r2 = numpy.where(valid, point["r2"], 1e5)
            legs1, leg1 = data.resistors.design(width, r1, rules.longest_leg_um)
            legs2, leg2 = data.resistors.design(width, r2, rules.longest_leg_um)
            valid &= (leg1 >= kit_length_um("rppd_minL")) & (leg2 >= kit_length_um("rppd_minL"))
            resistor_area = 2 * resistor_area_um2(width, leg1, legs1) + resistor_area_um2(width, leg2, legs2)
            spread_r1 = resistor_sigma(*effective_size_um(width, leg1, legs1))
            spread_r2 = resistor_sigma(*effective_size_um(width, leg2, legs2))
            weights = sensitivities(current, point["ptat"], point["vbe_a"], point["slope_a"], point["slope_b"],
                                    r1, r2)
            core = ((weights["hbt_a"] * hbt_spread_a) ** 2 + (weights["hbt_b"] * hbt_spread_b) ** 2
                    + (weights["r1a"] ** 2 + weights["r1b"] ** 2) * spread_r1 ** 2
                    + (weights["r2"] * spread_r2) ** 2)
            mirror_weight = weights["mirror_a"] ** 2 + weights["mirror_b"] ** 2 + weights["output"] ** 2
            offset_weight = weights["offset"] ** 2
            mos_area, mirror_index, offset_index = best_mos(rules.sigma_limit ** 2 - core, mirror_weight,
                                                            offset_weight, mirrors, amplifiers)
            chosen_mirror = numpy.array([mirrors[index][1] for index in numpy.maximum(mirror_index, 0)])
            chosen_offset = numpy.array([amplifiers[index][1] for index in numpy.maximum(offset_index, 0)])
            least = numpy.sqrt(core + mirror_weight * mirrors[-1][1] ** 2 + offset_weight * amplifiers[-1][1] ** 2)
            sigma = numpy.where(numpy.isfinite(mos_area),
                                numpy.sqrt(core + mirror_weight * chosen_mirror ** 2
                                           + offset_weight * chosen_offset ** 2), least)
            sigma = numpy.where(valid, sigma, numpy.inf)
            area = numpy.where(valid, hbt_area + resistor_area + mos_area, numpy.inf)
            assessed += int(valid.sum())
            least_sigma = min(least_sigma, float(numpy.nanmin(sigma)))
            amplifier_sizes = [option[2] for option in amplifiers]

            # The resistors are rounded to the kit's grid, so the solved core can miss the limit where
            # the search's one met it; we then take the next candidate.
            while True:
                try:
                    index = smallest_meeting(area, sigma, rules.sigma_limit)
                except FrastError:
                    break
                pair, load = amplifier_sizes[offset_index[index]]
                mirror = mirrors[mirror_index[index]][2]
                design = CoreDesign(current, int(instances_a[index]), int(nx_a[index]), int(instances_b[index]),
                                    int(nx_b[index]), Resistor(width, float(leg1[index]), int(legs1[index])),
                                    Resistor(width, float(leg2[index]), int(legs2[index])), mirror.unit,
                                    mirror.vcp_below_vdd_v, pair, load)
                found = assess_design(design, data, table, rules)
                if found.meets:
                    winners.append(found)
                    break
                sigma[index] = numpy.inf
    if not winners:
        raise FrastError(f"no design of the {assessed} on the grid meets a sigma of {rules.sigma_limit:.3%}; "
                         f"the least sigma on the grid is {least_sigma:.3%}")
    best = winners[smallest_meeting([found.areas["total"] for found in winners],
                                    [found.sigma for found in winners], rules.sigma_limit)]
    by_current = {}
    for found in winners:
        current = found.design.branch_current_a
        by_current[current] = min(found.areas["total"], by_current.get(current, math.inf))
    best.search = {"assessed": assessed, "least_area_by_current_um2": by_current}
    return best


# ASSESSMENT OF ONE DESIGN

@dataclass
class ReferenceSizing:
    """What the sizing found for one core: c1 sigma by cause, areas in um2, and the checks."""
    design: CoreDesign
    point: CorePoint
    ratio_ctat_to_ptat: float
    weights: dict
    spreads: dict
    budget: dict
    areas: dict
    sigma_limit: float
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    search: dict = None

    @property
    def sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.budget.values()))

    @property
    def meets(self):
        return not self.failures

    def core_sigma(self):
        """Sigma of the branch current from the causes that the schematic core holds."""
        return math.sqrt(sum(self.budget[cause] ** 2 for cause in ("hbt_a", "hbt_b", "r1a", "r1b", "r2")))


def assess_design(design, data, table, rules=RULES):
    """Solve one design at the typical corner and give its c1 sigma by cause, its areas and its checks."""
    point = solve_core(design, data, TYPICAL)
    weights = {cause: float(value) for cause, value in sensitivities(
        point.branch_current_a, point.ptat_current_a, point.vbe_a_v, point.slope_a_v, point.slope_b_v,
        point.r1_ohm, point.r2_ohm).items()}

    mirror = [item for item in data.mirrors.get(design.branch_current_a, []) if item.unit == design.mirror]
    if not mirror or not mirror[0].meets:
        raise FrastError(f"the mirror unit {design.mirror.label()} was not assessed, or failed, at "
                         f"{design.branch_current_a * 1e6:g} uA")
    offset, gate_v = amplifier_offset(data, table, rules, design.branch_current_a, design.pair, design.load)
    spreads = {
        "hbt_a": table.hbt.position_sigma(design.instances_a, design.nx_a),
        "hbt_b": table.hbt.position_sigma(design.instances_b, design.nx_b),
        "r1a": table.resistor.sigma(design.r1.effective_width_um, design.r1.effective_length_um),
        "r2": table.resistor.sigma(design.r2.effective_width_um, design.r2.effective_length_um),
        "offset": offset,
        "mirror_a": mirror[0].sigma,
    }
    spreads["r1b"] = spreads["r1a"]
    spreads["mirror_b"] = spreads["output"] = spreads["mirror_a"]
    budget = {cause: abs(weights[cause]) * spreads[cause] for cause in weights}

    mirror_gate = design.mirror.gate_area_um2 + design.mirror.width_um * design.mirror.cascode_length_um
    areas = {
        "hbt": design.instances_a * hbt_pitch_area_um2(data, rules, design.nx_a)
        + design.instances_b * hbt_pitch_area_um2(data, rules, design.nx_b),
        "resistors": float(2 * resistor_area_um2(design.r1.width_um, design.r1.leg_length_um, design.r1.legs)
                           + resistor_area_um2(design.r2.width_um, design.r2.leg_length_um, design.r2.legs)),
        "mos": rules.mos_area_factor * 3 * mirror_gate + amplifier_area_um2(rules, design.pair, design.load),
    }
    areas["total"] = sum(areas.values())
    found = ReferenceSizing(design, point, (point.vbe_a_v / point.r1_ohm) / point.ptat_current_a, weights,
                            spreads, budget, areas, rules.sigma_limit)
    if found.sigma > rules.sigma_limit:
        found.failures.append(f"sigma of c1 {found.sigma:.4%} is above the limit of {rules.sigma_limit:.4%}")
    if gate_v > rules.mos_gate_max_v:
        found.failures.append(f"an amplifier device needs Vgs = {gate_v:.3f} V, above {rules.mos_gate_max_v:g} V")
    low, _ = data.vbe_range_v
    for name, value in (("QA", point.vbe_a_v), ("QB", point.vbe_b_v)):
        if value < low:
            found.notes.append(f"{name} runs at Vbe = {value:.3f} V, below the {low:g} V of the kit's stated "
                               "model range")
    return found


def size_reference(table, rules=RULES, corners=(), folder=RUNS):
    """Run the operating points, search the grid and assess the core found; returns it and the data."""
    data = operating_data(table, rules, corners, folder)
    return search(data, table, rules), data


# SCHEMATIC CORE

def core_lines(design, prefix="", offset_v=0.0, mirror_error=0.0):
    """One core of kit npn13G2 and rppd with an ideal amplifier and mirror; V{prefix}s carries branch A.

    The amplifier holds V(A) = V(B) + offset_v, and branch B gets (1 + mirror_error) times
    the current of branch A.
    """
    a, b, c, control, shifted, sense = (f"{prefix}{node}" for node in ("a", "b", "c", "ctl", "bo", "sa"))
    ceiling = CORE_CEILING * design.branch_current_a
    lines = [f"X{prefix}qa{index} {a} {a} 0 0 {HBT_DEVICE} Nx={design.nx_a}" for index in range(design.instances_a)]
    lines += [f"X{prefix}qb{index} {c} {c} 0 0 {HBT_DEVICE} Nx={design.nx_b}" for index in range(design.instances_b)]
    lines += [
        f"X{prefix}r1a {a} 0 0 {RESISTOR_DEVICE} {design.r1.parameters()}",
        f"X{prefix}r1b {b} 0 0 {RESISTOR_DEVICE} {design.r1.parameters()}",
        f"X{prefix}r2 {b} {c} 0 {RESISTOR_DEVICE} {design.r2.parameters()}",
        f"V{prefix}os {shifted} {b} {offset_v:.12g}",
        f"E{prefix}amp {control} 0 {a} {shifted} {CORE_GAIN:g}",
        f"V{prefix}s vdd {sense} 0",
        f"B{prefix}a {sense} {a} I = {ceiling:.12g} / (1 + exp(-v({control}) / {CORE_SLOPE_V:g}))",
        f"B{prefix}b vdd {b} I = {ceiling * (1 + mirror_error):.12g} / (1 + exp(-v({control}) / {CORE_SLOPE_V:g}))",
    ]
    return lines


def check_running(current, design, where):
    ceiling = CORE_CEILING * design.branch_current_a
    if not 0 < current < 0.9 * ceiling:
        raise FrastError(f"the schematic core {where} settled at {current:.3g} A, against the ideal mirror's "
                         f"ceiling of {ceiling:.3g} A")
    return current


def run_core(design, corner, folder=RUNS / "core", offset_v=0.0, mirror_error=0.0):
    """Branch current in A of the schematic core at a corner."""
    lines = sizing.deck_head(f"reference core at {corner.name}", corner.process, corner.vdd_v, corner.temperature_c,
                             hbt=corner.hbt, res=corner.res)
    lines += core_lines(design, "", offset_v, mirror_error)
    control = ["op", "echo c1 = $&i(Vs)"]
    figures = ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), folder, "core",
                          expect=["c1"])
    return check_running(figures["c1"], design, f"at {corner.name}")


def run_core_draws(design, draws, seed, folder=RUNS / "draws", corner=TYPICAL):
    """Branch currents in A of draws independent cores in the mismatch sections, one operating point."""
    lines = sizing.deck_head("reference core draws", corner.process, corner.vdd_v, corner.temperature_c,
                             mismatch=True, seed=seed, hbt=corner.hbt, res=corner.res)
    control = ["op"]
    for index in range(draws):
        lines += core_lines(design, f"d{index}_")
        control.append(f"echo draw{index} = $&i(Vd{index}_s)")
    names = [f"draw{index}" for index in range(draws)]
    figures = ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), folder, "draws",
                          expect=names)
    return [check_running(figures[name], design, f"in draw {index} of seed {seed}") for index, name in enumerate(names)]
