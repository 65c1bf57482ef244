from frast import FrastError, control, kit, runlog, states, xschem
from frast.calibrate import MIDDLE_CODE
from frast.defuzz import devices
from frast.defuzz.devices import NMOS, PMOS, Group, mos, npn, pmos_unit, resistor

PORTS = ["VDD", "VSS", "T0", "T1", "T2", "T3", "IY", "VCP_IN", "VCP_OUT", "VCPO", "VCN",
         "IDXN", "IDXP", "IDYN", "IDYP", "IDWN", "IDWP", "READY", "RUN"]


def dac_cells(name, count, drain, gate, cascode_gate, cell, half=False):
    """count trim cells in parallel: unit devices on gate under one cascode of count cells' width, as the
    layout draws a group as stripes under one gate. A half cell has a unit of twice the length, which
    keeps the unit's width, and a cascode of half the width."""
    middle = f"{name}_x"
    length = cell["unit_length_um"] * (2 if half else 1)
    cascode_width = cell["cascode_width_um"] * (0.5 if half else 1) * count
    cells = []
    for index in range(1, count + 1):
        cells.append(mos(f"M{name}_unit[{index}]", NMOS, middle, gate, "VSS", cell["unit_width_um"], length))
    cells.append(mos(f"M{name}_cascode", NMOS, drain, cascode_gate, middle, cascode_width,
                     cell["cascode_length_um"]))
    return cells


# CIRCUIT

