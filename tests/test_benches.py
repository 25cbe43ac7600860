"""Bench decks on stand-ins, held against hand calculation and against a net forced out of range."""

import math
import re
import subprocess

import numpy as np
import pytest

from benchrun import ROOT, errors, run
from godwit.netlist import parse

STANDIN = ROOT / "tests" / "cases" / "standin_ldo.spice"
CL = 50e-12
RDIV = 2e6
BETA = 0.5

# Stand-in values: amplifier gain 1000 with a pole at 100 Hz, output stage gain 10 into 10 kOhm
BASE = {"s_rq": 1e6, "s_gm1": 1e-3, "s_r1": 1e6, "s_c1": 1.5915e-9, "s_vset": 1.0, "s_gm2": 1e-3,
        "s_ro": 1e4, "s_gline": 0.0}


def standin(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def dc_vout(p, vin, iload):
    """Solve the stand-in's one DC equation for VOUT."""
    loop = p["s_gm2"] * p["s_gm1"] * p["s_r1"] * BETA
    drive = p["s_gm2"] * p["s_vset"] + p["s_gm2"] * p["s_gm1"] * p["s_r1"] * 0.5 - p["s_gline"] * vin - iload
    return drive / (1 / p["s_ro"] + 1 / RDIV + loop)


def dc_iq(p, vin, iload):
    vout = dc_vout(p, vin, iload)
    vg = p["s_gm1"] * p["s_r1"] * (BETA * vout - 0.5)
    return vin / p["s_rq"] + p["s_gm2"] * (p["s_vset"] - vg) - iload


def loop_gain(p, f):
    s = 2j * math.pi * f
    z1 = 1 / (1 / p["s_r1"] + s * p["s_c1"])
    zout = 1 / (1 / p["s_ro"] + s * CL + 1 / RDIV)
    return BETA * p["s_gm1"] * z1 * p["s_gm2"] * zout


def unity_crossing(p):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(p, middle)) > 1 else (low, middle)
    return low


def phase_margin(p, f):
    # Both poles lie on the real axis, so the phase is the sum of the two arctangents
    s_pole = 1 / (2 * math.pi * p["s_r1"] * p["s_c1"])
    o_pole = (1 / p["s_ro"] + 1 / RDIV) / (2 * math.pi * CL)
    return 180 - math.degrees(math.atan(f / s_pole)) - math.degrees(math.atan(f / o_pole))


def psrr_db(p, f):
    s = 2j * math.pi * f
    zout = 1 / (1 / p["s_ro"] + s * CL + 1 / RDIV)
    return 20 * math.log10(abs(-p["s_gline"] * zout / (1 + loop_gain(p, f))))


def test_dc_figures_match_hand_calculation():
    print("dc bench on the stand-in, VOUT above 1 V")
    p = standin(s_vset=1.2)
    figures, log = run("dc", STANDIN, p)
    assert not errors(log), errors(log)
    vout = dc_vout(p, 1.7, 0)
    assert vout > 1.0
    assert figures["vout_error_mv"] == pytest.approx((vout - 1) * 1e3, rel=1e-3)
    assert figures["vout_abs_error_mv"] == pytest.approx(abs(vout - 1) * 1e3, rel=1e-3)
    assert figures["iq_ua"] == pytest.approx(dc_iq(p, 1.7, 0) * 1e6, rel=1e-3)


def test_dc_error_keeps_its_sign_below_1v():
    print("dc bench on the stand-in, VOUT below 1 V and a load of 1 mA")
    p = standin(s_vset=0.9)
    figures, log = run("dc", STANDIN, p | {"iload": 1e-3})
    assert not errors(log), errors(log)
    vout = dc_vout(p, 1.7, 1e-3)
    assert vout < 1.0
    assert figures["vout_error_mv"] == pytest.approx((vout - 1) * 1e3, rel=1e-3)
    assert figures["vout_abs_error_mv"] == pytest.approx((1 - vout) * 1e3, rel=1e-3)
    # The load current is taken off, so Iq is the stand-in's own draw
    assert figures["iq_ua"] == pytest.approx(dc_iq(p, 1.7, 1e-3) * 1e6, rel=1e-3)


def test_loop_figures_match_hand_calculation():
    print("loop bench on the stand-in")
    p = standin()
    figures, log = run("loop", STANDIN, p | {"iload": 1e-3})
    assert not errors(log), errors(log)
    ugf = unity_crossing(p)
    print(f"hand: ugf {ugf:.4g} Hz, pm {phase_margin(p, ugf):.2f} deg; bench: {figures}")
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(phase_margin(p, ugf), abs=1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(loop_gain(p, 10))), abs=0.1)


