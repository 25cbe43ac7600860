"""Device ratings and saturation headroom of the SKY130 regulator."""

import re
import subprocess

import pytest

from godwit import ROOT, kits, regulator, soa
from godwit.soa import SoaError

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"


@pytest.fixture(scope="module")
def netlist_built():
    print("netlisting the regulator with xschem")
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST


def device(name, model="nfet_01v8", nodes=("d", "g", "s", "b")):
    return soa.BenchDevice(name, model, tuple(nodes))


# Ratings

@pytest.mark.parametrize("value, over", [(1.949, False), (1.951, True)])
def test_a_pair_just_past_the_rating_fails(value, over):
    nodes = {"time": [0.0, 1.0], "d": [0.0, value], "g": [0.0, 0.1], "s": [0.0, 0.0], "b": [0.0, 0.0]}
    rows = soa.worst_pairs([device("XM1")], nodes, {"nfet_01v8": 1.95}, "case")
    assert rows[0][1] == "ds" and rows[0][2] == pytest.approx(value)
    found, _ = soa.check_soa(rows)
    assert bool(found) is over


def test_every_pair_is_read():
    for first, second in soa.PAIRS:
        nodes = {"time": [0.0], "d": [0.0], "g": [0.0], "s": [0.0], "b": [0.0]}
        nodes[first] = [1.2]
        nodes[second] = [-0.8]
        row = soa.worst_pairs([device("XM1")], nodes, {"nfet_01v8": 1.95}, "case")[0]
        assert row[1] == f"{first}{second}" and row[2] == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(1.5, 1.7), (1.7, 1.5)])
def test_worst_device_is_found_in_either_order(order):
    nodes = {"time": [0.0], "d1": [order[0]], "d2": [order[1]], "x": [0.0]}
    devices = [device("XM1", nodes=("d1", "x", "x", "x")), device("XM2", nodes=("d2", "x", "x", "x"))]
    _, worst = soa.check_soa(soa.worst_pairs(devices, nodes, {"nfet_01v8": 1.95}, "case"))
    assert worst[0] == ("XM1" if order[0] > order[1] else "XM2") and worst[2] == pytest.approx(1.7)


def test_thick_devices_are_not_held_to_the_thin_rating():
    nodes = {"time": [0.0], "d": [3.0], "x": [0.0]}
    rows = soa.worst_pairs([device("XMP", "pfet_g5v0d10v5", ("d", "x", "x", "x"))], nodes, soa.RATINGS["sky130"], "case")
    assert rows == []
    with pytest.raises(SoaError, match="no rated device"):
        soa.check_soa(rows)


# Headroom

@pytest.mark.parametrize("margin, out", [(0.001, False), (-0.001, True)])
def test_a_device_just_out_of_saturation_fails(margin, out):
    rows = [("tt", "no load", "xamp/XM3B", 0.2 + margin, 0.2, margin)]
    found, _ = soa.check_headroom(rows)
    assert bool(found) is out


@pytest.mark.parametrize("order", [(0.05, 0.02), (0.02, 0.05)])
def test_least_headroom_is_found_in_either_order(order):
    rows = [("tt", "no load", "A", 0.3, 0.3 - order[0], order[0]), ("ss_hot", "4 mA", "B", 0.3, 0.3 - order[1], order[1])]
    _, least = soa.check_headroom(rows)
    assert least[2] == ("A" if order[0] < order[1] else "B")


# Unreadable runs

@pytest.mark.parametrize("text, says", [
    ("", "no header"),
    ("time v(a)\n0.0 1.0 2.0\n", "3 values under 2 names"),
    ("time v(a)\n0.0 1.x\n", "unreadable line"),
    ("time v(a)\n", "no values"),
    ("time v(a) v(a)\n0.0 1.0 2.0\n", "two columns named v\\(a\\) differ"),
])
def test_unreadable_node_voltages_fail(tmp_path, text, says):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(SoaError, match=says):
        soa.read_nodes(path)


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(SoaError, match="ngspice wrote no output"):
        soa.read_nodes(tmp_path / "nodes.txt")
    nodes = {"time": [0.0], "d": [1.0]}
    with pytest.raises(SoaError, match="no voltage of node g"):
        soa.worst_pairs([device("XM1")], nodes, {"nfet_01v8": 1.95}, "case")


