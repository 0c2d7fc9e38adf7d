import math
from fractions import Fraction
from pathlib import Path

import pytest

from ratrim import recipe, study
from ratrim.study import (
    BUILD, CORNERS, Run, StudyError, balance, balanced, charge_measure, edge_run,
    energy_from_charge, ladder_passes, ladder_ratios, least, load_rules, load_sizes,
    parse_measures, render, require, run_deck, settle_point,
)

CASES = Path(__file__).parent / "cases" / "study"
TYPICAL, SLOW, FAST = CORNERS
LOW_SLEW, HIGH_SLEW = (slew for _, slew in study.INPUT_SLEWS)


def case(name):
    return (CASES / name).read_text()


def rungs():
    return study.load_rungs(load_sizes(), load_rules())


def rung(weight):
    return next(item for item in rungs() if item.weight == weight)


def quarter():
    return rung(Fraction(1, 4))


def typical_quarter_run():
    return edge_run("parse_case", TYPICAL, [study.rung_dut(quarter())], dict([study.rung_netlist(quarter())]))


# MEASURE PARSING

def test_good_output_parses():
    measures = parse_measures(case("edges_good.txt"))
    require(measures, typical_quarter_run().required)
    assert measures["tr_w1_4"] == pytest.approx(5.423024e-10)
    assert measures["qr_w1_4"] == pytest.approx(-2.07979e-14)
    assert len(measures) == 10


def test_garbled_output_fails():
    with pytest.raises(StudyError, match="garbled"):
        parse_measures(case("edges_garbled.txt"))


def test_truncated_output_fails():
    with pytest.raises(StudyError, match="truncated"):
        parse_measures(case("edges_truncated.txt"))


def test_missing_measure_fails():
    measures = parse_measures(case("edges_missing.txt"))
    with pytest.raises(StudyError, match="sf_w1_4"):
        require(measures, typical_quarter_run().required)
    with pytest.raises(StudyError, match="sf_w1_4"):
        study.edge_result(measures, study.rung_dut(quarter()), TYPICAL)


def test_unparsable_value_fails():
    text = "study_begin\ntr_w1_4 = 5.42.3e-10\nstudy_end\n"
    with pytest.raises(StudyError, match="garbled"):
        parse_measures(text)


def test_empty_output_fails():
    with pytest.raises(StudyError, match="no measure block"):
        parse_measures("")


# RULE TABLE, RECIPES AND TEMPLATES

def test_rule_table_weights_widest_first():
    sizes = load_sizes()
    assert list(sizes.weights) == sorted(sizes.weights, reverse=True)
    assert [name for name, _ in sizes.rungs] == ["s1", "s2", "s4", "s8"]


def test_rule_table_missing_key_fails(tmp_path):
    rules = tmp_path / "rules.toml"
    rules.write_text((study.RULES).read_text().replace("nmos_l = ", "nmos_length = ", 1))
    with pytest.raises(StudyError, match=r"\[unit_source\] nmos_l"):
        load_sizes(rules)


def test_rule_table_missing_switch_width_fails(tmp_path):
    rules = tmp_path / "rules.toml"
    text = (study.RULES).read_text()
    switch = text.index("[switch]")
    rules.write_text(text[:switch] + text[switch:].replace("pmos_w = ", "pmos_width = ", 1))
    with pytest.raises(StudyError, match=r"\[switch\] pmos_w"):
        load_sizes(rules)


def test_rule_table_garbled_fails(tmp_path):
    rules = tmp_path / "rules.toml"
    rules.write_text("[ladder\ns2 = 0.5\n")
    with pytest.raises(StudyError, match="rule table"):
        load_sizes(rules)


def test_template_missing_value_fails():
    with pytest.raises(StudyError, match="no value"):
        render(study.BENCHES / "pulse.cir", section="mos_tt")


def test_rungs_take_the_drawn_sizes():
    sizes = load_sizes()
    found = {item.name: item for item in rungs()}
    assert [found[name].cell for name in ("s1", "s2", "s4", "s8")] == [
        "ratrim_dly_s1_1", "ratrim_hold_1", "ratrim_dly_s4_1", "ratrim_dly_s8_1"]
    assert [found[name].drawn for name in ("s1", "s2", "s4", "s8")] == [False, True, True, False]
    for item in found.values():
        switch, source = item.device("pmos", "switch"), item.device("pmos", "source")
        assert switch.w == round(sizes.switch_pmos_w * 1000) == 360
        assert item.device("nmos", "switch").w == round(sizes.switch_nmos_w * 1000) == 300
        assert source.w == round(sizes.pmos_w * 1000) == 1120
        assert source.l == round(sizes.pmos_l * 1000 / item.weight)
    assert found["s8"].device("nmos", "source").l == 2400