def test_loop_margin_moves_the_right_way():
    print("loop bench on the stand-in with a ten times larger output pole")
    p = standin(s_ro=1e3, s_gm2=1e-2)
    figures, log = run("loop", STANDIN, p)
    assert not errors(log), errors(log)
    ugf = unity_crossing(p)
    assert phase_margin(p, ugf) > 60
    assert figures["pm_deg"] == pytest.approx(phase_margin(p, ugf), abs=1.0)


def test_loop_without_a_crossing_prints_no_margin():
    print("loop bench on a stand-in whose loop gain never reaches 0 dB")
    p = standin(s_gm1=1e-7)
    figures, log = run("loop", STANDIN, p)
    assert abs(loop_gain(p, 1)) < 1
    assert "pm_deg" not in figures and "ugf_hz" not in figures
    assert "failed" in log


def test_psrr_matches_hand_calculation():
    print("psrr bench on the stand-in with a supply path of 1 uS")
    p = standin(s_gline=1e-6)
    figures, log = run("psrr", STANDIN, p)
    assert not errors(log), errors(log)
    assert figures["psrr_1k_db"] == pytest.approx(psrr_db(p, 1e3), abs=0.1)
    assert figures["psrr_100k_db"] == pytest.approx(psrr_db(p, 1e5), abs=0.1)


def test_load_regulation_matches_hand_calculation():
    print("load bench on the stand-in")
    p = standin()
    figures, log = run("load", STANDIN, p)
    assert not errors(log), errors(log)
    expected = (dc_vout(p, 1.7, 0) - dc_vout(p, 1.7, 4e-3)) * 1e3
    assert expected > 0
    assert figures["load_reg_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_regulation_in_both_directions(sign):
    print(f"line bench on the stand-in, VOUT {'falls' if sign > 0 else 'rises'} with VIN")
    p = standin(s_gline=sign * 2e-5)
    figures, log = run("line", STANDIN, p)
    assert not errors(log), errors(log)
    points = [dc_vout(p, vin, 4e-3) for vin in (1.5, 1.7, 1.9)]
    assert (points[2] - points[0]) * sign < 0
    assert figures["line_reg_mv"] == pytest.approx((max(points) - min(points)) * 1e3, rel=1e-3)


def test_line_regulation_takes_the_corner_point_when_it_is_widest():
    print("line bench at a corner VIN outside 1.5 V to 1.9 V")
    p = standin(s_gline=2e-5)
    figures, log = run("line", STANDIN, p, vdd=2.1)
    assert not errors(log), errors(log)
    points = [dc_vout(p, vin, 4e-3) for vin in (1.5, 2.1, 1.9)]
    assert figures["line_reg_mv"] == pytest.approx((max(points) - min(points)) * 1e3, rel=1e-3)
    assert figures["line_reg_mv"] > abs(dc_vout(p, 1.9, 4e-3) - dc_vout(p, 1.5, 4e-3)) * 1e3


# Transient benches with the loop held open (gm1 = 0), so that only CL and the divider act: after an edge
# VOUT moves exponentially with tau = RDIV CL, which at the edges' 100 ns is dV = dI t / CL.
TAU = RDIV * CL


def open_loop_vout(start, end, since):
    return end + (start - end) * math.exp(-since / TAU)


def test_step_figures_match_hand_calculation():
    print("step bench on the stand-in with the loop open, 1 uA to 1.25 uA")
    ilow, ihigh = 1e-6, 1.25e-6
    p = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=ilow * 1e6 + 0.5)
    figures, log = run("step", STANDIN, p | {"ilow": ilow, "ihigh": ihigh}, seconds=120)
    assert not errors(log), errors(log)

    # The edges are ramps of 100 ns, taken at their middles
    low = 1.0 - (ihigh - ilow) * RDIV
    high = open_loop_vout(1.0, low, 59.9e-6 - 20.05e-6)
    dip = open_loop_vout(1.0, low, 60.05e-6 - 20.05e-6)
    back = open_loop_vout(dip, 1.0, 100e-6 - 60.05e-6)
    band = 0.01 * high
    settle = -TAU * math.log((high - low + band) / (1.0 - low)) + 0.05e-6
    print(f"hand: droop {(1 - dip) * 1e3:.2f} mV, settle {settle * 1e6:.2f} us, rise {(back - high) * 1e3:.2f} mV; "
          f"bench {figures}")
    assert figures["droop_mv"] == pytest.approx((1.0 - dip) * 1e3, rel=0.01)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, rel=0.01)
    assert figures["rise_mv"] == pytest.approx((back - high) * 1e3, rel=0.01)


