"""Process kits and their devices."""

import argparse
import functools
import json
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from godwit import ROOT

LIMITS = ROOT / "signoff" / "ldo_sky130.limits.toml"


class KitError(Exception):
    """A kit or a device that this machine does not have."""


@dataclass(frozen=True)
class Device:
    name: str
    kit: str
    polarity: str
    subckt: str
    inner: str
    current: str
    body_gm: str
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    width: float
    breaks: tuple = ()
    fingers: tuple = (2.0, 12.5)

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    def op_path(self, instance):
        """The ngspice path of the model device inside one instance."""
        return f"{self.inner[0]}.{instance}.{self.inner}"


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    corners: tuple
    temperatures: tuple
    devices: dict

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.folder

    def device(self, name):
        if name not in self.devices:
            raise KitError(f"kit {self.name} has no device '{name}' (it has {', '.join(self.devices)})")
        return self.devices[name]

    def check(self):
        if not self.root.is_dir():
            raise KitError(f"kit {self.name}: no folder {self.root} under PDK_ROOT ({self.root.parent})")
        for path in self.model_files():
            if not path.is_file():
                raise KitError(f"kit {self.name}: model file {path} is missing")

    def model_files(self):
        models = self.root / "libs.tech"
        if self.name == "sky130":
            return [models / "combined" / "sky130.lib.spice"]
        return [models / "ngspice" / "models" / "cornerMOSlv.lib", models / "ngspice" / "models" / "cornerMOShv.lib",
                models / "ngspice" / ".spiceinit"]

    def library(self, corner, mismatch=False):
        """Deck lines that load the transistor models of one corner."""
        if corner not in self.corners:
            raise KitError(f"kit {self.name} has no corner '{corner}'")
        if self.name == "sky130":
            section = f"{corner}_mm" if mismatch else corner
            return [f".lib {self.model_files()[0]} {section}"]
        section = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
        return [f".lib cornerMOSlv.lib {section}", f".lib cornerMOShv.lib {section}"]

    def spiceinit(self):
        """The .spiceinit text that every deck of this kit runs with."""
        common = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        if self.name == "sky130":
            return "set ngbehavior=hsa\n" + common
        kit_init = (self.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        return kit_init + common

    def environment(self):
        return dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(self.root.parent), PDK=self.folder)

    def corner_library(self, corner):
        """Deck lines that load every model of one locked corner, with its resistor and capacitor corners, as
        sign-off loads them."""
        if self.name != "sky130":
            raise KitError(f"kit {self.name} has no locked corners in this project yet")
        folder = self.root / "libs.tech" / "combined"
        res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
        cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
        rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
        process = corner["process"]
        lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {folder}/continuous/{name}.spice" for name in (
            f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
            "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
        lines += [f".include {folder}/corners/{process}.spice",
                  f".include {folder}/corners/{process}/specialized_cells.spice",
                  f".include {folder}/rescap/{rescap}.spice", f".include {folder}/rescap/{rescap}__lin.spice",
                  f".temp {corner['temp']:g}"]
        return lines

    def run(self, folder, text, marker, seconds, error):
        """Run one deck in its own folder with one ngspice process, raising error unless it prints marker."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sweep.sp").write_text(text)
        (folder / ".spiceinit").write_text(self.spiceinit())
        try:
            done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=seconds, env=dict(self.environment(), SPICE_USERINIT_DIR=str(folder)))
        except subprocess.TimeoutExpired:
            raise error(f"{folder}: ngspice did not finish in {seconds} s")
        except OSError as failure:
            raise error(f"{folder}: ngspice could not start ({failure})")
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or marker not in done.stdout:
            raise error(f"{folder}: ngspice failed (exit {done.returncode}), see ngspice.log")
        return done.stdout

    def instance(self, name, drain, gate, source, body, device, length, width=None):
        """One transistor of one finger, at the table width unless another is given, as an instance line."""
        width = device.width if width is None else width
        if self.name == "sky130":
            return f"{name} {drain} {gate} {source} {body} {device.subckt} l={length:g} w={width:g} nf=1"
        return f"{name} {drain} {gate} {source} {body} {device.subckt} l={length:g}u w={width:g}u ng=1"

    def version(self):
        """What identifies the installed kit: a commit or a version line."""
        if self.name == "sky130":
            info = self.root / ".config" / "nodeinfo.json"
            if info.is_file():
                commit = json.loads(info.read_text()).get("commit", {}).get("open_pdks")
                if commit:
                    return f"open_pdks {commit}"
            return "sky130A (no version record)"
        changes = self.root / "CHANGELOG.md"
        if changes.is_file():
            for line in changes.read_text().splitlines():
                if line.startswith("## "):
                    return f"ihp-sg13g2 CHANGELOG {line[3:].strip()}"
        return "ihp-sg13g2 (no version record)"


# Below 0.3 V the grid steps by 25 mV, about one UT, because gds/ID and Cgd turn from triode to saturation
# within a few UT there, and a coarser grid misses that knee by 5 % to 50 %
TRIODE_VDS = tuple(round(0.025 * step, 3) for step in range(1, 13))
THIN_VDS = TRIODE_VDS + (0.4, 0.6, 0.8, 1.2, 1.8)
THICK_VDS = TRIODE_VDS + (0.4, 0.6, 0.8, 1.3, 2.0)
LOW_VDS = TRIODE_VDS + (0.4, 0.6, 0.8, 1.1, 1.5)
LONGER = (0.25, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)


def _sky130(name, polarity, lengths, breaks, vgs, vds, vsb=(0.0, 0.4, 0.8), fingers=(5.0, 7.0)):
    return Device(name=name, kit="sky130", polarity=polarity, subckt=f"sky130_fd_pr__{name}",
                  inner=f"msky130_fd_pr__{name}", current="id", body_gm="gmbs", lengths=lengths, vgs=vgs,
                  vds=vds, vsb=vsb, width=5.0, breaks=breaks, fingers=fingers)


def _sg13g2(name, polarity, lmin, vgs, vds):
    lengths = (lmin,) + tuple(length for length in LONGER if length > lmin * 1.25)
    return Device(name=name, kit="ihp-sg13g2", polarity=polarity, subckt=name, inner=f"n{name}", current="ids",
                  body_gm="gmb", lengths=lengths, vgs=vgs, vds=vds, vsb=(0.0, 0.4, 0.8), width=5.0)


# The SKY130 models are binned in length, and the lookup interpolates only inside one bin, so the grids hold
# every bin edge at W = 5 um with points between them, up to the 20 um that the regulator's longest devices
# take. A finger must lie in the width bin of the tables' 5 um
# (fingers) to be read from them, and on SG13G2, whose models are not binned, within a factor of 2.5.
LONG = (6.0, 8.0, 12.0, 20.0)
THIN = (0.15, 0.18, 0.25, 0.35, 0.5, 0.6, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0) + LONG
THIN_BREAKS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2)
LVT = (0.35, 0.42, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0) + LONG
LVT_BREAKS = (0.35, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0, 20.2)
THICK = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.5, 2.0, 3.0, 4.0) + LONG
THICK_BREAKS = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0, 20.2)

# The native device has model cards for 0.5 um to 0.908 um only
NATIVE = (0.5, 0.55, 0.6, 0.75, 0.9)
NATIVE_BREAKS = (0.5, 0.6, 0.908)

# Thick devices are swept to 2.0 V, above the highest VIN of either regulator, because their full ratings at
# 25 mV steps would not fit the 10 MB that the tables may take
SKY130 = Kit(
    name="sky130", folder="sky130A", corners=("tt", "ss", "ff"), temperatures=(-20.0, 37.0, 85.0),
    devices={device.name: device for device in (
        _sky130("nfet_01v8", "n", THIN, THIN_BREAKS, (0.0, 1.8), THIN_VDS),
        _sky130("pfet_01v8", "p", THIN, THIN_BREAKS, (0.0, 1.8), THIN_VDS),
        _sky130("nfet_01v8_lvt", "n", THIN, THIN_BREAKS, (0.0, 1.8), THIN_VDS),
        _sky130("pfet_01v8_lvt", "p", LVT, LVT_BREAKS, (0.0, 1.8), THIN_VDS),
        _sky130("nfet_g5v0d10v5", "n", THICK, THICK_BREAKS, (0.0, 2.0), THICK_VDS),
        _sky130("pfet_g5v0d10v5", "p", THICK, THICK_BREAKS, (0.0, 2.0), THICK_VDS, fingers=(3.0, 7.0)),
        _sky130("nfet_03v3_nvt", "n", NATIVE, NATIVE_BREAKS, (-0.8, 2.0), THICK_VDS, vsb=(0.0, 0.9, 1.8),
                fingers=(4.0, 101.0)),
    )})

SG13G2 = Kit(
    name="ihp-sg13g2", folder="ihp-sg13g2", corners=("tt", "ss", "ff"), temperatures=(-20.0, 37.0, 85.0),
    devices={device.name: device for device in (
        _sg13g2("sg13_lv_nmos", "n", 0.13, (0.0, 1.5), LOW_VDS),
        _sg13g2("sg13_lv_pmos", "p", 0.13, (0.0, 1.5), LOW_VDS),
        _sg13g2("sg13_hv_nmos", "n", 0.45, (0.0, 2.0), THICK_VDS),
        _sg13g2("sg13_hv_pmos", "p", 0.4, (0.0, 2.0), THICK_VDS),
    )})

KITS = {SKY130.name: SKY130, SG13G2.name: SG13G2}


def corners(limits=LIMITS):
    """The locked corners by name, each with its process, VIN, temperature and passive corners."""
    with open(limits, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def simulator_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitError(f"ngspice -v did not run ({error})")
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split()[0]
    raise KitError("ngspice -v printed no version")


def read_wrdata(path, error):
    """Vector names and rows of values from a file that ngspice's wrdata wrote.

    Runs appended to one file repeat the header line, which is dropped. A name may stand over more than one
    column, as the real and imaginary parts of a complex vector do, so names are returned as they come.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: ngspice wrote no output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = lines[0].split() if lines else []
    if len(header) < 2:
        raise error(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if words == header:
            continue
        if len(words) != len(header):
            raise error(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path}:{number}: unreadable line '{line[:60]}'")
    if not rows:
        raise error(f"{path}: no values")
    return [name.lower() for name in header], np.array(rows)


# Bounds of one model card, in metres
CARD_BOUNDS = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([^\s+]+)", re.IGNORECASE)


def model_cards_path():
    """The SKY130 transistor models that sign-off loads, in the combined library."""
    return SKY130.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


@functools.cache
def _model_cards(path, subckt):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no model file")
    text = path.read_text()
    begin = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", text, re.MULTILINE | re.IGNORECASE)
    if begin is None:
        raise KitError(f"{path}: no subcircuit {subckt}")
    end = text.find(".ends", begin.end())
    if end < 0:
        raise KitError(f"{path}: subcircuit {subckt} has no .ends")
    cards = []
    for card in re.split(r"^\.model\s", text[begin.end():end], flags=re.MULTILINE | re.IGNORECASE)[1:]:
        bounds = {}
        for key, value in CARD_BOUNDS.findall(card):
            try:
                bounds[key.lower()] = float(value) * 1e6
            except ValueError:
                raise KitError(f"{path}: {subckt} card '{card.split()[0]}' has {key} = {value}, not a number")
        if set(bounds) != {"lmin", "lmax", "wmin", "wmax"}:
            raise KitError(f"{path}: {subckt} card '{card.split()[0]}' lacks "
                           f"{', '.join(sorted({'lmin', 'lmax', 'wmin', 'wmax'} - set(bounds)))}")
        cards.append((bounds["lmin"], bounds["lmax"], bounds["wmin"], bounds["wmax"]))
    if not cards:
        raise KitError(f"{path}: subcircuit {subckt} holds no model card")
    return tuple(cards)


def finger_range(device_name, length, path=None):
    """Least and greatest finger width in um that the SKY130 model cards of a device hold at a length.

    ngspice picks a card by W/nf under ngbehavior=hsa, so a finger outside every card of its length leaves the
    device without a model. The cards of one length must join into one range.
    """
    found = device("sky130", device_name)
    cards = sorted((wmin, wmax) for lmin, lmax, wmin, wmax in _model_cards(str(path or model_cards_path()),
                                                                            found.subckt)
                   if lmin * (1 - 1e-6) <= length <= lmax * (1 + 1e-6))
    if not cards:
        raise KitError(f"{device_name}: no model card holds L = {length:g} um")
    least, greatest = cards[0]
    for wmin, wmax in cards[1:]:
        if wmin > greatest * (1 + 1e-6):
            raise KitError(f"{device_name}: the model cards at L = {length:g} um leave {greatest:g} um to "
                           f"{wmin:g} um uncovered")
        greatest = max(greatest, wmax)
    return least, greatest


def job_count(text):
    """A --jobs value: a whole number of at least one."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers cannot run anything, give 1 or more")
    return count


def kit(name):
    if name not in KITS:
        raise KitError(f"no process kit '{name}' on this machine (there are {', '.join(KITS)})")
    return KITS[name]


def device(kit_name, device_name):
    return kit(kit_name).device(device_name)
