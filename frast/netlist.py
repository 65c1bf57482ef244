from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from frast import FrastError

# Colour refinement stops when the classes stop splitting, which takes at most one round a net.
MOST_ROUNDS = 10000


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    parameters: tuple


@dataclass
class Circuit:
    name: str
    ports: tuple
    instances: list


# READING

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FrastError(f"a continuation line comes first: '{stripped[:60]}'")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_circuit(text, source="netlist"):
    """The one subcircuit of a SPICE netlist: its ports and its instances, each with its nets in pin order,
    its model (the last word without '=') and its parameters."""
    circuit = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if circuit is not None:
                raise FrastError(f"{source}: a second .subckt {words[1:2]} inside {circuit.name}")
            if len(words) < 2:
                raise FrastError(f"{source}: a .subckt line without a name")
            circuit = Circuit(words[1], tuple(word for word in words[2:] if "=" not in word), [])
        elif keyword == ".ends":
            if circuit is None:
                raise FrastError(f"{source}: .ends without .subckt")
            return circuit
        elif keyword.startswith("."):
            continue
        elif circuit is None:
            raise FrastError(f"{source}: the instance line '{line[:60]}' stands outside a .subckt")
        else:
            circuit.instances.append(_instance(words, source))
    if circuit is None:
        raise FrastError(f"{source}: no .subckt")
    raise FrastError(f"{source}: .subckt {circuit.name} is never closed with .ends")


def _instance(words, source):
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model_index = plain[-1]
    if model_index < 2:
        raise FrastError(f"{source}: the instance line '{' '.join(words)[:60]}' has no nets and model")
    if len(plain) != model_index + 1:
        raise FrastError(f"{source}: '{' '.join(words)[:60]}' has a parameter among its nets")
    parameters = []
    for word in words[model_index + 1:]:
        key, separator, value = word.partition("=")
        if not separator or not key or not value:
            raise FrastError(f"{source}: '{word}' of {words[0]} is no parameter")
        parameters.append((key.lower(), value))
    return Instance(words[0], words[model_index], tuple(words[1:model_index]), tuple(sorted(parameters)))


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FrastError(f"{path}: no such netlist")
    return read_circuit(path.read_text(), str(path))


# COMPARING

def _kind(instance):
    return instance.model, instance.parameters


def _refine(circuits):
    """Net colours of each circuit by colour refinement, shared between the circuits. A net named in every
    circuit starts with its name, any other net with one common colour."""
    shared = set.intersection(*({net for instance in circuit.instances for net in instance.nets}
                                for circuit in circuits))
    colours = []
    for circuit in circuits:
        nets = {net for instance in circuit.instances for net in instance.nets}
        colours.append({net: ("name", net) if net in shared else ("free",) for net in nets})
    classes = None
    for _ in range(MOST_ROUNDS):
        signatures = []
        for circuit, colour in zip(circuits, colours):
            touches = {net: [] for net in colour}
            for instance in circuit.instances:
                device = (_kind(instance), tuple(colour[net] for net in instance.nets))
                for pin, net in enumerate(instance.nets):
                    touches[net].append((device, pin))
            signatures.append({net: (colour[net], tuple(sorted(touches[net]))) for net in colour})
        numbers = {}
        for signature in signatures:
            for value in sorted(set(signature.values())):
                numbers.setdefault(value, len(numbers))
        colours = [{net: numbers[value] for net, value in signature.items()} for signature in signatures]
        if len(numbers) == classes:
            return colours
        classes = len(numbers)
    raise FrastError(f"colour refinement did not settle in {MOST_ROUNDS} rounds")


def differences(before, after):
    """What differs between two circuits as graphs of devices and nets, instance names aside. Nets that
    keep their names must be the same nets; renamed nets are matched by their connections. An empty
    list proves the two equal: the last step checks every device under one explicit matching of nets."""
    found = []
    if before.ports != after.ports:
        found.append(f"ports {' '.join(before.ports)} became {' '.join(after.ports)}")
    kinds_before = Counter(_kind(instance) for instance in before.instances)
    kinds_after = Counter(_kind(instance) for instance in after.instances)
    for kind in sorted(set(kinds_before) | set(kinds_after)):
        if kinds_before[kind] != kinds_after[kind]:
            model, parameters = kind
            words = " ".join(f"{key}={value}" for key, value in parameters)
            found.append(f"{kinds_before[kind]} devices {model} {words} became {kinds_after[kind]}")
    if found:
        return found

    colour_before, colour_after = _refine([before, after])
    members_before, members_after = {}, {}
    for net, colour in colour_before.items():
        members_before.setdefault(colour, []).append(net)
    for net, colour in colour_after.items():
        members_after.setdefault(colour, []).append(net)
    for colour in sorted(set(members_before) | set(members_after)):
        nets_before = sorted(members_before.get(colour, []))
        nets_after = sorted(members_after.get(colour, []))
        if len(nets_before) != len(nets_after):
            found.append(f"nets {', '.join(nets_before[:4]) or 'none'} have no match in "
                         f"{', '.join(nets_after[:4]) or 'none'} by their connections")
    if found:
        return found

    matching = {}
    for colour, nets_after in members_after.items():
        matching.update(zip(sorted(nets_after), sorted(members_before[colour])))
    devices_before = Counter((_kind(instance), instance.nets) for instance in before.instances)
    devices_after = Counter((_kind(instance), tuple(matching[net] for net in instance.nets))
                            for instance in after.instances)
    if devices_before != devices_after:
        ambiguous = sum(1 for nets in members_after.values() if len(nets) > 1)
        missing = devices_before - devices_after
        (model, _), nets = next(iter(missing))
        found.append(f"no device {model} on {' '.join(nets)} after matching the nets"
                     + (f" ({ambiguous} classes of nets matched by choice)" if ambiguous else ""))
    return found