def test_drawn_cell_on_another_rung_fails(tmp_path):
    (tmp_path / "ratrim_dly_s4_1.toml").write_text((study.CELLS / "ratrim_dly_s4_1.toml").read_text())
    (tmp_path / "ratrim_hold_1.toml").write_text(
        (study.CELLS / "ratrim_hold_1.toml").read_text().replace('weight = "s2"', 'weight = "s4"'))
    with pytest.raises(StudyError, match="ratrim_hold_1: its sources name rung s4, expected s2"):
        study.load_rungs(load_sizes(), load_rules(), cells=tmp_path)


def test_missing_recipe_fails(tmp_path):
    with pytest.raises(StudyError, match="recipe"):
        study.load_rungs(load_sizes(), load_rules(), cells=tmp_path)


def bench_devices(text):
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and "sg13_lv" in line:
            sizes = dict(field.split("=") for field in fields if field[:2] in ("w=", "l="))
            name = fields[0].lower().removeprefix("x")
            width, length = (round(float(sizes[key].removesuffix("u")), 4) for key in "wl")
            devices[name] = (fields[1:5], fields[5], width, length)
    return devices


@pytest.mark.parametrize("cell", ["ratrim_hold_1", "ratrim_dly_s4_1", "ratrim_pdly2_1"])
def test_bench_cell_matches_the_cdl(cell):
    if cell == study.PDLY_CELL:
        text = study.pdly_netlist(study.load_pdly(load_rules()))[1]
    else:
        text = study.rung_netlist(next(item for item in rungs() if item.cell == cell))[1]
    cdl = bench_devices((study.CELLS / f"{cell}.cdl").read_text())
    assert len(cdl) == (16 if cell == study.PDLY_CELL else 6)
    assert bench_devices(text) == cdl


# SWITCH SHARE

def sized_rung(source_l_nm):
    devices = (recipe.Device("MPA", "pmos", "switch", "pa", "A", "VDD", 360, 130),
               recipe.Device("MPS", "pmos", "source", "m", "VSS", "pa", 1120, source_l_nm),
               recipe.Device("MNA", "nmos", "switch", "na", "A", "VSS", 300, 130),
               recipe.Device("MNS", "nmos", "source", "m", "VDD", "na", 300, 300))
    return study.Rung("s1", Fraction(1), "ratrim_dly_s1_1", False, devices)


def test_switch_share_just_under_half_is_not_flagged():
    share = sized_rung(405).shares()[0]
    assert share == pytest.approx(0.4997, abs=1e-4)
    assert not study.share_flagged(share)
    assert study.share_text(share) == "0.50"


def test_switch_share_just_over_half_is_flagged():
    share = sized_rung(400).shares()[0]
    assert share == pytest.approx(0.5028, abs=1e-4)
    assert study.share_flagged(share)
    assert study.share_text(share) == "0.50 (over half)"


def test_drawn_rungs_keep_their_switch_under_half():
    shares = {item.name: item.shares() for item in rungs()}
    assert shares["s2"] == pytest.approx((0.403, 0.178), abs=1e-3)
    assert shares["s4"] == pytest.approx((0.252, 0.098), abs=1e-3)
    assert study.share_flagged(shares["s1"][0])


def test_rung_without_one_switch_fails():
    broken = study.Rung("s1", Fraction(1), "ratrim_dly_s1_1", False, sized_rung(300).devices[1:])
    with pytest.raises(StudyError, match="0 pmos devices of role switch"):
        broken.shares()


# LARGEST CHARACTERISED LOAD

def test_loads_read_from_the_liberty():
    loads = study.characterised_loads(TYPICAL, CASES / "lib_good")
    assert loads == {"ratrim_hold_1": pytest.approx(0.399e-12), "ratrim_pdly2_1": pytest.approx(0.36e-12)}
    assert study.largest_load(loads, "ratrim_hold_1", True) == pytest.approx(0.399e-12)
    assert study.largest_load(loads, "ratrim_dly_s8_1", False) == pytest.approx(0.3e-12)


def test_drawn_cell_missing_from_the_liberty_fails():
    loads = study.characterised_loads(TYPICAL, CASES / "lib_good")
    with pytest.raises(StudyError, match="no max_capacitance for ratrim_dly_s4_1"):
        study.largest_load(loads, "ratrim_dly_s4_1", True)


