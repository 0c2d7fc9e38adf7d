import itertools
import os
import re
import string
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ratrim import characterise, liberty, spice, verilog
from ratrim.characterise import (MAX_SLEW, SLEWS, Arc, Cell, CellResult, CharacteriseError, Edges, Static,
                                 check_transitions, crossing, estimated_bends, grid_points, grid_run,
                                 internal_energy, load_index, max_capacitance, static_result, static_run,
                                 table_bends)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
BUILD = ROOT / "build" / "tests" / "characterise"
TYPICAL = spice.corner_named("typ_1p20V_25C")
SLOW = spice.corner_named("slow_1p08V_125C")
EXTRACTED = ROOT / "build" / "extracted"


def fixture_cell(name, inputs=("A",)):
    netlist = CASES / f"{name}.spice"
    ports = characterise.subckt_ports(netlist.read_text(), name)
    return Cell(name, inputs, "X", "A", 1.0, netlist, ports, "ratrim_dlygate1_a_x")


def run(deck_run):
    return spice.run_deck(deck_run, BUILD)


# HAND CALCULATIONS

def ramp_rc(t, ramp, tau, vdd):
    """Output of an RC low-pass driven by a ramp from 0 to vdd over ramp, t from its start."""
    if t <= 0:
        return 0.0
    if t <= ramp:
        return vdd / ramp * (t - tau * (1 - math.exp(-t / tau)))
    return vdd * (1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau))


def time_at(level, ramp, tau, vdd):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_rc(middle, ramp, tau, vdd) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_rc_delay_and_slew_match_the_closed_form():
    cell = fixture_cell("rc_cell")
    loads = (20e-15, 60e-15)
    slew = SLEWS[3]
    result = run(grid_run(cell, TYPICAL, (), slew, loads))
    points = grid_points(result, len(loads), TYPICAL.vdd, "rc_cell")
    ramp, vdd = Edges(slew).ramp, TYPICAL.vdd
    for point, load in zip(points, loads):
        tau = 10e3 * load
        delay = time_at(vdd / 2, ramp, tau, vdd) - ramp / 2
        transition = time_at(0.8 * vdd, ramp, tau, vdd) - time_at(0.2 * vdd, ramp, tau, vdd)
        assert point.delay_rise == pytest.approx(delay, rel=0.01)
        assert point.delay_fall == pytest.approx(delay, rel=0.01)
        assert point.slew_rise == pytest.approx(transition, rel=0.01)
        assert point.slew_fall == pytest.approx(transition, rel=0.01)


def test_capacitor_energy_is_c_v_squared():
    """5 fF inside the cell: C V^2 on the edge that charges it from VDD, nothing on the other."""
    cell = fixture_cell("cap_cell")
    load = 10e-15
    slew = SLEWS[1]
    result = run(grid_run(cell, TYPICAL, (), slew, (load,)))
    point = grid_points(result, 1, TYPICAL.vdd, "cap_cell")[0]
    vdd = TYPICAL.vdd
    assert point.energy_rise == pytest.approx((5e-15 + load) * vdd ** 2, rel=0.02)
    rise, fall = internal_energy(point, load, vdd, 0.0)
    assert rise == pytest.approx(5e-15 * vdd ** 2, rel=0.03)
    assert abs(fall) < 0.01 * 5e-15 * vdd ** 2


def test_resistor_leakage_and_pin_capacitance():
    cell = fixture_cell("leak_cell")
    measures = run(static_run(cell, TYPICAL))
    static = static_result(cell, TYPICAL, measures, "leak_cell")
    for power in static.leakage.values():
        assert power == pytest.approx(TYPICAL.vdd ** 2 / 1e6, rel=1e-3)
    rise, fall = static.capacitance["A"]
    assert rise == pytest.approx(3e-15, rel=0.01)
    assert fall == pytest.approx(3e-15, rel=0.01)


def test_leakage_counts_the_current_a_high_input_feeds():
    cell = fixture_cell("gate_cell")
    leakage = characterise.leakage_result(cell, TYPICAL, run(static_run(cell, TYPICAL)), "gate_cell")
    vdd = TYPICAL.vdd
    assert leakage[(0,)] == pytest.approx(vdd ** 2 / 1e6, rel=1e-3)
    assert leakage[(1,)] == pytest.approx(vdd ** 2 / 1e6 + vdd ** 2 / 2e6, rel=1e-3)


def test_swapped_edge_is_caught():
    cell = fixture_cell("inv_cell")
    result = run(grid_run(cell, TYPICAL, (), SLEWS[1], (10e-15,)))
    with pytest.raises(CharacteriseError, match="before A rises"):
        grid_points(result, 1, TYPICAL.vdd, "inv_cell")


def test_pin_charge_still_moving_fails():
    cell = fixture_cell("slow_pin_cell")
    measures = run(static_run(cell, TYPICAL))
    with pytest.raises(CharacteriseError, match="pin A rise: the charge is still moving"):
        static_result(cell, TYPICAL, measures, "slow_pin_cell")


# OUTPUT PARSING

def settled_measures(vdd=1.2):
    return {"dr0": 1e-10, "df0": 1e-10, "tr0": 1e-10, "tf0": 1e-10, "qrs0": 0.0, "qre0": -1e-13,
            "qfs0": 0.0, "qfe0": -1e-13, "xrs0": 0.0, "xre0": vdd, "xfs0": vdd, "xfe0": 0.0}


def test_truncated_output_fails():
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.parse_measures("study_begin\ndr0 = 1e-10\n")


def test_deck_keeps_only_the_vectors_its_measures_read():
    cell = fixture_cell("rc_cell")
    text = grid_run(cell, TYPICAL, (), SLEWS[0], [1e-15]).deck
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert saved.split()[1:] == ["i(vddf0)", "i(vddr0)", "v(af)", "v(ar)", "v(xf0)", "v(xr0)"]


