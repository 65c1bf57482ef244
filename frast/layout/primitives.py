from dataclasses import dataclass, field

import klayout.db as db

from frast import FrastError, kit

DBU_UM = 0.001
TECHNOLOGY = "sg13g2"
HV_PMOS = "sg13_hv_pmos"


def dbu(value_um):
    return int(round(value_um / DBU_UM))


def rule(name):
    """A length rule of the kit's table, in database units."""
    return dbu(kit.rule(name))


def grid():
    return rule("grid")


def snap_down(value):
    return value // grid() * grid()


def snap_up(value):
    return -(-value // grid()) * grid()


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    return layout


def layer(cell, name):
    return cell.layout().layer(*kit.layer(name))


def metal(level):
    return f"Metal{level}.drawing"


def rectangle(cell, name, x0, y0, x1, y1):
    box = db.Box(x0, y0, x1, y1)
    if box.width() <= 0 or box.height() <= 0:
        raise FrastError(f"empty rectangle on {name}: ({x0}, {y0}) to ({x1}, {y1})")
    cell.shapes(layer(cell, name)).insert(box)
    return box


def port(cell, level, text, box):
    """A port that Magic reads: a pin shape and its label on MetalN.pin, inside drawn metal."""
    name = f"Metal{level}.pin"
    rectangle(cell, name, box.left, box.bottom, box.right, box.top)
    centre = box.center()
    cell.shapes(layer(cell, name)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def net_label(cell, name, text, x, y):
    """A label that names the node under it and makes no port. On Activ.drawing it names diffusion
    between gates, which has no contact to carry a metal label."""
    cell.shapes(layer(cell, name)).insert(db.Text(text, db.Trans(x, y)))


# CUTS

def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + snap_down((stop - start - used) // 2)
    return [first + n * (size + space) for n in range(count)]


def cut_array(cell, name, box, size, space, array_space, array_count):
    """Square cuts filling box. Arrays above array_count in both directions get array_space along x."""
    rows = cut_positions(box.bottom, box.top, size, space)
    columns = cut_positions(box.left, box.right, size, space)
    if len(rows) > array_count and len(columns) > array_count:
        columns = cut_positions(box.left, box.right, size, array_space)
    cuts = [rectangle(cell, name, x, y, x + size, y + size) for y in rows for x in columns]
    if not cuts:
        raise FrastError(f"no {name} cut fits in {box}")
    return cuts


def bounds(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


def contacts(cell, box):
    return cut_array(cell, "Cont.drawing", box, rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_b1"),
                     int(kit.rule("Cnt_b1_nr")))


def vias(cell, level, box):
    """Via cuts from Metal(level) to Metal(level + 1) filling box."""
    prefix = "V1" if level == 1 else "Vn"
    return cut_array(cell, f"Via{level}.drawing", box, rule(f"{prefix}_a"), rule(f"{prefix}_b"),
                     rule(f"{prefix}_b1"), int(kit.rule(f"{prefix}_b1_nr")))


def minimum_area(level):
    return kit.rule("M1_d" if level == 1 else "Mn_d") / DBU_UM ** 2


def cover(cuts, along_x, side, endcap, area=0.0):
    """Metal over cuts: endcap enclosure along one axis, side enclosure across it, grown along that axis
    to a minimum area."""
    box = bounds(cuts).enlarged(*((endcap, side) if along_x else (side, endcap)))
    across = box.height() if along_x else box.width()
    length = box.width() if along_x else box.height()
    needed = snap_up(-(-int(area) // across))
    if needed > length:
        grow = snap_up((needed - length + 1) // 2)
        box = box.enlarged(grow, 0) if along_x else box.enlarged(0, grow)
    return box


def metal_enclosure(level, below):
    """(side, endcap) enclosure of a via by the metal below (Metal(level)) or above it."""
    if below:
        return (rule("V1_c"), rule("V1_c1")) if level == 1 else (rule("Vn_c"), rule("Vn_c1"))
    return rule("Mn_c"), rule("Mn_c1")


def via_stack(cell, box, bottom, top, along_x=True, pads=True):
    """Via arrays from Metal(bottom) up to Metal(top) in box, with metal pads on every level unless pads is False.
    Returns {level: pad box}."""
    covers = {}
    for level in range(bottom, top):
        cuts = vias(cell, level, box)
        side, endcap = metal_enclosure(level, below=True)
        lower = cover(cuts, along_x, side, endcap, minimum_area(level))
        side, endcap = metal_enclosure(level + 1, below=False)
        upper = cover(cuts, along_x, side, endcap, minimum_area(level + 1))
        covers[level] = covers.get(level, db.Box()) + lower
        covers[level + 1] = covers.get(level + 1, db.Box()) + upper
    if pads:
        for level, pad in covers.items():
            rectangle(cell, metal(level), pad.left, pad.bottom, pad.right, pad.top)
    return covers


def via_room(level):
    """Smallest metal width across a line that holds one via of Via(level) with both enclosures."""
    size = rule("V1_a" if level == 1 else "Vn_a")
    below = metal_enclosure(level, below=True)[0]
    above = metal_enclosure(level + 1, below=False)[0]
    return size + 2 * max(below, above)


# POLY CONTACTS

def poly_contacts(cell, x0, x1, y0):
    """One row of contacts on GatPoly between x0 and x1 from y0 up, with poly around and a Metal1 pad.
    Returns the pad."""
    size = rule("Cnt_a")
    cuts = contacts(cell, db.Box(x0, y0, x1, y0 + size))
    inner = bounds(cuts)
    around = inner.enlarged(rule("Cnt_d"), rule("Cnt_d"))
    rectangle(cell, "GatPoly.drawing", around.left, around.bottom, around.right, around.top)
    pad = cover(cuts, True, rule("M1_c"), rule("M1_c1"), minimum_area(1))
    return rectangle(cell, metal(1), pad.left, pad.bottom, pad.right, pad.top)


# TIES

def ntap(cell, box, thick_oxide=True, metal_width=0):
    """NWell tie: N+ Activ in box (kept out of pSD by the caller), contacts to Metal1, NWell around.
    Returns the Metal1 box, at least metal_width across."""
    rectangle(cell, "Activ.drawing", box.left, box.bottom, box.right, box.top)
    pad = _tie_metal(cell, box, metal_width)
    enclosure = rule("NW_e1") if thick_oxide else rule("NW_e")
    well = box.enlarged(enclosure, enclosure)
    rectangle(cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)
    if thick_oxide:
        rectangle(cell, "ThickGateOx.drawing", well.left, well.bottom, well.right, well.top)
    return pad


def ptap(cell, box, metal_width=0):
    """Substrate tie: P+ Activ in box, outside NWell, contacts to Metal1. Returns the Metal1 box."""
    rectangle(cell, "Activ.drawing", box.left, box.bottom, box.right, box.top)
    implant = box.enlarged(rule("pSD_c1"), rule("pSD_c1"))
    rectangle(cell, "pSD.drawing", implant.left, implant.bottom, implant.right, implant.top)
    return _tie_metal(cell, box, metal_width)


def _tie_metal(cell, box, metal_width):
    cuts = contacts(cell, box.enlarged(-rule("Cnt_c"), -rule("Cnt_c")))
    along_x = box.width() >= box.height()
    pad = cover(cuts, along_x, rule("M1_c"), rule("M1_c1"), minimum_area(1))
    across = pad.height() if along_x else pad.width()
    if metal_width > across:
        grow = snap_up((metal_width - across + 1) // 2)
        pad = pad.enlarged(0, grow) if along_x else pad.enlarged(grow, 0)
    return rectangle(cell, metal(1), pad.left, pad.bottom, pad.right, pad.top)


def ptap_ring(cell, inner, width):
    """A closed substrate tie ring of Activ width around the box inner. Returns the Metal1 ring's outer box."""
    outer = inner.enlarged(width, width)
    strips = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
              db.Box(outer.left, inner.top, outer.right, outer.top),
              db.Box(outer.left, inner.bottom, inner.left, inner.top),
              db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    enclosure, clear = rule("Cnt_c"), rule("Cnt_b") - rule("Cnt_c")
    for index, strip in enumerate(strips):
        rectangle(cell, "Activ.drawing", strip.left, strip.bottom, strip.right, strip.top)
        if index < 2:
            # The corner contacts take the Metal1 endcap along the strip.
            contacts(cell, strip.enlarged(-enclosure - rule("M1_c1"), -enclosure))
        else:
            # The side strips take contacts only beyond Cnt.b from the corner contacts of the long strips.
            contacts(cell, db.Box(strip.left + enclosure, strip.bottom + clear,
                                  strip.right - enclosure, strip.top - clear))
    implant = rule("pSD_c1")
    region = db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant))
    cell.shapes(layer(cell, "pSD.drawing")).insert(region)
    ring = outer.enlarged(-enclosure, -enclosure)
    cell.shapes(layer(cell, metal(1))).insert(db.Region(ring) - db.Region(inner.enlarged(enclosure, enclosure)))
    return ring


# HV PMOS CHAIN

@dataclass
class Chain:
    """Where the parts of a drawn chain are: x ranges of gates and diffusion regions, Metal1 of every
    contact column (by region index) and of every gate head (by gate index)."""

    activ: db.Box
    gates: list
    regions: list
    columns: dict = field(default_factory=dict)
    heads: dict = field(default_factory=dict)


def column_clearance(column_width):
    """Distance from a gate's edge to the Metal1 of the contact column beside it."""
    return rule("Cnt_f") - (column_width - rule("Cnt_a")) // 2


def column_inset():
    """Distance from the Activ edge to the first contact of a column, so that the column's Metal1
    keeps M1.b from a gate head pad beside the Activ."""
    return max(rule("Cnt_c"), rule("M1_c1") + rule("M1_b") - rule("Cnt_e"))


def head_reach():
    """How far a contacted gate head reaches beyond the Activ."""
    return rule("Cnt_e") + rule("Cnt_a") + rule("Cnt_d")


def region_length(kind, end):
    if kind == "contact":
        return rule("Cnt_f") + rule("Cnt_a") + (rule("Cnt_c") if end else rule("Cnt_f"))
    if kind == "open":
        return rule("Act_c") if end else rule("Gat_b1")
    raise FrastError(f"diffusion region '{kind}' is neither 'contact' nor 'open'")


def hv_pmos_chain(cell, x, y, width, gates, regions, column_width=None, well=True):
    """sg13_hv_pmos gates in series on one Activ strip from (x, y), gates running along y, with pSD and,
    unless well is False, NWell and ThickGateOx around.

    gates is a list of (length, head) with head 'top', 'bottom' or None; regions lists the kind of
    each of the len(gates) + 1 diffusion regions, 'contact' (a contact column) or 'open'."""
    if not gates or len(regions) != len(gates) + 1:
        raise FrastError(f"a chain needs one gate or more and one diffusion region more than gates, "
                         f"not {len(gates)} and {len(regions)}")
    if width < rule("Cnt_a") + 2 * column_inset():
        raise FrastError(f"chain width {width * DBU_UM:g} um is too narrow for a contact column")
    column_width = max(column_width or rule("Cnt_a"), _column_width_for_area(width))
    chain = Chain(db.Box(), [], [])
    cursor = x
    for index, kind in enumerate(regions):
        end = index in (0, len(regions) - 1)
        length = region_length(kind, end)
        chain.regions.append((cursor, cursor + length))
        cursor += length
        if index < len(gates):
            gate_length, _ = gates[index]
            chain.gates.append((cursor, cursor + gate_length))
            cursor += gate_length
    chain.activ = rectangle(cell, "Activ.drawing", x, y, cursor, y + width)

    for index, kind in enumerate(regions):
        if kind == "contact":
            chain.columns[index] = _column(cell, chain, index, y, width, column_width)

    for index, ((x0, x1), (_, head)) in enumerate(zip(chain.gates, gates)):
        below = head_reach() if head == "bottom" else rule("Gat_c")
        above = head_reach() if head == "top" else rule("Gat_c")
        rectangle(cell, "GatPoly.drawing", x0, y - below, x1, y + width + above)
        if head:
            row = y + width + rule("Cnt_e") if head == "top" else y - rule("Cnt_e") - rule("Cnt_a")
            chain.heads[index] = _head(cell, x0, x1, row, column_width)

    implant = rule("pSD_i1")
    rectangle(cell, "pSD.drawing", x - rule("pSD_c"), y - implant, cursor + rule("pSD_c"), y + width + implant)
    if well:
        body = chain.activ.enlarged(rule("NW_c1"), rule("NW_c1"))
        rectangle(cell, "NWell.drawing", body.left, body.bottom, body.right, body.top)
        rectangle(cell, "ThickGateOx.drawing", body.left, body.bottom, body.right, body.top)
    return chain


def _column_width_for_area(width):
    """A short column is widened to the Metal1 minimum area."""
    rows = cut_positions(column_inset(), width - column_inset(), rule("Cnt_a"), rule("Cnt_b"))
    if not rows:
        return rule("Cnt_a")
    length = rows[-1] - rows[0] + rule("Cnt_a") + 2 * rule("M1_c1")
    return snap_up(-(-int(minimum_area(1)) // length))


def _column(cell, chain, index, y, width, column_width):
    x0, x1 = chain.regions[index]
    left = x0 + (rule("Cnt_c") if index == 0 else rule("Cnt_f"))
    right = x1 - (rule("Cnt_c") if index == len(chain.regions) - 1 else rule("Cnt_f"))
    cuts = contacts(cell, db.Box(left, y + column_inset(), right, y + width - column_inset()))
    inner = bounds(cuts)
    centre = (inner.left + inner.right) // 2
    half = column_width // 2
    endcap = rule("M1_c1")
    return rectangle(cell, metal(1), centre - half, inner.bottom - endcap, centre + half, inner.top + endcap)


def _head(cell, x0, x1, row, column_width):
    margin = max(rule("Cnt_d"), rule("M1_b") - column_clearance(column_width) + rule("M1_c1"))
    if x1 - x0 - 2 * margin < rule("Cnt_a"):
        margin = rule("Cnt_d")
    return poly_contacts(cell, x0 + margin, x1 - margin, row)
