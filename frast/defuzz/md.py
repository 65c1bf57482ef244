from frast import FrastError, calibrate, settle, trim, xschem
from frast.defuzz import cref, devices
from frast.defuzz.devices import NMOS, PMOS, Group, mos, npn, pmos_unit

# Node A is NUM and node W is DEN. B, E, YF and WF take the follower currents of cref.
PORTS = ["VDD", "VSS", "NUM", "DEN", "Y", "B", "E", "YF", "WF", "OUT", "VCPO", "VCN", "READY"]
SYMBOL_LEFT = ["VDD", "NUM", "DEN", "Y", "READY", "VSS"]

# Nets that the benches probe keep their names in the netlist.
PROBED = ("oc",)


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
    return devices.schematic(PORTS, groups(sizes), PROBED)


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
.option klu noinit"""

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
    return [HEAD] + [f".include ../cells/{cell}.spice" for cell in cells] + [".param vdd=3.3"]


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


# Points of md_dc, each held for POINT_HOLD_NS in a transient from the operating point and read
# READ_BEFORE_NS before the next. A DC sweep of cref and md together needed gmin stepping at every
# point, even for 1 uA of Ix, at about 5 s a point, with KLU or with the default solver and with the
# options that we tried. The calibration points run in one transient, and the points at the chosen
# code in a second one from its own operating point.
POINT_HOLD_NS = 400
POINT_EDGE_NS = 20
READ_BEFORE_NS = 10
STEP_NS = 2

# Starting guesses of the operating point for the loop's nodes, from the typical corner. Without them
# the operating point at the slow corner did not converge, and at tt it took about 1,300 iterations.
NODESET = {"NUM": 0.6, "Y": 1.45, "B": 1.2, "E": 0.6, "DEN": 0.95, "xdut.oc": 1.45, "YF": 1.8, "WF": 1.3}


def nodeset_line():
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in NODESET.items())


def held_pwl(values):
    """pwl of time that holds each value for POINT_HOLD_NS and moves to the next in POINT_EDGE_NS."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = index * POINT_HOLD_NS * 1e-9
        points += [(start, values[index - 1]), (start + POINT_EDGE_NS * 1e-9, values[index])]
    # The pwl of a B source carries its last slope on past its last point, so the last value is held.
    points.append(((len(values) + 1) * POINT_HOLD_NS * 1e-9, values[-1]))
    return "pwl(time, " + ", ".join(f"{time:.6g}, {value:.6g}" for time, value in points) + ")"


def reading_lines(name, first, count):
    """A vector of iout at `count` points from point `first`, each the last sample before its read time."""
    lines = [f"let {name} = vector({count})", "let sample = vector(length(time))"]
    for index in range(count):
        read = ((first + index + 1) * POINT_HOLD_NS - READ_BEFORE_NS) * 1e-9
        lines.append(f"let {name}[{index}] = i(vout)[vecmax(sample * (time le {read!r}))]")
    return lines


