"""Sizing of the SKY130 regulator."""

import math
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from godwit import ROOT, kits, lookup, passives, regulator
from godwit.device import EngineError, Transistor

BUDGET = ROOT / "design" / "sky130" / "budget.toml"
KIT = "sky130"
NOMINAL = ("tt", 37.0)
GRID = 0.005
STEP = 0.05

# Smallest drawable W and L, um
SMALLEST = {"nfet_01v8": (0.42, 0.15), "pfet_01v8": (0.42, 0.15), "nfet_01v8_lvt": (0.42, 0.15),
            "pfet_01v8_lvt": (0.42, 0.35), "nfet_g5v0d10v5": (0.42, 0.5), "pfet_g5v0d10v5": (0.42, 0.5),
            "nfet_03v3_nvt": (0.42, 0.5)}
SMALLEST_STRIP = 0.5
ROLES = ("sink", "source", "pair", "mirror", "ncascode", "pcascode")


class SizingError(Exception):
    """A budget that is missing or garbled, or a size that the kit cannot draw."""


@dataclass(frozen=True)
class Sized:
    """The sized design and the rule behind each part."""
    design: regulator.Design
    rules: dict


def load_budget(path=BUDGET):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing budget")
    try:
        with open(path, "rb") as handle:
            budget = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}")
    needed = {"bias": ("unit_ua", "multiplier", "tail", "sink", "cascode_bias", "booster", "booster_pull_up",
                       "release_load", "highest_iq_ua", "booster_idle_na", "dip_bias", "dip_threshold"),
              "headroom": ("sink", "mirror"), "offset": ("vout_sigma", "widest_pair"),
              "pass": ("device", "length", "finger", "margin", "weight"),
              "limiter": ("device", "length", "finger", "drop", "widening"),
              "divider": ("ohms", "strings"),
              "compensation": ("limit_pf", "ccp_share", "margin_deg", "largest_units")}
    for section, keys in needed.items():
        if not isinstance(budget.get(section, {}), dict):
            raise SizingError(f"{path}: {section} = {budget[section]!r} is not a [{section}] table")
        for key in keys:
            if key not in budget.get(section, {}):
                raise SizingError(f"{path}: [{section}] has no {key}")
    if not isinstance(budget.get("role", {}), dict):
        raise SizingError(f"{path}: role = {budget['role']!r} is not a table of roles")
    for role in ROLES:
        if not isinstance(budget.get("role", {}).get(role, {}), dict):
            raise SizingError(f"{path}: role.{role} = {budget['role'][role]!r} is not a [role.{role}] table")
        for key in ("device", "length", "gm_id"):
            if key not in budget.get("role", {}).get(role, {}):
                raise SizingError(f"{path}: [role.{role}] has no {key}")
    for key in ("vref", "load_pf", "iload_ma", "loads", "fixed"):
        if key not in budget:
            raise SizingError(f"{path}: no {key}")
    try:
        found = passives.conditions(path)
    except passives.PassiveError as error:
        raise SizingError(str(error))
    problems = budget_problems(budget, found)
    if problems:
        raise SizingError("\n".join(f"{path}: {line}" for line in problems))
    return budget


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def budget_problems(budget, corners):
    """One line for every value of the budget that the sizing cannot use, naming its key and value."""
    problems = []

    def bad(key, value, why):
        problems.append(f"{key} = {value!r} {why}")

    def number(key, value, low=None, high=None, above=None, whole=False):
        """Check one value and return it when it is usable."""
        if whole and not (isinstance(value, int) and not isinstance(value, bool)):
            bad(key, value, "is not a whole number")
            return None
        if not _number(value):
            bad(key, value, "is not a number")
            return None
        if above is not None and not value > above:
            bad(key, value, f"must be above {above:g}")
        elif low is not None and value < low:
            bad(key, value, f"must be at least {low:g}")
        elif high is not None and value > high:
            bad(key, value, f"must be at most {high:g}")
        else:
            return value
        return None

    def device(key, value):
        if not isinstance(value, str) or value not in kits.SKY130.devices:
            bad(key, value, f"is no {KIT} device (there are {', '.join(kits.SKY130.devices)})")
            return None
        return value

    def table_length(key, name, value):
        """A length that the device's tables hold."""
        if name is None:
            return number(key, value, above=0)
        lengths = kits.device(KIT, name).lengths
        return number(key, value, low=lengths[0], high=lengths[-1])

    # Top-level values
    number("vref", budget["vref"], above=0, high=1.8)
    number("load_pf", budget["load_pf"], above=0)
    full = number("iload_ma", budget["iload_ma"], above=0)
    problems += _load_problems(budget["loads"], full)

    # Bias currents and counts
    bias = budget["bias"]
    number("bias.unit_ua", bias["unit_ua"], above=0)
    for key in ("multiplier", "tail", "sink", "cascode_bias", "booster", "booster_pull_up", "release_load",
                "highest_iq_ua", "booster_idle_na", "dip_bias", "dip_threshold"):
        number(f"bias.{key}", bias[key], above=0)
    if _number(bias["sink"]) and _number(bias["tail"]) and bias["sink"] <= bias["tail"] / 2:
        bad("bias.sink", bias["sink"], f"must be above half of bias.tail ({bias['tail']!r}), which it carries")

    # Roles
    for role in ROLES:
        spec = budget["role"][role]
        name = device(f"role.{role}.device", spec["device"])
        table_length(f"role.{role}.length", name, spec["length"])
        number(f"role.{role}.gm_id", spec["gm_id"], above=0, high=30)

    # Headroom and offset
    for key in ("sink", "mirror"):
        number(f"headroom.{key}", budget["headroom"][key], low=0, high=1)
    number("offset.vout_sigma", budget["offset"]["vout_sigma"], above=0, high=0.1)
    number("offset.widest_pair", budget["offset"]["widest_pair"], above=0)

    def finger(key, name, length, value):
        """A widest finger that the device's model cards hold at its length."""
        if number(key, value, above=0) is None or name is None or length is None:
            return
        try:
            least, greatest = kits.finger_range(name, length)
        except kits.KitError as error:
            bad(key, value, f"can't be held against the model cards ({error})")
            return
        if not least <= value <= greatest:
            bad(key, value, f"lies outside the {least:g} um to {greatest:g} um that the model cards of {name} "
                            f"hold at L = {length:g} um")

    # Pass device and limiter
    for section in ("pass", "limiter"):
        spec = budget[section]
        name = device(f"{section}.device", spec["device"])
        length = table_length(f"{section}.length", name, spec["length"])
        finger(f"{section}.finger", name, length, spec["finger"])
    spec = budget["pass"]
    number("pass.margin", spec["margin"], low=1)
    number("pass.weight", spec["weight"], above=0)
    spec = budget["limiter"]
    number("limiter.drop", spec["drop"], above=0, high=1)
    widening = spec["widening"]
    if not isinstance(widening, list) or not widening:
        bad("limiter.widening", widening, "is not a list of factors")
    else:
        for index, factor in enumerate(widening):
            number(f"limiter.widening[{index}]", factor, low=1)

    # Divider and compensation
    number("divider.ohms", budget["divider"]["ohms"], above=0)
    strings = len(regulator.UPPER)
    number("divider.strings", budget["divider"]["strings"], low=strings, high=strings, whole=True)
    spec = budget["compensation"]
    number("compensation.limit_pf", spec["limit_pf"], above=0)
    number("compensation.ccp_share", spec["ccp_share"], low=0, high=1)
    number("compensation.margin_deg", spec["margin_deg"], low=0, high=90)
    number("compensation.largest_units", spec["largest_units"], low=2, whole=True)

    # Fixed parts
    fixed = budget["fixed"]
    if not isinstance(fixed, dict):
        bad("fixed", fixed, "is not a table of parts")
        fixed = {}
    else:
        problems += [f"fixed has no {part}" for part in ("CR", "CF", "CD") if part not in fixed]
    for part, spec in fixed.items():
        key = f"fixed.{part}"
        if not isinstance(spec, dict):
            bad(key, spec, "is not a table of the part's size")
        elif part in regulator.CAPACITORS:
            if set(spec) != {"units"}:
                bad(key, spec, "must give units and nothing else")
            else:
                number(f"{key}.units", spec["units"], low=1, whole=True)
        elif part in regulator.TRANSISTORS:
            if set(spec) != {"device", "width", "length", "fingers"}:
                bad(key, spec, "must give device, width, length and fingers")
                continue
            name = device(f"{key}.device", spec["device"])
            narrowest, shortest = SMALLEST.get(name, (0.0, 0.0))
            fingers = number(f"{key}.fingers", spec["fingers"], low=1, whole=True)
            number(f"{key}.length", spec["length"], low=shortest, above=0)
            if number(f"{key}.width", spec["width"], above=0) and fingers:
                if spec["width"] / fingers < narrowest - 1e-9:
                    bad(f"{key}.width", spec["width"], f"leaves fingers narrower than {narrowest:g} um")
        else:
            bad(key, spec, "names no transistor or capacitor of the regulator")

    # Crossings
    locked = kits.corners()
    for name, corner in corners.items():
        if name in locked:
            continue
        key = f"crossing {name!r}"
        if corner["process"] not in kits.SKY130.corners:
            bad(f"{key} process", corner["process"], f"is no process corner ({', '.join(kits.SKY130.corners)})")
        number(f"{key} vdd", corner["vdd"], above=0, high=1.95)
        number(f"{key} temp", corner["temp"], low=-55, high=150)
        for passive in ("res", "cap"):
            if passive in corner and corner[passive] not in ("high", "low", "nom"):
                bad(f"{key} {passive}", corner[passive], "is none of high, low and nom")
    return problems