def groups(sizes):
    if "cref" not in sizes:
        raise FrastError("the sizing table has no [cref] table; `frast size` (make size) writes it")
    reference = sizes["reference"]
    table = sizes["cref"]
    trim = sizes["trim"]
    core_unit = {"chains": reference["mirror_chains"], "segments": reference["mirror_segments"],
                 "width_um": reference["mirror_chain_width_um"],
                 "segment_length_um": reference["mirror_segment_length_um"],
                 "cascode_length_um": reference["mirror_cascode_length_um"]}
    copy_unit = {"chains": table["copy_pmos_chains"], "segments": table["copy_pmos_segments"],
                 "width_um": table["copy_pmos_width_um"], "segment_length_um": table["copy_pmos_segment_length_um"],
                 "cascode_length_um": table["copy_pmos_cascode_length_um"]}
    cell = {key: table[f"cell_{key}"] for key in ("unit_width_um", "unit_length_um", "cascode_width_um",
                                                  "cascode_length_um")}
    bias = {"width_um": table["bias_nmos_width_um"], "length_um": table["bias_nmos_length_um"]}
    inverter = {key: table[f"inverter_{key}"] for key in ("pmos_width_um", "nmos_width_um", "length_um")}
    found = []

    # CORE
    core = [npn(f"QA[{index}]", "a", "a", "VSS", reference["qa_nx"]) for index in range(1, reference["qa_instances"] + 1)]
    core += [npn(f"QB[{index}]", "c", "c", "VSS", reference["qb_nx"]) for index in range(1, reference["qb_instances"] + 1)]
    r1 = (reference["r1_width_um"], reference["r1_leg_length_um"], reference["r1_legs"] - 1)
    r2 = (reference["r2_width_um"], reference["r2_leg_length_um"], reference["r2_legs"] - 1)
    core += [resistor("R1A", "a", "VSS", *r1), resistor("R1B", "b", "VSS", *r1), resistor("R2", "b", "c", *r2)]
    found.append(Group("core: Vbe/R1 + dVbe/R2", core))

    # CORE MIRROR
    mirror = pmos_unit("PM", "pg", "pg", "VCP_IN", core_unit, diode=True)
    mirror += pmos_unit("PA", "a", "pg", "VCP_IN", core_unit)
    mirror += pmos_unit("PB", "b", "pg", "VCP_IN", core_unit)
    mirror += pmos_unit("PT", "tail", "pg", "VCP_IN", core_unit)
    found.append(Group("core mirror: master, branches A and B, amplifier tail", mirror))

    # AMPLIFIER
    pair, load = reference["pair_instances"], reference["load_instances"]
    amplifier = []
    for index in range(1, pair + 1):
        amplifier.append(mos(f"MPA[{index}]", PMOS, "amp_d", "a", "tail", reference["pair_width_um"],
                             reference["pair_length_um"]))
    for index in range(1, pair + 1):
        amplifier.append(mos(f"MPB[{index}]", PMOS, "amp_o", "b", "tail", reference["pair_width_um"],
                             reference["pair_length_um"]))
    for index in range(1, load + 1):
        amplifier.append(mos(f"MLD{index}", NMOS, "amp_d", "amp_d", "VSS", reference["load_width_um"],
                             reference["load_length_um"]))
        amplifier.append(mos(f"MLO{index}", NMOS, "amp_o", "amp_d", "VSS", reference["load_width_um"],
                             reference["load_length_um"]))
    for index in range(1, 2 * load + 1):
        amplifier.append(mos(f"MCTL[{index}]", NMOS, "pg", "amp_o", "VSS", reference["load_width_um"],
                             reference["load_length_um"]))
    amplifier += [mos(f"MCA[{index}]", NMOS, "VSS", "amp_o", "VSS", table["amplifier_capacitor_width_um"],
                      table["amplifier_capacitor_length_um"]) for index in range(1, table["amplifier_capacitors"] + 1)]
    found.append(Group("amplifier: pMOS pair on A and B, nMOS load, control of the master", amplifier))

    # START-UP
    # While node A is low, su is high: it pulls the master's gate and the cascode bias of the core mirror
    # down, and holds bias ready low.
    kick = (table["startup_kick_width_um"], table["startup_kick_length_um"])
    # The pull-up is a long series stack, far weaker than the bias line's pull-down at a tenth of its current.
    pulls = table["startup_pull_units"]
    start = [mos(f"MSU_PULL[{index}]", PMOS, "su" if index == pulls else f"su_{index}", "VSS",
                 "VDD" if index == 1 else f"su_{index - 1}", table["startup_pull_width_um"],
                 table["startup_pull_length_um"]) for index in range(1, pulls + 1)]
    start += [mos("MSU_KICK", NMOS, "pg", "su", "VSS", *kick),
             mos("MSU_CASCODE", NMOS, "VCP_IN", "su", "VSS", *kick),
             mos("MSU_READY", NMOS, "ready_d", "su", "VSS", *kick)]
    # The core also rests where both diodes are off and R1A and R1B carry a small equal current, so the
    # kick holds until node A reaches about a Vbe, not until some current flows.
    start += [mos(f"MSU_SENSE[{index}]", NMOS, "su", "a", "VSS", table["startup_sense_width_um"],
                  table["startup_sense_length_um"]) for index in range(1, table["startup_sense_units"] + 1)]
    found.append(Group("start-up: kicks the master until the bias line carries current", start))

    # BIAS
    biasing = pmos_unit("PN", "nbg", "pg", "VCP_IN", core_unit)
    biasing.append(mos("MNB", NMOS, "nbg", "nbg", "VSS", bias["width_um"], bias["length_um"]))
    biasing += pmos_unit("PV", "vbcn", "pg", "VCP_IN", core_unit, width_scale=table["cascode_bias_scale"])
    biasing.append(mos("MVB", NMOS, "vbcn", "vbcn", "VSS", table["cascode_bias_nmos_width_um"],
                       table["cascode_bias_nmos_length_um"]))
    found.append(Group("bias lines: nMOS mirror line and the cascode bias of the trim", biasing))

    # CASCODE BIAS OF THE SCALERS
    stack = {"width_um": table["vcp_diode_width_um"], "length_um": table["vcp_diode_length_um"]}
    lines = [mos("MVI1", PMOS, "vcp_in_mid", "vcp_in_mid", "VDD", stack["width_um"], stack["length_um"]),
             mos("MVI2", PMOS, "VCP_IN", "VCP_IN", "vcp_in_mid", stack["width_um"], stack["length_um"]),
             mos("MVIS", NMOS, "VCP_IN", "nbg", "VSS", bias["width_um"], bias["length_um"])]
    scale = table["vcp_out_scale"]
    lines += [mos("MVO1", PMOS, "vcp_out_mid", "vcp_out_mid", "VDD", stack["width_um"] * scale, stack["length_um"]),
              mos("MVO2", PMOS, "VCP_OUT", "VCP_OUT", "vcp_out_mid", stack["width_um"] * scale, stack["length_um"]),
              mos("MVOS", NMOS, "VCP_OUT", "nbg", "VSS", bias["width_um"] * scale, bias["length_um"]),
              mos("MVOH", PMOS, "VCP_OUT", "READY", "VDD", table["hold_switch_width_um"],
                  table["hold_switch_length_um"])]
    lines += [mos(f"MVOC[{index}]", PMOS, "VDD", "VCP_OUT", "VDD", table["release_capacitor_width_um"],
                  table["release_capacitor_length_um"]) for index in range(1, table["release_capacitors"] + 1)]
    found.append(Group("scaler cascode bias: VCP_IN always, VCP_OUT held at VDD until ready", lines))

    # OUTPUT CASCODE AND CLAMP BIAS
    clamp = [mos("MCO", PMOS, "VCPO", "VCPO", "VDD", table["vcpo_diode_width_um"], table["vcpo_diode_length_um"]),
             mos("MCOS", NMOS, "VCPO", "nbg", "VSS", bias["width_um"], bias["length_um"])]
    clamp += pmos_unit("PC", "VCN", "pg", "VCP_IN", core_unit)
    clamp.append(mos("MCN", NMOS, "VCN", "VCN", "vcn_q", table["vcn_nmos_width_um"],
                     table["vcn_nmos_length_um"]))
    clamp += [npn("QCN1", "vcn_q", "vcn_q", "vcn_r", 1), npn("QCN2", "vcn_r", "vcn_r", "VSS", 1)]
    found.append(Group("output mirror cascode bias VCPO and clamp bias VCN", clamp))

    # FOLLOWER CURRENTS
    # DX's tail also carries Iy, the emitter current of QY.
    follower = pmos_unit("PDX", "IDXP", "pg", "VCP_IN", core_unit, width_scale=table["follower_pmos_scale"])
    follower += pmos_unit("PDY", "IDYP", "pg", "VCP_IN", core_unit, width_scale=table["follower_pmos_scale"])
    follower += pmos_unit("PDW", "IDWP", "pg", "VCP_IN", core_unit, width_scale=table["follower_pmos_scale"])
    follower += [mos(f"MDX[{index}]", NMOS, "IDXN", "nbg", "VSS", bias["width_um"], bias["length_um"])
                 for index in range(1, table["dx_units"] + 1)]
    follower += [mos(f"MDY[{index}]", NMOS, "IDYN", "nbg", "VSS", bias["width_um"], bias["length_um"])
                 for index in range(1, table["dy_units"] + 1)]
    follower += [mos(f"MDW[{index}]", NMOS, "IDWN", "nbg", "VSS", bias["width_um"], bias["length_um"])
                 for index in range(1, table["dw_units"] + 1)]
    found.append(Group("follower currents of DX, DY and DW", follower))

    # BIAS READY
    sense = pmos_unit("PRP", "ready_p", "pg", "VCP_IN", core_unit, width_scale=table["ready_stack_scale"])
    stack = (table["ready_stack_nmos_width_um"], table["ready_stack_nmos_length_um"])
    sense += [mos("MRP", NMOS, "ready_p", "ready_p", "ready_q", *stack),
              mos("MRQ", NMOS, "ready_q", "ready_q", "VSS", *stack)]
    sense += pmos_unit("PRS", "ready_s", "pg", "VCP_IN", core_unit, width_scale=table["ready_source_scale"])
    sense += [mos("MRD", PMOS, "ready_d", "ready_p", "ready_s", table["ready_detector_width_um"],
                  table["ready_detector_length_um"]),
              mos("MRS", NMOS, "ready_d", "nbg", "VSS", bias["width_um"] * table["ready_sink_scale"], bias["length_um"])]
    sense += [mos("MRI1P", PMOS, "ready_n", "ready_d", "VDD", inverter["pmos_width_um"], inverter["length_um"]),
              mos("MRI1N", NMOS, "ready_n", "ready_d", "VSS", inverter["nmos_width_um"], inverter["length_um"]),
              mos("MRI2P", PMOS, "READY", "ready_n", "VDD", inverter["pmos_width_um"], inverter["length_um"]),
              mos("MRI2N", NMOS, "READY", "ready_n", "VSS", inverter["nmos_width_um"], inverter["length_um"])]
    found.append(Group("bias ready: VDD above the driver stack and the core running", sense))

    # OUTPUTS RUNNING
    # RUN rises once VCP_OUT has fallen two pMOS thresholds below VDD, where the scalers' output cascodes
    # carry their current. md holds its collectors until then. The long nMOS on VDD holds run_d low while
    # VDD is too low for the bias sink, where RUN came out high in a first version.
    detector = (table["run_detector_width_um"], table["run_detector_length_um"])
    running = [mos("MRUA", PMOS, "run_s", "run_s", "VDD", *detector),
               mos("MRUB", PMOS, "run_d", "VCP_OUT", "run_s", *detector),
               mos("MRUS", NMOS, "run_d", "nbg", "VSS", bias["width_um"] * table["run_sink_scale"], bias["length_um"]),
               mos("MRUL", NMOS, "run_d", "VDD", "VSS", table["run_leak_width_um"], table["run_leak_length_um"]),
               mos("MRU1P", PMOS, "run_b", "run_d", "VDD", inverter["pmos_width_um"], inverter["length_um"]),
               mos("MRU1N", NMOS, "run_b", "run_d", "VSS", inverter["nmos_width_um"], inverter["length_um"]),
               mos("MRU2P", PMOS, "RUN", "run_b", "VDD", inverter["pmos_width_um"], inverter["length_um"]),
               mos("MRU2N", NMOS, "RUN", "run_b", "VSS", inverter["nmos_width_um"], inverter["length_um"])]
    found.append(Group("outputs running: VCP_OUT released far enough for NUM and DEN to carry current", running))

    # TRIM
    # The design centre lies half-way between the two middle codes, so the reference holds
    # base + centre cells: the whole cells and one cell of half width.
    whole = trim["base_units"] + 2 ** (trim["bits"] - 1) - 1
    dac = pmos_unit("PR", "ndac", "pg", "VCP_IN", core_unit)
    dac += dac_cells("DR", whole, "ndac", "ndac", "vbcn", cell)
    dac += dac_cells("DH", 1, "ndac", "ndac", "vbcn", cell, half=True)
    found.append(Group("trim reference: one core unit into base + 7.5 cells", dac))

    # A cell that is off steers its current to VDD, so that no cell leaves its node floating.
    switch = (table["switch_width_um"], table["switch_length_um"])
    cells = dac_cells("DB", trim["base_units"], "sdac", "ndac", "vbcn", cell)
    for bit in range(trim["bits"]):
        cells += dac_cells(f"DT{bit}", 2 ** bit, f"bit{bit}", "ndac", "vbcn", cell)
        cells += [mos(f"MTS{bit}", NMOS, "sdac", f"T{bit}", f"bit{bit}", *switch),
                  mos(f"MTD{bit}", NMOS, "VDD", f"tn{bit}", f"bit{bit}", *switch),
                  mos(f"MTI{bit}P", PMOS, f"tn{bit}", f"T{bit}", "VDD", inverter["pmos_width_um"],
                      inverter["length_um"]),
                  mos(f"MTI{bit}N", NMOS, f"tn{bit}", f"T{bit}", "VSS", inverter["nmos_width_um"],
                      inverter["length_um"])]
    cells += [mos("MEN", NMOS, "psum", "READY", "sdac", *switch),
              mos("MED", NMOS, "VDD", "ready_n", "sdac", *switch)]
    found.append(Group("trim cells: base and bits T0 to T3, enabled by READY", cells))

    # The copy's mismatch is a gain error, which the trim takes out with the loop's.
    copies = pmos_unit("PS", "psum", "psum", "VCP_IN", copy_unit, diode=True)
    copies += pmos_unit("PY", "IY", "psum", "VCP_IN", copy_unit)
    found.append(Group("trimmed Iy: the DAC's sum and its copy into Y", copies))
    return found


