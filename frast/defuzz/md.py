from frast import FrastError, calibrate, control, kit, runlog, settle, states, trim, xschem
from frast.defuzz import cref, devices
from frast.defuzz.devices import NMOS, PMOS, Group, mos, npn, pmos_unit

# Node A is NUM and node W is DEN. P, B, E, XF, YF and WF take the follower currents of cref.
PORTS = ["VDD", "VSS", "NUM", "DEN", "Y", "P", "B", "E", "XF", "YF", "WF", "OUT", "VCPO", "VCN", "READY", "RUN"]
SYMBOL_LEFT = ["VDD", "NUM", "DEN", "Y", "READY", "RUN", "VSS"]


# CIRCUIT

def groups(sizes):
    if "md" not in sizes:
        raise FrastError("the sizing table has no [md] table; `frast size` (make size) writes it")
    loop, drive, table, output = sizes["hbt_loop"], sizes["drivers"], sizes["md"], sizes["output_mirror"]
    nx = loop["nx"]
    found = []

    # LOOP
    found.append(Group("QX: from VSS to node A, regulated by DX, carries Ix",
                       [npn(f"QX[{index}]", "NUM", "P", "VSS", nx) for index in range(1, loop["qx"] + 1)]))
    found.append(Group("QY: from node P to Y, carries Iy",
                       [npn(f"QY[{index}]", "Y", "B", "P", nx) for index in range(1, loop["qy"] + 1)]))
    found.append(Group("QW: from VSS to W, carries Iw",
                       [npn(f"QW[{index}]", "DEN", "E", "VSS", nx) for index in range(1, loop["qw"] + 1)]))
    found.append(Group("QO: from node E to the clamp, carries Iout",
                       [npn(f"QO[{index}]", "oc", "B", "E", nx) for index in range(1, loop["qo"] + 1)]))

    # DRIVERS
    # Each pMOS follower sits in its own NWell, tied to its source.
    followers = [
        mos("MDXP", PMOS, "VSS", "NUM", "XF", drive["dx_pmos_width_um"], drive["dx_pmos_length_um"], bulk="XF"),
        mos("MDXN", NMOS, "VDD", "XF", "P", drive["dx_nmos_width_um"], drive["dx_nmos_length_um"]),
        mos("MDYP", PMOS, "VSS", "Y", "YF", drive["dy_pmos_width_um"], drive["dy_pmos_length_um"], bulk="YF"),
        mos("MDYN", NMOS, "VDD", "YF", "B", drive["dy_nmos_width_um"], drive["dy_nmos_length_um"]),
        mos("MDWP", PMOS, "VSS", "DEN", "WF", drive["dw_pmos_width_um"], drive["dw_pmos_length_um"], bulk="WF"),
        mos("MDWN", NMOS, "VDD", "WF", "E", drive["dw_nmos_width_um"], drive["dw_nmos_length_um"]),
    ]
    found.append(Group("DX, DY and DW: pMOS follower from the collector onto an nMOS follower to the base",
                       followers))

    # COMPENSATION
    size = (table["capacitor_width_um"], table["capacitor_length_um"])
    capacitors = [mos(f"MCA[{index}]", PMOS, "VDD", "NUM", "VDD", *size)
                  for index in range(1, table["capacitor_a_units"] + 1)]
    capacitors += [mos(f"MCY[{index}]", PMOS, "VDD", "Y", "VDD", *size)
                   for index in range(1, table["capacitor_y_units"] + 1)]
    capacitors += [mos(f"MCW[{index}]", PMOS, "VDD", "DEN", "VDD", *size)
                   for index in range(1, table["capacitor_w_units"] + 1)]
    found.append(Group("compensation at A, Y and W: hv pMOS gates in inversion to VDD", capacitors))

    # OUTPUT
    clamp = [mos(f"MCL[{index}]", NMOS, "oin", "VCN", "oc", table["clamp_width_um"], table["clamp_length_um"])
             for index in range(1, table["clamp_units"] + 1)]
    found.append(Group("clamp: holds QO's collector near VCN less a Vgs", clamp))
    unit = {"chains": output["chains"], "segments": output["mirror_segments"], "width_um": output["chain_width_um"],
            "segment_length_um": output["mirror_segment_length_um"], "cascode_length_um": output["cascode_length_um"]}
    mirror = pmos_unit("PI", "oin", "oin", "VCPO", unit, diode=True)
    mirror += pmos_unit("PO", "OUT", "oin", "VCPO", unit)
    found.append(Group("output mirror: 1:1 wide-swing cascode on VCPO", mirror))

    # POWER-UP CLAMPS
    # Until bias ready, a switch ties QY's collector to its base; DY regulates Y from then on. Until cref
    # signals that the scalers' outputs run, switches tie the collectors of QX and QW to their bases and
    # QO's collector to its emitter. Bias ready alone comes before NUM and DEN carry current. A collector
    # held at VSS instead starts from there at the release, and while W charges DW pulls E down under
    # QO's clamped collector.
    switch = (table["switch_width_um"], table["switch_length_um"])
    inverter = (table["inverter_pmos_width_um"], table["inverter_nmos_width_um"], table["inverter_length_um"])
    clamps = [mos("MYIP", PMOS, "ready_n", "READY", "VDD", inverter[0], inverter[2]),
              mos("MYIN", NMOS, "ready_n", "READY", "VSS", inverter[1], inverter[2]),
              mos("MRIP", PMOS, "run_n", "RUN", "VDD", inverter[0], inverter[2]),
              mos("MRIN", NMOS, "run_n", "RUN", "VSS", inverter[1], inverter[2]),
              mos("MHY", NMOS, "Y", "ready_n", "B", *switch),
              mos("MHA", NMOS, "NUM", "run_n", "P", *switch),
              mos("MHW", NMOS, "DEN", "run_n", "E", *switch),
              mos("MHO", NMOS, "oc", "run_n", "E", *switch)]
    found.append(Group("power-up clamps: on until bias ready at Y, until the scalers' outputs run elsewhere", clamps))
    return found


