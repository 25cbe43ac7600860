"""Agreement of the loop equations with ngspice."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from godwit import ROOT, document, kits, loop, netlist, pelgrom
from godwit.device import EngineError

TOLERANCE = {"gain_db": 3.0, "ugf_hz": 0.30, "pm_deg": 10.0}
FIGURES = ("gain_db", "ugf_hz", "pm_deg")
SECONDS = 300
SEED = 7
BEGIN = "<!-- Agreement table: written by make agreement, do not edit by hand -->"
END = "<!-- End of the agreement table -->"


class AgreementError(Exception):
    """An ngspice result that is missing or cannot be read."""


@dataclass(frozen=True)
class Bench:
    kit: str
    folder: str
    vdd: float
    vref: float
    loads: dict
    vbnc: float
    vbpc: float
    beta: float = 0.5
    divider: float = 2e6
    cc: float = 3e-12
    cl: float = 50e-12
    tail: float = 1e-6
    sink: float = 1.5e-6

    @property
    def netlist(self):
        return ROOT / "design" / self.folder / "agreement.spice"

    def open_loop(self):
        cell = netlist.parse(self.netlist).get("agreement")
        if cell is None:
            raise AgreementError(f"{self.netlist}: no subcircuit agreement")
        sizes = {}
        for device in cell.devices:
            sizes[device.name.upper().lstrip("X")] = (device.model, *netlist.size_um(device), netlist.fingers(device))
        return loop.open_loop(self.kit, sizes, vdd=self.vdd, vref=self.vref, beta=self.beta, divider=self.divider,
                              cc=self.cc, cl=self.cl, tail=self.tail, sink=self.sink, vbnc=self.vbnc,
                              vbpc=self.vbpc)


# Cascode gate voltages that leave every device of the output half in saturation at every corner and load,
# with at least 110 mV to spare on SKY130 and 30 mV on SG13G2 by the engine's estimate of VDSAT
BENCHES = {
    "sky130": Bench(kit="sky130", folder="sky130", vdd=1.8, vref=0.5, loads={"10u": 100e3, "4m": 250.0},
                    vbnc=0.9, vbpc=0.45),
    "ihp-sg13g2": Bench(kit="ihp-sg13g2", folder="sg13g2", vdd=1.2, vref=0.3, loads={"10u": 60e3, "4m": 150.0},
                        vbnc=0.48, vbpc=0.67),
}


def bench(kit_name):
    kits.kit(kit_name).check()
    if kit_name not in BENCHES:
        raise AgreementError(f"no agreement bench for kit {kit_name}")
    return BENCHES[kit_name]


def deck(setup, corner, rl):
    """The open-loop .ac deck of one corner and load, printing gain_db, ugf_hz and pm_deg."""
    kit = kits.kit(setup.kit)
    lines = [f"* open-loop agreement {setup.kit} {corner} rl={rl:g}", *kit.library(corner),
             f".option temp={loop.TEMPERATURES[corner]:g}", f'.include "{setup.netlist}"',
             "xamp vdd 0 fb ref cs vbn vbnc vbpc vg pb vout agreement",
             f"vdd vdd 0 {setup.vdd:g}", f"vref ref 0 {setup.vref:g}",
             f"itail vdd cs {setup.tail:g}", f"isink vdd vbn {setup.sink:g}",
             f"vbnc vbnc 0 {setup.vbnc:g}", f"vbpc vbpc 0 {setup.vbpc:g}",
             f"r1 vout tap {setup.divider * (1 - setup.beta):g}", f"r2 tap 0 {setup.divider * setup.beta:g}",
             f"rl vout 0 {rl:g}", f"cl vout 0 {setup.cl:g}", f"cc vout pb {setup.cc:g}",
             "* Close the loop at DC only, through an inductor, and drive the input through a capacitor",
             "lbreak tap fb 1e12", "cin fb inject 1e6", "vinject inject 0 dc 0 ac 1",
             ".control", "ac dec 40 1e-3 1e9", "let return = -v(tap) / v(fb)", "let magnitude = db(return)",
             "let phase = 180 / pi * cph(return)", "meas ac gain_db find magnitude at=1e-3",
             "meas ac ugf_hz when magnitude=0", "meas ac phase_deg find phase at=ugf_hz",
             "let pm_deg = 180 + phase_deg", "echo pm_deg = $&pm_deg", "echo agreement run finished",
             ".endc", ".end", ""]
    return "\n".join(lines)


VALUE = re.compile(r"^\s*(gain_db|ugf_hz|pm_deg)\s*=\s*(\S+)", re.M)


def read(text, where):
    """The three figures of one run, or an error naming what is missing or unreadable."""
    found = {}
    for name, value in VALUE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise AgreementError(f"{where}: {name} = {value} is not a number")
        if not math.isfinite(number):
            raise AgreementError(f"{where}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise AgreementError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def simulate(setup, corner, load, folder):
    folder = Path(folder) / f"{corner}_{load}"
    stdout = kits.kit(setup.kit).run(folder, deck(setup, corner, setup.loads[load]), "agreement run finished",
                                     SECONDS, AgreementError)
    return read(stdout, folder)


def compare(engine, spice):
    """Rows of (corner, load, figure, engine, ngspice, error, allowed, agrees) and the worst row of each figure.

    Gain and phase margin are held as differences, the crossover as a ratio. A point where the engine stopped
    with an error disagrees in every figure.
    """
    rows = []
    for key in sorted(set(engine) | set(spice)):
        if key not in engine or key not in spice:
            path = "the engine" if key not in engine else "ngspice"
            raise AgreementError(f"{path} has no result at {key[0]}, {key[1]}")
        if "error" in engine[key]:
            rows += [(key[0], key[1], name, None, spice[key].get(name), None, TOLERANCE[name], False)
                     for name in FIGURES]
            continue
        for name in FIGURES:
            if name not in engine[key] or name not in spice[key]:
                path = "the engine" if name not in engine[key] else "ngspice"
                raise AgreementError(f"{path} has no {name} at {key[0]}, {key[1]}")
            predicted, measured = engine[key][name], spice[key][name]
            if name == "ugf_hz":
                if not (predicted > 0 and measured > 0):
                    raise AgreementError(f"ugf_hz at {key[0]}, {key[1]} is not positive")
                error = predicted / measured - 1
            else:
                error = predicted - measured
            rows.append((key[0], key[1], name, predicted, measured, error, TOLERANCE[name],
                         abs(error) <= TOLERANCE[name]))
    worst = {}
    for row in rows:
        if row[5] is None:
            continue
        if row[2] not in worst or abs(row[5]) > abs(worst[row[2]][5]):
            worst[row[2]] = row
    return rows, worst


def _predict(model, corner, rl):
    try:
        return loop.figures(model, corner, rl)
    except EngineError as error:
        return {"error": str(error)}


def run(kit_names, work, jobs=2, log=print):
    """Engine and ngspice at every corner and load of each kit, compared."""
    results = {}
    for kit_name in kit_names:
        setup = bench(kit_name)
        model = setup.open_loop()
        keys = [(corner, load) for corner in kits.kit(kit_name).corners for load in setup.loads]
        engine = {key: _predict(model, key[0], setup.loads[key[1]]) for key in keys}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {key: pool.submit(simulate, setup, *key, Path(work) / kit_name) for key in keys}
            spice = {key: future.result() for key, future in futures.items()}
        log(f"agreement: {kit_name} simulated at {len(keys)} points")
        results[kit_name] = (engine, spice, compare(engine, spice))
    return results


def offset_check(kit_name, work, samples=40, seed=SEED):
    """The engine's offset sigma against the spread of samples mismatched copies of the open loop at tt."""
    setup = bench(kit_name)
    kit = kits.kit(kit_name)
    rl = setup.loads["10u"]
    lines = [f"* offset of {samples} mismatched open loops, {kit_name}", *kit.library("tt", mismatch=True),
             f".option seed={seed}", f".option temp={loop.TEMPERATURES['tt']:g}", f'.include "{setup.netlist}"',
             f"vdd vdd 0 {setup.vdd:g}", f"vref ref 0 {setup.vref:g}", f"vbnc vbnc 0 {setup.vbnc:g}",
             f"vbpc vbpc 0 {setup.vbpc:g}"]
    for k in range(samples):
        lines += [f"xamp{k} vdd 0 tap{k} ref cs{k} vbn{k} vbnc vbpc vg{k} pb{k} vout{k} agreement",
                  f"itail{k} vdd cs{k} {setup.tail:g}", f"isink{k} vdd vbn{k} {setup.sink:g}",
                  f"r1_{k} vout{k} tap{k} {setup.divider * (1 - setup.beta):g}",
                  f"r2_{k} tap{k} 0 {setup.divider * setup.beta:g}", f"rl{k} vout{k} 0 {rl:g}"]
    lines += [".control", "op", *(f"echo offset{k} = $&v(tap{k})" for k in range(samples)),
              "echo offset run finished", ".endc", ".end", ""]
    folder = Path(work) / kit_name / "offset"
    stdout = kit.run(folder, "\n".join(lines), "offset run finished", SECONDS, AgreementError)
    taps = [float(value) for value in re.findall(r"^offset\d+ = (\S+)", stdout, re.M)]
    if len(taps) != samples:
        raise AgreementError(f"{folder}: {len(taps)} of {samples} offsets printed")
    offsets = [tap - setup.vref for tap in taps]
    mean = sum(offsets) / samples
    measured = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (samples - 1))
    predicted = loop.offset_sigma(setup.open_loop(), "tt", rl)
    lower, upper = (math.sqrt(quantile / (samples - 1)) for quantile in pelgrom.CHI_SQUARE_90[samples - 1])
    ratio = measured / predicted
    return {"measured_mv": measured * 1e3, "predicted_mv": predicted * 1e3, "mean_mv": mean * 1e3, "ratio": ratio,
            "bounds": [lower, upper], "within": lower <= ratio <= upper, "samples": samples, "seed": seed}


