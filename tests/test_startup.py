"""Start-up study of the SKY130 regulator."""

import math

import numpy as np
import pytest

from godwit import startup
from godwit.startup import StartupError

RAMP = 10e-6


def wave(tau=3e-6, ready=8e-6, final=1.0, nrdy_high=True, end=None):
    """VOUT rising as 1 - exp(-t / tau) from the ready time, NRDY high from 2 us until ready."""
    end = end or startup.START + RAMP + startup.AFTER
    time = np.linspace(0.0, end, 20001)
    vreg = np.clip((time - startup.START) / RAMP, 0.0, 1.0) * 1.7
    since = np.clip(time - ready, 0.0, None)
    vout = final * (1 - np.exp(-since / tau))
    nrdy = np.where((time > 2e-6) & (time < ready) & nrdy_high, vreg, 0.05)
    return {"time": time, "vin": vreg, "vreg": vreg, "vg": vreg - 0.7, "vout": vout, "nrdy": nrdy,
            "mp": np.where(time < ready, 1e-9, 1e-6), "mh": np.where(time < ready + 1e-6, 1e-6, 2e-12)}


def test_figures_match_a_hand_calculation():
    found = startup.figures(wave(), RAMP, 0.0)
    settle = 8e-6 + 3e-6 * math.log(1 / 0.01)
    assert found["held"] and found["ready_us"] == pytest.approx(7.0, abs=0.01)
    assert found["startup_us"] == pytest.approx((settle - startup.START) * 1e6, abs=0.02)
    assert found["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["mp_before_ready_ua"] == pytest.approx(1e-3)
    assert found["mh_after_ready_na"] == pytest.approx(2e-3)


def test_overshoot_is_the_peak_over_the_final_value():
    shape = wave()
    shape["vout"] = shape["vout"] + 0.03 * np.exp(-((shape["time"] - 60e-6) / 1e-6) ** 2)
    assert startup.figures(shape, RAMP, 0.0)["overshoot_mv"] == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("tau, inside", [(3e-6, True), (16.5e-6, False)])
def test_a_block_that_settles_just_too_late_fails(tau, inside):
    # With tau = 16.5 us VOUT is still 1.1% low 5 us before the end of the window
    if inside:
        startup.figures(wave(tau=tau), RAMP, 0.0)
    else:
        with pytest.raises(StartupError):
            startup.figures(wave(tau=tau), RAMP, 0.0)


def test_a_hold_never_asserted_is_reported():
    found = startup.figures(wave(nrdy_high=False), RAMP, 0.0)
    assert not found["held"]


def test_nrdy_that_never_falls_fails():
    shape = wave()
    shape["nrdy"] = shape["vreg"].copy()
    with pytest.raises(StartupError, match="never reports ready"):
        startup.figures(shape, RAMP, 0.0)


def test_a_short_run_fails():
    with pytest.raises(StartupError, match="stops before"):
        startup.figures(wave(end=50e-6), RAMP, 0.0)


def result(overshoot, error=None):
    return (None, {"error": error}) if error else (None, {"overshoot_mv": overshoot})


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_largest_overshoot_in_either_order(order):
    cases = [(("tt", "10 us", "0 A"), result(12.0)), (("ss_hot", "10 us", "0 A"), result(15.0))]
    results = dict(cases if order == 0 else cases[::-1])
    results[("tt", "1 ms", "0 A")] = result(40.0)
    assert startup.worst(results, "10 us") == ("ss_hot", "10 us", "0 A")


def test_a_failed_run_is_the_worst():
    results = {("tt", "10 us", "0 A"): result(12.0), ("ff_cold", "10 us", "4 mA"): result(0, "no settle")}
    assert startup.worst(results, "10 us") == ("ff_cold", "10 us", "4 mA")
    with pytest.raises(StartupError):
        startup.worst(results, "100 ns")


def test_a_run_without_a_probe_fails(tmp_path):
    names = ["time"] + [probe for name, probe in startup.PROBES.items() if name != "mh"]
    path = tmp_path / "startup.txt"
    path.write_text(" ".join(names) + "\n" + " ".join(["0.0"] * len(names)) + "\n")
    with pytest.raises(StartupError, match="no @m.xdut.xhold"):
        startup.read(path)
    path.write_text(" ".join(names) + "\n1.0 two\n")
    with pytest.raises(StartupError):
        startup.read(path)