def spice_subcircuit(sizes, name="md"):
    return devices.subcircuit(name, PORTS, groups(sizes))


# SCHEMATIC

# The loop's sheet, in xschem units: the VDD rail at the top, the nodes Y and DEN on one level with their
# followers above, the pairs QY over QX and QO over QW, DX and DW beside them, and the loop's VSS rail under
# QX and QW. The left half mirrors the right about MIRROR_X.
OUTPUT_TOP = 870
BANK_LEFT = 100
BANK_GAP = 60
INVERTER = (-320, 1010)
INVERTER_GAP = 330
MIRROR_X = 690
PORT_X = -720


def schematic(sizes):
    """md drawn as its loop: QY over QX on the left, QO over QW on the right, the bases of QY and QO on
    node B, QY's emitter on QX's base at node P and QO's emitter on QW's base at node E. DX and DW stand
    outside the pairs over the nodes that they sense and drive, DY over QY, each with its compensation,
    the output clamp above QO and each power-up clamp beside the HBT that it shorts. The output mirror
    is drawn under the loop and joined to it by labels."""
    sheet = devices.Sheet(PORTS, groups(sizes), PORT_X)
    draw_loop(sheet, sizes["hbt_loop"], sizes["md"])
    draw_inverter(sheet, INVERTER[0], INVERTER[1], ("MYIP", "MYIN"), "READY", "ready_n")
    draw_inverter(sheet, INVERTER[0], INVERTER[1] + INVERTER_GAP, ("MRIP", "MRIN"), "RUN", "run_n")
    top = OUTPUT_TOP
    sheet.text("output mirror: 1:1 wide-swing cascode on VCPO, the diode side PI on the left and PO on the right",
               0, top - 90)
    sheet.bank("PI", BANK_LEFT, top)
    sheet.bank("PO", BANK_LEFT + sheet.bank_width("PI") + BANK_GAP, top)
    return sheet.finish()


def vector(stem, count):
    return f"{stem}[1:{count}]" if count > 1 else f"{stem}[1]"


def mirrored(x):
    return 2 * MIRROR_X - x


