import math
import re
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError, kit, reference
from frast.defuzz import scalers, scalers_layout
from frast.defuzz.budget import Line
from frast.defuzz.devices import NMOS, NPN, PMOS, RPPD, pmos_unit
from frast.layout import primitives

RUNS = Path("build/runs/size/area")

LENGTH = re.compile(r"^\s*([0-9.eE+-]+)\s*u\s*$")


# PARAMETERS

def micrometres(device, key):
    """A length parameter of a device, such as '6u', in um."""
    text = str(device.parameters.get(key, ""))
    match = LENGTH.match(text)
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise FrastError(f"{device.name}: the parameter {key} = '{text}' is not a length in um")
    return value


def whole(device, key, least):
    value = device.parameters.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise FrastError(f"{device.name}: the parameter {key} = {value!r} is not a whole number of at least {least}")
    return value


# MOS

def in_um(value_dbu):
    return value_dbu * primitives.DBU_UM


def least_activ_um():
    """Activ height that a contact column needs."""
    return in_um(primitives.rule("Cnt_a") + 2 * primitives.column_inset())


def activ_space_um():
    return kit.rule("Act_b")


def mos_box_um(model, width_um, length_um, stripes=1):
    """Width (along the channel) and height of an hv MOS of one or more Activ stripes under one gate, Act.b
    apart, with a contact column at each end of every stripe and a gate contact on one side. The pMOS is drawn
    as hv_pmos_chain draws it with its own NWell and ThickGateOx. The nMOS has the same diffusion and gate with
    the ThickGateOx enclosures of the kit's nmosHV PCell."""
    if model not in (PMOS, NMOS):
        raise FrastError(f"no MOS footprint for the model {model}")
    if isinstance(stripes, bool) or not isinstance(stripes, int) or stripes < 1:
        raise FrastError(f"a MOS block needs a whole number of stripes of at least 1, not {stripes!r}")

    # The contact columns need this much Activ, so a narrower stripe is counted at it.
    stripe = max(width_um, least_activ_um())
    activ_height = stripes * stripe + (stripes - 1) * activ_space_um()
    activ_length = length_um + 2 * in_um(primitives.region_length("contact", end=True))
    gate_below = kit.rule("Gat_c")
    gate_above = in_um(primitives.head_reach())
    if model == PMOS:
        well = kit.rule("NW_c1")
        side = max(well, kit.rule("pSD_c"))
        below = max(well, kit.rule("pSD_i1"), gate_below)
        above = max(well, kit.rule("pSD_i1"), gate_above)
    else:
        side = kit.rule("TGO_a")
        below = gate_below + kit.rule("TGO_c")
        above = gate_above + kit.rule("TGO_c")
    return activ_length + 2 * side, activ_height + below + above


def mos_spacing_um(model, bulk):
    """Space that a MOS keeps to its neighbours: a pMOS well to a well of the same net, or to any other well
    (NW.b1); an nMOS keeps NW.d1 from the NWell beside it."""
    if model == PMOS:
        return kit.rule("NW_b") if bulk == "VDD" else kit.rule("NW_b1")
    return kit.rule("NW_d1")


def mos_footprint_um2(device):
    if whole(device, "ng", 1) != 1:
        raise FrastError(f"{device.name}: no footprint for ng = {device.parameters['ng']}; our primitives "
                         "draw one gate for each device")
    width, height = mos_box_um(device.model, micrometres(device, "w"), micrometres(device, "l"))
    spacing = mos_spacing_um(device.model, device.nets[3])
    return (width + spacing) * (height + spacing) * whole(device, "m", 1)


# BLOCKS

def parallel_key(device):
    """Devices of equal keys are parallel: the same model, W and L on the same four nets."""
    if device.model not in (PMOS, NMOS):
        raise FrastError(f"{device.name}: no footprint for the model {device.model}")
    if len(device.nets) != 4 or not all(isinstance(net, str) and net for net in device.nets):
        raise FrastError(f"{device.name}: a MOS needs four named nets, not {device.nets!r}")
    if whole(device, "ng", 1) != 1:
        raise FrastError(f"{device.name}: no footprint for ng = {device.parameters['ng']}; our primitives "
                         "draw one gate for each device")
    return device.model, micrometres(device, "w"), micrometres(device, "l"), tuple(device.nets)


def parallel_blocks(devices):
    """Indexes into a MOS device list, one list for each set of parallel devices, in the order in which
    each set first appears."""
    found = {}
    for index, device in enumerate(devices):
        found.setdefault(parallel_key(device), []).append(index)
    return list(found.values())


