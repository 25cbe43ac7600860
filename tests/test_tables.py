"""Table sweeps, their parser and their storage."""

import math

import numpy as np
import pytest

from godwit import cli, kits, lookup, pelgrom, tables
from godwit.tables import TableBuildError

SMALL = tables.Grid(kits.device("ihp-sg13g2", "sg13_lv_pmos"), "tt", (37.0,), (0.5, 1.0), (0.0, 0.4), (0.1, 0.6))


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    return folder, tables.run_grid(SMALL, folder)


def test_small_sweep_has_its_shape_and_signs(swept):
    _, result = swept
    shape = (1, 2, 2, 2, len(SMALL.vgs))
    for name in tables.QUANTITIES:
        assert result[name].shape == shape
    assert np.nanmin(result["id_w"]) > 0 and np.nanmin(result["gm_id"]) > 0
    assert np.all(result["cgg_w"] > 0)

    # Current rises with the gate and falls with the body bias on every curve
    id_w = np.nan_to_num(result["id_w"])
    assert np.all(np.diff(id_w, axis=-1)[..., 30:] > 0)
    assert np.all(result["id_w"][:, :, 1, :, -1] < result["id_w"][:, :, 0, :, -1])


def test_deck_drives_a_pmos_with_negative_voltages():
    text = tables.deck(SMALL)
    assert "dc vg -0 -1.5 -0.025" in text
    assert "alter vd dc=-0.1" in text and "vb1 b1 0 dc 0.4" in text
    nmos = tables.deck(tables.Grid(kits.device("sky130", "nfet_01v8"), "ss", (85.0,), (1.0,), (0.4,), (0.6,)))
    assert "dc vg 0 1.8 0.025" in nmos and "vb0 b0 0 dc -0.4" in nmos and "tt" not in nmos.split("\n")[1]


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short", "column"])
def test_damaged_sweep_output_fails(swept, tmp_path, damage):
    folder, _ = swept
    for path in folder.glob("*.txt"):
        (tmp_path / path.name).write_text(path.read_text())
    target = tmp_path / "ac_0_1.txt"
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        target.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x")] + lines[6:]) + "\n")
    elif damage == "short":
        target.write_text("\n".join(lines[:-2]) + "\n")
    else:
        target.write_text("\n".join([lines[0].replace("vsc0_1#branch", "vsx0_1#branch")] + lines[1:]) + "\n")
    with pytest.raises(TableBuildError, match="ac_0_1.txt"):
        tables.parse(SMALL, tmp_path)


def test_failed_ngspice_run_fails(tmp_path):
    broken = tables.Grid(kits.device("sky130", "nfet_01v8"), "tt", (37.0,), (0.1,), (0.0,), (0.6,))
    with pytest.raises(TableBuildError, match="ngspice failed"):
        tables.run_grid(broken, tmp_path)


def quantities(current):
    ones = np.ones_like(current)
    return current, 20 * current, 0.1 * current, 1e-4 * current, 2 * current, ones * 1e-14, ones * 1e-15, ones * 0.4


def test_ratios_refuse_a_current_that_is_not_positive():
    current = np.tile(np.exp(np.linspace(-20, -8, len(SMALL.vgs))), (1, 2, 2, 2, 1))
    tables._ratios(SMALL, *quantities(current))
    current[0, 1, 0, 1, 40] = -1e-9
    with pytest.raises(TableBuildError, match="ID is not positive at 1 points"):
        tables._ratios(SMALL, *quantities(current))


def test_ratios_refuse_what_float16_cannot_hold():
    current = np.tile(np.exp(np.linspace(-20, -8, len(SMALL.vgs))), (1, 2, 2, 2, 1))
    parts = list(quantities(current))
    parts[2] = parts[2] * 5.9e5
    tables._ratios(SMALL, *parts)
    parts[2] = parts[2] * 1.02
    with pytest.raises(TableBuildError, match="gds_id overflows float16"):
        tables._ratios(SMALL, *parts)


