"""Pelgrom coefficients against the kits' model files."""

import dataclasses
import math
import re

import numpy as np
import pytest

from godwit import kits, pelgrom
from godwit.pelgrom import MismatchError, check_third_area, extract, fit, pair_sigma

# The band must exclude a factor of sqrt(2), which a swapped pair and single convention gives. At 200 samples
# a sigma is known to about 5%, so 0.8 to 1.25 spans about four standard errors either way.
BAND = (0.8, 1.25)


def model_value(path, name):
    match = re.search(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert match, f"{path} has no {name}"
    return float(match[1])


def nfet_01v8_geometry(width, length):
    """How the delvto line of sky130_fd_pr__nfet_01v8 in models_fet.spice scales the mismatch draw."""
    return ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))


def within(measured, hand):
    return BAND[0] <= measured / hand <= BAND[1]


@pytest.fixture(scope="module")
def nfet_01v8(tmp_path_factory):
    device = kits.device("sky130", "nfet_01v8")
    print("extracting sky130 nfet_01v8 at 200 samples")
    result = extract(device, tmp_path_factory.mktemp("nfet_01v8"), seed=1, samples=200, jobs=2)
    print(f"A_VT {result['avt_mv_um']:.2f} mV um, A_beta {result['abeta_pct_um']:.3f} % um "
          f"in {result['seconds']:.1f} s")
    return result


def test_band_rejects_a_swapped_convention():
    assert within(1.0, 1.0)
    for factor in (math.sqrt(2), 1 / math.sqrt(2), 2.0, 0.5):
        assert not within(factor, 1.0)


def test_sky130_nfet_01v8_matches_the_model_file(nfet_01v8):
    models = kits.kit("sky130").root / "libs.tech" / "combined" / "continuous"
    single = model_value(models / "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8") * 1e3
    areas = nfet_01v8["areas"]
    hand = fit(areas, [math.sqrt(2) * single * nfet_01v8_geometry(w, l) / math.sqrt(w * l) for w, l in areas])
    print(f"A_VT {nfet_01v8['avt_mv_um']:.2f} mV um against {hand:.2f} mV um from {single:.3f} mV um single")
    assert within(nfet_01v8["avt_mv_um"], hand)
    for (w, l), sigma, coefficient in zip(areas, nfet_01v8["sigma_vt_mv"], nfet_01v8["avt_area_mv_um"]):
        assert coefficient == pytest.approx(math.sqrt(2) * sigma * math.sqrt(w * l))
    assert set(nfet_01v8) >= {"avt_mv_um", "abeta_pct_um", "areas", "sigma_vt_mv", "sigma_beta_pct", "samples",
                              "seed", "corner", "temperature", "method"}
    assert (nfet_01v8["corner"], nfet_01v8["temperature"], nfet_01v8["samples"]) == ("tt", 37.0, 200)


def test_sg13g2_lv_nmos_matches_the_model_file(tmp_path):
    device = kits.device("ihp-sg13g2", "sg13_lv_nmos")
    models = kits.kit("ihp-sg13g2").root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    delvto, factuo, dw, dl = (model_value(models, f"sg13g2_lv_nmos_{name}_mm")
                              for name in ("delvto", "factuo", "dw", "dl"))
    print("extracting ihp-sg13g2 sg13_lv_nmos at 200 samples")
    result = extract(device, tmp_path, seed=1, samples=200, jobs=2)
    hand_vt = math.sqrt(2) * delvto * 1e3

    # On square devices dW/W and dL/L scale as 1/sqrt(WL), so they add to A_beta like factuo
    assert all(w == l for w, l in result["areas"])
    hand_beta = math.sqrt(2) * 100 * math.sqrt(factuo ** 2 + (dw * 1e6) ** 2 + (dl * 1e6) ** 2)
    print(f"A_VT {result['avt_mv_um']:.2f} mV um against {hand_vt:.2f}, "
          f"A_beta {result['abeta_pct_um']:.3f} % um against {hand_beta:.3f}")
    assert within(result["avt_mv_um"], hand_vt)
    assert within(result["abeta_pct_um"], hand_beta)


def test_third_area_agrees_with_the_extraction(nfet_01v8, tmp_path):
    print(f"40 pairs of nfet_01v8 at {pelgrom.THIRD_AREA} against A_VT {nfet_01v8['avt_mv_um']:.2f} mV um")
    result = check_third_area(nfet_01v8["avt_mv_um"], tmp_path)
    print(f"sigma dVT {result['sigma_dvt_mv']:.3f} mV against {result['expected_dvt_mv']:.3f} mV, "
          f"ratio {result['ratio']:.3f} in {result['bounds'][0]:.3f} to {result['bounds'][1]:.3f}")
    assert result["bounds"] == pytest.approx([0.8117, 1.1829], abs=1e-4)
    assert result["within"]


