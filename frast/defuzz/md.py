from frast import FrastError, calibrate, settle, trim, xschem
from frast.defuzz import cref, devices
from frast.defuzz.devices import NMOS, PMOS, Group, mos, npn, pmos_unit

# Node A is NUM and node W is DEN. B, E, YF and WF take the follower currents of cref.
PORTS = ["VDD", "VSS", "NUM", "DEN", "Y", "B", "E", "YF", "WF", "OUT", "VCPO", "VCN", "READY"]
SYMBOL_LEFT = ["VDD", "NUM", "DEN", "Y", "READY", "VSS"]


# CIRCUIT

def groups(sizes):
    if "md" not in sizes:
        raise FrastError("the sizing table has no [md] table; `frast size` (make size) writes it")
    loop, drive, table, output = sizes["hbt_loop"], sizes["drivers"], sizes["md"], sizes["output_mirror"]
    nx = loop["nx"]
    found = []

    # LOOP
    found.append(Group("QX: plain diode on node A, carries Ix",
                       [npn(f"QX{index}", "NUM", "NUM", "VSS", nx) for index in range(1, loop["qx"] + 1)]))
    found.append(Group("QY: from node A to Y, carries Iy",
                       [npn(f"QY{index}", "Y", "B", "NUM", nx) for index in range(1, loop["qy"] + 1)]))
    found.append(Group("QW: from VSS to W, carries Iw",
                       [npn(f"QW{index}", "DEN", "E", "VSS", nx) for index in range(1, loop["qw"] + 1)]))
    found.append(Group("QO: from node E to the clamp, carries Iout",
                       [npn(f"QO{index}", "oc", "B", "E", nx) for index in range(1, loop["qo"] + 1)]))

    # DRIVERS
    # Each pMOS follower sits in its own NWell, tied to its source.
    followers = [
        mos("MDYP", PMOS, "VSS", "Y", "YF", drive["dy_pmos_width_um"], drive["dy_pmos_length_um"], bulk="YF"),
        mos("MDYN", NMOS, "VDD", "YF", "B", drive["dy_nmos_width_um"], drive["dy_nmos_length_um"]),
        mos("MDWP", PMOS, "VSS", "DEN", "WF", drive["dw_pmos_width_um"], drive["dw_pmos_length_um"], bulk="WF"),
        mos("MDWN", NMOS, "VDD", "WF", "E", drive["dw_nmos_width_um"], drive["dw_nmos_length_um"]),
    ]
    found.append(Group("DY and DW: pMOS follower from the collector onto an nMOS follower to the base", followers))

    # COMPENSATION
    size = (table["capacitor_width_um"], table["capacitor_length_um"])
    capacitors = [mos(f"MCY{index}", PMOS, "VDD", "Y", "VDD", *size)
                  for index in range(1, table["capacitor_y_units"] + 1)]
    capacitors += [mos(f"MCW{index}", PMOS, "VDD", "DEN", "VDD", *size)
                   for index in range(1, table["capacitor_w_units"] + 1)]
    found.append(Group("compensation at Y and W: hv pMOS gates in inversion to VDD", capacitors))

    # OUTPUT
    clamp = [mos(f"MCL{index}", NMOS, "oin", "VCN", "oc", table["clamp_width_um"], table["clamp_length_um"])
             for index in range(1, table["clamp_units"] + 1)]
    found.append(Group("clamp: holds QO's collector near VCN less a Vgs", clamp))
    unit = {"chains": output["chains"], "segments": output["mirror_segments"], "width_um": output["chain_width_um"],
            "segment_length_um": output["mirror_segment_length_um"], "cascode_length_um": output["cascode_length_um"]}
    mirror = pmos_unit("PI", "oin", "oin", "VCPO", unit, diode=True)
    mirror += pmos_unit("PO", "OUT", "oin", "VCPO", unit)
    found.append(Group("output mirror: 1:1 wide-swing cascode on VCPO", mirror))

    # POWER-UP CLAMPS
    # Until bias ready, switches hold Y at node A, W at VSS and QO's collector at node E.
    switch = (table["switch_width_um"], table["switch_length_um"])
    clamps = [mos("MRIP", PMOS, "ready_n", "READY", "VDD", table["inverter_pmos_width_um"],
                  table["inverter_length_um"]),
              mos("MRIN", NMOS, "ready_n", "READY", "VSS", table["inverter_nmos_width_um"],
                  table["inverter_length_um"]),
              mos("MHY", NMOS, "Y", "ready_n", "NUM", *switch),
              mos("MHW", NMOS, "DEN", "ready_n", "VSS", *switch),
              mos("MHO", NMOS, "oc", "ready_n", "E", *switch)]
    found.append(Group("power-up clamps: on until bias ready", clamps))
    return found