def test_ratios_empty_the_leakage_region():
    current = np.tile(np.exp(np.linspace(-20, -8, len(SMALL.vgs))), (1, 2, 2, 2, 1))
    parts = list(quantities(current))

    # Leakage under the peak on one curve, a peak above weak inversion on another (as on nfet_g5v0d10v5), and a
    # curve whose gm/ID falls under half its peak only at its lowest five points
    slope = np.ones_like(current) * (25 - 0.2 * np.arange(len(SMALL.vgs)))
    slope[0, 0, 0, 0, :10] = np.linspace(1, 8, 10)
    slope[0, 1, 1, 1, :20] = np.linspace(15, 20, 20)
    slope[0, 1, 0, 1, :20] = np.concatenate([np.full(5, 2.0), np.linspace(12, 20, 15)])
    parts[1] = slope * current
    result = tables._ratios(SMALL, *parts)
    assert np.isnan(result["gm_id"][0, 0, 0, 0, :10]).all() and not np.isnan(result["gm_id"][0, 0, 0, 0, 10:]).any()
    assert not np.isnan(result["gm_id"][0, 1, 1, 1]).any()
    assert np.isnan(result["gm_id"][0, 1, 0, 1, :5]).all() and not np.isnan(result["gm_id"][0, 1, 0, 1, 5:]).any()
    assert not np.isnan(result["cgg_w"]).any()


def test_pack_keeps_every_value_and_gap():
    values = np.array([[np.nan, np.nan, 1.5, 2.25, 60000.0, -3.0, 1e-7]])
    scale = tables.curve_scale(np.array([[1e-12, 3e-4, 5e-4]]))
    assert 2 ** 14 <= 5e-4 / scale[0] <= 2 ** 15
    unpacked = lookup._unpack(tables.pack(values), values.shape, "case", "case")
    assert np.array_equal(np.isnan(unpacked), np.isnan(values))
    assert np.array_equal(unpacked[0, 2:], values[0, 2:].astype(np.float16).astype(float))


def test_trim_keeps_its_significant_bits():
    values = np.array([[np.nan, 1.0 + 2.0 ** -10, 3.14159, -2.71828, 6.0e4, 1.2e-6]])
    for bits in (8, 9, 11):
        trimmed = tables.trim(values, bits)
        mantissa, _ = np.frexp(trimmed[0, 1:])
        print(f"{bits} bits: {trimmed[0, 1:]}")
        assert np.isnan(trimmed[0, 0])
        assert np.all(np.abs(trimmed[0, 1:] / values[0, 1:] - 1) <= 2.0 ** -bits)
        assert np.array_equal(mantissa * 2.0 ** bits, np.round(mantissa * 2.0 ** bits))
    assert tables.trim(values, 9)[0, 1] == 1.0


def test_unknown_kit_stops_the_command(capsys):
    assert cli.main(["tables", "--kit", "nokit"]) == 2
    assert "no process kit 'nokit'" in capsys.readouterr().err


def test_third_area_agrees_with_the_committed_coefficient(tmp_path):
    table = lookup.load("sky130", "nfet_01v8")
    result = pelgrom.check_third_area(table.pelgrom["avt_mv_um"], tmp_path)
    print(f"nfet_01v8 A_VT {table.pelgrom['avt_mv_um']:.2f} mV um: 40 pairs at {pelgrom.THIRD_AREA} um give "
          f"{result['sigma_dvt_mv']:.3f} mV against {result['expected_dvt_mv']:.3f} mV, ratio {result['ratio']:.3f}")
    assert result["within"]


def test_third_area_bounds_decide_just_past_each_side(tmp_path):
    device = kits.device("ihp-sg13g2", "sg13_lv_nmos")
    measured = pelgrom.pair_sigma(device, 5.0, 2.0, tmp_path / "pairs", pairs=40, seed=101)["sigma_dvt_mv"]
    lower, upper = (math.sqrt(quantile / 39) for quantile in pelgrom.CHI_SQUARE_90[39])
    root = math.sqrt(10.0)
    for ratio, inside in ((lower * 0.999, False), (lower * 1.001, True), (upper * 0.999, True),
                          (upper * 1.001, False)):
        result = pelgrom.check_third_area(measured / ratio * root, tmp_path / "check", device=device)
        assert result["within"] is inside, ratio


def test_committed_coefficients_match_the_model_files():
    """A_VT of each table lies within the band of sqrt(2) times the kit's single-device sigma."""
    models = kits.SG13G2.root / "libs.tech" / "ngspice" / "models"
    for name, library in (("sg13_lv_nmos", "moslv"), ("sg13_lv_pmos", "moslv"), ("sg13_hv_nmos", "moshv"),
                          ("sg13_hv_pmos", "moshv")):
        text = (models / f"sg13g2_{library}_mismatch.lib").read_text()
        key = name.replace("sg13_", "sg13g2_") + "_delvto_mm"
        single = float(text.split(key)[1].split("=")[1].split()[0])
        coefficient = lookup.load("ihp-sg13g2", name).pelgrom["avt_mv_um"]
        print(f"{name}: A_VT {coefficient:.2f} mV um against {math.sqrt(2) * single * 1e3:.2f} from the model file")
        assert 0.8 < coefficient / (math.sqrt(2) * single * 1e3) < 1.25
