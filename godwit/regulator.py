"""Regulator model from the device tables."""

import math
from dataclasses import dataclass

import numpy as np

from godwit import lookup, netlist, passives, response
from godwit.device import EngineError, Transistor

BOLTZMANN_Q = 8.617333e-5

# Devices by schematic name
TRANSISTORS = ("M00", "MP", "MT", "M1A", "M1B", "M2A", "M2B", "M3A", "M3B", "M4A", "M4B", "M5A", "M5B", "MB1",
               "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MS1", "MS2", "MS3", "MI1", "MI2", "MH", "MHC", "MI",
               "MX", "MY", "MU", "MZ", "MW", "MV", "MVL", "MIB", "MQR", "MVB", "MXR", "MQC", "MQ", "MXD", "MZP", "MYP",
               "MUN", "MZN", "MWN", "MLK", "MLD", "MLN")
UPPER = ("R1A", "R1B", "R1C", "R1D")
LOWER = ("R2A", "R2B", "R2C", "R2D")
RESISTORS = UPPER + LOWER + ("RB", "RN", "RP")
CAPACITORS = ("CCN", "CCP", "CR", "CF", "CD")

# Dip booster devices that the load-sequence study sized
DIP_BOOSTER = ("MQR", "MVB", "MXR", "MQC", "MQ", "MXD", "MZP", "MYP", "MZN", "MWN", "MLK", "MLD", "MLN")

# Signal-path devices
SIGNAL_PATH = ("MT", "M1A", "M1B", "M2A", "M2B", "M3A", "M3B", "M4A", "M4B", "M5A", "M5B", "MP")

# Mirror copies and their units
COPIES = {"MT": "MB3", "MB4": "MB3", "MB5": "MB3", "MI": "MB3", "MU": "MB3", "MIB": "MB3", "M2A": "MB1", "M2B": "MB1",
          "MB7": "MB1", "MUN": "MB1", "MY": "MX", "MV": "MX"}


@dataclass(frozen=True)
class Design:
    """Sizes of every part: transistors as Transistor, resistors as (device, W, L), MIM arrays as units."""
    transistors: dict
    resistors: dict
    capacitors: dict

    def __post_init__(self):
        for names, found, kind in ((TRANSISTORS, self.transistors, "transistor"),
                                   (RESISTORS, self.resistors, "resistor"),
                                   (CAPACITORS, self.capacitors, "capacitor")):
            missing = [name for name in names if name not in found]
            if missing:
                raise EngineError(f"the design has no {kind} {', '.join(missing)}")

    def device(self, name):
        return self.transistors[name]

    def ratio(self, copy):
        """Current of a mirror copy over that of its unit, from the widths at one length."""
        unit = COPIES[copy]
        one, other = self.transistors[unit], self.transistors[copy]
        if one.device != other.device or one.length != other.length:
            raise EngineError(f"{copy} copies {unit} but is not the same device at the same length")
        return other.width / one.width


@dataclass(frozen=True)
class Condition:
    """A corner or crossing: process, temperature, VIN and the name of its passive values."""
    name: str
    process: str
    temp: float
    vin: float


def vdsat(point, temp):
    """Saturation voltage from the inversion coefficient, 4 UT in weak inversion and VOV / n in strong.

    The coefficient comes from gm/ID with the slope factor n = 1 + gmb/gm (Enz and Vittoz's interpolation).
    """
    thermal = BOLTZMANN_Q * (temp + 273.15)
    slope = 1 + point.gmb / point.gm
    ratio = max(2 * point.current / (slope * thermal * point.gm) - 1, 1.0)
    coefficient = (ratio ** 2 - 1) / 4
    return thermal * (2 * math.sqrt(coefficient + 0.25) + 3)


def _weak_current(device, process, temp, vgs, vds):
    """Drain current at one VGS, extended below the tables' range along the slope of weak inversion.

    Under the gm/ID peak the tables hold no current, so the current at the least VGS they hold, in 10 mV steps, is
    carried down at that point's gm/ID. Junction and gate-induced leakage are left out.
    """
    start = float(vgs)
    for step in range(80):
        held = start + 0.01 * step
        try:
            found = device.table().at(process, temp, device.length, vds, 0.0, vgs=held)
        except lookup.TableError:
            continue
        return found["id_w"] * device.width * math.exp(-found["gm_id"] * (held - start))
    raise EngineError(f"{device.name}: the tables hold no current from VGS = {start:g} V to {start + 0.79:g} V")


