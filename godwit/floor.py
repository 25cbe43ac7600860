"""Floor of the output branch on the bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from godwit import ROOT, kits, soa

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"
WORK = ROOT / "build" / "floor"

# Load points and the rise of the output resistance that marks the floor
STEP_MA = 0.25
LARGEST_MA = 15.0
RISE = 2.0


class FloorError(Exception):
    """A sweep that is missing, garbled or never reaches the floor."""


def deck(netlist, corner):
    """Operating points at loads from 0 to the largest, each solved afresh, writing the load, VG and VOUT.

    Each point is solved from the sources up, as the sign-off benches solve theirs, because a DC sweep that
    starts from the last point can settle on a false point of the kit's models.
    """
    lines = [f"* output-branch floor {corner['name']}", *kits.SKY130.corner_library(corner),
             f".include {Path(netlist).resolve()}", ".param iload=0",
             *soa.testbench(f"{corner['vdd']:g}", "{iload}"),
             ".option noopiter gminsteps=0 reltol=1e-5 rshunt=1e14", ".nodeset v(vout)=1 v(xdut.vfb)=0.5",
             ".control", "echo load vg vout > floor.txt"]
    for step in range(round(LARGEST_MA / STEP_MA) + 1):
        load = step * STEP_MA * 1e-3
        lines += [f"alterparam iload={load:g}", "reset", "op",
                  f"echo {load:g} $&v(xdut.vg) $&v(vout) >> floor.txt", "destroy all"]
    lines += ["echo floor run finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read(path):
    """Load current, VG and VOUT columns of one sweep."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no sweep")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FloorError(f"{path}: unreadable sweep ({error})")
    if rows.shape[1] != 3 or len(rows) < 5 or not np.all(np.isfinite(rows)):
        raise FloorError(f"{path}: the sweep holds {rows.shape[0]} rows of {rows.shape[1]} columns, not a whole "
                         f"sweep of load, VG and VOUT")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def floor(load, vg, vout, rise=RISE):
    """VG at which the closed-loop output resistance first reaches rise times its least, past that least.

    While the sinks and cascodes below VG stay in saturation, the loop holds the output resistance near its
    least. Once VG falls to the floor of the output branch, the loop gain drops and the resistance climbs.
    """
    load, vg, vout = (np.asarray(value, dtype=float) for value in (load, vg, vout))
    if not (len(load) == len(vg) == len(vout)) or len(load) < 5:
        raise FloorError("a floor needs at least five points of load, VG and VOUT")
    if np.any(np.diff(load) <= 0):
        raise FloorError("the load must rise from one point to the next")
    resistance = -np.gradient(vout, load)
    least = int(np.argmin(resistance[1:])) + 1
    above = np.nonzero(resistance[least:] >= rise * resistance[least])[0]
    if not len(above):
        raise FloorError(f"the output resistance never reaches {rise:g} times its least "
                         f"({resistance[least]:.3g} Ohm) up to {load[-1] * 1e3:g} mA")
    return float(vg[least + above[0]]), float(load[least + above[0]])


def measure(netlist, corner, work=WORK):
    """(VG, load) at the floor of the output branch at one corner, from an ngspice sweep."""
    folder = Path(work) / corner["name"]
    kits.SKY130.run(folder, deck(netlist, corner), "floor run finished", 120, FloorError)
    return floor(*read(folder / "floor.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m godwit.floor", description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="ss_cold")
    arguments = parser.parse_args(argv)
    corners = kits.corners()
    if arguments.corner not in corners:
        print(f"floor: no corner {arguments.corner} (there are {', '.join(corners)})", file=sys.stderr)
        return 1
    try:
        vg, load = measure(arguments.netlist, corners[arguments.corner])
    except FloorError as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    print(f"floor: VG {vg:.4f} V at {load * 1e3:g} mA at {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
