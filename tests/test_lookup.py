"""Device tables and their lookup."""

import math
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from godwit import ROOT, kits, lookup, tables
from godwit.kits import KitError
from godwit.lookup import TableError

TABLES = ROOT / "tables"
BOLTZMANN = 8.617333e-5
DEVICES = [(kit.name, name) for kit in kits.KITS.values() for name in kit.devices]


def table(kit_name, device_name):
    return lookup.load(kit_name, device_name)


# Committed tables

@pytest.mark.parametrize("kit_name, device_name", DEVICES)
def test_table_holds_its_grid(kit_name, device_name):
    device = kits.device(kit_name, device_name)
    found = table(kit_name, device_name)
    print(f"{kit_name} {device_name}: {found.meta['command']}")
    assert found.meta["kit"] == kit_name and found.meta["device"] == device_name
    assert found.meta["command"].startswith("godwit tables")
    assert found.meta["kit_version"]
    assert found.corners == ["tt", "ss", "ff"]
    assert found.temperatures.tolist() == [-20.0, 37.0, 85.0]
    assert found.lengths.tolist() == list(device.lengths)
    assert found.vsb.tolist() == list(device.vsb) and found.vds.tolist() == list(device.vds)
    assert np.allclose(np.diff(found.vgs), 0.025)
    assert len(found.vds) >= 8 and np.sum(found.vds <= 0.3) >= 4
    assert len(found.lengths) >= 5 and len(found.vsb) == 3
    assert found.pelgrom["avt_mv_um"] > 0 and found.pelgrom["abeta_pct_um"] >= 0


def test_tables_fit_ten_megabytes():
    size = sum(path.stat().st_size for path in TABLES.rglob("*.npz"))
    print(f"tables: {size / 1e6:.2f} MB")
    assert len(list(TABLES.rglob("*.npz"))) == len(DEVICES)
    assert size <= 10e6


@pytest.mark.parametrize("kit_name, device_name", DEVICES)
def test_weak_inversion_limit(kit_name, device_name):
    """The largest gm/ID at each temperature lies between 1/(2 UT) and 1/UT."""
    found = table(kit_name, device_name)
    for index, temperature in enumerate(found.temperatures):
        thermal = BOLTZMANN * (temperature + 273.15)
        largest = np.nanmax(found.raw["gm_id"][:, index])
        print(f"{device_name} at {temperature:g} C: largest gm/ID {largest:.2f} /V, 1/UT {1 / thermal:.2f} /V")
        assert 0.5 / thermal < largest < 1.0 / thermal


