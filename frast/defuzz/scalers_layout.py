import argparse
import math
import random
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from frast import FrastError
from frast.defuzz import scalers
from frast.layout import primitives as p
from frast.layout.primitives import dbu, rule

CELL = "scalers"
SIGNALS = ["VCP_OUT", "VCP_IN", "NUM", "DEN"]

# M2 tracks and M3 trunks stay below the wide-line width of Mn.e (Mn_e_w, 0.39 um).
TRACK_WIDTH_UM = 0.3
TRUNK_WIDTH_UM = 0.3
TRUNK_SPACE_UM = 0.3
VDD_STRAP_WIDTH_UM = 1.0
VDD_TRUNK_WIDTH_UM = 2.0

# Worst-case sheet and cut resistances of the kit's Magic extraction rules (ihp-sg13g2-extract.tech).
SHEET_OHMS = {1: 0.135, 2: 0.103, 3: 0.103}
VIA_OHMS = 20.0
SUPPLY_UA = 250.0

# A centroid one column pitch off costs as much as 1000 units of the same scaler side by side.
CENTROID_WEIGHT = 1000.0
PATTERN_SEED = 1
PATTERN_STEPS = 40000
PATTERN_HEAT = 50.0


# PATTERN

@dataclass(frozen=True)
class Slot:
    scaler: int
    role: str

    @property
    def dummy(self):
        return self.role == "dummy"

    def tag(self):
        return "--" if self.dummy else f"{self.scaler}{self.role[0]}"


DUMMY = Slot(0, "dummy")


def unit_list(sizes):
    table = sizes["scalers"]
    slots = []
    for index, (outputs, den) in enumerate(zip(table["num_units"], table["den_units"])):
        scaler = index + 1
        slots += [Slot(scaler, "input")] + [Slot(scaler, "num")] * outputs + [Slot(scaler, "den")] * den
    return slots


