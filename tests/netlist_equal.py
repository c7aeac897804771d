#!/usr/bin/env python3
# ----------------------------------------------------------------------
# netlist_equal.py  compares two netlists up to internal net names
# ----------------------------------------------------------------------
"""Devices are paired by instance name. Ports and ground keep their names,
while every other net may be renamed as long as the renaming is one to one
across the whole cell.
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NODE_COUNTS = {"c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "l": 2, "m": 4, "q": 3, "r": 2, "v": 2}
TOKEN = re.compile(r"(?:[^\s'\"]+|'[^']*'|\"[^\"]*\")+")


@dataclass
class Device:
    nodes: tuple
    model: str
    values: tuple
    parameters: dict


@dataclass
class Cell:
    ports: list
    devices: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(tokens):
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key] = value
    if name[0] == "x":
        nodes, model, values = positional[:-1], positional[-1], []
    else:
        count = NODE_COUNTS.get(name[0], 2)
        nodes, rest = positional[:count], positional[count:]
        model = rest[0] if name[0] in "mq" and rest else ""
        values = rest[1:] if model else rest
    return name, Device(tuple(nodes), model, tuple(values), parameters)


def parse(path):
    """Every cell of a netlist, the commented top cell of xschem included."""
    cells = {}
    cell = None
    for line in logical_lines(Path(path).read_text().lower()):
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        if tokens[0] in (".subckt", "**.subckt"):
            cell = cells[tokens[1]] = Cell([token for token in tokens[2:] if "=" not in token])
        elif tokens[0] in (".ends", "**.ends"):
            cell = None
        elif cell is not None and not tokens[0].startswith(("*", ".")):
            name, device = parse_device(tokens)
            cell.devices[name] = device
    return cells


def same_value(first, second):
    try:
        return float(first) == float(second)
    except ValueError:
        return first.strip("'\"").replace(" ", "") == second.strip("'\"").replace(" ", "")


def compare_cell(name, reference, candidate):
    """Differences of one cell, as readable lines."""
    differences = []
    if reference.ports != candidate.ports:
        differences.append(f"{name}: ports {reference.ports} against {candidate.ports}")
    fixed = set(reference.ports) | set(candidate.ports) | {"0"}
    forward = {net: net for net in fixed}
    backward = dict(forward)

    for device in sorted(set(reference.devices) - set(candidate.devices)):
        differences.append(f"{name}: {device} is missing")
    for device in sorted(set(candidate.devices) - set(reference.devices)):
        differences.append(f"{name}: {device} is extra")

    for device in sorted(set(reference.devices) & set(candidate.devices)):
        old, new = reference.devices[device], candidate.devices[device]
        if (old.model, len(old.nodes)) != (new.model, len(new.nodes)):
            differences.append(f"{name}: {device} is {old.model} with {len(old.nodes)} pins, "
                               f"now {new.model} with {len(new.nodes)}")
            continue
        if len(old.values) != len(new.values) or not all(map(same_value, old.values, new.values)):
            differences.append(f"{name}: {device} value {' '.join(old.values)} against {' '.join(new.values)}")
        for key in sorted(set(old.parameters) | set(new.parameters)):
            before, after = old.parameters.get(key), new.parameters.get(key)
            if before is None or after is None or not same_value(before, after):
                differences.append(f"{name}: {device} {key}={before} against {key}={after}")
        for pin, (net, other) in enumerate(zip(old.nodes, new.nodes), 1):
            if forward.setdefault(net, other) != other or backward.setdefault(other, net) != net:
                differences.append(f"{name}: {device} pin {pin} on {net} is on {other}, "
                                   f"which does not follow the nets seen so far")
    return differences


def compare(reference_path, candidate_path):
    """Device counts per cell and the differences; both files must exist."""
    reference, candidate = parse(reference_path), parse(candidate_path)
    differences = [f"cell {cell} is missing" for cell in sorted(set(reference) - set(candidate))]
    differences += [f"cell {cell} is extra" for cell in sorted(set(candidate) - set(reference))]
    counts = {}
    for cell in reference:
        if cell in candidate:
            counts[cell] = len(reference[cell].devices)
            differences += compare_cell(cell, reference[cell], candidate[cell])
    return counts, differences


def main(arguments):
    if len(arguments) != 2:
        print("usage: netlist_equal.py REFERENCE CANDIDATE", file=sys.stderr)
        return 2
    try:
        counts, differences = compare(*arguments)
    except OSError as error:
        print(f"netlist_equal: {error}", file=sys.stderr)
        return 2
    for line in differences:
        print(line)
    summary = ", ".join(f"{cell} {count}" for cell, count in counts.items())
    print(f"{'equal' if not differences else 'different'}: devices compared {summary}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