def test_bins_match_the_kit():
    """Every length bin edge of the kit's model cards at the table width is a break of the table, and the
    width bin of the table width is the finger range that the engine accepts."""
    text = (kits.SKY130.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    for device in kits.SKY130.devices.values():
        body = re.search(rf"\.subckt\s+{device.subckt}\s.*?\n\.ends", text, re.S)[0]
        edges, widths = set(), set()
        for card in re.split(r"\n\.model ", body)[1:]:
            limits = {key: float(re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", card)[1]) * 1e6
                      for key in ("lmin", "lmax", "wmin", "wmax")}
            if limits["wmin"] <= device.width < limits["wmax"]:
                edges |= {round(limits["lmin"], 3), round(limits["lmax"], 3)}
                widths.add((round(limits["wmin"], 3), round(limits["wmax"], 3)))
        assert widths == {device.fingers}, device.name
        inside = {edge for edge in edges if device.lengths[0] <= edge <= max(device.lengths[-1], device.breaks[-1])}
        assert inside == set(device.breaks), device.name
        assert min(edges) <= device.lengths[0] and device.lengths[-1] <= max(edges)


# Second simulation at a point off the grid

OFF_GRID = {
    ("sky130", "nfet_01v8"): dict(vgs=0.5625, vds=0.5, vsb=0.2, l=1.25),
    ("sky130", "pfet_01v8"): dict(vgs=0.9125, vds=0.5, vsb=0.2, l=1.25),
    ("ihp-sg13g2", "sg13_lv_nmos"): dict(vgs=0.4125, vds=0.5, vsb=0.2, l=1.25),
    ("ihp-sg13g2", "sg13_lv_pmos"): dict(vgs=0.4625, vds=0.5, vsb=0.2, l=1.25),
}


def run_deck(kit, folder, deck, seconds):
    """Run one direct deck in its own folder with the kit's settings."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text(kit.spiceinit())
    return subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True, timeout=seconds,
                          env=dict(kit.environment(), SPICE_USERINIT_DIR=str(folder)))


def direct(kit_name, device_name, folder, corner="tt", temp=37.0, vgs=0.5, vds=0.5, vsb=0.0, l=1.0):
    """An operating point and a 1 MHz AC run of one transistor, written without the table code."""
    kit = kits.kit(kit_name)
    device = kit.device(device_name)
    sign = 1 if device.polarity == "n" else -1
    width = 5.0
    if kit_name == "sky130":
        models = [f".lib {kit.root}/libs.tech/combined/sky130.lib.spice {corner}"]
        line = "x{0} d{0} g{0} 0 b sky130_fd_pr__{1} l={2} w={3} nf=1"
        probe = f"@m.xone.msky130_fd_pr__{device_name}"
    else:
        models = [f".lib cornerMOSlv.lib mos_{corner}", f".lib cornerMOShv.lib mos_{corner}"]
        line = "x{0} d{0} g{0} 0 b {1} l={2}u w={3}u ng=1"
        probe = f"@n.xone.n{device_name}"
    deck = ["* direct operating point", *models, f".option temp={temp}", f"vb b 0 {-sign * vsb}",
            f"vgone gone 0 {sign * vgs}", f"vdone done 0 {sign * vds}",
            f"vgtwo gtwo 0 dc {sign * vgs} ac 1", f"vdtwo dtwo 0 {sign * vds}",
            f"vgthree gthree 0 {sign * vgs}", f"vdthree dthree 0 dc {sign * vds} ac 1"]
    deck += [line.format(name, device_name, l, width) for name in ("one", "two", "three")]
    current = "id" if kit_name == "sky130" else "ids"
    body = "gmbs" if kit_name == "sky130" else "gmb"
    deck += [".control", "op",
             f"print {probe}[{current}] {probe}[gm] {probe}[gds] {probe}[{body}]",
             "ac lin 1 1e6 1e6", "print imag(i(vgtwo)) imag(i(vgthree))", ".endc", ".end", ""]
    done = run_deck(kit, folder, deck, 120)
    numbers = [float(value) for value in re.findall(r"[\])] = (\S+)\s*$", done.stdout, re.M)]
    if len(numbers) != 6:
        raise AssertionError(f"direct run printed {numbers}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    drain, gm, gds, gmb, gate_ac, gate_from_drain = numbers
    omega = 2 * math.pi * 1e6

    # The sources deliver the gate current, so it enters the gate with the opposite sign
    return {"id_w": abs(drain) / width, "gm_id": gm / abs(drain), "gds_id": gds / abs(drain), "gmb_gm": gmb / gm,
            "cgg_w": -gate_ac / omega / width * 1e15, "cgd_w": gate_from_drain / omega / width * 1e15}


@pytest.mark.parametrize("kit_name, device_name", list(OFF_GRID))
def test_lookup_agrees_with_a_direct_run(kit_name, device_name, tmp_path):
    point = OFF_GRID[(kit_name, device_name)]
    found = table(kit_name, device_name)
    for axis, name in ((found.vgs, "vgs"), (found.vds, "vds"), (found.vsb, "vsb"), (found.lengths, "l")):
        assert point[name] not in axis.tolist()
    looked = found.at("tt", 37.0, **point)
    measured = direct(kit_name, device_name, tmp_path, **point)
    for name, value in measured.items():
        error = looked[name] / value - 1
        print(f"{device_name} {name}: table {looked[name]:.4g}, direct {value:.4g}, {100 * error:+.2f}%")
        assert abs(error) < 0.02, name


# Low VDS, where the regulator's cascodes and sinks sit

LOW_VDS = ROOT / "tests" / "cases" / "low_vds_points.toml"
SATURATED = 0.6
BOUND = 0.02
# The best that the SG13G2 rows at -20 C reach in gds/ID and Cgd/W (doc/tables.md), held apart from the 2 % they miss
COLD_BOUND = {"gds_id": 0.03, "cgd_w": 0.03}
COLD_MISS = pytest.mark.xfail(strict=True, reason="listed miss godwit:tables:low_vds: gds/ID and Cgd/W of SG13G2 at "
                                                  "-20 C reach 2.75 % against 2 %")
# gdb/ID is held to 2 % of its value plus the table's 1e-7 /V floor, below which it is stored as zero
GDB_FLOOR = 1e-7 / BOUND


def low_vds_rows():
    """The VDS points, the rows, and the rows of the narrow knee at -20 C."""
    with open(LOW_VDS, "rb") as handle:
        cases = tomllib.load(handle)
    return cases["vds"], cases["row"], cases["cold"]


def low_vds_cases():
    """One case a row, the SG13G2 rows of the narrow knee marked as the listed miss."""
    _, rows, cold = low_vds_rows()
    return rows + [pytest.param(row, marks=COLD_MISS if row["kit"] == "ihp-sg13g2" else ()) for row in cold]


def direct_row(row, vds_list, folder):
    """Every quantity at each VGS and VDS of one row from one ngspice run, with the inversion level of each VGS.

    Instance a gives the operating point and, with its gate driven, Cgg. Instance b has its drain driven and its
    body current read for Cgd and gdb. Instance c holds each VGS at VDS = 0.6 V, and a sweep of instance s
    finds the largest gm/ID there, against which c places the VGS in weak or moderate inversion.
    """
    kit = kits.kit(row["kit"])
    device = kit.device(row["device"])
    sign = 1 if device.polarity == "n" else -1
    width = 5.0
    if kit.name == "sky130":
        models = [f".lib {kit.root}/libs.tech/combined/sky130.lib.spice {row['corner']}"]
        line = "x{0} {1} {2} 0 {3} sky130_fd_pr__{4} l={5} w={6} nf=1"
        probe = "@m.x{0}.msky130_fd_pr__" + row["device"]
        current, body_gm = "id", "gmbs"
    else:
        models = [f".lib cornerMOSlv.lib mos_{row['corner']}", f".lib cornerMOShv.lib mos_{row['corner']}"]
        line = "x{0} {1} {2} 0 {3} {4} l={5}u w={6}u ng=1"
        probe = "@n.x{0}.n" + row["device"]
        current, body_gm = "ids", "gmb"

    # Write the deck
    points = [(vgs, vds) for vgs in row["vgs"] for vds in vds_list]
    deck = ["* direct low-VDS points", *models, f".option temp={row['temp']}", f"vb b 0 {-sign * row['vsb']}",
            f"vsat dsat 0 {sign * SATURATED}", "vsweep gs 0 0", line.format("s", "dsat", "gs", "b", row["device"],
                                                                            row["l"], width)]
    for index, (vgs, vds) in enumerate(points):
        deck += [f"vga{index} ga{index} 0 dc {sign * vgs} ac 1", f"vda{index} da{index} 0 {sign * vds}",
                 line.format(f"a{index}", f"da{index}", f"ga{index}", "b", row["device"], row["l"], width),
                 f"vgb{index} gb{index} 0 {sign * vgs}", f"vdb{index} db{index} 0 dc {sign * vds} ac 1",
                 f"vmb{index} b bb{index} 0",
                 line.format(f"b{index}", f"db{index}", f"gb{index}", f"bb{index}", row["device"], row["l"], width)]
    for index, vgs in enumerate(row["vgs"]):
        deck += [f"vgc{index} gc{index} 0 {sign * vgs}",
                 line.format(f"c{index}", "dsat", f"gc{index}", "b", row["device"], row["l"], width)]
    operating = [f"{probe.format(f'a{index}')}[{name}]" for index in range(len(points))
                 for name in (current, "gm", "gds", body_gm, "vth")]
    operating += [f"{probe.format(f'c{index}')}[{name}]" for index in range(len(row["vgs"]))
                  for name in (current, "gm")]
    small = [f"imag(i(vga{index})) imag(i(vgb{index})) real(i(vmb{index}))" for index in range(len(points))]
    top = sign * device.vgs[1]
    sweep = probe.format("s")
    deck += [".control", "op", *(f"print {name}" for name in operating), "ac lin 1 1e6 1e6",
             *(f"print {names}" for names in small), f"save {sweep}[gm] {sweep}[{current}]",
             f"dc vsweep 0 {top} {sign * 0.005}", f"let ratio = {sweep}[gm] / abs({sweep}[{current}])",
             "let peak = vecmax(ratio)", "print peak", ".endc", ".end", ""]

    # Run it and read every printed value by name
    done = run_deck(kit, folder, deck, 300)
    printed = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)\s*$", done.stdout, re.M)}
    expected = operating + [name for names in small for name in names.split()] + ["peak"]
    missing = [name for name in expected if name.lower() not in printed]
    if done.returncode != 0 or missing:
        raise AssertionError(f"{folder}: direct run exit {done.returncode}, no value for {missing[:3]}:\n"
                             f"{done.stdout[-2000:]}{done.stderr[-2000:]}")

    # Turn the currents into the table's quantities
    omega = 2 * math.pi * 1e6
    levels = []
    for index in range(len(row["vgs"])):
        name = probe.format(f"c{index}")
        levels.append(printed[f"{name}[gm]"] / abs(printed[f"{name}[{current}]"]) / printed["peak"])
    results = []
    for index, (vgs, vds) in enumerate(points):
        name = probe.format(f"a{index}")
        drain, gm, gds, gmb, vth = (printed[f"{name}[{key}]".lower()] for key in (current, "gm", "gds", body_gm, "vth"))
        drain = abs(drain)

        # The sources deliver the gate and body currents, so they enter the device with the opposite sign
        results.append({
            "vgs": vgs, "vds": vds, "level": levels[row["vgs"].index(vgs)],
            "id_w": drain / width, "gm_id": gm / drain, "gds_id": gds / drain,
            "gdb_id": -printed[f"real(i(vmb{index}))"] / drain, "gmb_gm": gmb / gm,
            "cgg_w": -printed[f"imag(i(vga{index}))"] / omega / width * 1e15,
            "cgd_w": printed[f"imag(i(vgb{index}))"] / omega / width * 1e15, "vth": vth})
    return results


def low_vds_errors(row, vds_list, folder, tables_folder=None):
    """Relative error of every quantity at every point of one row, with the inversion level of the point."""
    found = lookup.load(row["kit"], row["device"], tables_folder)
    measured = direct_row(row, vds_list, folder)
    errors = []
    for point in measured:
        looked = found.at(row["corner"], row["temp"], row["l"], point["vds"], row["vsb"], vgs=point["vgs"])
        for name in lookup.QUANTITIES:
            floor = GDB_FLOOR if name == "gdb_id" else 0.0
            error = (looked[name] - point[name]) / (abs(point[name]) + floor)
            errors.append((point, name, looked[name], error))
    return found, errors


def check_low_vds(row, bounds, folder):
    """Run one row and fail on any quantity past its bound."""
    vds_list = low_vds_rows()[0]
    found, errors = low_vds_errors(row, vds_list, folder)
    for axis, values in ((found.vgs, row["vgs"]), (found.vds, vds_list), (found.vsb, [row["vsb"]]),
                         (found.lengths, [row["l"]])):
        assert not np.any(np.isclose(axis[:, None], values)), "a point lies on the table's grid"
    assert all(0.05 <= vds <= 0.3 for vds in vds_list)

    # Place each VGS in weak (gm/ID at least 80 % of its peak) or moderate inversion (30 % to 80 %)
    levels = sorted({point["level"] for point, *_ in errors}, reverse=True)
    print(f"{row['device']} {row['corner']} {row['temp']:g} C, L {row['l']:g} um, VSB {row['vsb']:g} V: "
          f"gm/ID at {', '.join(f'{100 * level:.0f}%' for level in levels)} of its peak")
    assert levels[0] >= 0.8 and 0.3 <= levels[-1] < 0.8

    worst = {}
    for point, name, value, error in errors:
        if abs(error) >= abs(worst.get(name, (0.0,))[0]):
            worst[name] = (error, point["vgs"], point["vds"])
    for name, (error, vgs, vds) in worst.items():
        print(f"  {name}: worst {100 * error:+.2f}% at VGS {vgs:g} V, VDS {vds:g} V")
    failed = [f"{name} {100 * error:+.2f}% at VGS {point['vgs']:g}, VDS {point['vds']:g}"
              for point, name, value, error in errors if abs(error) > bounds.get(name, BOUND)]
    assert not failed, "; ".join(failed[:8])


@pytest.mark.parametrize("row", low_vds_cases())
def test_lookup_agrees_at_low_vds(row, tmp_path):
    check_low_vds(row, {}, tmp_path)


@pytest.mark.parametrize("row", low_vds_rows()[2])
def test_lookup_at_minus_20_c_keeps_its_best_figures(row, tmp_path):
    check_low_vds(row, COLD_BOUND, tmp_path)


def test_curves_are_blended_at_constant_overdrive():
    """Curves that are one shape moved along VGS by their threshold blend into that shape at the interpolated
    threshold, where a blend at constant VGS would not."""
    vgs = np.arange(60) * 0.025
    thresholds = np.array([0.40, 0.48, 0.55])
    values = np.tanh((vgs[None, :] - thresholds[:, None]) / 0.05)
    indices, weights = lookup._stencil(np.array([0.0, 0.4, 0.8]), 0.2)
    steps = lookup._steps(thresholds[None, indices], weights[None], 0.025)
    blended = lookup._blend(lookup._extend(values[:, :, None]), indices[None], weights[None], steps)[0, :, 0]
    target = np.dot(weights, thresholds[indices])
    plain = np.dot(weights, values[indices])
    exact = np.tanh((vgs - target) / 0.05)
    print(f"threshold {target:.4f} V: aligned off by {np.max(np.abs(blended - exact)):.4f}, "
          f"plain by {np.max(np.abs(plain - exact)):.4f}")
    assert np.max(np.abs(blended - exact)) < 0.02 < np.max(np.abs(plain - exact))


# Lookup by gm/ID

def test_gm_id_lookup_returns_its_target():
    found = table("sky130", "nfet_01v8")
    for target in (8.0, 15.0, 22.0):
        point = found.at("ss", 85.0, 1.7, 0.7, 0.3, gm_id=target)
        again = found.at("ss", 85.0, 1.7, 0.7, 0.3, vgs=point["vgs"])
        assert again["gm_id"] == pytest.approx(target, rel=1e-3)
        assert point["vgs"] == pytest.approx(again["vgs"])


@pytest.mark.parametrize("peak", [3, 7])
def test_gm_id_solver_takes_the_branch_above_the_peak(peak):
    vgs = np.arange(12) * 0.025
    curve = np.concatenate([np.linspace(5.0, 30.0, peak + 1), np.linspace(29.0, 2.0, 11 - peak)])

    def solve(target):
        return lookup._solve_gm_id(lookup._Axis(vgs), curve[None], np.array([target]), "case")[0]

    found = solve(20.0)
    assert found > vgs[peak]
    indices, weights = lookup._stencil(vgs, found)
    assert np.dot(weights, curve[indices]) == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(TableError, match="above the table's largest"):
        solve(31.0)
    with pytest.raises(TableError, match="below the table's smallest"):
        solve(1.0)


# Queries outside the table

LIMITS = [
    ("temp", -20.01, "temperature = -20.01"), ("temp", 85.01, "temperature = 85.01"),
    ("l", 0.149, "length = 0.149"), ("l", 20.001, "length = 20.001"),
    ("vds", 0.024, "vds = 0.024"), ("vds", 1.801, "vds = 1.801"),
    ("vsb", -0.001, "vsb = -0.001"), ("vsb", 0.801, "vsb = 0.801"),
    ("vgs", 1.801, "vgs = 1.801"), ("vgs", -0.001, "vgs = -0.001"),
]


@pytest.mark.parametrize("axis, value, says", LIMITS)
def test_query_just_past_each_limit_fails(axis, value, says):
    found = table("sky130", "nfet_01v8")
    point = dict(corner="tt", temp=37.0, l=1.0, vds=0.6, vsb=0.0, vgs=0.7)
    found.at(**point)
    point[axis] = value
    with pytest.raises(TableError, match=re.escape(says)):
        found.at(**point)


def test_query_at_each_limit_passes():
    found = table("sky130", "nfet_01v8")
    for temp, l, vds, vsb, vgs in ((-20.0, 0.15, 0.025, 0.0, 1.8), (85.0, 20.0, 1.8, 0.8, 1.8)):
        assert found.at("tt", temp, l, vds, vsb, vgs=vgs)["id_w"] > 0


def test_other_bad_queries_fail():
    found = table("sky130", "nfet_01v8")
    with pytest.raises(TableError, match="no corner 'sf'"):
        found.at("sf", 37.0, 1.0, 0.6, vgs=0.7)
    with pytest.raises(TableError, match="exactly one"):
        found.at("tt", 37.0, 1.0, 0.6, vgs=0.7, gm_id=10.0)
    with pytest.raises(TableError, match="above the table's largest"):
        found.at("tt", 37.0, 1.0, 0.6, gm_id=60.0)
    corner, temp, length, vsb, vds = np.argwhere(np.isnan(found.raw["gm_id"][..., 0]))[0]
    with pytest.raises(TableError, match="under the gm/ID peak"):
        found.at(found.corners[corner], found.temperatures[temp], found.lengths[length], found.vds[vds],
                 found.vsb[vsb], vgs=found.vgs[0])


# Batch lookup

def test_a_batch_equals_the_scalar_lookup_point_by_point():
    found = table("sky130", "pfet_01v8_lvt")
    temps = np.array([-20.0, 37.0, 61.5, 85.0, 37.0])
    lengths = np.array([0.35, 1.0, 7.3, 16.0, 1.0])
    vds = np.array([0.025, 0.31, 0.9, 1.8, 0.6])
    vsb = np.array([0.0, 0.13, 0.4, 0.8, 0.0])
    vgs = np.array([0.6, 0.7, 1.1, 1.8, 0.55])
    densities = found.batch("ss", temps, lengths, vds, vsb, vgs=vgs)["id_w"]
    ratios = found.batch("ss", temps, lengths, vds, vsb, vgs=vgs)["gm_id"]
    for given in ({"vgs": vgs}, {"id_w": densities}, {"gm_id": ratios}):
        name = next(iter(given))
        print(f"batch of {len(vgs)} points by {name}")
        batch = found.batch("ss", temps, lengths, vds, vsb, **given)
        assert batch["vgs"] == pytest.approx(vgs, abs=1e-9)
        for k in range(len(vgs)):
            one = found.at("ss", temps[k], lengths[k], vds[k], vsb[k], **{name: given[name][k]})
            for quantity, value in one.items():
                assert batch[quantity][k] == pytest.approx(value, rel=1e-12), (k, quantity)


def test_a_point_on_the_grid_agrees_with_one_beside_it():
    """A point on the grid blends one curve where one beside it blends the whole stencil."""
    found = table("sky130", "pfet_01v8_lvt")
    for temp, l, vds, vsb in ((37.0, 4.0, 0.3, 0.4), (-20.0, 1.0, 0.1, 0.0), (85.0, 8.0, 0.025, 0.8)):
        on = found.at("ss", temp, l, vds, vsb, vgs=0.7)
        inward = 1e-7 * np.array([-1 if temp > 0 else 1, -1, 1, -1 if vsb else 1])
        beside = found.at("ss", temp + inward[0], l * (1 + inward[1]), vds * (1 + inward[2]), vsb + inward[3],
                          vgs=0.7)
        print(f"{temp:g} C, L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V: ID/W {on['id_w']:.6g} on the grid, "
              f"{beside['id_w']:.6g} beside it")
        for name in lookup.QUANTITIES:
            assert beside[name] == pytest.approx(on[name], rel=1e-5, abs=1e-12), name


def test_a_batch_keeps_the_shape_of_its_points():
    found = table("sky130", "nfet_01v8")
    batch = found.batch("tt", 37.0, 1.0, np.full((2, 3), 0.6), 0.0, vgs=np.array([0.5, 0.6, 0.7]))
    assert batch["id_w"].shape == (2, 3)
    assert batch["id_w"][1, 2] == pytest.approx(found.at("tt", 37.0, 1.0, 0.6, vgs=0.7)["id_w"], rel=1e-12)


@pytest.mark.parametrize("axis, value, says", LIMITS)
def test_a_batch_with_one_point_just_past_a_limit_fails(axis, value, says):
    found = table("sky130", "nfet_01v8")
    point = dict(temp=np.full(3, 37.0), l=np.full(3, 1.0), vds=np.full(3, 0.6), vsb=np.zeros(3), vgs=np.full(3, 0.7))
    found.batch("tt", **point)
    point[axis] = point[axis].copy()
    point[axis][1] = value
    with pytest.raises(TableError, match=re.escape(says)):
        found.batch("tt", **point)


@pytest.mark.parametrize("given, says", [
    (dict(vds=np.array([]), vgs=np.array([])), "no points"),
    (dict(vds=[], vgs=0.7), "no points"),
    (dict(vds=[0.5, "half"]), "vds is not a number or an array of numbers"),
    (dict(vgs={"vgs": 0.7}), "vgs is not a number or an array of numbers"),
    (dict(vgs=np.array([0.7, 0.8, 0.9])), r"do not broadcast together \(.*vds \(2,\), vgs \(3,\)\)"),
    (dict(vds=np.array([0.5, np.nan])), "vds = nan V is outside"),
    (dict(vgs=None), "exactly one"),
    (dict(corner="nokit"), "no corner 'nokit'"),
])
def test_an_empty_or_garbled_batch_fails(given, says):
    found = table("sky130", "nfet_01v8")
    point = dict(corner="tt", temp=37.0, l=1.0, vds=np.array([0.5, 0.6]), vsb=0.0, vgs=np.array([0.7, 0.8]))
    point.update(given)
    with pytest.raises(TableError, match=says):
        found.batch(**point)


def test_a_scalar_lookup_of_an_array_fails():
    with pytest.raises(TableError, match="vds is not one number"):
        table("sky130", "nfet_01v8").at("tt", 37.0, 1.0, np.array([0.5, 0.6]), vgs=0.7)


# Missing, empty and garbled tables

def test_unknown_kit_and_device_fail():
    with pytest.raises(KitError, match="no process kit 'nokit'"):
        lookup.load("nokit", "nfet_01v8")
    with pytest.raises(KitError, match="no device 'nfet_5v0'"):
        lookup.load("sky130", "nfet_5v0")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"nfet_01v8\.npz: no table"):
        lookup.load("sky130", "nfet_01v8", tmp_path)


def test_empty_table_fails(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "nfet_01v8.npz").write_bytes(b"")
    with pytest.raises(TableError, match="empty"):
        lookup.load("sky130", "nfet_01v8", tmp_path)


@pytest.mark.parametrize("damage", ["text", "truncated", "other_device", "short_axis", "bytes"])
def test_garbled_table_fails(tmp_path, damage):
    path = tmp_path / "sky130" / "nfet_01v8.npz"
    path.parent.mkdir()
    source = TABLES / "sky130" / "nfet_01v8.npz"
    if damage == "text":
        path.write_text("vgs gm_id\n0.1 20\n")
    elif damage == "truncated":
        path.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    else:
        with np.load(source) as content:
            stored = {key: content[key] for key in content.files}
        if damage == "other_device":
            stored = {key: value for key, value in np.load(TABLES / "sky130" / "pfet_01v8.npz").items()}
        elif damage == "short_axis":
            stored["vds"] = stored["vds"][:-1]
        else:
            stored["gm_id"] = stored["gm_id"][:-3]
        np.savez_compressed(path, **stored)
    with pytest.raises(TableError, match=re.escape(str(path))):
        lookup.load("sky130", "nfet_01v8", tmp_path)


# Rebuilt slices

@pytest.mark.parametrize("kit_name", list(kits.KITS))
def test_rebuilt_slice_matches_the_committed_table(kit_name, tmp_path):
    assert tables.check_slice(kit_name, TABLES, tmp_path) == []


def test_changed_table_fails_the_slice_check(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES / "sky130", folder / "sky130")
    path = folder / "sky130" / "nfet_01v8.npz"
    with np.load(path) as content:
        stored = {key: content[key] for key in content.files}
    scale = stored["id_w_scale"].copy()
    scale[0, 1] *= 1.01
    stored["id_w_scale"] = scale
    np.savez_compressed(path, **stored)
    differences = tables.check_slice("sky130", folder, tmp_path / "work")
    assert any(line.startswith("id_w") for line in differences)
