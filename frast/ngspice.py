import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from frast import FrastError, kit

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


# ngspice runs as signoff runs it, without a compatibility mode, on one thread.
SETTINGS = ("set num_threads=1", "set noaskquit")


def spiceinit_text():
    lines = list(SETTINGS) + [
             f"setcs sourcepath = ( $sourcepath {kit.models_dir()} )"]
    lines += [f"osdi '{path}'" for path in kit.osdi_files()]
    return "\n".join(lines) + "\n"


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    return folder


def parse_figures(text):
    """Every 'name = number' line that a deck printed, last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck_text, folder, name="run", expect=()):
    """Run one deck in batch mode in its own folder, one thread, and return the figures it printed."""
    if shutil.which("ngspice") is None:
        raise FrastError("ngspice is not on PATH")
    folder = prepare_folder(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise FrastError(f"ngspice failed on {deck}; see {folder / (name + '.log')}")
    figures = parse_figures(result.stdout)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise FrastError(f"ngspice printed no {', '.join(missing)} for {deck}")
    bad = [key for key in expect if not math.isfinite(figures[key])]
    if bad:
        raise FrastError(f"ngspice printed no finite value for {', '.join(bad)} in {deck}")
    return figures
