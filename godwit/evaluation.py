"""Figures and report of the sized regulator."""

import time
import tomllib

from godwit import kits, passives, regulator
from godwit.size import SizingError, conditions, f10_slack, loads

BEGIN = "<!-- sizing report: begin -->"
END = "<!-- sizing report: end -->"


def limits(path=kits.LIMITS):
    """{row name: (min, max)} of the locked rows."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def evaluate(design, budget, table, log=print):
    """Every figure at every corner and crossing, by condition name."""
    results = {}
    currents = loads(budget)
    for condition in conditions(budget, table):
        begin = time.monotonic()
        model = regulator.Model(design, table, condition, budget["vref"], budget["load_pf"] * 1e-12)
        result = regulator.figures(model, currents)
        full = result["loads"][currents[-1]]["op"]
        result["f10"] = f10_slack(model, full, design.capacitors["CCN"] + design.capacitors["CCP"])
        results[condition.name] = result
        log(f"size: evaluated {condition.name} in {time.monotonic() - begin:.1f} s")
    return results


def rows(results, budget):
    """Figures of the report: (name, unit, sense, limit, {condition: value})."""
    locked = limits()
    full, light = loads(budget)[-1], [load for load in loads(budget) if load > 0]

    def each(read):
        return {name: read(result) for name, result in results.items()}

    return [
        ("Iq at 0 A", "uA", "max", min(locked["iq"][1], budget["bias"]["highest_iq_ua"]),
         each(lambda result: result["iq_ua"])),
        ("phase margin, least from 10 uA", "deg", "min", locked["phase_margin"][0],
         each(lambda result: min(result["loads"][load]["pm_deg"] for load in light))),
        ("phase margin at 0 A (stretch)", "deg", "min", locked["phase_margin_no_load"][0],
         each(lambda result: result["loads"][0.0]["pm_deg"])),
        ("unity-gain frequency at 10 uA", "kHz", None, None,
         each(lambda result: result["loads"][light[0]]["ugf_hz"] / 1e3)),
        ("loop gain at 1 kHz, 4 mA", "dB", None, None, each(lambda result: result["loads"][full]["gain_1k_db"])),
        ("gm1 over the F10 bound", "", "min", 1.0, each(lambda result: result["f10"] + 1)),
        ("DC loop gain at 4 mA", "dB", None, None, each(lambda result: result["loads"][full]["gain_db"])),
        ("3 sigma of VOUT from mismatch", "mV", "max", locked["mc_3sigma"][1],
         each(lambda result: 3e3 * result["offset"]["vout"])),
        ("limiter drop at 4 mA", "mV", "max", budget["limiter"]["drop"] * 1e3, each(lambda result: result["drop_mv"])),
        ("MP current with VG at the floor (F2)", "mA", "min", budget["pass"]["margin"] * budget["iload_ma"],
         each(lambda result: result["pass"]["current"] * 1e3)),
        ("VG at 4 mA", "V", None, None, each(lambda result: result["loads"][full]["op"]["nodes"]["VG"])),
        ("floor of the output branch at 4 mA", "V", None, None, each(lambda result: result["pass"]["floor"])),
        ("booster current into VG at 0 A", "nA", "max", budget["bias"]["booster_idle_na"],
         each(lambda result: result["booster_na"])),
    ]


def worst(values, sense):
    """Name and value of the worst condition: the least for a minimum, the greatest for a maximum."""
    if not values:
        raise SizingError("no figure to pick the worst of")
    if sense == "min":
        name = min(values, key=lambda key: values[key])
    elif sense == "max":
        name = max(values, key=lambda key: values[key])
    else:
        raise SizingError(f"'{sense}' is neither min nor max")
    return name, values[name]


def margin(value, sense, limit):
    """Distance to the limit, positive when the figure meets it."""
    if sense == "min":
        return value - limit
    if sense == "max":
        return limit - value
    raise SizingError(f"'{sense}' is neither min nor max")


def saturation(results, budget):
    """{device: (least VDS - VDSAT, condition, load)} over every condition and load."""
    least = {}
    temps = {condition.name: condition.temp for condition in conditions(budget)}
    for name, result in results.items():
        for load, figures in result["loads"].items():
            for device, value in regulator.saturation(figures["op"], temps[name]).items():
                if device not in least or value < least[device][0]:
                    least[device] = (value, name, load)
    return least


def number(value):
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def report(sized, results, budget, table, command):
    design = sized.design
    names = list(results)
    lines = [f"Made by `{command}` with the tables of {kits.SKY130.version()} and "
             f"{kits.simulator_version()}.", ""]

    lines += ["| part | device | W (um) | L (um) | fingers | rule |", "|---|---|---|---|---|---|"]
    for name in regulator.TRANSISTORS:
        device = design.transistors[name]
        lines.append(f"| {name} | {device.device} | {device.width:g} | {device.length:g} | {device.fingers} | "
                     f"{sized.rules.get(name, '')} |")
    lines += ["", "| part | device | L (um) | kOhm at tt | rule |", "|---|---|---|---|---|"]
    for name in regulator.RESISTORS:
        model, width, length = design.resistors[name]
        lines.append(f"| {name} | {model} | {length:g} | {table.resistance('tt', length) / 1e3:.0f} | "
                     f"{sized.rules.get(name, '')} |")
    lines += ["", "| part | device | units | pF at tt | rule |", "|---|---|---|---|---|"]
    for name in regulator.CAPACITORS:
        units = design.capacitors[name]
        lines.append(f"| {name} | {passives.CAPACITOR} | {units} | {table.capacitance('tt', units) * 1e12:.2f} | "
                     f"{sized.rules.get(name, '')} |")

    lines += ["", "| figure | unit | limit | " + " | ".join(names) + " | worst | margin |",
              "|---|---|---|" + "---|" * len(names) + "---|---|"]
    for title, unit, sense, limit, values in rows(results, budget):
        cells = " | ".join(number(values[name]) for name in names)
        if sense:
            name, value = worst(values, sense)
            bound = f"{'at least' if sense == 'min' else 'at most'} {limit:g}"
            lines.append(f"| {title} | {unit} | {bound} | {cells} | {name} | {number(margin(value, sense, limit))} |")
        else:
            lines.append(f"| {title} | {unit} | | {cells} | | |")

    lines += ["", "| device | least VDS - VDSAT (V) | corner | load |", "|---|---|---|---|"]
    for device, (value, name, load) in saturation(results, budget).items():
        lines.append(f"| {device} | {value:.3f} | {name} | {load * 1e3:g} mA |")
    return "\n".join(lines) + "\n"
