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


def chain_devices(sizes, scaler, unit, side):
    """(name, width, length) of the devices of one chain from VDD: series mirror segments, then the cascode."""
    geometry = sizes["scaler_unit"]
    width = f"{geometry['chain_width_um']:g}u"
    stem = f"{scaler}_{unit}_{side}"
    devices = [(f"M{stem}_mirror{segment}", width, f"{geometry['mirror_segment_length_um']:g}u")
               for segment in range(1, geometry["mirror_segments"] + 1)]
    devices.append((f"M{stem}_cascode", width, f"{geometry['cascode_length_um']:g}u"))
    return devices


def chain_nets(sizes, scaler, unit, side):
    """Inner nets of one chain from VDD, each named after the mirror segment whose drain it is. The last
    one joins the last segment to the cascode."""
    segments = sizes["scaler_unit"]["mirror_segments"]
    return [f"scaler{scaler}_{unit}_{side}_mirror{segment}" for segment in range(1, segments + 1)]


# SCHEMATIC

# Drawing grid of the schematic, in xschem units. A column is one chain, so a unit takes two.
COLUMN_PITCH = 260
ROW_PITCH = 100
GROUP_PITCH = 480
FIRST_COLUMN = 220
GATE_DROP = 45
OUTPUT_DROP = 75
BULK_OFFSET = 6
PORT_X = -300


def unit_caption(unit):
    if unit == "in":
        return "input unit"
    kind, number = unit[:3], unit[3:]
    return f"{kind.upper()} unit {number}"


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
        draw_scaler(drawing, sizes, symbol, symbol_file, scaler, scaler_units, top,
                    geometry["chains"])
    return drawing


def draw_scaler(drawing, sizes, symbol, symbol_file, scaler, scaler_units, top, chains):
    """One scaler as a group: a VDD rail on top, the units side by side as columns of chains, the gate line
    on the left through both mirror rows, and each unit's cascode gate and output joined under it."""
    gate_line = 0
    rows = [top + 60 + row * ROW_PITCH for row in range(sizes["scaler_unit"]["mirror_segments"] + 1)]
    drawing.text(f"scaler {scaler}: input unit, {scaler} to NUM, one to DEN", gate_line, top - 75)

    # CHAINS
    columns = []
    for index, (unit, output, cascode_gate) in enumerate(scaler_units):
        unit_x = FIRST_COLUMN + index * chains * COLUMN_PITCH
        drawing.text(unit_caption(unit), unit_x - 60, top - 38, size=0.3)
        pins = []
        for side_number, side in enumerate(SIDES[:chains]):
            x = unit_x + side_number * COLUMN_PITCH
            placed = []
            for row, (name, width, length) in enumerate(chain_devices(sizes, scaler, unit, side)):
                attributes = {"name": name, "l": length, "w": width, "ng": 1, "m": 1,
                              "model": "sg13_hv_pmos", "spiceprefix": "X"}
                placed.append(drawing.instance(symbol, symbol_file, x, rows[row], attributes))
            draw_chain(drawing, placed, top)
            pins.append((side, placed))
        columns.append((unit, output, cascode_gate, pins))

    # GATE LINE
    every_chain = [chain for *_, unit_pins in columns for _, chain in unit_pins]
    last_gate = every_chain[-1][0]["G"][0]
    for row in range(len(rows) - 1):
        for chain in every_chain:
            gate_x, gate_y = chain[row]["G"]
            drawing.wire((gate_x, gate_y), (gate_x, gate_y + GATE_DROP))
        drawing.wire((gate_line, rows[row] + GATE_DROP), (last_gate, rows[row] + GATE_DROP))
    bottom = rows[-1] + OUTPUT_DROP
    drawing.wire((gate_line, rows[0] + GATE_DROP), (gate_line, bottom))
    drawing.wire((gate_line, rows[0] + GATE_DROP), (gate_line - 40, rows[0] + GATE_DROP))
    drawing.label(f"H{scaler}", gate_line - 40, rows[0] + GATE_DROP)

    # VDD RAIL
    last_bulk = every_chain[-1][0]["B"][0] + BULK_OFFSET
    drawing.wire((gate_line, top), (last_bulk, top))
    drawing.label("VDD", gate_line, top)

    # CASCODE GATES AND OUTPUTS
    for unit, output, cascode_gate, unit_pins in columns:
        cascodes = [chain[-1] for _, chain in unit_pins]
        gates = [(pins["G"][0], pins["G"][1] + GATE_DROP) for pins in cascodes]
        drains = [(pins["D"][0], bottom) for pins in cascodes]
        for pins, gate, drain in zip(cascodes, gates, drains):
            drawing.wire(pins["G"], gate)
            drawing.wire(pins["D"], drain)
        drawing.wire(gates[0], gates[-1])
        drawing.label(cascode_gate, *gates[0])
        if unit == "in":
            drawing.wire((gate_line, bottom), drains[-1])
        else:
            drawing.wire(drains[0], drains[-1])
            drawing.label(output, *drains[0])

    # INNER NETS
    for unit, _, _, unit_pins in columns:
        for side, chain in unit_pins:
            for net, pins in zip(chain_nets(sizes, scaler, unit, side), chain):
                drawing.label(net, *pins["D"], hidden=True)


def draw_chain(drawing, placed, top):
    """A chain's series segments and cascode joined drain to source, its top source on the VDD rail,
    and every bulk on one line beside the chain."""
    source_x, source_y = placed[0]["S"]
    drawing.wire((source_x, source_y), (source_x, top))
    for upper, lower in zip(placed, placed[1:]):
        drawing.wire(upper["D"], lower["S"])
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
