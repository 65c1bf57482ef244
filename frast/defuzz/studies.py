import copy
import re
import shutil
from pathlib import Path

from frast import ngspice
from frast.defuzz import groups, md

# Corner sections, supply and temperature of the specification's binding corners and crossings.
CONDITIONS = {"tt": ("mos_tt", "hbt_typ", "res_typ", 3.3, 27), "slow": ("mos_ss", "hbt_wcs", "res_wcs", 3.0, 27),
              "fast": ("mos_ff", "hbt_bcs", "res_bcs", 3.6, 27),
              "slow_cold": ("mos_ss", "hbt_wcs", "res_wcs", 3.0, -40),
              "fast_hot_low": ("mos_ff", "hbt_bcs", "res_bcs", 3.0, 125),
              "slow_mos_low_res": ("mos_ss", "hbt_bcs", "res_bcs", 3.0, 27),
              "fast_mos_high_res": ("mos_ff", "hbt_wcs", "res_wcs", 3.6, 27)}
CORNERS = ("tt", "slow", "fast")
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_mos_low_res", "fast_mos_high_res")

STUDIES = {"md_mean": (md.study_mean, ("cref", "md"), "mean_error_pct"),
           "md_compliance": (md.study_compliance, ("cref", "md"), "compliance_shift_pct")}
# md_startup's ramp at the binding corners and the crossings, which have no stored state.
RAMP_STUDY = (md.study_startup, ("scalers", "cref", "md"), "vce_max_v")


def at_corner(deck, cells, corner):
    """A deck written for tt with the sections, supply and temperature of a corner, as signoff would run it."""
    process, hbt, res, vdd, temperature = CONDITIONS[corner]
    last = f".include ../cells/{cells[-1]}.spice"
    return (deck.replace("mos_tt", process).replace("hbt_typ", hbt).replace("res_typ", res)
            .replace(last, f"{last}\n.param vdd={vdd:g}\n.temp {temperature:g}"))


def prepare(work, cells_folder, cells, states_folder):
    """A run folder beside copies of the cells and of the stored states, laid out as the project is."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    (work / "cells").mkdir(parents=True)
    for cell in cells:
        shutil.copy(Path(cells_folder) / f"{cell}.spice", work / "cells" / f"{cell}.spice")
    shutil.copytree(states_folder, work / "design" / "states")
    return work / "run"


def run(name, sizes, cells_folder, states_folder, out, corner):
    """Run one study at one corner in its own folder and return its figure and the log."""
    writer, cells, figure = STUDIES[name]
    folder = prepare(Path(out) / f"{name}_{corner}", cells_folder, cells, states_folder)
    figures = ngspice.run(at_corner(writer(sizes), cells, corner), folder, name, expect=[figure])
    return figures[figure], (folder / f"{name}.log").read_text()


# COMPENSATION AT NODE A
# md_step (its first step moves Ix from 135 to 150 uA at Iw = 50 uA, DX's fastest point) and md_ratio_step
# (the h3 step through the scalers) with other numbers of capacitor units at node A. The capacitors change
# no operating point, so the stored states apply.
CAPACITOR_A_UNITS = (1, 2, 4, 8, 33)
COMPENSATION_BENCHES = {"md_step": (md.bench_step, ("cref", "md")),
                        "md_ratio_step": (md.bench_ratio_step, ("scalers", "cref", "md"))}
STEP_LINE = re.compile(r"^step (\d) settles in (\S+) ns", re.MULTILINE)


def compensation(sizes, units, bench, cells_folder, states_folder, out, corner):
    """One step bench at one corner with `units` capacitors at node A, as run_step returns it."""
    changed = copy.deepcopy(sizes)
    changed["md"]["capacitor_a_units"] = units
    writer, cells = COMPENSATION_BENCHES[bench]
    name = f"{bench}_a{units}_{corner}"
    folder = prepare(Path(out) / name, cells_folder, cells, states_folder)
    (folder.parent / "cells" / "md.spice").write_text("\n".join(md.spice_subcircuit(changed)) + "\n")
    return run_step(at_corner(writer(changed), cells, corner), folder, bench)


def run_step(deck, folder, bench):
    """Run a step bench; returns its figures, each step's settling time of md_step as settle_step_N, and
    the log."""
    figures = ngspice.run(deck, folder, bench, expect=["settle_ns"])
    log = (folder / f"{bench}.log").read_text()
    for step, value in STEP_LINE.findall(log):
        figures[f"settle_step_{step}"] = float(value)
    return figures, log


def step_text(figures):
    """A step bench's settling figures as one line of a study's table."""
    steps = " ".join(f"{figures[key]:g}" for key in sorted(figures) if key.startswith("settle_step_"))
    return f"settle_ns = {figures['settle_ns']:g}  {steps}"


def startup_ramp(sizes, cells_folder, states_folder, out, corner):
    """md_startup's ramp at one corner or crossing; returns its largest Vce and the log."""
    writer, cells, figure = RAMP_STUDY
    folder = prepare(Path(out) / f"md_startup_ramp_{corner}", cells_folder, cells, states_folder)
    figures = ngspice.run(at_corner(writer(sizes), cells, corner), folder, "md_startup_ramp", expect=[figure])
    return figures[figure], (folder / "md_startup_ramp.log").read_text()


# STEPS AT THE CROSSINGS
# The crossings share vdd and temperature with the binding corners, so each gets its own stored states,
# made by the same power-ups in a folder of the study.
CROSSING_BENCHES = {"md_step": (md.bench_step, ("cref", "md"), md.STATES),
                    "md_ratio_step": (md.bench_ratio_step, ("scalers", "cref", "md"), md.RATIO_STATES)}


def crossing_states(sizes, limits, cells_folder, out, crossing, jobs):
    """Stored states of the step benches' groups at one crossing, in a folder of their own."""
    folder = Path(out) / f"states_{crossing}"
    empty = Path(out) / "no_committed_states"
    empty.mkdir(parents=True, exist_ok=True)
    wanted = {group for _, _, group in CROSSING_BENCHES.values()}
    groups.write_states(sizes, limits, cells_folder, empty, folder, Path(out) / "power_ups",
                        jobs, names=(crossing,), only=wanted)
    return folder


def crossing_step(sizes, bench, cells_folder, states_folder, out, crossing):
    """One step bench at a crossing from that crossing's stored states, as run_step returns it."""
    writer, cells, _ = CROSSING_BENCHES[bench]
    folder = prepare(Path(out) / f"{bench}_{crossing}", cells_folder, cells, states_folder)
    return run_step(at_corner(writer(sizes), cells, crossing), folder, bench)