@pytest.mark.parametrize("folder, message", [
    ("lib_no_max", "ratrim_pdly2_1 has no max_capacitance"),
    ("lib_garbled", "ratrim_hold_1 has no max_capacitance"),
    ("lib_unit", "capacitive_load_unit is 1,ff"),
])
def test_bad_liberty_fails(folder, message):
    with pytest.raises(StudyError, match=message):
        study.characterised_loads(TYPICAL, CASES / folder)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="Liberty"):
        study.characterised_loads(TYPICAL, tmp_path)


def test_committed_liberty_loads():
    loads = study.characterised_loads(SLOW)
    assert set(loads) == {"ratrim_hold_1", "ratrim_dly_s4_1", "ratrim_pdly2_1"}


# EXTRACTED NETLISTS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="run make extract"):
        study.extracted_netlist("ratrim_hold_1", tmp_path)


def test_extracted_netlist_without_its_subcircuit_fails():
    with pytest.raises(StudyError, match="no .subckt ratrim_hold_1"):
        study.extracted_netlist("ratrim_hold_1", CASES / "extracted_renamed")


def test_extracted_instance_follows_its_ports():
    dut = study.Dut("w1_2", "ratrim_hold_1, extracted", "ratrim_hold_1", ("A", "X", "VDD", "VSS"))
    assert "xw1_2 a_w1_2 x_w1_2 vdd_w1_2 0 ratrim_hold_1\n" in study.edge_block(dut, TYPICAL)
    unknown = study.Dut("w1_2", "odd", "ratrim_hold_1", ("A", "Y", "VDD", "VSS"))
    with pytest.raises(StudyError, match="port 'Y'"):
        study.edge_block(unknown, TYPICAL)


# RULE 1

def test_ladder_ratio_just_below_limit_fails():
    assert not ladder_passes([1.5, 1.2999, 1.6])


def test_ladder_ratio_at_limit_passes():
    assert ladder_passes([1.5, 1.30, 1.6])


def test_ladder_ratios_follow_the_ladder():
    assert ladder_ratios([100.0, 150.0, 300.0]) == pytest.approx([1.5, 2.0])


def test_least_ratio_either_order():
    assert least({"first": 1.41, "second": 1.37}) == ("second", 1.37)
    assert least({"first": 1.37, "second": 1.41}) == ("first", 1.37)


def test_least_of_nothing_fails():
    with pytest.raises(StudyError):
        least({})


def test_greatest_either_order():
    assert study.greatest({"first": 2.51, "second": 2.49}) == ("first", 2.51)
    assert study.greatest({"first": 2.49, "second": 2.51}) == ("second", 2.51)


def test_greatest_of_nothing_fails():
    with pytest.raises(StudyError):
        study.greatest({})


# RISE AND FALL BALANCE

def test_balance_just_inside_passes_either_order():
    assert balanced(100.0, 119.99)
    assert balanced(119.99, 100.0)


def test_balance_just_past_fails_either_order():
    assert not balanced(100.0, 120.01)
    assert not balanced(120.01, 100.0)


def test_balance_of_zero_delay_fails():
    with pytest.raises(StudyError):
        balance(0.0, 100.0)


# RULE 2

def test_code_steps_follow_the_codes():
    assert study.code_steps([300.0, 200.0, 170.0, 150.0]) == pytest.approx([100.0, 30.0, 20.0])


def test_code_that_does_not_fall_fails():
    steps = study.code_steps([300e-12, 200e-12, 205e-12, 150e-12])
    assert steps[1] < 0
    assert not study.steps_pass(steps)


def test_code_step_just_under_limit_fails():
    assert not study.steps_pass([20e-12, 7.99e-12, 30e-12])


def test_code_step_at_limit_passes():
    assert study.steps_pass([20e-12, 8e-12, 30e-12])


def pdly_ports():
    return (*study.load_pdly(load_rules()).pins, "VDD", "VSS")


def code_duts():
    return [study.code_dut(code, pdly_ports()) for code in study.CODES]


def code_output(missing=None):
    run = edge_run("code_case", TYPICAL, code_duts(), dict([study.pdly_netlist(study.load_pdly(load_rules()))]))
    levels = {"xh": TYPICAL.vdd, "xl": 0.0, "ml": 0.0, "mh": TYPICAL.vdd}
    lines = [f"{name} = {levels.get(name.split('_')[0], 1e-10):g}"
             for name in run.required if name != missing]
    return run, "study_begin\n" + "\n".join(lines) + "\nstudy_end\n"


def test_code_run_with_every_measure_parses():
    run, text = code_output()
    measures = parse_measures(text)
    results = {dut.code: study.edge_result(measures, dut, TYPICAL) for dut in code_duts()}
    assert list(results) == list(study.CODES)


