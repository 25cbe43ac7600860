"""Placement check of the matched groups."""

import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from godwit import netlist

GRID = 0.005
SLACK = 1e-9

# SKY130 drawing layers as (layer, datatype)
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly resistor": (66, 13),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20)}

# Conductors that carry net labels on datatype 5
LABELLED = ("li", "met1", "met2", "met3", "met4")

STACK = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
         ("via2", "met3"), ("met3", "via3 plain"), ("via3 plain", "met4"), ("capm", "via3 cap"),
         ("via3 cap", "met4"), ("met4", "via4"), ("via4", "met5"))


class LayoutCheckError(Exception):
    """A layout, netlist or groups file that cannot be read."""


@dataclass(frozen=True)
class Part:
    """A transistor of the schematic with the leaf names of its nets."""
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Net:
    key: int
    name: str


@dataclass(frozen=True)
class Gate:
    """One extracted gate finger: position and extent in um, and its nets."""
    polarity: str
    x: float
    y: float
    bottom: float
    top: float
    box: kdb.Box
    length: float
    width: float
    gate: Net
    diffusions: tuple
    bulk: Net

    def where(self):
        return f"x {self.x:.3f} um, y {self.y:.3f} um"


@dataclass
class Extraction:
    gates: list
    names: set
    repeated: set
    l2n: object
    rails: object
    taps: dict
    licon: object
    dbu: float


def polarity(model):
    if model.startswith("pfet"):
        return "p"
    if model.startswith("nfet"):
        return "n"
    return None


# Inputs

