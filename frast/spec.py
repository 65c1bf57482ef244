from pathlib import Path

from frast import FrastError, kit, tables

LIMITS = Path("signoff/defuzz.limits.toml")


def read_limits(path=LIMITS):
    path = Path(path)
    limits = tables.read_toml(path, "the specification")
    if "kit" not in limits:
        raise FrastError(f"the specification {path} names no kit")
    kit.check_kit_name(limits["kit"])
    return limits


def row(limits, name):
    for entry in limits.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise FrastError(f"the specification has no row {name}")


def corner(limits, name):
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise FrastError(f"the specification has no corner {name}")
