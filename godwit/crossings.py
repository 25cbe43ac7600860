"""Crossing study of the SKY130 regulator."""

import argparse
import datetime
import itertools
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from godwit import ROOT, document

CONFIGURATION = "signoff/ldo_sky130.toml"
DOCUMENT = ROOT / "doc" / "sky130" / "crossings.md"
COMMAND = "make crossings"
SECONDS = 3600
CLOSING = "Not a sign-off."
HEAD = re.compile(r"^(\w+) (\w+)((?: [^\s:=]+=[^\s:]+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CrossingError(Exception):
    """A run that is missing, garbled or unreadable, so the study cannot tabulate it."""


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    points: list
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"

    def margin(self, value):
        """How far value lies inside the limit, negative where it lies outside."""
        low = value - self.low if self.low is not None else math.inf
        high = self.high - value if self.high is not None else math.inf
        return min(low, high)

    def met(self, value):
        return self.margin(value) >= 0


@dataclass
class Reading:
    value: float
    printed: str
    point: tuple


@dataclass
class Study:
    configuration: dict
    benches: list
    crossings: list
    rows: list
    worst: dict
    others: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    seconds: float = 0.0

    def misses(self, row):
        return [crossing for crossing in self.crossings if not row.met(self.worst[row.name][crossing].value)]


def spice_number(text):
    """The value of a SPICE number such as 10u or 4meg, or None where text is not one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", str(text).strip().lower())
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def same(printed, wanted):
    left, right = spice_number(printed), spice_number(wanted)
    if left is None or right is None:
        return str(printed) == str(wanted)
    return math.isclose(left, right, rel_tol=1e-9, abs_tol=1e-30)


def label(point):
    return " ".join(f"{key}={value}" for key, value in point)


# Configuration

def load(path, root=ROOT, seen=None):
    """The [[bench]], [[cell]], [[corner]] and [[spec]] entries of a configuration and every file it includes."""
    path = Path(root, path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossingError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}")
    merged = {key: [] for key in ("bench", "cell", "corner", "spec")}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load(name, root, seen)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def crossings(configuration):
    """Every corner that a row named NAME_crossings holds, in the order of the [[corner]] entries."""
    held = {name for spec in configuration["spec"] if spec.get("name", "").endswith("_crossings")
            for name in spec.get("corners", [])}
    found = [corner["name"] for corner in configuration["corner"] if corner.get("name") in held]
    if not found:
        raise CrossingError("no row named NAME_crossings names a corner of the configuration")
    return found


def rows(configuration, benches):
    """The rows that the study compares, and (name, reason) of every row that it leaves out."""
    configured = {bench["name"] for bench in configuration["bench"]}
    cells = {cell["name"] for cell in configuration["cell"]}
    chosen, left_out = [], []
    for spec in configuration["spec"]:
        name, figure = spec.get("name"), spec.get("figure", "")
        if not name or "." not in figure:
            raise CrossingError(f"row {name or '(unnamed)'} has no figure of the form BENCH.NAME")
        bench = figure.split(".", 1)[0]
        if "samples" in spec:
            left_out.append((name, "mismatch samples"))
            continue
        if bench in cells:
            left_out.append((name, "a figure of the layout"))
            continue
        if bench not in configured:
            left_out.append((name, f"no {bench} bench in the configuration"))
            continue
        if bench not in benches:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"row {name} has neither min nor max")
        at = spec.get("at", {})
        keys = list(at)
        values = [item if isinstance(item, list) else [item] for item in at.values()]
        points = [dict(zip(keys, [str(value) for value in combination])) for combination in itertools.product(*values)]
        chosen.append(Row(name=name, figure=figure, low=spec.get("min"), high=spec.get("max"),
                          unit=spec.get("unit", ""), points=points, stretch=bool(spec.get("stretch"))))
    return chosen, left_out


# Runs of signoff sim

def command(configuration_path, benches, crossing):
    return ["signoff", "sim", str(configuration_path), *benches, "--corner", crossing, "--samples", "0"]


def run(configuration_path, benches, crossing, root=ROOT, seconds=SECONDS):
    """What signoff sim printed on standard output and standard error for one crossing."""
    arguments = command(configuration_path, benches, crossing)
    try:
        process = subprocess.Popen(arguments, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)
    except OSError as error:
        raise CrossingError(f"cannot start signoff: {error}")

    # End the whole group of signoff and its ngspice runs on a time-out or an interrupt, so that none is left
    try:
        output, errors = process.communicate(timeout=seconds)
    except BaseException as error:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        if isinstance(error, subprocess.TimeoutExpired):
            raise CrossingError(f"{crossing}: signoff sim ran past {seconds} s and was stopped")
        raise

    # Accept exit 1, because signoff sim returns it whenever a row is missed, and a crossing is expected to miss
    # rows. A run that stopped early has no closing line, which parse refuses.
    if process.returncode not in (0, 1):
        last = (errors.strip() or output.strip() or "nothing printed").splitlines()[-1]
        raise CrossingError(f"{crossing}: {shlex.join(arguments)} exited with {process.returncode}: {last}")
    return output, errors


def parse(text, crossing, benches):
    """{(bench, point): {figure: Reading}} of the bench lines that signoff sim printed at one crossing.

    Row lines are signoff's own verdicts and are skipped. Every other line must be a bench line of this
    crossing with finite figures, and every bench must print at least one.
    """
    problems = []
    lines = {}
    printed = set()
    closed = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(("row ", "note:")):
            continue
        if line.startswith(CLOSING):
            closed = True
            continue
        match = HEAD.match(line)
        if not match or match[1] not in benches:
            problems.append(f"line {number} is not a bench line: {line}")
            continue
        bench, corner, body = match[1], match[2], match[4]
        point = tuple(tuple(item.split("=", 1)) for item in match[3].split())
        where = f"{bench} at {' '.join(filter(None, [corner, label(point)]))}"
        if corner != crossing:
            problems.append(f"line {number} is of {corner}, not {crossing}: {line}")
            continue
        if (bench, point) in lines:
            problems.append(f"{where} is printed twice")
            continue
        printed.add(bench)
        items = [item.strip() for item in body.split(",")]
        matched = [FIGURE.match(item) for item in items]
        if not any(matched):
            problems.append(f"{where} printed no figures: {body}")
            continue
        figures = {}
        for item, found in zip(items, matched):
            if not found:
                problems.append(f"{where}: cannot read '{item}' in line {number}")
                continue
            try:
                value = float(found[2])
            except ValueError:
                problems.append(f"{where}: {found[1]} is '{found[2]}', not a number")
                continue
            if not math.isfinite(value):
                problems.append(f"{where}: {found[1]} is {found[2]}")
                continue
            figures[found[1]] = Reading(value, found[2], point)
        lines[(bench, point)] = figures

    if not text.strip():
        raise CrossingError(f"{crossing}: signoff sim printed nothing")
    for bench in benches:
        if bench not in printed:
            problems.append(f"no {bench} line at {crossing}")
    if not closed:
        problems.append(f"no closing line '{CLOSING} ...', so the run of {crossing} stopped early")
    if problems:
        raise CrossingError("\n".join(f"{crossing}: {problem}" for problem in problems))
    return lines


def judge(chosen, readings, order):
    """{row: {crossing: worst Reading}} over each row's points, and the set of (crossing, bench, point, figure)
    that the rows used, raising CrossingError where a row finds no figure."""
    problems = []
    worst = {}
    used = set()
    for row in chosen:
        worst[row.name] = {}
        for crossing in order:
            found = []
            for wanted in row.points:
                lines = [(point, figures) for (bench, point), figures in readings[crossing].items()
                         if bench == row.bench and all(any(key == name and same(value, wanted[name])
                                                           for key, value in point) for name in wanted)]
                if not lines:
                    place = label(tuple(wanted.items()))
                    problems.append(f"{row.name}: no {row.bench} line at {' '.join(filter(None, [crossing, place]))}")
                for point, figures in lines:
                    if row.measure not in figures:
                        place = " ".join(filter(None, [crossing, label(point)]))
                        problems.append(f"{row.name}: {row.bench} at {place} printed no {row.measure}")
                        continue
                    found.append(figures[row.measure])
                    used.add((crossing, row.bench, point, row.measure))
            if found:
                worst[row.name][crossing] = min(found, key=lambda reading: row.margin(reading.value))
    if problems:
        raise CrossingError("\n".join(dict.fromkeys(problems)))
    return worst, used


def others(readings, used, order, benches):
    """[(bench, point, figure, {crossing: Reading})] of every figure that no row of the study used, by bench."""
    table = {}
    for crossing in order:
        for (bench, point), figures in readings[crossing].items():
            for name, reading in figures.items():
                if (crossing, bench, point, name) not in used:
                    table.setdefault((bench, point, name), {})[crossing] = reading
    ranked = sorted(table.items(), key=lambda item: benches.index(item[0][0]))
    return [(*key, values) for key, values in ranked]


def study(configuration_path=CONFIGURATION, chosen_crossings=None, chosen_benches=None, root=ROOT, log=print):
    begin = time.monotonic()
    configuration = load(configuration_path, root)
    benches = [bench["name"] for bench in configuration["bench"]]
    order = crossings(configuration)
    for name in chosen_benches or []:
        if name not in benches:
            raise CrossingError(f"no bench {name} in {configuration_path}; there are {', '.join(benches)}")
    for name in chosen_crossings or []:
        if name not in order:
            raise CrossingError(f"{name} is not a crossing; the crossings are {', '.join(order)}")
    benches = [name for name in benches if not chosen_benches or name in chosen_benches]
    order = [name for name in order if not chosen_crossings or name in chosen_crossings]
    chosen, left_out = rows(configuration, benches)

    # Check the layouts that the extracted runs need before the first run
    for cell in configuration["cell"]:
        layout = cell.get("layout")
        if layout and not Path(root, layout).is_file():
            raise CrossingError(f"no layout {layout} of cell {cell['name']}; make layout draws it")

    # Run the crossings one after another, because each run of signoff sim empties the one run folder that is
    # named after its benches
    readings, problems = {}, []
    for index, crossing in enumerate(order, 1):
        started = time.monotonic()
        line = shlex.join(command(configuration_path, benches, crossing))
        log(f"crossings: {crossing} ({index} of {len(order)}): {line}")
        try:
            output, errors = run(configuration_path, benches, crossing, root)
            for line in errors.strip().splitlines():
                log(f"crossings: {crossing}: signoff: {line}")
            readings[crossing] = parse(output, crossing, benches)
        except CrossingError as error:
            problems.append(str(error))
            log(f"crossings: {crossing} failed after {time.monotonic() - started:.0f} s")
            continue
        count = sum(len(figures) for figures in readings[crossing].values())
        log(f"crossings: {crossing} read {len(readings[crossing])} bench lines and {count} figures "
            f"in {time.monotonic() - started:.0f} s")
    if problems:
        raise CrossingError("\n".join(problems))

    worst, used = judge(chosen, readings, order)
    return Study(configuration=configuration, benches=benches, crossings=order, rows=chosen, worst=worst,
                 others=others(readings, used, order, benches), left_out=left_out, seconds=time.monotonic() - begin)


# Tables and the document

def shown(row, reading):
    text = reading.printed
    if len(row.points) > 1:
        text += f" at {label(reading.point)}"
    return text if row.met(reading.value) else f"**{text}**"


def result(row, outcome):
    missed = outcome.misses(row)
    verdict = "missed" if missed else "met"
    return f"{verdict}, stretch" if row.stretch else verdict


def table(outcome):
    heads = ["row", "figure", "limit", *outcome.crossings, "result"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in outcome.rows:
        values = [shown(row, outcome.worst[row.name][crossing]) for crossing in outcome.crossings]
        lines.append(f"| {row.name} | {row.figure} | {row.limit()} | " + " | ".join(values)
                     + f" | {result(row, outcome)} |")
    return "\n".join(lines) + "\n"


def other_table(outcome):
    heads = ["bench", "point", "figure", *outcome.crossings]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for bench, point, name, values in outcome.others:
        printed = [values[crossing].printed if crossing in values else "" for crossing in outcome.crossings]
        lines.append(f"| {bench} | {label(point)} | {name} | " + " | ".join(printed) + " |")
    return "\n".join(lines) + "\n"


def count(number):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]
    return words[number] if number < len(words) else str(number)


def counted(number, noun):
    return f"{count(number)} {noun}" if number == 1 else f"{count(number)} {noun}s"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def misses(outcome):
    """One sentence for every group of rows that miss the same limit with the same values."""
    groups = {}
    for row in outcome.rows:
        missed = outcome.misses(row)
        if not missed:
            continue
        unit = f" {row.unit}" if row.unit else ""
        values = []
        for crossing in missed:
            reading = outcome.worst[row.name][crossing]
            where = f" at {label(reading.point)}" if len(row.points) > 1 else ""
            values.append(f"{crossing} ({reading.printed}{unit}{where})")
        groups.setdefault((row.stretch, row.limit(), listing(values)), []).append(row.name)
    sentences = []
    for (stretch, limit, values), names in groups.items():
        kind = "stretch row" if stretch else "row"
        if len(names) == 1:
            sentences.append(f"The {kind} {names[0]} ({limit}) is missed at {values}.")
        else:
            sentences.append(f"The {kind}s {listing(names)} ({limit}) are missed at {values}.")
    return sentences


def corner_table(configuration, order):
    lines = ["| crossing | process | VIN (V) | temperature (C) | resistors | capacitors |", "|---|---|---|---|---|---|"]
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    for name in order:
        corner = corners[name]
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | {corner.get('temp', '')} | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return "\n".join(lines) + "\n"


def page(outcome, configuration_path, day, without=(), why=None):
    configuration = outcome.configuration
    run_line = shlex.join(command(configuration_path, outcome.benches, "CROSSING"))
    minutes = max(1, round(outcome.seconds / 60))
    spec_corners = [corner["name"] for corner in configuration["corner"] if corner["name"] not in outcome.crossings]
    parts = [
        "# SKY130 regulator, crossings", "",
        (f"Generated by `python -m godwit.crossings --write {' '.join('--without ' + name for name in without)}` "
         if without else f"Generated by `{COMMAND}` (`python -m godwit.crossings --write`) ") +
        f"on {day}, which ran `{run_line}` once for "
        f"each crossing in about {minutes} min. Edit nothing here by hand, and run it again after every change of "
        "the design.", "",
        f"Most rows of the specification hold at the {counted(len(spec_corners), 'corner')} "
        f"{listing(spec_corners)}. Its ranges of process, VIN, temperature and passives also allow the "
        f"{counted(len(outcome.crossings), 'crossing')} below, and this study runs the regulator at each of them. "
        "Every bench of the sign-off configuration but the mismatch samples runs once at every crossing on the "
        "extracted netlist, and every figure that a row names is compared with that row's limit. The study is a "
        "characterisation, not a sign-off. Sign-off holds only the rows named NAME_crossings at the crossings.", "",
        corner_table(configuration, outcome.crossings),
        "The crossings run one after another, because every run of `signoff sim` empties the one run folder that "
        "is named after its benches. You start the study with:", "",
        "```", COMMAND, "```", "",
        "Without `--write`, `python -m godwit.crossings` prints the table and writes nothing. Any bench that prints "
        "no line, a garbled line or a figure that is nan, and any row without its figure, stops the study with a "
        "message that names it, and this page is left as it was.", "",
        "## Results", "",
        "Each value is the worst at that crossing over the row's points, and the point is given where a row has "
        "more than one. Values in bold miss the limit. Stretch rows are goals and gate nothing.", "",
        table(outcome),
        "## Misses", "",
    ]
    sentences = misses(outcome)
    parts += [" ".join(sentences) if sentences else "Every row meets its limit at every crossing.", ""]
    if outcome.left_out:
        reasons = {}
        for name, reason in outcome.left_out:
            reasons.setdefault(reason, []).append(name)
        told = [f"{listing(names)} ({reason})" for reason, names in reasons.items()]
        parts += ["## Rows outside the study", "",
                  f"These rows are left out: {listing(told)}. A row joins the study once its bench is in the "
                  "configuration.", ""]
    if without:
        parts += ["## Benches outside this run", "",
                  f"This run leaves out {listing(list(without))}, because {why}. Their rows are not judged here.", ""]
    parts += ["## Other figures", "",
              "The benches print these figures too. No row of the study names them at that point, so they are "
              "given for reference only.", "",
              other_table(outcome)]
    return "\n".join(parts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m godwit.crossings")
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--crossing", action="append", help="run only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--without", action="append", default=[], help="leave this bench out (repeatable)")
    parser.add_argument("--why", help="the reason the page gives for the benches left out")
    parser.add_argument("--write", action="store_true", help=f"write the table into {DOCUMENT.relative_to(ROOT)}")
    arguments = parser.parse_args(argv)
    if arguments.write and (arguments.crossing or arguments.bench):
        parser.error("--write needs every crossing and every bench but those named by --without")
    if arguments.without and not arguments.why:
        parser.error("--without needs --why, which the page prints")

    begin = time.monotonic()
    try:
        benches = arguments.bench
        if arguments.without:
            known = [bench["name"] for bench in load(arguments.configuration)["bench"]]
            unknown = [name for name in arguments.without if name not in known]
            if unknown:
                raise CrossingError(f"no bench {', '.join(unknown)} in {arguments.configuration}")
            benches = [name for name in known if name not in arguments.without]
        outcome = study(arguments.configuration, arguments.crossing, benches)
    except CrossingError as error:
        for line in str(error).splitlines():
            print(f"crossings: {line}", file=sys.stderr)
        if arguments.write:
            print(f"crossings: {DOCUMENT.relative_to(ROOT)} left as it was", file=sys.stderr)
        return 1
    print(table(outcome))
    for sentence in misses(outcome):
        print(f"crossings: {sentence}")
    print(f"crossings: {len(outcome.rows)} rows at {len(outcome.crossings)} crossings "
          f"in {time.monotonic() - begin:.0f} s")

    # Write the page in one step
    if arguments.write:
        text = page(outcome, arguments.configuration, datetime.date.today().isoformat(), arguments.without,
                    arguments.why)
        try:
            for path in document.publish({DOCUMENT: text}):
                print(f"crossings: wrote {path.relative_to(ROOT)}")
        except OSError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
