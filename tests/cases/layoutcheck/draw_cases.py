"""Writes the test layouts of the layout check as SKY130 GDS into a folder."""

import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "li text": (67, 5), "met1 text": (68, 5)}

# Element i of a row has its gate centre at x = PITCH * i and y = WIDTH / 2
PITCH = 2.0
LENGTH = 0.5
WIDTH = 2.0

NETS = {"p": {"A": ("FA", "VP"), "B": ("FB", "VN"), "source": "VCS"},
        "n": {"A": ("FA", "VBN"), "B": ("FB", "VBN"), "source": "VSS"}}

RAIL = 0.15
SOURCE_RAIL = -2.15
DRAIN_RAILS = (3.15, 4.15)
GATE_RAILS = (-3.15, -4.15)
RING = 0.5


def dbu(value):
    return round(value * 1000)


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("row")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(kdb.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layers[layer]).insert(kdb.Text(name, dbu(x), dbu(y)))

    def ring(self, inner, layers, gap=False, contacts=True):
        x0, y0, x1, y1 = inner
        sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                 (x0 - RING, y0, x0, y1)]
        middle = (y0 + y1) / 2
        if gap:
            sides += [(x1, y0, x1 + RING, middle - 0.5), (x1, middle + 0.5, x1 + RING, y1)]
        else:
            sides.append((x1, y0, x1 + RING, y1))
        for side in sides:
            for layer in [*layers, "li"]:
                self.box(layer, *side)

        # Place one licon every micron along the centre line, none in the gap
        for left, bottom, right, top in sides if contacts else ():
            if right - left > top - bottom:
                spots = [(left + 0.5 + step, (bottom + top) / 2) for step in range(int(right - left - 0.5))]
            else:
                spots = [((left + right) / 2, bottom + 0.5 + step) for step in range(int(top - bottom - 0.5))]
            for x, y in spots:
                self.cut("licon", x, y, 0.17)


def element(drawing, kind, x, polarity, change):
    """One single-finger device with its stubs to the rails. A dummy (D) has every terminal on the source rail,
    and U has its gate on the A rail."""
    x += change.get("dx", 0.0)
    centre = WIDTH / 2 + change.get("dy", 0.0)
    length = dbu(LENGTH + change.get("dl", 0.0))
    width = dbu(WIDTH + change.get("dw", 0.0))
    nets = NETS[polarity]
    implant = "psdm" if polarity == "p" else "nsdm"

    # Draw the gate exactly on the database grid
    gate_left = dbu(x) - length // 2
    gate_bottom = dbu(centre) - width // 2
    left, right = gate_left / 1000, (gate_left + length) / 1000
    bottom, top = gate_bottom / 1000, (gate_bottom + width) / 1000
    drawing.box("diff", left - 0.6, bottom, right + 0.6, top)
    drawing.box(implant, left - 0.725, bottom - 0.125, right + 0.725, top + 0.125)
    drawing.box("poly", left, bottom - 0.95, right, top + 0.15)
    drawing.box("poly", x - 0.25, bottom - 0.95, x + 0.25, bottom - 0.45)

    # Contact source and drain
    source, drain = left - 0.3, right + 0.3
    for spot in (source, drain):
        drawing.cut("licon", spot, centre, 0.17)
    drawing.box("li", source - 0.085, SOURCE_RAIL - RAIL, source + 0.085, centre + 0.1)
    drawing.cut("mcon", source, SOURCE_RAIL, 0.17)
    if kind in "AB":
        rail = DRAIN_RAILS[0 if kind == "A" else 1]
        drawing.box("li", drain - 0.085, centre - 0.1, drain + 0.085, rail + RAIL)
        drawing.cut("mcon", drain, rail, 0.17)
    else:
        drawing.box("li", drain - 0.085, SOURCE_RAIL - RAIL, drain + 0.085, centre + 0.1)
        drawing.cut("mcon", drain, SOURCE_RAIL, 0.17)

    # Contact the gate head below the diffusion
    head = bottom - 0.7
    drawing.cut("licon", x, head, 0.17)
    drawing.box("li", x - 0.17, head - 0.17, x + 0.17, head + 0.17)
    drawing.cut("mcon", x, head, 0.17)
    drawing.box("met1", x - 0.2, head - 0.2, x + 0.2, head + 0.2)
    if kind == "D":
        drawing.box("met1", x - 0.2, SOURCE_RAIL - RAIL, x + 0.2, head)
        return
    gates = list(dict.fromkeys([nets["A"][1], nets["B"][1]]))
    rail = GATE_RAILS[gates.index(nets["A" if kind == "U" else kind][1])]
    drawing.cut("via", x, head, 0.15)
    drawing.box("met2", x - 0.15, rail - RAIL, x + 0.15, head + 0.15)
    drawing.cut("via", x, rail, 0.15)


