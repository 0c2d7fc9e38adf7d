import math
from fractions import Fraction
from pathlib import Path

import pytest

from ratrim import study
from ratrim.study import (
    BUILD, CORNERS, Run, StudyError, balance, balanced, charge_measure, choose_width,
    edge_run, energy_from_charge, ladder_passes, ladder_ratios, least, load_sizes,
    parse_measures, render, require, run_deck, settle_point, starved_dut,
)

CASES = Path(__file__).parent / "cases" / "study"
TYPICAL = CORNERS[0]


def case(name):
    return (CASES / name).read_text()


def typical_quarter_run():
    sizes = load_sizes()
    return edge_run("parse_case", TYPICAL, [starved_dut(sizes, Fraction(1, 4), 0.9)], sizes)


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


def test_unparsable_value_fails():
    text = "study_begin\ntr_w1_4 = 5.42.3e-10\nstudy_end\n"
    with pytest.raises(StudyError, match="garbled"):
        parse_measures(text)


def test_empty_output_fails():
    with pytest.raises(StudyError, match="no measure block"):
        parse_measures("")


# RULE TABLE AND TEMPLATES

def test_rule_table_weights_widest_first():
    sizes = load_sizes()
    assert list(sizes.weights) == sorted(sizes.weights, reverse=True)


def test_rule_table_missing_key_fails(tmp_path):
    rules = tmp_path / "rules.toml"
    rules.write_text((study.RULES).read_text().replace("nmos_l = ", "nmos_length = ", 1))
    with pytest.raises(StudyError, match=r"\[unit_source\] nmos_l"):
        load_sizes(rules)


def test_rule_table_garbled_fails(tmp_path):
    rules = tmp_path / "rules.toml"
    rules.write_text("[ladder\ns2 = 0.5\n")
    with pytest.raises(StudyError, match="rule table"):
        load_sizes(rules)


def test_template_missing_value_fails():
    with pytest.raises(StudyError, match="no value"):
        render(study.BENCHES / "pulse.cir", section="mos_tt")


# DR-1 RULE 1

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


# DR-1 RULE 2

def test_balance_just_inside_passes_either_order():
    assert balanced(100.0, 119.99)
    assert balanced(119.99, 100.0)


def test_balance_just_past_fails_either_order():
    assert not balanced(100.0, 120.01)
    assert not balanced(120.01, 100.0)


def test_balance_of_zero_delay_fails():
    with pytest.raises(StudyError):
        balance(0.0, 100.0)


def test_choose_width_either_order():
    assert choose_width({0.80: (100.0, 130.0), 0.90: (110.0, 100.0)}) == 0.90
    assert choose_width({0.80: (110.0, 100.0), 0.90: (100.0, 130.0)}) == 0.80


def test_choose_width_of_nothing_fails():
    with pytest.raises(StudyError):
        choose_width({})


# DR-1 RULE 3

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


def test_choose_load_either_order():
    assert study.choose_load({1.8: 11.9e-12, 2.4: 12.5e-12}) == 2.4
    assert study.choose_load({1.8: 12.5e-12, 2.4: 11.9e-12}) == 1.8


def test_choose_load_takes_the_shortest():
    assert study.choose_load({1.8: 13e-12, 2.4: 20e-12}) == 1.8
    assert study.choose_load({1.8: 20e-12, 2.4: 13e-12}) == 1.8
    assert study.choose_load({0.0: 12e-12, 0.6: 30e-12}) == 0.0


def test_choose_load_none_meeting_fails():
    with pytest.raises(StudyError, match=r"best is 2\.4 \(um\) with 11\.9 ps"):
        study.choose_load({1.8: 11.5e-12, 2.4: 11.9e-12})
    with pytest.raises(StudyError, match=r"best is 1\.8 \(um\) with 11\.9 ps"):
        study.choose_load({1.8: 11.9e-12, 2.4: 11.5e-12})


def test_choose_load_of_nothing_fails():
    with pytest.raises(StudyError):
        study.choose_load({})


def code_output(missing=None):
    run = study.code_run("code_case", TYPICAL, load_sizes(), 2.4)
    levels = {"xh": TYPICAL.vdd, "xl": 0.0, "ml": 0.0, "mh": TYPICAL.vdd}
    lines = [f"{name} = {levels.get(name.split('_')[0], 1e-10):g}"
             for name in run.required if name != missing]
    return run, "study_begin\n" + "\n".join(lines) + "\nstudy_end\n"


def test_code_run_with_every_measure_parses():
    run, text = code_output()
    results = study.code_results(parse_measures(text), TYPICAL)
    assert list(results) == list(study.CODES)


def test_missing_code_measure_fails():
    run, text = code_output(missing="tf_c10")
    measures = parse_measures(text)
    with pytest.raises(StudyError, match="tf_c10"):
        require(measures, run.required)
    with pytest.raises(StudyError, match="tf_c10"):
        study.code_results(measures, TYPICAL)