def _amperes(text):
    """A load current from its budget text (10u, 4m, 0), or None where it is none."""
    if not isinstance(text, str) or not text.strip():
        return None
    scale = {"u": 1e-6, "m": 1e-3}.get(text[-1], 1.0)
    try:
        value = float(text[:-1] if scale != 1.0 else text)
    except ValueError:
        return None
    return value * scale if math.isfinite(value) else None


def _load_problems(given, full_ma):
    if not isinstance(given, list) or not given:
        return [f"loads = {given!r} is not a list of load currents"]
    problems, found = [], []
    for index, text in enumerate(given):
        value = _amperes(text)
        if value is None:
            problems.append(f"loads[{index}] = {text!r} is not a current (write it as \"0\", \"10u\" or \"4m\")")
        elif value < 0:
            problems.append(f"loads[{index}] = {text!r} is negative")
        found.append(value)
    if problems:
        return problems
    if found[0] != 0 or any(second <= first for first, second in zip(found, found[1:])):
        problems.append(f"loads = {given!r} must rise from 0")
    if full_ma is not None and abs(found[-1] - full_ma * 1e-3) > 1e-12:
        problems.append(f"loads = {given!r} must end at iload_ma ({full_ma:g} mA)")
    return problems


def conditions(budget=BUDGET, table=None):
    """Every locked corner and the budget's crossings as Conditions, in the order of the lock and then the budget.

    The budget is a file or its loaded content. Given the passive table, a condition it holds no values at fails.
    """
    found = [regulator.Condition(name, corner["process"], float(corner["temp"]), float(corner["vdd"]))
             for name, corner in passives.conditions(budget).items()]
    if table is not None:
        missing = [condition.name for condition in found if condition.name not in table.values]
        if missing:
            raise SizingError(f"{table.path}: no passive values at {', '.join(missing)}, which the budget adds "
                              f"(make passives measures the committed budget's corners)")
    return found


