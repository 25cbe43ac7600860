"""Loop equations of the regulator."""

import math
from dataclasses import dataclass

import numpy as np

from godwit import kits, response
from godwit.device import EngineError, Transistor

# Temperature of each process at the specification's corners, which the lock lists ahead of the crossings
TEMPERATURES = {}
for _corner in kits.corners().values():
    TEMPERATURES.setdefault(_corner["process"], float(_corner["temp"]))
ITERATIONS = 30


@dataclass(frozen=True)
class OpenLoop:
    """The regulator open loop of the paper's figure 9 with its biasing and load."""
    kit: str
    devices: dict
    vdd: float
    vref: float
    beta: float
    divider: float
    cc: float
    cl: float
    tail: float
    sink: float
    vbnc: float
    vbpc: float

    def device(self, name):
        if name not in self.devices:
            raise EngineError(f"the open loop has no device {name}")
        return self.devices[name]


def operating_point(loop, corner, rl):
    """Currents and voltages of every device of the output half, solved from the tables."""
    temp = TEMPERATURES[corner]
    vout = loop.vref / loop.beta
    load = vout / rl + vout / loop.divider
    pair, sink, reference = loop.device("M1B"), loop.device("M2B"), loop.device("M2R")
    ncascode, pcascode, mirror, driver = loop.device("M3B"), loop.device("M4B"), loop.device("M5B"), loop.device("M6")

    # Start from a guess of the nodes and iterate, because each VGS depends on its VDS. Voltages are held above
    # the tables' lowest VDS while the iteration settles, and the last pass takes them as they are.
    fold, top, gate_bias, common = 0.15 * loop.vdd, loop.vdd - 0.2, 0.5 * loop.vdd, loop.vref + 0.5 * loop.vdd
    for settled in [False] * ITERATIONS + [True]:
        def held(vds):
            return vds if settled else max(vds, 0.05)

        gate_bias = reference.point(corner, temp, loop.sink, gate_bias, 0.0).vgs
        sink_current = sink.current(corner, temp, gate_bias, held(fold), 0.0)
        branch = sink_current - loop.tail / 2
        if not branch > 0:
            raise EngineError(f"the sinks carry {sink_current:g} A, less than half the tail current")
        six = driver.point(corner, temp, load, loop.vdd - vout, 0.0)
        output = loop.vdd - six.vgs
        three = ncascode.point(corner, temp, branch, held(output - fold), held(fold))
        four = pcascode.point(corner, temp, branch, held(top - output), held(loop.vdd - top))
        five = mirror.point(corner, temp, branch, held(loop.vdd - top), 0.0)
        one = pair.point(corner, temp, loop.tail / 2, held(common - fold), 0.0)
        two = sink.point(corner, temp, sink_current, held(fold), 0.0)
        if not settled:
            fold, top, common = loop.vbnc - three.vgs, loop.vbpc + four.vgs, loop.vref + one.vgs
    return {"M1": one, "M2": two, "M3": three, "M4": four, "M5": five, "M6": six,
            "nodes": {"VOUT": vout, "VG": output, "FB": fold, "PB": top, "VCS": common, "VBN": gate_bias}}