def spice_subcircuit(sizes, name="cref"):
    return devices.subcircuit(name, PORTS, groups(sizes))


# SCHEMATIC

# Pieces of the sheet by column: a group of runs by base name, a row of one-chain units on pg, or banks
# of units' chains.
def sheet_columns(bits):
    trim_bits = tuple(("group", f"trim bit T{bit}: {2 ** bit} cells, steered to sdac or to VDD",
                       (f"MDT{bit}_unit", f"MDT{bit}_cascode", f"MTS{bit}", f"MTD{bit}", f"MTI{bit}P", f"MTI{bit}N"))
                      for bit in range(bits))
    return (
        (0, (("group", "core: Vbe/R1 + dVbe/R2", ("QA", "QB", "R1A", "R1B", "R2")),
             ("group", "amplifier: pMOS pair on A and B, nMOS load, control of the master",
              ("MPA", "MPB", "MLD1", "MLO1", "MCTL", "MCA")),
             ("group", "start-up: kicks the master until the bias line carries current",
              ("MSU_PULL", "MSU_KICK", "MSU_CASCODE", "MSU_READY", "MSU_SENSE")),
             ("group", "bias lines nbg and vbcn, and the sinks of the follower currents",
              ("MNB", "MVB", "MDX", "MDY", "MDW")),
             ("group", "output mirror cascode bias VCPO and clamp bias VCN", ("MCO", "MCOS", "MCN", "QCN1", "QCN2")),
             ("group", "scaler cascode bias: VCP_IN always, VCP_OUT held at VDD until ready",
              ("MVI1", "MVI2", "MVIS", "MVO1", "MVO2", "MVOS", "MVOH", "MVOC")),
             ("group", "bias ready: VDD above the driver stack and the core running",
              ("MRP", "MRQ", "MRD", "MRS", "MRI1P", "MRI1N", "MRI2P", "MRI2N")),
             ("group", "outputs running: VCP_OUT released far enough for NUM and DEN to carry current",
              ("MRUA", "MRUB", "MRUS", "MRUL", "MRU1P", "MRU1N", "MRU2P", "MRU2N")))),
        (2300, (("units", "core mirror PM and its copies: branches A and B, amplifier tail, bias lines, "
                 "cascode and clamp bias,", ("PM", "PA", "PB", "PT", "PN", "PV")),
                ("units", "follower currents, bias ready and the trim reference",
                 ("PC", "PDX", "PDY", "PDW", "PRP", "PRS", "PR")),
                ("group", "trim reference: PR into base + 7.5 cells",
                 ("MDR_unit", "MDR_cascode", "MDH_unit", "MDH_cascode")),
                ("group", "trim cells: base, enabled by READY", ("MDB_unit", "MDB_cascode", "MEN", "MED")),
                *trim_bits[:2])),
        (4200, (("banks", "trimmed Iy: the sum PS and the source PY into Y", ("PS", "PY")),
                *trim_bits[2:])),
    )


