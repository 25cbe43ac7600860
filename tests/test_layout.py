"""The layout generator refuses a netlist without sizes."""

import re
import subprocess

import pytest

from benchrun import ROOT, draw_layout

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST.read_text()


@pytest.mark.parametrize("device,size", [("XM1A", "W"), ("XMP", "L"), ("XR2B", "L"), ("XCR", "W")])
def test_missing_size_stops_the_layout(netlist, tmp_path, device, size):
    print(f"layout of a netlist where {device} has no {size}")
    text, count = re.subn(rf"(?m)^({device} [^\n]*?) {size}=\S+", r"\1", netlist)
    assert count == 1
    (tmp_path / "ldo.spice").write_text(text)
    done = draw_layout(tmp_path / "ldo.spice", tmp_path / "ldo.gds")
    assert done.returncode != 0
    assert device in done.stderr and size in done.stderr, done.stderr[-500:]
    assert not (tmp_path / "ldo.gds").exists()


def test_garbled_size_stops_the_layout(netlist, tmp_path):
    print("layout of a netlist where XMP has W=wide")
    text, count = re.subn(r"(?m)^(XMP [^\n]*?) W=\S+", r"\1 W=wide", netlist)
    assert count == 1
    (tmp_path / "ldo.spice").write_text(text)
    done = draw_layout(tmp_path / "ldo.spice", tmp_path / "ldo.gds")
    assert done.returncode != 0
    assert "XMP" in done.stderr and "wide" in done.stderr, done.stderr[-500:]


def test_missing_netlist_stops_the_layout(tmp_path):
    done = draw_layout(tmp_path / "absent.spice", tmp_path / "ldo.gds")
    assert done.returncode != 0
    assert "absent.spice" in done.stderr