def test_step_droop_is_the_charge_lost_over_cl():
    print("step bench on the stand-in with the loop open and no divider drift, short window")
    ilow, ihigh = 1e-6, 1.1e-6
    p = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=ilow * 1e6 + 0.5)
    figures, _ = run("step", STANDIN, p | {"ilow": ilow, "ihigh": ihigh}, seconds=120)

    # Over 40 us the divider takes back about a fifth of the charge, so dI t / CL bounds the dip from above
    bound = (ihigh - ilow) * (60.05e-6 - 20.05e-6) / CL * 1e3
    assert 0.75 * bound < figures["droop_mv"] < bound


def test_unload_figures_match_hand_calculation():
    print("unload bench on the stand-in with the loop open, 0.1 uA to 0")
    ihigh = 0.1e-6
    p = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=ihigh * 1e6 + 0.5)
    figures, log = run("unload", STANDIN, p | {"ihigh": ihigh}, seconds=120)
    assert not errors(log), errors(log)
    top = 1.0 + ihigh * RDIV
    final = open_loop_vout(1.0, top, 199.9e-6 - 20.05e-6)
    recovery = -TAU * math.log((top - final + 0.01) / (top - 1.0)) + 0.05e-6
    print(f"hand: overshoot {(final - 1) * 1e3:.2f} mV, recovery {recovery * 1e6:.2f} us; bench {figures}")
    assert figures["unload_overshoot_mv"] == pytest.approx((final - 1.0) * 1e3, rel=0.01)
    assert figures["unload_recovery_us"] == pytest.approx(recovery * 1e6, rel=0.01)


def test_transient_benches_report_zero_inside_the_band():
    print("step and unload benches on the stand-in with a stiff loop")
    p = standin(s_ro=1e12, s_gm1=1e-2, s_c1=1e-15)
    figures, log = run("unload", STANDIN, p | {"ihigh": 1e-6}, seconds=120)
    assert not errors(log), errors(log)
    assert figures["unload_recovery_us"] == 0.0 and figures["unload_overshoot_mv"] < 1.0


# Step from rest and release and return

def test_rest_step_droop_is_the_charge_lost_over_cl():
    print("rest_step bench on the stand-in with the loop open, 0 to 0.25 uA")
    ihigh = 0.25e-6
    p = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=0.5)
    figures, log = run("rest_step", STANDIN, p | {"ihigh": ihigh}, seconds=120)
    assert not errors(log), errors(log)

    # VOUT sits at 1 V through the 80 us at 0 A and falls for the 40 us after the edge's middle
    dip = open_loop_vout(1.0, 1.0 - ihigh * RDIV, 120e-6 - 80.05e-6)
    bound = ihigh * (120e-6 - 80.05e-6) / CL
    print(f"hand: droop {(1 - dip) * 1e3:.2f} mV, charge bound {bound * 1e3:.2f} mV; bench {figures}")
    assert figures["v_before"] == pytest.approx(1.0, abs=1e-5)
    assert figures["droop_mv"] == pytest.approx((1.0 - dip) * 1e3, rel=0.01)
    assert 0.75 * bound * 1e3 < figures["droop_mv"] < bound * 1e3


# With r1 and ro nearly open the loop integrates, and VOUT rings at w = sqrt(gm1 gm2 BETA / (c1 CL)) with
# a decay of 1 / (2 RDIV CL). Half a period is 1.09 us, close to the 1.1 us from the release to the return,
# so at the return the pass current has swung to about -ihigh and the dip is about twice that of one step.
RING = standin(s_gm1=1e-3, s_gm2=1e-3, s_c1=1.2e-9, s_r1=1e12, s_ro=1e12, s_vset=1.0)
EDGE = 100e-9


def ring_vout(p, edges, times):
    """VOUT of the integrating stand-in at the given times, for load edges (start, change) of 100 ns."""
    stiffness = p["s_gm1"] * p["s_gm2"] * BETA / p["s_c1"]
    decay = (1 / p["s_ro"] + 1 / RDIV) / (2 * CL)
    omega = math.sqrt(stiffness / CL - decay ** 2)
    pole = complex(-decay, omega)
    vout = np.ones_like(times)

    # Each edge is a ramp of load current, so its response is the impulse response integrated over the ramp
    for start, change in edges:
        late = np.clip(times - start, 0.0, None)
        early = np.clip(times - start - EDGE, 0.0, None)
        swing = (np.exp(pole * late) - np.exp(pole * early)) / pole
        vout -= change / (EDGE * CL * omega) * swing.imag
    return vout


