import math
from dataclasses import dataclass, field
from pathlib import Path

from frast import FrastError, kit, matching, ngspice

# Widths and lengths of one instance for which the kit states its model, in um.
MODEL_RANGE = {
    "sg13_hv_pmos": {"width": (0.3, 10.0), "length": (0.4, 10.0)},
}

# Finite-difference steps of the operating points: relative current and gate offset in V.
CURRENT_STEP = 0.02
GATE_STEP_V = 0.005

# Candidates evaluated in one deck.
BATCH = 120


@dataclass(frozen=True)
class MirrorUnit:
    """One mirror unit: parallel chains from the supply, each of series mirror segments and one cascode."""
    device: str
    chains: int
    chain_width_um: float
    segments: int
    segment_length_um: float
    cascode_length_um: float

    @property
    def width_um(self):
        return self.chains * self.chain_width_um

    @property
    def length_um(self):
        return self.segments * self.segment_length_um

    @property
    def gate_area_um2(self):
        return self.width_um * self.length_um

    @property
    def instances(self):
        return self.chains * (self.segments + 1)

    def label(self):
        return (f"{self.chains} x {self.chain_width_um:g} um chains of {self.segments} x "
                f"{self.segment_length_um:g} um with a {self.cascode_length_um:g} um cascode")

    def check(self):
        if self.device not in MODEL_RANGE:
            raise FrastError(f"no model range is known for device '{self.device}'")
        if self.chains < 1 or self.segments < 1:
            raise FrastError(f"{self.label()}: a unit needs at least one chain and one segment")
        limits = MODEL_RANGE[self.device]
        sizes = {"chain width": (self.chain_width_um, "width"),
                 "segment length": (self.segment_length_um, "length"),
                 "cascode length": (self.cascode_length_um, "length")}
        for name, (value, kind) in sizes.items():
            low, high = limits[kind]
            if not low <= value <= high:
                raise FrastError(f"{self.label()}: {name} {value:g} um lies outside the kit's model "
                                 f"range of {low:g} to {high:g} um for {self.device}")


@dataclass(frozen=True)
class UnitGrid:
    """Candidate units, each with the fewest chains and segments of the grid that keep its instances in range."""
    chain_widths_um: tuple
    segment_lengths_um: tuple
    chains: tuple
    segments: tuple
    cascode_length_um: float

    def units(self, device):
        if device not in MODEL_RANGE:
            raise FrastError(f"no model range is known for device '{device}'")
        high_width = MODEL_RANGE[device]["width"][1]
        high_length = MODEL_RANGE[device]["length"][1]
        found = []
        for chains, fewer_chains in zip(sorted(self.chains), [0] + sorted(self.chains)):
            for width in self.chain_widths_um:
                if chains * width <= fewer_chains * high_width:
                    continue
                for segments, fewer_segments in zip(sorted(self.segments), [0] + sorted(self.segments)):
                    for length in self.segment_lengths_um:
                        if segments * length <= fewer_segments * high_length:
                            continue
                        found.append(MirrorUnit(device, chains, width, segments, length, self.cascode_length_um))
        return sorted(found, key=order)


def order(unit):
    """Smallest gate area first, then fewer instances, then the wider unit (lower Vsg)."""
    return (round(unit.gate_area_um2, 6), unit.instances, -unit.width_um, unit.chains, unit.segments)


@dataclass(frozen=True)
class MirrorRules:
    """Targets and conditions of one mirror unit. Currents in A, voltages in V.

    The sigma target holds at sigma_current_a, the headroom at full_current_a and the slow
    corner with the outputs at output_max_v, and input_vsg_max_v, when set, bounds the input
    unit's Vsg at full_current_a and the typical corner.
    """
    device: str
    sigma_target: float
    design_margin: float
    sigma_current_a: float
    full_current_a: float
    bench_output_v: float
    output_max_v: float
    typical_process: str
    typical_vdd_v: float
    slow_process: str
    slow_vdd_v: float
    temperature_c: float
    saturation_margin_v: float
    vcp_below_vdd_grid_v: tuple
    input_vsg_max_v: float = None

    @property
    def sigma_limit(self):
        """The largest predicted sigma that keeps the design margin."""
        return self.sigma_target / (1.0 + self.design_margin)

    def vcp_values(self):
        start, stop, step = self.vcp_below_vdd_grid_v
        count = int(round((stop - start) / step))
        return [round(start + index * step, 6) for index in range(count + 1)]