def block_footprint_um2(devices):
    """Footprint of parallel devices drawn as one block: a stripe of the device's own width for every device
    and every count of m, under one gate, with the space to a neighbour counted once."""
    if not devices:
        raise FrastError("a MOS block needs one device or more")
    key = parallel_key(devices[0])
    for device in devices[1:]:
        if parallel_key(device) != key:
            raise FrastError(f"{device.name} is not parallel to {devices[0].name}, so they are not one block")
    model, width_um, length_um, nets = key
    stripes = sum(whole(device, "m", 1) for device in devices)
    width, height = mos_box_um(model, width_um, length_um, stripes)
    spacing = mos_spacing_um(model, nets[3])
    return (width + spacing) * (height + spacing)


# FOOTPRINTS

def resistor_key(device):
    return (micrometres(device, "w"), micrometres(device, "l"), whole(device, "b", 0))


class Footprints:
    """Footprints in um2 of the kit's devices: MOS from the kit's rules, npn13G2 and rppd from the boxes of
    the kit's PCells, each with the space to a neighbour."""

    def __init__(self, npn_boxes, resistor_boxes):
        self.npn_boxes = npn_boxes
        self.resistor_boxes = resistor_boxes

    def area_um2(self, device):
        if device.model in (PMOS, NMOS):
            return mos_footprint_um2(device)
        if device.model == NPN:
            nx = whole(device, "Nx", 1)
            if nx not in self.npn_boxes:
                raise FrastError(f"{device.name}: no npn13G2 PCell of Nx = {nx} was drawn")
            width, height = self.npn_boxes[nx]
            gap = reference.RULES.hbt_gap_um
            return (width + gap) * (height + gap)
        if device.model == RPPD:
            key = resistor_key(device)
            if key not in self.resistor_boxes:
                raise FrastError(f"{device.name}: no rppd PCell of w = {key[0]:g} um, l = {key[1]:g} um and "
                                 f"b = {key[2]} was drawn")
            width, height = self.resistor_boxes[key]
            spacing = max(kit.rule("pSD_b"), kit.rule("EXTB_b"))
            return (width + spacing) * (height + spacing) * whole(device, "m", 1)
        raise FrastError(f"{device.name}: no footprint for the model {device.model}")


def measure(devices, folder=RUNS / "pcells"):
    """The footprints of a device list, with its npn13G2 and rppd PCells drawn by klayout in one run."""
    devices = list(devices)
    unknown = [device for device in devices if device.model not in (PMOS, NMOS, NPN, RPPD)]
    if unknown:
        raise FrastError(f"{unknown[0].name}: no footprint for the model {unknown[0].model}")
    nx_values = sorted({whole(device, "Nx", 1) for device in devices if device.model == NPN})
    keys = sorted({resistor_key(device) for device in devices if device.model == RPPD})
    resistors = [reference.Resistor(width, length, bends + 1) for width, length, bends in keys]
    npn_boxes, resistor_boxes = reference.pcell_boxes(nx_values, resistors, folder)
    return Footprints(npn_boxes, dict(zip(keys, resistor_boxes)))


# PACKING

def scaler_devices(sizes):
    """The scalers' devices: every unit's chains of mirror segments and cascode."""
    table = sizes["scaler_unit"]
    unit = {"chains": table["chains"], "segments": table["mirror_segments"], "width_um": table["chain_width_um"],
            "segment_length_um": table["mirror_segment_length_um"], "cascode_length_um": table["cascode_length_um"]}
    found = []
    for scaler, name, output, cascode_gate in scalers.units(sizes):
        found += pmos_unit(f"{scaler}_{name}", output, f"H{scaler}", cascode_gate, unit)
    return found


@dataclass(frozen=True)
class Packing:
    """Drawn outline over the sum of the device footprints of one drawn cell."""
    cell: str
    devices: int
    footprints_um2: float
    outline_um2: float

    @property
    def factor(self):
        return self.outline_um2 / self.footprints_um2


def packing(sizes, outline_um):
    devices = scaler_devices(sizes)
    if not devices:
        raise FrastError("the scalers' device list is empty, so no packing factor can be measured")
    total = sum(mos_footprint_um2(device) for device in devices)
    return Packing(scalers_layout.CELL, len(devices), total, outline_um[0] * outline_um[1])


# PARTS

def mos_shares(groups):
    """The MOS footprint of each group and the count of blocks that it draws on. Parallel devices of the cell
    are one block, whose footprint each device shares by its count of stripes."""
    entries = [(index, device) for index, group in enumerate(groups) for device in group.devices
               if device.model in (PMOS, NMOS)]
    shares = [0.0] * len(groups)
    blocks = [set() for _ in groups]
    for number, block in enumerate(parallel_blocks([device for _, device in entries])):
        members = [entries[position] for position in block]
        footprint = block_footprint_um2([device for _, device in members])
        stripes = sum(whole(device, "m", 1) for _, device in members)
        for index, device in members:
            shares[index] += footprint * whole(device, "m", 1) / stripes
            blocks[index].add(number)
    return shares, [len(found) for found in blocks]


