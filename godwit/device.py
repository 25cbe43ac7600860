"""Transistors read from the device tables."""

import math
from dataclasses import dataclass, fields

import numpy as np

from godwit import kits, lookup


class EngineError(Exception):
    """A design that the model cannot evaluate."""


@dataclass(frozen=True)
class Transistor:
    name: str
    kit: str
    device: str
    width: float
    length: float
    fingers: int = 1

    def table(self):
        return lookup.load(self.kit, self.device)

    def check(self):
        """Refuse fingers that the tables do not describe, such as a single SG13G2 finger hundreds of um wide."""
        low, high = kits.device(self.kit, self.device).fingers
        finger = self.width / self.fingers
        if not low <= finger < high:
            raise EngineError(f"{self.name} ({self.device}): fingers of {finger:g} um lie outside the {low:g} um to "
                              f"{high:g} um that its table describes")

    def point(self, corner, temp, current, vds, vsb):
        """Operating point at a drain current."""
        return self.points(corner, temp, current, vds, vsb).take(())

    def points(self, corner, temp, currents, vds, vsb):
        """Operating points at many drain currents, each argument a number or an array, as one Point of arrays."""
        currents = np.asarray(currents, dtype=float)
        if not np.all(currents > 0):
            raise EngineError(f"{self.name}: drain current {currents[~(currents > 0)].flat[0]:g} A is not positive")
        try:
            found = self.table().batch(corner, temp, self.length, vds, vsb, id_w=currents / self.width)
        except lookup.TableError as error:
            raise EngineError(f"{self.name} ({self.device}): {error}")
        currents, vds, vsb = np.broadcast_arrays(currents, np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))
        gm = found["gm_id"] * currents
        return Point(name=self.name, vgs=found["vgs"], vds=vds, vsb=vsb, current=currents, gm=gm,
                     gds=found["gds_id"] * currents, gdb=found["gdb_id"] * currents, gmb=found["gmb_gm"] * gm,
                     cgg=found["cgg_w"] * self.width * 1e-15, cgd=found["cgd_w"] * self.width * 1e-15,
                     vth=found["vth"])

    def current(self, corner, temp, vgs, vds, vsb):
        """Drain current at a gate voltage, as a number or, given arrays, an array."""
        try:
            found = self.table().batch(corner, temp, self.length, vds, vsb, vgs=vgs)["id_w"] * self.width
        except lookup.TableError as error:
            raise EngineError(f"{self.name} ({self.device}): {error}")
        return float(found) if not found.ndim else found

    def vt_sigma(self):
        """One sigma of the VT difference of a pair of these, in V, from the table's Pelgrom coefficient."""
        return self.table().pelgrom["avt_mv_um"] * 1e-3 / math.sqrt(self.width * self.length)


@dataclass(frozen=True)
class Point:
    name: str
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float
    gds: float
    gdb: float
    gmb: float
    cgg: float
    cgd: float
    vth: float

    def take(self, index):
        """The point of one index of a Point of arrays, with numbers for its arrays."""
        return Point(**{item.name: getattr(self, item.name) if item.name == "name"
                        else float(np.asarray(getattr(self, item.name))[index]) for item in fields(self)})

    @property
    def saturation_margin(self):
        """VDS above the 2/(gm/ID) estimate of VDSAT, which holds from weak to strong inversion."""
        return self.vds - 2 * self.current / self.gm