def spice_subcircuit(sizes, name="md"):
    return devices.subcircuit(name, PORTS, groups(sizes))


def schematic(sizes):
    return devices.schematic(PORTS, groups(sizes))


def write_views(sizes, schematic_path, symbol_path, netlist_path):
    xschem.write_cell_views(schematic(sizes), "md", PORTS, SYMBOL_LEFT, schematic_path, symbol_path, netlist_path)


# BENCHES

C1_A = 5e-6
FULL_SCALE_A = 25e-6
IW_A = 10e-6
IX_A = (10e-6, 20e-6, 30e-6, 40e-6, 50e-6)
OUT_V = 1.2
OUT_LOW_V = 0.5
OUT_HEADROOM_V = 0.8
SETTLE_BAND = 0.01

HEAD = """.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.option klu noinit method=gear"""

REFERENCE = "xref VDD 0 T0 T1 T2 T3 ry ra VCP_IN VCP_OUT VCPO VCN B YF E WF READY cref"
DUT = "xdut VDD 0 NUM DEN Y B E YF WF OUT VCPO VCN READY md"

# Largest Vce of any npn13G2, as (collector, emitter) nets of the bench; an emitter of None is VSS.
HBT_NODES = (("NUM", None), ("Y", "NUM"), ("DEN", None), ("xdut.oc", "E")) + tuple(
    (f"xref.{collector}", f"xref.{emitter}" if emitter else None) for collector, emitter in cref.HBT_NODES)


def vce_expression(nodes=HBT_NODES):
    terms = [f"v({collector})" + (f" - v({emitter})" if emitter else "") for collector, emitter in nodes]
    expression = f"({terms[0]})"
    for term in terms[1:]:
        expression = f"max({expression}, ({term}))"
    return expression


def head(cells):
    return [HEAD] + [f".include ../cells/{cell}.spice" for cell in cells]


def reference_lines(code):
    """cref at a fixed code, with ammeters on Iy into Y (vy) and out of node A (va)."""
    bits = 4
    lines = [REFERENCE, "vy ry Y 0", "va NUM ra 0"]
    lines += [f"vt{bit} T{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(bits)]
    return lines


def design_trim(sizes):
    return trim.BinaryTrim(sizes["trim"]["bits"], sizes["trim"]["base_units"])


def code_lines(bits, code, supply):
    """Control lines that set the trim sources vt0 to vt3 to the bits of the vector `code`."""
    lines = [f"let code_rest = {code}"]
    for bit in reversed(range(bits)):
        lines += [f"let code_bit = code_rest ge {2 ** bit}",
                  f"let code_rest = code_rest - {2 ** bit} * code_bit",
                  f"let code_level = {supply} * code_bit",
                  f"alter vt{bit} dc = $&code_level"]
    return lines


# Points of md_dc, each held for POINT_HOLD_NS in one transient from the operating point and read
# READ_BEFORE_NS before the next. A DC sweep of cref and md together needed gmin stepping at every
# point, even for 1 uA of Ix, at about 5 s a point, with KLU or with the default solver and with the
# options that we tried. The calibration stops the transient after its five points, sets the code and
# goes on, and the copies of Iy get CODE_SETTLE_NS to settle at the new code, as in cref_copy.
POINT_HOLD_NS = 400
POINT_EDGE_NS = 20
READ_BEFORE_NS = 10
CODE_SETTLE_NS = 4000
STEP_NS = 20

# The supply ramps up in POWER_RAMP_NS, and the inputs follow once bias ready is up. The operating point
# at full supply did not converge in 4 of 40 draws, even with starting guesses. With a reltol of 1e-3 the
# ramp stopped on a time step too small in QX, so the ramp runs at POWER_RELTOL and the points at the
# default.
POWER_RAMP_NS = 2000
INPUTS_NS = 5000
INPUTS_RAMP_NS = 500
POWERED_NS = 7500
FIRST_POINT_NS = 8000
POWER_RELTOL = 1e-5

# Starting guesses of the operating point for the loop's nodes, from the typical corner. Without them
# the operating point at the slow corner did not converge.
NODESET = {"NUM": 0.6, "Y": 1.45, "B": 1.2, "E": 0.6, "DEN": 0.95, "xdut.oc": 1.45, "YF": 1.8, "WF": 1.3}


def nodeset_line():
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in NODESET.items())


