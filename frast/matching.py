import math
import re
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError, kit, tables

# Kit device to its mismatch library, its mismatch model and the prefix of its parameters.
DEVICES = {
    "sg13_hv_pmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_pmos"),
    "sg13_hv_nmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_nmos"),
    "sg13_lv_pmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_pmos"),
    "sg13_lv_nmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos"),
}

PARAMETER_LINE = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# The kit's HBT and resistor mismatch models, and how they draw each instance.
HBT_MODEL = "sg13g2_hbt_mod_mismatch.lib"
RESISTOR_MODEL = "resistors_mod_mismatch.lib"
AREA_DRAW = re.compile(r"qarea='agauss\(1,([^,]+),")
RESISTOR_SPREAD = re.compile(r"^\s*\+?\s*(smm_rsh|smm_w|smm_l)\s*=\s*([^\s;]+)")
RESISTOR_DRAWS = ("nsmm_rsh='gauss(1,1,", "nsmm_w='gauss(1,1,", "nsmm_l='gauss(1,1,")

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
class HbtMismatch:
    """Local spread of the collector current of a kit HBT at a fixed Vbe, one sigma and relative.

    instance_sigma is that of one instance of Nx = 1. The exponents are those of the fit,
    sigma proportional to Nx**-nx_exponent for one instance and to n**-instances_exponent
    for n instances in parallel, each with its standard error.
    """
    device: str
    instance_sigma: float
    nx_exponent: float
    nx_exponent_error: float
    instances_exponent: float
    instances_exponent_error: float

    def position_sigma(self, instances, nx=1):
        """Spread of the summed current of separate instances in parallel, each drawn on its own."""
        return self.instance_sigma * nx ** -self.nx_exponent / math.sqrt(instances)


@dataclass(frozen=True)
class ResistorMismatch:
    """Local spread of a kit resistor's body, one sigma.

    sheet_um is the relative spread of the sheet resistance times sqrt(W*L); width_um15 and
    length_um15 are the absolute spreads of W and L times the square root of the other side.
    """
    device: str
    sheet_um: float
    width_um15: float
    length_um15: float

    def sigma(self, width_um, length_um):
        """Relative spread of the body resistance of one resistor of this width and length."""
        return math.sqrt((self.sheet_um / math.sqrt(width_um * length_um)) ** 2
                         + (self.width_um15 / (width_um * math.sqrt(length_um))) ** 2
                         + (self.length_um15 / (length_um * math.sqrt(width_um))) ** 2)


@dataclass(frozen=True)
class MatchingTable:
    """The fitted matching of every device that the sizing uses."""
    mos: dict
    hbt: HbtMismatch
    resistor: ResistorMismatch

    def mos_parameters(self, device):
        if device not in self.mos:
            raise FrastError(f"the matching table has no fit for {device}; it holds {', '.join(sorted(self.mos))}")
        return self.mos[device]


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


def subcircuit_lines(path, name):
    """The lines of one subcircuit of a kit model file, between .subckt and .ends."""
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"the kit's mismatch model {path} is missing")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if found is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                found = []
            continue
        if words and words[0].lower() == ".ends":
            return found
        found.append(line)
    if found is None:
        raise FrastError(f"the kit's mismatch model {path} has no subcircuit {name}")
    raise FrastError(f"the subcircuit {name} in {path} has no .ends")