def _table(device):
    return lookup.load(KIT, device)


def _nominal(device, length, vds, vsb=0.0, **given):
    try:
        return _table(device).at(*NOMINAL, length, vds, vsb, **given)
    except lookup.TableError as error:
        raise SizingError(f"{device} at L = {length:g} um: {error}")


def _width(current, device, length, gm_id, vds):
    """Width that runs a current at a gm/ID, with VDS the device's own VGS where vds is None."""
    found = _nominal(device, length, vds or 0.5, gm_id=gm_id)
    if vds is None:
        found = _nominal(device, length, found["vgs"], gm_id=gm_id)
    return current / found["id_w"], found


def _fingers(width, widest=7.0, multiple=1):
    """Finger count that keeps each finger at most widest, and the width rounded up to whole steps per finger."""
    count = max(1, math.ceil(width / widest - 1e-9))
    count = math.ceil(count / multiple) * multiple
    finger = math.ceil(width / count / STEP - 1e-9) * STEP
    return round(finger * count, 3), count


def _transistor(name, device, width, length, fingers=None, widest=7.0, multiple=1):
    if fingers is None:
        width, fingers = _fingers(width, widest, multiple)
    return Transistor(name, KIT, device, round(width, 3), round(length, 3), fingers)


def _copy(name, unit, units):
    """A mirror copy of a unit device at the same length and, where the units allow, the same finger width.

    A copy that is no whole count of the unit's fingers takes the nearest count, with its fingers on the grid.
    """
    fingers = max(1, round(unit.fingers * units))
    finger = round(unit.width * units / fingers / GRID) * GRID
    return Transistor(name, KIT, unit.device, round(finger * fingers, 3), unit.length, fingers)


