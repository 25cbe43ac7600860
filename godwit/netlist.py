"""Netlist reader for xschem SPICE output."""

import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


class NetlistError(Exception):
    """A netlist that is missing, empty, truncated or garbled."""


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict
    kit: str = ""


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


KIT_PREFIX = "sky130_fd_pr__"
SIZES = {"nfet": ("W", "L", "nf"), "pfet": ("W", "L", "nf"), "res": ("L",), "cap": ("W", "L")}

# SG13G2 cells carry no kit prefix, so they are known by name
SG13G2_PREFIX = "sg13_"
SG13G2_PASSIVES = ("rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim")

# Powers of ten that take an SG13G2 size in metres, with its SPICE scale suffix, to um
SCALES = {"": 6, "t": 18, "g": 15, "meg": 12, "k": 9, "m": 3, "u": 0, "n": -3, "p": -6, "f": -9, "a": -12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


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


def _kit_cell(cell):
    """The kit and model of a kit device cell, or None for a subcircuit of the design."""
    if cell.startswith(KIT_PREFIX):
        return "sky130", cell[len(KIT_PREFIX):]
    if cell.startswith(SG13G2_PREFIX) or cell in SG13G2_PASSIVES:
        return "ihp-sg13g2", cell
    return None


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
            if kit_cell := _kit_cell(cell):
                kit, model = kit_cell
                current.devices.append(Device(words[0], model, nodes, _params(words[split:], where), kit))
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
            if missing := [key for key in _sizes(device) if not _size(device, key)]:
                raise NetlistError(f"{path}: {cell.name}.{device.name} ({device.model}) has no numeric {', '.join(missing)}")
    return subckts


def _sizes(device):
    if device.kit == "sky130":
        return SIZES.get(device.model.split("_")[0], ())
    if device.model.startswith(SG13G2_PREFIX) and device.model.endswith("mos"):
        return ("w", "l", "ng")
    if device.model in SG13G2_PASSIVES:
        return ("w", "l")
    return ()


def _size(device, key):
    """One size of a kit device as a positive float, or None. SG13G2 widths and lengths come back in um."""
    text = device.params.get(key)
    if text is None:
        return None
    if device.kit == "sky130" or key == "ng":
        try:
            value = float(text)
        except ValueError:
            return None
    else:
        if not (match := SPICE_NUMBER.fullmatch(text)):
            return None
        value = float(Decimal(match[1]).scaleb(SCALES[(match[2] or "").lower()]))
    return value if value > 0 else None


def size_um(device):
    """Width and length of a kit device of either kit in um, as floats."""
    if not device.kit:
        raise NetlistError(f"{device.name} is an instance of {device.model}, not a kit device")
    keys = ("W", "L") if device.kit == "sky130" else ("w", "l")
    sizes = []
    for key in keys:
        if key not in device.params:
            raise NetlistError(f"{device.name} ({device.model}) has no {key}")
        if (value := _size(device, key)) is None:
            raise NetlistError(f"{device.name} ({device.model}) has {key}={device.params[key]}, not a size")
        sizes.append(value)
    return tuple(sizes)


def fingers(device):
    """Finger count of a kit transistor of either kit, 1 where the netlist gives none."""
    key = "nf" if device.kit == "sky130" else "ng"
    text = device.params.get(key, "1")
    if not text.isdigit() or int(text) < 1:
        raise NetlistError(f"{device.name} ({device.model}) has {key}={text}, not a finger count")
    return int(text)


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
