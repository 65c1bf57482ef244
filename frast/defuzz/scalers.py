from frast import FrastError, runlog, xschem

PORTS = ["VDD", "VSS", "H1", "H2", "H3", "H4", "H5", "NUM", "DEN", "VCP_IN", "VCP_OUT"]
SYMBOL_LEFT = ["VDD", "H1", "H2", "H3", "H4", "H5", "VCP_IN", "VCP_OUT", "VSS"]
SIDES = ("left", "right")


def units(sizes):
    """(scaler, unit name, output net, cascode gate net) of every unit, in schematic order."""
    table = sizes["scalers"]
    rows = []
    for index, ratio in enumerate(table["ratios"]):
        scaler = index + 1
        if ratio != scaler:
            raise FrastError(f"scaler {scaler} has ratio {ratio}; the defuzzifier needs ratio {scaler}")
        gate = f"H{scaler}"
        rows.append((scaler, "in", gate, "VCP_IN"))
        rows += [(scaler, f"num{n}", "NUM", "VCP_OUT") for n in range(1, table["num_units"][index] + 1)]
        rows += [(scaler, f"den{n}", "DEN", "VCP_OUT") for n in range(1, table["den_units"][index] + 1)]
    return rows


def chain_nets(sizes, scaler, unit, side):
    """Inner nets of one chain from VDD, each named after the mirror segment whose drain it is. The last
    one joins the last segment to the cascode."""
    segments = sizes["scaler_unit"]["mirror_segments"]
    return [f"scaler{scaler}_{unit}_{side}_mirror{segment}" for segment in range(1, segments + 1)]


# SCHEMATIC

# Drawing grid of the schematic, in xschem units. A column is one role of a scaler, its chains drawn as
# one vector per position.
COLUMN_PITCH = 340
ROW_PITCH = 100
GROUP_PITCH = 440
FIRST_COLUMN = 240
GATE_DROP = 45
OUTPUT_DROP = 75
BULK_OFFSET = 6
PORT_X = -300
ROLES = (("in", "input unit"), ("num", "NUM units"), ("den", "DEN units"))


def role_of(unit):
    return "in" if unit == "in" else unit[:3]


def schematic(sizes):
    geometry = sizes["scaler_unit"]
    if geometry["chains"] > len(SIDES):
        raise FrastError(f"a scaler unit is drawn with a left and a right chain, not {geometry['chains']} chains")
    symbol = "sg13g2_pr/sg13_hv_pmos.sym"
    symbol_file = xschem.kit_symbol_folder() / "sg13_hv_pmos.sym"
    drawing = xschem.Schematic()
    for number, port in enumerate(PORTS):
        drawing.port(port, PORT_X, 40 * number)

    scalers = {}
    for scaler, unit, output, cascode_gate in units(sizes):
        scalers.setdefault(scaler, []).append((unit, output, cascode_gate))
    for scaler, scaler_units in scalers.items():
        top = (scaler - 1) * GROUP_PITCH
        draw_scaler(drawing, sizes, symbol, symbol_file, scaler, scaler_units, top, geometry["chains"])
    return drawing


def role_chains(scaler, scaler_units, role, chains):
    """The chains of one role of a scaler in vector order, as (unit, side), with the role's output and
    cascode gate nets."""
    found = [(unit, output, cascode_gate) for unit, output, cascode_gate in scaler_units if role_of(unit) == role]
    if not found:
        return None
    outputs = {output for _, output, _ in found}
    gates = {gate for _, _, gate in found}
    if len(outputs) != 1 or len(gates) != 1:
        raise FrastError(f"the {role} units of scaler {scaler} differ in their output or cascode gate")
    members = [(unit, side) for unit, _, _ in found for side in SIDES[:chains]]
    return members, outputs.pop(), gates.pop()