def test_restep_dip_is_twice_the_step_from_rest_on_a_ringing_loop():
    print("rest_step and restep benches on the stand-in with an integrating loop, 0 to 10 uA")
    ihigh = 10e-6
    rest_figures, log = run("rest_step", STANDIN, RING | {"ihigh": ihigh}, seconds=120)
    assert not errors(log), errors(log)
    restep_figures, log = run("restep", STANDIN, RING | {"ihigh": ihigh}, seconds=120)
    assert not errors(log), errors(log)

    after_step = np.linspace(80e-6, 120e-6, 400001)
    after_return = np.linspace(21.1e-6, 60e-6, 400001)
    rest_step_hand = (1.0 - ring_vout(RING, [(80e-6, ihigh)], after_step).min()) * 1e3
    restep_hand = (1.0 - ring_vout(RING, [(20e-6, -ihigh), (21.1e-6, ihigh)], after_return).min()) * 1e3
    print(f"hand: rest_step {rest_step_hand:.2f} mV, restep {restep_hand:.2f} mV; "
          f"bench: rest_step {rest_figures}, restep {restep_figures}")
    assert rest_figures["droop_mv"] == pytest.approx(rest_step_hand, rel=0.01)
    assert restep_figures["droop_mv"] == pytest.approx(restep_hand, rel=0.01)
    assert restep_figures["droop_mv"] == pytest.approx(2 * rest_figures["droop_mv"], rel=0.02)


# A stand-in whose VOUT is a set waveform dips 300 mV somewhere and 50 mV later inside the window, so the
# figure is 300 mV exactly when the bench counts the deep dip
DIPS = ROOT / "tests" / "cases" / "standin_dips.spice"
LATER = {"rest_step": (90e-6, 92e-6, 0.05), "restep": (30e-6, 32e-6, 0.05)}
DEEP = [
    ("rest_step", "well before the step", (40e-6, 42e-6), False),
    ("rest_step", "just before the step", (79e-6, 79.8e-6), False),
    ("rest_step", "on the step's edge", (80e-6, 80.1e-6), True),
    ("restep", "before the release", (10e-6, 12e-6), False),
    ("restep", "on the release edge", (20e-6, 20.1e-6), False),
    ("restep", "while the load is off", (20.3e-6, 21.05e-6), False),
    ("restep", "on the return edge", (21.1e-6, 21.2e-6), True),
]


def dips(first, second):
    """Parameters of the dips stand-in for two dips, each (start, end, depth), the first one earlier."""
    params = {}
    for order, (start, end, depth) in (("first", first), ("second", second)):
        params |= {f"s_{order}_start": start, f"s_{order}_end": end, f"s_{order}_depth": depth}
    return params


@pytest.mark.parametrize("bench, where, span, counts", DEEP, ids=[f"{row[0]} {row[1]}" for row in DEEP])
def test_droop_counts_only_the_dips_after_the_edge(bench, where, span, counts):
    print(f"{bench} bench on a stand-in that dips 300 mV {where} and 50 mV at {LATER[bench][0] * 1e6:g} us")
    figures, log = run(bench, DIPS, dips((*span, 0.3), LATER[bench]), seconds=120)
    assert not errors(log), errors(log)
    print(f"bench {figures}")
    assert figures["v_before"] == pytest.approx(1.0, abs=1e-9)
    assert figures["droop_mv"] == pytest.approx(300.0 if counts else 50.0, abs=1e-3)


# Load pulse train: 15 pulses from 2 us, each 1 us at ihigh between edges of 100 ns and followed by 1 us at
# 0 A. The last edge starts at 33.9 us, and the recovery is counted from there.
OPEN_LOOP = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=0.5)
LAST_EDGE = 33.9e-6


def train_edges(ihigh, hold=1e-6):
    """Load edges (start, change) of the pulse train with the given hold at each level."""
    return [(2e-6 + (2 * hold + 2 * EDGE) * pulse + delay, change)
            for pulse in range(15) for delay, change in ((0.0, ihigh), (hold + EDGE, -ihigh))]


def open_loop_train_vout(edges, times):
    """VOUT of the open-loop stand-in at the given times, for load edges (start, change) of 100 ns from 1 V."""
    vout = np.ones_like(times)

    # Each edge is a ramp of load current into RDIV and CL, less the same ramp 100 ns later
    for start, change in edges:
        for delay, sign in ((0.0, 1), (EDGE, -1)):
            since = np.clip(times - start - delay, 0.0, None)
            vout -= sign * change / EDGE * RDIV * (since + TAU * np.expm1(-since / TAU))
    return vout


def train_figures(times, vout, hold=1e-6):
    """Droop in mV and recovery in us of a train from 1 V, taken as the bench takes them."""
    period = 2 * hold + 2 * EDGE
    last_edge = 2e-6 + 14 * period + EDGE + hold
    train = (times >= 2e-6) & (times <= 2e-6 + 15 * period)
    outside = np.nonzero((np.abs(vout - 1.0) > 0.01) & (times > last_edge))[0]
    last = times[outside[-1]] if len(outside) else last_edge
    return (1.0 - vout[train].min()) * 1e3, (last - last_edge) * 1e6


