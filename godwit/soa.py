"""Device voltages against their ratings, and saturation headroom."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from godwit import ROOT, kits, netlist, regulator

SECONDS = 900
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))

# Thin-oxide ratings in V
RATINGS = {"sky130": {name: 1.95 for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt",
                                              "pfet_01v8_hvt")},
           "ihp-sg13g2": {"sg13_lv_nmos": 1.5, "sg13_lv_pmos": 1.5}}

# Largest forward bias of any junction in V
FORWARD = 0.3

# The substrate is VSS, which the testbench ties to ground
SUBSTRATE = "0"


class SoaError(Exception):
    """An operating point or waveform that is missing or cannot be read."""


@dataclass(frozen=True)
class BenchDevice:
    """A transistor of the netlist with its terminals as testbench node names."""
    name: str
    model: str
    nodes: tuple

    def node(self, terminal):
        return self.nodes["dgsb".index(terminal)]


def transistors(path, top="ldo", bench=("vin", "vout", "vout", "vref", "0")):
    """Every transistor under top with its terminals as testbench node names (xdut.xamp.fa)."""
    cells = netlist.parse(path)
    if top not in cells:
        raise SoaError(f"{path}: no subcircuit {top}")
    if len(bench) != len(cells[top].ports):
        raise SoaError(f"{path}: {top} has {len(cells[top].ports)} ports, the bench ties {len(bench)}")
    found = []

    def walk(cell, prefix, binding):
        def node(local):
            return binding.get(local.lower(), f"{prefix}.{local}".lower())

        for device in cell.devices:
            if "fet" in device.model or device.model.startswith("sg13_"):
                name = f"{prefix.split('.', 1)[1] + '/' if '.' in prefix else ''}{device.name}"
                found.append(BenchDevice(name, device.model, tuple(node(n) for n in device.nodes[:4])))
        for instance in cell.instances:
            child = cells[instance.model]
            inner = {port.lower(): node(outer) for port, outer in zip(child.ports, instance.nodes)}
            walk(child, f"{prefix}.{instance.name}".lower(), inner)

    walk(cells[top], "xdut", {port.lower(): net for port, net in zip(cells[top].ports, bench)})
    return found


def testbench(vin, load):
    """The circuit of the sign-off benches around the block: VIN, the 0.5 V reference, the load and 50 pF."""
    return [f"Vin vin 0 {vin}", "Vref vref 0 0.5", "Xdut vin vout vout vref 0 ldo", f"Vil il 0 {load}",
            "Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))", "Cl vout 0 50p"]


# SOA states
STATES = {
    "settled": dict(vin="1.9", load="0", extra=[], analysis="op"),
    "settled at 4 mA": dict(vin="1.9", load="4m", extra=[], analysis="op"),
    "bias held off": dict(vin="1.9", load="0", extra=["Vholdp xdut.vbp xdut.vreg 0", "Vholdn xdut.vbn 0 0"],
                          analysis="op"),
    "VIN ramp in 100 ns": dict(vin="pwl(0 0 1u 0 1.1u 1.9)", load="0", extra=[], analysis="tran 5n 40u 0 5n"),
    "load step and release": dict(vin="1.9", load="pwl(0 0.4m 5u 0.4m 5.1u 4m 25u 4m 25.1u 0 45u 0)", extra=[],
                                  analysis="tran 5n 60u 0 20n"),
    "load step from rest": dict(vin="1.9", load="pwl(0 0 80u 0 80.1u 4m 120u 4m)", extra=[],
                                analysis="tran 10n 120u 0 20n"),
    "load release and return": dict(vin="1.9", load="pwl(0 4m 20u 4m 20.1u 0 21.1u 0 21.2u 4m 60u 4m)",
                                    extra=[], analysis="tran 5n 60u 0 10n"),
}


# Headroom is read at each corner's own VIN, where the slow corner has the least
HEADROOM = {
    "no load": dict(vin="{vdd}", load="0", extra=[], analysis="op"),
    "4 mA": dict(vin="{vdd}", load="4m", extra=[], analysis="op"),
}


def deck(netlist_path, corner, state, probes=()):
    setting = dict(STATES.get(state) or HEADROOM[state])
    setting["vin"] = setting["vin"].format(vdd=corner["vdd"])
    lines = [f"* soa {corner['name']} {state}", *kits.SKY130.corner_library(corner),
             f".include {Path(netlist_path).resolve()}"]
    lines += testbench(setting["vin"], setting["load"])
    lines += [".option noopiter gminsteps=0 reltol=1e-5 rshunt=1e14", ".nodeset v(vout)=1 v(xdut.vfb)=0.5"]
    lines += setting["extra"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", setting["analysis"], "wrdata nodes.txt all"]
    if probes:
        lines.append("wrdata probes.txt " + " ".join(probes))
    lines += ["echo soa run finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_nodes(path):
    """{node: list of voltages over the run} from a wrdata file of node voltages."""
    names, data = kits.read_wrdata(path, SoaError)

    # Refuse a run that ngspice could not decide, because NaN compares false against every limit
    if not np.isfinite(data).all():
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise SoaError(f"{path}: {names[column]} is {data[row, column]} in row {row + 1}")

    # wrdata repeats the scale as a vector of its own, so a name may come twice with the same values
    columns = {}
    for column, name in enumerate(names):
        if name in columns:
            if list(data[:, column]) != columns[name]:
                raise SoaError(f"{path}: two columns named {name} differ")
            continue
        columns[name] = list(data[:, column])
    return columns


def voltage(nodes, name, where):
    if name in ("0", "gnd"):
        return None
    key = name if name in nodes else f"v({name})"
    if key not in nodes:
        raise SoaError(f"{where}: no voltage of node {name}")
    return nodes[key]


def worst_pairs(devices, nodes, ratings, where):
    """For every rated device its largest terminal-pair voltage, as (device, pair, value, rating, index)."""
    rows = []
    for device in devices:
        if device.model not in ratings:
            continue
        length = len(next(iter(nodes.values())))
        series = {t: voltage(nodes, device.node(t), where) or [0.0] * length for t in "dgsb"}
        best = None
        for first, second in PAIRS:
            for index, (a, b) in enumerate(zip(series[first], series[second])):
                value = abs(a - b)
                if best is None or value > best[2]:
                    best = (device.name, f"{first}{second}", value, ratings[device.model], index)
        rows.append(best)
    return rows


def polarity(model, where):
    if model.startswith("nfet") or model.endswith("nmos"):
        return "n"
    if model.startswith("pfet") or model.endswith("pmos"):
        return "p"
    raise SoaError(f"{where}: {model} is neither an NMOS nor a PMOS, so its junctions are unknown")


def junctions(device, where):
    """The diodes of one transistor as (name, anode terminal, cathode terminal); x stands for the substrate."""
    if polarity(device.model, where) == "p":
        return (("source-bulk", "s", "b"), ("drain-bulk", "d", "b"), ("well-substrate", "x", "b"))

    # The block has no deep n-well, so an NMOS body on another net still sits in the substrate
    found = (("source-bulk", "b", "s"), ("drain-bulk", "b", "d"))
    if device.node("b") not in (SUBSTRATE, "gnd"):
        found += (("source-substrate", "x", "s"), ("drain-substrate", "x", "d"))
    return found


def worst_junctions(devices, nodes, where):
    """For every transistor its largest forward bias, as (device, junction, value, limit, index)."""
    rows = []
    length = len(next(iter(nodes.values())))
    for device in devices:
        net = {t: "0" if t == "x" or device.node(t) == "gnd" else device.node(t) for t in "dgsbx"}
        best = None
        for name, anode, cathode in junctions(device, where):
            # Skip a junction shorted by its own wiring, which can never be biased
            if net[anode] == net[cathode]:
                continue
            high = voltage(nodes, net[anode], where) or [0.0] * length
            low = voltage(nodes, net[cathode], where) or [0.0] * length
            for index, (a, c) in enumerate(zip(high, low)):
                if best is None or a - c > best[2]:
                    best = (device.name, name, a - c, FORWARD, index)
        if best:
            rows.append(best)
    return rows


def check_junctions(rows):
    """The rows forward-biased past their limit and the worst row."""
    if not rows:
        raise SoaError("no transistor to check")
    over = [row for row in rows if row[2] > row[3]]
    return over, max(rows, key=lambda row: row[2])


def moment(nodes, state, index, where):
    """The time of one row of a run in s, or None at an operating point."""
    if STATES[state]["analysis"] == "op":
        return None
    if "time" not in nodes:
        raise SoaError(f"{where}: no time in the {state} run")
    return nodes["time"][index]


def when(seconds):
    return "operating point" if seconds is None else f"{seconds * 1e6:.3f} us"


def check_soa(rows):
    """The rows over their rating and the worst row, by margin."""
    if not rows:
        raise SoaError("no rated device to check")
    over = [row for row in rows if row[2] > row[3]]
    worst = max(rows, key=lambda row: row[2] - row[3])
    return over, worst


def run_state(netlist_path, corner, state, folder, probes=()):
    folder = Path(folder) / f"{corner['name']}_{state.replace(' ', '_')}"
    kits.SKY130.run(folder, deck(netlist_path, corner, state, probes), "soa run finished", SECONDS, SoaError)
    return read_nodes(folder / "nodes.txt"), folder


def soa(netlist_path, work, jobs=2, log=print):
    """Every rated device in every state at every corner with its worst pair, and every transistor with its
    worst junction, each as (corner, state, device, pair or junction, value, limit, time)."""
    devices = transistors(netlist_path)
    ratings = RATINGS["sky130"]
    results, diodes = [], []
    tasks = [(corner, state) for corner in kits.corners().values() for state in STATES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_state, netlist_path, corner, state, work): (corner["name"], state)
                   for corner, state in tasks}
        for future, (corner_name, state) in futures.items():
            nodes, folder = future.result()
            rows = worst_pairs(devices, nodes, ratings, folder)
            results += [(corner_name, state, *row[:4], moment(nodes, state, row[4], folder)) for row in rows]
            forward = worst_junctions(devices, nodes, folder)
            diodes += [(corner_name, state, *row[:4], moment(nodes, state, row[4], folder)) for row in forward]
            _, worst = check_junctions(forward)
            log(f"soa: {corner_name}, {state}: {len(rows)} thin-oxide devices read, worst junction {worst[0]} "
                f"{worst[1]} {round(worst[2], 3) + 0.0:+.3f} V at {when(moment(nodes, state, worst[4], folder))}")
    return results, diodes


def headroom(netlist_path, work, jobs=2, log=print):
    """VDS against the model's VDSAT for every device of the signal path, at each corner's VIN, at 0 and 4 mA."""
    # Devices by model name
    devices = {device.name.rsplit("/", 1)[-1][1:]: device for device in transistors(netlist_path)}
    missing = [name for name in regulator.SIGNAL_PATH if name not in devices]
    if missing:
        raise SoaError(f"{netlist_path}: no signal-path device {', '.join(missing)}")
    path_devices = [devices[name] for name in regulator.SIGNAL_PATH]
    probes = []
    for device in path_devices:
        path = op_path(device.name, device.model)
        probes += [f"@{path}[vds]", f"@{path}[vdsat]"]
    rows = []
    tasks = [(corner, state) for corner in kits.corners().values() for state in HEADROOM]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_headroom_state, netlist_path, corner, state, work, probes): (corner["name"], state)
                   for corner, state in tasks}
        for future, (corner_name, state) in futures.items():
            values = future.result()
            for device in path_devices:
                path = op_path(device.name, device.model)
                vds, vdsat = values[f"@{path}[vds]"], values[f"@{path}[vdsat]"]
                rows.append((corner_name, state, device.name, abs(vds), abs(vdsat), abs(vds) - abs(vdsat)))
            log(f"soa: headroom at {corner_name}, {state} read")
    return rows


def report(results, diodes, out=print):
    """Print every row past its limit and the worst row of each check, and return whether any failed."""
    # Thin-oxide ratings
    over, worst = check_soa([row[2:] for row in results])
    for corner_name, state, name, pair, value, rating, seconds in results:
        if value > rating:
            out(f"soa: {name} at {corner_name}, {state}, {when(seconds)}: |V{pair}| = {value:.3f} V over "
                f"{rating:g} V")
    where = next(row for row in results if row[2:] == worst)
    out(f"soa: worst {worst[0]} |V{worst[1]}| = {worst[2]:.3f} V against {worst[3]:g} V at {where[0]}, "
        f"{where[1]}, {when(worst[4])}")

    # Junctions
    forward, highest = check_junctions([row[2:] for row in diodes])
    for corner_name, state, name, junction, value, limit, seconds in diodes:
        if value > limit:
            out(f"soa: {name} {junction} forward by {value:.3f} V over {limit:g} V at {corner_name}, {state}, "
                f"{when(seconds)}")
    where = next(row for row in diodes if row[2:] == highest)
    out(f"soa: worst junction {highest[0]} {highest[1]} forward by {highest[2]:.3f} V against {highest[3]:g} V "
        f"at {where[0]}, {where[1]}, {when(highest[4])}")
    return bool(over or forward)


def _headroom_state(netlist_path, corner, state, work, probes):
    folder = Path(work) / "headroom"
    _, folder = run_state(netlist_path, corner, state, folder, probes)
    table = read_nodes(folder / "probes.txt")
    missing = [probe for probe in probes if probe.lower() not in table]
    if missing:
        raise SoaError(f"{folder}: no {missing[0]}")
    return {probe: table[probe.lower()][0] for probe in probes}


def op_path(name, model):
    """The ngspice path of a kit device's model instance, from its netlist name (xamp/XM1A)."""
    return kits.device("sky130", model).op_path(".".join(["xdut", *name.lower().split("/")]))