def test_code_selects_follow_the_code():
    deck = study.code_run("code_case", TYPICAL, load_sizes(), 2.4).deck
    assert "v_s0_c10 s0_c10 0 0\n" in deck
    assert "v_s1_c10 s1_c10 0 1.2\n" in deck
    assert "xc10 a_c10 s0_c10 s1_c10 x_c10 vdd_c10 0 ratrim_pdly2_1" in deck


def test_garbled_code_fails():
    with pytest.raises(StudyError, match="select bits"):
        study.code_weight("2")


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


def test_bench_cell_matches_the_cdl():
    sizes = load_sizes()
    bench = bench_devices(study.pdly_cell(sizes, sizes.load_l))
    cdl = bench_devices((study.ROOT / "cells" / "ratrim_pdly2_1.cdl").read_text())
    assert len(cdl) == 16
    assert bench == cdl


def test_no_load_leaves_out_the_device():
    sizes = load_sizes()
    assert "xmnc" not in study.pdly_cell(sizes, 0.0)
    assert "xmnc VSS m VSS VSS sg13_lv_nmos w=0.3u l=0.6u" in study.pdly_cell(sizes, 0.6)


def test_negative_load_length_fails():
    with pytest.raises(StudyError, match="negative"):
        study.pdly_cell(load_sizes(), -0.6)


def leg_results(fast_fall_last):
    falls = {corner.name: [300e-12, 200e-12, 170e-12, 150e-12] for corner in CORNERS}
    falls["fast_1p32V_m40C"][3] = falls["fast_1p32V_m40C"][2] - fast_fall_last
    return {corner.name: {code: study.EdgeResult(500e-12 - 50e-12 * index, fall, None, None, 0, 0)
                          for index, (code, fall) in enumerate(zip(study.CODES, falls[corner.name]))}
            for corner in CORNERS}


def test_note_names_the_failing_corner():
    from types import SimpleNamespace
    legs = {2.4: leg_results(7.99e-12)}
    text = "\n".join(study.legs_section(SimpleNamespace(sizes=load_sizes(), legs=legs, load=2.4)))
    assert "| fast_1p32V_m40C | 50.0 | 8.0 | fails |" in text
    assert "| typ_1p20V_25C | 50.0 | 20.0 | passes |" in text
    assert "Rule 3 fails at fast_1p32V_m40C with the chosen load." in text


def test_least_step_either_order():
    late = least(study.leg_steps(leg_results(7e-12)))
    assert late == (("fast_1p32V_m40C", "fall", "10 to 11"), pytest.approx(7e-12))
    results = leg_results(20e-12)
    results["slow_1p08V_125C"]["01"] = study.EdgeResult(450e-12, 290e-12, None, None, 0, 0)
    early = least(study.leg_steps(results))
    assert early == (("slow_1p08V_125C", "fall", "00 to 01"), pytest.approx(10e-12))


# ISSUE 8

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
    dut = starved_dut(load_sizes(), Fraction(1, 4), 0.9)
    result = study.edge_result(quarter_measures(xl_w1_4=0.0119), dut, TYPICAL)
    assert result.energy_rise == pytest.approx(2.07979e-14 * 1.2)


def test_edge_window_just_past_settled_fails():
    dut = starved_dut(load_sizes(), Fraction(1, 4), 0.9)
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


def test_rc_delay_matches_hand_calculation(tmp_path):
    # The edge bench drives an RC low-pass in place of a cell. R = 10k and C = 10 fF inside,
    # plus the bench's own 10 fF load, give tau = 200 ps.
    corner = study.CORNERS[0]
    dut = study.Dut("rc", "rc low-pass", "rc_lowpass")
    measures = [line for line in study.edge_measures(dut, corner) if " tr_" in line or " tf_" in line]
    deck = study.render(study.BENCHES / "edges.cir",
                        section=corner.section, temp=study.number(corner.temp),
                        includes=".include rc_lowpass.sp",
                        duts=study.edge_block(dut, corner),
                        measures="\n".join(measures),
                        prints="print tr_rc\nprint tf_rc",
                        step="1p", stop=study.number(study.edge_times()[2]))
    cell = ".subckt rc_lowpass x a vdd vss\nr_series a x 10k\nc_inner x vss 10f\n.ends\n"
    result = run_deck(Run("check_rc_delay", deck, {"rc_lowpass.sp": cell}, ("tr_rc", "tf_rc")),
                      build=BUILD / "checks")
    expected = ramp_rc_delay(study.RAMP, 10e3 * 20e-15)
    assert expected == pytest.approx(140.7e-12, rel=0.002)
    assert result["tr_rc"] == pytest.approx(expected, rel=0.02)
    assert result["tf_rc"] == pytest.approx(expected, rel=0.02)