def source_pwl(points):
    """PWL of an independent source from (time in s, value) pairs; a value may be a brace expression.
    The simulator steps onto its corners, and it holds its last value."""
    return "pwl(" + " ".join(f"{time:.6g} {value if isinstance(value, str) else format(value, '.6g')}"
                             for time, value in points) + ")"


def point_starts(count, settled, first=0):
    """Start of each point in ns from `first`; the point `settled` is held CODE_SETTLE_NS longer."""
    starts, time = [], first
    for index in range(count):
        starts.append(time)
        time += POINT_HOLD_NS + (CODE_SETTLE_NS if index == settled else 0)
    return starts, time


def held_pwl(starts, values, powered=False):
    """PWL that holds each value from its start and moves to the next in POINT_EDGE_NS. A powered PWL
    is zero until INPUTS_NS and rises to its first value in INPUTS_RAMP_NS."""
    points = [(0.0, values[0])]
    if powered:
        points = [(0.0, 0), (INPUTS_NS * 1e-9, 0), ((INPUTS_NS + INPUTS_RAMP_NS) * 1e-9, values[0])]
    for index in range(1, len(values)):
        start = starts[index] * 1e-9
        points += [(start, values[index - 1]), (start + POINT_EDGE_NS * 1e-9, values[index])]
    return source_pwl(points)


def reading_lines(name, read_ns, signal="i(vout)"):
    """A vector of the signal read at the given times, each the last sample before its time."""
    lines = [f"let {name} = vector({len(read_ns)})", "let sample = vector(length(time))"]
    for index, read in enumerate(read_ns):
        lines.append(f"let {name}[{index}] = {signal}[vecmax(sample * (time le {read * 1e-9:.6g}))]")
    return lines


def reached_lines(time_ns, name):
    """Lines that set `name` to 1 if the transient ran past time_ns, and else say where it stopped."""
    return [f"let {name} = time[length(time) - 1] ge {time_ns * 1e-9:.6g}",
            f"if {name} = 0",
            "  let stopped = time[length(time) - 1]",
            f'  echo "the transient stopped at $&stopped s, before {time_ns:g} ns"',
            "end"]


