"""Floor of the output branch and the booster's idle state, against the bench."""

import numpy as np
import pytest

from godwit import ROOT, floor, kits, passives, regulator, size, soa

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"


def sweep(resistance, vg_per_ma=-0.02):
    """Load, VG and VOUT of a sweep whose output resistance follows the given values, 1 mA apart."""
    load = np.arange(len(resistance)) * 1e-3
    vout = 1.0 - np.concatenate([[0.0], np.cumsum(np.asarray(resistance[1:]) * 1e-3)])
    vg = 0.6 + vg_per_ma * np.arange(len(resistance))
    return load, vg, vout


# Reading a sweep

def test_the_floor_is_the_first_point_at_twice_the_least():
    resistance = [1.0, 0.2, 0.1, 0.12, 0.19, 0.2, 0.4, 0.8]
    vg, load = floor.floor(*sweep(resistance))
    print(f"floor at {load * 1e3:g} mA, VG {vg:.3f} V")
    assert load == pytest.approx(5e-3, abs=1.1e-3)
    assert 0.45 < vg < 0.52


def test_a_rise_just_short_of_twice_the_least_is_no_floor():
    resistance = [1.0, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.199, 0.199, 0.199]
    with pytest.raises(floor.FloorError, match="never reaches"):
        floor.floor(*sweep(resistance))


@pytest.mark.parametrize("resistance, least_at", [([1.0, 0.3, 0.1, 0.2, 0.4, 0.8, 0.9], 2),
                                                  ([1.0, 0.1, 0.3, 0.2, 0.4, 0.8, 0.9], 1)])
def test_the_least_is_found_wherever_it_lies(resistance, least_at):
    load, vg, vout = sweep(resistance)
    found = -np.gradient(vout, load)
    assert int(np.argmin(found[1:])) + 1 in (least_at, least_at + 1)
    floor.floor(load, vg, vout)


def test_a_short_or_falling_sweep_fails():
    load, vg, vout = sweep([1.0, 0.1, 0.1, 0.3, 0.5])
    with pytest.raises(floor.FloorError, match="five points"):
        floor.floor(load[:4], vg[:4], vout[:4])
    with pytest.raises(floor.FloorError, match="rise"):
        floor.floor(load[::-1], vg, vout)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(floor.FloorError, match="no sweep"):
        floor.read(tmp_path / "floor.txt")
    path = tmp_path / "floor.txt"
    path.write_text("load vg vout\n0 0.6 1.0\n0.001 0.5 abc\n")
    with pytest.raises(floor.FloorError):
        floor.read(path)
    path.write_text("load vg vout\n" + "".join(f"{k * 1e-3:g} 0.5 nan\n" for k in range(6)))
    with pytest.raises(floor.FloorError, match="not a whole sweep"):
        floor.read(path)


# Model against ngspice

@pytest.fixture(scope="module")
def design():
    return regulator.read_design(NETLIST)


def test_the_model_floor_matches_the_bench_at_ss_cold(tmp_path, design):
    corner = kits.corners()["ss_cold"]
    bench, load = floor.measure(NETLIST, corner, tmp_path)
    condition = next(item for item in size.conditions() if item.name == "ss_cold")
    model = regulator.Model(design, passives.Passives(), condition)
    found = model.pass_capacity(model.operating_point(4e-3))["floor"]
    print(f"ss_cold: model floor {found:.3f} V at 4 mA, bench floor {bench:.3f} V at {load * 1e3:g} mA")
    assert abs(found - bench) < 0.03


def test_the_booster_idle_state_matches_ngspice(tmp_path, design):
    corner = kits.corners()["ff_hot_high"]
    lines = [f"* booster idle {corner['name']}", *kits.SKY130.corner_library(corner),
             f".include {NETLIST}", *soa.testbench(f"{corner['vdd']:g}", "0"),
             ".option noopiter gminsteps=0 reltol=1e-5 rshunt=1e14", ".nodeset v(vout)=1 v(xdut.vfb)=0.5",
             ".control", "op", "print v(xdut.vreg) - v(xdut.xboost.bz)",
             "print @m.xdut.xboost.xmw.msky130_fd_pr__pfet_01v8[id]", "echo idle run finished", ".endc", ".end", ""]
    out = kits.SKY130.run(tmp_path, "\n".join(lines), "idle run finished", 60, AssertionError)
    values = [float(line.split("=")[1]) for line in out.splitlines() if " = " in line and "TEMP" not in line]
    assert len(values) == 2
    drop, current = values[0], abs(values[1])

    condition = next(item for item in size.conditions() if item.name == "ff_hot_high")
    op = regulator.Model(design, passives.Passives(), condition).operating_point(0.0)
    modelled = op["nodes"]["VREG"] - op["nodes"]["BZ"]
    print(f"ff_hot_high: BZ below VREG {modelled * 1e3:.1f} mV (ngspice {drop * 1e3:.1f} mV), MW into VG "
          f"{op['booster_into_vg'] * 1e12:.2f} pA (ngspice {current * 1e12:.2f} pA)")
    assert abs(modelled - drop) < 0.01
    assert 1 / 1.6 < op["booster_into_vg"] / current < 1.6