def test_deck_that_reads_no_vector_fails():
    with pytest.raises(CharacteriseError, match="reads no vector"):
        characterise.deck("t", fixture_cell("rc_cell"), TYPICAL, ["r1 a 0 1k"], 1e-9, 1e-12, ["let x = 1"], ["x"])


def test_garbled_output_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_measures("study_begin\ndr0 = 1e-10x\nstudy_end\n")


@pytest.mark.parametrize("name", ["tf0", "qfs0", "qre0"])
def test_missing_measure_fails(name):
    measures = settled_measures()
    del measures[name]
    with pytest.raises(spice.SpiceError, match=name):
        grid_points(measures, 1, 1.2, "case")


@pytest.mark.parametrize("name", ["xrs0", "xfe0"])
def test_missing_level_measure_fails(name):
    measures = settled_measures()
    del measures[name]
    with pytest.raises(spice.SpiceError, match=name):
        grid_points(measures, 1, 1.2, "case")


def test_missing_delay_fails_as_a_characterisation_error():
    measures = settled_measures()
    del measures["df0"]
    with pytest.raises(CharacteriseError, match="df0"):
        characterise.read_points(measures, 1, 1.2, "case", 1e-9)


def test_settled_measures_give_the_supply_energy_of_each_window():
    measures = dict(settled_measures(), qrs0=-2e-13, qre0=-5e-13, qfs0=-1e-13, qfe0=-1.5e-13)
    point = grid_points(measures, 1, 1.2, "case")[0]
    assert point.energy_rise == pytest.approx(3e-13 * 1.2)
    assert point.energy_fall == pytest.approx(0.5e-13 * 1.2)


@pytest.mark.parametrize("kind, share, moment", characterise.LEVEL_CHECKS)
@pytest.mark.parametrize("side", [1, -1])
def test_output_one_step_past_the_settle_limit_fails(kind, share, moment, side):
    """X a step more than the limit off its rail fails, a step less passes, on both edges and
    both rails, off the rail in either direction."""
    vdd = 1.2
    limit, step = characterise.SETTLED_SWING * vdd, 1e-4
    measures = settled_measures(vdd)
    measures[f"{kind}0"] = share * vdd + side * (limit + step)
    with pytest.raises(CharacteriseError, match=moment):
        grid_points(measures, 1, vdd, "case")
    measures[f"{kind}0"] = share * vdd + side * (limit - step)
    assert grid_points(measures, 1, vdd, "case")


def test_failed_run_fails():
    broken = spice.Run("broken", "broken deck\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n", required=("dr0",))
    with pytest.raises(spice.SpiceError):
        run(broken)


# PIN CHARGE WINDOW

def pin_measures(rise, fall, rise_longer, fall_longer):
    """Static run measures of a single-input cell: charges of each pin window from a start of 0."""
    return {"leak0": -1e-12, "leak1": -1e-12, "cras": 0.0, "crae": rise, "cral": rise_longer,
            "cfas": 0.0, "cfae": fall, "cfal": fall_longer}


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_pin_charge_just_past_the_window_limit_fails(offset):
    """The charge over the window is set against the charge over twice the window."""
    longer = 3e-15 * TYPICAL.vdd
    cell = fixture_cell("leak_cell")
    with pytest.raises(CharacteriseError, match="pin A rise: the charge is still moving"):
        static_result(cell, TYPICAL, pin_measures(-longer * (1 + offset), longer, -longer, longer), "case")
    with pytest.raises(CharacteriseError, match="pin A fall: the charge is still moving"):
        static_result(cell, TYPICAL, pin_measures(-longer, longer * (1 + offset), -longer, longer), "case")


@pytest.mark.parametrize("offset", [0.0099, -0.0099])
def test_pin_charge_within_the_window_limit_passes(offset):
    longer = 3e-15 * TYPICAL.vdd
    charge = longer * (1 + offset)
    static = static_result(fixture_cell("leak_cell"), TYPICAL, pin_measures(-charge, charge, -longer, longer), "case")
    assert static.capacitance["A"] == pytest.approx((charge / TYPICAL.vdd, charge / TYPICAL.vdd))


def test_pin_charge_counts_from_the_window_start():
    charge = 3e-15 * TYPICAL.vdd
    measures = dict(pin_measures(-charge, charge, -charge, charge), cras=1e-15, crae=1e-15 - charge,
                    cral=1e-15 - charge, cfas=-2e-15, cfae=charge - 2e-15, cfal=charge - 2e-15)
    static = static_result(fixture_cell("leak_cell"), TYPICAL, measures, "case")
    assert static.capacitance["A"] == pytest.approx((3e-15, 3e-15))


@pytest.mark.parametrize("name", ["cral", "cfas"])
def test_missing_pin_charge_fails(name):
    measures = pin_measures(-3.6e-15, 3.6e-15, -3.6e-15, 3.6e-15)
    del measures[name]
    with pytest.raises(spice.SpiceError, match=name):
        static_result(fixture_cell("leak_cell"), TYPICAL, measures, "case")


# MAX_CAPACITANCE

def test_crossing_interpolates_between_the_loads_around_the_limit():
    loads = (0.1e-12, 0.2e-12, 0.4e-12)
    slews = (1.0e-9, 2.0e-9, 3.0e-9)
    assert crossing(loads, slews) == pytest.approx(0.2e-12 + 0.5074 * 0.2e-12)


def test_crossing_just_past_the_limit():
    loads = (0.1e-12, 0.2e-12)
    assert crossing(loads, (1e-9, MAX_SLEW)) == pytest.approx(0.2e-12)
    with pytest.raises(CharacteriseError, match="already"):
        crossing(loads, (MAX_SLEW, 3e-9))
    with pytest.raises(CharacteriseError, match="widen"):
        crossing(loads, (1e-9, MAX_SLEW - 1e-13))


def test_max_capacitance_takes_the_least_curve_in_either_order():
    loads = (0.1e-12, 0.3e-12, 0.5e-12)
    early = (loads, (1e-9, 3e-9, 4e-9))
    late = (loads, (1e-9, 2e-9, 3e-9))
    first = max_capacitance([early, late])
    assert first == max_capacitance([late, early])
    assert first == pytest.approx(math.floor(crossing(*early) / 1e-15 + 1e-9) * 1e-15)
    assert first < crossing(*late)