def check_drawable(design):
    """Refuse a size below the kit's smallest or off its 5 nm grid."""
    problems = []

    def on_grid(value):
        return abs(value / GRID - round(value / GRID)) < 1e-6

    for name, device in design.transistors.items():
        if device.device not in SMALLEST:
            problems.append(f"{name}: no drawing rules for {device.device}")
            continue
        narrowest, shortest = SMALLEST[device.device]
        finger = device.width / device.fingers
        if finger < narrowest - 1e-9:
            problems.append(f"{name}: fingers of {finger:g} um are narrower than {narrowest:g} um")
        if device.length < shortest - 1e-9:
            problems.append(f"{name}: L = {device.length:g} um is shorter than {shortest:g} um")
        if not on_grid(finger) or not on_grid(device.length):
            problems.append(f"{name}: W/nf = {finger:g} um or L = {device.length:g} um is off the {GRID:g} um grid")
        try:
            least, greatest = kits.finger_range(device.device, device.length)
        except kits.KitError as error:
            problems.append(f"{name}: {error}")
            continue
        if not least - 1e-9 <= finger <= greatest + 1e-9:
            problems.append(f"{name}: fingers of {finger:g} um have no model card, which holds {least:g} um to "
                            f"{greatest:g} um at L = {device.length:g} um")
    for name, (model, width, length) in design.resistors.items():
        if length < SMALLEST_STRIP or not on_grid(length):
            problems.append(f"{name}: a {model} strip of {length:g} um is too short or off the grid")
    for name, units in design.capacitors.items():
        if not isinstance(units, int) or units < 1:
            problems.append(f"{name}: {units} MIM units is not a whole count of at least one")
    if problems:
        raise SizingError("the kit cannot draw " + "; ".join(problems))


def _strip(table, ohms):
    try:
        length = table.length("tt", ohms)
    except passives.PassiveError as error:
        raise SizingError(f"a strip of {ohms / 1e3:.0f} kOhm: {error}")
    return round(math.ceil(length / STEP - 1e-9) * STEP, 3)