def _parallel(*values):
    return 1 / sum(1 / value for value in values)


def _bisect(function, low, high, what, tolerance, steps=60, depth=4):
    """Roots of an increasing function, one for each row between its low and high, in log steps where low is
    positive.

    The function takes an array of rows and returns one of the same shape. Every row takes the steps it would
    take alone, but depth of them are taken on one call, which evaluates every midpoint that they can reach.
    """
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    ends = function(np.stack([low, high], axis=1))
    unsolved = (ends[:, 0] > 0) | (ends[:, 1] < 0)
    if unsolved.any():
        k = np.argmax(unsolved)
        raise EngineError(f"{what} has no solution between {low[k]:g} and {high[k]:g}")

    def middle(low, high):
        geometric = (low > 0) & (high / np.where(low > 0, low, 1.0) > 4)
        return np.where(geometric, np.sqrt(low * high), 0.5 * (low + high))

    taken = 0
    while taken < steps and np.any(high - low >= tolerance):
        # Midpoints, level by level
        brackets, middles = [(low, high)], []
        for _ in range(depth):
            level = [middle(*bracket) for bracket in brackets]
            middles += level
            brackets = [half for (one, other), point in zip(brackets, level)
                        for half in ((one, point), (point, other))]
        middles = np.stack(middles, axis=1)
        values = function(middles)

        # Walk down the levels as one step after another would
        rows, node = np.arange(len(low)), np.zeros(len(low), dtype=int)
        for _ in range(min(depth, steps - taken)):
            active = high - low >= tolerance
            point = middles[rows, node]
            below = values[rows, node] < 0
            low, high = np.where(active & below, point, low), np.where(active & ~below, point, high)
            node = 2 * node + np.where(below, 2, 1)
        taken += depth
    return 0.5 * (low + high)


