"""Transistors read from the device tables."""

import math
from dataclasses import dataclass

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
        if not current > 0:
            raise EngineError(f"{self.name}: drain current {current:g} A is not positive")
        try:
            found = self.table().at(corner, temp, self.length, vds, vsb, id_w=current / self.width)
        except lookup.TableError as error:
            raise EngineError(f"{self.name} ({self.device}): {error}")
        gm = found["gm_id"] * current
        return Point(name=self.name, vgs=found["vgs"], vds=vds, vsb=vsb, current=current, gm=gm,
                     gds=found["gds_id"] * current, gdb=found["gdb_id"] * current, gmb=found["gmb_gm"] * gm,
                     cgg=found["cgg_w"] * self.width * 1e-15, cgd=found["cgd_w"] * self.width * 1e-15,
                     vth=found["vth"])

    def current(self, corner, temp, vgs, vds, vsb):
        try:
            return self.table().at(corner, temp, self.length, vds, vsb, vgs=vgs)["id_w"] * self.width
        except lookup.TableError as error:
            raise EngineError(f"{self.name} ({self.device}): {error}")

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

    @property
    def saturation_margin(self):
        """VDS above the 2/(gm/ID) estimate of VDSAT, which holds from weak to strong inversion."""
        return self.vds - 2 * self.current / self.gm