def test_third_area_needs_40_pairs(tmp_path):
    with pytest.raises(ValueError):
        check_third_area(5.0, tmp_path, pairs=20)
    with pytest.raises(ValueError):
        check_third_area(0.0, tmp_path)


def test_same_seed_repeats_and_another_seed_differs(tmp_path):
    device = kits.device("ihp-sg13g2", "sg13_lv_pmos")
    first, again, other = (pair_sigma(device, 2, 2, tmp_path / name, pairs=10, seed=seed)
                           for name, seed in (("first", 1), ("again", 1), ("other", 2)))
    print(f"sigma dVT {first['sigma_dvt_mv']:.4f}, {again['sigma_dvt_mv']:.4f} and {other['sigma_dvt_mv']:.4f} mV")
    assert first["sigma_dvt_mv"] == again["sigma_dvt_mv"]
    assert first["sigma_dbeta_pct"] == again["sigma_dbeta_pct"]
    assert first["sigma_dvt_mv"] != other["sigma_dvt_mv"]


def test_fit_of_equal_coefficients():
    assert fit([[1, 1], [4, 4]], [10.0, 2.5]) == pytest.approx(10.0)


def test_fit_of_unequal_coefficients_in_both_orders():
    expected = (1 * 10 + 0.25 * 3) / (1 + 0.25 ** 2)
    assert fit([[1, 1], [4, 4]], [10.0, 3.0]) == pytest.approx(expected)
    assert fit([[4, 4], [1, 1]], [3.0, 10.0]) == pytest.approx(expected)
    assert fit([[2, 8], [8, 2]], [1.0, 2.0]) == pytest.approx(1.5 * 4)


@pytest.mark.parametrize("areas, sigmas", [
    (None, [1.0]), ([[1, 1]], None), ([], []), ([[1, 1]], []), ([], [1.0]),
    ([[1, 1], [2, 2]], [1.0]), ([[1, 1]], [1.0, 2.0]), ([[1]], [1.0]),
    ([[1, 1]], [0.0]), ([[1, 1]], [-1.0]), ([[0, 1]], [1.0]), ([[1, -1]], [1.0]), ([[1, 1]], [math.nan]),
])
def test_fit_refuses_missing_empty_or_bad_input(areas, sigmas):
    with pytest.raises(ValueError):
        fit(areas, sigmas)


def sweep_file(folder, device, count, rows=None):
    names = pelgrom.columns(device, count)
    gate = np.round(np.arange(round((device.vgs[1] - device.vgs[0]) / pelgrom.STEP) + 1) * pelgrom.STEP, 6)
    lines = [" ".join(["v-sweep", *names])]
    for value in gate[:rows]:
        lines.append(" ".join(f"{number:.6e}" for number in [value] + [1e-6] * len(names)))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    return folder / "sweep.txt"


def test_missing_output_fails(tmp_path):
    device = kits.device("sky130", "nfet_01v8")
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)


def test_garbled_output_fails(tmp_path):
    device = kits.device("sky130", "nfet_01v8")
    path = sweep_file(tmp_path, device, 4)
    lines = path.read_text().splitlines()

    print("a word in a number column")
    path.write_text("\n".join(lines[:5] + [lines[5].replace("1.000000e-06", "garbled", 1)] + lines[6:]))
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)

    print("a short line")
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]))
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)

    print("a truncated sweep")
    sweep_file(tmp_path, device, 4, rows=50)
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)

    print("the columns of another count")
    sweep_file(tmp_path, device, 3)
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)

    print("flat currents")
    sweep_file(tmp_path, device, 4)
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pelgrom.measure(device, tmp_path, 4)


def test_failed_ngspice_run_fails(tmp_path):
    device = dataclasses.replace(kits.device("ihp-sg13g2", "sg13_lv_nmos"), subckt="nosuchcell")
    with pytest.raises(MismatchError, match=str(tmp_path)):
        pair_sigma(device, 2, 2, tmp_path, pairs=2)
    assert (tmp_path / "ngspice.log").is_file()


def test_unknown_kit_fails(tmp_path):
    device = dataclasses.replace(kits.device("sky130", "nfet_01v8"), kit="nokit")
    with pytest.raises(kits.KitError):
        extract(device, tmp_path, samples=10)
