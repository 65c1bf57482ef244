import shutil
from pathlib import Path

from frast import ngspice
from frast.defuzz import md

# Corner sections, supply and temperature of the specification's three binding corners.
CORNERS = {"tt": ("mos_tt", "hbt_typ", "res_typ", 3.3), "slow": ("mos_ss", "hbt_wcs", "res_wcs", 3.0),
           "fast": ("mos_ff", "hbt_bcs", "res_bcs", 3.6)}
TEMPERATURE = 27

STUDIES = {"md_mean": (md.study_mean, ("cref", "md"), "mean_error_pct"),
           "md_compliance": (md.study_compliance, ("cref", "md"), "compliance_shift_pct")}


def at_corner(deck, cells, corner):
    """A deck written for tt with the sections, supply and temperature of a corner, as signoff would run it."""
    process, hbt, res, vdd = CORNERS[corner]
    last = f".include ../cells/{cells[-1]}.spice"
    return (deck.replace("mos_tt", process).replace("hbt_typ", hbt).replace("res_typ", res)
            .replace(last, f"{last}\n.param vdd={vdd:g}\n.temp {TEMPERATURE}"))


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