def cell_lines(cell, groups, footprints, factor, array_instances=0, array_nx=1):
    """One line per group of a cell's device list. MOS footprints count times the packing factor, with the
    cell's parallel devices drawn as blocks, npn13G2 and rppd at their PCell footprints. The first
    array_instances npn13G2 in list order sit in the HBT array and are left out; a group left with nothing is
    then left out too."""
    for group in groups:
        if not group.devices:
            raise FrastError(f"{cell}: the group '{group.title}' holds no devices")
    shares, block_counts = mos_shares(groups)

    lines = []
    left = array_instances
    for group, mos, blocks in zip(groups, shares, block_counts):
        others, counts = 0.0, {}
        for device in group.devices:
            if device.model == NPN and left:
                if whole(device, "Nx", 1) != array_nx:
                    raise FrastError(f"{cell}: {device.name} has Nx = {device.parameters['Nx']}, but the HBT array's "
                                     f"sites hold Nx = {array_nx}")
                left -= 1
                continue
            if device.model not in (PMOS, NMOS):
                others += footprints.area_um2(device)
            counts[device.model] = counts.get(device.model, 0) + 1
        if not counts:
            continue
        words = []
        if mos:
            count = counts.get(PMOS, 0) + counts.get(NMOS, 0)
            words.append(f"{count} MOS in {blocks} {'block' if blocks == 1 else 'blocks'}, {mos:.0f} um2 of "
                         f"footprints times {factor:.3f}")
        for model in (NPN, RPPD):
            if model in counts:
                words.append(f"{counts[model]} {model}")
        lines.append(Line(f"{cell}: {group.title}", mos * factor + others, ", ".join(words)))
    if left:
        raise FrastError(f"{cell} holds {array_instances - left} npn13G2 instances, fewer than the "
                         f"{array_instances} that the HBT array holds")
    if not lines:
        raise FrastError(f"{cell}: the device list yields no footprint")
    return lines


def check_parts(lines, cells):
    """Raise FrastError unless every cell has a line in the area table."""
    for cell in cells:
        found = [line for line in lines if line.name == cell or line.name.startswith(f"{cell}:")]
        if not found:
            raise FrastError(f"the area table has no line of {cell}")
        empty = [line for line in found if not line.value > 0]
        if empty:
            raise FrastError(f"the area table's line '{empty[0].name}' has no area")


# FLOORPLAN

@dataclass(frozen=True)
class Floorplan:
    """A box of a given width and height in um, and how it is laid out."""
    name: str
    width_um: float
    height_um: float
    layout: str

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def banded(name, whole_block, band_block, column_um2, channel_um, ring_um, layout):
    """A box with a block across its width and, past a channel, a band of a second block beside a column of
    the given area, with a ring around. The column's width is free, so the band takes the width of least
    box: wider than the first block only where that pays."""
    (whole_width, whole_height), (band_width, band_height) = whole_block, band_block
    if column_um2 <= 0:
        raise FrastError(f"{name}: the column holds no area")
    inner = band_width + channel_um
    fixed = whole_height + channel_um + 2 * ring_um

    # Within the first block's width a wider column only lowers the band. Beyond it, while the column is
    # taller than the band's block, the box's area is convex in the column's width, so its least value lies
    # at the stationary point, clipped to the widths where the column is no lower than the block.
    within = whole_width - inner
    flush = column_um2 / band_height
    if within >= flush:
        column_width = within
    else:
        stationary = math.sqrt((inner + 2 * ring_um) * column_um2 / fixed)
        column_width = min(max(stationary, within), flush)
    if column_width <= 0:
        raise FrastError(f"{name}: no room for the column")
    width = max(whole_width, inner + column_width)
    band = max(band_height, column_um2 / column_width)
    return Floorplan(name, width + 2 * ring_um, fixed + band, layout)


def smallest(floorplans):
    """The floorplan of least box; the first of equal ones."""
    if not floorplans:
        raise FrastError("no floorplan to choose from")
    return min(floorplans, key=lambda plan: plan.area_um2)


def folded_scalers(sizes):
    """Outline (width, height) in um of the scalers drawn by their generator with fewer columns than as built,
    one entry for each count of columns, at the fewest rows that hold the units."""
    slots = scalers_layout.unit_list(sizes)
    _, built = scalers_layout.grid_shape(len(slots))
    found = []
    for columns in range(built - 1, 0, -1):
        rows = -(-len(slots) // columns)
        drawing = scalers_layout.Drawing(sizes)
        pattern = scalers_layout.Pattern(slots, rows, columns, drawing.unit.length() * primitives.DBU_UM,
                                         drawing.pitch * primitives.DBU_UM).anneal()
        box = drawing.draw(pattern).outline
        found.append((rows, columns, (box.width() * primitives.DBU_UM, box.height() * primitives.DBU_UM)))
    return found