@dataclass
class Assessment:
    """What the sizing found for one candidate unit."""
    unit: MirrorUnit
    failures: list = field(default_factory=list)
    vcp_below_vdd_v: float = None
    vcp_window_v: tuple = None
    slow_margins_v: dict = None
    slow_vsg_v: float = None
    vsg_v: dict = None
    gm_over_id: float = None
    gate_weights: tuple = None
    mismatch: matching.UnitMismatch = None
    pelgrom_sigma: float = None

    @property
    def meets(self):
        return not self.failures

    @property
    def sigma(self):
        return self.mismatch.total if self.mismatch else None


# NETLISTS

def unit_lines(unit, prefix, drain, gate, cascode_gate, supply, gate_nodes=None):
    """Instances of one unit; gate_nodes, if given, are the gates of chain 0's segments from the supply end."""
    lines = []
    for chain in range(unit.chains):
        source = supply
        for segment in range(unit.segments):
            node = f"{prefix}_{chain}_{segment}"
            segment_gate = gate_nodes[segment] if gate_nodes and chain == 0 else gate
            lines.append(f"X{prefix}m{chain}s{segment} {node} {segment_gate} {source} {supply} {unit.device} "
                         f"w={unit.chain_width_um:g}u l={unit.segment_length_um:g}u")
            source = node
        lines.append(f"X{prefix}c{chain} {drain} {cascode_gate} {source} {supply} {unit.device} "
                     f"w={unit.chain_width_um:g}u l={unit.cascode_length_um:g}u")
    return lines


def device_node(prefix, unit, part):
    """Name of chain 0's top mirror segment or cascode inside the kit's subcircuit."""
    if part == "mirror":
        return f"n.x{prefix}m0s{unit.segments - 1}.n{unit.device}"
    return f"n.x{prefix}c0.n{unit.device}"


def deck_head(title, process, vdd, temperature, mismatch=False, seed=None, hbt="typ", res="typ"):
    """Title, options, temperature and the kit's corner sections, and a supply unless vdd is None."""
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    # Sparse 1.3 spends most of a deck of many units in reordering, so we ask for KLU.
    lines.append(".option klu reltol=1e-6")
    lines.append(f".temp {temperature:g}")
    lines += kit.corner_lib_lines(process=process, hbt=hbt, res=res, mismatch=mismatch)
    if vdd is not None:
        lines.append(f"VDD vdd 0 {vdd:g}")
    return lines


def pwl(points):
    return "pwl(v(step), " + ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(points)) + ")"


def run_table(lines, control, vectors, folder, name):
    """Run a deck whose control part ends in a sweep and return the named vectors as lists."""
    table = f"{name}.table"
    control = control + ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                         f"wrdata {table} " + " ".join(vectors)]
    ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), folder, name)
    path = Path(folder) / table
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        header, values = rows[0], [[float(value) for value in row] for row in rows[1:]]
    except (OSError, IndexError, ValueError) as error:
        raise FrastError(f"cannot read the table {path} that ngspice wrote: {error}") from None
    columns = {key: [row[index] for row in values] for index, key in enumerate(header)}
    missing = [vector for vector in vectors if vector not in columns]
    if missing:
        raise FrastError(f"the table {path} has no column {missing[0]}")
    return columns


def one_chain(unit):
    """The chains of a unit are equal, so one chain at its share of the current stands for the unit."""
    return MirrorUnit(unit.device, 1, unit.chain_width_um, unit.segments, unit.segment_length_um,
                      unit.cascode_length_um)