SHEET_GAP = 140
BANK_GAP = 80


def schematic(sizes):
    """cref drawn in three columns: the core, its amplifier and start-up and the bias circuits; the core
    mirror's copies on pg and the trim; and the copy of the trimmed Iy as banks of chains."""
    sheet = devices.Sheet(PORTS, groups(sizes))
    pieces = [(x, piece) for x, column in sheet_columns(sizes["trim"]["bits"]) for piece in column]
    users = {}
    for index, (_, (kind, _, bases)) in enumerate(pieces):
        if kind == "group":
            names = sheet.names(bases)
        else:
            names = [name for stem in bases for chain in sheet.bank_runs(stem) for name in chain]
        for name in names:
            for net in devices.run_nets(sheet.runs[name][1]):
                users.setdefault(net, set()).add(index)
    outside = {net for net, found in users.items() if len(found) > 1} | set(PORTS)
    tops = {}
    for x, (kind, title, bases) in pieces:
        top = tops.get(x, 0)
        if kind == "group":
            tops[x] = sheet.group(title, x, top, sheet.names(bases), outside) + SHEET_GAP
            continue
        if title:
            sheet.text(title, x - 40, top)
            top += 60
        if kind == "units":
            top = sheet.unit_row(bases, x + 60, top + 40)
        else:
            left = x + 60
            bottom = top
            for stem in bases:
                bottom = max(bottom, sheet.bank(stem, left, top + 40))
                left += sheet.bank_width(stem) + BANK_GAP
            top = bottom
        tops[x] = top + SHEET_GAP
    return sheet.finish()


