"""Start-up study of the SKY130 regulator."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from godwit import ROOT, document, kits, netlist, soa

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"
DOCUMENT = ROOT / "doc" / "sky130" / "startup.md"
RAMPS = {"100 ns": 100e-9, "10 us": 10e-6, "1 ms": 1e-3}
LOADS = {"0 A": 0.0, "4 mA": 4e-3}
START = 1e-6
AFTER = 80e-6
BAND = 0.01
SECONDS = 1800
BEGIN = "<!-- start-up table: begin -->"
END = "<!-- start-up table: end -->"

# Vectors of every run
PROBES = {"vin": "v(vin)", "vreg": "v(xdut.vreg)", "vg": "v(xdut.vg)", "vout": "v(vout)",
          "nrdy": "v(xdut.nrdy)", "mp": "@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]",
          "mh": "@m.xdut.xhold.xmh.msky130_fd_pr__pfet_g5v0d10v5[id]"}


class StartupError(Exception):
    """A run that is missing, garbled or never settles into something the study can read."""


def deck(netlist, corner, ramp, load):
    stop = START + ramp + AFTER
    step = min(20e-9, ramp / 20)
    lines = [f"* start-up {corner['name']} ramp {ramp:g} s load {load:g} A", *kits.SKY130.corner_library(corner),
             f".include {Path(netlist).resolve()}",
             *soa.testbench(f"pwl(0 0 {START:g} 0 {START + ramp:g} {corner['vdd']:g})", f"{load:g}"),
             ".option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14",
             ".save " + " ".join(PROBES.values()),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:g} {stop:g} 0 {max(step, stop / 20000):g}",
             "wrdata startup.txt " + " ".join(PROBES.values()),
             "echo startup run finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read(path):
    """{name: array} of one run's waveforms, under the study's names."""
    names, data = kits.read_wrdata(path, StartupError)
    if names[0] != "time":
        raise StartupError(f"{path}: the first column is {names[0]}, not time")
    columns = {"time": data[:, 0]}
    for name, probe in PROBES.items():
        if probe.lower() not in names:
            raise StartupError(f"{path}: no {probe}")
        columns[name] = data[:, names.index(probe.lower())]
    return columns


def figures(wave, ramp, load):
    """The study's figures of one run: when the bias is ready, what MP and MH carry, start-up and overshoot."""
    time_axis, vout, vreg = wave["time"], wave["vout"], wave["vreg"]
    if not len(time_axis) or time_axis[-1] < START + ramp + AFTER * 0.9:
        raise StartupError("the run stops before the end of its window")

    # Ready: NRDY falls for good below half of VREG once VREG has risen past 0.5 V. Where NRDY never rises,
    # the hold was never asserted, and ready is when VREG passes 0.5 V.
    risen = np.nonzero(vreg > 0.5)[0]
    if not len(risen):
        raise StartupError("VREG never rises past 0.5 V")
    high = np.nonzero((vreg > 0.5) & (wave["nrdy"] >= vreg / 2))[0]
    if len(high) and high[-1] + 1 >= len(time_axis):
        raise StartupError("NRDY never falls, so the bias cell never reports ready")
    ready = time_axis[high[-1] + 1] if len(high) else time_axis[risen[0]]

    # Final value and settling
    tail = time_axis >= time_axis[-1] - 5e-6
    final = float(vout[tail].mean())
    if abs(vout[-1] - vout[tail][0]) > 0.002 * final:
        raise StartupError(f"VOUT still moves by {1e3 * abs(vout[-1] - vout[tail][0]):.1f} mV in the last 5 us")
    outside = np.nonzero((np.abs(vout - final) > BAND * final) & (time_axis > START))[0]
    settled = time_axis[outside[-1]] if len(outside) else START
    if settled > time_axis[-1] - 5e-6:
        raise StartupError("VOUT is outside its band 5 us before the end")

    # Currents of MP and MH
    before = time_axis < ready
    after = time_axis > ready + 5e-6
    if not after.any():
        raise StartupError("the run ends within 5 us of the ready signal")
    return {"held": bool(len(high)), "ready_us": (ready - START) * 1e6,
            "vout_at_ready_v": float(np.interp(ready, time_axis, vout)),
            "mp_before_ready_ua": float(np.abs(wave["mp"][before]).max() * 1e6) if before.any() else 0.0,
            "mh_after_ready_na": float(np.abs(wave["mh"][after]).max() * 1e9),
            "startup_us": (settled - START) * 1e6, "overshoot_mv": (float(vout.max()) - final) * 1e3,
            "final_v": final, "load_ma": load * 1e3}


def run_one(netlist, corner, ramp_name, load_name, work):
    ramp, load = RAMPS[ramp_name], LOADS[load_name]
    folder = Path(work) / f"{corner['name']}_{ramp_name.replace(' ', '')}_{load_name.replace(' ', '')}"
    kits.SKY130.run(folder, deck(netlist, corner, ramp, load), "startup run finished", SECONDS, StartupError)
    wave = read(folder / "startup.txt")
    return wave, figures(wave, ramp, load)