# (ihigh, hold): back inside the band, and still outside at the end, at the hold of 1 us and at 0.7 us
TRAIN_CASES = {
    "back inside the band": (40e-9, 1e-6),
    "still outside at the end": (100e-9, 1e-6),
    "0.7 us at each level": (100e-9, 0.7e-6),
}


@pytest.mark.parametrize("case", TRAIN_CASES)
def test_pulse_train_figures_match_hand_calculation(case):
    ihigh, hold = TRAIN_CASES[case]
    print(f"pulse_train bench on the stand-in with the loop open, 15 pulses of 0 to {ihigh * 1e9:g} nA, "
          f"{hold * 1e6:g} us at each level")
    figures, log = run("pulse_train", STANDIN, OPEN_LOOP | {"ihigh": ihigh, "hold": hold}, seconds=120)
    assert not errors(log), errors(log)

    # The run ends 30.1 us after the start of the last edge (33.9 us at the hold of 1 us)
    last_edge = 2e-6 + 14 * (2 * hold + 2 * EDGE) + EDGE + hold
    stop = last_edge + 30.1e-6

    # Superpose the ramps on a grid of 0.1 ns
    times = np.linspace(0.0, stop, round(stop / 1e-10) + 1)
    vout = open_loop_train_vout(train_edges(ihigh, hold), times)
    droop, recovery = train_figures(times, vout, hold)
    end = np.interp(stop - 0.1e-6, times, vout)
    print(f"hand: droop {droop:.4f} mV, recovery {recovery:.3f} us, VOUT at {(stop - 0.1e-6) * 1e6:.1f} us {end:.6f} V; "
          f"bench {figures}")
    assert figures["v_before"] == pytest.approx(1.0, abs=1e-5)
    assert figures["pulse_train_droop_mv"] == pytest.approx(droop, rel=0.01)
    assert figures["pulse_train_recovery_us"] == pytest.approx(recovery, rel=0.01)
    assert figures["v_before"] - figures["v_end"] == pytest.approx(1.0 - end, rel=0.01)

    # Check that the recovery is a time inside the run, or else the run's last point less the last edge
    if 1.0 - end < 0.01:
        assert 5 < recovery < 20
    else:
        assert figures["pulse_train_recovery_us"] == pytest.approx(30.1, abs=1e-6)


def recovery_after(end, depth):
    """Recovery in us that a dip or rise of the dips stand-in sets, from the time it passes 10 mV on its way back."""
    return (end - 20e-9 * 0.01 / abs(depth) - LAST_EDGE) * 1e6


# A 300 mV dip before the first edge or after the train's end at 35 us leaves the droop to a 50 mV dip inside
# the train. A dip that ends before the last edge sets no recovery.
TRAIN_WINDOWS = {
    "before the first edge": ((1.92e-6, 1.98e-6, 0.3), (32e-6, 33.85e-6, 0.05), 50.0, 0.0),
    "after the train": ((20e-6, 21e-6, 0.05), (35.1e-6, 36e-6, 0.3), 50.0, recovery_after(36e-6, 0.3)),
}


@pytest.mark.parametrize("where", TRAIN_WINDOWS)
def test_pulse_train_droop_and_recovery_windows(where):
    first, second, droop, recovery = TRAIN_WINDOWS[where]
    print(f"pulse_train bench on a stand-in that dips 300 mV {where}")
    figures, log = run("pulse_train", DIPS, dips(first, second), seconds=120)
    assert not errors(log), errors(log)
    print(f"bench {figures}, recovery expected {recovery:.4f} us")
    assert figures["v_before"] == pytest.approx(1.0, abs=1e-9)
    assert figures["pulse_train_droop_mv"] == pytest.approx(droop, abs=1e-3)

    # The bench's last point outside the band lies within its 2 ns step before the crossing
    assert figures["pulse_train_recovery_us"] == pytest.approx(recovery, abs=0.002)


def test_pulse_train_recovery_band_is_10_mv():
    print("pulse_train bench on a stand-in that dips 10.5 mV at 40 us and 9.5 mV at 50 us, after the last edge")
    figures, log = run("pulse_train", DIPS, dips((40e-6, 42e-6, 0.0105), (50e-6, 52e-6, 0.0095)), seconds=120)
    assert not errors(log), errors(log)
    print(f"bench {figures}")

    # Counting the 9.5 mV dip would move the recovery to about 18 us
    assert figures["pulse_train_recovery_us"] == pytest.approx(recovery_after(42e-6, 0.0105), abs=0.002)


