import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError

# A net that moves less than this over the trim codes is stored as one value.
FLAT_V = 1e-4
# Values are stored to 10 uV, far finer than Newton's first step from a nodeset needs.
DECIMALS = 5
# Nets read in one foreach line of the power-up's control script.
NETS_PER_LINE = 40

DIGEST_PREFIX = "* sha256 of the netlists and power-up decks: "
STATE_LINE = re.compile(r"^state\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Parameters that a bench sets and the file reads.
CODE = "trim_code"
TEMPERATURE = "state_temperature"
CONDITION = "state_condition"
FOUND = "stored_condition"
UNSET_TEMPERATURE = -1000


@dataclass(frozen=True)
class Condition:
    """One set of conditions that a bench runs at, told apart in a run by vdd and temperature."""

    name: str
    vdd: float
    temp: float


# DIGEST

def normalized(text):
    """Netlist or deck text without comments, blank lines and repeated blanks."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]\s|\s//\s", f" {line} ", maxsplit=1)[0]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lines.append(" ".join(words))
    return "\n".join(lines)


def digest(texts):
    """sha256 over the normalized texts in their order."""
    hashed = hashlib.sha256()
    for text in texts:
        hashed.update(normalized(text).encode())
        hashed.update(b"\0")
    return hashed.hexdigest()


def stored_digest(path):
    """The digest line of a states file, or None where the file is missing or has none."""
    path = Path(path)
    if not path.exists():
        return None
    for line in path.read_text().splitlines():
        if line.startswith(DIGEST_PREFIX):
            return line[len(DIGEST_PREFIX):].strip()
    return None


# POWER-UP READING

def reading_lines(reads, nets):
    """Control lines that print 'state CODE NET VALUE' for every net at each (code, time in s) of a
    finished transient, each the last sample at or before its time."""
    lines = ["let state_sample = vector(length(time))"]
    for code, time in reads:
        lines.append(f"let state_index = vecmax(state_sample * (time le {time!r}))")
        for first in range(0, len(nets), NETS_PER_LINE):
            lines += [f"foreach state_net {' '.join(nets[first:first + NETS_PER_LINE])}",
                      "  let state_value = v($state_net)[state_index]",
                      f'  echo "state {code} $state_net $&state_value"',
                      "end"]
    return lines


def read_log(text, nets, codes, where):
    """{net: {code: volts}} from the 'state' lines of a power-up log. Every net must have one value
    at every code; a garbled state line fails."""
    by_lower = {net.lower(): net for net in nets}
    if len(by_lower) != len(nets):
        raise FrastError(f"{where}: two nets differ only in case")
    found = {net: {} for net in nets}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("state"):
            continue
        match = STATE_LINE.match(line)
        if not match:
            raise FrastError(f"{where}, line {number}: garbled state line {line!r}")
        code_text, net_text, value_text = match.groups()
        try:
            code, value = int(code_text), float(value_text)
        except ValueError:
            raise FrastError(f"{where}, line {number}: garbled state line {line!r}") from None
        net = by_lower.get(net_text.lower())
        if net is None or code not in codes or not math.isfinite(value):
            raise FrastError(f"{where}, line {number}: {line!r} names no net and code of the group, "
                             "or holds no finite voltage")
        if code in found[net]:
            raise FrastError(f"{where}, line {number}: a second value of {net} at code {code}")
        found[net][code] = value
    missing = [f"{net} at code {code}" for net in nets for code in codes if code not in found[net]]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise FrastError(f"{where}: the power-up gave no value of {shown}")
    return found


# STATES FILE

def volts(value):
    text = f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def code_expression(values):
    """One value where the net stays within FLAT_V over the codes, or else a table on the code."""
    codes = sorted(values)
    levels = [values[code] for code in codes]
    if max(levels) - min(levels) < FLAT_V:
        return volts(sum(levels) / len(levels))
    text = volts(values[codes[-1]])
    for code in reversed(codes[:-1]):
        text = f"{CODE}=={code} ? {volts(values[code])} : {text}"
    return f"({text})"


def condition_expression(conditions):
    tests = [f"abs(vdd-{condition.vdd!r})<1e-6 && abs({TEMPERATURE}-{condition.temp!r})<1e-6 ? {index}"
             for index, condition in enumerate(conditions, 1)]
    return "{" + " : ".join(tests + ["0"]) + "}"


def text(title, digest_value, conditions, tables, nets):
    """The states file: each net's voltage keyed by the conditions and written as a function of the trim
    code. tables holds {net: {code: volts}} for each condition, in the order of conditions."""
    if len(tables) != len(conditions):
        raise FrastError(f"{len(conditions)} conditions but {len(tables)} power-ups")
    for name in (CODE, TEMPERATURE, CONDITION, FOUND):
        if not NAME.match(name):
            raise FrastError(f"{name!r} is no parameter name")
    lines = [f"* Generated by frast states (make) from power-ups of {title}; do not edit.",
             DIGEST_PREFIX + digest_value]
    lines += [f"* condition {index}: {condition.name}, vdd {condition.vdd:g} V, {condition.temp:g} C"
              for index, condition in enumerate(conditions, 1)]
    lines += [f"* A bench sets {TEMPERATURE} from $temp and {CODE} with alterparam, then resets.",
              f".param {TEMPERATURE}={UNSET_TEMPERATURE}",
              f".param {CONDITION}={condition_expression(conditions)}",
              f".csparam {FOUND}={{{CONDITION}}}"]
    for net in nets:
        choices = [f"{CONDITION}=={index} ? {code_expression(table[net])}"
                   for index, table in enumerate(tables, 1)]
        lines.append(f".nodeset v({net})={{" + " : ".join(choices + ["0"]) + "}")
    return "\n".join(lines) + "\n"


# BENCH LINES
# A bench that assumes this temperature when ngspice reads it needs no reset to reach the state of a run
# at that temperature. Each reset reads the kit's model libraries again, about 2 s of md_dc's 9 s.
ASSUMED_TEMPERATURE = 27


def include_lines(group, assumed=True):
    """The states of a group as a bench in benches/ includes them, keyed to ASSUMED_TEMPERATURE where
    assumed. The later .param wins over the file's own."""
    lines = [f".include ../design/states/{group}.nodeset"]
    if assumed:
        lines.append(f".param {TEMPERATURE}={ASSUMED_TEMPERATURE}")
    return lines


def select_lines(code=None, assumed=True):
    """Control lines that key the stored state to this run's temperature and, where code is given, to a
    trim code, and stop the run where no state was stored for its conditions. The circuit is read again
    unless the bench assumed the run's temperature and keeps the code that it was read with."""
    if code is None and assumed:
        lines = [f"if $temp <> {ASSUMED_TEMPERATURE}",
                 f"  alterparam {TEMPERATURE}=$temp",
                 "  reset",
                 "end"]
    else:
        lines = [f"alterparam {TEMPERATURE}=$temp"]
        if code is not None:
            lines.append(f"alterparam {CODE}={code}")
        lines.append("reset")
    lines += [f"if {FOUND} = 0",
              '  echo "no stored state for the supply and temperature of this run"',
              "  quit",
              "end"]
    return lines


def trim_source_lines(bits, prefix="et", node="T"):
    """Trim inputs as functions of the code parameter, bit 0 the least significant. Each follows VDD, as
    a CMOS level does while the supply ramps."""
    return [f"{prefix}{bit} {node}{bit} 0 VDD 0 {{floor({CODE}/{2 ** bit})-2*floor({CODE}/{2 ** (bit + 1)})}}"
            for bit in range(bits)]


# NETS

def subcircuit_nets(text, where):
    """{subcircuit: (ports, inner nets in order of appearance)} of a SPICE netlist, from its X lines."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise FrastError(f"{where}, line {number}: a .subckt inside another or without a name")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            ports, inner = found[current]
            for net in words[1:first_parameter - 1]:
                if net not in ports and net not in inner:
                    inner.append(net)
        elif current is not None and not keyword.startswith("."):
            raise FrastError(f"{where}, line {number}: {words[0]} is no subcircuit instance; "
                             "only instances of kit devices are read")
    if current is not None:
        raise FrastError(f"{where}: the subcircuit {current} has no .ends")
    return found


def instance_nets(instances, netlists, fixed):
    """Every cell-level net of a bench's subcircuit instances (its lines that start with X): the top nets on
    their ports, less the fixed ones, then each instance's inner nets as INSTANCE.NET. netlists holds
    {subcircuit: (ports, inner)}."""
    top, inner = [], []
    for line in instances:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        name, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in netlists:
            raise FrastError(f"{name}: no netlist holds the subcircuit {cell}")
        ports, cell_inner = netlists[cell]
        if len(ports) != len(nets):
            raise FrastError(f"{name}: {len(nets)} nets on the {len(ports)} ports of {cell}")
        top += [net for net in nets if net not in fixed and net not in top]
        inner += [f"{name}.{net}" for net in cell_inner]
    return top + inner
