"""Agreement of the loop equations with ngspice."""

import math

import pytest

from godwit import agreement, loop
from godwit.agreement import AgreementError

POINT = {"gain_db": 80.0, "ugf_hz": 200e3, "pm_deg": 70.0}


def shifted(name, value):
    changed = dict(POINT)
    changed[name] = value
    return changed


def verdict(engine_point, spice_point=POINT):
    rows, _ = agreement.compare({("tt", "10u"): engine_point}, {("tt", "10u"): spice_point})
    return {row[2]: row[7] for row in rows}


# Tolerances

@pytest.mark.parametrize("name, inside, outside", [
    ("gain_db", (77.01, 82.99), (76.99, 83.01)),
    ("ugf_hz", (140.1e3, 259.9e3), (139.9e3, 260.1e3)),
    ("pm_deg", (60.01, 79.99), (59.99, 80.01)),
])
def test_each_tolerance_holds_just_inside_and_fails_just_past(name, inside, outside):
    for value in inside:
        assert verdict(shifted(name, value))[name], value
    for value in outside:
        assert not verdict(shifted(name, value))[name], value
    assert all(agrees for figure, agrees in verdict(shifted(name, outside[0])).items() if figure != name)


def test_worst_point_is_found_in_either_order():
    engine = {("tt", "10u"): shifted("pm_deg", 75.0), ("ss", "4m"): shifted("pm_deg", 62.0)}
    spice = {("tt", "10u"): POINT, ("ss", "4m"): POINT}
    _, worst = agreement.compare(engine, spice)
    assert worst["pm_deg"][:2] == ("ss", "4m")
    engine = {("tt", "10u"): shifted("pm_deg", 62.0), ("ss", "4m"): shifted("pm_deg", 75.0)}
    _, worst = agreement.compare(engine, spice)
    assert worst["pm_deg"][:2] == ("tt", "10u")
    engine = {("tt", "10u"): shifted("ugf_hz", 150e3), ("ss", "4m"): shifted("ugf_hz", 240e3)}
    _, worst = agreement.compare(engine, spice)
    assert worst["ugf_hz"][:2] == ("tt", "10u")


def test_missing_results_fail():
    with pytest.raises(AgreementError, match="ngspice has no result at ss, 4m"):
        agreement.compare({("tt", "10u"): POINT, ("ss", "4m"): POINT}, {("tt", "10u"): POINT})
    with pytest.raises(AgreementError, match="the engine has no result"):
        agreement.compare({}, {("tt", "10u"): POINT})
    partial = {key: value for key, value in POINT.items() if key != "pm_deg"}
    with pytest.raises(AgreementError, match="ngspice has no pm_deg"):
        agreement.compare({("tt", "10u"): POINT}, {("tt", "10u"): partial})


@pytest.mark.parametrize("text, says", [
    ("gain_db = 7.2e+01\nugf_hz = 2.1e+05\n", "no pm_deg"),
    ("gain_db = 7.2e+01\nugf_hz = 2.1e+05\npm_deg = nan\n", "not finite"),
    ("gain_db = 7.2e+01\nugf_hz = 2.1e+0x5\npm_deg = 70\n", "not a number"),
    ("", "no gain_db, ugf_hz, pm_deg"),
])
def test_unreadable_ngspice_results_fail(text, says):
    with pytest.raises(AgreementError, match=says):
        agreement.read(text, "case")


def test_readable_ngspice_result():
    assert agreement.read("gain_db = 7.2e+01\nugf_hz = 2.1e+05\npm_deg = 7.05e+01\n", "case") == {
        "gain_db": 72.0, "ugf_hz": 210e3, "pm_deg": 70.5}


# Engine against a hand calculation

def test_engine_against_hand_calculation():
    """gm1 / Cc for the crossover and gm/ID times ro products for the gain, at tt and 10 uA on SKY130."""
    setup = agreement.bench("sky130")
    model = setup.open_loop()
    rl = setup.loads["10u"]
    found = loop.figures(model, "tt", rl)
    op = found["op"]

    # Hand values: cascode gains (gm + gmb) ro without the ro terms of (9), resistances 1 / (gds/ID x ID)
    ro = {name: 1 / op[name].gds for name in ("M1", "M2", "M3", "M4", "M5", "M6")}
    gm = {name: op[name].gm for name in ("M1", "M6")}
    gm |= {name: op[name].gm + op[name].gmb for name in ("M3", "M4")}
    fold = 1 / (1 / ro["M1"] + 1 / ro["M2"])
    rout = 1 / (1 / (gm["M3"] * ro["M3"] * fold) + 1 / (gm["M4"] * ro["M4"] * ro["M5"]))
    gain = setup.beta * gm["M1"] * rout * gm["M6"] / (1 / rl + 1 / setup.divider + 1 / ro["M6"])
    ugf = setup.beta * gm["M1"] / (2 * math.pi * setup.cc)
    print(f"hand: gm1 {gm['M1'] * 1e6:.2f} uS, Rout {rout / 1e6:.0f} MOhm, gain {20 * math.log10(gain):.1f} dB, "
          f"ugf {ugf / 1e3:.0f} kHz; engine {found['gain_db']:.1f} dB, {found['ugf_hz'] / 1e3:.0f} kHz")
    assert abs(gain / 10 ** (found["gain_db"] / 20) - 1) < 0.10
    assert abs(ugf / found["ugf_hz"] - 1) < 0.10


# Both kits against ngspice

def test_engine_agrees_with_ngspice_on_both_kits(tmp_path):
    results = agreement.run(list(agreement.BENCHES), tmp_path)
    print(agreement.table(results))
    for kit_name, (_, _, (rows, worst)) in results.items():
        for name, row in worst.items():
            print(f"{kit_name} worst {name}: {row[0]}, {row[1]}, error {row[5]:+.3g}")
        assert len(rows) == 18
        assert all(row[7] for row in rows), kit_name


@pytest.mark.parametrize("kit_name", list(agreement.BENCHES))
def test_offset_sigma_against_forty_mismatched_copies(kit_name, tmp_path):
    result = agreement.offset_check(kit_name, tmp_path)
    print(f"{kit_name}: engine {result['predicted_mv']:.2f} mV, 40 samples {result['measured_mv']:.2f} mV, "
          f"ratio {result['ratio']:.3f} in {result['bounds'][0]:.3f} to {result['bounds'][1]:.3f}")
    assert result["within"]


def test_table_goes_between_the_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"# Page\n\nBefore.\n\n{agreement.BEGIN}\nold table\n{agreement.END}\n\nAfter.\n")
    results = {"sky130": ({}, {}, ([], {}))}
    agreement.write(page, "| new table |", results, 12.0)
    text = page.read_text()
    assert "old table" not in text and "| new table |" in text
    assert text.startswith("# Page\n\nBefore.") and text.endswith("After.\n")
    assert "make agreement" in text and "in 12 s" in text
    page.write_text("# Page without markers\n")
    with pytest.raises(AgreementError, match="needs one"):
        agreement.write(page, "| new table |", results, 12.0)
