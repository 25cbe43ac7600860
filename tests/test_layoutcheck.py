"""Layout check of the matched groups on drawn test layouts."""

import re
import shutil
import subprocess
import sys

import pytest

from benchrun import ROOT, draw_layout
from godwit import cli, layoutcheck

CASES = ROOT / "tests" / "cases" / "layoutcheck"
NETLIST = CASES / "pair.spice"
GROUPS = CASES / "groups.toml"
SINKS = CASES / "sinks.toml"
LINE = re.compile(r"^layoutcheck: (?:(?:pair|sinks) )?(nets|extraction|centroid|row \d+|rows|dummies|substrate ring|"
                  r"well ring)\b(.*): (pass|miss)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    print(f"drawing the test layouts into {folder}")
    subprocess.run([sys.executable, str(CASES / "draw_cases.py"), str(folder)], check=True, capture_output=True)
    return folder


def check(capsys, layout, groups=GROUPS, netlist=NETLIST):
    """Exit code, output and {check: (text, passed)} of one run in this process."""
    print(f"checking {layout.name} with {groups.name}")
    code = cli.main(["layoutcheck", str(layout), "--netlist", str(netlist), "--groups", str(groups)])
    output = capsys.readouterr().out
    results = {}
    for line in output.splitlines():
        if match := LINE.match(line):
            results[match[1]] = (match[2], match[3] == "pass")
    return code, output, results


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "godwit.cli", "layoutcheck", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# Whole rows

def test_good_row_passes(layouts, capsys):
    code, output, results = check(capsys, layouts / "good.gds")
    assert code == 0, output
    assert output.splitlines()[-1] == "layoutcheck: PASS"
    assert set(results) == {"extraction", "nets", "centroid", "row 1", "dummies", "substrate ring", "well ring"}
    assert all(passed for _, passed in results.values()), output
    assert "DABBAD" in results["row 1"][0]
    assert "on VSS" in results["substrate ring"][0] and "on VCS" in results["well ring"][0]


def test_aabb_misses_the_centroid(layouts, capsys):
    code, output, results = check(capsys, layouts / "aabb.gds")
    assert code == 1
    assert not results["centroid"][1]
    assert output.splitlines()[-1] == "layoutcheck: FAIL (2 misses)"


def test_aabb_offset_is_the_hand_figure(layouts, capsys):
    # The drawing places element i at x = 2.0 i um, so in DAABBD the A fingers sit at x1 = 2 and x2 = 4 and the
    # B fingers at x3 = 6 and x4 = 8. The B centroid lies (x3 + x4 - x1 - x2) / 2 = 4.000 um right of the A one.
    x1, x2, x3, x4 = 2.0, 4.0, 6.0, 8.0
    _, _, results = check(capsys, layouts / "aabb.gds")
    found = re.search(r"dx (-?\d+\.\d+) um dy (-?\d+\.\d+) um", results["centroid"][0])
    assert float(found[1]) == pytest.approx((x3 + x4 - x1 - x2) / 2, abs=0.001)
    assert float(found[2]) == 0.0


def test_aabb_misses_its_row_pattern(layouts, capsys):
    # DAABBD equals its mirror with A and B exchanged, but its own A and B centres lie 4 um apart
    _, _, results = check(capsys, layouts / "aabb.gds")
    assert not results["row 1"][1]


def test_ten_unit_row_misses_the_centroid_by_a_fifth_of_a_unit(layouts, capsys):
    # Units of two fingers in the order ABBAABBAAB put the A fingers at indices 1, 2, 7 to 10, 15 to 18 (mean 10.3)
    # and the B fingers at 3 to 6, 11 to 14, 19, 20 (mean 10.7). At 2.0 um a finger, dx = 0.4 * 2.0 = 0.800 um.
    code, _, results = check(capsys, layouts / "ten_units.gds")
    assert code == 1
    assert not results["centroid"][1]
    assert "dx 0.800 um dy 0.000 um (A 10, B 10 fingers)" in results["centroid"][0]


def test_ten_unit_row_misses_its_row_pattern(layouts, capsys):
    _, _, results = check(capsys, layouts / "ten_units.gds")
    assert not results["row 1"][1]


def test_odd_count_swap_symmetric_row_passes(layouts, capsys):
    code, output, results = check(capsys, layouts / "odd_swap.gds")
    assert code == 0, output
    assert "DBAADBBAD" in results["row 1"][0]
    assert "dx 0.000 um dy 0.000 um (A 3, B 3 fingers)" in results["centroid"][0]


def test_asymmetric_row_with_matched_centroid_fails_the_row(layouts, capsys):
    code, _, results = check(capsys, layouts / "asymmetric.gds")
    assert code == 1
    assert results["centroid"][1]
    assert not results["row 1"][1] and "not symmetric" in results["row 1"][0]


def test_nmos_row_passes_with_the_substrate_ring_only(layouts, capsys):
    code, output, results = check(capsys, layouts / "nmos.gds", SINKS)
    assert code == 0, output
    assert "well ring" not in results


def test_nmos_ring_with_a_gap_fails(layouts, capsys):
    code, _, results = check(capsys, layouts / "nmos_gap.gds", SINKS)
    assert code == 1
    assert not results["substrate ring"][1]


# Offsets at and just past the grid

@pytest.mark.parametrize("case, passed", [("offset_x5", True), ("offset_x10", False), ("offset_y5", True),
                                          ("offset_y10", False), ("offset_x5_y10", False),
                                          ("offset_x10_y5", False)])
def test_centroid_offset_against_the_grid(layouts, capsys, case, passed):
    _, _, results = check(capsys, layouts / f"{case}.gds")
    assert results["centroid"][1] is passed, results["centroid"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("offset, passed", [("5", True), ("10", False)])
def test_end_dummy_spacing_against_the_grid(layouts, capsys, side, offset, passed):
    _, _, results = check(capsys, layouts / f"spacing_{side}_{offset}.gds")
    assert results["row 1"][1] is passed, results["row 1"]
    assert results["centroid"][1]
    assert f"spread {int(offset) / 1000:.3f} um" in results["row 1"][0]


# Dummies

@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_end_dummy_fails(layouts, capsys, side):
    code, _, results = check(capsys, layouts / f"no_{side}_dummy.gds")
    assert code == 1
    assert not results["dummies"][1] and f"beyond its {side} end" in results["dummies"][0]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("size", ["l", "w"])
@pytest.mark.parametrize("offset, passed", [("5", True), ("10", False)])
def test_end_dummy_size_against_the_grid(layouts, capsys, side, size, offset, passed):
    _, _, results = check(capsys, layouts / f"dummy_{side}_{size}{offset}.gds")
    assert results["dummies"][1] is passed, results["dummies"]
    if not passed:
        assert f"{side} end" in results["dummies"][0] and f"{size.upper()} " in results["dummies"][0]


def test_untied_end_device_is_no_dummy(layouts, capsys):
    _, _, results = check(capsys, layouts / "untied_end.gds")
    assert not results["dummies"][1] and "gate on VP is not tied off" in results["dummies"][0]


@pytest.mark.parametrize("case, passed", [("inner_dummy", True), ("inner_stranger", False)])
def test_device_inside_the_row_must_be_a_dummy(layouts, capsys, case, passed):
    _, _, results = check(capsys, layouts / f"{case}.gds")
    assert results["dummies"][1] is passed, results["dummies"]


@pytest.mark.parametrize("case, passed", [("stranger_beyond_dummy", True), ("stranger_before_dummy", False)])
def test_nearest_device_beyond_the_end_is_taken(layouts, capsys, case, passed):
    _, _, results = check(capsys, layouts / f"{case}.gds")
    assert results["dummies"][1] is passed, results["dummies"]


# Rings

@pytest.mark.parametrize("case, ring, text", [("substrate_gap", "substrate ring", "no closed ring"),
                                              ("no_well_ring", "well ring", "no closed ring"),
                                              ("well_ring_on_vdd", "well ring", "on VDD"),
                                              ("substrate_on_vdd", "substrate ring", "on VDD"),
                                              ("well_ring_no_contact", "well ring", "0 contacts")])
def test_broken_ring_fails(layouts, capsys, case, ring, text):
    code, _, results = check(capsys, layouts / f"{case}.gds")
    assert code == 1
    assert not results[ring][1] and text in results[ring][0], results[ring]
    other = "well ring" if ring == "substrate ring" else "substrate ring"
    assert results[other][1]


def test_ring_with_one_contact_passes(layouts, capsys):
    _, _, results = check(capsys, layouts / "well_ring_one_contact.gds")
    assert results["well ring"] == (" (n-tap) on VCS, 1 contact", True)


@pytest.mark.parametrize("case", ["gap_inside_closed", "closed_inside_gap"])
def test_one_closed_ring_of_two_is_enough(layouts, capsys, case):
    code, output, _ = check(capsys, layouts / f"{case}.gds")
    assert code == 0, output


# Labels and extraction

def test_missing_label_names_the_net(layouts, capsys):
    code, output, results = check(capsys, layouts / "no_fa_label.gds")
    assert code == 1
    assert not results["nets"][1] and "FA has no label" in results["nets"][0]
    assert not results["centroid"][1] and "(A 0, B 2 fingers)" in results["centroid"][0]
    assert output.splitlines()[-1] == "layoutcheck: FAIL (6 misses)"


def test_shorted_labels_fail(layouts, capsys):
    _, _, results = check(capsys, layouts / "vcs_shorted_to_vp.gds")
    assert not results["nets"][1] and "VCS shares its net" in results["nets"][0]


def test_ignored_gate_fails_the_extraction(layouts, capsys):
    code, output, results = check(capsys, layouts / "lone_gate.gds")
    assert code == 1
    assert not results["extraction"][1]
    assert "gate shape ignored" in output


def test_ports_take_the_names_of_the_nets_they_are_bound_to():
    parts = layoutcheck.schematic_parts(NETLIST, "ldo")
    second = parts["xamp/xm1b"]
    assert (second.drain, second.gate, second.source, second.bulk) == ("FB", "VN", "VCS", "VCS")
    assert parts["xamp/xm2a"].gate == "VBN" and parts["xamp/xm2a"].polarity == "n"


# A row mirrored with A and B exchanged passes only where its own A and B centres coincide, so a cross-coupled
# pair of rows (AB over BA) fails this rule
@pytest.mark.parametrize("word, passed", [("DABBAD", True), ("DBAADBBAD", True), ("DAABBD", False), ("DABD", False),
                                          ("DABBA", False), ("DAABBBABBAAABD", False)])
def test_row_rule(word, passed):
    assert layoutcheck.symmetric(word, [2.0 * index for index in range(len(word))]) is passed


# Inputs that cannot be read

def test_truncated_layout_fails(layouts, tmp_path):
    data = (layouts / "good.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2])
    done = run_command(tmp_path / "cut.gds", "--netlist", NETLIST, "--groups", GROUPS)
    assert done.returncode == 2
    assert "unreadable layout" in done.stderr


def test_empty_layout_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    done = run_command(tmp_path / "empty.gds", "--netlist", NETLIST, "--groups", GROUPS)
    assert done.returncode == 2
    assert "empty" in done.stderr


def test_missing_layout_fails(tmp_path):
    done = run_command(tmp_path / "absent.gds", "--netlist", NETLIST, "--groups", GROUPS)
    assert done.returncode == 2
    assert "absent.gds: no such layout" in done.stderr


def test_layout_without_a_cell_fails(layouts):
    done = run_command(layouts / "no_cell.gds", "--netlist", NETLIST, "--groups", GROUPS)
    assert done.returncode == 2
    assert "top cell" in done.stderr


def test_missing_netlist_fails(layouts, tmp_path):
    done = run_command(layouts / "good.gds", "--netlist", tmp_path / "absent.spice", "--groups", GROUPS)
    assert done.returncode == 2
    assert "absent.spice" in done.stderr


def test_truncated_netlist_fails(layouts, tmp_path):
    text = NETLIST.read_text()
    (tmp_path / "cut.spice").write_text(text[:text.rindex(".ends")])
    done = run_command(layouts / "good.gds", "--netlist", tmp_path / "cut.spice", "--groups", GROUPS)
    assert done.returncode == 2
    assert "truncated" in done.stderr


@pytest.mark.parametrize("groups, text", [("garbled_groups.toml", "not a TOML file"),
                                          ("unknown_device.toml", "xamp/XM9B"),
                                          ("absent.toml", "no such groups file")])
def test_bad_groups_file_fails(layouts, groups, text):
    done = run_command(layouts / "good.gds", "--netlist", NETLIST, "--groups", CASES / groups)
    assert done.returncode == 2
    assert text in done.stderr


def test_substrate_ring_must_reach_its_rail_through_its_own_metal(layouts, capsys):
    # The only VSS label sits on a tap outside the ring, which the substrate alone joins to the ring
    code, _, results = check(capsys, layouts / "substrate_ring_unwired.gds")
    assert code == 1
    assert not results["substrate ring"][1]
    assert "unlabelled net" in results["substrate ring"][0]


def test_one_label_on_two_nets_fails(layouts, capsys):
    code, _, results = check(capsys, layouts / "fa_on_two_nets.gds")
    assert code == 1
    assert "FA labels more than one net" in results["nets"][0]


# The regulator's own layout and its planted faults

LAYOUT = ROOT / "build" / "sky130" / "ldo.gds"
PLANTED = {"pair_aabb": ("pair centroid", "pair row 1"), "dummy_left_out": ("sinks dummies", "mirror dummies"),
           "ring_gap": ("pair substrate ring",)}


def draw_patched(tmp_path, patch):
    """Draw the regulator with the layout generator of a copy that carries one patch."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{patch}.patch")], cwd=copy,
                   check=True)
    gds = tmp_path / "ldo.gds"
    done = draw_layout(ROOT / "design" / "sky130" / "ldo.spice", gds, copy / "layout" / "sky130" / "ldo.tcl")
    assert done.returncode == 0, done.stderr[-2000:]
    return gds


def test_committed_layout_passes():
    print(f"checking {LAYOUT}")
    done = run_command(LAYOUT)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert done.stdout.splitlines()[-1] == "layoutcheck: PASS"


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_planted_layout_fails(tmp_path, patch):
    print(f"drawing the regulator with tests/faults/{patch}.patch")
    done = run_command(draw_patched(tmp_path, patch))
    assert done.returncode == 1, done.stdout[-3000:] + done.stderr
    missed = [line for line in done.stdout.splitlines() if line.endswith(": miss")]
    for check in PLANTED[patch]:
        assert any(line.startswith(f"layoutcheck: {check}") for line in missed), done.stdout[-3000:]


def test_planted_pair_offset_is_the_hand_figure(tmp_path):
    # The kit steps the pair's fingers at L + 0.29 um = 4.29 um. AABB puts the twelve M1A fingers at indices 1 to 12
    # and the twelve M1B fingers at 13 to 24, so the B centroid lies 12 x 4.29 = 51.48 um right of the A one.
    done = run_command(draw_patched(tmp_path, "pair_aabb"))
    found = re.search(r"pair centroid dx (-?\d+\.\d+) um dy (-?\d+\.\d+) um", done.stdout)
    assert float(found[1]) == pytest.approx(12 * (4.0 + 0.29), abs=0.005)
    assert float(found[2]) == 0.0


@pytest.mark.parametrize("cut", [0, 1000, None])
def test_truncated_regulator_layout_fails(tmp_path, cut):
    data = LAYOUT.read_bytes()
    gds = tmp_path / "ldo.gds"
    gds.write_bytes(data[: len(data) // 2] if cut is None else data[:cut])
    print(f"checking {len(gds.read_bytes())} bytes of {LAYOUT.name}")
    done = run_command(gds)
    assert done.returncode == 2, done.stdout + done.stderr


def test_missing_regulator_layout_fails(tmp_path):
    done = run_command(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "absent.gds" in done.stderr