def test_max_capacitance_is_rounded_down():
    loads = (0.1e-12, 0.2e-12)
    value = max_capacitance([(loads, (2.0e-9, 2.6e-9))])
    assert value <= crossing(loads, (2.0e-9, 2.6e-9))
    assert value == pytest.approx(0.184e-12)


def test_max_capacitance_without_curves_fails():
    with pytest.raises(CharacteriseError):
        max_capacitance([])


def test_load_index_ends_at_max_capacitance():
    index = load_index(0.25e-12)
    assert index == (*characterise.KIT_LOADS[:-1], 0.25e-12)
    assert load_index(0.4e-12) == (*characterise.KIT_LOADS, 0.4e-12)
    with pytest.raises(CharacteriseError):
        load_index(characterise.KIT_LOADS[1])


def test_load_index_leaves_out_a_kit_load_just_under_max_capacitance():
    assert load_index(0.3e-12 / 0.9 * 1.001)[-2] == 0.3e-12
    assert load_index(0.3e-12 / 0.9 * 0.999)[-2] == 0.18e-12


# TABLE CHECKS

def test_transition_just_past_the_slew_index_fails():
    tables = {"cell_rise": [[3e-9, 4e-9]], "rise_transition": [[1e-9, MAX_SLEW]], "fall_transition": [[1e-9, 1e-9]]}
    check_transitions(tables, "case")
    for kind in ("rise_transition", "fall_transition"):
        past = dict(tables, **{kind: [[1e-9, MAX_SLEW * 1.0001]]})
        with pytest.raises(CharacteriseError, match=f"{kind} reaches"):
            check_transitions(past, "case")


def test_transition_past_the_index_is_found_anywhere_in_the_table():
    for rows in ([[MAX_SLEW * 1.0001, 1e-9], [1e-9, 1e-9]], [[1e-9, 1e-9], [1e-9, MAX_SLEW * 1.0001]]):
        tables = {"rise_transition": [[1e-9, 1e-9], [1e-9, 1e-9]], "fall_transition": rows}
        with pytest.raises(CharacteriseError, match="fall_transition reaches"):
            check_transitions(tables, "case")


def test_bend_just_past_the_limit():
    """Through (0, y), (1, y + d), (2, y) the parabola strays d / 4 from the chord of either
    interval, against the limit times that interval's mean value, y + d / 2."""
    index = (0.0, 1.0, 2.0)
    level, limit = 1000e-12, characterise.BEND_LIMIT
    edge = limit * level / (0.25 - limit / 2)
    assert estimated_bends(index, (level, level + 0.99 * edge, level)) == set()
    assert estimated_bends(index, (level, level + 1.01 * edge, level)) == {0, 1}
    assert estimated_bends(index, (level, level - 1.01 * edge * (0.25 - limit / 2) / (0.25 + limit / 2), level)) \
        == {0, 1}


def test_midpoint_just_past_the_bend_limit():
    limit = characterise.BEND_LIMIT
    low, high = 100e-12, 200e-12
    line = (low + high) / 2
    assert not characterise.off_line(low, high, line / (1 - limit) * 0.999)
    assert characterise.off_line(low, high, line / (1 - limit) * 1.001)
    assert not characterise.off_line(low, high, line / (1 + limit) * 1.001)
    assert characterise.off_line(low, high, line / (1 + limit) * 0.999)
    assert not characterise.off_line(10e-12, 20e-12, 16.9e-12)


def test_missed_midpoint_is_kept_from_any_slew_row():
    def point(value):
        return characterise.Point(value, value, value, value, 0.0, 0.0)
    candidates = {1.5: (1.0, 2.0), 2.5: (2.0, 3.0)}
    straight = {1.0: point(100e-12), 1.5: point(150e-12), 2.0: point(200e-12), 2.5: point(250e-12),
                3.0: point(300e-12)}
    bent = {**straight, 2.5: point(280e-12)}
    assert characterise.missed_midpoints(candidates, [straight]) == set()
    assert characterise.missed_midpoints(candidates, [straight, bent]) == {2.5}
    assert characterise.missed_midpoints(candidates, [bent, straight]) == {2.5}


def test_small_stray_under_the_floor_is_no_bend():
    assert estimated_bends((0.0, 1.0, 2.0), (10e-12, 13e-12, 10e-12)) == set()


def test_table_bends_reads_every_timing_table_on_both_axes():
    slews, loads = (1.0, 2.0, 3.0), (1.0, 2.0, 3.0)

    def grid(kink_slew, kink_load):
        points = {}
        for slew in slews:
            for load in loads:
                value = 100e-12 * (slew + load)
                bent = value + (50e-12 if (slew, load) in ((2.0, kink_load), (kink_slew, 2.0)) else 0)
                points[(slew, load)] = characterise.Point(value, value, bent, value, 0.0, 0.0)
        return points

    assert table_bends(slews, loads, grid(None, None)) == (set(), set())
    assert table_bends(slews, loads, grid(None, 1.0)) == ({0, 1}, set())
    assert table_bends(slews, loads, grid(1.0, None)) == (set(), {0, 1})


def test_parabola_flags_the_intervals_beside_a_kink():
    index = (0.0, 1.0, 2.0, 3.0)
    assert estimated_bends(index, (0.0, 100e-12, 200e-12, 300e-12)) == set()
    assert estimated_bends(index, (0.0, 100e-12, 130e-12, 160e-12)) == {0, 1}


# LIBERTY AND VERILOG