# HEADROOM

def headroom(units, rules, folder, process, vdd, current):
    """Saturation margins (Vds - Vdsat) over the VCP grid, and Vsg, at one corner and input current.

    Each candidate has an input chain as a diode and an output chain held at output_max_v.
    The margins are those of the top mirror segment and the cascode of each chain.
    """
    values = rules.vcp_values()
    start, stop, step = rules.vcp_below_vdd_grid_v
    lines = deck_head("mirror unit headroom", process, vdd, rules.temperature_c)
    lines.append(f"VCP vdd vcp {start:g}")
    lines.append(f"VNUM num 0 {rules.output_max_v:g}")
    saves, control, vectors = [], [f"dc VCP {start:g} {stop:g} {step:g}"], []
    for index, unit in enumerate(units):
        chain = one_chain(unit)
        lines += unit_lines(chain, f"a{index}", f"g{index}", f"g{index}", "vcp", "vdd")
        lines.append(f"I{index} g{index} 0 {current / unit.chains:.9g}")
        lines += unit_lines(chain, f"b{index}", "num", f"g{index}", "vcp", "vdd")
        for side, prefix in (("in", f"a{index}"), ("out", f"b{index}")):
            for part in ("mirror", "cascode"):
                device = device_node(prefix, chain, part)
                saves += [f"@{device}[vds]", f"@{device}[vdss]"]
                name = f"m{index}_{side}_{part}"
                control.append(f"let {name} = @{device}[vds] - @{device}[vdss]")
                vectors.append(name)
        control.append(f"let vsg{index} = v(vdd) - v(g{index})")
        vectors.append(f"vsg{index}")
    lines += [".save " + " ".join(saves[first:first + 8]) for first in range(0, len(saves), 8)]
    lines += [".save v(vdd)"] + [f".save v(g{index})" for index in range(len(units))]
    columns = run_table(lines, control, vectors, folder, "headroom")
    if len(columns["vsg0"]) != len(values):
        raise FrastError(f"the headroom sweep in {folder} has {len(columns['vsg0'])} points, not {len(values)}")
    results = []
    for index in range(len(units)):
        names = {f"{side}_{part}": f"m{index}_{side}_{part}" for side in ("in", "out") for part in ("mirror", "cascode")}
        margins = [{key: columns[name][point] for key, name in names.items()} for point in range(len(values))]
        results.append((margins, columns[f"vsg{index}"]))
    return values, results


def choose_vcp(values, margins, rules):
    """The lowest VCP offset of the grid at which every device holds its margin, and the window.

    The mirror needs the offset at the full current and the slow corner, while the input
    cascode loses its own margin as the current falls, so we take the low end of the window.
    """
    window = [index for index, point in enumerate(margins) if min(point.values()) >= rules.saturation_margin_v]
    if not window:
        return None, None
    return window[0], (values[window[0]], values[window[-1]])


# OPERATING POINTS AT THE TYPICAL CORNER