def table(results):
    """The agreement table in Markdown."""
    lines = ["| kit | corner | load | figure | engine | ngspice | error | allowed | |",
             "|---|---|---|---|---|---|---|---|---|"]
    for kit_name, (_, _, (rows, _)) in results.items():
        for corner, load, name, predicted, measured, error, allowed, agrees in rows:
            if predicted is None:
                lines.append(f"| {kit_name} | {corner} | {load} | {name} | no result | {_format(name, measured)} | "
                             f"| | DISAGREES |")
                continue
            shown = f"{100 * error:+.1f}%" if name == "ugf_hz" else f"{error:+.2f}"
            limit = f"{100 * allowed:.0f}%" if name == "ugf_hz" else f"{allowed:g}"
            lines.append(f"| {kit_name} | {corner} | {load} | {name} | {_format(name, predicted)} | "
                         f"{_format(name, measured)} | {shown} | {limit} | {'agrees' if agrees else 'DISAGREES'} |")
    return "\n".join(lines)


def write(path, text, results, seconds):
    """Put the table and the run that made it between the markers of a Markdown page."""
    versions = ", ".join(f"{name} ({kits.kit(name).version()})" for name in results)
    run = (f"Run by `make agreement` (python -m godwit.agreement --write {path}) on "
           f"{time.strftime('%Y-%m-%d', time.gmtime())} with {kits.simulator_version()} and the kits {versions}, "
           f"in {seconds:.0f} s.")
    document.insert(path, BEGIN, END, f"{run}\n\n{text}\n", AgreementError)