# Two dips or two rises inside the train, 300 mV and 100 mV in either order. A negative depth makes a rise.
TRAIN_WORST = {
    "deeper dip first": (0.3, 0.1),
    "deeper dip second": (0.1, 0.3),
    "higher rise first": (-0.3, -0.1),
    "higher rise second": (-0.1, -0.3),
}


@pytest.mark.parametrize("order", TRAIN_WORST)
def test_pulse_train_takes_the_worst_of_two(order):
    first, second = TRAIN_WORST[order]
    print(f"pulse_train bench on a stand-in with the {order}, {abs(first) * 1e3:g} mV at 10 us and "
          f"{abs(second) * 1e3:g} mV at 20 us")
    figures, log = run("pulse_train", DIPS, dips((10e-6, 11e-6, first), (20e-6, 21e-6, second)), seconds=120)
    assert not errors(log), errors(log)
    print(f"bench {figures}")
    worst = max(first, second, key=abs)
    assert figures["pulse_train_droop_mv"] == pytest.approx(max(worst, 0.0) * 1e3, abs=1e-3)
    assert figures["v_peak"] == pytest.approx(1.0 - min(worst, 0.0), abs=1e-6)
    assert figures["pulse_train_recovery_us"] == 0.0


# Start-up on a second-order stand-in: VOUT follows 0.6 VIN through R and L into CL

STARTUP = ROOT / "tests" / "cases" / "standin_startup.spice"
BOLTZMANN = 1.380649e-23


def second_order(vdd, gain, resistance, inductance, ramp=10e-6, start=1e-6, end=100e-6, steps=400000):
    """VOUT of the stand-in over time, from its step response integrated along the ramp."""
    time = np.linspace(0.0, end, steps + 1)
    since = np.clip(time - start, 0.0, None)
    if inductance:
        omega = 1 / math.sqrt(inductance * CL)
        zeta = resistance / 2 * math.sqrt(CL / inductance)
        damped = omega * math.sqrt(1 - zeta ** 2)
        step = 1 - np.exp(-zeta * omega * since) * (np.cos(damped * since)
                                                    + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * since))
    else:
        step = 1 - np.exp(-since / (resistance * CL))

    # Ramp response: the running integral of the step response, less its copy delayed by the ramp
    integral = np.concatenate([[0.0], np.cumsum((step[1:] + step[:-1]) / 2 * np.diff(time))])
    delayed = np.interp(time - ramp, time, integral, left=0.0)
    return time, gain * vdd / ramp * (integral - delayed)


def startup_figures(time, vout, start=1e-6):
    final = vout[time >= 95e-6].mean()
    outside = np.nonzero((np.abs(vout - final) > 0.01 * final) & (time > start))[0]
    last = time[outside[-1]] if len(outside) else start
    return (last - start) * 1e6, (vout[time >= start].max() - final) * 1e3