def size(budget, table, log=print):
    """Size every part from the budget and the tables."""
    nominal = conditions(budget, table)[0]
    bias, roles = budget["bias"], budget["role"]
    unit = bias["unit_ua"] * 1e-6
    branch = unit * (bias["sink"] - bias["tail"] / 2)
    parts, rules = {}, {}

    # Units of the bias mirrors
    role = roles["sink"]
    width, found = _width(unit, role["device"], role["length"], role["gm_id"], None)
    parts["MB1"] = _transistor("MB1", role["device"], width, role["length"])
    rules["MB1"] = f"I0 = {bias['unit_ua']:g} uA at gm/ID = {role['gm_id']:g} /V, diode at VGS = {found['vgs']:.3f} V"
    log(f"size: sink unit MB1 {parts['MB1'].width:g} / {parts['MB1'].length:g} um")
    role = roles["source"]
    width, found = _width(unit, role["device"], role["length"], role["gm_id"], None)
    parts["MB3"] = _transistor("MB3", role["device"], width, role["length"])
    rules["MB3"] = f"I0 at gm/ID = {role['gm_id']:g} /V, diode at VSG = {found['vgs']:.3f} V"
    log(f"size: source unit MB3 {parts['MB3'].width:g} / {parts['MB3'].length:g} um")

    # Copies of the units
    for name, base, units, about in (
            ("M2A", "MB1", bias["sink"], "sink"), ("M2B", "MB1", bias["sink"], "sink"),
            ("MB2", "MB1", bias["multiplier"], "K of the beta multiplier"), ("MB7", "MB1", bias["cascode_bias"], "VBPC branch"),
            ("MT", "MB3", bias["tail"], "tail"), ("MB4", "MB3", 1, "VBN branch"), ("MB5", "MB3", bias["cascode_bias"], "VBNC branch"),
            ("MI", "MB3", bias["booster"], "booster bias"), ("MU", "MB3", bias["booster_pull_up"], "booster pull-up"),
            ("MIB", "MB3", bias["dip_bias"], "dip booster replica"),
            ("MUN", "MB1", bias["dip_threshold"], "dip booster threshold, above the MYP copy of the MQ branch")):
        parts[name] = _copy(name, parts[base], units)
        rules[name] = f"{units:g} x {base}, {about}"

    # Size the branch devices
    role = roles["mirror"]
    width, found = _width(branch, role["device"], role["length"], role["gm_id"], 0.3)
    # An even finger count, so that the mirror array reads ABBA over BAAB
    for name in ("M4A", "M4B"):
        parts[name] = _transistor(name, role["device"], width, role["length"], multiple=2)
        rules[name] = f"{branch * 1e6:g} uA at gm/ID = {role['gm_id']:g} /V, VSG = {found['vgs']:.3f} V"
    for kind, pair, half in (("ncascode", ("M3A", "M3B"), "MB6"), ("pcascode", ("M5A", "M5B"), "MB8")):
        role = roles[kind]
        width, found = _width(branch, role["device"], role["length"], role["gm_id"], 0.5)
        for name in pair:
            parts[name] = _transistor(name, role["device"], width, role["length"])
            rules[name] = f"{branch * 1e6:g} uA at gm/ID = {role['gm_id']:g} /V, VGS = {found['vgs']:.3f} V"
        ratio = unit * bias["cascode_bias"] / branch
        parts[half] = _copy(half, parts[pair[0]], ratio)
        rules[half] = f"{ratio:g} x {pair[0]}, the same current density at {bias['cascode_bias']:g} I0"
    parts.update({name: _transistor(name, spec["device"], spec["width"], spec["length"], spec["fingers"])
                  for name, spec in budget["fixed"].items() if "device" in spec})
    parts["MV"] = _copy("MV", parts["MX"], bias["release_load"])
    rules.update({name: "carried from the load-release, start-up and rating studies" for name in budget["fixed"]})
    rules.update({name: "carried from the load-sequence study" for name in regulator.DIP_BOOSTER if name in rules})
    rules["MV"] = f"{bias['release_load']:g} x MX, a load on VOUT that the release lifts with BX"
    rules["MVL"] = "carried from the pulse-train study, a discharge of VOUT while LK is high"

    # Bias resistors
    resistors = {}
    model = passives.RESISTOR
    strip = passives.strip_width(model)
    vbn = _nominal(parts["MB1"].device, parts["MB1"].length, 0.5, id_w=unit / parts["MB1"].width)["vgs"]
    drop = 0.05
    for _ in range(20):
        two = _nominal(parts["MB2"].device, parts["MB2"].length, 0.5, drop, id_w=unit / parts["MB2"].width)
        drop = vbn - two["vgs"]
    resistors["RB"] = (model, strip, _strip(table, drop / unit))
    rules["RB"] = f"{drop * 1e3:.1f} mV between VGS(MB1) and VGS(MB2) at I0, {drop / unit / 1e3:.0f} kOhm"
    sink = _nominal(parts["M2A"].device, parts["M2A"].length, 0.3, id_w=unit * bias["sink"] / parts["M2A"].width)
    fold = 2 / sink["gm_id"] + budget["headroom"]["sink"]
    cascode = unit * bias["cascode_bias"]
    resistors["RN"] = (model, strip, _strip(table, fold / cascode))
    rules["RN"] = f"folding nodes at 2/(gm/ID) of the sinks plus {budget['headroom']['sink']:g} V, {fold:.3f} V"
    mirror = _nominal(parts["M4A"].device, parts["M4A"].length, 0.3, id_w=branch / parts["M4A"].width)
    top = 2 / mirror["gm_id"] + budget["headroom"]["mirror"]
    resistors["RP"] = (model, strip, _strip(table, top / cascode))
    rules["RP"] = f"VSD of the mirror at 2/(gm/ID) plus {budget['headroom']['mirror']:g} V, {top:.3f} V"

    # Divider
    divider = budget["divider"]
    length = _strip(table, divider["ohms"] * divider["strings"])
    for name in regulator.UPPER + regulator.LOWER:
        resistors[name] = (model, strip, length)
        rules[name] = f"{divider['strings']} strings of {divider['ohms'] * divider['strings'] / 1e6:g} MOhm at tt"
    log(f"size: RB {resistors['RB'][2]:g} um, RN {resistors['RN'][2]:g} um, RP {resistors['RP'][2]:g} um, "
        f"divider strings {length:g} um")

    # Widen the pair to the offset budget
    capacitors = {"CCN": 5, "CCP": 10, "CR": budget["fixed"]["CR"]["units"], "CF": budget["fixed"]["CF"]["units"],
                  "CD": budget["fixed"]["CD"]["units"]}
    rules["CR"] = "carried from the load-release study"
    rules["CD"] = "carried from the load-sequence study"
    rules["CF"] = "feed-forward across R1, carried from the start-up and load-release study"
    role = roles["pair"]
    width, found = _width(unit * bias["tail"] / 2, role["device"], role["length"], role["gm_id"], 0.5)
    provisional = dict(parts, M00=_transistor("M00", budget["limiter"]["device"], 3000, budget["limiter"]["length"],
                                              widest=budget["limiter"]["finger"]),
                       MP=_transistor("MP", budget["pass"]["device"], 2400, budget["pass"]["length"],
                                      widest=budget["pass"]["finger"]))
    while True:
        # Fingers in pairs sharing a drain, an even count of pairs, so the row reads ABBA...ABBA
        for name in ("M1A", "M1B"):
            provisional[name] = _transistor(name, role["device"], width, role["length"], multiple=4)
        design = regulator.Design(provisional, resistors, capacitors)
        model = regulator.Model(design, table, nominal, budget["vref"], budget["load_pf"] * 1e-12)
        sigma = model.offset(model.operating_point(0.0))["vout"]
        if sigma <= budget["offset"]["vout_sigma"] or width >= budget["offset"]["widest_pair"]:
            break
        width *= 1.1
    parts["M1A"], parts["M1B"] = provisional["M1A"], provisional["M1B"]
    rules["M1A"] = rules["M1B"] = (f"weak inversion (gm/ID at least {role['gm_id']:g} /V), widened until VOUT sigma "
                                   f"is {sigma * 1e3:.2f} mV at tt")
    log(f"size: pair {parts['M1A'].width:g} / {parts['M1A'].length:g} um, VOUT sigma {sigma * 1e3:.2f} mV")

    # Limiter and pass device together, because a wider limiter leaves MP more VSG at the pass corner
    narrowest = _limiter(budget, table, provisional, resistors, capacitors)
    choices = []
    for scale in budget["limiter"]["widening"]:
        limiter = _transistor("M00", narrowest.device, narrowest.width * scale, narrowest.length,
                              widest=budget["limiter"]["finger"])
        device, widest = _pass(budget, table, dict(provisional, M00=limiter), resistors, capacitors)
        choices.append((limiter.width + budget["pass"]["weight"] * device.width, limiter, device, widest, scale))
        log(f"size: limiter {limiter.width:g} um needs a pass device of {device.width:g} um")
    _, parts["M00"], parts["MP"], (name, vreg, floor), scale = min(choices, key=lambda choice: choice[0])
    provisional["M00"] = parts["M00"]
    rules["M00"] = (f"{scale:g} x the narrowest that keeps {budget['limiter']['drop']:g} V at "
                    f"{budget['iload_ma']:g} mA at every corner and crossing, for the least width of M00 and "
                    f"{budget['pass']['weight']:g} x MP, in fingers of at most {budget['limiter']['finger']:g} um")
    rules["MP"] = (f"{budget['iload_ma']:g} mA x {budget['pass']['margin']:g} with VG at the floor of the output "
                   f"branch at every corner and crossing, widest at {name} (VREG = {vreg:.3f} V, floor "
                   f"{floor:.3f} V), in fingers of at most {budget['pass']['finger']:g} um")
    log(f"size: limiter M00 {parts['M00'].width:g} um, pass device MP {parts['MP'].width:g} um")

    # Size the compensation
    design = regulator.Design(parts, resistors, capacitors)
    capacitors, choice = _compensation(budget, table, design, log)
    rules["CCN"] = rules["CCP"] = choice
    sized = Sized(regulator.Design(parts, resistors, capacitors), rules)
    check_drawable(sized.design)
    return sized


