"""Device ratings and saturation headroom of the SKY130 regulator."""

import re
import subprocess

import pytest

from godwit import ROOT, kits, regulator, soa
from godwit.soa import SoaError

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"
CASES = ROOT / "tests" / "cases"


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


# Junctions

@pytest.mark.parametrize("value, over", [(0.29, False), (0.31, True)])
def test_a_junction_just_past_the_limit_fails(value, over):
    nodes = {"time": [0.0, 1e-6], "dn": [0.0, -value], "dp": [1.8, 1.8 + value], "vreg": [1.8, 1.8]}
    devices = [device("XMN", "nfet_01v8", ("dn", "0", "0", "0")),
               device("XMP", "pfet_01v8", ("dp", "vreg", "vreg", "vreg"))]
    rows = soa.worst_junctions(devices, nodes, "case")
    print(f"forced {value} V: {rows}")
    assert [row[:2] for row in rows] == [("XMN", "drain-bulk"), ("XMP", "drain-bulk")]
    assert all(row[2] == pytest.approx(value) and row[4] == 1 for row in rows)
    found, _ = soa.check_junctions(rows)
    assert len(found) == (2 if over else 0)


@pytest.mark.parametrize("model, junction, drain, source, bulk, forward", [
    ("nfet_01v8", "source-bulk", 1.4, 0.6, 1.4, 0.8),
    ("nfet_01v8", "drain-bulk", 0.6, 1.4, 1.4, 0.8),
    ("nfet_01v8", "source-substrate", 1.0, -0.4, -1.0, 0.4),
    ("nfet_01v8", "drain-substrate", -0.4, 1.0, -1.0, 0.4),
    ("pfet_01v8_lvt", "source-bulk", 0.6, 1.4, 0.6, 0.8),
    ("pfet_01v8_lvt", "drain-bulk", 1.4, 0.6, 0.6, 0.8),
    ("pfet_01v8_lvt", "well-substrate", -1.0, -1.0, -0.4, 0.4),
])
def test_every_junction_is_read(model, junction, drain, source, bulk, forward):
    nodes = {"time": [0.0], "d": [drain], "g": [0.0], "s": [source], "b": [bulk]}
    row = soa.worst_junctions([device("XM1", model)], nodes, "case")[0]
    print(f"{model} {junction}: {row[1]} {row[2]:+.3f} V")
    assert row[1] == junction and row[2] == pytest.approx(forward)


def test_a_reverse_bias_is_no_forward_bias():
    nodes = {"time": [0.0], "d": [0.2], "vreg": [1.9]}
    row = soa.worst_junctions([device("XMP", "pfet_01v8", ("d", "vreg", "vreg", "vreg"))], nodes, "case")[0]
    assert row[1] == "drain-bulk" and row[2] == pytest.approx(-1.7)
    assert soa.check_junctions([row])[0] == []


@pytest.mark.parametrize("order", [(0.35, 0.5), (0.5, 0.35)])
def test_worst_junction_is_found_in_either_order(order):
    nodes = {"time": [0.0, 1e-6], "a": [-order[0], 0.0], "b": [0.0, -order[1]]}
    devices = [device("XMA", nodes=("a", "a", "0", "0")), device("XMB", nodes=("b", "b", "0", "0"))]
    rows = soa.worst_junctions(devices, nodes, "case")
    over, worst = soa.check_junctions(rows)
    assert len(over) == 2
    assert worst[0] == ("XMA" if order[0] > order[1] else "XMB") and worst[2] == pytest.approx(0.5)

    # The worst time point of one device, early or late
    nodes = {"time": [0.0, 1e-6], "d": [-order[0], -order[1]]}
    row = soa.worst_junctions([device("XMX", nodes=("d", "d", "0", "0"))], nodes, "case")[0]
    assert row[2] == pytest.approx(0.5) and row[4] == (0 if order[0] > order[1] else 1)


def test_a_failing_junction_is_reported_with_its_state_and_time():
    results = [("tt", "load step from rest", "xboost/XMI", "ds", 1.9, 1.95, 80.06e-6)]
    diodes = [("tt", "load step from rest", "xboost/XMX", "drain-bulk", 0.31, 0.3, 80.101e-6),
              ("ss_hot", "settled", "xboost/XMI", "drain-bulk", 0.29, 0.3, None)]
    lines = []
    assert soa.report(results, diodes, lines.append)
    print("\n".join(lines))
    assert "soa: xboost/XMX drain-bulk forward by 0.310 V over 0.3 V at tt, load step from rest, 80.101 us" in lines
    assert not any("ss_hot" in line for line in lines)
    lines = []
    assert not soa.report(results, diodes[1:], lines.append)
    assert lines[-1] == ("soa: worst junction xboost/XMI drain-bulk forward by 0.290 V against 0.3 V at ss_hot, "
                         "settled, operating point")


