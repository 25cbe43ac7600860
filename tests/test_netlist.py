"""The xschem netlist against its schematics."""

import re
import subprocess

import pytest

from benchrun import ROOT
from godwit.netlist import NetlistError, flatten, parse

DESIGN = ROOT / "design" / "sky130"
NETLIST = DESIGN / "ldo.spice"
INSTANCE = re.compile(r"^C \{([^}]+)\} \S+ \S+ \S+ \S+ \{(.*)\}$")


def properties(text):
    return dict(re.findall(r"""(\w+)=("[^"]*"|\S+)""", text))


def schematic_devices(cell, prefix=""):
    """Every kit device below the schematic, as {hierarchical name: (model, sizes)}."""
    found = {}
    for line in (DESIGN / f"{cell}.sch").read_text().splitlines():
        if not (match := INSTANCE.match(line)):
            continue
        symbol, props = match[1], properties(match[2])
        if symbol.startswith("sky130_fd_pr/"):
            sizes = {key: float(props[key]) for key in ("W", "L", "nf", "MF") if key in props}
            found[f"{prefix}X{props['name']}"] = (props["model"], sizes)
        elif (DESIGN / symbol).with_suffix(".sch").exists():
            found |= schematic_devices(symbol.removesuffix(".sym"), f"{prefix}{props['name']}.")
    return found


@pytest.fixture(scope="module")
def netlist():
    print("netlisting the schematics with xschem")
    subprocess.run(["make", "-s", "-B", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST


def test_every_schematic_device_is_in_the_netlist_with_its_size(netlist):
    drawn = schematic_devices("ldo")
    print(f"{len(drawn)} kit devices drawn")
    listed = {name: device for name, device in flatten(parse(netlist), "ldo")}
    assert set(listed) == set(drawn)
    for name, (model, sizes) in drawn.items():
        device = listed[name]
        assert device.model == model, name
        for key, value in sizes.items():
            netlisted = device.params.get("m") if key == "MF" else device.params.get(key)
            assert float(netlisted) == value, f"{name} {key}"


def test_netlist_has_the_ports_of_the_block(netlist):
    assert parse(netlist)["ldo"].ports == ["VIN", "VOUT", "VSENSE", "VREF", "VSS"]


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError, match="empty"):
        parse(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        parse(tmp_path / "absent.spice")


@pytest.mark.parametrize("share", [0.25, 0.5, 0.9, 0.999])
def test_truncated_netlist_fails(netlist, tmp_path, share):
    text = netlist.read_text()
    path = tmp_path / "cut.spice"
    path.write_text(text[:int(len(text) * share)])
    print(f"netlist cut at {share:.1%} of its length")
    with pytest.raises(NetlistError):
        parse(path)


def test_netlist_without_a_subcircuit_it_uses_fails(netlist, tmp_path):
    text = netlist.read_text()
    start = text.index(".subckt ldo_hold")
    path = tmp_path / "short.spice"
    path.write_text(text[:start] + text[text.index(".ends", start) + 5:])
    with pytest.raises(NetlistError, match="ldo_hold"):
        parse(path)


def test_device_without_a_size_fails(netlist, tmp_path):
    path = tmp_path / "nosize.spice"
    path.write_text(re.sub(r"(?m)^(XM1A .*?) W=50 ", r"\1 ", netlist.read_text()))
    with pytest.raises(NetlistError, match="XM1A.*W"):
        parse(path)


def test_garbled_line_fails(netlist, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(netlist.read_text().replace("XMH VG RDY", "QMH VG RDY"))
    with pytest.raises(NetlistError, match="QMH"):
        parse(path)