def write_views(sizes, schematic_path, symbol_path, netlist_path):
    left = ["VDD", "T0", "T1", "T2", "T3", "VSS"]
    xschem.write_cell_views(schematic(sizes), "cref", PORTS, left, schematic_path, symbol_path, netlist_path)


# BENCHES

C1_UA = 5.0
Y_VOLTAGE = 1.6
DX_BASE_VOLTAGE = 0.65
DY_BASE_VOLTAGE = 1.3
DW_BASE_VOLTAGE = 0.65
FOLLOWER_DROP_V = 1.0
NEED_SIGMAS = 3.5
STARTUP_RAMP_US = 10
STARTUP_STOP_US = 40
STARTUP_STEP_NS = 20
SETTLE_BAND = 0.01


# KLU ran cref_dc and cref_startup 12 to 25 % faster than the default solver. With the trapezoidal rule
# the copies ring after a code step. With reltol 1e-3 or 1e-4 the VDD ramp stopped on a time step too
# small in the npn13G2 diodes of VCN at one corner or another, and the trim steps of the stored states
# were read with 1e-5.
MODELS = kit.corner_lib_lines(cap=None, full_path=False)
OPTIONS = ".option klu method=gear reltol=1e-5"

INSTANCE = "xdut VDD 0 T0 T1 T2 T3 IY VCP_IN VCP_OUT VCPO VCN IDXN IDXP IDYN IDYP IDWN IDWP READY RUN cref"
STATES = "cref"