def typical_points(units, vcps, rules, folder):
    """Vsg, gm/ID and the gate weight of each segment, from one input chain as a diode.

    One DC sweep of a step source walks through the operating points so that each starts
    from the one before: the sigma current, that current up and down by CURRENT_STEP, each
    segment's gate up and down by GATE_STEP_V, and the full current last.
    """
    steps = max(unit.segments for unit in units)
    points = 3 + 2 * steps + 1
    lines = deck_head("mirror unit operating points", rules.typical_process, rules.typical_vdd_v,
                      rules.temperature_c)
    lines.append("Vstep step 0 0")
    control, vectors = [f"dc Vstep 0 {points - 1} 1"], []
    for index, (unit, vcp) in enumerate(zip(units, vcps)):
        chain = one_chain(unit)
        prefix = f"a{index}"
        gates = [f"{prefix}_g{segment}" for segment in range(unit.segments)]
        lines.append(f"VCP{index} vdd vcp{index} {vcp:g}")
        lines += unit_lines(chain, prefix, f"g{index}", f"g{index}", f"vcp{index}", "vdd", gates)
        for segment, gate in enumerate(gates):
            offsets = [0.0] * points
            offsets[3 + 2 * segment] = GATE_STEP_V
            offsets[4 + 2 * segment] = -GATE_STEP_V
            lines.append(f"B{prefix}o{segment} {gate} g{index} V = {pwl(offsets)}")
        current = rules.sigma_current_a / unit.chains
        currents = [current, current * (1 + CURRENT_STEP), current * (1 - CURRENT_STEP)]
        currents += [current] * (2 * steps) + [rules.full_current_a / unit.chains]
        lines.append(f"B{index} g{index} 0 I = {pwl(currents)}")
        control.append(f"let vsg{index} = v(vdd) - v(g{index})")
        vectors.append(f"vsg{index}")
    columns = run_table(lines, control, vectors, folder, "points")
    results = []
    for index, unit in enumerate(units):
        vsg = columns[f"vsg{index}"]
        if len(vsg) != points:
            raise FrastError(f"the operating point sweep in {folder} has {len(vsg)} points, not {points}")
        gm_over_id = math.log((1 + CURRENT_STEP) / (1 - CURRENT_STEP)) / (vsg[1] - vsg[2])

        # A higher gate on one segment costs the chain current, which the diode restores through Vsg.
        weights = tuple(gm_over_id * (vsg[3 + 2 * segment] - vsg[4 + 2 * segment]) / (2 * GATE_STEP_V)
                        for segment in range(unit.segments))
        results.append({"vsg": {rules.sigma_current_a: vsg[0], rules.full_current_a: vsg[-1]},
                        "gm_over_id": gm_over_id, "weights": weights})
    return results


def gm_over_id_points(unit, vcp_below_vdd_v, currents_a, process, vdd, temperature, folder):
    """gm/ID of a unit as a diode at each current, from one sweep that steps each current up and down."""
    steps = []
    for current in currents_a:
        share = current / unit.chains
        steps += [share * (1 + CURRENT_STEP), share * (1 - CURRENT_STEP)]
    lines = deck_head("mirror unit gm/ID", process, vdd, temperature)
    lines += ["Vstep step 0 0", f"VCP vdd vcp {vcp_below_vdd_v:g}"]
    lines += unit_lines(one_chain(unit), "a", "g", "g", "vcp", "vdd")
    lines.append(f"B0 g 0 I = {pwl(steps)}")
    columns = run_table(lines, [f"dc Vstep 0 {len(steps) - 1} 1", "let vsg = v(vdd) - v(g)"], ["vsg"], folder,
                        "gm_over_id")
    vsg = columns["vsg"]
    if len(vsg) != len(steps):
        raise FrastError(f"the gm/ID sweep in {folder} has {len(vsg)} points, not {len(steps)}")
    spread = math.log((1 + CURRENT_STEP) / (1 - CURRENT_STEP))
    return [spread / (vsg[2 * index] - vsg[2 * index + 1]) for index in range(len(currents_a))]


# ASSESSMENT AND SEARCH