class Model:
    """Operating point, loop gain and offset of the regulator at one condition."""

    def __init__(self, design, passives, condition, vref=0.5, cl=50e-12):
        self.design, self.passives, self.condition = design, passives, condition
        self.vref, self.cl = vref, cl

    # Passives at the condition
    def ohms(self, name):
        _, _, length = self.design.resistors[name]
        return self.passives.resistance(self.condition.name, length)

    def farads(self, name):
        return self.passives.capacitance(self.condition.name, self.design.capacitors[name])

    def divider(self):
        upper = _parallel(*(self.ohms(name) for name in UPPER))
        lower = _parallel(*(self.ohms(name) for name in LOWER))
        return upper, lower

    def point(self, name, current, vds, vsb=0.0):
        """Operating points of one device, one for each load of the arrays given."""
        device = self.design.device(name)
        return device.points(self.condition.process, self.condition.temp, current, np.maximum(vds, 0.025), vsb)

    # Bias cell
    def unit_current(self, vreg):
        """I0 of the beta multiplier at each VREG: VGS(MB1) = VGS(MB2) + I0 RB at one current through both."""
        rb = self.ohms("RB")

        def error(current):
            vbn = self.point("MB1", current, 0.5).vgs
            vbn = self.point("MB1", current, vbn).vgs
            vbp = vreg[:, None] - self.point("MB3", current, 0.5).vgs
            drop = current * rb
            two = self.point("MB2", current, vbp - drop, drop)
            return vbn - two.vgs - drop

        vreg = np.asarray(vreg, dtype=float)
        low, high = np.full(vreg.shape, 2e-8), np.full(vreg.shape, 2e-6)
        return _bisect(lambda current: -error(current), low, high, "the bias cell's current", 1e-11)

    def limiter(self, total):
        """VREG behind M00 at each current, with gate and drain on VIN and the body on VSS."""
        vin = self.condition.vin
        device = self.design.device("M00")
        total = np.asarray(total, dtype=float)

        # The body sits on VSS, and above VIN = 1.8 V its VSB is read at the table's 1.8 V
        def error(vreg, rows):
            drop = vin - vreg
            body = np.minimum(vreg, 1.8)
            return device.current(self.condition.process, self.condition.temp, drop, drop, body) - total[rows, None]

        low, floor = np.full(total.shape, vin - 1.0), np.full(total.shape, vin - 0.025)
        found = floor.copy()
        rows = np.nonzero(error(floor[:, None], slice(None))[:, 0] < 0)[0]
        if len(rows):
            found[rows] = _bisect(lambda vreg: -error(vreg, rows), low[rows], floor[rows], "the limiter drop", 1e-4)
        return found

    def copy(self, name, unit_point, vds):
        """Drain current of a mirror copy at its own VDS, with the gate of its unit."""
        if COPIES[name] != unit_point.name:
            raise EngineError(f"{name} copies {COPIES[name]}, not {unit_point.name}")
        # Refuse a mismatched copy
        self.design.ratio(name)
        device = self.design.device(name)

        # A drain on VREG above the table's VDS range is read at its top, where the copy is long saturated
        vds = np.clip(vds, 0.025, float(device.table().vds[-1]))
        return device.current(self.condition.process, self.condition.temp, unit_point.vgs, vds, 0.0)

    def booster_idle(self, points, vreg, vg):
        """BZ and the current MW sources into VG while the booster idles.

        MU carries the current MY sinks from BZ, and MW sees the drop of BZ below VREG as its VSG. MZ's share is
        left out, which can only widen the drop. A drop below the tables' least VDS is read at that VDS.
        """
        process, temp = self.condition.process, self.condition.temp
        design = self.design
        for name in ("MU", "MY"):
            design.ratio(name)
        pull_up, sink, copy = design.device("MU"), design.device("MY"), design.device("MW")
        vreg = np.atleast_1d(np.asarray(vreg, dtype=float))
        vg = np.broadcast_to(np.asarray(vg, dtype=float), vreg.shape)
        vsg = np.broadcast_to(np.asarray(points["MB3"].vgs, dtype=float), vreg.shape)
        vbx = np.broadcast_to(np.asarray(points["MX"].vgs, dtype=float), vreg.shape)
        top = float(sink.table().vds[-1])

        def excess(drop, rows):
            sourced = pull_up.current(process, temp, vsg[rows, None], drop, 0.0)
            return sourced - sink.current(process, temp, vbx[rows, None],
                                          np.clip(vreg[rows, None] - drop, 0.025, top), 0.0)

        least, most = np.full(vreg.shape, 0.025), np.full(vreg.shape, 0.9)
        drop = least.copy()
        rows = np.nonzero(excess(least[:, None], np.arange(len(vreg)))[:, 0] < 0)[0]
        if len(rows):
            drop[rows] = _bisect(lambda value: excess(value, rows), least[rows], most[rows], "the booster's idle BZ",
                                 1e-5)
        into = np.array([_weak_current(copy, process, temp, value, max(source - gate, 0.025))
                         for value, source, gate in zip(drop, vreg, vg)])
        return vreg - drop, into

    def operating_point(self, iload):
        return self.operating_points([iload])[0]

    def operating_points(self, loads):
        """The operating point at each load, solved for all of them at once."""
        iload = np.asarray(loads, dtype=float)
        count = len(iload)
        vin, vref = self.condition.vin, self.vref
        upper, lower = self.divider()
        vout = vref * (upper + lower) / lower
        design = self.design
        rn, rp, rb = self.ohms("RN"), self.ohms("RP"), self.ohms("RB")
        vreg, fold, top, common, diode, bx, bz = (np.full(count, value) for value in (
            vin - 0.05, 0.25, vin - 0.35, vref + 0.5, vin - 0.75, 0.55, vin))
        points = {}
        for _ in range(4):
            # Solve the bias cell
            unit = self.unit_current(vreg)
            points["MB1"] = self.point("MB1", unit, 0.5)
            vbn = points["MB1"].vgs
            points["MB1"] = self.point("MB1", unit, vbn)
            points["MB3"] = self.point("MB3", unit, 0.5)
            vbp = vreg - points["MB3"].vgs
            points["MB3"] = self.point("MB3", unit, vreg - vbp)
            below, above = unit * design.ratio("MB5"), unit * design.ratio("MB7")
            nn = below * rn
            points["MB6"] = self.point("MB6", below, 0.5, nn)
            vbnc = nn + points["MB6"].vgs
            points["MB6"] = self.point("MB6", below, vbnc - nn, nn)
            points["MB8"] = self.point("MB8", above, 0.5, above * rp)
            vbpc = vreg - above * rp - points["MB8"].vgs
            points["MB8"] = self.point("MB8", above, points["MB8"].vgs, above * rp)
            points["MB2"] = self.point("MB2", unit, vbp - unit * rb, unit * rb)
            tail = self.copy("MT", points["MB3"], vreg - common)
            sink = self.copy("M2B", points["MB1"], fold)
            branch = sink - tail / 2
            if not np.all(branch > 0):
                raise EngineError(f"the sinks carry {sink[~(branch > 0)][0]:g} A, less than half the tail current")
            boost = self.copy("MI", points["MB3"], vreg - bx)
            points["MX"] = self.point("MX", boost, bx)
            bx = points["MX"].vgs
            mirrored = self.copy("MY", points["MX"], bz)
            bias = (unit + self.copy("MB4", points["MB3"], vreg - vbn) + self.copy("MB5", points["MB3"], vreg - vbnc)
                    + self.copy("MB7", points["MB1"], vbpc))
            divider = np.full(count, vout / (upper + lower))
            release = self.copy("MV", points["MX"], np.full(count, vout))
            pass_current = iload + divider + release

            # Dip booster: the replica, the MQ branch that copies it, and MYP's copy of that branch
            replica = self.copy("MIB", points["MB3"], vreg - 2 * bx)
            widths = {name: design.transistors[name].width for name in ("MQ", "MQR", "MYP", "MZP")}
            branch_dz = replica * widths["MQ"] / widths["MQR"]
            points["MXD"] = self.point("MXD", branch_dz, bx)
            points["MXD"] = self.point("MXD", branch_dz, points["MXD"].vgs)
            points["MZP"] = self.point("MZP", branch_dz, 0.5)
            bd, dz = points["MXD"].vgs, vreg - points["MZP"].vgs
            points["MQ"] = self.point("MQ", branch_dz, dz - bd, bd)
            dip = replica + branch_dz * (1 + widths["MYP"] / widths["MZP"])
            start = design.device("MS3").current(self.condition.process, self.condition.temp, vreg, vreg, 0.0)
            currents = {"bias": bias, "start-up pull-up": start, "amplifier": tail + 2 * branch,
                        "booster": boost + mirrored, "release load": release, "dip booster": dip, "divider": divider}
            iq = sum(currents.values())
            vreg = self.limiter(iq + iload)
            bz = vreg

            # Amplifier and pass device
            for _ in range(6):
                points["MP"] = self.point("MP", pass_current, vreg - vout)
                vg = vreg - points["MP"].vgs
                points["M3B"] = self.point("M3B", branch, vg - fold, fold)
                points["M3A"] = self.point("M3A", branch, diode - fold, fold)
                fold = vbnc - points["M3B"].vgs
                points["M5B"] = self.point("M5B", branch, top - vg, vreg - top)
                points["M5A"] = self.point("M5A", branch, top - diode, vreg - top)
                top = vbpc + points["M5B"].vgs
                points["M4A"] = self.point("M4A", branch, vreg - top)
                points["M4B"] = points["M4A"]
                diode = vreg - points["M4A"].vgs
                points["M1A"] = self.point("M1A", tail / 2, common - fold)
                points["M1B"] = points["M1A"]
                common = vref + points["M1A"].vgs
                points["M2A"] = self.point("M2A", sink, fold)
                points["M2B"] = points["M2A"]
                points["MT"] = self.point("MT", tail, vreg - common)
        points["MV"] = self.point("MV", release, vout)
        bz, into = self.booster_idle(points, vreg, vg)
        nodes = {"VIN": vin, "VREG": vreg, "VOUT": vout, "VG": vg, "FA": fold, "FB": fold, "PA": top, "PB": top,
                 "DA": diode, "VCS": common, "VBN": vbn, "VBP": vbp, "VBNC": vbnc, "VBPC": vbpc,
                 "BX": bx, "BZ": bz, "BD": bd, "DZ": dz}

        # Operating point per load
        def number(value, k):
            return float(value[k]) if np.ndim(value) else float(value)

        return [{"points": {name: point.take(k) for name, point in points.items()},
                 "nodes": {name: number(value, k) for name, value in nodes.items()},
                 "currents": {name: number(value, k) for name, value in currents.items()},
                 "iq": number(iq, k), "booster_into_vg": number(into, k), "unit": number(unit, k), "tail": number(tail, k), "sink": number(sink, k),
                 "branch": number(branch, k), "iload": number(iload, k), "beta": lower / (upper + lower),
                 "divider": upper + lower} for k in range(count)]

    # Small-signal loop
    def network(self, op):
        """Branches of the loop broken at VSENSE: conductances, capacitors and transconductances by node."""
        points, nodes = op["points"], op["nodes"]
        upper, lower = self.divider()
        branches = []

        def mos(name, drain, gate, source, body):
            point = points[name]
            branches.append(("vccs", drain, source, gate, source, point.gm))
            branches.append(("vccs", drain, source, body, source, point.gmb))
            branches.append(("g", drain, source, point.gds))
            branches.append(("g", drain, body, point.gdb))
            branches.append(("c", gate, drain, point.cgd))
            branches.append(("c", gate, source, max(point.cgg - point.cgd, 0.0)))

        # Mirror and cascodes into VG
        mos("MT", "VCS", "0", "0", "0")
        mos("M1A", "FA", "VFB", "VCS", "VCS")
        mos("M1B", "FB", "0", "VCS", "VCS")
        mos("M2A", "FA", "0", "0", "0")
        mos("M2B", "FB", "0", "0", "0")
        mos("M3A", "DA", "0", "FA", "0")
        mos("M3B", "VG", "0", "FB", "0")
        mos("M4A", "PA", "DA", "0", "0")
        mos("M4B", "PB", "DA", "0", "0")
        mos("M5A", "DA", "0", "PA", "0")
        mos("M5B", "VG", "0", "PB", "0")
        mos("MP", "VOUT", "VG", "0", "0")
        mos("MX", "BX", "BX", "0", "0")
        mos("MV", "VOUT", "BX", "0", "0")
        mos("MXD", "BD", "BD", "0", "0")
        mos("MQ", "DZ", "0", "BD", "0")
        mos("MZP", "DZ", "DZ", "0", "0")

        # Divider, compensation, booster and load
        branches.append(("g", "VSENSE", "VFB", 1 / upper))
        branches.append(("g", "VFB", "0", 1 / lower))
        branches.append(("g", "VOUT", "0", 1 / (upper + lower)))
        branches.append(("c", "FB", "VOUT", self.farads("CCN")))
        branches.append(("c", "PB", "VOUT", self.farads("CCP")))
        branches.append(("c", "BX", "VOUT", self.farads("CR")))
        branches.append(("c", "BD", "VOUT", self.farads("CD")))
        branches.append(("c", "VSENSE", "VFB", self.farads("CF")))
        branches.append(("c", "VOUT", "0", self.cl))
        return branches

    def matrices(self, op):
        """Conductance and capacitance matrices of the broken loop, their drives from VSENSE, and the nodes."""
        branches = self.network(op)
        names = sorted({node for branch in branches for node in branch[1:-1]} - {"0", "VSENSE"})
        index = {name: number for number, name in enumerate(names)}
        size = len(names)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        drive_g, drive_c = np.zeros(size), np.zeros(size)

        def stamp(matrix, drive, start, end, control_plus, control_minus, value):
            # A current of value x (v(control_plus) - v(control_minus)) leaves start and enters end
            for node, sign in ((start, 1.0), (end, -1.0)):
                if node not in index:
                    continue
                for control, polarity in ((control_plus, 1.0), (control_minus, -1.0)):
                    if control == "VSENSE":
                        drive[index[node]] -= sign * polarity * value
                    elif control in index:
                        matrix[index[node], index[control]] += sign * polarity * value

        for branch in branches:
            kind = branch[0]
            if kind == "vccs":
                _, drain, source, plus, minus, value = branch
                stamp(conductance, drive_g, drain, source, plus, minus, value)
            else:
                _, one, two, value = branch
                target, drive = (conductance, drive_g) if kind == "g" else (capacitance, drive_c)
                stamp(target, drive, one, two, one, two, value)
        return conductance, capacitance, drive_g, drive_c, index

    def transfer(self, op):
        """Return ratio at VSENSE as a function of frequency, positive at DC."""
        conductance, capacitance, drive_g, drive_c, index = self.matrices(op)
        output = index["VOUT"]

        def gains(frequencies):
            s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
            matrix = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
            drive = drive_g[None, :] + s[:, None] * drive_c[None, :]
            return -np.linalg.solve(matrix, drive[:, :, None])[:, output, 0]

        return gains

    def loop_gain(self, op, frequencies):
        return self.transfer(op)(frequencies)

    def crossover(self, op):
        """Unity-gain frequency in Hz and phase margin in degrees of the loop."""
        return response.crossover(self.transfer(op), f"{self.condition.name}: ")

    # Offset
    def offset(self, op):
        """One sigma of the input-referred offset and of VOUT from mismatch, in V (finding F3)."""
        points = op["points"]
        gm1 = points["M1A"].gm

        def sigma(name):
            return self.design.device(name).vt_sigma()

        shares = {"pair": sigma("M1A"), "sinks": points["M2A"].gm / gm1 * sigma("M2A"),
                  "mirror": points["M4A"].gm / gm1 * sigma("M4A")}
        inputs = math.sqrt(sum(value ** 2 for value in shares.values()))

        # Each of R1 and R2 is strings in parallel
        upper = [self.passives.mismatch(*self.design.resistors[name][1:]) for name in UPPER]
        lower = [self.passives.mismatch(*self.design.resistors[name][1:]) for name in LOWER]
        relative = math.sqrt(sum(value ** 2 for value in upper) / len(upper) ** 2
                             + sum(value ** 2 for value in lower) / len(lower) ** 2)
        vout = self.vref / op["beta"]
        divider = vout * (1 - op["beta"]) * relative
        total = math.sqrt((inputs / op["beta"]) ** 2 + divider ** 2)
        return {"input": inputs, "divider": divider, "vout": total, "shares": shares}

    # Pass device at the ends of the output branch (F2)
    def pass_capacity(self, op):
        """The output branch's floor, VFB + VDSAT(M3B), and the current MP carries with VG there."""
        points, nodes = op["points"], op["nodes"]
        floor = nodes["FB"] + vdsat(points["M3B"], self.condition.temp)
        device = self.design.device("MP")
        current = device.current(self.condition.process, self.condition.temp, nodes["VREG"] - floor,
                                 nodes["VREG"] - nodes["VOUT"], 0.0)
        return {"floor": floor, "current": float(current)}