def test_missing_code_measure_fails():
    run, text = code_output(missing="tf_c10")
    measures = parse_measures(text)
    with pytest.raises(StudyError, match="tf_c10"):
        require(measures, run.required)
    with pytest.raises(StudyError, match="tf_c10"):
        study.edge_result(measures, code_duts()[2], TYPICAL)


def test_code_selects_follow_the_code():
    run, _ = code_output()
    assert "v_s0_c10 s0_c10 0 0\n" in run.deck
    assert "v_s1_c10 s1_c10 0 1.2\n" in run.deck
    assert "xc10 a_c10 s0_c10 s1_c10 x_c10 vdd_c10 0 ratrim_pdly2_1" in run.deck
    assert ".include ratrim_pdly2_1.sp" in run.deck


def test_garbled_code_fails():
    with pytest.raises(StudyError, match="select bits"):
        study.code_weight("2")
    with pytest.raises(StudyError, match="select bits"):
        study.code_dut("2", pdly_ports())


def leg_results(fast_fall_last):
    falls = {corner.name: [300e-12, 200e-12, 170e-12, 150e-12] for corner in CORNERS}
    falls["fast_1p32V_m40C"][3] = falls["fast_1p32V_m40C"][2] - fast_fall_last
    return {corner.name: {code: study.EdgeResult(500e-12 - 50e-12 * index, fall, None, None, 0, 0)
                          for index, (code, fall) in enumerate(zip(study.CODES, falls[corner.name]))}
            for corner in CORNERS}


def test_least_step_either_order():
    late = least(study.leg_steps(leg_results(7e-12)))
    assert late == (("fast_1p32V_m40C", "fall", "10 to 11"), pytest.approx(7e-12))
    results = leg_results(20e-12)
    results["slow_1p08V_125C"]["01"] = study.EdgeResult(450e-12, 290e-12, None, None, 0, 0)
    early = least(study.leg_steps(results))
    assert early == (("slow_1p08V_125C", "fall", "00 to 01"), pytest.approx(10e-12))


# RULE 3

def load_result(rise_slew, fall_slew):
    return study.EdgeResult(1e-9, 1e-9, None, None, 0, 0, rise_slew, fall_slew)


def test_worst_transition_either_edge():
    results = {"c00_lo": load_result(2.0e-9, 2.1e-9), "c00_hi": load_result(1.9e-9, 1.8e-9)}
    assert study.worst_transition(results, "c00") == (("fall", LOW_SLEW), 2.1e-9)
    results = {"c00_lo": load_result(2.1e-9, 2.0e-9), "c00_hi": load_result(1.9e-9, 1.8e-9)}
    assert study.worst_transition(results, "c00") == (("rise", LOW_SLEW), 2.1e-9)


def test_worst_transition_either_input_slew():
    results = {"w1_2_lo": load_result(2.0e-9, 1.0e-9), "w1_2_hi": load_result(2.2e-9, 1.0e-9)}
    assert study.worst_transition(results, "w1_2") == (("rise", HIGH_SLEW), 2.2e-9)
    results = {"w1_2_lo": load_result(2.2e-9, 1.0e-9), "w1_2_hi": load_result(2.0e-9, 1.0e-9)}
    assert study.worst_transition(results, "w1_2") == (("rise", LOW_SLEW), 2.2e-9)


def test_worst_transition_of_a_missing_run_fails():
    with pytest.raises(StudyError, match="w1_2_hi"):
        study.worst_transition({"w1_2_lo": load_result(2.0e-9, 1.0e-9)}, "w1_2")
    with pytest.raises(StudyError, match="no fall transition"):
        study.worst_transition({"w1_2_lo": load_result(2.0e-9, None),
                                "w1_2_hi": load_result(2.0e-9, 1.0e-9)}, "w1_2")


def test_transition_at_limit_passes_and_just_past_fails():
    assert study.slew_passes(2.5074e-9)
    assert not study.slew_passes(2.5075e-9)


def load_dut():
    dut = study.rung_dut(quarter())
    return study.load_duts([dut], lambda _: 0.388e-12)[0]


def load_measures(dut, **changes):
    names = study.measure_names(study.edge_measures(dut, SLOW))
    levels = {"xh": SLOW.vdd, "xl": 0.0, "ml": 0.0, "mh": SLOW.vdd}
    measures = {name: levels.get(name.split("_")[0], 2.0e-9) for name in names}
    measures.update(changes)
    return measures