# The regulator

def test_terminals_resolve_through_the_hierarchy(netlist_built):
    devices = {found.name: found for found in soa.transistors(netlist_built)}
    assert devices["xamp/XM1A"].nodes == ("xdut.xamp.fa", "xdut.vfb", "xdut.xamp.vcs", "xdut.xamp.vcs")
    assert devices["XMP"].nodes == ("vout", "xdut.vg", "xdut.vreg", "xdut.vreg")
    assert devices["xamp/XM2B"].nodes == ("xdut.fb", "xdut.vbn", "0", "0")


def test_one_device_against_a_hand_reading(netlist_built, tmp_path):
    """The worst pair of M1A from the check, against its node voltages printed by ngspice."""
    corner = kits.corners()["tt"]
    nodes, folder = soa.run_state(netlist_built, corner, "settled", tmp_path)
    text = soa.deck(netlist_built, corner, "settled").replace(
        "wrdata nodes.txt all", "print v(xdut.xamp.fa) v(xdut.vfb) v(xdut.xamp.vcs)")
    printed = kits.SKY130.run(tmp_path / "hand", text, "soa run finished", 300, SoaError)
    fa, vfb, vcs = (float(value) for value in re.findall(r"^v\([\w.]+\) = (\S+)", printed, re.M))
    print(f"M1A by hand: FA {fa:.4f} V, VFB {vfb:.4f} V, VCS {vcs:.4f} V")
    hand = max(abs(vfb - vcs), abs(vfb - fa), abs(fa - vcs))
    devices = [found for found in soa.transistors(netlist_built) if found.name == "xamp/XM1A"]
    row = soa.worst_pairs(devices, nodes, soa.RATINGS["sky130"], folder)[0]
    print(f"M1A by the check: |V{row[1]}| = {row[2]:.4f} V")
    assert row[2] == pytest.approx(hand, abs=1e-6)


@pytest.mark.parametrize("state", list(soa.STATES))
def test_thin_devices_within_their_rating(netlist_built, tmp_path, state):
    devices = soa.transistors(netlist_built)
    for corner in kits.corners().values():
        nodes, folder = soa.run_state(netlist_built, corner, state, tmp_path)
        over, worst = soa.check_soa(soa.worst_pairs(devices, nodes, soa.RATINGS["sky130"], folder))
        print(f"{corner['name']}, {state}: worst {worst[0]} |V{worst[1]}| = {worst[2]:.3f} V")
        assert not over


# The specification's corners ahead of the crossings that the lock added
CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def headroom_rows(netlist_built, tmp_path_factory):
    rows = soa.headroom(netlist_built, tmp_path_factory.mktemp("headroom"))
    assert len(rows) == len(kits.corners()) * len(soa.HEADROOM) * len(regulator.SIGNAL_PATH)
    return rows


def test_signal_path_stays_in_saturation(headroom_rows):
    out, least = soa.check_headroom([row for row in headroom_rows if row[0] in CORNERS])
    print(f"least headroom {least[2]} at {least[0]}, {least[1]}: {1e3 * least[5]:.0f} mV")
    assert not out


def test_signal_path_stays_in_saturation_at_the_crossings(headroom_rows):
    out, least = soa.check_headroom([row for row in headroom_rows if row[0] not in CORNERS])
    for row in out:
        print(f"out of saturation: {row[2]} at {row[0]}, {row[1]}: {1e3 * row[5]:.0f} mV")
    print(f"least headroom at the crossings {least[2]} at {least[0]}, {least[1]}: {1e3 * least[5]:.0f} mV")
    assert not out
