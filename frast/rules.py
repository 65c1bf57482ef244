import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from frast import FrastError, kit

DBU_UM = 0.001

# The farthest-point search grows the ties by an inscribed polygon of this many corners, which
# overstates a distance r by at most r * (1 - cos(pi / 512)), 1.9 nm at 100 um.
DISK_CORNERS = 512

# Neighbours are reported up to this far beyond the required space.
SEARCH_BEYOND_UM = 1.0

GDS_HEADER = b"\x00\x06\x00\x02"

MEASURED_LAYERS = ("Activ.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
                   "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing")


@dataclass(frozen=True)
class SpacingCase:
    """A wide-line spacing rule of the kit: space beside a line wider than width over a run above run."""

    rule: str
    layer: str
    space_um: float
    width_um: float
    run_um: float
    excluded: str = ""


@dataclass(frozen=True)
class Margin:
    """One rule's result. found_um is the largest distance (LU.b) or the smallest space (spacing);
    margin_um is positive inside the rule. Both are None where the rule found nothing to measure."""

    rule: str
    limit_um: float
    found_um: float
    margin_um: float
    where: tuple
    note: str = ""

    @property
    def failed(self):
        return self.margin_um is not None and self.margin_um < 0


# KIT RULES

def spacing_cases():
    cases = [SpacingCase("M1.e", "Metal1.drawing", *_rule_triple("M1_e")),
             SpacingCase("M1.f", "Metal1.drawing", *_rule_triple("M1_f"))]
    for level in range(2, 6):
        cases.append(SpacingCase(f"M{level}.e", f"Metal{level}.drawing", *_rule_triple("Mn_e")))
        cases.append(SpacingCase(f"M{level}.f", f"Metal{level}.drawing", *_rule_triple("Mn_f")))
    cases.append(SpacingCase("TM2.bR", "TopMetal2.drawing", *_rule_triple("TM2_bR"), excluded="IND.drawing"))
    return cases


def _rule_triple(name):
    return kit.drc_rule(name), kit.drc_rule(f"{name}_w"), kit.drc_rule(f"{name}_cr")


# READING

def read_layout(path):
    """The layout in path and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"{path}: no such layout file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise FrastError(f"{path} is not a GDS file: it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FrastError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise FrastError(f"{path} has {len(tops)} top cells ({names}); the rules measure one")
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise FrastError(f"{path} has a database unit of {layout.dbu} um, not {DBU_UM} um")
    top = tops[0]
    if all(_region(layout, top, name).is_empty() for name in MEASURED_LAYERS):
        raise FrastError(f"{path} holds no shapes on any layer that the rules read "
                         f"({', '.join(MEASURED_LAYERS)})")
    return layout, top


def _region(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LATCH-UP

def latchup_margin(layout, cell):
    """LU.b: the largest distance from any part of N+ Activ outside NWell to a substrate tie."""
    limit = kit.drc_rule("LU_b")
    activ = _region(layout, cell, "Activ.drawing")
    implant = _region(layout, cell, "pSD.drawing")
    blocked = _region(layout, cell, "nSD.block")
    outside = _region(layout, cell, "NWell.drawing") + _region(layout, cell, "PWell.block")
    n_plus = (activ - implant - blocked) - outside
    ties = (activ & implant) - outside
    if n_plus.is_empty():
        return Margin("LU.b", limit, None, None, None, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Margin("LU.b", limit, math.inf, -math.inf, _centre(n_plus.bbox()), "no substrate tie")

    def uncovered(radius):
        return n_plus - ties.minkowski_sum(_disk(radius))

    # The search keeps low uncovered and high covered, to one database unit.
    low, high = 0, _diagonal(n_plus.bbox() + ties.bbox())
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    found = high * DBU_UM
    return Margin("LU.b", limit, found, limit - found, _centre(uncovered(low).bbox()))


def _disk(radius):
    points = []
    for index in range(DISK_CORNERS):
        angle = 2 * math.pi * index / DISK_CORNERS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def _diagonal(box):
    return int(math.ceil(math.hypot(box.width(), box.height()))) + 1


# WIDE-LINE SPACING

def spacing_margin(layout, cell, case):
    """The smallest space beside a line wider than the case's width over a parallel run above its run,
    against the case's space."""
    lines = _region(layout, cell, case.layer)
    if case.excluded:
        lines -= _region(layout, cell, case.excluded)
    half = round(case.width_um / 2 / DBU_UM)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Margin(case.rule, case.space_um, None, None, None,
                      f"no {_layer_word(case.layer)} line wider than {case.width_um:g} um")
    reach = round((case.space_um + SEARCH_BEYOND_UM) / DBU_UM)
    run = round(case.run_um / DBU_UM) + 1
    pairs = lines.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None)
    closest = None
    for pair in pairs.each():
        if closest is None or pair.distance() < closest.distance():
            closest = pair
    if closest is None:
        return Margin(case.rule, case.space_um, None, None, None,
                      f"no neighbour within {case.space_um + SEARCH_BEYOND_UM:g} um over a run above "
                      f"{case.run_um:g} um")
    found = closest.distance() * DBU_UM
    return Margin(case.rule, case.space_um, found, found - case.space_um, _centre(closest.bbox()))


def _layer_word(name):
    return name.split(".")[0]


def _centre(box):
    centre = box.center()
    return (centre.x * DBU_UM, centre.y * DBU_UM)


# ALL RULES

def measure(path):
    layout, top = read_layout(path)
    margins = [latchup_margin(layout, top)]
    margins.extend(spacing_margin(layout, top, case) for case in spacing_cases())
    return top.name, margins


def table(path, cell, margins):
    lines = [f"rules: {path} (cell {cell})",
             f"{'rule':<8} {'limit um':>9} {'found um':>9} {'margin um':>10}  where (um) or note"]
    for margin in margins:
        if margin.found_um is None:
            lines.append(f"{margin.rule:<8} {margin.limit_um:>9.3f} {'-':>9} {'-':>10}  {margin.note}")
            continue
        where = f"({margin.where[0]:.3f}, {margin.where[1]:.3f})"
        if math.isinf(margin.found_um):
            lines.append(f"{margin.rule:<8} {margin.limit_um:>9.3f} {'none':>9} {'-inf':>10}  "
                         f"{margin.note}, N+ Activ at {where}")
            continue
        lines.append(f"{margin.rule:<8} {margin.limit_um:>9.3f} {margin.found_um:>9.3f} "
                     f"{margin.margin_um:>+10.3f}  {where}")
    failed = [margin.rule for margin in margins if margin.failed]
    lines.append(f"rules: {'negative margin in ' + ', '.join(failed) if failed else 'every margin holds'}")
    return "\n".join(lines)
