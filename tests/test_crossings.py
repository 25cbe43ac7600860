"""Crossing study: parser, comparison and one real run."""

import time

import pytest

from godwit import ROOT, crossings
from godwit.crossings import CrossingError

CASES = ROOT / "tests" / "cases" / "crossings"
CROSSING = "ss_cold"

# Seconds that the real run of one bench at one crossing may take, with room for a loaded machine


def case_rows():
    configuration = crossings.load("study.toml", CASES)
    benches = [bench["name"] for bench in configuration["bench"]]
    chosen, left_out = crossings.rows(configuration, benches)
    return configuration, benches, chosen, left_out


def judged(case):
    print(f"case {case}")
    _, benches, chosen, _ = case_rows()
    readings = {CROSSING: crossings.parse((CASES / case).read_text(), CROSSING, benches)}
    worst, _ = crossings.judge(chosen, readings, [CROSSING])
    return {row.name: (row, worst[row.name][CROSSING]) for row in chosen}


def test_the_crossings_are_the_corners_of_the_crossing_rows():
    configuration, _, _, _ = case_rows()
    assert crossings.crossings(configuration) == [CROSSING]


def test_rows_outside_the_study_are_named_with_their_reasons():
    _, _, chosen, left_out = case_rows()
    assert [row.name for row in chosen] == ["iq_crossings", "vout_dc_crossings", "phase_margin",
                                            "phase_margin_no_load"]
    assert dict(left_out) == {"mc_3sigma": "mismatch samples", "area": "a figure of the layout",
                              "rest_step_droop": "no rest_step bench in the configuration"}


# Limits

def test_values_just_inside_every_limit_pass():
    found = judged("inside.txt")
    assert all(row.met(reading.value) for row, reading in found.values())
    assert found["iq_crossings"][1].value == 9.999
    assert found["phase_margin"][1].value == 45.001


def test_a_value_just_over_a_max_fails():
    row, reading = judged("max_past.txt")["iq_crossings"]
    assert reading.value == 10.001 and not row.met(reading.value)


def test_a_value_just_under_a_min_fails():
    row, reading = judged("min_past.txt")["phase_margin"]
    assert reading.value == 44.999 and not row.met(reading.value)


def test_a_value_on_the_limit_passes():
    row = crossings.Row("edge", "dc.iq_ua", None, 10.0, "uA", [{}], False)
    assert row.met(10.0) and not row.met(10.0 + 1e-9)
    row = crossings.Row("edge", "loop.pm_deg", 45.0, None, "deg", [{}], False)
    assert row.met(45.0) and not row.met(45.0 - 1e-9)


# Worst over the points

@pytest.mark.parametrize("case, point", [("min_worst_first.txt", "10u"), ("min_worst_second.txt", "4m")])
def test_the_worst_of_a_min_row_is_the_least(case, point):
    _, reading = judged(case)["phase_margin"]
    assert reading.value == 47.5 and reading.point == (("iload", point),)


@pytest.mark.parametrize("case, point", [("max_worst_first.txt", "0"), ("max_worst_second.txt", "4m")])
def test_the_worst_of_a_max_row_is_the_greatest(case, point):
    _, reading = judged(case)["vout_dc_crossings"]
    assert reading.value == 3.25 and reading.point == (("iload", point),)


def test_a_row_reads_only_its_own_points():
    found = judged("inside.txt")
    assert found["phase_margin_no_load"][1].value == 46.2
    assert found["phase_margin"][1].point == (("iload", "10u"),)


def test_figures_that_no_row_uses_are_kept_for_reference():
    _, benches, chosen, _ = case_rows()
    readings = {CROSSING: crossings.parse((CASES / "inside.txt").read_text(), CROSSING, benches)}
    _, used = crossings.judge(chosen, readings, [CROSSING])
    names = {(bench, crossings.label(point), name) for bench, point, name, _ in
             crossings.others(readings, used, [CROSSING], benches)}
    assert ("dc", "iload=4m", "iq_ua") in names and ("loop", "iload=10u", "gain_db") in names
    assert ("dc", "iload=0", "iq_ua") not in names and ("loop", "iload=0", "pm_deg") not in names


# Runs that cannot be read