def _limiter(budget, table, parts, resistors, capacitors):
    """Widest M00 that any corner or crossing needs for the drop budget at full load."""
    spec = budget["limiter"]
    needed = 0.0
    load = budget["iload_ma"] * 1e-3
    for condition in conditions(budget, table):
        model = regulator.Model(regulator.Design(parts, resistors, capacitors), table, condition, budget["vref"])
        total = model.operating_point(0.0)["iq"] + load
        vreg = condition.vin - spec["drop"]
        try:
            density = _table(spec["device"]).at(condition.process, condition.temp, spec["length"], spec["drop"],
                                                vreg, vgs=spec["drop"])["id_w"]
        except lookup.TableError as error:
            raise SizingError(f"limiter at {condition.name}: {error}")
        needed = max(needed, total / density)
    return _transistor("M00", spec["device"], needed, spec["length"], widest=spec["finger"])


def _pass(budget, table, parts, resistors, capacitors):
    """MP wide enough for the load times the margin with VG at the floor of the output branch, at the corner or
    crossing that needs the most (finding F2)."""
    spec = budget["pass"]
    load = budget["iload_ma"] * 1e-3
    needed, widest = 0.0, None
    for condition in conditions(budget, table):
        device = parts["MP"]
        for _ in range(2):
            model = regulator.Model(regulator.Design(dict(parts, MP=device), resistors, capacitors), table, condition,
                                    budget["vref"])
            op = model.operating_point(load)
            vreg, floor = op["nodes"]["VREG"], model.pass_capacity(op)["floor"]
            try:
                density = _table(spec["device"]).at(condition.process, condition.temp, spec["length"],
                                                    vreg - op["nodes"]["VOUT"], 0.0, vgs=vreg - floor)["id_w"]
            except lookup.TableError as error:
                raise SizingError(f"pass device at {condition.name}: {error}")
            width = spec["margin"] * (load + op["currents"]["divider"] + op["currents"]["release load"]) / density
            device = _transistor("MP", spec["device"], width, spec["length"], widest=spec["finger"])
        if width > needed:
            needed, widest = width, (condition.name, vreg, floor)
    return _transistor("MP", spec["device"], needed, spec["length"], widest=spec["finger"]), widest