def study(netlist, work, jobs, log=print):
    cases = [(corner, ramp, load) for corner in kits.corners().values() for ramp in RAMPS for load in LOADS]
    results = {}

    def one(case):
        corner, ramp, load = case
        begin = time.monotonic()
        try:
            wave, found = run_one(netlist, corner, ramp, load, work)
        except StartupError as error:
            wave, found = None, {"error": str(error)}
        log(f"startup: {corner['name']}, {ramp} ramp, {load} done in {time.monotonic() - begin:.0f} s")
        return (corner["name"], ramp, load), (wave, found)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for key, value in pool.map(one, cases):
            results[key] = value
    return results


def worst(results, ramp):
    """The case of one ramp with the largest overshoot, counting a failed run as worse than any."""
    cases = [(key, value) for key, value in results.items() if key[1] == ramp]
    if not cases:
        raise StartupError(f"no run of the {ramp} ramp")
    failed = [item for item in cases if "error" in item[1][1]]
    if failed:
        return failed[0][0]
    return max(cases, key=lambda item: item[1][1]["overshoot_mv"])[0]


def table(results, command):
    lines = [f"Made by `{command}` on the schematic netlist with {kits.simulator_version()} and "
             f"{kits.SKY130.version()}.", "",
             "| corner | ramp | load | hold asserted | ready (us) | VOUT at ready (V) | MP before ready (uA) | "
             "MH after (nA) | start-up (us) | overshoot (mV) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, ramp, load), (_, found) in results.items():
        if "error" in found:
            lines.append(f"| {corner} | {ramp} | {load} | miss: {found['error']} | | | | | | |")
            continue
        lines.append(f"| {corner} | {ramp} | {load} | {'yes' if found['held'] else 'no'} | {found['ready_us']:.2f} | "
                     f"{found['vout_at_ready_v']:.3f} | "
                     f"{found['mp_before_ready_ua']:.1f} | {found['mh_after_ready_na']:.3g} | "
                     f"{found['startup_us']:.2f} | {found['overshoot_mv']:.1f} |")
    return "\n".join(lines) + "\n"


def plot(results, ramp, path):
    """Waveforms of the worst case of one ramp into path."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    key = worst(results, ramp)
    wave, found = results[key]
    if wave is None:
        raise StartupError(f"no waveform of {', '.join(key)} to plot")
    figure, axes = pyplot.subplots(figsize=(7, 4))
    scale = 1e6
    for name, label in (("vin", "VIN"), ("vreg", "VREG"), ("vg", "VG"), ("nrdy", "NRDY"), ("vout", "VOUT")):
        axes.plot(wave["time"] * scale, wave[name], label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"{key[0]}, VIN ramp of {ramp}, {key[2]}: overshoot {found['overshoot_mv']:.1f} mV")
    axes.legend(loc="lower right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, format="png")
    pyplot.close(figure)
    return path


def plot_path(ramp):
    return DOCUMENT.parent / f"startup_{ramp.replace(' ', '')}.png"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m godwit.startup")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--work", default=str(ROOT / "build" / "startup"))
    parser.add_argument("--jobs", type=kits.job_count, default=4)
    parser.add_argument("--write", action="store_true", help="write the table and plots into doc/sky130")
    arguments = parser.parse_args(argv)
    begin = time.monotonic()
    try:
        # Check the kit, the netlist and the document before the runs
        kits.SKY130.check()
        kits.simulator_version()
        soa.transistors(arguments.netlist)
        if arguments.write:
            document.compose(DOCUMENT, BEGIN, END, "", StartupError)

        results = study(arguments.netlist, arguments.work, arguments.jobs)
        text = table(results, "make startup")
    except (StartupError, soa.SoaError, netlist.NetlistError, kits.KitError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(text)
    misses = [key for key, (_, found) in results.items() if "error" in found]
    print(f"startup: {len(results)} runs, {len(misses)} misses, in {time.monotonic() - begin:.0f} s")
    for key in misses:
        print(f"startup: {', '.join(key)} missed: {results[key][1]['error']}", file=sys.stderr)
    if misses:
        if arguments.write:
            print(f"startup: {DOCUMENT} and its plots left as they were, because runs missed", file=sys.stderr)
        return 1

    # Write the table and the plots together
    if arguments.write:
        try:
            outputs = {DOCUMENT: document.compose(DOCUMENT, BEGIN, END, text, StartupError)}
            for ramp in RAMPS:
                outputs[plot_path(ramp)] = lambda path, ramp=ramp: plot(results, ramp, path)
            for path in document.publish(outputs):
                print(f"startup: wrote {path}")
        except (StartupError, OSError) as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