def synthetic_result(selects=()):
    inputs = ("A", *selects)
    cell = Cell("case_cell", inputs, "X", "A", 12.7008, CASES / "rc_cell.spice", ("A", *selects, "X", "VDD", "VSS"),
                characterise.cell_footprint((*inputs, "X"), 3.36, 0.48))
    slews, loads = SLEWS[:3], (1e-15, 10e-15, 40e-15)
    arcs = []
    for number, code in enumerate(cell.codes()):
        scale = 1 + number
        tables = {kind: [[scale * (100e-12 + 1e-12 * i + 2e-9 * load * (1 + j)) for j, load in enumerate(loads)]
                         for i, _ in enumerate(slews)]
                  for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        tables["cell_fall"] = [[value * 0.8 for value in row] for row in tables["cell_fall"]]
        energy = {kind: [[5e-15] * len(loads) for _ in slews] for kind in ("rise_power", "fall_power")}
        arcs.append(Arc(code, slews, loads, tables, energy))
    states = {state: 100e-12 for state in itertools.product((0, 1), repeat=len(inputs))}
    static = Static(states, {pin: (2e-15, 2e-15) for pin in inputs},
                    {pin: [(1e-15, 1e-15)] * len(SLEWS) for pin in selects})
    pulse = {"high": {code: 1.45e-9 for code in cell.codes()}, "low": {code: 1.25e-9 for code in cell.codes()}}
    return CellResult(cell, 40e-15, arcs, static, pulse)


def test_liberty_reads_back_its_tables():
    result = synthetic_result()
    top = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8))
    cell = top.one("cell", "case_cell")
    assert float(cell.attributes["area"]) == pytest.approx(12.7008)
    assert cell.attributes["cell_footprint"] == "ratrim_dlygate7_a_x"
    timing = cell.one("pin", "X").one("timing")
    slews, loads, rows = liberty.table(timing.one("cell_rise"))
    assert slews == pytest.approx([slew * 1e9 for slew in SLEWS[:3]])
    assert rows[1][2] == pytest.approx(result.arcs[0].tables["cell_rise"][1][2] * 1e9, rel=1e-5)
    fall = liberty.table(timing.one("cell_fall"))[2]
    assert fall[0][0] < rows[0][0]


def test_pin_capacitance_is_the_larger_edge_in_either_order():
    for rise, fall in ((2e-15, 3e-15), (3e-15, 2e-15)):
        result = synthetic_result()
        result.static.capacitance["A"] = (rise, fall)
        pin = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8)).one("cell", "case_cell").one("pin", "A")
        assert float(pin.attributes["capacitance"]) == pytest.approx(0.003)
        assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise * 1e12)


def test_liberty_arcs_per_select_code():
    result = synthetic_result(("S0", "S1"))
    top = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8))
    timings = top.one("cell", "case_cell").one("pin", "X").find("timing")
    assert [timing.attributes["when"] for timing in timings] == ["!S0&!S1", "S0&!S1", "!S0&S1", "S0&S1"]
    assert timings[1].attributes["sdf_cond"] == "S1 == 1'b0 && S0 == 1'b1"
    select = top.one("cell", "case_cell").one("pin", "S0")
    assert not select.find("timing") and "capacitance" in select.attributes


def test_garbled_liberty_fails():
    text = liberty.library(TYPICAL, [synthetic_result()], 0.2, 0.8)
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text.replace("index_2 (", "index_2 ", 1))
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text[: len(text) // 2])


def test_lookup_refuses_a_point_outside_the_table():
    slews, loads, rows = (0.1, 0.2), (0.01, 0.02), [[1.0, 2.0], [3.0, 4.0]]
    assert liberty.lookup(slews, loads, rows, 0.15, 0.015) == pytest.approx(2.5)
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.lookup(slews, loads, rows, 0.25, 0.015)


def test_verilog_has_one_path_per_select_code():
    result = synthetic_result(("S0", "S1"))
    top = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8))
    cell = top.one("cell", "case_cell")
    text = verilog.module(cell, slew=0.05, load=0.005)
    paths = [line.strip() for line in text.splitlines() if line.strip().startswith("if (")]
    assert len(paths) == 4
    assert paths[0].startswith("if (S1 == 1'b0 && S0 == 1'b0) (A => X)")
    rise = liberty.lookup(*liberty.table(cell.one("pin", "X").find("timing")[3].one("cell_rise")), 0.05, 0.005)
    assert f"{rise:.4f}" in paths[3]