def spread_value(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise FrastError(f"{path}: {name} = '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FrastError(f"{path}: {name} = {text} is not a usable one-sigma value")
    return value


def kit_hbt_sigma(device="npn13G2", model=None):
    """Relative one-sigma spread of the emitter area of each instance of a kit HBT, whatever its Nx."""
    path = Path(model) if model else kit.models_dir() / HBT_MODEL
    text = "".join("".join(line.split()) for line in subcircuit_lines(path, device))
    draws = AREA_DRAW.findall(text)
    if len(draws) != 1 or "area=qarea" not in text:
        raise FrastError(f"{device} in {path} no longer draws its area once as qarea = agauss(1, sigma, ...); "
                         "the hand equations of frast/matching.py need review")
    return spread_value(path, f"the qarea spread of {device}", draws[0])


def kit_resistor(device="rppd", model=None):
    """Mismatch of a kit resistor's body (smm_rsh, smm_w, smm_l) from the kit's resistor mismatch model."""
    path = Path(model) if model else kit.models_dir() / RESISTOR_MODEL
    lines = subcircuit_lines(path, device)
    values = {}
    for line in lines:
        match = RESISTOR_SPREAD.match(line)
        if match:
            values[match.group(1)] = spread_value(path, f"{match.group(1)} of {device}", match.group(2))
    missing = [name for name in ("smm_rsh", "smm_w", "smm_l") if name not in values]
    if missing:
        raise FrastError(f"{device} in {path} has no {', '.join(missing)}")
    text = "".join("".join(line.split()) for line in lines)
    for draw in RESISTOR_DRAWS:
        if draw not in text:
            raise FrastError(f"{device} in {path} no longer draws {draw.split('=')[0]} as gauss(1, 1, ...); "
                             "the hand equations of frast/matching.py need review")

    # smm_rsh is in percent at 1 um2; smm_w and smm_l are in um at 1 um of the other side.
    return ResistorMismatch(
        device=device,
        sheet_um=values["smm_rsh"] / 100,
        width_um15=values["smm_w"],
        length_um15=values["smm_l"],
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


# MATCHING TABLE

DEFAULT = Path("design/matching.toml")
HEADER = "# Generated by `frast fit` (make fit) from Monte Carlo runs of the kit's mismatch models; do not edit."
NOTES = (
    "# Every coefficient is one sigma of one device. The runs under each device give the size or count, the",
    "# number of samples, the seed and the measured spread of one device that the coefficient was fitted to.",
    "# A MOS device has sigma_VT = threshold_v_um / sqrt(W L) in V and a relative current factor spread of",
    "# sqrt(beta_um^2 / (W L) + (width_um / W)^2 + (length_um / L)^2), with W and L in um.",
    "# The collector current of an HBT at a fixed Vbe spreads by",
    "# instance_sigma * Nx^-nx_exponent * instances^-instances_exponent, relative, for instances in parallel.",
    "# The body of a resistor spreads by sqrt(sheet_um^2 / (W L) + width_um15^2 / (W^2 L) + length_um15^2 / (L^2 W)),",
    "# relative. In its runs, sigma is the spread of the whole resistance and body_share the body's part of it.",
    "# The kit draws nsmm_rsh, nsmm_w and nsmm_l of every rppd from gauss(1, 1, 1), whose mean is 1, so each",
    "# resistor of the mismatch section lies one sigma off its typical value on average. The ratio of a pair,",
    "# which the fit uses, is not affected.",
)

# The MOS devices that the table must hold.
FITTED_MOS = ("sg13_hv_pmos", "sg13_hv_nmos")

SIGNIFICANT_DIGITS = 4


def significant(value, digits=SIGNIFICANT_DIGITS):
    return float(f"{value:.{digits}g}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


# Checks of one value: each returns what the value should have been, or None.

def positive_number(value):
    return None if is_number(value) and math.isfinite(value) and value > 0 else "a finite positive number"


def finite_number(value):
    return None if is_number(value) and math.isfinite(value) else "a finite number"


def share_of_one(value):
    return None if is_number(value) and 0 < value <= 1 else "a number above 0 and at most 1"


def whole_count(value):
    return None if is_whole(value) and value >= 1 else "a whole number of at least 1"


def seed_number(value):
    return None if is_whole(value) and value >= 0 else "a whole number of at least 0"


def device_name(value):
    return None if isinstance(value, str) and value else "a device name"


def run_list(value):
    good = isinstance(value, list) and value and all(isinstance(run, dict) for run in value)
    return None if good else "a list of runs"


# FILE LAYOUT
# Section to its keys and the check of each; every section also holds its runs.
SECTIONS = {
    "mos": {"threshold_v_um": positive_number, "beta_um": positive_number, "width_um": positive_number,
            "length_um": positive_number},
    "hbt": {"device": device_name, "instance_sigma": positive_number, "nx_exponent": finite_number,
            "nx_exponent_error": positive_number, "instances_exponent": finite_number,
            "instances_exponent_error": positive_number},
    "resistor": {"device": device_name, "sheet_um": positive_number, "width_um15": positive_number,
                 "length_um15": positive_number},
}
RUN_KEYS = {
    "mos": {"width_um": positive_number, "length_um": positive_number, "pairs": whole_count,
            "seed": seed_number, "gm_over_id_low": positive_number, "gm_over_id_high": positive_number,
            "threshold_sigma_v": positive_number, "beta_sigma": positive_number},
    "hbt": {"nx": whole_count, "instances": whole_count, "samples": whole_count, "seed": seed_number,
            "sigma": positive_number},
    "resistor": {"width_um": positive_number, "length_um": positive_number, "pairs": whole_count,
                 "seed": seed_number, "body_share": share_of_one, "sigma": positive_number},
}


def table_error(source, text):
    return FrastError(f"{source}: {text}; `frast fit` (make fit) writes the matching table")


def check_keys(source, where, section, keys):
    if not isinstance(section, dict):
        raise table_error(source, f"{where} is not a table")
    unknown = sorted(set(section) - set(keys))
    if unknown:
        raise table_error(source, f"unknown key {where}.{unknown[0]}")
    missing = [key for key in keys if key not in section]
    if missing:
        raise table_error(source, f"{where}.{missing[0]} is missing")
    for key, check in keys.items():
        wanted = check(section[key])
        if wanted:
            raise table_error(source, f"{where}.{key} = {section[key]!r} is not {wanted}")


def check_section(source, where, section, family):
    """Check the keys and values of one section and of each of its runs."""
    check_keys(source, where, section, dict(SECTIONS[family], runs=run_list))
    for number, run in enumerate(section["runs"], start=1):
        check_keys(source, f"{where}.runs[{number}]", run, RUN_KEYS[family])


def check_table(data, source):
    """Raise FrastError unless data holds every section, key and value that the sizing reads."""
    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise table_error(source, f"unknown section [{unknown[0]}]")
    missing = [section for section in SECTIONS if section not in data]
    if missing:
        raise table_error(source, f"the section [{missing[0]}] is missing")
    if not isinstance(data["mos"], dict):
        raise table_error(source, "mos is not a table")
    unknown = sorted(set(data["mos"]) - set(DEVICES))
    if unknown:
        raise table_error(source, f"unknown key mos.{unknown[0]}; the MOS devices are {', '.join(sorted(DEVICES))}")
    missing = [device for device in FITTED_MOS if device not in data["mos"]]
    if missing:
        raise table_error(source, f"the section [mos.{missing[0]}] is missing")
    for device, section in data["mos"].items():
        check_section(source, f"mos.{device}", section, "mos")
    for family in ("hbt", "resistor"):
        check_section(source, family, data[family], family)


def load_table(path):
    path = Path(path)
    data = tables.read_toml(path, "the matching table", "`frast fit` (make fit) writes it")
    check_table(data, path)
    return data


def read_table(path=DEFAULT):
    """The fitted matching of every device, from the table that `frast fit` writes."""
    data = load_table(path)
    mos = {device: MismatchParameters(device=device, **{key: section[key] for key in SECTIONS["mos"]})
           for device, section in data["mos"].items()}
    hbt = HbtMismatch(**{key: data["hbt"][key] for key in SECTIONS["hbt"]})
    resistor = ResistorMismatch(**{key: data["resistor"][key] for key in SECTIONS["resistor"]})
    return MatchingTable(mos=mos, hbt=hbt, resistor=resistor)


def read_runs(path=DEFAULT):
    """The runs behind the table: {"mos": {device: [run]}, "hbt": [run], "resistor": [run]}, each run a dict."""
    data = load_table(path)
    return {"mos": {device: section["runs"] for device, section in data["mos"].items()},
            "hbt": data["hbt"]["runs"], "resistor": data["resistor"]["runs"]}


def toml_value(value, check):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if check in (whole_count, seed_number):
        return str(value)
    return repr(significant(float(value)))


def section_lines(header, section, keys):
    return ["", header] + [f"{key} = {toml_value(section[key], check)}" for key, check in keys.items()]


def write_table(table, runs, path=DEFAULT):
    """Write a MatchingTable and the runs behind it (as read_runs returns them), numbers to 4 digits."""
    path = Path(path)
    mos = {device: {key: getattr(parameters, key) for key in SECTIONS["mos"]}
           for device, parameters in table.mos.items()}
    for device in mos:
        mos[device]["runs"] = runs["mos"].get(device, [])
    data = {"mos": mos}
    for family, found in (("hbt", table.hbt), ("resistor", table.resistor)):
        data[family] = {key: getattr(found, key) for key in SECTIONS[family]}
        data[family]["runs"] = runs[family]
    check_table(data, "the matching table to write")

    lines = [HEADER, *NOTES]
    for device, section in mos.items():
        lines += section_lines(f"[mos.{device}]", section, SECTIONS["mos"])
        for run in section["runs"]:
            lines += section_lines(f"[[mos.{device}.runs]]", run, RUN_KEYS["mos"])
    for family in ("hbt", "resistor"):
        lines += section_lines(f"[{family}]", data[family], SECTIONS[family])
        for run in data[family]["runs"]:
            lines += section_lines(f"[[{family}.runs]]", run, RUN_KEYS[family])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