@pytest.mark.parametrize("case, message", [
    ("missing_bench.txt", "no loop line at ss_cold"),
    ("garbled.txt", "line 2 is not a bench line"),
    ("garbled_figure.txt", "cannot read 'vreg_v 1.3946'"),
    ("empty.txt", "printed nothing"),
    ("nan.txt", "pm_deg is nan"),
    ("bench_error.txt", "loop at ss_cold iload=4m printed no figures: ngspice: Error"),
    ("unfinished.txt", "stopped early"),
])
def test_an_unreadable_run_fails(case, message):
    print(f"case {case}")
    _, benches, _, _ = case_rows()
    with pytest.raises(CrossingError, match=message):
        crossings.parse((CASES / case).read_text(), CROSSING, benches)


def test_a_row_without_its_point_fails():
    with pytest.raises(CrossingError, match="phase_margin: no loop line at ss_cold iload=4m"):
        judged("missing_point.txt")


def test_a_line_of_another_corner_fails():
    _, benches, _, _ = case_rows()
    with pytest.raises(CrossingError, match="is of ss_cold, not ff_hot"):
        crossings.parse((CASES / "inside.txt").read_text(), "ff_hot", benches)


def test_spice_numbers_match_at_points():
    assert crossings.same("10u", "1e-5") and crossings.same("4m", "0.004") and crossings.same("0", "0")
    assert not crossings.same("10u", "100u")


def test_a_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CrossingError, match="cannot start signoff"):
        crossings.run(crossings.CONFIGURATION, ["dc"], CROSSING)


# The page and the command line

def case_study(case):
    configuration, benches, chosen, left_out = case_rows()
    readings = {CROSSING: crossings.parse((CASES / case).read_text(), CROSSING, benches)}
    worst, used = crossings.judge(chosen, readings, [CROSSING])
    return crossings.Study(configuration, benches, [CROSSING], chosen, worst,
                           crossings.others(readings, used, [CROSSING], benches), left_out, 75.0)


def test_the_page_names_its_run_and_its_misses():
    text = crossings.page(case_study("max_past.txt"), "study.toml", "2000-01-01")
    print(text)
    assert text.startswith("# SKY130 regulator, crossings\n\nGenerated by `make crossings` "
                           "(`python -m godwit.crossings --write`) on 2000-01-01")
    assert "`signoff sim study.toml dc loop --corner CROSSING --samples 0`" in text
    assert "| iq_crossings | dc.iq_ua | at most 10 uA | **10.001** | missed |" in text
    assert "The row iq_crossings (at most 10 uA) is missed at ss_cold (10.001 uA)." in text
    assert "rest_step_droop (no rest_step bench in the configuration)" in text


def test_a_page_without_misses_says_so():
    text = crossings.page(case_study("inside.txt"), "study.toml", "2000-01-01")
    assert "Every row meets its limit at every crossing." in text


def test_a_failed_study_leaves_the_page_alone(monkeypatch, tmp_path, capsys):
    page = tmp_path / "crossings.md"
    page.write_text("before\n")
    monkeypatch.setattr(crossings, "DOCUMENT", page)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)

    def failing(*arguments):
        raise CrossingError("ss_cold: no startup line at ss_cold")

    monkeypatch.setattr(crossings, "study", failing)
    assert crossings.main(["--write"]) == 1
    assert page.read_text() == "before\n"
    assert "crossings: ss_cold: no startup line at ss_cold" in capsys.readouterr().err


def test_write_refuses_a_part_of_the_study():
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--write", "--bench", "dc"])
    assert stop.value.code == 2


def test_a_bench_left_out_needs_its_reason_and_a_known_name(capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--write", "--without", "startup"])
    assert stop.value.code == 2
    assert crossings.main(["--without", "nobench", "--why", "a test"]) == 1
    assert "no bench nobench" in capsys.readouterr().err


def test_the_page_names_the_benches_left_out_and_why():
    text = crossings.page(case_study("inside.txt"), "study.toml", "2000-01-01", ["startup"], "a test reason")
    assert "## Benches outside this run\n\nThis run leaves out startup, because a test reason." in text


# The real study, one bench at one crossing

def test_the_dc_bench_at_one_crossing_on_the_extracted_block():
    begin = time.monotonic()
    result = crossings.study(chosen_crossings=[CROSSING], chosen_benches=["dc"])
    seconds = time.monotonic() - begin
    print(f"dc at {CROSSING} in {seconds:.0f} s")
    assert result.crossings == [CROSSING]
    assert {row.name for row in result.rows} >= {"iq_crossings", "vout_dc_crossings"}
    assert all(row.bench == "dc" for row in result.rows)
    assert result.worst["iq_crossings"][CROSSING].point == (("iload", "0"),)
    assert "| iq_crossings | dc.iq_ua | at most 10 uA |" in crossings.table(result)