def load_groups(path):
    """The substrate rail and {group: (A, B)} of a groups file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such groups file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutCheckError(f"{path}: not a TOML file ({error})") from None
    if unknown := set(data) - {"substrate", "groups"}:
        raise LayoutCheckError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    substrate = data.get("substrate")
    if not isinstance(substrate, str) or not substrate.strip():
        raise LayoutCheckError(f"{path}: no substrate rail (substrate = \"VSS\")")
    table = data.get("groups")
    if not isinstance(table, dict) or not table:
        raise LayoutCheckError(f"{path}: no [groups.NAME] table")
    groups = {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"a", "b"} or not all(
                isinstance(entry[key], str) and entry[key].strip() for key in "ab"):
            raise LayoutCheckError(f"{path}: group {name} must give exactly a and b as device names")
        groups[name] = (entry["a"].strip(), entry["b"].strip())
    return substrate.strip().upper(), groups


def schematic_parts(path, top):
    """Every transistor under top as {instance path in lower case: Part}, nets by their leaf names."""
    try:
        cells = netlist.parse(path)
    except netlist.NetlistError as error:
        raise LayoutCheckError(str(error)) from None
    if top not in cells:
        raise LayoutCheckError(f"{path}: no subcircuit {top}")
    found = {}

    def walk(cell, prefix, binding):
        def net(local):
            return binding.get(local.upper(), local.upper())

        for device in cell.devices:
            if kind := polarity(device.model):
                if len(device.nodes) != 4:
                    raise LayoutCheckError(f"{path}: {prefix}{device.name} has {len(device.nodes)} nodes, not 4")
                drain, gate, source, bulk = (net(node) for node in device.nodes)
                name = f"{prefix}{device.name}"
                found[name.lower()] = Part(name, kind, drain, gate, source, bulk)
        for instance in cell.instances:
            child = cells[instance.model]
            walk(child, f"{prefix}{instance.name}/",
                 {port.upper(): net(node) for port, node in zip(child.ports, instance.nodes)})

    walk(cells[top], "", {})
    return found


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such layout")
    if path.stat().st_size == 0:
        raise LayoutCheckError(f"{path}: the layout file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: unreadable layout ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutCheckError(f"{path}: the layout needs exactly one top cell, it has {len(tops)} ({names})")
    return layout


# Extraction

def extract(layout):
    """Every MOS gate finger of the flattened top cell with its nets, and the tap layers of the rings."""
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(LAYERS[name][0], 5), f"{name} text") for name in LABELLED}

    # Derive devices, taps and the substrate
    layers = dict(drawn)
    poly = drawn["poly"] - drawn["poly resistor"]
    nwell = drawn["nwell"]
    derived = {"poly conductor": poly,
               "pgate": poly & drawn["diff"] & nwell,
               "ngate": (poly & drawn["diff"]) - nwell}
    derived["psd"] = (drawn["diff"] & nwell) - derived["pgate"]
    derived["nsd"] = (drawn["diff"] - nwell) - derived["ngate"]
    derived["ptap"] = (drawn["tap"] & drawn["psdm"]) - nwell
    derived["ntap"] = drawn["tap"] & drawn["nsdm"] & nwell
    derived["via3 cap"] = drawn["via3"] & drawn["capm"]
    derived["via3 plain"] = drawn["via3"] - drawn["capm"]
    derived["substrate"] = kdb.Region(top.bbox().enlarged(1000)) - nwell
    for name, region in derived.items():
        l2n.register(region, name)
        layers[name] = region

    # Extract PMOS and NMOS fingers, one device each
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": layers["psd"], "G": layers["pgate"], "P": poly, "W": nwell})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": layers["nsd"], "G": layers["ngate"], "P": poly, "W": layers["substrate"]})

    # Connect the stack, with via3 over capm joining only the MIM top plate to met4
    conductors = ("nwell", "psd", "nsd", "poly conductor", "ptap", "ntap", "substrate", "licon", "li", "mcon",
                  "met1", "via", "met2", "via2", "met3", "via3 plain", "via3 cap", "met4", "via4", "met5", "capm")
    for name in conductors:
        l2n.connect(layers[name])
    for lower in ("psd", "nsd", "poly conductor", "ptap", "ntap"):
        l2n.connect(layers[lower], layers["licon"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["ntap"], nwell)
    l2n.connect(layers["ptap"], layers["substrate"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutCheckError(f"the extracted netlist has no circuit {top.name}")

    # Find each device's gate shape by its centre, where the extractor places the device
    dbu = layout.dbu
    boxes = {}
    for kind in ("pgate", "ngate"):
        for polygon in layers[kind].merged().each():
            box = polygon.bbox()
            boxes[(box.center().x, box.center().y)] = box

    def net(device, terminal):
        found = device.net_for_terminal(terminal)
        if found is None:
            return Net(-device.id(), "")
        return Net(found.cluster_id, found.name.upper())

    gates = []
    for device in circuit.each_device():
        kind = {"PMOS": "p", "NMOS": "n"}[device.device_class().name]
        terminals = {item.name: item.id() for item in device.device_class().terminal_definitions()}
        centre = device.trans.disp
        key = (round(centre.x / dbu), round(centre.y / dbu))
        if key not in boxes:
            raise LayoutCheckError(f"the gate of {kind}MOS {device.expanded_name()} at {centre} has no gate shape")
        box = boxes[key]
        gates.append(Gate(kind, key[0] * dbu, key[1] * dbu, box.bottom * dbu, box.top * dbu, box,
                          device.parameter("L"), device.parameter("W"), net(device, terminals["G"]),
                          (net(device, terminals["S"]), net(device, terminals["D"])), net(device, terminals["B"])))
    names, repeated = set(), set()
    for found in circuit.each_net():
        if found.name:
            name = found.name.upper()
            (repeated if name in names else names).add(name)

    # Take the taps and contacts as plain merged regions for the ring geometry
    plain = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in
             ("tap", "psdm", "nsdm", "nwell", "licon")}
    taps = {"p": ((plain["tap"] & plain["psdm"]) - plain["nwell"]).merged(),
            "n": (plain["tap"] & plain["nsdm"] & plain["nwell"]).merged()}
    return Extraction(gates, names, repeated, l2n, metal_nets(layout, top), taps, plain["licon"], dbu)


def metal_nets(layout, top):
    """Connectivity from the taps up through the metal stack, with neither substrate nor well joining taps."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in
             ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5",
              "capm")}
    texts = {name: l2n.make_text_layer(layout.layer(LAYERS[name][0], 5), f"{name} text") for name in LABELLED}
    layers = dict(drawn)
    layers["via3 cap"] = drawn["via3"] & drawn["capm"]
    layers["via3 plain"] = drawn["via3"] - drawn["capm"]
    for name in ("via3 cap", "via3 plain"):
        l2n.register(layers[name], name)
    for name in layers:
        if name != "via3":
            l2n.connect(layers[name])
    l2n.connect(layers["tap"], layers["licon"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return {"l2n": l2n, "tap": layers["tap"]}


# Checks

class Report:
    def __init__(self, log):
        self.log = log
        self.misses = 0

    def line(self, text, passed):
        if not passed:
            self.misses += 1
        self.log(f"layoutcheck: {text}: {'pass' if passed else 'miss'}")


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def label_misses(extraction, names):
    """A line for every needed net that no label names alone."""
    lines = []
    for name in names:
        if name in extraction.repeated:
            lines.append(f"{name} labels more than one net")
            continue
        if name in extraction.names:
            continue
        joined = sorted(label for label in extraction.names if name in label.split(","))
        if joined:
            lines.append(f"{name} shares its net with other labels as {joined[0]}")
        else:
            lines.append(f"{name} has no label")
    return lines


def fingers(extraction, part):
    wanted = sorted([part.drain, part.source])
    return [gate for gate in extraction.gates if gate.polarity == part.polarity and gate.gate.name == part.gate
            and sorted(net.name for net in gate.diffusions) == wanted]


def centroid(a_fingers, b_fingers):
    """Offset of the B centroid from the A centroid in um."""
    ax = sum(gate.x for gate in a_fingers) / len(a_fingers)
    ay = sum(gate.y for gate in a_fingers) / len(a_fingers)
    bx = sum(gate.x for gate in b_fingers) / len(b_fingers)
    by = sum(gate.y for gate in b_fingers) / len(b_fingers)
    return bx - ax, by - ay


def cluster_rows(members):
    """The group's fingers in rows, each row a list of (letter, Gate), bottom row first."""
    rows = []
    for letter, gate in sorted(members, key=lambda item: item[1].y):
        if rows and gate.y <= max(item[1].top for item in rows[-1]):
            rows[-1].append((letter, gate))
        else:
            rows.append([(letter, gate)])
    return rows


def spell_row(row, extraction):
    """The row's elements left to right with their letters, and whether a device lies beyond each end."""
    polarity = row[0][1].polarity
    bottom = min(gate.bottom for _, gate in row)
    top = max(gate.top for _, gate in row)
    left = min(gate.x for _, gate in row)
    right = max(gate.x for _, gate in row)
    letters = {id(gate): letter for letter, gate in row}
    band = sorted((gate for gate in extraction.gates if gate.polarity == polarity and bottom <= gate.y <= top),
                  key=lambda gate: gate.x)
    inside = [gate for gate in band if left <= gate.x <= right]
    before = [gate for gate in band if gate.x < left]
    after = [gate for gate in band if gate.x > right]
    elements = before[-1:] + inside + after[:1]
    return [(letters.get(id(gate)), gate) for gate in elements], bool(before), bool(after)


def dummy_faults(gate, reference):
    """Why a device is not a dummy of the group's fingers, or an empty list."""
    faults = []
    for size, value, values in (("L", gate.length, [item.length for item in reference]),
                                ("W", gate.width, [item.width for item in reference])):
        low, high = min(values), max(values)
        if max(abs(value - low), abs(value - high)) > GRID + SLACK:
            span = f"{um(low)} um" if high - low <= SLACK else f"{um(low)} to {um(high)} um"
            faults.append(f"{size} {um(value)} um against {span}")
    if gate.gate.key not in {gate.diffusions[0].key, gate.diffusions[1].key, gate.bulk.key}:
        faults.append(f"gate on {gate.gate.name or 'an unlabelled net'} is not tied off")
    return faults


def symmetric(word, xs):
    """A row reads the same mirrored, or mirrored with A and B exchanged while its own A and B centres coincide."""
    mirror = word[::-1]
    if word == mirror:
        return True
    if word != mirror.translate(str.maketrans("AB", "BA")):
        return False
    centres = [sum(x for letter, x in zip(word, xs) if letter == kind) / word.count(kind) for kind in "AB"]
    return abs(centres[0] - centres[1]) <= GRID + SLACK


def ring(extraction, kind, gates, expected):
    """The best enclosing tap polygon of one kind as (passed, text)."""
    what = "substrate ring (p-tap)" if kind == "p" else "well ring (n-tap)"
    dbu = extraction.dbu
    targets = kdb.Region()
    for gate in gates:
        targets.insert(gate.box)
    candidates = []
    for polygon in extraction.taps[kind].each():
        hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
        shape = kdb.Region(polygon)
        if (targets - hull).is_empty() and shape.interacting(targets).is_empty():
            candidates.append((hull.area(), shape))
    if not candidates:
        return False, f"{what}: no closed ring encloses the group's {len(gates)} gates"

    # Read the contacts and net of every enclosing ring, innermost first
    results = []
    for _, shape in sorted(candidates, key=lambda item: item[0]):
        contacts = extraction.licon.overlapping(shape)
        name = ""
        if not contacts.is_empty():
            spot = next(iter((contacts & shape).each())).bbox().center()
            found = extraction.rails["l2n"].probe_net(extraction.rails["tap"], kdb.DPoint(spot.x * dbu, spot.y * dbu))
            name = found.name.upper() if found is not None and found.name else ""
        count = contacts.count()
        passed = count >= 1 and name == expected
        text = f"{what} on {name or 'an unlabelled net'}, {count} contact{'' if count == 1 else 's'}"
        results.append((passed, text if name == expected else f"{text}, expected {expected}"))
    return next((result for result in results if result[0]), results[0])


def check_group(report, extraction, name, a, b, substrate):
    # Require a label on every net that the group needs
    needed = list(dict.fromkeys([a.gate, a.drain, a.source, b.gate, b.drain, b.source, substrate]
                                + ([a.bulk] if a.polarity == "p" else [])))
    missing = label_misses(extraction, needed)
    report.line(f"{name} nets {', '.join(missing) if missing else f'{len(needed)} labelled'}", not missing)

    # Compare the centroids of the A and B fingers
    a_fingers, b_fingers = fingers(extraction, a), fingers(extraction, b)
    counts = f"(A {len(a_fingers)}, B {len(b_fingers)} fingers)"
    if not a_fingers or not b_fingers:
        report.line(f"{name} centroid undecided {counts}", False)
        for check in ("rows", "dummies", "substrate ring") + (("well ring",) if a.polarity == "p" else ()):
            report.line(f"{name} {check} undecided without fingers", False)
        return
    dx, dy = centroid(a_fingers, b_fingers)
    report.line(f"{name} centroid dx {um(dx)} um dy {um(dy)} um {counts}",
                abs(dx) <= GRID + SLACK and abs(dy) <= GRID + SLACK)

    # Spell every row from end to end
    members = [("A", gate) for gate in a_fingers] + [("B", gate) for gate in b_fingers]
    reference = [gate for _, gate in members]
    rows = cluster_rows(members)
    faults, ends, enclosed = [], 0, list(reference)
    for number, row in enumerate(rows, 1):
        elements, before, after = spell_row(row, extraction)
        word = "".join(letter or ("X" if dummy_faults(gate, reference) else "D") for letter, gate in elements)
        xs = [gate.x for _, gate in elements]
        sums = [xs[i] + xs[-1 - i] for i in range((len(xs) + 1) // 2)]
        spread = max(sums) - min(sums)
        shape = symmetric(word, xs)
        report.line(f"{name} row {number} at y {um(row[0][1].y)} um {word}, mirror sums spread {um(spread)} um"
                    f"{'' if shape else ', not symmetric'}", shape and spread <= GRID + SLACK)
        enclosed += [gate for letter, gate in elements if letter is None]

        # Hold both ends and every stranger inside the row to the dummy rules
        for side, present in (("left", before), ("right", after)):
            if not present:
                faults.append(f"row {number} has no device beyond its {side} end")
        last = len(elements) - 1
        for index, (letter, gate) in enumerate(elements):
            end = "left end" if index == 0 and before else "right end" if index == last and after else None
            if letter is None:
                ends += end is not None
                faults += [f"row {number} {end or 'inside'} at {gate.where()}: {fault}"
                           for fault in dummy_faults(gate, reference)]
            elif end:
                faults.append(f"row {number} ends in a finger of {letter}")
    length, width = reference[0].length, reference[0].width
    summary = (f"{ends} of {2 * len(rows)} row ends (L {um(length)} um, W {um(width)} um, gates tied off)"
               if not faults else "; ".join(faults[:4]) + (f"; {len(faults) - 4} more" if len(faults) > 4 else ""))
    report.line(f"{name} dummies {summary}", not faults)

    # Look for the guard rings around every finger and dummy
    passed, text = ring(extraction, "p", enclosed, substrate)
    report.line(f"{name} {text}", passed)
    if a.polarity == "p":
        passed, text = ring(extraction, "n", enclosed, a.bulk)
        report.line(f"{name} {text}", passed)


def check(layout_path, netlist_path, groups_path, top="ldo", log=print):
    """Check every group and return the miss count. Raise LayoutCheckError on an input that cannot be read."""
    substrate, groups = load_groups(groups_path)
    parts = schematic_parts(netlist_path, top)
    pairs = {}
    for name, (first, second) in groups.items():
        found = []
        for device in (first, second):
            if device.lower() not in parts:
                raise LayoutCheckError(f"{groups_path}: group {name} names {device}, which is no transistor "
                                       f"of {top} in {netlist_path}")
            found.append(parts[device.lower()])
        a, b = found
        if a.polarity != b.polarity:
            raise LayoutCheckError(f"{groups_path}: group {name} pairs an NMOS with a PMOS")
        if (a.gate, sorted([a.drain, a.source])) == (b.gate, sorted([b.drain, b.source])):
            raise LayoutCheckError(f"{groups_path}: {a.name} and {b.name} of group {name} share every net, "
                                   f"so their fingers cannot be told apart")
        pairs[name] = (a, b)
    log(f"layoutcheck: {len(pairs)} groups from {groups_path}, devices from {netlist_path}")

    log(f"layoutcheck: reading {layout_path}")
    begin = time.monotonic()
    layout = read_layout(layout_path)
    extraction = extract(layout)
    log(f"layoutcheck: {len(extraction.gates)} gate fingers and {len(extraction.names)} labelled nets extracted "
        f"in {time.monotonic() - begin:.1f} s")

    # Count a gate shape that the extractor ignored as a miss, because it may be a finger or dummy
    report = Report(log)
    problems = [entry for entry in extraction.l2n.each_log_entry()
                if entry.severity in (kdb.Severity.Warning, kdb.Severity.Error)]
    for entry in problems[:3]:
        log(f"layoutcheck: {entry.message} at {entry.geometry}")
    report.line(f"extraction {len(problems)} warnings and errors", not problems)
    for name, (a, b) in pairs.items():
        log(f"layoutcheck: group {name}: A {a.name}, B {b.name}")
        check_group(report, extraction, name, a, b, substrate)
    return report.misses


def run(arguments):
    begin = time.monotonic()
    try:
        misses = check(arguments.layout, arguments.netlist, arguments.groups, arguments.top)
    except LayoutCheckError as error:
        print(f"layoutcheck: {error}", file=sys.stderr)
        return 2
    print(f"layoutcheck: checked in {time.monotonic() - begin:.1f} s")
    print(f"layoutcheck: FAIL ({misses} {'miss' if misses == 1 else 'misses'})" if misses else "layoutcheck: PASS")
    return 1 if misses else 0