def test_load_run_measures_both_transitions():
    dut = load_dut()
    assert dut.tag == "w1_4_lo" and dut.transitions and dut.load == pytest.approx(0.388e-12)
    result = study.edge_result(load_measures(dut, ur_w1_4_lo=2.5e-9, uf_w1_4_lo=2.4e-9), dut, SLOW)
    assert (result.rise_slew, result.fall_slew) == (2.5e-9, 2.4e-9)
    block = study.edge_block(dut, SLOW)
    assert "c_load_w1_4_lo x_w1_4_lo 0 3.88e-13" in block
    assert f"{study.number(1e-9 + LOW_SLEW / 0.6)} 1.08" in block


def test_load_run_without_a_transition_fails():
    dut = load_dut()
    measures = load_measures(dut)
    del measures["uf_w1_4_lo"]
    with pytest.raises(StudyError, match="uf_w1_4_lo"):
        study.edge_result(measures, dut, SLOW)


def test_load_run_with_a_negative_transition_fails():
    dut = load_dut()
    with pytest.raises(StudyError, match="ur_w1_4_lo"):
        study.edge_result(load_measures(dut, ur_w1_4_lo=-1e-12), dut, SLOW)


# STUDY VERDICT

def ok_result(rise, fall):
    return study.EdgeResult(rise, fall, 0.7 * rise, 0.7 * fall, 0, 0)


def synthetic():
    """Figures that pass every rule, for one rule at a time to be broken."""
    found = rungs()
    drawn = {item.tag: item for item in found if item.drawn}
    corners = {"schematic": {}, "extracted": {}}
    codes = {"schematic": {}, "extracted": {}}
    loads = {"schematic": {}, "extracted": {}}
    caps = {}
    for corner in CORNERS:
        corners["schematic"][corner.name] = {item.tag: ok_result(100e-12 * 2 ** index, 110e-12 * 2 ** index)
                                             for index, item in enumerate(found)}
        corners["extracted"][corner.name] = {tag: corners["schematic"][corner.name][tag] for tag in drawn}
        corners["schematic"][corner.name].update({tag: ok_result(90e-12, 91e-12) for tag, _ in study.KIT_CELLS})
        for source in codes:
            codes[source][corner.name] = {code: ok_result(400e-12 - 50e-12 * index, 420e-12 - 50e-12 * index)
                                          for index, code in enumerate(study.CODES)}
        tags = [item.tag for item in found] + [study.code_tag(code) for code in study.CODES]
        loads["schematic"][corner.name] = {tag: (("rise", LOW_SLEW), 2.0e-9) for tag in tags}
        loads["extracted"][corner.name] = {tag: (("rise", LOW_SLEW), 2.0e-9) for tag in tags
                                           if tag in drawn or tag.startswith("c")}
        caps[corner.name] = {tag: 0.3e-12 for tag in tags}
    return study.Study(load_sizes(), "ngspice-test", "a test tree", found, study.load_pdly(load_rules()),
                       drawn, corners, codes, loads, caps)


def test_synthetic_study_passes():
    figures = synthetic()
    assert study.failures(figures) == []
    assert not any(item.disagrees for item in study.comparisons(figures))


def test_ladder_step_just_under_limit_fails_the_study():
    figures = synthetic()
    results = figures.corners["schematic"][FAST.name]
    results["w1_4"] = ok_result(results["w1_2"].rise * 1.2999, results["w1_4"].fall)
    assert study.failures(figures) == [
        "ladder step 1/2 to 1/4, rise, fast_1p32V_m40C: 1.2999 under 1.30"]
    results["w1_4"] = ok_result(results["w1_2"].rise * 1.3001, results["w1_4"].fall)
    assert study.failures(figures) == []


def test_code_step_just_under_limit_fails_the_study():
    figures = synthetic()
    results = figures.codes["schematic"][SLOW.name]
    results["11"] = ok_result(results["11"].rise, results["10"].fall - 7.99e-12)
    assert study.failures(figures) == ["code step 10 to 11, fall, slow_1p08V_125C: 7.99 ps under 8 ps"]
    results["11"] = ok_result(results["11"].rise, results["10"].fall - 8e-12)
    assert study.failures(figures) == []


def test_transition_just_past_limit_fails_the_study():
    figures = synthetic()
    figures.loads["schematic"][SLOW.name]["w1_8"] = (("rise", LOW_SLEW), 2.5075e-9)
    assert study.failures(figures) == [
        "output rise transition of 1/8 (ratrim_dly_s8_1) at slow_1p08V_125C: 2.5075 ns over 2.5074 ns"]
    figures.loads["schematic"][SLOW.name]["w1_8"] = (("rise", LOW_SLEW), 2.5074e-9)
    assert study.failures(figures) == []


