"""Resistor and capacitor values at every corner."""

import json
import math
import re
import shlex
import sys
import tomllib
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from godwit import ROOT, document, kits

BUDGET = ROOT / "design" / "sky130" / "budget.toml"
TABLE = ROOT / "tables" / "sky130" / "passives.json"
FORMAT = "godwit passive table 1"
RESISTOR = "res_xhigh_po_0p35"
CAPACITOR = "cap_mim_m3_1"
LENGTHS = (5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 450.0, 600.0)
UNIT = 10.8
VOLTS = 0.25
SECONDS = 300


class PassiveError(Exception):
    """A passive table that is missing or garbled, or a value outside it."""


def conditions(budget=BUDGET):
    """The locked corners and the budget's crossings by name, from a budget file or its loaded content."""
    if isinstance(budget, Mapping):
        where, crossings = "the budget", budget.get("crossing", [])
    else:
        where = budget
        try:
            with open(budget, "rb") as handle:
                crossings = tomllib.load(handle).get("crossing", [])
        except OSError as error:
            raise PassiveError(f"{budget}: no budget ({error.strerror})")
        except tomllib.TOMLDecodeError as error:
            raise PassiveError(f"{budget}: {error}")

    found = dict(kits.corners())
    for crossing in crossings:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in crossing]
        if missing:
            raise PassiveError(f"{where}: crossing {crossing.get('name', '')} has no {', '.join(missing)}")
        if crossing["name"] in found:
            raise PassiveError(f"{where}: crossing {crossing['name']} repeats a locked corner")
        found[crossing["name"]] = crossing
    return found


def strip_width(model):
    """Width in um of a resistor strip from its model name (res_xhigh_po_0p35)."""
    try:
        return float(model.rsplit("_", 1)[-1].replace("p", "."))
    except ValueError:
        raise PassiveError(f"resistor {model}: no strip width at the end of its name")


def deck(corner):
    lines = [f"* passives {corner['name']}", *kits.SKY130.corner_library(corner)]
    for index, length in enumerate(LENGTHS):
        lines += [f"Vr{index} r{index} 0 {VOLTS}", f"XR{index} r{index} 0 0 sky130_fd_pr__{RESISTOR} l={length:g}"]
    lines += ["Vc c 0 dc 0 ac 1", f"XC c 0 sky130_fd_pr__{CAPACITOR} w={UNIT:g} l={UNIT:g}"]
    lines += [".control", "op"]
    for index, length in enumerate(LENGTHS):
        lines += [f"let ohms{index} = {VOLTS} / abs(i(vr{index}))", f"echo res {length:g} $&ohms{index}"]
    lines += ["ac lin 1 1e6 1e6", "let farads = abs(imag(i(vc))) / (2 * pi * 1e6)", "echo cap $&farads",
              "echo passives run finished", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(corner, work):
    output = kits.SKY130.run(work / corner["name"], deck(corner), "passives run finished", SECONDS, PassiveError)
    return read_values(output, work / corner["name"])


def read_values(output, where):
    """Strip resistances and the MIM unit from what the deck printed."""
    ohms, farads = {}, None
    for line in output.splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "res":
                ohms[float(words[1])] = float(words[2])
            elif len(words) == 2 and words[0] == "cap":
                farads = float(words[1])
        except ValueError:
            raise PassiveError(f"{where}: unreadable line '{line.strip()}'")
    if sorted(ohms) != sorted(LENGTHS) or farads is None:
        raise PassiveError(f"{where}: ngspice printed no value for every passive, see ngspice.log")
    return {"lengths": list(LENGTHS), "ohms": [ohms[length] for length in LENGTHS], "unit_farads": farads}


def build(out, work, command):
    kits.SKY130.check()
    corners = conditions()
    print(f"passives: {len(corners)} corners, {len(LENGTHS)} resistor lengths and one capacitor unit each")
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        values = dict(zip(corners, pool.map(lambda corner: measure(corner, work), corners.values())))
    meta = {"format": FORMAT, "command": command, "kit": kits.SKY130.version(),
            "simulator": kits.simulator_version(), "resistor": RESISTOR, "volts": VOLTS,
            "capacitor": CAPACITOR, "unit_um": UNIT, "mismatch": kit_mismatch(),
            "corners": {name: dict(corners[name]) for name in corners}}
    document.publish({out: json.dumps({"meta": meta, "values": values}, indent=1) + "\n"})
    print(f"passives: wrote {out}")
    return out


class Passives:
    """Resistance of a strip and capacitance of a MIM unit at one corner."""

    def __init__(self, path=TABLE):
        path = Path(path)
        if not path.is_file():
            raise PassiveError(f"{path}: no passive table, run make passives")
        try:
            data = json.loads(path.read_text())
            if data["meta"]["format"] != FORMAT:
                raise PassiveError(f"{path}: format '{data['meta']['format']}', not '{FORMAT}'")
            self.values = {name: (list(map(float, value["lengths"])), list(map(float, value["ohms"])),
                                  float(value["unit_farads"])) for name, value in data["values"].items()}
        except (ValueError, KeyError, TypeError) as error:
            raise PassiveError(f"{path}: garbled passive table ({error})")
        try:
            self.coefficient = float(data["meta"]["mismatch"])
        except (KeyError, TypeError, ValueError):
            raise PassiveError(f"{path}: no resistor mismatch coefficient")
        self.path = path
        for name, (lengths, ohms, farads) in self.values.items():
            if len(lengths) != len(ohms) or len(lengths) < 2 or not all(value > 0 for value in ohms + [farads]):
                raise PassiveError(f"{path}: corner {name} holds no usable values")

    def corner(self, name):
        if name not in self.values:
            raise PassiveError(f"{self.path}: no corner '{name}' (the table has {', '.join(self.values)})")
        return self.values[name]

    def resistance(self, name, length):
        """Ohms of one strip, linear between the measured lengths."""
        lengths, ohms, _ = self.corner(name)
        return self._between(lengths, ohms, length, "um")

    def length(self, name, ohms):
        """Strip length in um for a resistance, the inverse of resistance()."""
        lengths, values, _ = self.corner(name)
        return self._between(values, lengths, ohms, "Ohm")

    def _between(self, given, wanted, value, unit):
        if not given[0] <= value <= given[-1]:
            raise PassiveError(f"{self.path}: {value:g} {unit} lies outside the {given[0]:g} {unit} to "
                               f"{given[-1]:g} {unit} measured")
        upper = next(index for index, point in enumerate(given) if point >= value and index > 0)
        share = (value - given[upper - 1]) / (given[upper] - given[upper - 1])
        return wanted[upper - 1] + share * (wanted[upper] - wanted[upper - 1])

    def capacitance(self, name, units):
        return self.corner(name)[2] * units

    def mismatch(self, width, length):
        """Relative sigma of one strip's body."""
        return self.coefficient / math.sqrt(width * length)


def kit_mismatch():
    """The kit's mismatch coefficient of the res_xhigh_po body, relative sigma times sqrt(um2)."""
    path = kits.SKY130.root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise PassiveError(f"{path}: no such model file")
    found = re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not found:
        raise PassiveError(f"{path}: no mismatch coefficient for res_xhigh_po")
    return float(found[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = shlex.join(["python", "-m", "godwit.passives", *argv])
    try:
        build(TABLE, ROOT / "build" / "passives", command)
    except (PassiveError, kits.KitError) as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