def test_verilog_ifnone_carries_the_fastest_code():
    result = synthetic_result(("S0", "S1"))
    cell = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8)).one("cell", "case_cell")
    text = verilog.module(cell, slew=0.05, load=0.005)
    paths = [line.strip() for line in text.splitlines() if "=>" in line]
    # The synthetic tables grow with the code, so code 00 is the fastest.
    assert paths[-1] == "ifnone " + paths[0].split(") ", 1)[1]
    assert "that of code S1 S0 = 00," in text
    plain = liberty.parse(liberty.library(TYPICAL, [synthetic_result()], 0.2, 0.8)).one("cell", "case_cell")
    assert "ifnone" not in verilog.module(plain, slew=0.05, load=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_verilog_fastest_takes_the_least_in_either_order(order):
    found = [("S1 == 1'b0 && S0 == 1'b0", 0.9, 0.5), ("S1 == 1'b1 && S0 == 1'b1", 0.4, 0.2)][::order]
    assert verilog.fastest(found) == ((0.4, "S1 S0 = 11"), (0.2, "S1 S0 = 11"))


def test_verilog_fastest_names_two_codes_when_the_edges_differ():
    found = [("S0 == 1'b0", 0.4, 0.3), ("S0 == 1'b1", 0.5, 0.2)]
    assert verilog.fastest(found) == ((0.4, "S0 = 0"), (0.2, "S0 = 1"))
    with pytest.raises(verilog.VerilogError, match="names no select"):
        verilog.fastest([(None, 0.4, 0.3)])


def test_verilog_delay_outside_the_table_fails():
    cell = liberty.parse(liberty.library(TYPICAL, [synthetic_result()], 0.2, 0.8)).one("cell", "case_cell")
    with pytest.raises(verilog.VerilogError, match="outside"):
        verilog.module(cell, slew=0.5, load=0.005)


# SECOND RUN
# The committed typical Verilog delay of ratrim_hold_1 is a point of its table, and the
# committed slow max_capacitance is where the output transition meets the slew index, so a
# deck written apart from the characteriser must give both again.

def crosscheck(corner, slew, load):
    netlist = ROOT / "build" / "extracted" / "ratrim_hold_1.spice"
    assert netlist.is_file(), "build/extracted/ratrim_hold_1.spice is missing (run make lib first)"
    deck = string.Template((CASES / "crosscheck.sp").read_text()).substitute(
        section=corner.section, netlist=netlist, temp=corner.temp, vdd=corner.vdd, slew=slew, load=load)
    return run(spice.Run(f"crosscheck_{corner.name}", deck, required=("rise", "fall", "rise_slew", "fall_slew")))


def test_typical_verilog_delay_matches_a_second_run():
    text = (ROOT / "views" / "verilog" / "ratrim_hold_1.v").read_text()
    rise, fall = (float(value) for value in re.search(r"\(A => X\) = \((\S+), (\S+)\);", text).groups())
    measured = crosscheck(TYPICAL, verilog.SLEW_NS * 1e-9, verilog.LOAD_PF * 1e-12)
    assert measured["rise"] * 1e9 == pytest.approx(rise, rel=0.01)
    assert measured["fall"] * 1e9 == pytest.approx(fall, rel=0.01)


def test_slow_max_capacitance_matches_a_second_run():
    top = liberty.parse((ROOT / "views" / "lib" / "ratrim_slow_1p08V_125C.lib").read_text())
    load = float(top.one("cell", "ratrim_hold_1").one("pin", "X").attributes["max_capacitance"]) * 1e-12
    measured = crosscheck(SLOW, MAX_SLEW, load)
    worst = max(measured["rise_slew"], measured["fall_slew"])
    assert 0.97 * MAX_SLEW < worst <= MAX_SLEW


# EDGES FROM THE DC OPERATING POINT
# A fall a few ns after a rise finds the node between the PMOS switch and its source above
# its DC level, so the reference is a fall started from the operating point with A high.

def extracted_cell(name):
    assert (EXTRACTED / f"{name}.spice").is_file(), f"build/extracted/{name}.spice is missing (run make lib first)"
    return characterise.load_cell(name)


@pytest.mark.parametrize("corner", spice.CORNERS, ids=lambda corner: corner.name)
def test_fall_delay_matches_a_fall_from_the_dc_state(corner):
    cell = extracted_cell("ratrim_dly_s4_1")
    slew, load = SLEWS[0], characterise.KIT_LOADS[0]
    (batch, _, window), = characterise.grouped_runs(cell, corner, slew, [((), load)])
    point = grid_points(run(batch), 1, corner.vdd, batch.name, window)[0]

    deck = string.Template((CASES / "dc_fall.sp").read_text()).substitute(
        section=corner.section, netlist=cell.netlist, temp=corner.temp, vdd=corner.vdd, slew=slew, load=load)
    reference = run(spice.Run(f"dc_fall_{corner.name}", deck, required=("fall",)))["fall"]
    assert point.delay_fall == pytest.approx(reference, rel=0.005)


# the 1 fF point at the fine step, and the 23.4 fF point at twice that step
STEP_CASES = [(characterise.KIT_LOADS[0], 1, ("slew_rise", "slew_fall")),
              (characterise.KIT_LOADS[1], characterise.MIDDLE_STEP, ("slew_rise", "slew_fall", "delay_rise", "delay_fall"))]


@pytest.mark.parametrize("load, scale, kinds", STEP_CASES, ids=["small", "middle"])
@pytest.mark.parametrize("corner", spice.CORNERS, ids=lambda corner: corner.name)
def test_small_load_step_keeps_the_figures_of_a_1ps_run(corner, load, scale, kinds):
    cell = extracted_cell("ratrim_hold_1")
    settle = characterise.SMALL_SETTLE[corner.name]
    found = []
    for step in (scale * characterise.SMALL_MAX_STEP[corner.name], 1e-12):
        batch = characterise.batch_run(cell, corner, SLEWS[0], [((), load)], f"_{load * 1e15:g}fF_step{step * 1e12:g}ps",
                                       settle, step)
        found.append(grid_points(run(batch), 1, corner.vdd, batch.name)[0])
    for kind in kinds:
        assert getattr(found[0], kind) == pytest.approx(getattr(found[1], kind), rel=0.005), kind


@pytest.mark.parametrize("load, group", [(0.001e-12, "small"), (0.02e-12, "small"), (0.0201e-12, "middle"),
                                         (0.04e-12, "middle"), (0.0401e-12, "large"), (0.3e-12, "large")])
def test_load_groups_just_either_side_of_their_limits(load, group):
    assert characterise.load_group(load) == group


def test_each_load_group_runs_with_its_own_step():
    cell = fixture_cell("rc_cell")
    runs = characterise.grouped_runs(cell, TYPICAL, SLEWS[0], [((), 0.001e-12), ((), 0.0234e-12), ((), 0.1e-12)])
    steps = [float(re.search(r"^\.tran \S+ \S+ 0 (\S+)$", batch.deck, re.MULTILINE).group(1)) for batch, _, _ in runs]
    small = characterise.SMALL_MAX_STEP[TYPICAL.name]
    assert steps == pytest.approx([small, characterise.MIDDLE_STEP * small, characterise.MAX_STEP])
    assert [[load for _, load in chosen] for _, chosen, _ in runs] == [[0.001e-12], [0.0234e-12], [0.1e-12]]


def test_fall_capacitance_of_a_matches_the_hand_calculation():
    cell = extracted_cell("ratrim_dly_s4_1")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "study" / "input_cap_hand.py"), str(cell.netlist),
                           str(models), "--section", TYPICAL.section], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    hand = float(re.search(r"^hand_ff = (\S+)$", done.stdout, re.MULTILINE).group(1)) * 1e-15
    static = static_result(cell, TYPICAL, run(static_run(cell, TYPICAL)), "ratrim_dly_s4_1")
    assert static.capacitance["A"][1] == pytest.approx(hand, rel=0.25)