def draw_scaler(drawing, sizes, symbol, symbol_file, scaler, scaler_units, top, chains):
    """One scaler as a group: a VDD rail on top and a column for each role, the input unit, the NUM units
    and the DEN unit, each drawn as one vector of chains per position, so that a column shows one chain
    and its count. The gate line runs on the left through both mirror rows, and each column's cascode
    gates and outputs meet under it."""
    geometry = sizes["scaler_unit"]
    segments = geometry["mirror_segments"]
    gate_line = 0
    rows = [top + 60 + row * ROW_PITCH for row in range(segments + 1)]
    drawing.text(f"scaler {scaler}: input unit, {scaler} to NUM, one to DEN", gate_line, top - 75)
    width = f"{geometry['chain_width_um']:g}u"
    lengths = [f"{geometry['mirror_segment_length_um']:g}u"] * segments + [f"{geometry['cascode_length_um']:g}u"]
    positions = [f"mirror{segment}" for segment in range(1, segments + 1)] + ["cascode"]

    # COLUMNS
    columns = []
    for role, caption in ROLES:
        found = role_chains(scaler, scaler_units, role, chains)
        if found is None:
            continue
        members, output, cascode_gate = found
        x = FIRST_COLUMN + len(columns) * COLUMN_PITCH
        count = len(members)
        drawing.text(f"{caption}, {count} chains", x - 60, top - 38, size=0.3)
        inner = [[chain_nets(sizes, scaler, unit, side)[segment] for unit, side in members]
                 for segment in range(segments)]
        names = [f"M{scaler}_{role}_{position}" + (f"[1:{count}]" if count > 1 else "") for position in positions]
        placed = []
        for row, (name, length) in enumerate(zip(names, lengths)):
            attributes = {"name": name, "l": length, "w": width, "ng": 1, "m": 1,
                          "model": "sg13_hv_pmos", "spiceprefix": "X"}
            placed.append(drawing.instance(symbol, symbol_file, x, rows[row], attributes))
        draw_column(drawing, placed, top, [xschem.pin_label(name, "D", nets) for name, nets in zip(names, inner)])
        columns.append((role, output, cascode_gate, placed))

    # GATE LINE
    last_gate = columns[-1][3][0]["G"][0]
    for row in range(len(rows) - 1):
        for _, _, _, placed in columns:
            gate_x, gate_y = placed[row]["G"]
            drawing.wire((gate_x, gate_y), (gate_x, gate_y + GATE_DROP))
        drawing.wire((gate_line, rows[row] + GATE_DROP), (last_gate, rows[row] + GATE_DROP))
    bottom = rows[-1] + OUTPUT_DROP
    drawing.wire((gate_line, rows[0] + GATE_DROP), (gate_line, bottom))
    drawing.wire((gate_line, rows[0] + GATE_DROP), (gate_line - 40, rows[0] + GATE_DROP))
    drawing.label(f"H{scaler}", gate_line - 40, rows[0] + GATE_DROP)

    # VDD RAIL
    last_bulk = columns[-1][3][0]["B"][0] + BULK_OFFSET
    drawing.wire((gate_line, top), (last_bulk, top))
    drawing.label("VDD", gate_line, top)

    # CASCODE GATES AND OUTPUTS
    for role, output, cascode_gate, placed in columns:
        cascode = placed[-1]
        gate = (cascode["G"][0], cascode["G"][1] + GATE_DROP)
        drain = (cascode["D"][0], bottom)
        drawing.wire(cascode["G"], gate)
        drawing.wire(gate, (gate[0] - 40, gate[1]))
        drawing.label(cascode_gate, gate[0] - 40, gate[1])
        drawing.wire(cascode["D"], drain)
        if role == "in":
            drawing.wire((gate_line, bottom), drain)
        else:
            drawing.wire(drain, (drain[0] + 40, bottom))
            drawing.label(output, drain[0] + 40, bottom, side="right")


def draw_column(drawing, placed, top, inner):
    """A column's series segments and cascode joined drain to source, each joint a bus of the chains'
    inner nets under a hidden label, its top source on the VDD rail, and every bulk on one line beside it."""
    source_x, source_y = placed[0]["S"]
    drawing.wire((source_x, source_y), (source_x, top))
    for upper, lower, nets in zip(placed, placed[1:], inner):
        bus = "," in nets
        drawing.wire(upper["D"], lower["S"], bus=bus)
        drawing.label(nets, *upper["D"], hidden=True)
    bulk_x = placed[0]["B"][0] + BULK_OFFSET
    for pins in placed:
        drawing.wire(pins["B"], (bulk_x, pins["B"][1]))
    drawing.wire((bulk_x, top), (bulk_x, placed[-1]["B"][1]))


def write_views(sizes, schematic_path, symbol_path, netlist_path):
    xschem.write_cell_views(schematic(sizes), "scalers", PORTS, SYMBOL_LEFT, schematic_path, symbol_path,
                            netlist_path)


# BENCHES