def draw_loop(sheet, loop, table):
    sheet.text("translinear loop: QX QY = QW QO, with the followers DX, DY and DW", -300, -90)
    qy = sheet.place(vector("QY", loop["qy"]), 420, 400, flip=1)
    qx = sheet.place(vector("QX", loop["qx"]), mirrored(1600), 640, flip=1)
    qo = sheet.place(vector("QO", loop["qo"]), 960, 400)
    qw = sheet.place(vector("QW", loop["qw"]), 1600, 640)
    cap_a = sheet.place(vector("MCA", table["capacitor_a_units"]), mirrored(1740), 300, flip=1)
    cap_y = sheet.place(vector("MCY", table["capacitor_y_units"]), 200, 120, flip=1)
    cap_w = sheet.place(vector("MCW", table["capacitor_w_units"]), 1740, 300)
    clamp = sheet.place(vector("MCL", table["clamp_units"]), 960, 300)
    dx_p = sheet.place("MDXP", mirrored(1580), 200)
    dx_n = sheet.place("MDXN", mirrored(1460), 120)
    dy_p = sheet.place("MDYP", 560, 200)
    dy_n = sheet.place("MDYN", 740, 120)
    dw_p = sheet.place("MDWP", 1580, 200, flip=1)
    dw_n = sheet.place("MDWN", 1460, 120, flip=1)
    hold_y = sheet.place("MHY", mirrored(1140), 540, flip=1)
    hold_o = sheet.place("MHO", 1140, 540)
    hold_a = sheet.place("MHA", mirrored(1820), 700, flip=1)
    hold_w = sheet.place("MHW", 1820, 700)

    # RAILS
    vdd, vss = 0, 760
    sheet.wire((cap_a["S"][0], vdd), (cap_w["S"][0], vdd))
    sheet.label("VDD", cap_a["S"][0], vdd)
    sheet.wire((hold_a["B"][0] - 6, vss), (hold_w["B"][0] + 6, vss))
    sheet.label("VSS", MIRROR_X, vss)
    sheet.wire((qx, "E"), (qx["E"][0], vss))
    sheet.wire((qw, "E"), (qw["E"][0], vss))
    for device in (qy, qx):
        sheet.lead(device, "S", (device["S"][0] - 100, device["S"][1]))
    for device in (qo, qw):
        sheet.lead(device, "S", (device["S"][0] + 80, device["S"][1]), side="right")

    # NODE P, QX AND ITS CLAMP
    p_level = qx["B"][1]
    sheet.wire((qy, "E"), (qy["E"][0], p_level), (dx_n["S"][0], p_level), (qx, "B"))
    sheet.lead(hold_y, "S", (hold_y["S"][0], hold_y["S"][1] + 45))
    sheet.wire((dx_n, "S"), (dx_n["S"][0], p_level))
    sheet.wire((mirrored(1300), p_level), (mirrored(1300), p_level + 60))
    sheet.label("P", mirrored(1300), p_level + 60)
    sheet.lead(hold_y, "G", (hold_y["G"][0] + 20, hold_y["G"][1]), side="right")
    sheet.lead(hold_y, "B", (hold_y["B"][0] - 6, hold_y["B"][1]), (hold_y["B"][0] - 6, hold_y["B"][1] + 45))

    # NODE A, ITS FOLLOWER, COMPENSATION AND CLAMP
    a_level = 400
    sheet.wire((qx, "C"), (qx["C"][0], a_level), (qx["C"][0], cap_a["G"][1]), (qx["C"][0], dx_p["G"][1]),
               (dx_p, "G"))
    sheet.wire((qx["C"][0], cap_a["G"][1]), (cap_a, "G"))
    sheet.wire((qx["C"][0], a_level), (hold_a["D"][0], a_level), (hold_a, "D"))
    sheet.label("NUM", hold_a["D"][0], a_level)
    sheet.lead(hold_a, "S", (hold_a["S"][0], hold_a["S"][1] + 15))
    sheet.wire((hold_a, "B"), (hold_a["B"][0] - 6, hold_a["B"][1]), (hold_a["B"][0] - 6, vss))
    sheet.lead(hold_a, "G", (hold_a["G"][0] + 20, hold_a["G"][1]), side="right")
    sheet.wire((cap_a, "D"), (cap_a, "B"), (cap_a, "S"), (cap_a["S"][0], vdd))
    sheet.lead(dx_p, "D", (dx_p["D"][0], dx_p["D"][1] + 40), side="right")
    sheet.wire((dx_p, "B"), (dx_p["B"][0] + 6, dx_p["B"][1]), (dx_p["S"][0] + 6, dx_p["S"][1]), (dx_p, "S"))
    xf = (dx_p["S"][0], dx_n["G"][1])
    sheet.wire((dx_p, "S"), xf, (dx_n, "G"))
    sheet.wire(xf, (xf[0], xf[1] - 60))
    sheet.label("XF", xf[0], xf[1] - 60)
    sheet.wire((dx_n, "D"), (dx_n["D"][0], vdd))
    sheet.lead(dx_n, "B", (dx_n["B"][0] + 6, dx_n["B"][1]), (dx_n["B"][0] + 6, dx_n["B"][1] + 45), side="right")

    # NODE Y, ITS FOLLOWER, COMPENSATION AND CLAMP
    level = 300
    sheet.wire((qy, "C"), (qy["C"][0], level))
    sheet.wire((hold_y["D"][0], level), (dy_p["G"][0] - 40, level), (dy_p["G"][0] - 40, dy_p["G"][1]), (dy_p, "G"))
    sheet.wire((hold_y, "D"), (hold_y["D"][0], level))
    sheet.label("Y", hold_y["D"][0], level)
    sheet.wire((cap_y, "G"), (cap_y["G"][0] + 40, cap_y["G"][1]), (cap_y["G"][0] + 40, level))
    sheet.wire((cap_y, "D"), (cap_y, "B"), (cap_y, "S"), (cap_y["S"][0], vdd))
    sheet.lead(dy_p, "D", (dy_p["D"][0], dy_p["D"][1] + 40), side="right")
    sheet.wire((dy_p, "B"), (dy_p["B"][0] + 6, dy_p["B"][1]), (dy_p["S"][0] + 6, dy_p["S"][1]), (dy_p, "S"))
    yf = (dy_p["S"][0], dy_n["G"][1])
    sheet.wire((dy_p, "S"), yf, (dy_n, "G"))
    sheet.wire(yf, (yf[0], yf[1] - 60))
    sheet.label("YF", yf[0], yf[1] - 60)
    sheet.wire((dy_n, "D"), (dy_n["D"][0], vdd))
    sheet.lead(dy_n, "B", (dy_n["B"][0] + 6, dy_n["B"][1]), (dy_n["B"][0] + 6, dy_n["B"][1] + 45), side="right")

    # NODE B
    sheet.wire((qy, "B"), (dy_n["S"][0], qy["B"][1]), (qo, "B"))
    sheet.wire((dy_n, "S"), (dy_n["S"][0], qy["B"][1]))
    sheet.wire((700, qy["B"][1]), (700, qy["B"][1] + 70))
    sheet.label("B", 700, qy["B"][1] + 70)

    # OUTPUT CLAMP
    oc = (qo["C"][0], qo["C"][1] - 20)
    sheet.wire((qo, "C"), oc, (clamp, "S"))
    sheet.wire(oc, (hold_o["D"][0], oc[1]), (hold_o, "D"))
    sheet.label("oc", *oc, hidden=True)
    sheet.lead(clamp, "G", (clamp["G"][0] - 60, clamp["G"][1]))
    sheet.lead(clamp, "D", (clamp["D"][0], clamp["D"][1] - 40), side="right")
    sheet.lead(clamp, "B", (clamp["B"][0] + 6, clamp["B"][1]), (clamp["B"][0] + 6, clamp["B"][1] - 45),
               side="right")

    # NODE E, QW AND ITS CLAMP
    e_level = qw["B"][1]
    sheet.wire((qo, "E"), (qo["E"][0], e_level), (hold_o["S"][0], e_level), (dw_n["S"][0], e_level), (qw, "B"))
    sheet.wire((hold_o, "S"), (hold_o["S"][0], e_level))
    sheet.wire((dw_n, "S"), (dw_n["S"][0], e_level))
    sheet.wire((1300, e_level), (1300, e_level + 60))
    sheet.label("E", 1300, e_level + 60)
    sheet.lead(hold_o, "G", (hold_o["G"][0] - 20, hold_o["G"][1]))
    sheet.lead(hold_o, "B", (hold_o["B"][0] + 6, hold_o["B"][1]), (hold_o["B"][0] + 6, hold_o["B"][1] + 45),
               side="right")

    # NODE DEN, ITS FOLLOWER, COMPENSATION AND CLAMP
    den = 400
    sheet.wire((qw, "C"), (qw["C"][0], den), (qw["C"][0], cap_w["G"][1]), (qw["C"][0], dw_p["G"][1]), (dw_p, "G"))
    sheet.wire((qw["C"][0], cap_w["G"][1]), (cap_w, "G"))
    sheet.wire((qw["C"][0], den), (hold_w["D"][0], den), (hold_w, "D"))
    sheet.label("DEN", hold_w["D"][0], den, side="right")
    sheet.lead(hold_w, "S", (hold_w["S"][0], hold_w["S"][1] + 15), side="right")
    sheet.wire((hold_w, "B"), (hold_w["B"][0] + 6, hold_w["B"][1]), (hold_w["B"][0] + 6, vss))
    sheet.lead(hold_w, "G", (hold_w["G"][0] - 20, hold_w["G"][1]))
    sheet.wire((cap_w, "D"), (cap_w, "B"), (cap_w, "S"), (cap_w["S"][0], vdd))
    sheet.lead(dw_p, "D", (dw_p["D"][0], dw_p["D"][1] + 40))
    sheet.wire((dw_p, "B"), (dw_p["B"][0] - 6, dw_p["B"][1]), (dw_p["S"][0] - 6, dw_p["S"][1]), (dw_p, "S"))
    wf = (dw_p["S"][0], dw_n["G"][1])
    sheet.wire((dw_p, "S"), wf, (dw_n, "G"))
    sheet.wire(wf, (wf[0], wf[1] - 60))
    sheet.label("WF", wf[0], wf[1] - 60, side="right")
    sheet.wire((dw_n, "D"), (dw_n["D"][0], vdd))
    sheet.lead(dw_n, "B", (dw_n["B"][0] - 6, dw_n["B"][1]), (dw_n["B"][0] - 6, dw_n["B"][1] + 45))