# The state figures show that the run is in normal operation: bias ready high, the start-up kick off.
STATE_KEPT = (("state_ready_share", "min", "v(READY)/v(VDD)"),
              ("state_kick_v", "max", "v(xdut.su)"))


def following_loads():
    """Loads at the outputs that follow the supply up and reach their working voltages from 3.0 V on,
    as the loop's nodes do; vy reads Iy."""
    return ["* Loads that follow the supply up to their working voltages, as the loop's nodes do.",
            "vy IY ly 0", f"by ly 0 v = min({Y_VOLTAGE:g}, max(v(VDD) - 1.2, 0))",
            f"bdxn IDXN 0 v = min({DX_BASE_VOLTAGE:g}, 0.25*v(VDD))",
            f"bdyn IDYN 0 v = min({DY_BASE_VOLTAGE:g}, max(v(VDD) - 1.5, 0))",
            f"bdwn IDWN 0 v = min({DW_BASE_VOLTAGE:g}, 0.25*v(VDD))",
            f"bdxp IDXP 0 v = max(v(VDD) - {FOLLOWER_DROP_V:g}, 0)",
            f"bdyp IDYP 0 v = max(v(VDD) - {FOLLOWER_DROP_V:g}, 0)",
            f"bdwp IDWP 0 v = max(v(VDD) - {FOLLOWER_DROP_V:g}, 0)"]


def instances():
    return [INSTANCE] + following_loads()


def gain_need_pct(sizes):
    return NEED_SIGMAS * sizes["defuzz_prediction"]["gain_sigma_pct"]


def head(title, sizes, code=MIDDLE_CODE, assumed=True):
    """The bench read at trim code code, with the stored states keyed to the assumed temperature where
    assumed."""
    lines = [title, "* Generated by frast bench (make); do not edit."] + MODELS
    lines += [".include ../cells/cref.spice", f".param {states.CODE}={code}"]
    lines += states.include_lines(STATES, assumed) + [OPTIONS, ""]
    return lines + instances() + ["vsupply VDD 0 {vdd}"] + states.trim_source_lines(sizes["trim"]["bits"])


def code_lines(codes):
    """Each code in turn from its stored state: one operating point, Iy into Y appended to the variable
    iy_list, and the state figures kept. The bench is read at the first code."""
    lines = ["set iy_list = ( )"] + control.kept_start_lines(STATE_KEPT)
    for index, code in enumerate(codes):
        lines += states.select_lines(None if index == 0 else code) + ["op"] + control.kept_lines(STATE_KEPT)
        lines += ["let source = i(vy)",
                  'set iy_list = ( $iy_list "$&source" )',
                  f'echo "code {code} Iy $&source A"']
    return lines + ["compose iy_codes values $iy_list"]