def _compensation(budget, table, design, log):
    """CCN and CCP units in the budget's split, as many as finding F10 allows while the loaded margin holds."""
    spec = budget["compensation"]
    unit = table.capacitance("tt", 1)
    share = spec["ccp_share"]
    models = [regulator.Model(design, table, condition, budget["vref"], budget["load_pf"] * 1e-12)
              for condition in conditions(budget, table)]
    points = [(model, load, op) for model in models
              for load, op in zip(loads(budget), model.operating_points(loads(budget)))]
    begin = time.monotonic()
    best = None
    for total in range(2, spec["largest_units"] + 1):
        ccp = max(1, round(total * share))
        ccn = total - ccp
        trial = replace(design, capacitors=dict(design.capacitors, CCN=ccn, CCP=ccp))
        loaded, empty, slack = 180.0, 180.0, math.inf
        for model, load, op in points:
            model = regulator.Model(trial, table, model.condition, model.vref, model.cl)
            try:
                _, margin_deg = model.crossover(op)
            except EngineError:
                margin_deg = -180.0
            if load == 0:
                empty = min(empty, margin_deg)
            else:
                loaded = min(loaded, margin_deg)
            slack = min(slack, f10_slack(model, op, ccn + ccp))
        within = total * unit <= spec["limit_pf"] * 1e-12 * (1 + 1e-9) and slack >= 0
        holds = loaded >= 45 + spec["margin_deg"]
        score = (within, holds, empty, -total)
        if best is None or score > best[0]:
            best = (score, ccn, ccp, loaded, empty)
    (within, holds, _, _), ccn, ccp, loaded, empty = best
    choice = (f"{ccp / (ccn + ccp):.2f} of {ccn + ccp} units on PB, {(ccn + ccp) * unit * 1e12:.2f} pF at tt, "
              f"{'within' if within else 'outside'} F10, least margin {loaded:.1f} deg from 10 uA "
              f"({'holds' if holds else 'misses'} {45 + spec['margin_deg']:g} deg) and {empty:.1f} deg at 0 A")
    log(f"size: compensation CCN {ccn} and CCP {ccp} units in {time.monotonic() - begin:.0f} s, {choice}")
    return dict(design.capacitors, CCN=ccn, CCP=ccp), choice