def test_a_recorded_dip_of_the_boost_node_fails():
    """Node voltages of the boost cell around the return edge of the load release and return at tt, cut from a
    godwit soa run of the committed sizes."""
    nodes = soa.read_nodes(CASES / "soa_boost_return_tt.txt")
    devices = [device("xboost/XMI", "pfet_01v8_lvt", ("xdut.bx", "xdut.vbp", "xdut.vreg", "xdut.vreg")),
               device("xboost/XMX", "nfet_01v8", ("xdut.bx", "xdut.bx", "0", "0")),
               device("xboost/XMY", "nfet_01v8", ("xdut.xboost.bz", "xdut.bx", "0", "0")),
               device("xboost/XMV", "nfet_01v8", ("vout", "xdut.bx", "0", "0"))]
    rows = soa.worst_junctions(devices, nodes, "case")
    over, worst = soa.check_junctions(rows)
    lowest = min(nodes["xdut.bx"])
    print(f"BX falls to {lowest:.4f} V, the check reads {worst[0]} {worst[1]} {worst[2]:+.4f} V "
          f"at {nodes['time'][worst[4]] * 1e6:.3f} us")
    assert [row[0] for row in over] == ["xboost/XMX"]
    assert worst[1] == "drain-bulk" and worst[2] == pytest.approx(-lowest)
    assert nodes["time"][worst[4]] == pytest.approx(21.162e-6, abs=1e-9)


def test_a_junction_against_a_hand_calculation(tmp_path):
    """Dividers of two 1 kOhm resistors pull the drains of diode-connected devices to half their sources, so at
    1 us the NMOS drain sits at -0.45 V over a grounded body and the PMOS drain at 1.35 V over a well at 1.0 V."""
    cell = CASES / "junction_cell.spice"
    devices = soa.transistors(cell, top="cell", bench=("dn", "dp", "w", "0"))
    text = "\n".join(["* junction hand check", *kits.SKY130.corner_library(kits.corners()["tt"]),
                      f".include {cell}", "Xdut dn dp w 0 cell", "Vw w 0 1.0",
                      "Vn topn 0 pwl(0 0 1u -0.9)", "Rn1 topn dn 1k", "Rn2 dn 0 1k",
                      "Vp topp 0 pwl(0 2.0 1u 2.7)", "Rp1 topp dp 1k", "Rp2 dp 0 1k",
                      ".control", "set wr_singlescale", "set wr_vecnames", "tran 10n 1u",
                      "wrdata nodes.txt all", "echo soa run finished", ".endc", ".end", ""])
    print("running the junction cell at tt")
    kits.SKY130.run(tmp_path, text, "soa run finished", 300, SoaError)
    nodes = soa.read_nodes(tmp_path / "nodes.txt")
    rows = {row[0]: row for row in soa.worst_junctions(devices, nodes, tmp_path)}
    for name, hand in (("XMN", 0.9 / 2), ("XMP", 2.7 / 2 - 1.0)):
        row = rows[name]
        print(f"{name}: {row[1]} {row[2]:.4f} V at {nodes['time'][row[4]] * 1e6:.3f} us, by hand {hand:.4f} V")
        assert row[1] == "drain-bulk" and row[2] == pytest.approx(hand, abs=2e-3)
        assert nodes["time"][row[4]] == pytest.approx(1e-6)
    assert len(soa.check_junctions(list(rows.values()))[0]) == 2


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
    ("time v(a)\n0.0 1.0\n1e-9 nan\n", "v\\(a\\) is nan in row 2"),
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
    with pytest.raises(SoaError, match="no voltage of node b"):
        soa.worst_junctions([device("XM1")], {"time": [0.0], "d": [1.0], "s": [0.0]}, "case")


def test_a_junction_that_cannot_be_decided_fails():
    nodes = {"time": [0.0], "d": [1.0], "g": [0.0], "s": [0.0], "b": [0.0]}
    with pytest.raises(SoaError, match="neither an NMOS nor a PMOS"):
        soa.worst_junctions([device("XR1", "res_xhigh_po_0p35")], nodes, "case")
    with pytest.raises(SoaError, match="no transistor to check"):
        soa.check_junctions([])
    with pytest.raises(SoaError, match="no time in the load step from rest run"):
        soa.moment({"v(vout)": [1.0, 0.9]}, "load step from rest", 1, "case")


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
def test_ratings_and_junctions_hold(netlist_built, tmp_path, state):
    devices = soa.transistors(netlist_built)
    for corner in kits.corners().values():
        nodes, folder = soa.run_state(netlist_built, corner, state, tmp_path)
        over, worst = soa.check_soa(soa.worst_pairs(devices, nodes, soa.RATINGS["sky130"], folder))
        forward, highest = soa.check_junctions(soa.worst_junctions(devices, nodes, folder))
        print(f"{corner['name']}, {state}: worst {worst[0]} |V{worst[1]}| = {worst[2]:.3f} V, "
              f"junction {highest[0]} {highest[1]} {highest[2]:+.3f} V")
        assert not over and not forward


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