def test_transition_breach_that_the_extracted_cell_meets_is_listed_not_failed():
    figures = synthetic()
    figures.loads["schematic"][SLOW.name]["w1_2"] = (("rise", HIGH_SLEW), 2.5103e-9)
    figures.loads["extracted"][SLOW.name]["w1_2"] = (("rise", HIGH_SLEW), 2.5046e-9)
    assert study.failures(figures) == []
    lines = study.disagreement_lines(study.comparisons(figures))
    assert lines == ["- output transition, 1/2 (ratrim_hold_1), slow_1p08V_125C: the schematic gives "
                     "2.5103 ns and fails, the extracted cell gives 2.5046 ns and passes."]


def test_transition_breach_that_the_extracted_cell_shares_fails():
    figures = synthetic()
    figures.loads["schematic"][SLOW.name]["c00"] = (("fall", LOW_SLEW), 2.5103e-9)
    figures.loads["extracted"][SLOW.name]["c00"] = (("fall", LOW_SLEW), 2.5075e-9)
    assert study.failures(figures) == [
        "output fall transition of code 00 at slow_1p08V_125C: 2.5103 ns over 2.5074 ns"]
    assert study.disagreement_lines(study.comparisons(figures)) == []


def test_balance_disagreement_either_way_is_listed_and_never_fails():
    figures = synthetic()
    figures.corners["schematic"][TYPICAL.name]["w1_2"] = ok_result(200e-12, 240.1e-12)
    figures.corners["extracted"][TYPICAL.name]["w1_2"] = ok_result(200e-12, 239.9e-12)
    figures.codes["schematic"][TYPICAL.name]["01"] = ok_result(340e-12, 407.9e-12)
    figures.codes["extracted"][TYPICAL.name]["01"] = ok_result(340e-12, 408.1e-12)
    assert study.failures(figures) == []
    assert study.disagreement_lines(study.comparisons(figures)) == [
        "- rise and fall, 1/2 (ratrim_hold_1), typ_1p20V_25C: the schematic gives 1.2005 and fails, "
        "the extracted cell gives 1.1995 and passes.",
        "- rise and fall, code 01, typ_1p20V_25C: the schematic gives 1.1997 and passes, "
        "the extracted cell gives 1.2003 and fails.",
    ]


def test_ladder_disagreement_either_way_is_listed_and_only_the_schematic_fails():
    figures = synthetic()
    schematic = figures.corners["schematic"][FAST.name]
    extracted = figures.corners["extracted"][FAST.name]
    schematic["w1_4"] = ok_result(schematic["w1_2"].rise * 1.2999, schematic["w1_4"].fall)
    extracted["w1_4"] = ok_result(extracted["w1_2"].rise * 1.3001, extracted["w1_4"].fall)
    assert study.failures(figures) == ["ladder step 1/2 to 1/4, rise, fast_1p32V_m40C: 1.2999 under 1.30"]
    assert study.disagreement_lines(study.comparisons(figures)) == [
        "- ladder step, 1/2 to 1/4, rise, fast_1p32V_m40C: the schematic gives 1.2999 and fails, "
        "the extracted cell gives 1.3001 and passes."]
    schematic["w1_4"], extracted["w1_4"] = extracted["w1_4"], schematic["w1_4"]
    assert study.failures(figures) == []
    assert study.disagreement_lines(study.comparisons(figures)) == [
        "- ladder step, 1/2 to 1/4, rise, fast_1p32V_m40C: the schematic gives 1.3001 and passes, "
        "the extracted cell gives 1.2999 and fails."]


def test_ladder_of_the_extracted_cells_takes_neighbouring_drawn_rungs_only():
    figures = synthetic()
    assert {step for _, _, step in study.extracted_ladder(figures)} == {"1/2 to 1/4"}
    figures.drawn = {tag: item for tag, item in figures.drawn.items() if tag != "w1_4"}
    assert study.extracted_ladder(figures) == {}


def test_balance_outside_the_typical_corner_is_not_judged():
    figures = synthetic()
    figures.corners["schematic"][FAST.name]["w1_2"] = ok_result(200e-12, 300e-12)
    assert not any(item.disagrees for item in study.comparisons(figures))


