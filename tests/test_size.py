"""Sizing of the SKY130 regulator."""

import json
import math
import re
import shutil
from dataclasses import replace

import pytest

from godwit import ROOT, evaluation, kits, passives, regulator, schematic, size
from godwit.device import EngineError, Point, Transistor
from godwit.passives import PassiveError
from godwit.schematic import SchematicError
from godwit.size import SizingError

NETLIST = ROOT / "design" / "sky130" / "ldo.spice"
CARDS = ROOT / "tests" / "cases" / "model_cards"


@pytest.fixture(scope="module")
def table():
    return passives.Passives()


@pytest.fixture(scope="module")
def design():
    return regulator.read_design(NETLIST)


@pytest.fixture(scope="module")
def nominal(design, table):
    print("solving the regulator at tt, 37 C")
    condition = size.conditions()[0]
    model = regulator.Model(design, table, condition)
    return model, model.operating_point(10e-6)


# Worst condition and margin

@pytest.mark.parametrize("values", [{"tt": 1.0, "ss_hot": 2.0}, {"ss_hot": 2.0, "tt": 1.0}])
def test_worst_picks_the_right_end_in_either_order(values):
    assert evaluation.worst(values, "min") == ("tt", 1.0)
    assert evaluation.worst(values, "max") == ("ss_hot", 2.0)


@pytest.mark.parametrize("sense, limit, inside, outside", [("min", 45.0, 45.01, 44.99), ("max", 10.0, 9.99, 10.01)])
def test_a_figure_just_past_its_limit_has_a_negative_margin(sense, limit, inside, outside):
    assert evaluation.margin(inside, sense, limit) > 0
    assert evaluation.margin(outside, sense, limit) < 0


def test_an_unknown_sense_or_no_figure_fails():
    with pytest.raises(SizingError):
        evaluation.worst({"tt": 1.0}, "least")
    with pytest.raises(SizingError):
        evaluation.worst({}, "min")
    with pytest.raises(SizingError):
        evaluation.margin(1.0, "", 1.0)


# Budget

def test_the_committed_budget_reads():
    budget = size.load_budget()
    assert budget["pass"]["margin"] >= 1


def test_a_budget_without_a_key_fails(tmp_path):
    text = size.BUDGET.read_text().replace("margin = 1.3\n", "")
    path = tmp_path / "budget.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=r"\[pass\] has no margin"):
        size.load_budget(path)


