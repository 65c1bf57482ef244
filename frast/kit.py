import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

from frast import FrastError

KIT_NAME = "ihp-sg13g2"

CORNER_SECTIONS = {
    "mos": ("cornerMOShv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "hbt": ("cornerHBT.lib", {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
}

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def check_kit_name(name):
    if name != KIT_NAME:
        raise FrastError(f"kit '{name}' is not supported: Frast sizes for {KIT_NAME} only")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise FrastError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    path = Path(root)
    if not (path / KIT_NAME).is_dir():
        raise FrastError(f"PDK_ROOT={root} holds no {KIT_NAME} folder")
    return path


def kit_root(name=KIT_NAME):
    check_kit_name(name)
    return pdk_root() / name


def tech_path(*parts):
    path = kit_root().joinpath("libs.tech", *parts)
    if not path.exists():
        raise FrastError(f"the kit has no {path}")
    return path


def models_dir():
    return tech_path("ngspice", "models")


def osdi_files():
    return [tech_path("ngspice", "osdi", name) for name in OSDI_MODELS]


def corner_lib_lines(process="tt", hbt="typ", res="typ", cap="typ", mismatch=False, full_path=True):
    """.lib lines of the kit's corner files. cap=None leaves the capacitor models out, and without
    full_path ngspice finds the files on the sourcepath of Frast's .spiceinit."""
    suffix = "_mismatch" if mismatch else ""
    chosen = {"mos": process, "hbt": hbt, "res": res, "cap": cap}
    lines = []
    for family, (file_name, sections) in CORNER_SECTIONS.items():
        value = chosen[family]
        if value is None and family == "cap":
            continue
        if value not in sections:
            raise FrastError(f"{family} corner '{value}' is not one of {sorted(sections)}")
        path = models_dir() / file_name if full_path else file_name
        lines.append(f".lib {path} {sections[value]}{suffix}")
    return lines


# LAYERS AND RULES

@lru_cache(maxsize=None)
def layers():
    """Layer name (such as 'Metal1.drawing') to (GDS layer, datatype), from the kit's layer properties."""
    path = tech_path("klayout", "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FrastError(f"cannot read the kit's layer table {path}: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Activ.drawing" not in table:
        raise FrastError(f"the kit's layer table {path} has no Activ.drawing")
    return table


def layer(name):
    table = layers()
    if name not in table:
        raise FrastError(f"the kit's layer table has no layer '{name}'")
    return table[name]


def json_table(path, key, what):
    try:
        return json.loads(path.read_text())[key]
    except (ValueError, KeyError) as error:
        raise FrastError(f"cannot read {what} {path}: {error}") from None


@lru_cache(maxsize=None)
def rules():
    """Rule name (such as 'Cnt_a') to value in um, from the kit's technology parameters."""
    path = tech_path("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    return json_table(path, "techParams", "the kit's rule table")


def rule(name):
    table = rules()
    if name not in table:
        raise FrastError(f"the kit's rule table has no rule '{name}'")
    return float(table[name])


@lru_cache(maxsize=None)
def drc_rules():
    """Rule name (such as 'LU_b') to value in um, from the rule table of the kit's DRC deck."""
    path = tech_path("klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json_table(path, "drc_rules", "the DRC deck's rule table")


def drc_rule(name):
    table = drc_rules()
    if name not in table:
        raise FrastError(f"the DRC deck's rule table has no rule '{name}'")
    try:
        return float(table[name])
    except (TypeError, ValueError):
        raise FrastError(f"the DRC deck's rule '{name}' is not a number: {table[name]!r}") from None
