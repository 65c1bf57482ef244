import itertools
import math
from dataclasses import dataclass

import numpy

from frast import FrastError, ngspice, sizing

# Gate sweep of the follower decks, in V past the source.
GATE_SWEEP_V = (0.0, 2.2, 0.002)
CURRENT_FLOOR_A = 1e-9


@dataclass(frozen=True)
class FollowerDevice:
    device: str
    width_um: float
    length_um: float

    @property
    def label(self):
        return f"{self.device} {self.width_um:g}/{self.length_um:g} um"


@dataclass(frozen=True)
class FollowerPoint:
    """A source follower at one drain current. gate_source_v is a magnitude; conductance_s is gm + gmb."""
    current_a: float
    gate_source_v: float
    conductance_s: float
    gate_capacitance_f: float


@dataclass(frozen=True)
class RegulatedLoop:
    """The HBT side of a regulated diode at its fastest point.

    transconductance_s is that of the regulated position seen from its base, base_capacitance_f
    the capacitance of the base node, and base_conductance_s any conductance at the base node
    other than the follower's (QO's emitter at node E).
    """
    name: str
    transconductance_s: float
    base_capacitance_f: float
    base_conductance_s: float


@dataclass(frozen=True)
class Follower:
    """One regulated-diode driver: a pMOS follower from the collector onto the gate of an nMOS follower."""
    nmos: FollowerDevice
    nmos_point: FollowerPoint
    pmos: FollowerDevice
    pmos_point: FollowerPoint

    @property
    def collector_to_base_v(self):
        """Collector voltage over the base: the nMOS Vgs less the pMOS Vsg."""
        return self.nmos_point.gate_source_v - self.pmos_point.gate_source_v


# FOLLOWER OPERATING POINTS

def follower_points(devices, currents_a, source_v, vdd, process, temperature_c, folder):
    """Each device as a source follower at each current: Vgs, gm + gmb and the gate capacitance.

    An nMOS has its drain at VDD, its source held at source_v and its bulk at VSS. A pMOS has its
    drain at VSS and its bulk tied to its source, as in its own NWell. One gate sweep a deck;
    the points are interpolated at the currents.
    """
    start, stop, step = GATE_SWEEP_V
    lines = sizing.deck_head("source follower points", process, vdd, temperature_c)
    lines.append(f"Vsweep sweep 0 {start:g}")
    saves, control, vectors = [], [f"dc Vsweep {start:g} {stop:g} {step:g}"], []
    for index, device in enumerate(devices):
        if device.device == "sg13_hv_nmos":
            lines.append(f"Bg{index} g{index} 0 V = v(sweep) + {source_v:g}")
            lines.append(f"XF{index} vdd g{index} s{index} 0 {device.device} "
                         f"w={device.width_um:g}u l={device.length_um:g}u")
        elif device.device == "sg13_hv_pmos":
            lines.append(f"Bg{index} g{index} 0 V = {source_v:g} - v(sweep)")
            lines.append(f"XF{index} 0 g{index} s{index} s{index} {device.device} "
                         f"w={device.width_um:g}u l={device.length_um:g}u")
        else:
            raise FrastError(f"no follower is known for device '{device.device}'")
        lines.append(f"Vs{index} s{index} 0 {source_v:g}")
        node = f"n.xf{index}.n{device.device}"
        saves += [f"@{node}[gm]", f"@{node}[gmb]", f"@{node}[cgg]"]
        control += [f"let current{index} = abs(i(Vs{index}))",
                    f"let conductance{index} = @{node}[gm] + @{node}[gmb]",
                    f"let capacitance{index} = @{node}[cgg]"]
        vectors += [f"current{index}", f"conductance{index}", f"capacitance{index}"]
    lines += [".save " + " ".join(saves[first:first + 6]) for first in range(0, len(saves), 6)]
    lines += [".save v(sweep)"] + [f".save i(Vs{index})" for index in range(len(devices))]
    columns = sizing.run_table(lines, control, ["v(sweep)"] + vectors, folder, "followers")

    sweep = numpy.array(columns["v(sweep)"])
    results = []
    for index, device in enumerate(devices):
        # Junction leakage of a few fA makes the current dip near zero gate drive.
        current = numpy.array(columns[f"current{index}"])
        conducting = current > CURRENT_FLOOR_A
        if numpy.any(numpy.diff(current[conducting]) <= 0):
            raise FrastError(f"the drain current of {device.label} does not rise along the gate sweep in {folder}")
        sweep_on = sweep[conducting]
        current = current[conducting]
        points = []
        for target in currents_a:
            if not current[0] < target < current[-1]:
                raise FrastError(f"{device.label} does not carry {target * 1e6:g} uA within a gate sweep "
                                 f"of {stop:g} V at source {source_v:g} V ({process}, {vdd:g} V)")
            conductance = numpy.array(columns[f"conductance{index}"])[conducting]
            capacitance = numpy.array(columns[f"capacitance{index}"])[conducting]
            points.append(FollowerPoint(
                current_a=target,
                gate_source_v=float(numpy.interp(target, current, sweep_on)),
                conductance_s=float(numpy.interp(target, current, conductance)),
                gate_capacitance_f=float(numpy.interp(target, current, capacitance))))
        results.append(points)
    return results