def draw(pattern, polarity="p", changes=None, substrate_rings=("closed",), well_ring=True, well_net=None,
         well_contacts="all", substrate_net="VSS", omit=(), short=None, lone_gate=False, loose_tap=None,
         stray_label=None):
    """A layout of one row spelled in A, B, D, U and X, where X is a dummy with a gate 0.1 um too long.
    changes maps an element index to its offsets dx, dy, dl and dw in um. substrate_rings lists the p-tap rings
    from the inside out, each closed or with a gap. short names a second label on the source rail. loose_tap
    labels a p-tap outside the rings, and stray_label an isolated piece of metal 1."""
    drawing = Drawing()
    changes = changes or {}
    nets = NETS[polarity]
    kinds = {"X": "D", "U": "U"}
    last = PITCH * (len(pattern) - 1)
    for index, letter in enumerate(pattern):
        change = dict(changes.get(index, {}))
        if letter == "X":
            change["dl"] = change.get("dl", 0.0) + 0.1
        element(drawing, kinds.get(letter, letter), PITCH * index, polarity, change)

    # Lay the rails and label them
    content = (-1.5, GATE_RAILS[1] - RAIL, last + 1.5, DRAIN_RAILS[1] + RAIL)
    drains = list(dict.fromkeys([nets["A"][0], nets["B"][0]]))
    gates = list(dict.fromkeys([nets["A"][1], nets["B"][1]]))
    rails = [(name, y) for name, y in zip(drains, DRAIN_RAILS)] + [(name, y) for name, y in zip(gates, GATE_RAILS)]
    for name, y in rails:
        drawing.box("met1", content[0], y - RAIL, content[2], y + RAIL)
    well_box = (content[0] - 1.0 - RING - 0.5, content[1] - 1.0 - RING - 0.5,
                content[2] + 1.0 + RING + 0.5, content[3] + 1.0 + RING + 0.5)
    if polarity == "p":
        ring_inner = (content[0] - 1.0, content[1] - 1.0, content[2] + 1.0, content[3] + 1.0)
        substrate_inner = (well_box[0] - 0.5, well_box[1] - 0.5, well_box[2] + 0.5, well_box[3] + 0.5)
    else:
        ring_inner = substrate_inner = (content[0] - 1.0, content[1] - 1.0, content[2] + 1.0, content[3] + 1.0)
    reach = ring_inner[0] - RING / 2
    drawing.box("met1", reach - 0.15, SOURCE_RAIL - RAIL, content[2], SOURCE_RAIL + RAIL)
    for name, y in rails + [(nets["source"], SOURCE_RAIL)]:
        if name not in omit:
            drawing.text("met1 text", name, content[0] + 0.5, y)
    if short:
        drawing.text("met1 text", short, content[2] - 0.5, SOURCE_RAIL)

    # Draw the n-well with its n-tap ring, tied to the source rail unless it takes a net of its own
    if polarity == "p":
        drawing.box("nwell", *well_box)
        if well_ring:
            drawing.ring(ring_inner, ["tap", "nsdm"], contacts=well_contacts == "all")
            if well_contacts == "one":
                drawing.cut("licon", reach, SOURCE_RAIL, 0.17)
            if well_net:
                drawing.text("li text", well_net, ring_inner[0] - RING / 2, 0.0)
            else:
                drawing.cut("mcon", reach, SOURCE_RAIL, 0.17)

    # Draw the substrate rings, of which the NMOS row reaches the inner one from its source rail
    for index, kind in enumerate(substrate_rings):
        grown = 1.5 * index
        drawing.ring((substrate_inner[0] - grown, substrate_inner[1] - grown, substrate_inner[2] + grown,
                      substrate_inner[3] + grown), ["tap", "psdm"], gap=kind == "gap")
        if substrate_net and substrate_net not in omit:
            drawing.text("li text", substrate_net, substrate_inner[0] - grown - RING / 2, 0.0)
    if polarity == "n":
        drawing.cut("mcon", reach, SOURCE_RAIL, 0.17)

    # Tap the substrate outside the rings and label only that tap
    if loose_tap:
        x, y = last + 8.0, 0.0
        drawing.box("tap", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        drawing.box("psdm", x - 0.625, y - 0.625, x + 0.625, y + 0.625)
        drawing.box("li", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        drawing.cut("licon", x, y, 0.17)
        drawing.text("li text", loose_tap, x, y)

    # Label an isolated piece of metal with the name of a net of the row
    if stray_label:
        x, y = last + 8.0, 6.0
        drawing.box("met1", x - 0.5, y - 0.2, x + 0.5, y + 0.2)
        drawing.text("met1 text", stray_label, x, y)

    # Leave a gate with diffusion on one side only, which the extraction must refuse
    if lone_gate:
        x, y = last + 12.0, 0.0
        drawing.box("diff", x - 1.0, y, x + 0.25, y + WIDTH)
        drawing.box("nsdm", x - 1.125, y - 0.125, x + 0.375, y + WIDTH + 0.125)
        drawing.box("poly", x, y - 0.5, x + 0.5, y + WIDTH + 0.5)
    return drawing.layout


CASES = {
    "good": dict(pattern="DABBAD"),
    "aabb": dict(pattern="DAABBD"),
    "no_left_dummy": dict(pattern="ABBAD"),
    "no_right_dummy": dict(pattern="DABBA"),
    "substrate_gap": dict(pattern="DABBAD", substrate_rings=("gap",)),
    "gap_inside_closed": dict(pattern="DABBAD", substrate_rings=("gap", "closed")),
    "closed_inside_gap": dict(pattern="DABBAD", substrate_rings=("closed", "gap")),
    "well_ring_one_contact": dict(pattern="DABBAD", well_contacts="one"),
    "well_ring_no_contact": dict(pattern="DABBAD", well_contacts="none"),
    "lone_gate": dict(pattern="DABBAD", lone_gate=True),
    "no_well_ring": dict(pattern="DABBAD", well_ring=False),
    "well_ring_on_vdd": dict(pattern="DABBAD", well_net="VDD"),
    "substrate_on_vdd": dict(pattern="DABBAD", substrate_net="VDD"),
    "no_fa_label": dict(pattern="DABBAD", omit=("FA",)),
    "vcs_shorted_to_vp": dict(pattern="DABBAD", short="VP"),
    "odd_swap": dict(pattern="DBAADBBAD"),
    "ten_units": dict(pattern="D" + "".join(2 * unit for unit in "ABBAABBAAB") + "D"),
    "asymmetric": dict(pattern="DAABBBABBAAABD"),
    "inner_dummy": dict(pattern="DABDBAD"),
    "inner_stranger": dict(pattern="DABXBAD"),
    "stranger_beyond_dummy": dict(pattern="DABBADX"),
    "stranger_before_dummy": dict(pattern="DABBAXD"),
    "untied_end": dict(pattern="DABBAU"),
    "substrate_ring_unwired": dict(pattern="DABBAD", substrate_net=None, loose_tap="VSS"),
    "fa_on_two_nets": dict(pattern="DABBAD", stray_label="FA"),
    "nmos": dict(pattern="DABBAD", polarity="n"),
    "nmos_gap": dict(pattern="DABBAD", polarity="n", substrate_rings=("gap",)),
}

# Shift both B fingers, so the B centroid moves by the full offset
for name, offset in (("x5", (0.005, 0.0)), ("x10", (0.01, 0.0)), ("y5", (0.0, 0.005)), ("y10", (0.0, 0.01)),
                     ("x5_y10", (0.005, 0.01)), ("x10_y5", (0.01, 0.005))):
    CASES[f"offset_{name}"] = dict(pattern="DABBAD", changes={2: {"dx": offset[0], "dy": offset[1]},
                                                             3: {"dx": offset[0], "dy": offset[1]}})

# Move one end dummy out, which leaves the centroid alone
for side, index, step in (("left", 0, -1), ("right", 5, 1)):
    for name, offset in (("5", 0.005), ("10", 0.01)):
        CASES[f"spacing_{side}_{name}"] = dict(pattern="DABBAD", changes={index: {"dx": step * offset}})

# Grow one end dummy in L or W
for side, index in (("left", 0), ("right", 5)):
    for size in ("l", "w"):
        for name, offset in (("5", 0.005), ("10", 0.01)):
            CASES[f"dummy_{side}_{size}{name}"] = dict(pattern="DABBAD", changes={index: {f"d{size}": offset}})


def main(argv):
    if len(argv) != 1:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in CASES.items():
        draw(**case).write(str(folder / f"{name}.gds"))

    # Write a layout without any cell
    kdb.Layout().write(str(folder / "no_cell.gds"))
    print(f"draw_cases: {len(CASES) + 1} test layouts written into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