def figures(model, loads):
    """Every figure the sizing reports at one condition, by name."""
    result = {"loads": {}}
    for load, op in zip(loads, model.operating_points(loads)):
        ugf, margin = model.crossover(op)
        gains = model.loop_gain(op, [1e-2, 1e3])
        result["loads"][load] = {"op": op, "ugf_hz": ugf, "pm_deg": margin,
                                 "gain_db": 20 * math.log10(abs(gains[0])),
                                 "gain_1k_db": 20 * math.log10(abs(gains[1]))}
    first, last = result["loads"][loads[0]]["op"], result["loads"][loads[-1]]["op"]
    result["iq_ua"] = first["iq"] * 1e6
    result["currents"] = first["currents"]
    result["offset"] = model.offset(first)
    result["pass"] = model.pass_capacity(last)
    result["booster_na"] = first["booster_into_vg"] * 1e9
    result["drop_mv"] = (last["nodes"]["VIN"] - last["nodes"]["VREG"]) * 1e3
    return result


def saturation(op, temp, names=SIGNAL_PATH):
    """VDS above VDSAT for each named device, in V."""
    return {name: op["points"][name].vds - vdsat(op["points"][name], temp) for name in names}


def read_design(path, kit="sky130"):
    """The sizes of a regulator netlist that xschem wrote."""
    cells = netlist.parse(path)
    transistors, resistors, capacitors = {}, {}, {}
    for name, device in netlist.flatten(cells, "ldo"):
        short = name.rsplit(".", 1)[-1][1:]
        if "fet" in device.model:
            width, length = netlist.size_um(device)
            transistors[short] = Transistor(short, kit, device.model, width, length, netlist.fingers(device))
        elif device.model.startswith("res_"):
            resistors[short] = (device.model, passives.strip_width(device.model), float(device.params["L"]))
        elif device.model.startswith("cap_mim"):
            capacitors[short] = int(device.params.get("MF", "1"))
        else:
            raise EngineError(f"{path}: {name} ({device.model}) has no role in the regulator model")
    return Design(transistors, resistors, capacitors)
