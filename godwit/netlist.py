"""Netlist reader for xschem SPICE output."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A netlist that is missing, empty, truncated or garbled."""


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


KIT_PREFIX = "sky130_fd_pr__"
SIZES = {"nfet": ("W", "L", "nf"), "pfet": ("W", "L", "nf"), "res": ("L",), "cap": ("W", "L")}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def _params(words, where):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"{where}: '{word}' is not a name=value parameter")
        key, value = word.split("=", 1)
        params[key] = value
    return params


def _split(line):
    # Keep quoted expressions such as ad='int((nf+1)/2) * W/nf * 0.29' in one word
    return re.findall(r"""\S+?='[^']*'|\S+?="[^"]*"|\S+""", line)


def parse(path):
    """Read an xschem netlist into {subckt name: Subckt}. Raise NetlistError on any defect."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{path}: the netlist is empty")
    subckts, current = {}, None
    for number, line in enumerate(_logical_lines(text), 1):
        if line.startswith("*"):
            continue
        words = _split(line)
        head = words[0].lower()
        where = f"{path}: line {number}"
        if head == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt {words[1]} opens inside {current.name}")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends with no open .subckt")
            subckts[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            if not current:
                raise NetlistError(f"{where}: instance {words[0]} outside any .subckt")
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            cell, nodes = words[split - 1], words[1:split - 1]
            if cell.startswith(KIT_PREFIX):
                current.devices.append(Device(words[0], cell[len(KIT_PREFIX):], nodes, _params(words[split:], where)))
            else:
                if split != len(words):
                    raise NetlistError(f"{where}: {words[0]} passes parameters to its own cell {cell}")
                current.instances.append(Device(words[0], cell, nodes, {}))
        else:
            raise NetlistError(f"{where}: '{words[0]}' is not a kit device or a subcircuit instance")
    if current:
        raise NetlistError(f"{path}: .subckt {current.name} is never closed, so the netlist is truncated")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt in the netlist")
    for cell in subckts.values():
        for instance in cell.instances:
            if instance.model not in subckts:
                raise NetlistError(f"{path}: {cell.name}.{instance.name} instantiates {instance.model}, which the netlist does not define")
            if len(instance.nodes) != len(subckts[instance.model].ports):
                raise NetlistError(f"{path}: {cell.name}.{instance.name} has {len(instance.nodes)} nodes for the "
                                   f"{len(subckts[instance.model].ports)} ports of {instance.model}")
        for device in cell.devices:
            needed = SIZES.get(device.model.split("_")[0], ())
            if missing := [key for key in needed if not _number(device.params.get(key))]:
                raise NetlistError(f"{path}: {cell.name}.{device.name} ({device.model}) has no numeric {', '.join(missing)}")
    return subckts


def _number(text):
    try:
        return float(text) > 0
    except (TypeError, ValueError):
        return False


def flatten(subckts, top):
    """Every kit device under top, as (hierarchical name, Device)."""
    found = []
    for device in subckts[top].devices:
        found.append((device.name, device))
    for instance in subckts[top].instances:
        for name, device in flatten(subckts, instance.model):
            found.append((f"{instance.name}.{name}", device))
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python -m godwit.netlist NETLIST", file=sys.stderr)
        return 2
    try:
        subckts = parse(argv[0])
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    tops = set(subckts) - {instance.model for cell in subckts.values() for instance in cell.instances}
    for top in sorted(tops):
        devices = flatten(subckts, top)
        print(f"netlist: {top} holds {len(devices)} kit devices in {len(subckts)} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