def bench_dc(sizes):
    codes = 2 ** sizes["trim"]["bits"]
    middle = codes // 2
    lines = head("cref_dc: Iy at every trim code, its steps and range", sizes, 0)
    lines += ["", ".control"] + code_lines(range(codes))
    lines += [
        f"let centre = (iy_codes[{middle - 1}] + iy_codes[{middle}])/2",
        f"let mean_step = (iy_codes[{codes - 1}] - iy_codes[0])/{codes - 1}",
        f"let steps = iy_codes[1,{codes - 1}] - iy_codes[0,{codes - 2}]",
        "let step_error = vecmax(abs(steps - mean_step))/mean_step",
        "let step = 100*mean_step/centre",
        "let range_low = 100*(1 - iy_codes[0]/centre)",
        f"let range_high = 100*(iy_codes[{codes - 1}]/centre - 1)",
        f"let correction = 100*({C1_UA:g}e-6/centre - 1)",
        f"let spread = {gain_need_pct(sizes):.6g}",
        "let need = max(abs(correction), spread)",
        "if correction > 0",
        "  let margin = min(range_high - need, range_low - spread)",
        "else",
        "  let margin = min(range_low - need, range_high - spread)",
        "end",
        'echo "step_pct = $&step"',
        'echo "step_error_steps = $&step_error"',
        'echo "range_low_pct = $&range_low"',
        'echo "range_high_pct = $&range_high"',
        'echo "correction_pct = $&correction"',
        'echo "need_pct = $&need"',
        'echo "trim_margin_pct = $&margin"']
    lines += control.kept_echo_lines(STATE_KEPT) + [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vce_max_expression(sizes):
    """The largest Vce of any HBT over the analysis, a max of each position's vecmax."""
    terms = [f"vecmax(v({collector})" + (f" - v({emitter}))" if emitter else ")")
             for collector, emitter in devices.hbt_terminals(INSTANCE, PORTS, groups(sizes))]
    expression = terms[0]
    for term in terms[1:]:
        expression = f"max({expression}, {term})"
    return expression


def ramp_first_lines(tran, stop_us, step_ns):
    """The ramp from 0 V before any stored state is chosen. With the state of the run's conditions, ngspice
    applies the nodesets to a uic transient as well, and cref's settling then came out 0.45 us early;
    with no state chosen every nodeset is 0 V, as every net is at the start of the ramp."""
    return ["* RAMP FROM 0 V, BEFORE A STORED STATE IS CHOSEN",
            tran,
            "set ramp_plot = $curplot",
            f"let ramp_reached = time[length(time) - 1] ge {(stop_us * 1000 - step_ns) * 1e-9:.6g}"]


def bench_startup(sizes, nets):
    """c1, the bias lines and bias ready while VDD ramps from 0 V at code 8, and the end of the ramp
    against the operating point of the stored state. nets are the group's nets. The supply carries its
    end value as its DC value for that operating point, and the ramp starts from 0 V without one."""
    ramp, stop = STARTUP_RAMP_US, STARTUP_STOP_US
    lines = head("cref_startup: c1, the bias lines and bias ready while VDD ramps from 0 V", sizes, assumed=False)
    lines = [line if not line.startswith("vsupply") else f"vsupply VDD 0 dc {{vdd}} pwl(0 0 {ramp}u {{vdd}})"
             for line in lines]
    lines += ["", ".control"] + ramp_first_lines(f"tran {STARTUP_STEP_NS}n {stop}u uic", stop, STARTUP_STEP_NS)
    lines += ["* OPERATING POINT OF THE STORED STATE"]
    lines += states.select_lines(assumed=False) + ["op", "set op_plot = $curplot"]
    lines += control.kept_start_lines(STATE_KEPT) + control.kept_lines(STATE_KEPT)
    lines += [
        "setplot $ramp_plot",
        "if ramp_reached = 0",
        '  echo "the ramp stopped before its end"',
        "else"]
    # The match comes first: a vector of the control script would hide a net of the same name in v().
    lines += ["  " + line for line in control.op_match_lines(nets, (("op_match_iy_pct", "i(vy)"),))]
    lines += [
        "end",
        "let iy_ramp = i(vy)",
        "let final = iy_ramp[length(iy_ramp) - 1]",
        f"let outside = abs(iy_ramp - final) gt {SETTLE_BAND:g}*abs(final)",
        "let settle = 1e6*vecmax(time*outside)",
        "* VCP_OUT's release, from 10 % to 90 % of its drop below VDD, once bias ready is up",
        "let ready_high = (v(READY) gt 0.5*v(VDD)) * (v(VDD) gt 1)",
        "let late = 1",
        "let ready_at = vecmax(time*(1 - ready_high))",
        "let drop = v(VDD) - v(VCP_OUT)",
        "let full = drop[length(drop) - 1]",
        "let after = time ge ready_at",
        "let begun = after * (drop gt 0.1*full)",
        "let done = after * (drop gt 0.9*full)",
        "let release = 1e6*(vecmin(time*done + late*(1 - done)) - vecmin(time*begun + late*(1 - begun)))",
        f"let ready_vdd = ready_at*v(VDD)[length(time) - 1]/{STARTUP_RAMP_US}e-6",
        f"let vce_max = {vce_max_expression(sizes)}",
        "if ramp_reached > 0",
        '  echo "settle_us = $&settle"',
        '  echo "release_us = $&release"',
        '  echo "ready_vdd_v = $&ready_vdd"',
        '  echo "vce_max_v = $&vce_max"',
        "end"]
    lines += control.kept_echo_lines(STATE_KEPT) + [f'echo "{runlog.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"