@pytest.mark.parametrize("inductance, resistance", [(0.0, 100e3), (12.7e-3, 9.56e3)])
def test_startup_figures_match_hand_calculation(inductance, resistance):
    print(f"startup bench on the stand-in, R = {resistance:g} Ohm, L = {inductance:g} H")
    p = {"s_gain": 0.6, "s_r": resistance, "s_l": inductance}
    figures, log = run("startup", STARTUP, p, seconds=120)
    assert not errors(log), errors(log)
    startup, overshoot = startup_figures(*second_order(1.7, 0.6, resistance, inductance))
    print(f"hand: start-up {startup:.2f} us, overshoot {overshoot:.2f} mV; bench {figures}")
    assert figures["startup_us"] == pytest.approx(startup, rel=0.01, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(overshoot, rel=0.01, abs=0.05)


def test_startup_prints_nothing_before_the_block_settles():
    print("startup bench on a stand-in with a 50 us time constant")
    figures, log = run("startup", STARTUP, {"s_gain": 0.6, "s_r": 1e6, "s_l": 0.0}, seconds=120)
    assert not errors(log), errors(log)
    assert "startup_us" not in figures and "overshoot_mv" not in figures


# Output noise of the linear stand-in: every resistor's thermal current noise, carried to VOUT by a nodal
# solution of the stand-in at 27 C

def output_noise(p, f):
    s = 2j * math.pi * f
    nodes = ("vg", "vout", "vfb")
    matrix = np.array([
        [1 / p["s_r1"] + s * p["s_c1"], 0, -p["s_gm1"]],
        [p["s_gm2"], 1 / p["s_ro"] + s * CL + 1 / RDIV * 2, -2 / RDIV],
        [0, -2 / RDIV, 4 / RDIV],
    ], dtype=complex)
    sources = {"r1": ({"vg": 1}, p["s_r1"]), "ro": ({"vout": 1}, p["s_ro"]),
               "rd1": ({"vout": 1, "vfb": -1}, RDIV / 2), "rd2": ({"vfb": 1}, RDIV / 2)}
    total = 0.0
    for injected, resistance in sources.values():
        drive = np.array([injected.get(node, 0) for node in nodes], dtype=complex)
        gain = np.linalg.solve(matrix, drive)[1]
        total += abs(gain) ** 2 * 4 * BOLTZMANN * 300.15 / resistance
    return math.sqrt(total)


def test_noise_figures_match_hand_calculation():
    print("noise bench on the stand-in")
    p = standin(s_ro=1e5)
    figures, log = run("noise", STANDIN, p | {"iload": 0.0})
    assert not errors(log), errors(log)
    hand = {name: output_noise(p, f) * 1e9 for name, f in (("noise_100_nv", 100), ("noise_100k_nv", 1e5))}
    print(f"hand: {hand}; bench {figures}")
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("bench", ["dc", "loop", "psrr", "load", "line", "step", "unload", "rest_step", "restep",
                                   "pulse_train", "startup", "noise"])
def test_bench_without_the_circuit_fails(bench, tmp_path):
    print(f"{bench} bench with an empty stand-in file")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    figures, log = run(bench, empty, BASE)
    assert errors(log)
    assert not {"iq_ua", "pm_deg", "psrr_1k_db", "load_reg_mv", "line_reg_mv", "droop_mv", "settle_us", "rise_mv",
                "unload_overshoot_mv", "unload_recovery_us", "pulse_train_droop_mv", "pulse_train_recovery_us",
                "startup_us", "overshoot_mv", "noise_100_nv", "noise_100k_nv"} & set(figures)


# The nets that every bench holds within -0.1 V to VIN + 0.1 V

NETS = ROOT / "benches" / "ldo_nets.inc"
FORCED = "xdut.xbias.nr"


def listed_nets():
    """The nets of benches/ldo_nets.inc, in order. Any other line that names the list fails."""
    nets = []
    for line in NETS.read_text().splitlines():
        if "block_nets" not in line:
            continue
        match = re.fullmatch(r"set block_nets = \( (\$block_nets )?([\w. ]+) \)", line.strip())
        assert match, f"{NETS.name}: can't read '{line}'"
        assert bool(match[1]) == bool(nets), f"{NETS.name}: '{line}' must extend the list exactly when one is set"
        nets += match[2].split()
    assert nets, f"{NETS.name} sets no nets"
    return nets


def inner_nets(subckts, cell, prefix=""):
    """Every net inside the cell and its subcircuits, named as ngspice names them, less the cell's ports."""
    ports = {port.lower() for port in subckts[cell].ports}
    items = subckts[cell].devices + subckts[cell].instances
    nets = {prefix + node.lower() for item in items for node in item.nodes if node.lower() not in ports}
    for instance in subckts[cell].instances:
        nets |= inner_nets(subckts, instance.model, f"{prefix}{instance.name.lower()}.")
    return nets


def test_the_benches_hold_every_net_of_the_schematics():
    print("netlisting the schematics with xschem, against the nets that the benches hold")
    subprocess.run(["make", "-s", "-B", "netlist"], cwd=ROOT, check=True, capture_output=True)
    block = parse(ROOT / "design" / "sky130" / "ldo.spice")
    listed = listed_nets()
    print(f"{len(listed)} nets listed")
    assert len(set(listed)) == len(listed), "a net is listed twice"

    # VIN bounds the range, VREF and VSS are the benches' own sources, and VSENSE meets VOUT in every bench
    # (in the loop bench through the probe's 0 V source), so VOUT is the one port that is probed
    assert block["ldo"].ports == ["VIN", "VOUT", "VSENSE", "VREF", "VSS"]
    drawn = {f"xdut.{net}" for net in inner_nets(block, "ldo")} | {"vout"}
    assert not drawn - set(listed), f"nets of the schematics that the benches do not hold: {sorted(drawn - set(listed))}"
    assert not set(listed) - drawn, f"listed nets that the schematics lack: {sorted(set(listed) - drawn)}"
    assert FORCED in listed


# Every bench at a sound point of its stand-in: the stand-in, its parameters, and every figure that the bench prints
STEP = standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=1.5) | {"ilow": 1e-6, "ihigh": 1.25e-6}
BENCHES = {
    "dc": (STANDIN, BASE, ["iq_ua", "vout_error_mv", "vout_abs_error_mv", "vreg_v", "vg_v", "drop_mv"]),
    "loop": (STANDIN, BASE, ["gain_db", "ugf_hz", "pm_deg"]),
    "psrr": (STANDIN, standin(s_gline=1e-6), ["psrr_1k_db", "psrr_100k_db"]),
    "load": (STANDIN, BASE, ["vout_0_v", "vout_4m_v", "vreg_4m_v", "vg_4m_v", "load_reg_mv"]),
    "line": (STANDIN, standin(s_gline=2e-5),
             ["vout_corner_v", "vout_1v5_v", "vreg_1v5_v", "vg_1v5_v", "vout_1v9_v", "line_reg_mv"]),
    "step": (STANDIN, STEP, ["v_before", "v_dip", "v_high", "v_peak", "droop_mv", "settle_us", "rise_mv"]),
    "unload": (STANDIN, standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=0.6) | {"ihigh": 0.1e-6},
               ["v_before", "v_peak", "v_final", "unload_overshoot_mv", "unload_recovery_us"]),
    "rest_step": (STANDIN, standin(s_gm1=0.0, s_ro=1e12, s_gm2=1e-6, s_vset=0.5) | {"ihigh": 0.25e-6},
                  ["v_before", "v_dip", "droop_mv"]),
    "restep": (STANDIN, RING | {"ihigh": 10e-6}, ["v_before", "v_dip", "droop_mv"]),
    "pulse_train": (STANDIN, OPEN_LOOP | {"ihigh": 40e-9},
                    ["v_before", "v_dip", "v_peak", "v_end", "pulse_train_droop_mv", "pulse_train_recovery_us"]),
    "startup": (STARTUP, {"s_gain": 0.6, "s_r": 100e3, "s_l": 0.0},
                ["v_final", "v_peak", "v_late", "v_end", "startup_us", "overshoot_mv"]),
    "noise": (STANDIN, standin(s_ro=1e5) | {"iload": 0.0}, ["noise_100_nv", "noise_100k_nv"]),
}