def _format(name, value):
    return f"{value / 1e3:.1f} kHz" if name == "ugf_hz" else f"{value:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m godwit.agreement")
    parser.add_argument("--kit", action="append", help="kit to compare (default: both)")
    parser.add_argument("--work", default=str(ROOT / "build" / "agreement"))
    parser.add_argument("--jobs", type=kits.job_count, default=2)
    parser.add_argument("--write", help="Markdown file that receives the table")
    arguments = parser.parse_args(argv)
    begin = time.monotonic()
    try:
        if arguments.write:
            document.compose(arguments.write, BEGIN, END, "", AgreementError)
        results = run(arguments.kit or list(BENCHES), arguments.work, arguments.jobs)
    except (AgreementError, EngineError, kits.KitError, netlist.NetlistError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    text = table(results)
    print(text)
    if arguments.write:
        try:
            write(Path(arguments.write), text, results, time.monotonic() - begin)
        except AgreementError as error:
            print(f"agreement: {error}", file=sys.stderr)
            return 2
    failed = [row for _, _, (rows, _) in results.values() for row in rows if not row[7]]
    for kit_name, (engine, _, _) in results.items():
        for key, figures in engine.items():
            if "error" in figures:
                print(f"agreement: {kit_name} {key[0]}, {key[1]}: the engine gave no figures ({figures['error']})")
    for kit_name, (_, _, (_, worst)) in results.items():
        for name, row in worst.items():
            print(f"agreement: {kit_name} worst {name} at {row[0]}, {row[1]}: error {row[5]:+.3g}")
    print(f"agreement: {'FAIL' if failed else 'PASS'}, {len(failed)} of "
          f"{sum(len(rows) for _, _, (rows, _) in results.values())} figures outside their tolerance or missing "
          f"({time.monotonic() - begin:.0f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