def test_note_flags_the_rung_and_names_the_run():
    figures = synthetic()
    figures.pulse_delay = {weight: 1e-9 for weight in study.PULSE_WEIGHTS}
    points = [study.PulseResult(factor, factor * 1e-9, 1.0, 1e-9, 0.5, 0.01, 0.3, 1e-9, 1e-9, factor * 1e-9)
              for factor in study.PULSE_FACTORS]
    figures.pulses = {weight: points for weight in study.PULSE_WEIGHTS}
    note = study.write_note(figures, "the command")
    assert note.startswith("Generated by `the command` with ngspice-test on a test tree.")
    assert "| 1/1 | ratrim_dly_s1_1 (not drawn) | 1.12 x 0.3 | 0.3 x 0.3 | 0.57 (over half) | 0.30 |" in note
    assert "At weight 1/1 the PMOS switch carries 0.57 of the series resistance" in note
    assert "| 1/2 | ratrim_hold_1 | 1.12 x 0.6 | 0.3 x 0.6 | 0.40 | 0.18 |" in note
    assert "The three acceptance rules hold at every corner with the drawn sizes, so" in note
    assert "| Corner | Edge | 1/1 to 1/2 | 1/2 to 1/4 | 1/4 to 1/8 | 1/2 to 1/4, extracted |" in note
    assert "The schematic and the extracted cells reach the same verdict on all" in note


def test_note_counts_a_transition_met_on_the_extracted_cell():
    figures = synthetic()
    figures.pulse_delay = {weight: 1e-9 for weight in study.PULSE_WEIGHTS}
    points = [study.PulseResult(factor, factor * 1e-9, 1.0, 1e-9, 0.5, 0.01, 0.3, 1e-9, 1e-9, factor * 1e-9)
              for factor in study.PULSE_FACTORS]
    figures.pulses = {weight: points for weight in study.PULSE_WEIGHTS}
    figures.loads["schematic"][SLOW.name]["w1_4"] = (("rise", LOW_SLEW), 2.5163e-9)
    figures.loads["extracted"][SLOW.name]["w1_4"] = (("rise", LOW_SLEW), 2.5032e-9)
    note = study.write_note(figures, "the command")
    assert "| 2.5163 | rise, 0.0186 ns | 2.5032 | fails, extracted passes |" in note
    assert "once the transitions that the extracted cells meet at their own max_capacitance" in note
    assert ("- output transition, 1/4 (ratrim_dly_s4_1), slow_1p08V_125C: the schematic gives 2.5163 ns "
            "and fails, the extracted cell gives 2.5032 ns and passes.") in note


# SHORT DATA PULSES

def test_settle_point_takes_last_entry_into_tolerance():
    points = [(1.0, 0.80), (2.0, 0.949), (3.0, 0.951), (4.0, 0.99)]
    assert settle_point(points) == 3.0
    assert settle_point(list(reversed(points))) == 3.0


def test_settle_point_stops_at_an_outlier_above():
    points = [(1.0, 0.99), (2.0, 1.051), (3.0, 1.0)]
    assert settle_point(points) == 3.0


def test_settle_point_lost_pulse_is_not_settled():
    assert settle_point([(1.0, None), (2.0, 1.0)]) == 2.0
    assert settle_point([(1.0, 1.0), (2.0, None)]) is None


def test_pulse_deck_drives_the_rung_cell():
    run = study.pulse_run("pulse_case", SLOW, quarter(), 1e-9, 1e-9)
    assert "xp a_p x_p vdd_p 0 ratrim_dly_s4_1" in run.deck
    assert ".include ratrim_dly_s4_1.sp" in run.deck
    assert list(run.files) == ["ratrim_dly_s4_1.sp"]


# NGSPICE RUNS

def test_failed_run_fails():
    deck = "Broken deck\nx1 a b no_such_cell\n.end\n"
    with pytest.raises(StudyError, match="ngspice exited"):
        run_deck(Run("check_broken", deck), build=BUILD / "checks")


def test_rc_charge_energy_matches_hand_calculation():
    # A supply that charges C to V through a resistor delivers C V^2, half stored and half lost in R.
    vdd, capacitance = 1.2, 10e-15
    measures = [charge_measure("q_charge", "v_sup_rc", 0, 2e-9)]
    deck = render(CASES / "rc_charge.cir", vdd=vdd, measures="\n".join(measures),
                  prints="print q_charge")
    result = run_deck(Run("check_rc_charge", deck, required=("q_charge",)), build=BUILD / "checks")
    energy = energy_from_charge(result["q_charge"], vdd)
    assert energy == pytest.approx(capacitance * vdd ** 2, rel=0.05)


# SETTLING CHECKS

def quarter_measures(**changes):
    measures = parse_measures(case("edges_good.txt"))
    measures.update(changes)
    return measures


def test_edge_window_just_inside_settled_passes():
    dut = study.rung_dut(quarter())
    result = study.edge_result(quarter_measures(xl_w1_4=0.0119), dut, TYPICAL)
    assert result.energy_rise == pytest.approx(2.07979e-14 * 1.2)