def figures(loop, corner, rl):
    """Loop gain, zero, poles, crossover and phase margin of the open loop at one corner and load."""
    op = operating_point(loop, corner, rl)
    one, two, three, four, five, six = (op[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6"))
    gm1, gm6 = one.gm, six.gm
    ro1, ro2, ro3, ro4, ro6 = (1 / point.gds for point in (one, two, three, four, six))

    # The drain-to-body conductance of impact ionisation, which the paper leaves out, is placed beside each
    # drain that it loads, because it bypasses a cascode and sets its output resistance on SKY130
    ro5 = 1 / (five.gds + five.gdb)

    # Finding F4: one folding-node resistance ro1 || ro2 throughout, where the paper writes ro1 in (9),
    # and gmb added to the gm of both cascodes
    fold = 1 / (1 / ro1 + 1 / ro2 + one.gdb + two.gdb)
    gm3 = three.gm + three.gmb
    gm4 = four.gm + four.gmb

    # Equation (9), output resistance
    nmos_side = 1 / (1 / (gm3 * ro3 * fold + ro3 + fold) + three.gdb)
    pmos_side = 1 / (1 / (gm4 * ro4 * ro5 + ro4 + ro5) + four.gdb)
    rout3 = nmos_side * pmos_side / (nmos_side + pmos_side)

    # Equations (6) and (7): the amplifier gain and the output stage into ro6, the divider and RL
    ad1 = gm1 * rout3
    load = 1 / (1 / ro6 + six.gdb + 1 / loop.divider + 1 / rl)
    ad2 = gm6 * load

    # Equation (8), loop gain
    gain = loop.beta * ad1 * ad2

    # Equations (10) to (13), with the crossover of the loop, beta gm1 / Cc, where (13) gives that of H(s)
    wz = (gm4 + 1 / ro4 + 1 / ro5) / loop.cc
    wp1 = 1 / (rout3 * ad2 * loop.cc)
    wp2 = gm6 / loop.cl
    w0 = loop.beta * gm1 / loop.cc

    # Equation (14), closed form
    paper = 180 + math.degrees(math.atan(w0 / wz) - math.atan(w0 / wp1) - math.atan(w0 / wp2))

    # The crossover and margin of (9) solved node by node, with MP's gate capacitance at VG, its Cgd from VG to
    # VOUT and the mirror pole, because with Cc on the cascode source the poles beyond the first are not the
    # gm6 / CL of (12). The table's Cgg already holds Cgd, so only the rest of it goes from VG to ground.
    network = Network(gm1=gm1, gm4=gm4, go5=1 / ro5, gm5=five.gm, c_mirror=2 * five.cgg, gm6=gm6, g_gate=1 / rout3,
                      g_out=1 / load, c_gate=six.cgg - six.cgd, c_miller=six.cgd, cc=loop.cc, cl=loop.cl,
                      beta=loop.beta)
    crossover, margin = network.crossover()
    return {
        "gain_db": 20 * math.log10(gain),
        "ugf_hz": crossover,
        "pm_deg": margin,
        "pm_closed_form_deg": paper,
        "w0_hz": w0 / (2 * math.pi),
        "zero_hz": wz / (2 * math.pi),
        "pole1_hz": wp1 / (2 * math.pi),
        "pole2_hz": wp2 / (2 * math.pi),
        "ad1": ad1,
        "ad2": ad2,
        "rout3": rout3,
        "op": op,
    }


@dataclass(frozen=True)
class Network:
    """The small-signal network of the paper's figure 9 at the nodes VG, PB and VOUT.

    Half of the pair's current reaches VG through the NMOS cascode, and the other half reaches PB through the
    mirror, whose gate node DA holds one pole.
    """
    gm1: float
    gm4: float
    go5: float
    gm5: float
    c_mirror: float
    gm6: float
    g_gate: float
    g_out: float
    c_gate: float
    c_miller: float
    cc: float
    cl: float
    beta: float

    def loop_gain(self, frequencies):
        """beta VOUT / VIN over frequency, signed so that it is positive at DC."""
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        zero = np.zeros_like(s)
        matrix = np.stack([
            np.stack([self.g_gate + s * (self.c_gate + self.c_miller), zero - self.gm4, -s * self.c_miller], -1),
            np.stack([zero, self.gm4 + self.go5 + s * self.cc, -s * self.cc], -1),
            np.stack([self.gm6 - s * self.c_miller, -s * self.cc,
                      self.g_out + s * (self.cl + self.cc + self.c_miller)], -1),
        ], -2)
        mirror = 1 / (1 + s * self.c_mirror / self.gm5)
        drive = np.stack([zero + self.gm1 / 2, self.gm1 / 2 * mirror, zero], -1)
        vout = np.linalg.solve(matrix, drive[..., None])[..., 2, 0]
        return -self.beta * vout

    def crossover(self):
        """Unity-gain frequency in Hz and phase margin in degrees."""
        return response.crossover(self.loop_gain)


def offset_sigma(loop, corner, rl, divider_sigma=0.0):
    """Input-referred offset, one sigma in V, from the tables' Pelgrom coefficients (finding F3)."""
    op = operating_point(loop, corner, rl)
    gm1 = op["M1"].gm

    # Pair, sinks and mirror
    def sigma(name):
        return loop.device(name).vt_sigma()

    total = (sigma("M1B") ** 2 + (op["M2"].gm / gm1) ** 2 * sigma("M2B") ** 2
             + (op["M5"].gm / gm1) ** 2 * sigma("M5B") ** 2 + divider_sigma ** 2)
    return math.sqrt(total)


def open_loop(kit_name, sizes, **conditions):
    """The open loop of one kit from {instance: (device, W um, L um, fingers)} and its conditions."""
    kits.kit(kit_name)
    needed = ("M1A", "M1B", "M2A", "M2B", "M2R", "M3A", "M3B", "M4A", "M4B", "M5A", "M5B", "M6")
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise EngineError(f"the open loop has no {', '.join(missing)}")
    devices = {name: Transistor(name, kit_name, *sizes[name]) for name in needed}
    for device in devices.values():
        device.check()
    return OpenLoop(kit=kit_name, devices=devices, **conditions)