# The forced net as gain x VIN + offset: 10 mV inside and outside each end of the range
INSIDE = {"just above -0.1 V": (0, -0.09), "just below VIN + 0.1 V": (1, 0.09)}
OUTSIDE = {"below -0.1 V": (0, -0.11), "above VIN + 0.1 V": (1, 0.11)}


def run_forced(bench, gain=0, offset=0, ramp=0):
    netlist, params, _ = BENCHES[bench]
    forced = {"s_force_gain": gain, "s_force_offset": offset, "s_force_ramp": ramp}
    return run(bench, netlist, params | forced, seconds=120)


@pytest.fixture(scope="module")
def sound():
    """Each bench's figures at a sound point, where the forced net sits at 0 V."""
    found = {}
    for bench, (_, _, names) in BENCHES.items():
        print(f"{bench} bench on its stand-in at a sound point")
        figures, log = run_forced(bench)
        assert not errors(log), errors(log)
        assert "lies outside" not in log
        assert set(names) <= set(figures), f"{bench} printed {sorted(figures)}"
        found[bench] = figures
    return found


@pytest.mark.parametrize("where", INSIDE)
@pytest.mark.parametrize("bench", BENCHES)
def test_a_net_just_inside_the_range_leaves_the_figures_alone(bench, where, sound):
    print(f"{bench} bench with {FORCED} {where}")
    figures, log = run_forced(bench, *INSIDE[where])
    assert not errors(log), errors(log)
    assert "lies outside" not in log
    assert figures == sound[bench]


@pytest.mark.parametrize("where", OUTSIDE)
@pytest.mark.parametrize("bench", BENCHES)
def test_a_net_outside_the_range_voids_the_run(bench, where, sound):
    print(f"{bench} bench with {FORCED} {where}")
    figures, log = run_forced(bench, *OUTSIDE[where])
    print(f"printed {figures}, errors {errors(log)[:2]}")
    assert f"{FORCED} lies outside -0.1 V to VIN + 0.1 V" in log
    assert errors(log)
    assert not set(BENCHES[bench][2]) & set(figures)


def test_startup_leaves_the_ramp_out():
    print(f"startup bench with {FORCED} at -0.3 V while VIN ramps and at 0 V before and after")
    figures, log = run_forced("startup", ramp=-0.3)
    assert not errors(log), errors(log)
    assert "lies outside" not in log
    figures_sound, _ = run_forced("startup")
    assert figures == figures_sound


def test_a_net_that_ngspice_lacks_voids_the_run(tmp_path):
    print("dc bench on a stand-in without the hold cell, so that xdut.xhold.rdy does not exist")
    lacking = tmp_path / "standin_lacking.spice"
    text = STANDIN.read_text().replace('.include "standin_nets.spice"', f'.include "{STANDIN.parent / "standin_nets.spice"}"')
    assert "xhold vss standin_hold\n" in text
    lacking.write_text(text.replace("xhold vss standin_hold\n", ""))
    figures, log = run("dc", lacking, BASE)
    assert "xdut.xhold.rdy lies outside" in log
    assert errors(log)
    assert not set(BENCHES["dc"][2]) & set(figures)
