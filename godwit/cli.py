"""Godwit command line."""

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from godwit import ROOT, document, evaluation, kits, lookup, passives, regulator, schematic, size, soa, tables
from godwit.device import EngineError


def _tables(arguments):
    begin = time.monotonic()
    out = Path(arguments.out)
    work = Path(arguments.work)
    kit_names = arguments.kit or list(kits.KITS)
    for kit_name in kit_names:
        kits.kit(kit_name).check()
    if arguments.check:
        failures = []
        for kit_name in kit_names:
            failures += [f"{kit_name}: {line}" for line in tables.check_slice(kit_name, out, work)]
        for line in failures:
            print(f"tables: {line}", file=sys.stderr)
        print(f"tables: slice check {'failed' if failures else 'passed'} in {time.monotonic() - begin:.0f} s")
        return 1 if failures else 0
    command = shlex.join(["godwit", "tables", *arguments.given])
    written = tables.build(kit_names, arguments.device, out, work, arguments.jobs, command)
    size = sum(path.stat().st_size for path in out.rglob("*.npz"))
    print(f"tables: {len(written)} tables written in {time.monotonic() - begin:.0f} s, "
          f"{size / 1e6:.2f} MB under {out}")
    return 0


def _size(arguments, command):
    begin = time.monotonic()
    try:
        budget = size.load_budget(arguments.budget)
        table = passives.Passives()

        # Check every target before the run
        if arguments.write or arguments.check:
            schematic.check(arguments.schematics, regulator.TRANSISTORS + regulator.RESISTORS + regulator.CAPACITORS)
        if arguments.report:
            document.compose(arguments.report, evaluation.BEGIN, evaluation.END, "", size.SizingError)

        sized = size.size(budget, table)
        if arguments.check:
            lines = size.differences(size.schematic_sizes(sized.design), schematic.read(arguments.schematics))
            for line in lines:
                print(f"size: {line}", file=sys.stderr)
            print(f"size: the schematics {'differ from' if lines else 'hold'} the sizing "
                  f"({time.monotonic() - begin:.0f} s)")
            return 1 if lines else 0

        results = evaluation.evaluate(sized.design, budget, table)
        text = evaluation.report(sized, results, budget, table, command)
        for title, unit, sense, limit, values in evaluation.rows(results, budget):
            if sense:
                name, value = evaluation.worst(values, sense)
                verdict = "meets" if evaluation.margin(value, sense, limit) >= 0 else "misses"
                print(f"size: {title}: worst {evaluation.number(value)} {unit} at {name}, {verdict} {limit:g} {unit}")

        # Write the report and the schematics together
        outputs = {}
        if arguments.report:
            outputs[Path(arguments.report)] = document.compose(arguments.report, evaluation.BEGIN, evaluation.END,
                                                               text, size.SizingError)
        else:
            print(text)
        if arguments.write:
            changed = schematic.edit(arguments.schematics, size.schematic_sizes(sized.design))
            outputs.update(changed)
        document.publish(outputs)
        if arguments.report:
            print(f"size: report written into {arguments.report}")
        if arguments.write:
            print(f"size: {len(changed)} schematics changed: {', '.join(path.name for path in changed) or 'none'}")
    except (size.SizingError, EngineError, passives.PassiveError, schematic.SchematicError, lookup.TableError,
            kits.KitError) as error:
        for line in str(error).splitlines():
            print(f"size: {line}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(f"size: done in {time.monotonic() - begin:.0f} s")
    return 0


def _layoutcheck(arguments):
    # Import the check only here, so that the other commands run without klayout
    try:
        from godwit import layoutcheck
    except ImportError as error:
        print(f"layoutcheck: cannot load klayout.db ({error}), so the layout cannot be read", file=sys.stderr)
        return 2
    return layoutcheck.run(arguments)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="godwit")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("tables", help="sweep the device tables in batch ngspice")
    sweep.add_argument("--kit", action="append", help="kit to sweep (default: every kit)")
    sweep.add_argument("--device", action="append", help="device to sweep (default: every device of the kit)")
    sweep.add_argument("--jobs", type=kits.job_count, default=os.cpu_count() or 1, help="parallel ngspice workers")
    sweep.add_argument("--out", default=str(ROOT / "tables"), help="folder of the tables")
    sweep.add_argument("--work", default=str(ROOT / "build" / "tables"), help="folder of the worker runs")
    sweep.add_argument("--check", action="store_true",
                       help="sweep one small slice of each kit again and compare it with the tables")
    for check, about in (("soa", "hold every thin-oxide device's terminal pairs against its rating and every "
                                "junction against forward bias"),
                         ("headroom", "report every signal-path device that leaves saturation")):
        soa.add_arguments(commands.add_parser(check, help=about))
    placement = commands.add_parser("layoutcheck", help="check the matched groups of the layout for common "
                                                        "centroid, dummies and guard rings")
    placement.add_argument("layout", help="GDS of the regulator")
    placement.add_argument("--netlist", default=str(ROOT / "design" / "sky130" / "ldo.spice"),
                           help="schematic netlist that names the devices of the groups")
    placement.add_argument("--groups", default=str(ROOT / "layout" / "sky130" / "groups.toml"),
                           help="matched groups and the substrate rail")
    placement.add_argument("--top", default="ldo", help="top subcircuit of the netlist")
    sizing = commands.add_parser("size", help="size the SKY130 regulator from its budget and the tables")
    sizing.add_argument("--budget", default=str(size.BUDGET), help="sizing budget")
    sizing.add_argument("--write", action="store_true", help="write the sizes into the schematics")
    sizing.add_argument("--check", action="store_true",
                        help="fail unless the schematics hold the sizes, and write nothing")
    sizing.add_argument("--schematics", default=str(ROOT / "design" / "sky130"), help="folder of the schematics")
    sizing.add_argument("--report", help="document that takes the sizing report between its markers")
    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        return _size(arguments, shlex.join(["godwit", *argv]))
    if arguments.command in ("soa", "headroom"):
        return soa.run(arguments.command, arguments)
    if arguments.command == "layoutcheck":
        return _layoutcheck(arguments)
    arguments.given = argv[1:]
    try:
        return _tables(arguments)
    except (kits.KitError, tables.TableBuildError, lookup.TableError, OSError) as error:
        print(f"godwit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