def test_a_garbled_or_missing_budget_fails(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text("[bias\nunit_ua = 0.5\n")
    with pytest.raises(SizingError):
        size.load_budget(path)
    with pytest.raises(SizingError, match="no sizing budget"):
        size.load_budget(tmp_path / "none.toml")


@pytest.mark.parametrize("loads", [["10u", "0", "4m"], ["0", "10u", "1m"], ["10u", "4m"]])
def test_loads_that_do_not_rise_from_0_to_full_load_fail(loads):
    with pytest.raises(SizingError, match="do not rise"):
        size.loads(dict(size.load_budget(), loads=loads))


def test_the_crossings_follow_the_locked_corners():
    names = [condition.name for condition in size.conditions()]
    assert names == ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_low", "ff_hot", "ff_hot_high"]


CROSSING = '\n[[crossing]]\nname = "tt_hot"\nprocess = "tt"\nvdd = 1.7\ntemp = 85\nres = "high"\ncap = "high"\n'


def with_crossing(tmp_path, text=CROSSING):
    path = tmp_path / "budget.toml"
    path.write_text(size.BUDGET.read_text() + text)
    return path


def test_a_crossing_of_the_given_budget_moves_the_conditions(tmp_path):
    path = with_crossing(tmp_path)
    committed = [condition.name for condition in size.conditions()]
    for given in (path, size.load_budget(path)):
        found = size.conditions(given)
        print(f"{type(given).__name__}: {', '.join(condition.name for condition in found)}")
        assert [condition.name for condition in found] == committed + ["tt_hot"]
        assert found[-1] == regulator.Condition("tt_hot", "tt", 85.0, 1.7)


def test_a_crossing_that_repeats_a_corner_or_lacks_a_key_fails(tmp_path):
    with pytest.raises(SizingError, match="crossing ss_hot repeats a locked corner"):
        size.load_budget(with_crossing(tmp_path, CROSSING.replace("tt_hot", "ss_hot")))
    with pytest.raises(SizingError, match="crossing tt_hot has no temp"):
        size.load_budget(with_crossing(tmp_path, CROSSING.replace("temp = 85\n", "")))


def test_a_crossing_without_passive_values_fails(tmp_path, table, design):
    budget = size.load_budget(with_crossing(tmp_path))
    with pytest.raises(SizingError, match="no passive values at tt_hot"):
        size.size(budget, table)
    with pytest.raises(SizingError, match="no passive values at tt_hot"):
        evaluation.evaluate(design, budget, table)


def test_the_evaluation_holds_the_given_crossing(tmp_path, design):
    data = json.loads(passives.TABLE.read_text())
    data["values"]["tt_hot"] = data["values"]["ss_hot"]
    path = tmp_path / "passives.json"
    path.write_text(json.dumps(data))
    budget = dict(size.load_budget(with_crossing(tmp_path)), loads=["0", "4m"])
    results = evaluation.evaluate(design, budget, passives.Passives(path))
    assert list(results)[-1] == "tt_hot"
    assert results["tt_hot"]["iq_ua"] != results["tt"]["iq_ua"]


# Drawable sizes

def small(width, length=1.0, fingers=1, device="nfet_01v8"):
    return Transistor("MX", "sky130", device, width, length, fingers)


def with_part(design, part):
    return replace(design, transistors=dict(design.transistors, MX=part))


@pytest.mark.parametrize("part, drawable, problem", [
    (small(0.42), True, ""), (small(0.415), False, "narrower"), (small(0.84, fingers=2), True, ""),
    (small(0.83, fingers=2), False, "narrower"), (small(1.0, length=0.15), True, ""),
    (small(1.0, length=0.145), False, "shorter"), (small(1.0, length=1.0025), False, "grid"),
    (small(1.0, length=0.35, device="pfet_01v8_lvt"), True, ""),
    (small(1.0, length=0.3, device="pfet_01v8_lvt"), False, "shorter"),
    (small(101.0, length=0.5, device="nfet_03v3_nvt"), True, ""),
    (small(101.5, length=0.5, device="nfet_03v3_nvt"), False, "no model card"),
    (small(1010.0, length=0.5, device="pfet_g5v0d10v5"), True, ""),
    (small(1010.5, length=0.5, device="pfet_g5v0d10v5"), False, "no model card"),
])
def test_a_size_below_the_kit_off_grid_or_off_the_model_cards_fails(design, part, drawable, problem):
    trial = with_part(design, part)
    if drawable:
        size.check_drawable(trial)
    else:
        with pytest.raises(SizingError, match=f"cannot draw.*{problem}"):
            size.check_drawable(trial)


def test_the_model_cards_give_the_finger_range_of_each_power_device():
    # The combined library's native cards stop at 101 um, its thick PMOS cards at 1010 um
    assert kits.finger_range("nfet_03v3_nvt", 0.5) == pytest.approx((0.42, 101.0))
    assert kits.finger_range("pfet_g5v0d10v5", 0.5) == pytest.approx((0.42, 1010.0))
    with pytest.raises(kits.KitError, match="no model card holds L = 1"):
        kits.finger_range("nfet_03v3_nvt", 1.0)


@pytest.mark.parametrize("name, problem", [("gap.spice", "leave 4 um to 10 um uncovered"),
                                           ("garbled.spice", "wmax = four, not a number"),
                                           ("no_wmax.spice", "lacks wmax"), ("missing.spice", "no model file")])
def test_model_cards_with_a_hole_or_garbled_or_missing_fail(name, problem):
    with pytest.raises(kits.KitError, match=problem):
        kits.finger_range("nfet_03v3_nvt", 0.5, CARDS / name)


@pytest.mark.parametrize("section, value, accepted", [("limiter", 101, True), ("limiter", 101.5, False),
                                                      ("pass", 1010, True), ("pass", 1010.5, False),
                                                      ("pass", 0.4, False)])
def test_a_budget_finger_outside_the_model_cards_fails(tmp_path, section, value, accepted):
    budget = size.BUDGET.read_text()
    head, tail = budget.split(f"[{section}]\n", 1)
    tail = re.sub(r"(?m)^finger = \S+$", f"finger = {value}", tail, count=1)
    path = tmp_path / "budget.toml"
    path.write_text(f"{head}[{section}]\n{tail}")
    if accepted:
        assert size.load_budget(path)[section]["finger"] == value
    else:
        with pytest.raises(SizingError, match=f"{section}.finger = {value} lies outside"):
            size.load_budget(path)


def test_partial_mim_units_fail(design):
    with pytest.raises(SizingError, match="MIM units"):
        size.check_drawable(replace(design, capacitors=dict(design.capacitors, CCN=0)))


def test_fingers_stay_within_the_widest_and_round_up():
    assert size._fingers(7.0) == (7.0, 1)
    assert size._fingers(7.01) == (7.1, 2)
    assert size._fingers(40.1, widest=7.0) == (40.2, 6)
    assert size._fingers(58.5, widest=7.0) == (58.5, 9)
    assert size._fingers(58.5, widest=7.0, multiple=2) == (58.5, 10)
    assert size._fingers(58.5, widest=7.0, multiple=4) == (58.8, 12)


# Schematics

@pytest.fixture
def schematics(tmp_path):
    for path in (ROOT / "design" / "sky130").glob("ldo*.sch"):
        shutil.copy(path, tmp_path)
    return tmp_path


def test_sizes_are_written_and_read_back(schematics):
    before = schematic.read(schematics)
    units = str(int(before["CCN"]["MF"]) + 1)
    changed = schematic.write(schematics, {"M1A": {"W": "44.5", "nf": "10"}, "RB": {"L": "21.5"}, "CCN": {"MF": units}})
    assert sorted(path.name for path in changed) == ["ldo.sch", "ldo_amp.sch", "ldo_bias.sch"]
    found = schematic.read(schematics)
    assert found["M1A"]["W"] == "44.5" and found["M1A"]["nf"] == "10" and found["RB"]["L"] == "21.5"
    assert found["CCN"]["MF"] == units
    assert found["M1B"] == before["M1B"]


def test_writing_the_same_sizes_changes_nothing(schematics):
    found = schematic.read(schematics)
    assert schematic.write(schematics, {"MP": found["MP"]}) == []


def test_a_missing_instance_or_property_fails(schematics):
    with pytest.raises(SchematicError, match="no instance MNONE"):
        schematic.write(schematics, {"MNONE": {"W": "1"}})
    with pytest.raises(SchematicError, match="no sized nf"):
        schematic.write(schematics, {"RB": {"nf": "2"}})


def test_an_instance_in_two_schematics_fails(schematics):
    text = (schematics / "ldo_hold.sch").read_text().replace("name=MH ", "name=MP ")
    (schematics / "ldo_hold.sch").write_text(text)
    with pytest.raises(SchematicError, match="no single home"):
        schematic.instances(schematics)


def test_the_check_names_every_size_that_differs():
    sizes = {"MP": {"W": "2590", "nf": "259"}, "RB": {"L": "19.95"}, "CCN": {"MF": "4"}}
    assert size.differences(sizes, {"MP": {"W": "2590", "nf": "259"}, "RB": {"L": "19.95"}, "CCN": {"MF": "4"}}) == []
    found = {"MP": {"W": "2600", "nf": "259"}, "RB": {}}
    lines = size.differences(sizes, found)
    assert lines == ["MP: W=2600 in the schematics, the sizing gives 2590",
                     "RB: no L in the schematics, the sizing gives 19.95", "CCN: not in the schematics"]


# Passives

def test_the_passive_table_inverts(table):
    for length in (20.0, 72.25, 271.2):
        assert table.length("tt", table.resistance("tt", length)) == pytest.approx(length, rel=1e-9)


def test_resistance_follows_the_corners(table):
    assert table.resistance("ss_hot", 100) > table.resistance("tt", 100) > table.resistance("ff_cold", 100)
    assert table.capacitance("ss_hot", 1) > table.capacitance("tt", 1) > table.capacitance("ff_cold", 1)


def test_the_mim_unit_matches_a_hand_figure(table):
    # 10.8 um x 10.8 um at about 2 fF/um2 and 0.2 fF/um of edge
    assert table.capacitance("tt", 1) == pytest.approx(10.8 ** 2 * 2e-15 + 4 * 10.8 * 0.2e-15, rel=0.1)


def test_strip_mismatch_matches_the_kit_coefficient(table):
    assert table.mismatch(0.35, 271.2) == pytest.approx(0.0464 / math.sqrt(0.35 * 271.2), rel=1e-3)


def test_a_strip_outside_the_table_fails(table):
    # The table's strips end at 600 um
    assert table.resistance("tt", 600) > 0
    with pytest.raises(PassiveError, match="outside"):
        table.resistance("tt", 600.5)
    with pytest.raises(PassiveError, match="no corner"):
        table.resistance("nokit", 100)


def test_a_garbled_or_missing_passive_table_fails(tmp_path):
    with pytest.raises(PassiveError, match="no passive table"):
        passives.Passives(tmp_path / "none.json")
    path = tmp_path / "passives.json"
    path.write_text("{\"meta\": ")
    with pytest.raises(PassiveError, match="garbled"):
        passives.Passives(path)
    data = json.loads(passives.TABLE.read_text())
    data["values"]["tt"]["ohms"] = data["values"]["tt"]["ohms"][:-1]
    path.write_text(json.dumps(data))
    with pytest.raises(PassiveError, match="no usable values"):
        passives.Passives(path)


# Regulator model

def test_the_netlist_reads_into_every_part(design):
    assert set(design.transistors) == set(regulator.TRANSISTORS)
    assert set(design.capacitors) == set(regulator.CAPACITORS)


def test_a_design_without_its_pass_device_fails(design):
    parts = dict(design.transistors)
    del parts["MP"]
    with pytest.raises(EngineError, match="no transistor MP"):
        regulator.Design(parts, design.resistors, design.capacitors)


def test_a_copy_at_another_length_fails(design, table):
    parts = dict(design.transistors, MV=replace(design.transistors["MV"], length=8.0))
    with pytest.raises(EngineError, match="same length"):
        regulator.Design(parts, design.resistors, design.capacitors).ratio("MV")


def point(gm_id, gmb_gm=0.4, current=1e-6):
    return Point(name="MX", vgs=0.5, vds=0.5, vsb=0.0, current=current, gm=gm_id * current, gds=1e-9, gdb=0.0,
                 gmb=gmb_gm * gm_id * current, cgg=1e-15, cgd=1e-16, vth=0.4)


def test_vdsat_is_four_thermal_voltages_in_weak_inversion():
    thermal = regulator.BOLTZMANN_Q * (27 + 273.15)
    assert regulator.vdsat(point(1 / (1.4 * thermal), 0.4), 27) == pytest.approx(4 * thermal, rel=1e-6)


def test_vdsat_approaches_the_overdrive_over_n_in_strong_inversion():
    # gm/ID = 2 / (n (VP - VS)) in strong inversion, and the interpolation adds up to 3 UT for saturation
    thermal = regulator.BOLTZMANN_Q * (27 + 273.15)
    assert 0.3 < regulator.vdsat(point(2 / (1.4 * 0.3), 0.4), 27) < 0.3 + 3 * thermal


def test_loads_solved_together_match_each_solved_alone(nominal):
    model, _ = nominal
    loads = [0.0, 1e-5, 4e-3]
    for load, together in zip(loads, model.operating_points(loads)):
        alone = model.operating_point(load)
        print(f"{load * 1e3:g} mA: VREG {together['nodes']['VREG']:.6f} V, Iq {together['iq'] * 1e6:.4f} uA")
        assert together["nodes"] == pytest.approx(alone["nodes"], rel=1e-9)
        assert together["points"]["MP"].gm == pytest.approx(alone["points"]["MP"].gm, rel=1e-9)


def test_iq_matches_the_budget_by_hand(nominal):
    # Units of I0 = 0.2 uA: the beta multiplier 2, the cascode biases 2, the tail 5, the mirror 2 x 4.5, the
    # booster 1 + 3, the release load 6 and the dip booster's replica, MQ branch and MYP copy 3, so 31 units,
    # with the divider's 0.5 uA and the start-up pull-up's 0.15 uA
    model, _ = nominal
    hand = 31 * 0.2 + 0.5 + 0.15
    assert model.operating_point(0.0)["iq"] * 1e6 == pytest.approx(hand, rel=0.1)


def test_loop_gain_at_1khz_matches_a_hand_calculation(nominal, table, design):
    # Above the first pole the pair's current flows into CCN + CCP and the Miller capacitance of MP from VG to
    # VOUT, so T = beta gm1 / (2 pi f C)
    model, op = nominal
    capacitance = (table.capacitance("tt", design.capacitors["CCN"] + design.capacitors["CCP"])
                   + op["points"]["MP"].cgd)
    hand = op["beta"] * op["points"]["M1A"].gm / (2 * math.pi * 1e3 * capacitance)
    assert abs(model.loop_gain(op, [1e3])[0]) == pytest.approx(hand, rel=0.3)


def test_pelgrom_sigma_falls_with_the_root_of_the_area():
    # 4 um x 1 um has the root area 2 um
    device = small(4.0)
    assert device.vt_sigma() == pytest.approx(device.table().pelgrom["avt_mv_um"] * 1e-3 / 2, rel=1e-12)


def test_offset_matches_the_pelgrom_sum_by_hand(nominal, design, table):
    model, op = nominal
    points = op["points"]

    def share(name, gm):
        return gm / points["M1A"].gm * design.transistors[name].vt_sigma()

    inputs = math.sqrt(share("M1A", points["M1A"].gm) ** 2 + share("M2A", points["M2A"].gm) ** 2
                       + share("M4A", points["M4A"].gm) ** 2)
    # Four strings in each of R1 and R2, so each averages four strips
    strip = table.mismatch(0.35, design.resistors["R1A"][2])
    hand = math.sqrt((inputs / 0.5) ** 2 + (0.5 * strip * math.sqrt(2 / 4)) ** 2)
    assert model.offset(op)["vout"] == pytest.approx(hand, rel=0.02)


def test_phase_margin_falls_when_the_compensation_is_cut(nominal, design, table):
    model, op = nominal
    _, before = model.crossover(op)
    cut = replace(design, capacitors=dict(design.capacitors, CCN=1, CCP=1))
    _, after = regulator.Model(cut, table, model.condition).crossover(op)
    assert after < before - 10


def test_a_passive_run_without_every_value_fails():
    lines = [f"res {length:g} 1e5" for length in passives.LENGTHS] + ["cap 2.4e-13"]
    assert passives.read_values("\n".join(lines), "case")["unit_farads"] == 2.4e-13
    with pytest.raises(PassiveError, match="no value for every passive"):
        passives.read_values("\n".join(lines[1:]), "case")
    with pytest.raises(PassiveError, match="no value for every passive"):
        passives.read_values("\n".join(lines[:-1]), "case")
    with pytest.raises(PassiveError, match="unreadable"):
        passives.read_values("\n".join(lines + ["res 5 ohms"]), "case")


def test_a_netlist_part_without_a_role_fails(tmp_path):
    text = NETLIST.read_text().replace("BX VOUT sky130_fd_pr__cap_mim_m3_1", "BX VOUT sky130_fd_pr__cap_var_lvt", 1)
    assert text != NETLIST.read_text()
    path = tmp_path / "ldo.spice"
    path.write_text(text)
    with pytest.raises(EngineError, match="no role"):
        regulator.read_design(path)