def grid_shape(count):
    rows = max(1, round(math.sqrt(count)))
    return rows, -(-count // rows)


def groups(slot):
    """The sets whose centroids must sit at the array centre that a unit belongs to."""
    if slot.dummy:
        return []
    feed = "num" if slot.role == "num" else "feed"
    return [(slot.scaler, feed), (slot.scaler, "all")]


class Pattern:
    """Units on a rows x columns grid. Offsets from the centre are kept doubled, so they are integers."""

    def __init__(self, slots, rows, columns, pitch_x, pitch_y):
        self.rows, self.columns = rows, columns
        self.cells = [(2 * column - (columns - 1), 2 * row - (rows - 1))
                      for row in range(rows) for column in range(columns)]
        self.slots = slots + [DUMMY] * (rows * columns - len(slots))
        self.pitch = (pitch_x, pitch_y)
        self.members = {}
        for slot in self.slots:
            for group in groups(slot):
                self.members[group] = self.members.get(group, 0) + 1

    def sums(self):
        totals = {group: (0, 0) for group in self.members}
        for (x, y), slot in zip(self.cells, self.slots):
            for group in groups(slot):
                totals[group] = (totals[group][0] + x, totals[group][1] + y)
        return totals

    def offset_um(self, group, total):
        """Centroid offset of a group from the array centre."""
        count = self.members[group]
        return (total[0] * self.pitch[0] / (2 * count), total[1] * self.pitch[1] / (2 * count))

    def miss(self, group, total):
        """Squared centroid offset, in column pitches squared."""
        x, y = self.offset_um(group, total)
        return (x * x + y * y) / self.pitch[0] ** 2

    def crowding(self, scaler, cell, skip):
        """Repulsion at a cell from the units of a scaler, in grid steps, leaving out the cells in skip."""
        if scaler == 0:
            return 0.0
        x, y = self.cells[cell]
        total = 0.0
        for other, (u, v) in enumerate(self.cells):
            if other not in skip and self.slots[other].scaler == scaler:
                total += 4.0 / ((x - u) ** 2 + (y - v) ** 2)
        return total

    def change(self, sums, first, second):
        """Cost change and the new group sums if the units at two cells swap."""
        a, b = self.slots[first], self.slots[second]
        (x1, y1), (x2, y2) = self.cells[first], self.cells[second]
        moved = {}
        for slot, dx, dy in ((a, x2 - x1, y2 - y1), (b, x1 - x2, y1 - y2)):
            for group in groups(slot):
                old = moved.get(group, sums[group])
                moved[group] = (old[0] + dx, old[1] + dy)
        delta = CENTROID_WEIGHT * sum(self.miss(group, total) - self.miss(group, sums[group])
                                      for group, total in moved.items())
        skip = (first, second)
        delta += self.crowding(a.scaler, second, skip) - self.crowding(a.scaler, first, skip)
        delta += self.crowding(b.scaler, first, skip) - self.crowding(b.scaler, second, skip)
        return delta, moved

    def swap(self, sums, first, second, moved):
        self.slots[first], self.slots[second] = self.slots[second], self.slots[first]
        sums.update(moved)

    def anneal(self):
        """Swap units to bring every centroid to the centre and spread each scaler: annealing from a fixed
        seed, then swaps that help until none is left."""
        chooser = random.Random(PATTERN_SEED)
        sums = self.sums()
        count = len(self.slots)
        for step in range(PATTERN_STEPS):
            first, second = chooser.randrange(count), chooser.randrange(count)
            if self.slots[first].scaler == self.slots[second].scaler:
                continue
            delta, moved = self.change(sums, first, second)
            temperature = PATTERN_HEAT * (1 - step / PATTERN_STEPS) + 1e-3
            if delta <= 0 or chooser.random() < math.exp(-delta / temperature):
                self.swap(sums, first, second, moved)
        improved = True
        while improved:
            improved = False
            for first in range(count):
                for second in range(first + 1, count):
                    if self.slots[first].scaler == self.slots[second].scaler:
                        continue
                    delta, moved = self.change(sums, first, second)
                    if delta < -1e-9:
                        self.swap(sums, first, second, moved)
                        improved = True
        return self

    def grid(self):
        """Slots by row from the bottom, each row from the left."""
        return [self.slots[row * self.columns:(row + 1) * self.columns] for row in range(self.rows)]

    def report(self):
        lines = [f"unit pattern, {self.rows} rows of {self.columns}, top row first "
                 "(i input, n NUM, d DEN, -- dummy unit):"]
        lines += ["  " + " ".join(slot.tag() for slot in row) for row in reversed(self.grid())]
        lines.append("centroid offsets from the array centre (x, y in um):")
        sums = self.sums()
        for scaler in sorted({group[0] for group in self.members}):
            words = []
            for part, name in (("all", "all"), ("num", "NUM"), ("feed", "input and DEN")):
                if (scaler, part) in sums:
                    x, y = self.offset_um((scaler, part), sums[(scaler, part)])
                    words.append(f"{name} ({x:+.2f}, {y:+.2f})")
            lines.append(f"  scaler {scaler}: " + ", ".join(words))
        return "\n".join(lines)


# UNIT GEOMETRY

@dataclass
class Unit:
    width: int
    mirror: int
    cascode: int
    segments: int
    pairs: int

    @classmethod
    def from_sizes(cls, sizes):
        table = sizes["scaler_unit"]
        if table["device"] != p.HV_PMOS:
            raise FrastError(f"the scaler layout draws {p.HV_PMOS} units, not {table['device']}")
        if table["chains"] < 2 or table["chains"] % 2:
            raise FrastError(f"a scaler unit mirrors its chains in pairs about OUT, "
                             f"so {table['chains']} chains cannot be drawn")
        if table["chains"] > len(scalers.SIDES):
            raise FrastError(f"the schematic names a left and a right chain of a unit, "
                             f"so {table['chains']} chains cannot be drawn")
        if table["mirror_segments"] < 1:
            raise FrastError("a scaler chain needs at least one mirror segment")
        return cls(dbu(table["chain_width_um"]), dbu(table["mirror_segment_length_um"]),
                   dbu(table["cascode_length_um"]), table["mirror_segments"], table["chains"] // 2)

    def length(self):
        """Pitch of units along a row: per chain the gates, the open gaps and one contact column."""
        chain = self.segments * (self.mirror + rule("Gat_b1")) + self.cascode + 2 * rule("Cnt_f") + rule("Cnt_a")
        return 2 * self.pairs * chain


@dataclass
class Placed:
    """Where one unit or dummy of a row went: gate and region indices of the row's chain. inner holds,
    for each chain of the unit, the open regions between its gates from VDD."""
    slot: Slot
    mirrors: list
    cascodes: list
    outputs: list
    supplies: list
    first_region: int
    last_region: int
    unit: str = ""
    inner: list = field(default_factory=list)


class RowBuilder:
    """Gates and diffusion regions of one row: a dummy chain, the units, a dummy chain."""

    def __init__(self, unit):
        self.unit = unit
        self.gates = []
        self.regions = ["contact"]
        self.placed = []

    def add(self, length, head, region):
        self.gates.append((length, head))
        self.regions.append(region)
        return len(self.gates) - 1

    def dummy_chain(self, outward):
        unit = self.unit
        start = len(self.regions) - 1
        lengths = [(unit.mirror, "top")] * unit.segments + [(unit.cascode, "bottom")]
        if not outward:
            lengths.reverse()
        for length, head in lengths:
            self.add(length, head, "contact")
        self.placed.append(Placed(DUMMY, [], [], [], [], start, len(self.regions) - 1))

    def unit_slot(self, slot, name):
        unit = self.unit
        gap = "contact" if slot.dummy else "open"
        start = len(self.regions) - 1
        placed = Placed(slot, [], [], [], [start], start, 0, name)
        for _ in range(unit.pairs):
            inward = []
            for _ in range(unit.segments):
                placed.mirrors.append(self.add(unit.mirror, "top", gap))
                inward.append(len(self.regions) - 1)
            placed.cascodes.append(self.add(unit.cascode, "bottom", "contact"))
            placed.outputs.append(len(self.regions) - 1)
            outward = []
            placed.cascodes.append(self.add(unit.cascode, "bottom", gap))
            for segment in range(unit.segments):
                outward.append(len(self.regions) - 1)
                placed.mirrors.append(self.add(unit.mirror, "top", "contact" if segment == unit.segments - 1 else gap))
            placed.supplies.append(len(self.regions) - 1)
            placed.inner += [inward, outward[::-1]]
        placed.last_region = len(self.regions) - 1
        self.placed.append(placed)


def unit_names(grid):
    """The schematic's name of each unit of the grid, the NUM and DEN units of a scaler numbered in row
    order from the bottom left. Parallel units are alike, so any order matches."""
    counts = {}
    names = []
    for slots in grid:
        row = []
        for slot in slots:
            if slot.dummy:
                row.append("")
            elif slot.role == "input":
                row.append("in")
            else:
                key = (slot.scaler, slot.role)
                counts[key] = counts.get(key, 0) + 1
                row.append(f"{slot.role}{counts[key]}")
        names.append(row)
    return names


def output_net(slot):
    return f"H{slot.scaler}" if slot.role == "input" else slot.role.upper()


def cascode_net(slot):
    return "VCP_IN" if slot.role == "input" else "VCP_OUT"


# DRAWING

class Drawing:
    def __init__(self, sizes):
        self.sizes = sizes
        self.unit = Unit.from_sizes(sizes)
        self.layout = p.new_layout()
        self.cell = self.layout.create_cell(CELL)
        self.scalers = len(sizes["scalers"]["num_units"])
        self.nets = SIGNALS + [f"H{scaler}" for scaler in range(1, self.scalers + 1)]

        self.column_width = p.via_room(1)
        self.rail_width = p.via_room(1)
        self.tie_height = rule("Cnt_a") + 2 * rule("Cnt_c")
        reach = p.head_reach()
        pad_top = rule("Cnt_e") + rule("Cnt_a")
        # Gap from a row's Activ to the NWell tie strip beside it.
        self.tie_gap = p.snap_up(max(reach + rule("Gat_d"), rule("pSD_i1") + rule("pSD_d1"),
                                     rule("pSD_i1") + rule("Cnt_g1") - rule("Cnt_c"), rule("Act_b"),
                                     pad_top + rule("M1_b") + self.rail_width // 2 - self.tie_height // 2))
        self.pitch = self.unit.width + 2 * self.tie_gap + self.tie_height

    def tie_centre(self, index):
        """Centre of the NWell tie strip below row index (index = rows for the strip above the top row)."""
        return index * self.pitch - self.tie_gap - self.tie_height // 2

    def track_centres(self):
        """Centres of the M2 signal tracks of a row, relative to its Activ, between the VDD straps."""
        strap = dbu(VDD_STRAP_WIDTH_UM)
        half_track = dbu(TRACK_WIDTH_UM) // 2
        half_via = rule("V1_a") // 2
        lowest = max(self.tie_centre(0) + strap // 2 + rule("Mn_e") + half_track,
                     p.column_inset() - rule("M1_c1") + rule("V1_c1") + half_via)
        highest = min(self.tie_centre(1) - strap // 2 - rule("Mn_e") - half_track,
                      self.unit.width - p.column_inset() + rule("M1_c1") - rule("V1_c1") - half_via)
        count = len(self.nets)
        step = p.snap_down((highest - lowest) // (count - 1))
        if step - 2 * half_track < rule("Mn_b"):
            raise FrastError(f"{count} M2 tracks do not fit over a chain {self.unit.width * p.DBU_UM:g} um wide")
        return {net: lowest + index * step for index, net in enumerate(self.nets)}

    def draw(self, pattern):
        grid = pattern.grid()
        self.tracks = self.track_centres()
        self.uses = {}
        names = unit_names(grid)
        rows = [self.draw_row(index, slots, names[index]) for index, slots in enumerate(grid)]
        left = min(chain.activ.left for chain, _ in rows)
        right = max(chain.activ.right for chain, _ in rows)
        self.rails = [self.draw_tie_strip(index, left, right) for index in range(len(grid) + 1)]
        for index, (chain, placed) in enumerate(rows):
            self.wire_row(index, chain, placed)
        body = db.Box(left, self.tie_centre(0) - self.tie_height // 2, right,
                      self.tie_centre(len(grid)) + self.tie_height // 2)
        well = body.enlarged(max(rule("NW_c1"), rule("NW_e1")), max(rule("NW_c1"), rule("NW_e1")))
        p.rectangle(self.cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)
        p.rectangle(self.cell, "ThickGateOx.drawing", well.left, well.bottom, well.right, well.top)
        clearance = max(rule("TGO_b"), rule("NW_f"))
        self.ring = p.ptap_ring(self.cell, well.enlarged(clearance, clearance), self.tie_height)
        self.outline = self.ring.enlarged(rule("Cnt_c") + rule("pSD_c1"), rule("Cnt_c") + rule("pSD_c1"))
        self.draw_trunks(rows)
        return self

    # ROWS

    def draw_row(self, index, slots, names):
        builder = RowBuilder(self.unit)
        builder.dummy_chain(outward=False)
        for slot, name in zip(slots, names):
            builder.unit_slot(slot, name)
        builder.dummy_chain(outward=True)
        chain = p.hv_pmos_chain(self.cell, 0, index * self.pitch, self.unit.width, builder.gates, builder.regions,
                                column_width=self.column_width, well=False)
        return chain, builder.placed

    def draw_tie_strip(self, index, left, right):
        centre = self.tie_centre(index)
        box = db.Box(left, centre - self.tie_height // 2, right, centre + self.tie_height // 2)
        rail = p.ntap(self.cell, box, metal_width=self.rail_width)
        strap = dbu(VDD_STRAP_WIDTH_UM)
        p.rectangle(self.cell, p.metal(2), rail.left, centre - strap // 2, rail.right, centre + strap // 2)
        half = rule("V1_a") // 2
        endcap = rule("V1_c1")
        p.vias(self.cell, 1, db.Box(rail.left + endcap, centre - half, rail.right - endcap, centre + half))
        return rail

    def wire_row(self, index, chain, placed):
        base = index * self.pitch
        below, above = self.rails[index], self.rails[index + 1]
        for part in placed:
            if part.slot.dummy:
                self.wire_dummy(chain, part, below, above)
                continue
            for region in part.supplies:
                column = chain.columns[region]
                p.rectangle(self.cell, p.metal(1), column.left, below.bottom, column.right, above.top)
            self.wire_unit(chain, part, base)

    def wire_dummy(self, chain, part, below, above):
        for region in range(part.first_region, part.last_region + 1):
            if region in chain.columns:
                column = chain.columns[region]
                p.rectangle(self.cell, p.metal(1), column.left, below.bottom, column.right, above.top)
        # Rails as high as the gate heads join the heads to the columns and stay narrow (M1.e).
        left = chain.columns[part.first_region].left
        right = chain.columns[part.last_region].right
        top = chain.activ.top + rule("Cnt_e")
        bottom = chain.activ.bottom - rule("Cnt_e")
        p.rectangle(self.cell, p.metal(1), left, top, right, top + rule("Cnt_a"))
        p.rectangle(self.cell, p.metal(1), left, bottom - rule("Cnt_a"), right, bottom)

    def wire_unit(self, chain, part, base):
        slot = part.slot
        for gates in (part.mirrors, part.cascodes):
            pads = [chain.heads[gate] for gate in gates]
            rail = p.bounds(pads)
            p.rectangle(self.cell, p.metal(1), rail.left, rail.bottom, rail.right, rail.top)

        gate_net = f"H{slot.scaler}"
        finger = chain.gates[part.mirrors[self.unit.segments - 1]]
        top = chain.heads[part.mirrors[0]].top
        self.finger((finger[0] + finger[1]) // 2, base, top, gate_net)
        finger = chain.gates[part.cascodes[0]]
        bottom = chain.heads[part.cascodes[0]].bottom
        self.finger((finger[0] + finger[1]) // 2, base, bottom, cascode_net(slot))

        net = output_net(slot)
        for region in part.outputs:
            column = chain.columns[region]
            self.via1(column.center().x, base + self.tracks[net], net, base)

        # INNER NETS
        middle = p.snap_down(chain.activ.center().y)
        for side, regions in zip(scalers.SIDES, part.inner):
            for net, region in zip(scalers.chain_nets(self.sizes, slot.scaler, part.unit, side), regions):
                left, right = chain.regions[region]
                p.net_label(self.cell, "Activ.drawing", net, p.snap_down((left + right) // 2), middle)

    def finger(self, x, base, end, net):
        """Metal1 from a gate rail ending at end to a via onto the net's track."""
        y = base + self.tracks[net]
        half = self.column_width // 2
        reach = rule("V1_a") // 2 + rule("V1_c1")
        p.rectangle(self.cell, p.metal(1), x - half, min(y - reach, end), x + half, max(y + reach, end))
        self.via1(x, y, net, base)

    def via1(self, x, y, net, base):
        half = rule("V1_a") // 2
        p.vias(self.cell, 1, db.Box(x - half, y - half, x + half, y + half))
        self.uses.setdefault((net, base), []).append(x)

    # TRUNKS

    def draw_trunks(self, rows):
        """M3 trunks join each net's M2 tracks over the rows and run to the top edge, where the ports are."""
        centre = (self.outline.left + self.outline.right) // 2
        width, space = dbu(TRUNK_WIDTH_UM), dbu(TRUNK_SPACE_UM)
        bundle = len(self.nets) * width + (len(self.nets) - 1) * space
        start = p.snap_down(centre - bundle // 2)
        trunks = {net: start + index * (width + space) for index, net in enumerate(self.nets)}
        track_half = dbu(TRACK_WIDTH_UM) // 2
        endcap = rule("Mn_c1") + rule("Vn_a") // 2
        top = self.outline.top
        for net, left in trunks.items():
            x = left + width // 2
            bases = sorted(base for name, base in self.uses if name == net)
            for base in bases:
                xs = self.uses[(net, base)] + [x]
                y = base + self.tracks[net]
                p.rectangle(self.cell, p.metal(2), min(xs) - endcap, y - track_half, max(xs) + endcap, y + track_half)
                half = rule("Vn_a") // 2
                p.vias(self.cell, 2, db.Box(x - half, y - half, x + half, y + half))
            # A port that no unit uses still gets its pin.
            lowest = bases[0] + self.tracks[net] - endcap if bases else top - 2 * width
            p.rectangle(self.cell, p.metal(3), left, lowest, left + width, top)
            p.port(self.cell, 3, net, db.Box(left, top - 2 * width, left + width, top))

        chain, placed = rows[0]
        strap = dbu(VDD_STRAP_WIDTH_UM)
        trunk = dbu(VDD_TRUNK_WIDTH_UM)
        keep_out = (start - rule("Mn_e") - trunk, start + bundle + rule("Mn_e"))
        self.vdd_trunks = []
        for part in placed:
            for region in (part.first_region, part.last_region):
                x = (chain.regions[region][0] + chain.regions[region][1]) // 2 - trunk // 2
                if keep_out[0] < x < keep_out[1] or x in self.vdd_trunks:
                    continue
                self.vdd_trunks.append(x)
        for x in self.vdd_trunks:
            p.rectangle(self.cell, p.metal(3), x, self.tie_centre(0) - strap // 2, x + trunk, top)
            for rail in self.rails:
                y = rail.center().y
                left, right = max(x, rail.left), min(x + trunk, rail.right)
                p.vias(self.cell, 2, db.Box(left + rule("Vn_c1"), y - strap // 2 + rule("Vn_c1"),
                                            right - rule("Vn_c1"), y + strap // 2 - rule("Vn_c1")))
        middle = min(self.vdd_trunks, key=lambda x: abs(x + trunk // 2 - centre))
        p.port(self.cell, 3, "VDD", db.Box(middle, top - trunk, middle + trunk, top))
        ring = self.ring
        pin = rule("Cnt_a")
        p.port(self.cell, 1, "VSS", db.Box(ring.left, ring.bottom, ring.left + 4 * pin, ring.bottom + pin))

    # VDD DROP

    def vdd_drop_mv(self, pattern):
        """Largest drop from the VDD port to the VDD straps with every unit at an equal share of the supply
        current: nodal analysis of the trunks and straps, plus the mid-span drop of the worst strap segment,
        whose load is spread evenly. The Via1 rows and the Metal1 tie rails add microvolts and are left out."""
        rows = len(pattern.grid())
        trunk_width = dbu(VDD_TRUNK_WIDTH_UM)
        strap = dbu(VDD_STRAP_WIDTH_UM)
        trunks = sorted(x + trunk_width // 2 for x in self.vdd_trunks)
        straps = rows + 1
        nodes = {(t, s): t * straps + s for t in range(len(trunks)) for s in range(straps)}
        port = len(nodes)
        size = port + 1
        conductance = [[0.0] * size for _ in range(size)]
        current = [0.0] * size

        def join(a, b, ohms):
            for i, j in ((a, b), (b, a)):
                conductance[i][i] += 1.0 / ohms
                conductance[i][j] -= 1.0 / ohms

        cuts = len(p.cut_positions(0, trunk_width - 2 * rule("Vn_c1"), rule("Vn_a"), rule("Vn_b"))) * \
            len(p.cut_positions(0, strap - 2 * rule("Vn_c1"), rule("Vn_a"), rule("Vn_b")))
        for t in range(len(trunks)):
            for s in range(straps - 1):
                join(nodes[(t, s)], nodes[(t, s + 1)], SHEET_OHMS[3] * self.pitch / trunk_width + VIA_OHMS / cuts)
        middle = min(range(len(trunks)), key=lambda t: abs(trunks[t] - self.outline.center().x))
        lead = self.outline.top - self.tie_centre(rows)
        join(port, nodes[(middle, rows)], SHEET_OHMS[3] * lead / trunk_width)

        # Each strap carries half the current of each row beside it.
        span = trunks[-1] - trunks[0]
        worst_segment = 0.0
        for s in range(straps):
            load = SUPPLY_UA * 1e-6 / (2 * rows) * ((s > 0) + (s < rows))
            for t in range(len(trunks) - 1):
                length = trunks[t + 1] - trunks[t]
                ohms = SHEET_OHMS[2] * length / strap
                join(nodes[(t, s)], nodes[(t + 1, s)], ohms)
                share = load * length / span
                current[nodes[(t, s)]] -= share / 2
                current[nodes[(t + 1, s)]] -= share / 2
                worst_segment = max(worst_segment, share * ohms / 8)
        voltages = _solve(conductance, current, port)
        return (worst_segment - min(voltages)) * 1e3


def _solve(conductance, current, ground):
    """Node voltages with node ground held at zero, by Gaussian elimination."""
    keep = [index for index in range(len(current)) if index != ground]
    matrix = [[conductance[i][j] for j in keep] + [current[i]] for i in keep]
    size = len(keep)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, size + 1):
                matrix[row][k] -= factor * matrix[column][k]
    values = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][k] * values[k] for k in range(row + 1, size))
        values[row] = (matrix[row][size] - known) / matrix[row][row]
    voltages = [0.0] * len(current)
    for index, value in zip(keep, values):
        voltages[index] = value
    return voltages


def pattern_for(sizes, unit_pitch, row_pitch):
    slots = unit_list(sizes)
    rows, columns = grid_shape(len(slots))
    return Pattern(slots, rows, columns, unit_pitch, row_pitch).anneal()


def drawn(sizes):
    """The drawing of the cell in memory, and its pattern."""
    drawing = Drawing(sizes)
    pattern = pattern_for(sizes, drawing.unit.length() * p.DBU_UM, drawing.pitch * p.DBU_UM)
    return drawing.draw(pattern), pattern


def outline_um(sizes):
    """Width and height of the cell's outline in um."""
    box = drawn(sizes)[0].outline
    return box.width() * p.DBU_UM, box.height() * p.DBU_UM


def draw(sizes, path, verbose=False):
    drawing, pattern = drawn(sizes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(path), options)
    if verbose:
        box = drawing.outline
        width, height = box.width() * p.DBU_UM, box.height() * p.DBU_UM
        print(pattern.report())
        print(f"cell {CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
        print(f"VDD drop at {SUPPLY_UA:g} uA, worst-case sheet resistance: {drawing.vdd_drop_mv(pattern):.3f} mV")
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the scaler array of the defuzzifier")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", default="build/gds/scalers.gds")
    parser.add_argument("-v", "--verbose", action="store_true", help="print the unit pattern, size and VDD drop")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        draw(sizes, arguments.out, verbose=arguments.verbose)
    except (FrastError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"scalers_layout: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