def draw_inverter(sheet, x, y, names, signal, output_net):
    """A gate drive of the power-up clamps: output_net, high until signal rises."""
    sheet.text(f"power-up clamps' drive from {signal}", x - 160, y - 100)
    up = sheet.place(names[0], x, y)
    down = sheet.place(names[1], x, y + 120)
    sheet.lead(up, "S", (up["S"][0], up["S"][1] - 30), side="right")
    sheet.wire((up, "B"), (up["B"][0] + 6, up["B"][1]), (up["S"][0] + 6, up["S"][1]), (up, "S"))
    sheet.lead(down, "S", (down["S"][0], down["S"][1] + 30), side="right")
    sheet.wire((down, "B"), (down["B"][0] + 6, down["B"][1]), (down["S"][0] + 6, down["S"][1]), (down, "S"))
    gate_x = up["G"][0] - 40
    middle = (up["G"][1] + down["G"][1]) / 2
    sheet.wire((up, "G"), (gate_x, up["G"][1]), (gate_x, down["G"][1]), (down, "G"))
    sheet.wire((gate_x, middle), (gate_x - 60, middle))
    sheet.label(signal, gate_x - 60, middle)
    output = (up["D"][0], middle)
    sheet.wire((up, "D"), output, (down, "D"))
    sheet.wire(output, (output[0] + 80, middle))
    sheet.label(output_net, output[0] + 80, middle, side="right")


def write_views(sizes, schematic_path, symbol_path, netlist_path):
    xschem.write_cell_views(schematic(sizes), "md", PORTS, SYMBOL_LEFT, schematic_path, symbol_path, netlist_path)


# BENCHES

C1_A = 5e-6
FULL_SCALE_A = 25e-6
IW_A = 10e-6
IX_A = (10e-6, 20e-6, 30e-6, 40e-6, 50e-6)
# The stored states of md hold md_dc's first point, the largest Ix, and md_dc runs Ix downwards from
# there. With Iy and Iw swapped (the planted fault iy_iw_swapped) Iout passes DW's tail on the way up,
# QW saturates, and a DC sweep upwards through that point failed every fallback at slow, while one
# downwards ran through.
STATE_IX_A = IX_A[-1]
OUT_V = 1.2
OUT_LOW_V = 0.5
OUT_HEADROOM_V = 0.8
SETTLE_BAND = 0.01

