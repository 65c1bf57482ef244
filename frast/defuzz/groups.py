import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError, kit, ngspice, spec, states
from frast.calibrate import MIDDLE_CODE
from frast.defuzz import cref, md

# The binding corners of the specification, each a set of conditions with its own stored state.
CONDITIONS = ("tt", "slow", "fast")

# Nets that sources hold, which need no stored value.
FIXED = ("0", "VDD", "T0", "T1", "T2", "T3", "OUT")

# POWER-UP
# The supply ramps as in the md benches and the inputs follow once bias ready is up. The ramp needs a
# reltol of 1e-5 to pass the npn13G2 diodes, the rest runs at the default. After WALK_START_NS the trim
# steps from the middle code through every code, one bit at a time, and each code is read at the end of
# its hold.
RAMP_NS = 2000
INPUTS_NS = 5000
INPUTS_RAMP_NS = 500
RAMP_RELTOL = 1e-5
POWERED_NS = 7500
WALK_START_NS = 14000
CODE_HOLD_NS = 3000
CODE_EDGE_NS = 100
READ_BEFORE_NS = 10
STEP_NS = 20


@dataclass(frozen=True)
class Group:
    """Cells that benches instantiate together, with the instance lines that every such bench shares and
    the inputs that hold the state."""

    name: str
    cells: tuple
    instances: tuple
    inputs: tuple


def rising(value):
    """pwl of a source that is zero until INPUTS_NS and reaches value in INPUTS_RAMP_NS."""
    return (f"pwl(0 0 {INPUTS_NS}n 0 {INPUTS_NS + INPUTS_RAMP_NS}n "
            f"{value if isinstance(value, str) else format(value, '.6g')})")


def groups():
    held = [f"ix VDD NUM {rising(md.STATE_IX_A)}", f"iw VDD DEN {rising(md.IW_A)}", f"vout OUT 0 {rising(md.OUT_V)}"]
    heights = [f"ih{height} H{height} 0 {rising(md.RATIO_OTHER_A)}" for height in (1, 2, 4, 5)]
    heights += ["ih3 H3 0 0", f"vout OUT 0 {rising(md.OUT_V)}"]
    equal = [f"ih{height} H{height} 0 {rising(md.STARTUP_HEIGHT_A)}" for height in range(1, 6)]
    equal += [f"vout OUT 0 {rising(md.OUT_V)}"]
    return (Group(cref.STATES, ("cref",), tuple(cref.instances()), ()),
            Group(md.STATES, ("cref", "md"), tuple(md.instances()), tuple(held)),
            Group(md.RATIO_STATES, ("scalers", "cref", "md"), tuple(md.ratio_instances()), tuple(heights)),
            Group(md.STARTUP_STATES, ("scalers", "cref", "md"), tuple(md.startup_instances()), tuple(equal)))


def conditions(limits, names=CONDITIONS):
    found = []
    for name in names:
        corner = spec.corner(limits, name)
        found.append(states.Condition(name, float(corner["vdd"]), float(corner["temp"])))
    return found


def walk(bits):
    """Codes from the middle code on, one bit flipped at a step, every code once (a Gray cycle)."""
    cycle = [index ^ (index >> 1) for index in range(2 ** bits)]
    start = cycle.index(MIDDLE_CODE)
    return cycle[start::-1] + cycle[:start:-1]


def walk_sources(bits, codes):
    """Trim inputs that hold each code of the walk for CODE_HOLD_NS; returns the lines and the read times."""
    points = {bit: [(0.0, (codes[0] >> bit) & 1)] for bit in range(bits)}
    reads, time = [], WALK_START_NS
    for index, code in enumerate(codes):
        if index:
            before = codes[index - 1]
            for bit in range(bits):
                if (before >> bit) & 1 != (code >> bit) & 1:
                    points[bit] += [(time, (before >> bit) & 1), (time + CODE_EDGE_NS, (code >> bit) & 1)]
        time += CODE_HOLD_NS
        reads.append((code, (time - READ_BEFORE_NS) * 1e-9))
    # The pwl of a B source carries its last slope on, so each ends on a flat piece.
    for bit in range(bits):
        points[bit].append((time, (codes[-1] >> bit) & 1))
    lines = []
    for bit in range(bits):
        pairs = ", ".join(f"{at * 1e-9:.6g}, {level}" for at, level in points[bit])
        lines.append(f"bt{bit} T{bit} 0 v = v(VDD)*pwl(time, {pairs})")
    return lines, reads, time


def corner_lines(limits, condition):
    """The corner files by name alone, so that the digest does not depend on where the kit lies."""
    corner = spec.corner(limits, condition.name)
    return kit.corner_lib_lines(process=corner["process"], hbt=corner["hbt"], res=corner["res"], cap=None,
                                full_path=False)