def check_headroom(rows):
    """The rows out of saturation and the row of least margin."""
    if not rows:
        raise SoaError("no signal-path device to check")
    return [row for row in rows if row[5] < 0], min(rows, key=lambda row: row[5])


def add_arguments(parser):
    parser.add_argument("--netlist", default=str(ROOT / "design" / "sky130" / "ldo.spice"))
    parser.add_argument("--work", default=str(ROOT / "build" / "soa"))
    parser.add_argument("--jobs", type=kits.job_count, default=2)


def run(check, arguments):
    """Run one check from the command line, printing every failure, and return the exit code."""
    begin = time.monotonic()
    try:
        kits.SKY130.check()
        if check == "soa":
            results, diodes = soa(arguments.netlist, arguments.work, arguments.jobs)
            failed = report(results, diodes)
        else:
            rows = headroom(arguments.netlist, arguments.work, arguments.jobs)
            out, least = check_headroom(rows)
            for corner_name, state, name, vds, vdsat, margin in out:
                print(f"soa: {name} leaves saturation at {corner_name}, {state}: VDS {vds:.3f} V, "
                      f"VDSAT {vdsat:.3f} V")
            print(f"soa: least headroom {least[2]} at {least[0]}, {least[1]}: {1e3 * least[5]:.0f} mV")
            failed = bool(out)
    except (SoaError, kits.KitError, netlist.NetlistError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 2
    print(f"soa: {check} {'FAIL' if failed else 'PASS'} ({time.monotonic() - begin:.0f} s)")
    return 1 if failed else 0

