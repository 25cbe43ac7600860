"""The xschem netlist against its schematics."""

import re
import subprocess

import pytest

from benchrun import ROOT
from godwit.netlist import Device, NetlistError, flatten, parse, size_um

DESIGN = ROOT / "design" / "sky130"
NETLIST = DESIGN / "ldo.spice"
INSTANCE = re.compile(r"^C \{([^}]+)\} \S+ \S+ \S+ \S+ \{(.*)\}$")
CASES = ROOT / "tests" / "cases"
AGREEMENT_PORTS = ["VDD", "VSS", "VFB", "VREF", "VCS", "VBN", "VBNC", "VBPC", "VG", "PB", "VOUT"]

# Agreement amplifier sizes in um, as drawn on each kit
AGREEMENT = {
    "sky130": {"M1A": ("pfet_01v8", 20, 1), "M1B": ("pfet_01v8", 20, 1), "M2A": ("nfet_01v8", 5, 4),
               "M2B": ("nfet_01v8", 5, 4), "M2R": ("nfet_01v8", 5, 4), "M3A": ("nfet_01v8", 5, 1),
               "M3B": ("nfet_01v8", 5, 1), "M4A": ("pfet_01v8", 20, 1), "M4B": ("pfet_01v8", 20, 1),
               "M5A": ("pfet_01v8", 6, 4), "M5B": ("pfet_01v8", 6, 4), "M6": ("pfet_01v8", 800, 0.5)},
    "sg13g2": {"M1A": ("sg13_lv_pmos", 8, 2), "M1B": ("sg13_lv_pmos", 8, 2), "M2A": ("sg13_lv_nmos", 6, 4),
               "M2B": ("sg13_lv_nmos", 6, 4), "M2R": ("sg13_lv_nmos", 6, 4), "M3A": ("sg13_lv_nmos", 4, 1),
               "M3B": ("sg13_lv_nmos", 4, 1), "M4A": ("sg13_lv_pmos", 10, 1), "M4B": ("sg13_lv_pmos", 10, 1),
               "M5A": ("sg13_lv_pmos", 20, 2), "M5B": ("sg13_lv_pmos", 20, 2), "M6": ("sg13_lv_pmos", 350, 0.25)},
}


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
    path.write_text(re.sub(r"(?m)^(XM1A .*?) W=\S+ ", r"\1 ", netlist.read_text()))
    with pytest.raises(NetlistError, match="XM1A.*W"):
        parse(path)


def test_garbled_line_fails(netlist, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(netlist.read_text().replace("XMH VG RDY", "QMH VG RDY"))
    with pytest.raises(NetlistError, match="QMH"):
        parse(path)


def agreement_case(kit):
    return CASES / f"agreement_{kit}.spice"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_agreement_case_reads_with_its_sizes(kit):
    cell = parse(agreement_case(kit))["agreement"]
    print(f"{kit}: {len(cell.devices)} kit devices")
    assert cell.ports == AGREEMENT_PORTS
    assert not cell.instances
    assert {device.name: (device.model, *size_um(device)) for device in cell.devices} == {
        f"X{name}": drawn for name, drawn in AGREEMENT[kit].items()}


def test_sg13g2_device_keeps_its_model_nodes_and_params():
    devices = {device.name: device for device in parse(agreement_case("sg13g2"))["agreement"].devices}
    assert devices["XM1A"] == Device("XM1A", "sg13_lv_pmos", ["FA", "VFB", "VCS", "VCS"],
                                     {"w": "8u", "l": "2u", "ng": "2", "m": "1"}, "ihp-sg13g2")
    assert devices["XM3B"].nodes == ["VG", "VBNC", "FB", "VSS"]


def test_sky130_device_keeps_its_kit():
    devices = {device.name: device for device in parse(agreement_case("sky130"))["agreement"].devices}
    assert (devices["XM2R"].kit, devices["XM2R"].model) == ("sky130", "nfet_01v8")
    assert devices["XM2R"].nodes == ["VBN", "VBN", "VSS", "VSS"]


@pytest.mark.parametrize("written, size", [("l=0.25u", 0.25), ("l=250n", 0.25), ("l=250N", 0.25),
                                           ("l=2.5e-7", 0.25), ("l=0.00025m", 0.25), ("l=250000p", 0.25)])
def test_sg13g2_length_takes_any_scale_suffix(tmp_path, written, size):
    path = tmp_path / "suffix.spice"
    path.write_text(agreement_case("sg13g2").read_text().replace("l=0.25u", written))
    print(f"XM6 written as {written}")
    devices = {device.name: device for device in parse(path)["agreement"].devices}
    assert size_um(devices["XM6"]) == (350.0, size)


@pytest.mark.parametrize("kit, good, garbled", [("sg13g2", "w=8u", "w=8x"), ("sg13g2", "w=8u", "w=u"),
                                                ("sg13g2", "w=8u", "w=8uu"), ("sg13g2", "w=8u", "w=-8u"),
                                                ("sky130", "W=20", "W=2O"), ("sky130", "W=20", "W=20u")])
def test_garbled_size_fails(tmp_path, kit, good, garbled):
    text = agreement_case(kit).read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM1A "))
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(line, line.replace(f" {good} ", f" {garbled} ")))
    print(f"{kit}: XM1A written with {garbled}")
    with pytest.raises(NetlistError, match="XM1A"):
        parse(path)

    # Build the device by hand, because parse refuses the netlist
    model, kit_name, length = {"sky130": ("pfet_01v8", "sky130", "L=1"),
                               "sg13g2": ("sg13_lv_pmos", "ihp-sg13g2", "l=2u")}[kit]
    params = dict(pair.split("=") for pair in (garbled, length))
    with pytest.raises(NetlistError, match="XM1A"):
        size_um(Device("XM1A", model, ["FA", "VFB", "VCS", "VCS"], params, kit_name))


def test_size_of_a_subcircuit_instance_fails(netlist):
    instance = parse(netlist)["ldo"].instances[0]
    with pytest.raises(NetlistError, match=instance.name):
        size_um(instance)


@pytest.fixture(scope="module")
def agreement_netlists():
    print("netlisting the agreement amplifier of both kits with xschem")
    subprocess.run(["make", "-s", "-B", "agreement-netlist"], cwd=ROOT, check=True, capture_output=True)
    return {kit: ROOT / "design" / kit / "agreement.spice" for kit in AGREEMENT}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_agreement_schematic_netlists_as_drawn(agreement_netlists, kit):
    drawn = {}
    for line in (ROOT / "design" / kit / "agreement.sch").read_text().splitlines():
        if (match := INSTANCE.match(line)) and match[1].startswith(("sky130_fd_pr/", "sg13g2_pr/")):
            drawn[f"X{properties(match[2])['name']}"] = properties(match[2])
    print(f"{kit}: {len(drawn)} kit devices drawn")
    cell = parse(agreement_netlists[kit])["agreement"]
    assert cell.ports == AGREEMENT_PORTS
    listed = {device.name: device for device in cell.devices}
    assert set(listed) == set(drawn) == {f"X{name}" for name in AGREEMENT[kit]}
    for name, props in drawn.items():
        device = listed[name]
        assert device.model == props["model"], name
        if kit == "sky130":
            for key in ("W", "L", "nf"):
                assert float(device.params[key]) == float(props[key]), f"{name} {key}"
        else:
            for key in ("w", "l", "ng"):
                assert device.params[key] == props[key], f"{name} {key}"
        assert (device.model, *size_um(device)) == AGREEMENT[kit][name[1:]], name