def bench_dc(sizes):
    """cref and md: calibration at code 8, then Ix = 10 to 50 uA at Iw = 10 uA with OUT at 1.2 V, at
    VDD - 0.8 V and at 0.5 V, at the chosen code."""
    bits = sizes["trim"]["bits"]
    middle = calibrate.MIDDLE_CODE
    count = len(IX_A)
    # The calibration's five points, then OUT at 1.2 V, at VDD - 0.8 V with Ix falling, and at 0.5 V,
    # so that one input moves from one point to the next.
    currents = list(IX_A) * 2 + list(IX_A[::-1]) + list(IX_A)
    outputs = [OUT_V] * 2 * count + [f"{{vdd-{OUT_HEADROOM_V:g}}}"] * count + [OUT_LOW_V] * count
    starts, stop = point_starts(len(currents), count, FIRST_POINT_NS)
    read = [end - READ_BEFORE_NS for end in starts[1:] + [stop]]
    ideal = [value * C1_A / IW_A for value in IX_A]
    lines = ["md_dc: cref and md, calibrated at Ix = 10 and 50 uA, then Ix = 10 to 50 uA at Iw = 10 uA",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["cref", "md"]) + [""]
    lines += [DUT, f"vsupply VDD 0 pwl(0 0 {POWER_RAMP_NS}n {{vdd}})"] + reference_lines(middle)
    lines += [f"ix VDD NUM {held_pwl(starts, currents, powered=True)}",
              f"iw VDD DEN {held_pwl(starts, [IW_A] * len(currents), powered=True)}",
              f"vout OUT 0 {held_pwl(starts, outputs, powered=True)}",
              "",
              ".control",
              "compose ideal values " + " ".join(f"{value!r}" for value in ideal),
              "compose ideal_falling values " + " ".join(f"{value!r}" for value in ideal[::-1]),
              "* POWER-UP, THEN CALIBRATION AT THE MIDDLE CODE",
              f"stop when time > {POWERED_NS}n",
              f"option reltol={POWER_RELTOL:g}",
              f"tran {STEP_NS}n {stop}n",
              "option reltol=1e-3",
              "delete all",
              f"stop when time > {starts[count] - READ_BEFORE_NS // 2}n",
              "resume"]
    lines += reached_lines(starts[count] - READ_BEFORE_NS, "calibration_reached")
    lines += ["if calibration_reached > 0"]
    lines += ["  " + line for line in reading_lines("middle", read[:count])]
    lines += ["  let calibration_first = middle[0]",
              f"  let calibration_second = middle[{count - 1}]",
              f"  let untrimmed = 100 * vecmax(abs(middle - ideal)) / {FULL_SCALE_A!r}",
              "  let supply = v(VDD)[length(time) - 1]",
              '  echo "untrimmed_error_pct = $&untrimmed"',
              "end"]
    lines += ["let calibration_out_of_range = 0"]
    lines += calibrate.control_lines(design_trim(sizes), middle, (ideal[0], ideal[-1]), FULL_SCALE_A)
    # A need beyond the trim's range sets the end code on that side, as on a chip, and its error is
    # measured there. Only a reading that is no measurement leaves the bench without an error.
    lines += ["let trim_code = calibration_code",
              "if calibration_out_of_range > 0",
              f"  let trim_code = {2 ** bits - 1} * (calibration_out_of_range gt 1)",
              '  echo "the trim is set to its end code $&trim_code"',
              "end",
              "* THE POINTS AT THE CHOSEN CODE",
              "if trim_code >= 0"]
    lines += ["  " + line for line in code_lines(bits, "trim_code", "supply")]
    lines += ["  delete all",
              "  resume"]
    lines += ["  " + line for line in reached_lines(stop - READ_BEFORE_NS, "points_reached")]
    lines += ["end",
              "if trim_code >= 0 & points_reached > 0"]
    for name, first, reference in (("trimmed", count, "ideal"), ("high", 2 * count, "ideal_falling"),
                                   ("low", 3 * count, "ideal")):
        lines += ["  " + line for line in reading_lines(name, read[first:first + count])]
        lines += [f"  let {name}_error = 100 * vecmax(abs({name} - {reference})) / {FULL_SCALE_A!r}"]
    # The DC points only: the power-up belongs to the startup rows of the top.
    lines += [f"  let vce_max = vecmax(({vce_expression()}) * (time ge {FIRST_POINT_NS * 1e-9:.6g}))",
              '  echo "error_pct = $&trimmed_error"',
              '  echo "error_out_high_pct = $&high_error"',
              '  echo "error_out_low_pct = $&low_error"',
              '  echo "vce_max_v = $&vce_max"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# STEP BENCHES

STEP_EDGE_NS = 1
PREPARE_NS = 200
# Largest time step of the step benches, and so the resolution of their settling times.
SETTLE_STEP_NS = 5
LARGEST_STEP_NS = 20
WINDOW_NS = 1000

# md_step: (Ix before, Ix after, Iw before, Iw after) of each step of the md_settle row, in A. The cells
# power up as in md_dc, since the operating point at full supply did not converge at the slow corner.
STEPS = ((135e-6, 150e-6, 50e-6, 50e-6), (150e-6, 150e-6, 45e-6, 50e-6), (5e-6, 5e-6, 5e-6, 6e-6))


def step_plan():
    """Times in ns and values of Ix and Iw. After the power-up at md_dc's first point, each step's
    starting point is reached in PREPARE_NS and held for the rest of a window, then the step's edge
    starts a window."""
    times = [0.0, INPUTS_NS, INPUTS_NS + INPUTS_RAMP_NS]
    ix, iw, edges = [0.0, 0.0, IX_A[0]], [0.0, 0.0, IW_A], []
    time = FIRST_POINT_NS
    for ix_before, ix_after, iw_before, iw_after in STEPS:
        times += [time, time + PREPARE_NS]
        ix += [ix[-1], ix_before]
        iw += [iw[-1], iw_before]
        time += WINDOW_NS
        times += [time, time + STEP_EDGE_NS]
        ix += [ix_before, ix_after]
        iw += [iw_before, iw_after]
        edges.append(time)
        time += WINDOW_NS
    return times, ix, iw, edges, time


def time_pwl(times_ns, values):
    return source_pwl([(time * 1e-9, value) for time, value in zip(times_ns, values)])


def power_up_lines(stop_ns):
    """The transient of a step bench: the ramp at POWER_RELTOL, the rest at the default, and a check
    that it ran to its end."""
    lines = [f"stop when time > {POWERED_NS}n",
             f"option reltol={POWER_RELTOL:g}",
             f"tran {SETTLE_STEP_NS}n {stop_ns:g}n 0 {LARGEST_STEP_NS}n",
             "option reltol=1e-3",
             "delete all",
             "resume"]
    return lines + reached_lines(stop_ns - SETTLE_STEP_NS, "steps_reached")


def bench_step(sizes):
    times, ix, iw, edges, stop = step_plan()
    outputs = [0.0, 0.0, OUT_V]
    lines = ["md_step: cref and md through the steps of Ix and Iw of the md_settle row",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["cref", "md"]) + [""]
    lines += [DUT, f"vsupply VDD 0 pwl(0 0 {POWER_RAMP_NS}n {{vdd}})"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"ix VDD NUM {time_pwl(times, ix)}",
              f"iw VDD DEN {time_pwl(times, iw)}",
              f"vout OUT 0 {time_pwl(times[:3], outputs)}",
              "",
              ".control"]
    lines += power_up_lines(stop)
    lines += ["if steps_reached > 0",
              f"  let vce_max = vecmax(({vce_expression()}) * (time ge {FIRST_POINT_NS * 1e-9:.6g}))",
              '  echo "vce_max_v = $&vce_max"',
              "  linearize i(vout)"]
    names = []
    for index, edge in enumerate(edges):
        name = f"settle_{index + 1}"
        names.append(name)
        lines += ["  " + line for line in settle.control_lines(
            "i(vout)", edge * 1e-9, (edge + WINDOW_NS - 1) * 1e-9, SETTLE_BAND, name)]
        lines.append(f'  echo "step {index + 1} settles in $&{name} ns"')
    worst = names[0]
    for name in names[1:]:
        worst = f"max({worst}, {name})"
    lines += [f"  let settle_worst = {worst}",
              '  echo "settle_ns = $&settle_worst"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# md_ratio_step: h3 steps 0 -> 10 -> 0 uA with the other heights at 2 uA.
RATIO_OTHER_A = 2e-6
RATIO_STEP_A = 10e-6
RATIO_WINDOW_NS = 2000
# The scalers' outputs come up once VCP_OUT is released after bias ready, about 6 us into the ramp.
RATIO_FIRST_EDGE_NS = 14000

SCALERS = "xscale VDD 0 H1 H2 H3 H4 H5 NUM DEN VCP_IN VCP_OUT scalers"


def bench_ratio_step(sizes):
    """The scalers, cref and md powered up as in md_dc, then h3 0 -> 10 -> 0 uA. With the extracted
    scalers the operating point at full supply did not converge at the slow corner."""
    rise = RATIO_FIRST_EDGE_NS
    fall = rise + RATIO_WINDOW_NS
    stop = fall + RATIO_WINDOW_NS
    inputs = [(0, 0), (INPUTS_NS, 0), (INPUTS_NS + INPUTS_RAMP_NS, 1)]
    times = [0, rise, rise + STEP_EDGE_NS, fall, fall + STEP_EDGE_NS]
    values = [0, 0, RATIO_STEP_A, RATIO_STEP_A, 0]
    lines = ["md_ratio_step: the scalers drive cref and md through the h3 step",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["scalers", "cref", "md"]) + [""]
    lines += [DUT, SCALERS, f"vsupply VDD 0 pwl(0 0 {POWER_RAMP_NS}n {{vdd}})"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"ih{height} H{height} 0 {time_pwl([time for time, _ in inputs], [RATIO_OTHER_A * on for _, on in inputs])}"
              for height in (1, 2, 4, 5)]
    lines += [f"ih3 H3 0 {time_pwl(times, values)}",
              f"vout OUT 0 {time_pwl([time for time, _ in inputs], [OUT_V * on for _, on in inputs])}",
              "",
              ".control"]
    lines += power_up_lines(stop)
    lines += ["if steps_reached > 0",
              f"  let vce_max = vecmax(({vce_expression()}) * (time ge {rise * 1e-9:.6g}))",
              '  echo "vce_max_v = $&vce_max"',
              "  linearize i(vout)"]
    lines += ["  " + line for line in
              settle.control_lines("i(vout)", rise * 1e-9, (fall - 1) * 1e-9, SETTLE_BAND, "settle_rise")
              + settle.control_lines("i(vout)", fall * 1e-9, (stop - 1) * 1e-9, SETTLE_BAND, "settle_fall")]
    lines += ['  echo "rising edge settles in $&settle_rise ns, falling edge in $&settle_fall ns"',
              "  let settle_worst = max(settle_rise, settle_fall)",
              '  echo "settle_ns = $&settle_worst"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# STUDIES

MEAN_IX_A = (5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 150e-6)
MEAN_IW_A = 50e-6
MEAN_COLLECTOR_V = 1.6
COMPLIANCE_IX_A = (10e-6, 50e-6)
# The first point is md_dc's, whose operating point converges at every corner.
COMPLIANCE_OUT_V = (1.2, 1.0, 0.5, 1.5, 2.0)


def study_mean(sizes):
    """The geometric mean on node B: a test pair of K_QW and K_QO instances, the upper one with its
    collector held at MEAN_COLLECTOR_V, carries Iz = sqrt(Ix Iy) when K_QW K_QO = K_QX K_QY."""
    loop = sizes["hbt_loop"]
    upper, lower = loop["qw"], loop["qo"]
    # The transient starts at md_dc's first point, whose operating point converges at every corner.
    currents, widths = [IX_A[0]] + list(MEAN_IX_A), [IW_A] + [MEAN_IW_A] * len(MEAN_IX_A)
    starts, stop = point_starts(len(currents), None)
    read = [end - READ_BEFORE_NS for end in starts[2:] + [stop]]
    scale = (upper * lower / (loop["qx"] * loop["qy"])) ** 0.5
    lines = ["md_mean: the geometric mean of Ix and Iy read by a test pair on node B",
             "* Generated by frast study; do not edit."]
    lines += head(["cref", "md"]) + [nodeset_line() + f" v(zm)={NODESET['NUM']:g}", ""]
    lines += [DUT, "vsupply VDD 0 {vdd}"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"ix VDD NUM {held_pwl(starts, currents)}", f"iw VDD DEN {held_pwl(starts, widths)}",
              f"vout OUT 0 {OUT_V:g}",
              f"vz zc 0 {MEAN_COLLECTOR_V:g}"]
    lines += [f"xqz{index} zc B zm 0 npn13G2 Nx={loop['nx']}" for index in range(1, upper + 1)]
    lines += [f"xqm{index} zm zm 0 0 npn13G2 Nx={loop['nx']}" for index in range(1, lower + 1)]
    lines += ["", ".control", f"tran {STEP_NS}n {stop}n"]
    lines += reading_lines("iz", read, "i(vz)") + reading_lines("iy", read, "i(vy)")
    lines += ["compose ix values " + " ".join(f"{value!r}" for value in MEAN_IX_A),
              "let iz = -iz",
              f"let mean = sqrt(ix * iy) * {scale!r}",
              f"let full = sqrt({max(MEAN_IX_A)!r} * {C1_A!r})",
              "let error = 100 * (iz - mean) / full",
              "print ix iy iz mean error",
              "let worst = vecmax(abs(error))",
              'echo "mean_error_pct = $&worst"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def study_compliance(sizes):
    """Iout against OUT over its compliance at code 8, at Ix = 10 and 50 uA with Iw = 10 uA."""
    outputs = [f"{value:g}" for value in COMPLIANCE_OUT_V] + [f"{{vdd-{OUT_HEADROOM_V:g}}}"]
    currents = [ix for ix in COMPLIANCE_IX_A for _ in outputs]
    levels = outputs + outputs[::-1]
    starts, stop = point_starts(len(currents), None)
    read = [end - READ_BEFORE_NS for end in starts[1:] + [stop]]
    count = len(outputs)
    reference = COMPLIANCE_OUT_V.index(OUT_V)
    lines = ["md_compliance: Iout against OUT from 0.5 V to VDD - 0.8 V",
             "* Generated by frast study; do not edit."]
    lines += head(["cref", "md"]) + [nodeset_line(), ""]
    lines += [DUT, "vsupply VDD 0 {vdd}"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"ix VDD NUM {held_pwl(starts, currents)}", f"iw VDD DEN {IW_A:g}",
              f"vout OUT 0 {held_pwl(starts, levels)}", "", ".control", f"tran {STEP_NS}n {stop}n"]
    lines += reading_lines("low", read[:count]) + reading_lines("out_low", read[:count], "v(OUT)")
    lines += reading_lines("high", read[count:][::-1]) + reading_lines("out_high", read[count:][::-1], "v(OUT)")
    lines += [f"let low_shift = 100 * (low - low[{reference}]) / {FULL_SCALE_A!r}",
              f"let high_shift = 100 * (high - high[{reference}]) / {FULL_SCALE_A!r}",
              "print out_low low low_shift high high_shift",
              "let worst = max(vecmax(abs(low_shift)), vecmax(abs(high_shift)))",
              'echo "compliance_shift_pct = $&worst"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