def bench_dc(sizes):
    """cref and md: calibration at code 8, then Ix = 10 to 50 uA at Iw = 10 uA with OUT at 1.2 V, at
    VDD - 0.8 V and at 0.5 V, at the chosen code."""
    bits = sizes["trim"]["bits"]
    middle = calibrate.MIDDLE_CODE
    count = len(IX_A)
    # OUT at 1.2 V, then at VDD - 0.8 V with Ix falling, then at 0.5 V, so that one input moves from
    # one point to the next. The calibration runs the first five.
    currents = list(IX_A) + list(IX_A[::-1]) + list(IX_A)
    fixed = [OUT_V] * count + [0.0] * count + [OUT_LOW_V] * count
    high = [0] * count + [1] * count + [0] * count
    ideal = [value * C1_A / IW_A for value in IX_A]
    lines = ["md_dc: cref and md, calibrated at Ix = 10 and 50 uA, then Ix = 10 to 50 uA at Iw = 10 uA",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["cref", "md"]) + [nodeset_line(), ""]
    lines += [DUT, "vsupply VDD 0 {vdd}"] + reference_lines(middle)
    lines += [f"bix VDD NUM i = {held_pwl(currents)}",
              f"iw VDD DEN {IW_A:g}",
              "vout OUT held 0",
              f"bout held 0 v = {held_pwl(fixed)} + {held_pwl(high)}*(v(VDD) - {OUT_HEADROOM_V:g})",
              "",
              ".control",
              "* CALIBRATION AT THE MIDDLE CODE",
              f"tran {STEP_NS}n {count * POINT_HOLD_NS}n",
              "compose ideal values " + " ".join(f"{value!r}" for value in ideal)]
    lines += reading_lines("middle", 0, count)
    lines += ["let calibration_first = middle[0]",
              f"let calibration_second = middle[{count - 1}]",
              f"let untrimmed = 100 * vecmax(abs(middle - ideal)) / {FULL_SCALE_A!r}",
              f"let vce_middle = vecmax({vce_expression()})",
              "let supply = v(VDD)[0]",
              'echo "untrimmed_error_pct = $&untrimmed"']
    lines += calibrate.control_lines(design_trim(sizes), middle, (ideal[0], ideal[-1]), FULL_SCALE_A)
    lines += ["* THE POINTS AT THE CHOSEN CODE",
              "if calibration_code >= 0"]
    lines += ["  " + line for line in code_lines(bits, "calibration_code", "supply")]
    lines += ["  set vce_middle = \"$&vce_middle\"",
              f"  tran {STEP_NS}n {3 * count * POINT_HOLD_NS}n",
              "  compose ideal values " + " ".join(f"{value!r}" for value in ideal),
              "  compose ideal_falling values " + " ".join(f"{value!r}" for value in ideal[::-1])]
    for name, first, reference in (("trimmed", 0, "ideal"), ("high", count, "ideal_falling"),
                                   ("low", 2 * count, "ideal")):
        lines += ["  " + line for line in reading_lines(name, first, count)]
        lines += [f"  let {name}_error = 100 * vecmax(abs({name} - {reference})) / {FULL_SCALE_A!r}"]
    lines += [f"  let vce_max = max($vce_middle, vecmax({vce_expression()}))",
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
WINDOW_NS = 1000

# md_step: (Ix before, Ix after, Iw before, Iw after) of each step of the md_settle row, in A.
STEPS = ((135e-6, 150e-6, 50e-6, 50e-6), (150e-6, 150e-6, 45e-6, 50e-6), (5e-6, 5e-6, 5e-6, 6e-6))


def step_plan():
    """Times in ns and values of Ix and Iw: each step's edge, then a window, then a slow move in
    PREPARE_NS to the next step's starting point and a hold of the rest of a window."""
    times, ix, iw, edges = [0.0], [STEPS[0][0]], [STEPS[0][2]], []
    time = 100.0
    for index, (ix_before, ix_after, iw_before, iw_after) in enumerate(STEPS):
        if index:
            times += [time, time + PREPARE_NS]
            ix += [ix[-1], ix_before]
            iw += [iw[-1], iw_before]
            time += WINDOW_NS
        times += [time, time + STEP_EDGE_NS]
        ix += [ix_before, ix_after]
        iw += [iw_before, iw_after]
        edges.append(time)
        time += WINDOW_NS
    # The pwl of a B source carries its last slope on past its last point, so the last value is held.
    times.append(time + WINDOW_NS)
    ix.append(ix[-1])
    iw.append(iw[-1])
    return times, ix, iw, edges, time


def time_pwl(times_ns, values):
    return "pwl(time, " + ", ".join(f"{time * 1e-9:.6g}, {value:.6g}" for time, value in zip(times_ns, values)) + ")"


def bench_step(sizes):
    times, ix, iw, edges, stop = step_plan()
    lines = ["md_step: cref and md through the steps of Ix and Iw of the md_settle row",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["cref", "md"]) + [nodeset_line(), ""]
    lines += [DUT, "vsupply VDD 0 {vdd}"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"bix VDD NUM i = {time_pwl(times, ix)}",
              f"biw VDD DEN i = {time_pwl(times, iw)}",
              f"vout OUT 0 {OUT_V:g}",
              "",
              ".control",
              f"tran 1n {stop:g}n",
              f"let vce_max = vecmax({vce_expression()})",
              'echo "vce_max_v = $&vce_max"',
              "linearize i(vout)"]
    names = []
    for index, edge in enumerate(edges):
        name = f"settle_{index + 1}"
        names.append(name)
        lines += settle.control_lines("i(vout)", edge * 1e-9, (edge + WINDOW_NS - 1) * 1e-9, SETTLE_BAND, name)
        lines.append(f'echo "step {index + 1} settles in $&{name} ns"')
    worst = names[0]
    for name in names[1:]:
        worst = f"max({worst}, {name})"
    lines += [f"let settle_worst = {worst}",
              'echo "settle_ns = $&settle_worst"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# md_ratio_step: h3 steps 0 -> 10 -> 0 uA with the other heights at 2 uA.
RATIO_OTHER_A = 2e-6
RATIO_STEP_A = 10e-6
RATIO_WINDOW_NS = 2000
RATIO_FIRST_EDGE_NS = 100
SCALERS = "xscale VDD 0 H1 H2 H3 H4 H5 NUM DEN VCP_IN VCP_OUT scalers"


def bench_ratio_step(sizes):
    rise = RATIO_FIRST_EDGE_NS
    fall = rise + RATIO_WINDOW_NS
    stop = fall + RATIO_WINDOW_NS
    times = [0, rise, rise + STEP_EDGE_NS, fall, fall + STEP_EDGE_NS]
    values = [0, 0, RATIO_STEP_A, RATIO_STEP_A, 0]
    lines = ["md_ratio_step: the scalers drive cref and md through the h3 step",
             "* Generated by frast bench (make); do not edit."]
    lines += head(["scalers", "cref", "md"]) + [nodeset_line(), ""]
    lines += [DUT, SCALERS, "vsupply VDD 0 {vdd}"] + reference_lines(calibrate.MIDDLE_CODE)
    lines += [f"ih{height} H{height} 0 {RATIO_OTHER_A:g}" for height in (1, 2, 4, 5)]
    lines += ["ih3 H3 0 pwl(" + " ".join(f"{time * 1e-9:.6g} {value:.6g}" for time, value in zip(times, values)) + ")",
              f"vout OUT 0 {OUT_V:g}",
              "",
              ".control",
              f"tran 1n {stop}n",
              f"let vce_max = vecmax({vce_expression()})",
              'echo "vce_max_v = $&vce_max"',
              "linearize i(vout)"]
    lines += settle.control_lines("i(vout)", rise * 1e-9, (fall - 1) * 1e-9, SETTLE_BAND, "settle_rise")
    lines += settle.control_lines("i(vout)", fall * 1e-9, (stop - 1) * 1e-9, SETTLE_BAND, "settle_fall")
    lines += ['echo "rising edge settles in $&settle_rise ns, falling edge in $&settle_fall ns"',
              "let settle_worst = max(settle_rise, settle_fall)",
              'echo "settle_ns = $&settle_worst"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