# Every bench starts from the stored state of its conditions. The DC points need a tight reltol: at
# the default of 1e-3 Newton stopped up to 0.07 % of full scale short of the answer at 1e-4 and below.
DC_RELTOL = 1e-5
STEP_RELTOL = 1e-3
# The h3 step with the extracted scalers stopped 241 ns after the rising edge, as scaler 3's input unit
# turns on, on a time step of 2.5e-20 s at QCN2 of cref with a NaN in its thermal node. Whether it did
# changed with the order of the extracted nodes between two extractions, with KLU at 1e-3 and 1e-4 and
# with the default solver at 1e-4. A largest step of 5 ns ran through on both extractions at tt and fast.
RATIO_LARGEST_STEP_NS = 5

# The benches run ngspice's default sparse solver, which ran md_dc in 6.2 s against 10.1 s with KLU and
# gave the same figures to six digits. With KLU the operating point of md_dc failed every fallback in the
# planted fault iy_iw_swapped, and signoff voids a run with an ngspice error. md_startup ran faster with
# KLU, and md_ratio_step runs with KLU and its smaller largest step as above.

MODELS = kit.corner_lib_lines(cap=None, full_path=False)

REFERENCE = "xref VDD 0 T0 T1 T2 T3 ry VCP_IN VCP_OUT VCPO VCN P XF B YF E WF READY RUN cref"
DUT = "xdut VDD 0 NUM DEN Y P B E XF YF WF OUT VCPO VCN READY RUN md"
SCALERS = "xscale VDD 0 H1 H2 H3 H4 H5 NUM DEN VCP_IN VCP_OUT scalers"
# Ammeter on Iy into Y.
AMMETERS = ["vy ry Y 0"]

STATES = "cref_md"
RATIO_STATES = "scalers_cref_md"
STARTUP_STATES = "scalers_cref_md_equal_heights"


def instances():
    return [DUT, REFERENCE] + AMMETERS


def ratio_instances():
    return [DUT, SCALERS, REFERENCE] + AMMETERS


def hbt_nodes(sizes):
    """(collector, emitter) bench nets of every npn13G2 of md and cref, from their device lists; an
    emitter of None is VSS. Each distinct pair once, in the device lists' order."""
    return devices.hbt_terminals(DUT, PORTS, groups(sizes)) + devices.hbt_terminals(REFERENCE, cref.PORTS,
                                                                                    cref.groups(sizes))


def vce_terms(nodes):
    """Vce of each HBT position as an expression of node voltages."""
    return [f"v({collector})" + (f" - v({emitter})" if emitter else "") for collector, emitter in nodes]


# Figures kept over every analysis of a run. The state figures show that the run is in normal operation:
# bias ready high, the start-up kick of cref off and the power-up clamps of md off.
STATE_KEPT = (("state_ready_share", "min", "v(READY)/v(VDD)"),
              ("state_kick_v", "max", "v(xref.su)"),
              ("state_clamp_v", "max", "v(xdut.ready_n)"),
              ("state_clamp_v", "max", "v(xdut.run_n)"))


def vce_kept(sizes):
    """Vce kept position by position: ngspice took over 20 s for one vecmax of the nested max of all
    positions on a DC sweep of 15 points."""
    return tuple(("vce_max_v", "max", term) for term in vce_terms(hbt_nodes(sizes)))


def kept(sizes):
    return vce_kept(sizes) + STATE_KEPT


def head(title, cells, group, reltol, klu=False, assumed=True):
    lines = [title, "* Generated by frast bench (make); do not edit."] + MODELS
    lines += [f".include ../cells/{cell}.spice" for cell in cells]
    lines += [f".param {states.CODE}={calibrate.MIDDLE_CODE}"] + states.include_lines(group, assumed)
    lines += [f".option {'klu ' if klu else ''}method=gear reltol={reltol:g}", ""]
    return lines


def design_trim(sizes):
    return trim.BinaryTrim(sizes["trim"]["bits"], sizes["trim"]["base_units"])


def index_pwl(values):
    """B-source pwl of the sweep index: the value of each point at its index."""
    return "pwl(v(index), " + ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values)) + ")"


def index_levels(levels):
    """B-source expression that holds each (last index, value) level up to its last index."""
    text = levels[-1][1]
    for last, value in reversed(levels[:-1]):
        text = f"v(index) < {last + 0.5:g} ? {value} : {text}"
    return text