def test_edge_window_just_past_settled_fails():
    dut = study.rung_dut(quarter())
    with pytest.raises(StudyError, match="xl_w1_4"):
        study.edge_result(quarter_measures(xl_w1_4=0.0121), dut, TYPICAL)
    with pytest.raises(StudyError, match="mh_w1_4"):
        study.edge_result(quarter_measures(mh_w1_4=1.1879), dut, TYPICAL)


def pulse_measures(peak):
    return {"peak_p": peak, "end_p": 0.0, "fall_s": 8.6e-10, "pa_p": 0.7, "m_p": 0.3, "pa_s": 0.24}


def test_pulse_below_half_is_lost():
    result = study.pulse_result(pulse_measures(0.5999), "case", TYPICAL, 0.8, 8e-10)
    assert result.lost


def test_pulse_above_half_without_crossings_fails():
    with pytest.raises(StudyError, match="rise_p"):
        study.pulse_result(pulse_measures(0.6001), "case", TYPICAL, 0.8, 8e-10)


def test_pulse_above_half_keeps_its_width():
    measures = dict(pulse_measures(1.0), rise_p=1.0e-9, fall_p=6.0e-10, width_p=6.0e-10)
    result = study.pulse_result(measures, "case", TYPICAL, 1.1, 1.0e-9)
    assert not result.lost and result.width_out == 6.0e-10


def test_pulse_output_not_back_low_fails():
    measures = dict(pulse_measures(0.3), end_p=0.0121)
    with pytest.raises(StudyError, match="when the run ends"):
        study.pulse_result(measures, "case", TYPICAL, 0.8, 8e-10)


# DELAY AGAINST A HAND CALCULATION

def ramp_rc_delay(ramp, tau):
    """50% delay of a first-order RC low-pass driven by a full-swing linear ramp."""
    # past the ramp the output is V - V tau/T (e^(T/tau) - 1) e^(-t/tau)
    crossing = -tau * math.log(ramp / (2 * tau * (math.exp(ramp / tau) - 1)))
    assert crossing > ramp
    return crossing - ramp / 2


def run_rc_edges(name, dut, kinds, resistance, step):
    """The edge bench on an RC low-pass of the given series resistance and 10 fF inside,
    printing the measures of kinds (two prefixes such as tr and tf)."""
    corner = study.CORNERS[0]
    measures = [line for line in study.edge_measures(dut, corner) if any(f" {kind}_" in line for kind in kinds)]
    deck = study.render(study.BENCHES / "edges.cir",
                        section=corner.section, temp=study.number(corner.temp),
                        includes=".include rc_lowpass.sp",
                        duts=study.edge_block(dut, corner),
                        measures="\n".join(measures),
                        prints="\n".join(f"print {kind}_rc" for kind in kinds),
                        step=step, stop=study.number(study.edge_times()[2]))
    cell = f".subckt rc_lowpass x a vdd vss\nr_series a x {resistance}\nc_inner x vss 10f\n.ends\n"
    return run_deck(Run(name, deck, {"rc_lowpass.sp": cell}, tuple(f"{kind}_rc" for kind in kinds)),
                    build=BUILD / "checks")


def test_rc_delay_matches_hand_calculation(tmp_path):
    # The edge bench drives an RC low-pass in place of a cell. R = 10k and C = 10 fF inside,
    # plus the bench's own 10 fF load, give tau = 200 ps.
    dut = study.Dut("rc", "rc low-pass", "rc_lowpass")
    result = run_rc_edges("check_rc_delay", dut, ("tr", "tf"), "10k", "1p")
    expected = ramp_rc_delay(study.RAMP, 10e3 * 20e-15)
    assert expected == pytest.approx(140.7e-12, rel=0.002)
    assert result["tr_rc"] == pytest.approx(expected, rel=0.02)
    assert result["tf_rc"] == pytest.approx(expected, rel=0.02)


def test_rc_transition_matches_hand_calculation():
    # The same low-pass at the largest load of the slew check, with the ramp of the smallest
    # input slew: past the ramp the 20% to 80% time is tau ln 4.
    dut = study.Dut("rc", "rc low-pass", "rc_lowpass", ramp=study.ramp_time(LOW_SLEW), load=0.39e-12,
                    transitions=True)
    result = run_rc_edges("check_rc_transition", dut, ("ur", "uf"), "2k", "2p")
    expected = 2e3 * 0.4e-12 * math.log(4)
    assert expected == pytest.approx(1.109e-9, rel=0.001)
    assert result["ur_rc"] == pytest.approx(expected, rel=0.01)
    assert result["uf_rc"] == pytest.approx(expected, rel=0.01)