def power_up_deck(group, sizes, limits, condition, nets):
    bits = sizes["trim"]["bits"]
    sources, reads, stop = walk_sources(bits, walk(bits))
    lines = [f"{group.name} power-up at {condition.name}, then every trim code"]
    lines += corner_lines(limits, condition)
    lines += [f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}"]
    lines += [f".include ../cells/{cell}.spice" for cell in group.cells]
    lines += [".option klu method=gear", ""]
    lines += list(group.instances) + [f"vsupply VDD 0 pwl(0 0 {RAMP_NS}n {{vdd}})"] + sources + list(group.inputs)
    lines += [".save " + " ".join(f"v({net})" for net in nets[first:first + 20]) for first in range(0, len(nets), 20)]
    lines += ["", ".control",
              f"stop when time > {POWERED_NS}n",
              f"option reltol={RAMP_RELTOL:g}",
              f"tran {STEP_NS}n {stop:g}n",
              "option reltol=1e-3",
              "delete all",
              "resume",
              f"let power_up_reached = time[length(time) - 1] ge {(stop - READ_BEFORE_NS) * 1e-9!r}",
              'echo "power_up_reached = $&power_up_reached"']
    lines += states.reading_lines(reads, nets)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [code for code, _ in reads]


# STATES

def cell_netlists(cells_folder, cells):
    texts, nets = {}, {}
    for cell in cells:
        path = Path(cells_folder) / f"{cell}.spice"
        if not path.exists():
            raise FrastError(f"the netlist {path} is missing; `frast schematic` (make schematic) writes it")
        texts[cell] = path.read_text()
        nets.update(states.subcircuit_nets(texts[cell], str(path)))
    return texts, nets


def group_nets(name, cells_folder):
    """The stored nets of the group of that name, from the netlists in cells_folder."""
    for group in groups():
        if group.name == name:
            _, subcircuits = cell_netlists(cells_folder, group.cells)
            return states.instance_nets(group.instances, subcircuits, FIXED)
    raise FrastError(f"no group of cells is named {name}")


def plan(group, sizes, limits, cells_folder, names=CONDITIONS):
    """The group's nets, its power-up deck at each condition and the digest of netlists and decks."""
    texts, subcircuits = cell_netlists(cells_folder, group.cells)
    nets = states.instance_nets(group.instances, subcircuits, FIXED)
    decks = [(condition, *power_up_deck(group, sizes, limits, condition, nets))
             for condition in conditions(limits, names)]
    digest = states.digest([texts[cell] for cell in group.cells] + [deck for _, deck, _ in decks]
                           + ["\n".join(ngspice.SETTINGS)])
    return nets, decks, digest, texts


def power_up(group, texts, condition, deck, work):
    """Run one power-up in its own folder and return its log."""
    folder = Path(work) / group.name / condition.name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    for cell in group.cells:
        (folder / "cells" / f"{cell}.spice").write_text(texts[cell])
    figures = ngspice.run(deck, folder / "run", "power_up", expect=["power_up_reached"])
    if figures["power_up_reached"] != 1:
        raise FrastError(f"the power-up of {group.name} at {condition.name} stopped early; "
                         f"see {folder / 'run' / 'power_up.log'}")
    return (folder / "run" / "power_up.log").read_text()


def write_states(sizes, limits, cells_folder, committed, out, work, jobs=None, names=CONDITIONS, only=None):
    """Write out/GROUP.nodeset for every group, or for the groups named in only, at the conditions named in
    names. A committed file of the same digest is copied; any other group is powered up at every condition.
    Returns the names of the groups powered up."""
    out, committed = Path(out), Path(committed)
    out.mkdir(parents=True, exist_ok=True)
    runs, planned = [], {}
    for group in groups():
        if only is not None and group.name not in only:
            continue
        nets, decks, digest, texts = plan(group, sizes, limits, cells_folder, names)
        target = out / f"{group.name}.nodeset"
        source = committed / f"{group.name}.nodeset"
        if states.stored_digest(source) == digest:
            shutil.copyfile(source, target)
            continue
        planned[group.name] = (group, nets, decks, digest)
        runs += [(group, texts, condition, deck) for condition, deck, _ in decks]

    # Under taskset, as in CI, the cores that this process may use and not the machine's count.
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        logs = list(pool.map(lambda run: power_up(run[0], run[1], run[2], run[3], work), runs))
    found = {}
    for (group, _, condition, _), log in zip(runs, logs):
        found.setdefault(group.name, {})[condition.name] = log

    for name, (group, nets, decks, digest) in planned.items():
        tables = []
        for condition, _, codes in decks:
            where = f"the power-up of {name} at {condition.name}"
            tables.append(states.read_log(found[name][condition.name], nets, codes, where))
        title = ", ".join(group.cells)
        text = states.text(title, digest, [condition for condition, _, _ in decks], tables, nets)
        (out / f"{name}.nodeset").write_text(text)
    return list(planned)