def bench_dc(sizes):
    """cref and md: calibration at code 8 at Ix = 50 to 10 uA, then at the chosen code each Ix from 50 to
    10 uA at Iw = 10 uA with OUT at 1.2 V, at VDD - 0.8 V and at 0.5 V. Each set of points is one DC sweep
    of an index, and Ix only falls along it."""
    bits = sizes["trim"]["bits"]
    figures_kept = kept(sizes)
    count = len(IX_A)
    top = 2 ** bits - 1
    outputs = (f"{OUT_V:g}", f"{{vdd-{OUT_HEADROOM_V:g}}}", f"{OUT_LOW_V:g}")
    falling = list(IX_A[::-1])
    currents = falling + [ix for ix in falling for _ in outputs]
    levels = [(count - 1, outputs[0])] + [(count + index, outputs[index % len(outputs)])
                                          for index in range(count * len(outputs))]
    ideal = [value * C1_A / IW_A for value in falling]
    compose = ["compose ideal values " + " ".join(f"{value!r}" for value in ideal)]
    lines = head("md_dc: cref and md, calibrated at Ix = 10 and 50 uA, then Ix = 50 to 10 uA at Iw = 10 uA",
                 ["cref", "md"], STATES, DC_RELTOL)
    lines += instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(bits)
    lines += ["vindex index 0 0",
              f"bix VDD NUM i = {index_pwl(currents)}",
              f"iw VDD DEN {IW_A:g}",
              "vout OUT out_level 0",
              f"bout out_level 0 v = {index_levels(levels)}",
              "",
              ".control",
              "* STORED STATE AT THE MIDDLE CODE"]
    lines += states.select_lines() + control.kept_start_lines(figures_kept)
    lines += ["* CALIBRATION AT THE MIDDLE CODE",
              f"dc vindex 0 {count - 1} 1"]
    lines += control.kept_lines(figures_kept) + compose
    lines += ["let middle = i(vout)",
              f"let calibration_first = middle[{count - 1}]",
              "let calibration_second = middle[0]",
              f"let untrimmed = 100 * vecmax(abs(middle - ideal)) / {FULL_SCALE_A!r}",
              'echo "untrimmed_error_pct = $&untrimmed"',
              "let calibration_out_of_range = 0"]
    lines += calibrate.control_lines(design_trim(sizes), calibrate.MIDDLE_CODE, (ideal[-1], ideal[0]), FULL_SCALE_A)
    # A need beyond the trim's range sets the end code on that side, as on a chip, and its error is
    # measured there. Only a reading that is no measurement leaves the bench without an error.
    lines += ["let trim_code = calibration_code",
              "if calibration_out_of_range > 0",
              f"  let trim_code = {top} * (calibration_out_of_range gt 1)",
              '  echo "the trim is set to its end code $&trim_code"',
              "end",
              "* THE POINTS AT THE CHOSEN CODE",
              "if trim_code >= 0",
              '  set chosen_code = "$&trim_code"']
    lines += ["  " + line for line in states.select_lines("$chosen_code")]
    lines += [f"  dc vindex {count} {count * (1 + len(outputs)) - 1} 1"]
    lines += ["  " + line for line in control.kept_lines(figures_kept) + compose]
    lines += ["  let points = i(vout)"]
    for offset, name in enumerate(("trimmed", "high", "low")):
        lines.append(f"  let {name} = vector({count})")
        lines += [f"  let {name}[{index}] = points[{len(outputs) * index + offset}]" for index in range(count)]
        lines.append(f"  let {name}_error = 100 * vecmax(abs({name} - ideal)) / {FULL_SCALE_A!r}")
    lines += ['  echo "error_pct = $&trimmed_error"',
              '  echo "error_out_high_pct = $&high_error"',
              '  echo "error_out_low_pct = $&low_error"',
              "end"]
    lines += control.kept_echo_lines(figures_kept) + [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# STEP BENCHES

STEP_EDGE_NS = 1
START_NS = 100
PREPARE_NS = 200
# md_step's slowest step, Iw 5 -> 6 uA at Ix = 5 uA, decays with a time constant of about 33 ns, and a
# largest time step of 20 ns damped that decay in the solver.
LARGEST_STEP_NS = 2
WINDOW_NS = 1000

# md_step: (Ix before, Ix after, Iw before, Iw after) of each step of the md_settle row, in A.
STEPS = ((135e-6, 150e-6, 50e-6, 50e-6), (150e-6, 150e-6, 45e-6, 50e-6), (5e-6, 5e-6, 5e-6, 6e-6))


def step_plan():
    """Times in ns and values of Ix and Iw. From the stored state at md_dc's first point, each step's
    starting point is reached in PREPARE_NS and held for the rest of a window, then the step's edge
    starts a window."""
    times, ix, iw, edges = [0.0], [STATE_IX_A], [IW_A], []
    time = START_NS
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


def source_pwl(points):
    """PWL of an independent source from (time in s, value) pairs. The simulator steps onto its corners,
    and it holds its last value."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def time_pwl(times_ns, values):
    return source_pwl([(time * 1e-9, value) for time, value in zip(times_ns, values)])


def step_lines(sizes, stop_ns, step_ns):
    """The transient of a step bench from the operating point of the stored state. Its largest time step
    is also the grid on which the settling time is read."""
    figures_kept = kept(sizes)
    return states.select_lines() + control.kept_start_lines(figures_kept) + [
        f"tran {step_ns}n {stop_ns:g}n 0 {step_ns}n",
        f"let steps_reached = time[length(time) - 1] ge {(stop_ns - step_ns) * 1e-9:.6g}",
        "if steps_reached = 0",
        "  let stopped = time[length(time) - 1]",
        f'  echo "the transient stopped at $&stopped s, before {stop_ns:g} ns"',
        "end"] + control.kept_lines(figures_kept)


def bench_step(sizes):
    bits = sizes["trim"]["bits"]
    times, ix, iw, edges, stop = step_plan()
    lines = head("md_step: cref and md through the steps of Ix and Iw of the md_settle row",
                 ["cref", "md"], STATES, STEP_RELTOL)
    lines += instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(bits)
    lines += [f"ix VDD NUM {time_pwl(times, ix)}",
              f"iw VDD DEN {time_pwl(times, iw)}",
              f"vout OUT 0 {OUT_V:g}",
              "",
              ".control"]
    lines += step_lines(sizes, stop, LARGEST_STEP_NS)
    lines += ["if steps_reached > 0",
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
              "end"]
    lines += control.kept_echo_lines(kept(sizes)) + [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# md_ratio_step: h3 steps 0 -> 10 -> 0 uA with the other heights at 2 uA.
RATIO_OTHER_A = 2e-6
RATIO_STEP_A = 10e-6
RATIO_WINDOW_NS = 2000
RATIO_FIRST_EDGE_NS = 200


def bench_ratio_step(sizes):
    """The scalers, cref and md from the stored state with h3 at 0 uA, then h3 0 -> 10 -> 0 uA."""
    bits = sizes["trim"]["bits"]
    rise = RATIO_FIRST_EDGE_NS
    fall = rise + RATIO_WINDOW_NS
    stop = fall + RATIO_WINDOW_NS
    times = [0, rise, rise + STEP_EDGE_NS, fall, fall + STEP_EDGE_NS]
    values = [0, 0, RATIO_STEP_A, RATIO_STEP_A, 0]
    lines = head("md_ratio_step: the scalers drive cref and md through the h3 step",
                 ["scalers", "cref", "md"], RATIO_STATES, STEP_RELTOL, klu=True)
    lines += ratio_instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(bits)
    lines += [f"ih{height} H{height} 0 {RATIO_OTHER_A:g}" for height in (1, 2, 4, 5)]
    lines += [f"ih3 H3 0 {time_pwl(times, values)}",
              f"vout OUT 0 {OUT_V:g}",
              "",
              ".control"]
    lines += step_lines(sizes, stop, RATIO_LARGEST_STEP_NS)
    lines += ["if steps_reached > 0",
              "  linearize i(vout)"]
    lines += ["  " + line for line in
              settle.control_lines("i(vout)", rise * 1e-9, (fall - 1) * 1e-9, SETTLE_BAND, "settle_rise")
              + settle.control_lines("i(vout)", fall * 1e-9, (stop - 1) * 1e-9, SETTLE_BAND, "settle_fall")]
    lines += ['  echo "rising edge settles in $&settle_rise ns, falling edge in $&settle_fall ns"',
              "  let settle_worst = max(settle_rise, settle_fall)",
              '  echo "settle_ns = $&settle_worst"',
              "end"]
    lines += control.kept_echo_lines(kept(sizes)) + [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# START-UP
# md_startup ramps VDD from 0 V in the specification's 10 us with the scalers, cref and md, every h at
# 5 uA and OUT at 1.2 V, reads every HBT's Vce over the whole run, then compares the end of the ramp
# with the operating point of the stored state. Each height sink needs 0.3 V across it, as a mirror
# sink would, so that it does not pull its pin below VSS while VDD is low. The ramp needs a reltol of
# 1e-5 to pass the npn13G2 diodes, and it starts from 0 V without an operating point.
STARTUP_RAMP_US = 10
STARTUP_STOP_US = 40
STARTUP_STEP_NS = 20
STARTUP_HEIGHT_A = 5e-6
SINK_COMPLIANCE_V = 0.3


def startup_instances():
    return [DUT, SCALERS, REFERENCE] + AMMETERS


def startup_inputs():
    """The height sinks and OUT of md_startup; the stored state holds the same."""
    lines = [f"bh{height} H{height} 0 i = {STARTUP_HEIGHT_A:g} * min(1, max(0, v(H{height})/{SINK_COMPLIANCE_V:g}))"
             for height in range(1, 6)]
    return lines + ["vout OUT out_level 0", f"bout out_level 0 v = min({OUT_V:g}, v(VDD))"]


def startup_ramp_lines(sizes, title, vce):
    """The deck of the scalers, cref and md up to the ramp from 0 V, with the kept Vce figures vce folded
    over it."""
    lines = head(title, ["scalers", "cref", "md"], STARTUP_STATES, DC_RELTOL, klu=True, assumed=False)
    lines += startup_instances() + [f"vsupply VDD 0 dc {{vdd}} pwl(0 0 {STARTUP_RAMP_US}u {{vdd}})"]
    lines += states.trim_source_lines(sizes["trim"]["bits"]) + startup_inputs() + ["", ".control"]
    lines += cref.ramp_first_lines(f"tran {STARTUP_STEP_NS}n {STARTUP_STOP_US}u uic", STARTUP_STOP_US, STARTUP_STEP_NS)
    return lines + ["* VCE THROUGH THE RAMP"] + control.kept_start_lines(vce) + control.kept_lines(vce)


def bench_startup(sizes, nets):
    """The scalers, cref and md from 0 V, every HBT's Vce through the ramp, and the end of the ramp against
    the stored state. nets are the group's nets."""
    vce = vce_kept(sizes)
    lines = startup_ramp_lines(sizes, "md_startup: the scalers, cref and md from a VDD ramp, every h at 5 uA, "
                               "against the operating point of the stored state", vce)
    lines += ["* OPERATING POINT OF THE STORED STATE"] + states.select_lines(assumed=False)
    lines += ["op", "set op_plot = $curplot"]
    lines += control.kept_start_lines(STATE_KEPT) + control.kept_lines(STATE_KEPT)
    lines += ["setplot $ramp_plot",
              "if ramp_reached > 0"]
    lines += ["  " + line for line in control.op_match_lines(nets, (("op_match_iout_pct", "i(vout)"),
                                                             ("op_match_iy_pct", "i(vy)")))]
    lines += ["  " + line for line in control.kept_echo_lines(vce)]
    lines += ["else",
              '  echo "the ramp stopped before its end"',
              "end"]
    lines += control.kept_echo_lines(STATE_KEPT)
    lines += [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# STUDIES

def study_startup(sizes):
    """md_startup's ramp alone, the largest Vce of any HBT through it, for conditions without a stored state."""
    vce = vce_kept(sizes)
    lines = startup_ramp_lines(sizes, "md_startup_ramp: the scalers, cref and md from a VDD ramp, every h at "
                               "5 uA, the largest Vce", vce)
    lines[1] = "* Generated by frast study; do not edit."
    lines += ["if ramp_reached > 0"] + ["  " + line for line in control.kept_echo_lines(vce)] + ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MEAN_IX_A = (5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 150e-6)
MEAN_IW_A = 50e-6
MEAN_COLLECTOR_V = 1.6
COMPLIANCE_IX_A = (50e-6, 10e-6)
COMPLIANCE_OUT_V = (1.2, 1.0, 0.5, 1.5, 2.0)


def study_mean(sizes):
    """The geometric mean on node B: a test pair of K_QW and K_QO instances, the upper one with its
    collector held at MEAN_COLLECTOR_V, carries Iz = sqrt(Ix Iy) when K_QW K_QO = K_QX K_QY. The sweep
    starts at md_dc's first point, the stored state."""
    loop = sizes["hbt_loop"]
    upper, lower = loop["qw"], loop["qo"]
    currents, widths = [STATE_IX_A] + list(MEAN_IX_A), [IW_A] + [MEAN_IW_A] * len(MEAN_IX_A)
    scale = (upper * lower / (loop["qx"] * loop["qy"])) ** 0.5
    lines = head("md_mean: the geometric mean of Ix and Iy read by a test pair on node B",
                 ["cref", "md"], STATES, DC_RELTOL)
    lines[1] = "* Generated by frast study; do not edit."
    lines += instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(sizes["trim"]["bits"])
    lines += ["vindex index 0 0",
              f"bix VDD NUM i = {index_pwl(currents)}",
              f"biw VDD DEN i = {index_pwl(widths)}",
              f"vout OUT 0 {OUT_V:g}",
              f"vz zc 0 {MEAN_COLLECTOR_V:g}",
              # The test pair's middle sits at about Vbe(QX), as node A does.
              ".nodeset v(zm)=0.6"]
    lines += [f"xqz{index} zc B zm 0 npn13G2 Nx={loop['nx']}" for index in range(1, upper + 1)]
    lines += [f"xqm{index} zm zm 0 0 npn13G2 Nx={loop['nx']}" for index in range(1, lower + 1)]
    lines += ["", ".control"] + states.select_lines() + [f"dc vindex 0 {len(currents) - 1} 1"]
    lines += ["compose ix values " + " ".join(f"{value!r}" for value in MEAN_IX_A),
              f"let iz = -i(vz)[1,{len(currents) - 1}]",
              f"let iy = i(vy)[1,{len(currents) - 1}]",
              f"let mean = sqrt(ix * iy) * {scale!r}",
              f"let full = sqrt({max(MEAN_IX_A)!r} * {C1_A!r})",
              "let error = 100 * (iz - mean) / full",
              "print ix iy iz mean error",
              "let worst = vecmax(abs(error))",
              'echo "mean_error_pct = $&worst"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def study_compliance(sizes):
    """Iout against OUT over its compliance at code 8, at Ix = 50 and 10 uA with Iw = 10 uA, one sweep
    of OUT down and up at each current."""
    outputs = [f"{value:g}" for value in COMPLIANCE_OUT_V] + [f"{{vdd-{OUT_HEADROOM_V:g}}}"]
    count = len(outputs)
    currents = [ix for ix in COMPLIANCE_IX_A for _ in outputs]
    order = outputs + outputs[::-1]
    reference = COMPLIANCE_OUT_V.index(OUT_V)
    lines = head("md_compliance: Iout against OUT from 0.5 V to VDD - 0.8 V", ["cref", "md"], STATES, DC_RELTOL)
    lines[1] = "* Generated by frast study; do not edit."
    lines += instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(sizes["trim"]["bits"])
    lines += ["vindex index 0 0",
              f"bix VDD NUM i = {index_pwl(currents)}",
              f"iw VDD DEN {IW_A:g}",
              "vout OUT out_level 0",
              f"bout out_level 0 v = {index_levels(list(enumerate(order)))}",
              "", ".control"] + states.select_lines()
    lines += [f"dc vindex 0 {2 * count - 1} 1",
              f"let first = i(vout)[0,{count - 1}]",
              f"let out_first = v(OUT)[0,{count - 1}]",
              f"let second_down = i(vout)[{count},{2 * count - 1}]",
              "let second = vector(length(second_down))",
              f"let second_index = 0",
              f"while second_index < {count}",
              f"  let second[second_index] = second_down[{count - 1} - second_index]",
              "  let second_index = second_index + 1",
              "end",
              f"let first_shift = 100 * (first - first[{reference}]) / {FULL_SCALE_A!r}",
              f"let second_shift = 100 * (second - second[{reference}]) / {FULL_SCALE_A!r}",
              "print out_first first first_shift second second_shift",
              "let worst = max(vecmax(abs(first_shift)), vecmax(abs(second_shift)))",
              'echo "compliance_shift_pct = $&worst"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