OUTPUT_VOLTAGE = 0.75
DC_HEIGHTS_UA = (1, 2, 5, 10)
ROW_LOWEST_UA = 2
RELEASE_HEIGHT_UA = 5
RELEASE_HOLD_US = 10
RELEASE_RAMP_US = 1


def bench_header(title, sizes, cascode_out):
    """Title, models, the cell, its supply and the biases; cascode_out is the source text of VCP_OUT."""
    offset = sizes["scalers"]["vcp_below_vdd_v"]
    lines = [title, "* Generated by frast bench (make); do not edit.", ".lib cornerMOShv.lib mos_tt"]
    # KLU solves the extracted netlist about four times faster than the default solver.
    lines += [".option klu"]
    lines += [".include ../cells/scalers.spice", "",
              "xdut VDD 0 H1 H2 H3 H4 H5 NUM DEN VCP_IN VCP_OUT scalers",
              "vsupply VDD 0 {vdd}",
              f"vcpin VCP_IN 0 {{vdd-{offset:g}}}",
              f"vcpout VCP_OUT 0 {cascode_out}",
              f"vnum NUM 0 {OUTPUT_VOLTAGE:g}",
              f"vden DEN 0 {OUTPUT_VOLTAGE:g}"]
    return lines


def bench_dc(sizes):
    offset = sizes["scalers"]["vcp_below_vdd_v"]
    steps = DC_HEIGHTS_UA[-1]
    points = " ".join(str(value - 1) for value in DC_HEIGHTS_UA)
    lines = bench_header("scaler_dc: ratio error of the five scalers, one input at a time",
                         sizes, f"{{vdd-{offset:g}}}")
    lines += [f"isink{k} H{k} 0 0" for k in range(1, 6)]
    lines += [
        "",
        ".control",
        "* One sweep a scaler in 1 uA steps, so that each point starts from the one before.",
        "* The row takes 2, 5 and 10 uA; 1 uA is printed apart.",
        "let worst = 0",
        "let worst_low = 0",
        "foreach k 1 2 3 4 5",
        f"  dc isink$k 1e-6 {steps}e-6 1e-6",
        f"  let h = (vector({steps}) + 1)*1e-6",
        "  let num_error = 100*abs(abs(i(vnum))/($k*h) - 1)",
        "  let den_error = 100*abs(abs(i(vden))/h - 1)",
        f"  foreach n {points}",
        "    let num_point = num_error[$n]",
        "    let den_point = den_error[$n]",
        "    let microamps = h[$n]*1e6",
        '    echo "scaler $k at $&microamps uA: NUM error $&num_point %, DEN error $&den_point %"',
        f"    if $n < {ROW_LOWEST_UA - 1}",
        "      let worst_low = max(max(worst_low, num_point), den_point)",
        "    else",
        "      let worst = max(max(worst, num_point), den_point)",
        "    end",
        "  end",
        "end",
        'echo "ratio_error_pct = $&worst"',
        'echo "ratio_error_1ua_pct = $&worst_low"',
        f'echo "{runlog.END_MARK}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_release(sizes):
    offset = sizes["scalers"]["vcp_below_vdd_v"]
    hold = RELEASE_HOLD_US
    end = hold + RELEASE_RAMP_US
    stop = end + 4
    lines = bench_header("scaler_release: output surge when the output cascode bias is released",
                         sizes, f"pwl(0 {{vdd}} {hold}u {{vdd}} {end}u {{vdd-{offset:g}}})")
    lines += ["* Sinks that lose their current near VSS, as a transistor sink does."]
    lines += [f"bsink{k} H{k} 0 i = {RELEASE_HEIGHT_UA}u*tanh(max(v(H{k}), 0)/0.1)" for k in range(1, 6)]
    lines += [
        "",
        ".control",
        f"tran 5n {stop}u",
        f"meas tran num_peak max i(vnum) from={hold}u to={stop}u",
        f"meas tran num_final find i(vnum) at={stop}u",
        f"meas tran den_peak max i(vden) from={hold}u to={stop}u",
        f"meas tran den_final find i(vden) at={stop}u",
        "let worst = max(num_peak/num_final, den_peak/den_final)",
        'echo "NUM peak $&num_peak A, final $&num_final A; DEN peak $&den_peak A, final $&den_final A"',
        'echo "release_peak_ratio = $&worst"',
        f'echo "{runlog.END_MARK}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