def capacitance_density(device, gate_v, process, vdd, temperature_c, folder):
    """Gate capacitance in F per um2 of a pMOS capacitor: source, drain and bulk at VDD, gate at gate_v."""
    if device.device != "sg13_hv_pmos":
        raise FrastError(f"no MOS capacitor is known for device '{device.device}'")
    node = f"n.xc.n{device.device}"
    lines = sizing.deck_head("MOS capacitor", process, vdd, temperature_c)
    lines += [f"VG g 0 {gate_v:g}", f"XC vdd g vdd vdd {device.device} w={device.width_um:g}u l={device.length_um:g}u",
              f".save @{node}[cgg]", ".control", "op", f"echo capacitance = $&@{node}[cgg]", ".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), folder, "capacitor", expect=["capacitance"])
    return figures["capacitance"] / (device.width_um * device.length_um)


# STABILITY AND COMPENSATION

def follower_delay(loop, follower):
    """Time constant of the follower chain: the base node, then the nMOS gate on the pMOS source."""
    base = loop.base_capacitance_f / (follower.nmos_point.conductance_s + loop.base_conductance_s)
    gate = follower.nmos_point.gate_capacitance_f / follower.pmos_point.conductance_s
    return base + gate


def collector_capacitance(loop, follower, ratio):
    """The smallest collector capacitance that keeps the follower chain `ratio` times faster than the loop.

    This is the plan's rule C >= 2 gm C_base / gm_follower for ratio = 2, with the pMOS stage's
    own time constant added to the follower's.
    """
    return ratio * loop.transconductance_s * follower_delay(loop, follower)


# HBT POSITIONS

@dataclass(frozen=True)
class HbtCurve:
    """Small-signal figures of one HBT instance against its collector current.

    emitter_capacitance_f is the base-emitter capacitance with the diffusion part, and
    collector_capacitance_f the base-collector one. Between the points gm is interpolated
    in log-log, as it is nearly proportional to the current, and the capacitances in the
    logarithm of the current.
    """
    currents_a: tuple
    transconductance_s: tuple
    emitter_capacitance_f: tuple
    collector_capacitance_f: tuple

    def at(self, current_a):
        if not self.currents_a[0] <= current_a <= self.currents_a[-1]:
            raise FrastError(f"{current_a * 1e9:.3g} nA an instance lies outside the HBT points "
                             f"({self.currents_a[0] * 1e9:.3g} to {self.currents_a[-1] * 1e9:.3g} nA)")
        where = math.log(current_a)
        logs = numpy.log(self.currents_a)
        gm = math.exp(numpy.interp(where, logs, numpy.log(self.transconductance_s)))
        return (gm,) + tuple(float(numpy.interp(where, logs, values)) for values in
                             (self.emitter_capacitance_f, self.collector_capacitance_f))


@dataclass(frozen=True)
class Position:
    """A loop position of `instances` separate instances sharing `current_a`."""
    transconductance_s: float
    emitter_capacitance_f: float
    collector_capacitance_f: float


def position(curve, instances, current_a):
    gm, emitter, collector = curve.at(current_a / instances)
    return Position(gm * instances, emitter * instances, collector * instances)


# LOOP TIME CONSTANTS

@dataclass(frozen=True)
class NodeA:
    """The NUM path's first node: the capacitance at node A, and the gain of DX's follower chain from A
    to node P, where QY's emitter loads the nMOS follower."""
    capacitance_f: float
    follower_gain: float


def follower_gain(nmos_conductance_s, load_conductance_s):
    return nmos_conductance_s / (nmos_conductance_s + load_conductance_s)


def num_delay(curve, counts, ix_a, iy_a, collector_y_f, node_a):
    """Lag of the NUM path: the DX loop at node A, then the DY loop moving node B after P.

    DX moves P by the follower gain times the swing of A, so node A settles with C_A over QX's gm times
    that gain. QY's emitter sits on P, which the DX loop holds as QX's diode would, so the DY loop sees
    QY's transconductance degenerated by QX's.
    """
    qx = position(curve, counts.qx, ix_a)
    qy = position(curve, counts.qy, iy_a)
    first = node_a.capacitance_f / (qx.transconductance_s * node_a.follower_gain)
    degenerated = 1.0 / (1.0 / qy.transconductance_s + 1.0 / qx.transconductance_s)
    return first + collector_y_f / degenerated


def den_delay(curve, counts, iw_a, collector_w_f):
    """Lag of the DEN path: the DW loop moving node E."""
    return collector_w_f / position(curve, counts.qw, iw_a).transconductance_s


def lags(curve, counts, points, iy_a, collector_y_f, collector_w_f, node_a):
    """DEN path lag over NUM path lag, in s, at each (Ix, Iw) point."""
    return [den_delay(curve, counts, iw, collector_w_f) - num_delay(curve, counts, ix, iy_a, collector_y_f, node_a)
            for ix, iw in points]


# DRIVER SEARCH

@dataclass(frozen=True)
class DriverRules:
    """Targets and grids of the two regulated-diode drivers. Currents in A, capacitances in F, times in s.

    The stability ratio holds at each loop's fastest point, the lag limit over the h3 step,
    and collector_to_base_v bounds the collector over the base at the fastest point and the
    typical corner. tail_floor_a is what DW's nMOS follower keeps when QO takes the largest Iout.
    """
    stability_ratio: float
    lag_limit_s: float
    collector_to_base_v: tuple
    capacitance_step_f: float
    capacitance_span_f: float
    nmos: tuple
    pmos: tuple
    nmos_currents_a: tuple
    pmos_currents_a: tuple
    tail_floor_a: float


@dataclass(frozen=True)
class DriverOption:
    """One driver of a loop: its follower at the fastest point, the currents it costs and the capacitance it needs."""
    follower: Follower
    nmos_current_a: float
    pmos_current_a: float
    collector_minimum_f: float
    delay_s: float

    @property
    def cost_a(self):
        return self.nmos_current_a + self.pmos_current_a


@dataclass
class DriverDesign:
    dy: DriverOption
    dw: DriverOption
    collector_y_f: float
    collector_w_f: float
    lags_s: list
    rules: DriverRules
    dx: DriverOption
    node_a: NodeA

    @property
    def worst_lag_s(self):
        return max(abs(lag) for lag in self.lags_s)

    @property
    def meets_lag(self):
        return self.worst_lag_s <= self.rules.lag_limit_s


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def loop_options(loops, working_currents, nmos_points, pmos_points, rules, costs):
    """Every driver whose collector sits in the window, with the capacitance that its slowest case needs.

    loops pairs each RegulatedLoop with the offset of the nMOS working current from the option's
    current, so one option can be held at several points of the fastest region.
    """
    low, high = rules.collector_to_base_v
    options = []
    for (n_index, nmos), current, (p_index, pmos), pmos_current in itertools.product(
            enumerate(rules.nmos), costs, enumerate(rules.pmos), rules.pmos_currents_a):
        pmos_point = pmos_points[p_index][rules.pmos_currents_a.index(pmos_current)]
        followers = []
        for loop, offset in loops:
            working = current - offset
            if working not in working_currents:
                break
            point = nmos_points[n_index][working_currents.index(working)]
            followers.append((loop, Follower(nmos, point, pmos, pmos_point)))
        else:
            first = followers[0][1]
            if not low <= first.collector_to_base_v <= high:
                continue
            needs = [(collector_capacitance(loop, follower, rules.stability_ratio), follower_delay(loop, follower))
                     for loop, follower in followers]
            capacitance, delay = max(needs)
            options.append(DriverOption(first, current, pmos_current, round_up(capacitance, rules.capacitance_step_f),
                                        delay))
    return sorted(options, key=lambda option: (option.cost_a, option.collector_minimum_f,
                                               option.follower.nmos.width_um, option.follower.pmos.width_um))


def design(dy_options, dw_options, curve, counts, step_points, iy_a, rules, dx, node_a):
    """The cheapest pair of drivers that keeps the lag within its limit, or else the pair of least lag,
    with DX chosen before them and node A as it is drawn.

    C_W is the least that DW's stability asks. A larger C_Y slows the NUM path and can match part
    of the DW loop's lag, so C_Y is set from DY's least upwards, in steps, to the smallest worst lag.
    """
    for name, options in (("DY", dy_options), ("DW", dw_options)):
        if not options:
            low, high = rules.collector_to_base_v
            raise FrastError(f"no {name} driver on the grid keeps the collector within {low:g} to {high:g} V "
                             "of its base at the fastest point")

    worst_found = {}

    def worst(collector_y, collector_w):
        key = (round(collector_y * 1e18), round(collector_w * 1e18))
        if key not in worst_found:
            worst_found[key] = max(abs(lag) for lag in lags(curve, counts, step_points, iy_a, collector_y,
                                                            collector_w, node_a))
        return worst_found[key]

    centred_found = {}

    def centred(lowest, collector_w):
        key = (round(lowest * 1e18), round(collector_w * 1e18))
        if key not in centred_found:
            best = (lowest, worst(lowest, collector_w))
            for index in range(1, int(round(rules.capacitance_span_f / rules.capacitance_step_f)) + 1):
                value = lowest + index * rules.capacitance_step_f
                found = worst(value, collector_w)
                if found >= best[1]:
                    break
                best = (value, found)
            centred_found[key] = best
        return centred_found[key]

    # Cheapest pair within the lag limit, pruned by cost; else least lag
    best_meeting, least_lag = None, None
    cheapest_dy = min(option.cost_a for option in dy_options)
    for dw in dw_options:
        if best_meeting and dw.cost_a + cheapest_dy > best_meeting[0][0]:
            break
        for dy in dy_options:
            collector_y, lag = centred(dy.collector_minimum_f, dw.collector_minimum_f)
            if lag <= rules.lag_limit_s:
                key = (dw.cost_a + dy.cost_a, dw.collector_minimum_f + collector_y)
                if best_meeting is None or key < best_meeting[0]:
                    best_meeting = (key, dy, dw, collector_y)
                break
            key = (lag, dw.cost_a + dy.cost_a)
            if least_lag is None or key < least_lag[0]:
                least_lag = (key, dy, dw, collector_y)
    _, dy, dw, collector_y = best_meeting or least_lag
    found = lags(curve, counts, step_points, iy_a, collector_y, dw.collector_minimum_f, node_a)
    return DriverDesign(dy, dw, collector_y, dw.collector_minimum_f, found, rules, dx, node_a)
