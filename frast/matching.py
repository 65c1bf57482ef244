import math
import re
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError, kit

# Kit device to its mismatch library, its mismatch model and the prefix of its parameters.
DEVICES = {
    "sg13_hv_pmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_pmos"),
    "sg13_hv_nmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_nmos"),
    "sg13_lv_pmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_pmos"),
    "sg13_lv_nmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos"),
}

PARAMETER_LINE = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# The hand equations below assume these scalings of the kit's model.
EXPECTED_SCALING = {
    "delvto": "{prefix}_delvto_mm/sqrt(m*l*w*1e12)",
    "factuo": "{prefix}_factuo_mm/sqrt(m*l*w*1e12)",
    "w": "agauss(w,{prefix}_dw_mm,",
    "l": "agauss(l,{prefix}_dl_mm,",
}


@dataclass(frozen=True)
class MismatchParameters:
    """Local mismatch of one kit device, each one sigma.

    Threshold (V um) and current factor (um) are Pelgrom constants; width and length are
    the absolute spread of each instance in um, whatever its size.
    """
    device: str
    threshold_v_um: float
    beta_um: float
    width_um: float
    length_um: float


@dataclass(frozen=True)
class UnitMismatch:
    """Relative one-sigma spread of a unit's current, total and by cause."""
    threshold: float
    beta: float
    width: float
    length: float

    @property
    def total(self):
        return math.sqrt(self.threshold ** 2 + self.beta ** 2 + self.width ** 2 + self.length ** 2)


# KIT PARAMETERS

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"the kit's mismatch library {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.lstrip().lower().startswith(".param"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise FrastError(f"{path}:{number}: cannot read the parameter line '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FrastError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise FrastError(f"{path}:{number}: {name} = {text} is not a usable one-sigma value")
        values[name] = value
    return values


def check_scaling(path, prefix):
    """Refuse a kit whose mismatch model no longer scales as the hand equations assume."""
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"the kit's mismatch model {path} is missing")
    text = re.sub(r"\s+", "", path.read_text(errors="replace"))
    for quantity, pattern in EXPECTED_SCALING.items():
        expected = pattern.format(prefix=prefix)
        if expected not in text:
            raise FrastError(f"{path} no longer gives {quantity} of {prefix} as {expected}; "
                             "the hand equations of frast/matching.py need review")


def kit_parameters(device, library=None, model=None):
    """Mismatch parameters of a kit device, such as sg13_hv_pmos, from the kit's mismatch library."""
    if device not in DEVICES:
        raise FrastError(f"no mismatch parameters are known for device '{device}'; use one of {sorted(DEVICES)}")
    library_name, model_name, prefix = DEVICES[device]
    library = Path(library) if library else kit.models_dir() / library_name
    values = read_parameters(library)
    names = {key: f"{prefix}_{key}_mm" for key in ("delvto", "factuo", "dw", "dl")}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise FrastError(f"the kit's mismatch library {library} has no {', '.join(missing)}")
    check_scaling(Path(model) if model else kit.models_dir() / model_name, prefix)

    # The library gives delvto and factuo at 1 um2 and dw and dl in metres.
    return MismatchParameters(
        device=device,
        threshold_v_um=values[names["delvto"]],
        beta_um=values[names["factuo"]],
        width_um=values[names["dw"]] * 1e6,
        length_um=values[names["dl"]] * 1e6,
    )


# HAND EQUATIONS

def threshold_sigma(parameters, width_um, length_um):
    """One sigma of the threshold voltage of one instance, in V."""
    return parameters.threshold_v_um / math.sqrt(width_um * length_um)


def beta_sigma(parameters, width_um, length_um):
    """One sigma of the relative current factor of one instance."""
    return parameters.beta_um / math.sqrt(width_um * length_um)


def pelgrom_sigma(parameters, gm_over_id, width_um, length_um):
    """Relative current sigma of one device of the whole gate area (Pelgrom with the beta term)."""
    area = width_um * length_um
    return math.hypot(gm_over_id * parameters.threshold_v_um, parameters.beta_um) / math.sqrt(area)


def unit_sigma(parameters, chains, width_um, segments, length_um, gate_weights):
    """Relative current sigma of a unit of parallel chains of series segments.

    gate_weights are the relative current changes of one chain per volt on each segment's gate,
    from the source end; they add up to the unit's gm/ID. Each instance draws its own
    threshold, current factor, width and length. The current factor, width and length of a
    segment act through its share of the chain length, 1/segments each.
    """
    if len(gate_weights) != segments:
        raise FrastError(f"{len(gate_weights)} gate weights given for {segments} segments")
    sigma_vt = threshold_sigma(parameters, width_um, length_um)
    sigma_beta = beta_sigma(parameters, width_um, length_um)
    share = 1.0 / segments
    chain_threshold = sigma_vt * math.sqrt(sum(weight ** 2 for weight in gate_weights))
    chain_beta = sigma_beta * share * math.sqrt(segments)
    chain_width = parameters.width_um / width_um * share * math.sqrt(segments)
    chain_length = parameters.length_um / length_um * share * math.sqrt(segments)
    average = 1.0 / math.sqrt(chains)
    return UnitMismatch(
        threshold=chain_threshold * average,
        beta=chain_beta * average,
        width=chain_width * average,
        length=chain_length * average,
    )