def assess(units, rules, folder, parameters):
    """Assess candidate units against the rules, in the order given, with the device's fitted matching."""
    folder = Path(folder)
    found = [Assessment(unit) for unit in units]
    for item in found:
        item.unit.check()

    # Terms that need no operating point
    for item in found:
        unit = item.unit
        floor = matching.unit_sigma(parameters, unit.chains, unit.chain_width_um, unit.segments,
                                    unit.segment_length_um, [0.0] * unit.segments).total
        if floor > rules.sigma_limit:
            item.failures.append(f"beta, width and length terms alone give {floor:.3%}, "
                                 f"above the limit of {rules.sigma_limit:.3%}")
    open_items = [item for item in found if item.meets]

    # Headroom at the slow corner
    if open_items:
        values, results = headroom([item.unit for item in open_items], rules, folder / "headroom",
                                   rules.slow_process, rules.slow_vdd_v, rules.full_current_a)
        for item, (margins, vsg) in zip(open_items, results):
            best, window = choose_vcp(values, margins, rules)
            if best is None:
                worst = max(margins, key=lambda point: min(point.values()))
                item.failures.append(f"no VCP on the grid keeps every device {rules.saturation_margin_v:g} V "
                                     f"into saturation at the slow corner (best smallest margin "
                                     f"{min(worst.values()):.3f} V)")
                continue
            item.vcp_below_vdd_v = values[best]
            item.vcp_window_v = window
            item.slow_margins_v = margins[best]
            item.slow_vsg_v = vsg[best]
    open_items = [item for item in found if item.meets]

    # Operating points and mismatch at the typical corner
    if open_items:
        results = typical_points([item.unit for item in open_items], [item.vcp_below_vdd_v for item in open_items],
                                 rules, folder / "points")
        for item, result in zip(open_items, results):
            unit = item.unit
            item.vsg_v = result["vsg"]
            item.gm_over_id = result["gm_over_id"]
            item.gate_weights = result["weights"]
            item.mismatch = matching.unit_sigma(parameters, unit.chains, unit.chain_width_um, unit.segments,
                                                unit.segment_length_um, result["weights"])
            item.pelgrom_sigma = matching.pelgrom_sigma(parameters, item.gm_over_id, unit.width_um, unit.length_um)
            if item.sigma > rules.sigma_limit:
                item.failures.append(f"sigma {item.sigma:.4%} at {rules.sigma_current_a * 1e6:g} uA is above "
                                     f"the limit of {rules.sigma_limit:.4%}")
            full = item.vsg_v[rules.full_current_a]
            if rules.input_vsg_max_v is not None and full > rules.input_vsg_max_v:
                item.failures.append(f"Vsg {full:.3f} V at {rules.full_current_a * 1e6:g} uA is above "
                                     f"{rules.input_vsg_max_v:g} V")
    return found


def size_unit(rules, grid, folder, parameters):
    """The candidate of smallest gate area that meets the rules, and how many were assessed."""
    candidates = grid.units(rules.device)
    for start in range(0, len(candidates), BATCH):
        batch = candidates[start:start + BATCH]
        found = assess(batch, rules, Path(folder) / f"batch{start // BATCH}", parameters)
        for offset, item in enumerate(found):
            if item.meets:
                return item, start + offset + 1
    raise FrastError(f"no unit on the grid meets a sigma of {rules.sigma_limit:.3%} with the headroom rules; "
                     f"{len(candidates)} candidates were assessed")


# MONTE CARLO CHECK

def monte_carlo_pairs(unit, vcp_below_vdd_v, rules, pairs, seed, folder):
    """Relative error of the output unit against the input unit in each of many independent pairs.

    Every instance draws its own mismatch, so one operating point gives one draw per pair.
    """
    lines = deck_head("mirror unit pairs", rules.typical_process, rules.typical_vdd_v, rules.temperature_c,
                      mismatch=True, seed=seed)
    lines.append(f"VCP vdd vcp {vcp_below_vdd_v:g}")
    control = ["op"]
    for index in range(pairs):
        lines += unit_lines(unit, f"a{index}", f"g{index}", f"g{index}", "vcp", "vdd")
        lines.append(f"I{index} g{index} 0 {rules.sigma_current_a:.9g}")
        lines += unit_lines(unit, f"b{index}", f"o{index}", f"g{index}", "vcp", "vdd")
        lines.append(f"VOUT{index} o{index} 0 {rules.bench_output_v:g}")
        control.append(f"echo pair{index} = $&i(VOUT{index})")
    figures = ngspice.run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]),
                          folder, "pairs", expect=[f"pair{index}" for index in range(pairs)])
    return [figures[f"pair{index}"] / rules.sigma_current_a - 1.0 for index in range(pairs)]