def f10_slack(model, op, units):
    """gm1 at the condition over 2 pi x 1 kHz x Cc x 200 / beta with Cc at tt, less one (finding F10)."""
    capacitance = model.passives.capacitance("tt", units)
    bound = 2 * math.pi * 1e3 * capacitance * 200 / op["beta"]
    return op["points"]["M1A"].gm / bound - 1


def loads(budget):
    # The report reads Iq at the first load and the full-load figures at the last
    if _load_problems(budget["loads"], budget["iload_ma"]):
        raise SizingError(f"the budget's loads {budget['loads']} do not rise from 0 to {budget['iload_ma']:g} mA")
    return [_amperes(text) for text in budget["loads"]]


def schematic_sizes(design):
    """{instance: {property: text}} for the schematics."""
    sizes = {}
    for name, device in design.transistors.items():
        sizes[name] = {"W": f"{device.width:g}", "L": f"{device.length:g}", "nf": str(device.fingers)}
    for name, (_, _, length) in design.resistors.items():
        sizes[name] = {"L": f"{length:g}"}
    for name, units in design.capacitors.items():
        sizes[name] = {"MF": str(units)}
    return sizes


def differences(sizes, found):
    """Lines naming every size of the sizing that the schematics do not hold."""
    lines = []
    for name, values in sizes.items():
        if name not in found:
            lines.append(f"{name}: not in the schematics")
            continue
        for key, value in values.items():
            held = found[name].get(key)
            if held is None:
                lines.append(f"{name}: no {key} in the schematics, the sizing gives {value}")
            elif held != value:
                lines.append(f"{name}: {key}={held} in the schematics, the sizing gives {value}")
    return lines