# MISSING INPUTS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="make extract"):
        characterise.load_cell("ratrim_hold_1", extracted=tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "ratrim_hold_1.spice").write_text(".subckt other A X VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt ratrim_hold_1"):
        characterise.load_cell("ratrim_hold_1", extracted=tmp_path)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "ratrim_hold_1.lef").write_text("MACRO ratrim_hold_1\nEND ratrim_hold_1\nEND LIBRARY\n")
    (tmp_path / "ratrim_hold_1.spice").write_text(".subckt ratrim_hold_1 A X VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        characterise.load_cell("ratrim_hold_1", extracted=tmp_path, lef=tmp_path)


def test_lef_with_garbled_size_fails(tmp_path):
    (tmp_path / "ratrim_hold_1.lef").write_text("MACRO ratrim_hold_1\n  SIZE 3,36 BY 3.78 ;\nEND ratrim_hold_1\nEND LIBRARY\n")
    (tmp_path / "ratrim_hold_1.spice").write_text(".subckt ratrim_hold_1 A X VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="garbled SIZE"):
        characterise.load_cell("ratrim_hold_1", extracted=tmp_path, lef=tmp_path)


# FOOTPRINTS

def test_footprint_follows_sites_and_pins():
    assert characterise.cell_footprint(("A", "X"), 3.36, 0.48) == "ratrim_dlygate7_a_x"
    assert characterise.cell_footprint(("A", "S0", "S1", "X"), 14.88, 0.48) == "ratrim_dlygate31_a_s0_s1_x"
    assert characterise.cell_footprint(("A", "X"), 3.84, 0.48) != characterise.cell_footprint(("A", "X"), 3.36, 0.48)


@pytest.mark.parametrize("width", [3.365, 3.355, 0.24])
def test_width_off_the_site_grid_has_no_footprint(width):
    with pytest.raises(CharacteriseError, match="not a whole number"):
        characterise.cell_footprint(("A", "X"), width, 0.48)


def test_missing_site_width_fails(tmp_path):
    template = tmp_path / "template.toml"
    template.write_text('[row]\nsite = "CoreSite"\n')
    with pytest.raises(CharacteriseError, match="no site width"):
        characterise.site_width(template)
    with pytest.raises(CharacteriseError, match="no site width"):
        characterise.site_width(tmp_path / "absent.toml")


def test_lef_of_another_cell_fails(tmp_path):
    (tmp_path / "ratrim_hold_1.lef").write_text("MACRO other\n  SIZE 3.36 BY 3.78 ;\nEND other\nEND LIBRARY\n")
    (tmp_path / "ratrim_hold_1.spice").write_text(".subckt ratrim_hold_1 A X VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no MACRO ratrim_hold_1"):
        characterise.load_cell("ratrim_hold_1", extracted=tmp_path, lef=tmp_path)


def test_inverting_function_is_refused():
    assert characterise.liberty_function("X = A", "X") == "A"
    with pytest.raises(CharacteriseError, match="only cells with X = A"):
        characterise.liberty_function("X = !A", "X")
    with pytest.raises(CharacteriseError, match="does not define X"):
        characterise.liberty_function("Y = A", "X")


def test_a_failure_at_a_later_corner_leaves_no_library(tmp_path, monkeypatch):
    stale = tmp_path / "ratrim_typ_1p20V_25C.lib"
    stale.write_text("library (stale) { }\n")
    monkeypatch.setattr(characterise, "load_cell", lambda name, *args, **kwargs: fixture_cell("rc_cell"))
    monkeypatch.setattr(characterise, "search", lambda plan, corner: {"rc_cell": 0.2e-12})
    result = synthetic_result()

    def corner_run(plan, corner, limits):
        if corner.name == "fast_1p32V_m40C":
            raise CharacteriseError("run failed")
        return [result], 1

    monkeypatch.setattr(characterise, "characterise_corner", corner_run)
    monkeypatch.setattr(characterise, "shortest_pulses", lambda plan, corner: ({"case_cell": result.pulse}, 1))
    with pytest.raises(CharacteriseError, match="run failed"):
        characterise.characterise(["rc_cell"], out=tmp_path, jobs=1, runs=tmp_path / "runs")
    assert not list(tmp_path.glob("*.lib"))


def test_a_pulse_that_never_settles_leaves_no_library(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "load_cell", lambda name, *args, **kwargs: fixture_cell("rc_cell"))
    monkeypatch.setattr(characterise, "search", lambda plan, corner: {"rc_cell": 0.2e-12})
    monkeypatch.setattr(characterise, "characterise_corner", lambda plan, corner, limits: ([synthetic_result()], 1))

    def never(plan, corner):
        raise CharacteriseError("rc_cell: the delay does not settle within 5 ns")

    monkeypatch.setattr(characterise, "shortest_pulses", never)
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.characterise(["rc_cell"], out=tmp_path, jobs=1, runs=tmp_path / "runs")
    assert not list(tmp_path.glob("*.lib"))


# SHORTEST PULSE ON A

RESOLUTION_PS = characterise.PULSE_RESOLUTION * 1e12


def pulse_measures(moves, sense="high", vdd=1.2, reference=500e-12):
    """Measures of a pulse run whose intervals move by the given shares; None is a pulse that
    X had not passed on when the second edge began."""
    letter, rest = sense[0], dict(characterise.PULSES)[sense]
    measures = {f"d{letter}r": reference, f"s{letter}r": (1 - rest) * vdd, f"e{letter}r": rest * vdd}
    for index, move in enumerate(moves):
        measures[f"e{letter}{index}"] = rest * vdd
        if move is None:
            measures[f"s{letter}{index}"] = rest * vdd
        else:
            measures[f"s{letter}{index}"] = (1 - rest) * vdd
            measures[f"d{letter}{index}"] = reference * (1 + move)
    return measures


@pytest.mark.parametrize("sense", ["high", "low"])
@pytest.mark.parametrize("side", [1, -1])
def test_move_just_past_five_percent_fails(sense, side):
    """A second edge 5% and a little off the reference fails, 5% less a little holds, early or late."""
    limit = characterise.PULSE_LIMIT
    steps = (30, 31)
    moves = characterise.pulse_moves(pulse_measures([side * (limit + 1e-4), side * (limit - 1e-4)], sense),
                                     sense, steps, 1.2, "case")
    assert not characterise.pulse_holds(moves[30])
    assert characterise.pulse_holds(moves[31])
    assert characterise.pulse_shortest({**moves, characterise.PULSE_LONGEST: 0.0}, "case") == 31


@pytest.mark.parametrize("sense", ["high", "low"])
def test_pulse_that_x_has_not_passed_on_fails_without_a_delay(sense):
    moves = characterise.pulse_moves(pulse_measures([None, 0.01], sense), sense, (8, 40), 1.2, "case")
    assert moves == {8: None, 40: pytest.approx(0.01)}
    assert not characterise.pulse_holds(moves[8])


@pytest.mark.parametrize("name", ["dhr", "dh1", "sh0", "ehr", "eh1"])
def test_missing_pulse_measure_fails(name):
    measures = pulse_measures([0.01, 0.02])
    del measures[name]
    with pytest.raises(CharacteriseError, match=name):
        characterise.pulse_moves(measures, "high", (40, 30), 1.2, "case")


def test_garbled_pulse_measure_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_measures("study_begin\ndhr = 5.1e-10\ndh0 = 5,2e-10\nstudy_end\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_measures("study_begin\ndh0 = nan\nstudy_end\n")


@pytest.mark.parametrize("change, message", [
    ({"ehr": 0.1}, "at the end of the window"),
    ({"eh0": 1.2}, "at the end of the window"),
    ({"shr": 0.5}, "reference is at"),
    ({"dhr": -1e-12}, "reference delay"),
    ({"dh0": 0.0}, "is not positive"),
])
def test_pulse_run_off_its_levels_fails(change, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.pulse_moves({**pulse_measures([0.01]), **change}, "high", (40,), 1.2, "case")


@pytest.mark.parametrize("move", [0.0501, -0.0501, None])
def test_delay_that_never_settles_within_the_longest_interval_fails(move):
    longest = characterise.PULSE_LONGEST
    moves = {longest: move, longest - 26: 0.2}
    with pytest.raises(CharacteriseError, match=f"does not settle within {longest * RESOLUTION_PS / 1000:g} ns"):
        characterise.pulse_shortest(moves, "case")
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.next_pulse_steps(moves, "case")


def test_shortest_interval_is_the_lowest_that_holds_with_every_one_above():
    longest = characterise.PULSE_LONGEST
    # a hold below the first failure from the top does not count
    moves = {longest: 0.0, 40: 0.04, 30: 0.049, 29: 0.06, 20: 0.01}
    assert characterise.pulse_bracket(moves, "case") == (29, 30)
    assert characterise.pulse_shortest(moves, "case") == 30
    assert characterise.pulse_shortest({**moves, 29: 0.05}, "case") is None


def test_first_runs_span_the_range_from_5_ns():
    first = characterise.next_pulse_steps({}, "case")
    assert first[0] * RESOLUTION_PS == pytest.approx(5000)
    assert min(first) >= characterise.PULSE_SHORTEST
    assert list(first) == sorted(first, reverse=True)


def test_search_goes_past_5_ns_only_where_5_ns_fails():
    moves = {step: (-0.073 if step == 100 else -0.2) for step in characterise.PULSE_FIRST}
    later = characterise.next_pulse_steps(moves, "case")
    assert min(later) > 100 and max(later) == characterise.PULSE_LONGEST
    # moves falling by e every 20 steps cross 5% at 100 + 20 ln(0.073 / 0.05) = 107.57 steps
    assert search_with(lambda step: -0.073 * math.exp(-(step - 100) / 20)) == 108


def test_later_runs_test_the_grid_either_side_of_the_estimate():
    # moves falling by e every 10 steps cross 5% at 30 + 10 ln(0.2 / 0.05) = 43.86 steps
    moves = {step: -0.2 * math.exp(-(step - 30) / 10) for step in (100, 54, 30)}
    steps = characterise.next_pulse_steps(moves, "case")
    assert len(steps) == characterise.PULSE_LATER
    assert {43, 44} <= set(steps)
    assert all(30 < step < 54 for step in steps)


def search_with(move, rounds=characterise.PULSE_ROUNDS):
    """The shortest interval in steps that the search finds where move(step) gives each move."""
    moves = {}
    for _ in range(rounds):
        steps = characterise.next_pulse_steps(moves, "case")
        if not steps:
            return characterise.pulse_shortest(moves, "case")
        assert not set(steps) & set(moves)
        moves.update({step: move(step) for step in steps})
    raise AssertionError("the search did not finish")


@pytest.mark.parametrize("decay", [1.7, 4.0, 9.3, 23.0, 31.0])
@pytest.mark.parametrize("start", [0.3, 1.0])
def test_search_rounds_the_crossing_up_to_the_grid(decay, start):
    def move(step):
        return -start * math.exp(-step / decay)

    crossing = decay * math.log(start / characterise.PULSE_LIMIT)
    expected = max(math.ceil(crossing - 1e-9), characterise.PULSE_SHORTEST)
    assert search_with(move) == expected


def test_search_past_the_first_runs_reaches_the_shortest_interval():
    assert search_with(lambda step: 0.001) == characterise.PULSE_SHORTEST


def test_search_counts_a_swallowed_pulse_as_failing():
    assert search_with(lambda step: None if step < 37 else 0.01) == 37


# A plan whose runs are answered from a table, so that the search over every code and sense
# runs without ngspice.
def answered_plan(monkeypatch, cell, crossings):
    """crossings maps (code, sense) to the step at which the move falls to the limit."""
    asked = {}

    def fake_run(cell, corner, code, steps, tag=""):
        name = f"{cell.name}/code{characterise.code_label(code)}_pulse{tag}"
        asked[name] = (code, steps)
        return spice.Run(name, "")

    def answer(runs, plan):
        found = {}
        for run in runs:
            code, steps = asked[run.name]
            (sense, intervals), = steps.items()
            moves = [0.0 if step >= crossings[(code, sense)] else -0.2 for step in intervals]
            found[run.name] = pulse_measures(moves, sense, TYPICAL.vdd)
        return found

    monkeypatch.setattr(characterise, "pulse_run", fake_run)
    monkeypatch.setattr(characterise, "run_batch", answer)
    return characterise.Plan([cell], 1, BUILD)


def test_every_code_and_sense_is_searched(monkeypatch):
    cell = synthetic_result(("S0", "S1")).cell
    crossings = {(code, sense): 10 + 7 * number + (40 if sense == "low" else 0)
                 for number, code in enumerate(cell.codes()) for sense in ("high", "low")}
    found, count = characterise.shortest_pulses(answered_plan(monkeypatch, cell, crossings), TYPICAL)
    for (code, sense), step in crossings.items():
        assert found["case_cell"][sense][code] == pytest.approx(step * characterise.PULSE_RESOLUTION)
    assert count <= 8 * characterise.PULSE_ROUNDS


def test_search_that_never_settles_at_one_code_fails(monkeypatch):
    cell = synthetic_result(("S0", "S1")).cell
    crossings = {(code, sense): 20 for code in cell.codes() for sense in ("high", "low")}
    crossings[((1, 0), "low")] = characterise.PULSE_LONGEST + 1
    with pytest.raises(CharacteriseError, match="code 01, low pulse: the delay does not settle"):
        characterise.shortest_pulses(answered_plan(monkeypatch, cell, crossings), TYPICAL)


# Real runs of cells made of lossless lines, whose second edge comes 20% early inside a
# recovery time (tests/cases/characterise/pulse_cell.spice).

def test_real_run_rounds_the_recovery_time_up_to_the_grid():
    cell = fixture_cell("pulse_cell")
    found, _ = characterise.shortest_pulses(characterise.Plan([cell], 2, BUILD), TYPICAL)
    assert found["pulse_cell"]["high"][()] == pytest.approx(1.5e-9)
    assert found["pulse_cell"]["low"][()] == pytest.approx(1.0e-9)


def test_real_run_of_a_cell_that_never_settles_fails():
    cell = fixture_cell("stuck_pulse_cell")
    with pytest.raises(CharacteriseError, match="high pulse: the delay does not settle within 10 ns"):
        characterise.shortest_pulses(characterise.Plan([cell], 2, BUILD), TYPICAL)


def test_pulse_run_starts_every_second_edge_with_the_reference():
    cell = fixture_cell("rc_cell")
    run = characterise.pulse_run(cell, TYPICAL, (), {"high": (100, 40), "low": (9,)})
    sources = {line.split()[0]: line for line in run.deck.splitlines() if line.startswith("vpa")}
    second = characterise.EDGE_START + 100 * characterise.PULSE_RESOLUTION
    ramp = characterise.PULSE_RAMP
    for name in ("vpahr", "vpah0", "vpah1", "vpalr", "vpal0"):
        assert f"{spice.number(second)} " in sources[name]
        assert f"{spice.number(second + ramp)} " in sources[name]
    assert f"{spice.number(second - 40 * characterise.PULSE_RESOLUTION + ramp)} 1.2" in sources["vpah1"]
    assert f"{spice.number(second - 9 * characterise.PULSE_RESOLUTION + ramp)} 0 " in sources["vpal0"]
    assert sum(line.startswith("cp") and line.endswith(" 1e-14") for line in run.deck.splitlines()) == 5


# LIBERTY

def pulse_attributes(result):
    pin = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8)).one("cell", "case_cell").one("pin", "A")
    return float(pin.attributes["min_pulse_width_high"]), float(pin.attributes["min_pulse_width_low"])


def test_liberty_carries_the_shortest_pulse_on_a_in_ns():
    result = synthetic_result(("S0", "S1"))
    assert pulse_attributes(result) == pytest.approx((1.45, 1.25))
    top = liberty.parse(liberty.library(TYPICAL, [result], 0.2, 0.8)).one("cell", "case_cell")
    for pin in ("S0", "S1", "X"):
        assert not {"min_pulse_width_high", "min_pulse_width_low"} & set(top.one("pin", pin).attributes)


@pytest.mark.parametrize("order", [1, -1])
def test_liberty_takes_the_greatest_interval_over_the_codes_in_either_order(order):
    result = synthetic_result(("S0", "S1"))
    codes = result.cell.codes()
    highs = [1.6e-9, 0.9e-9, 0.7e-9, 0.55e-9][::order]
    lows = [3.8e-9, 2.2e-9, 1.65e-9, 1.35e-9][::-order]
    result.pulse = {"high": dict(zip(codes, highs)), "low": dict(zip(codes, lows))}
    assert pulse_attributes(result) == pytest.approx((1.6, 3.8))


@pytest.mark.parametrize("high, low", [(2.1e-9, 1.8e-9), (1.8e-9, 2.1e-9)])
def test_liberty_keeps_each_sense_apart(high, low):
    result = synthetic_result()
    result.pulse = {"high": {(): high}, "low": {(): low}}
    assert pulse_attributes(result) == pytest.approx((high * 1e9, low * 1e9))


@pytest.mark.parametrize("selects, pulse", [
    ((), {}),
    ((), {"high": {(): 1e-9}}),                                        # no low pulse
    (("S0", "S1"), {"high": {(0, 0): 1e-9}, "low": {(0, 0): 1e-9}}),    # one code of four
])
def test_liberty_without_a_shortest_pulse_of_every_code_fails(selects, pulse):
    result = synthetic_result(selects)
    result.pulse = pulse
    with pytest.raises(liberty.LibertyError, match="no shortest"):
        liberty.library(TYPICAL, [result], 0.2, 0.8)
