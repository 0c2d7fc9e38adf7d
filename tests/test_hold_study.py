import json
from pathlib import Path

import pytest

from ratrim import kit
from ratrim import hold_study
from ratrim.hold_study import (
    BEGIN, CORNERS, DELAY_BUFFERS, DONE, END, FAST, NONE, OUR_LIB, SLOW, STUDY, Corner, Result,
    StudyError, Variant, check_flow_libraries, check_flow_log, check_inserted, check_ratrim_use, compare,
    corner_figures, judge, least_pulse_margin, load_study, markdown, netlist_instances, pulse_width,
    read_inserted, read_listed, read_printed, read_pulse_widths, run_sta, skew_survival, verdict,
    worst_and_total,
)

CASES = Path(__file__).parent / "cases" / "hold_study"
NO_REPAIR = Variant("none", [], "violated")
KIT = Variant("kit", ["sg13g2_buf_*", "sg13g2_dlygate*"], "met")
OURS = Variant("ratrim_hold", ["ratrim_hold_1"], "met")
PLANTED = "planted*"

# Clock arrivals in ns, near those of the routed block at the fast corner
CHAIN_START = 0.142
CHAIN = 0.17
CAPTURE = 0.32

# Least margin at A of a block that meets its min pulse widths
PULSE = {"pulse_margin": 3.514, "pulse_instance": "hold42", "pulse_cell": "ratrim_hold_1",
         "pulse_interval": 4.964, "pulse_width": 1.45}


def keys(failures):
    return [key for key, _ in failures]


# REPORT BUILDERS

def stage(instance, arrival):
    return {"instance": instance, "arrival": arrival * 1e-9}


def early_clock(arrival):
    return [stage("", 0.0), stage("clkbuf_3_7__f_clk", 0.07), stage("early[3][1]$_DFF_PN0_", arrival)]


def late_clock(arrival, chain=CHAIN):
    return [stage("", 0.0), stage("clkbuf_3_2__f_clk", 0.07), stage("planted[0].skew_buf", CHAIN_START),
            stage("planted[3].skew_buf", CHAIN_START + chain), stage("late[0][1]$_DFF_PN0_", arrival)]


def check(slack, endpoint="late[0][1]$_DFF_PN0_/D", **paths):
    return {"endpoint": endpoint, "slack": slack * 1e-9, **paths}


def boundary(ratio, endpoint="late[0][1]$_DFF_PN0_/D", slack=-0.19):
    """Hold check captured through the planted chain whose skew is ratio of the chain delay."""
    return check(slack, endpoint, source_clock_path=early_clock(CAPTURE - ratio * CHAIN),
                 target_clock_path=late_clock(CAPTURE))


def report(*checks):
    return json.dumps({"checks": list(checks)})


# WORST AND TOTAL

@pytest.mark.parametrize("slacks", [(-0.2, 0.1, -0.05), (0.1, -0.05, -0.2)])
def test_worst_slack_and_negative_total(slacks):
    worst, total = worst_and_total(report(*(check(slack) for slack in slacks)), "hold")
    assert worst == pytest.approx(-0.2)
    assert total == pytest.approx(-0.25)


def test_met_report_has_no_negative_total():
    worst, total = worst_and_total(report(check(0.12), check(0.3)), "setup")
    assert worst == pytest.approx(0.12)
    assert total == 0.0


@pytest.mark.parametrize("text, message", [
    ('{"checks": [', "cannot be read"),
    ('{"paths": []}', "cannot be read"),
    ('{"checks": []}', "no checks"),
    ('{"checks": [{"endpoint": "late[0][1]$_DFF_PN0_/D"}]}', "has no slack"),
    ('{"checks": [{"endpoint": "late[0][1]$_DFF_PN0_/D", "slack": null}]}', "has no slack"),
], ids=["bad_json", "no_checks", "empty", "no_slack", "null_slack"])
def test_garbled_report_fails(text, message):
    with pytest.raises(StudyError, match=message):
        worst_and_total(text, "hold")


def test_check_that_is_not_an_object_fails():
    with pytest.raises(StudyError):
        worst_and_total('{"checks": [1e-10]}', "hold")


# SKEW SURVIVAL

@pytest.mark.parametrize("ratio, expected", [(0.79, ["skew"]), (0.81, [])])
def test_skew_survival_against_the_minimum(ratio, expected):
    survival = skew_survival(report(boundary(ratio)), PLANTED)
    assert survival == pytest.approx((ratio, ratio * CHAIN, CHAIN))

    result = Result(OURS, corners={FAST: Corner(0.12, 0.0, 3.38, 0.0, *survival, **PULSE)})
    assert keys(judge(result, {"skew_survival_min": 0.8})) == expected


@pytest.mark.parametrize("ratios", [(0.9, 1.2), (1.2, 0.9)])
def test_least_survival_of_two_boundary_paths(ratios):
    text = report(boundary(ratios[0], "late[0][1]$_DFF_PN0_/D"),
                  boundary(ratios[1], "late[0][2]$_DFF_PN0_/D"))
    assert skew_survival(text, PLANTED)[0] == pytest.approx(0.9)


def test_no_boundary_path_fails():
    inside = check(0.05, source_clock_path=late_clock(0.31), target_clock_path=late_clock(CAPTURE))
    outside = check(0.12, source_clock_path=early_clock(0.14), target_clock_path=early_clock(0.141))
    with pytest.raises(StudyError, match="no hold path crosses"):
        skew_survival(report(inside, outside), PLANTED)


def test_chain_without_delay_fails():
    flat = check(-0.19, source_clock_path=early_clock(0.14), target_clock_path=late_clock(CAPTURE, chain=0.0))
    with pytest.raises(StudyError, match="has no delay"):
        skew_survival(report(flat), PLANTED)


def test_port_paths_are_skipped():
    from_port = check(0.9, "late[0][2]$_DFF_PN0_/RESET_B", source_path=[stage("", 1.0)],
                      target_clock_path=late_clock(CAPTURE))
    to_port = check(0.4, "dout[7]", source_clock_path=early_clock(0.14))
    assert skew_survival(report(from_port, to_port, boundary(1.1)), PLANTED)[0] == pytest.approx(1.1)
    with pytest.raises(StudyError, match="no hold path crosses"):
        skew_survival(report(from_port, to_port), PLANTED)


# INSERTED CELLS

INSTANCES = netlist_instances((CASES / "routed.v").read_text())
RECORD = [("hold43", "sg13g2_dlygate4sd3_1"), ("hold44", "sg13g2_dlygate4sd3_1")]


def test_netlist_instances_drop_escapes_and_declarations():
    assert INSTANCES["planted[0].skew_buf"] == "sg13g2_buf_1"
    assert INSTANCES["early[3][7]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert INSTANCES["hold43"] == "sg13g2_dlygate4sd3_1"
    assert len(INSTANCES) == 7


def test_clean_record_passes():
    assert check_inserted(KIT, RECORD, INSTANCES) == []


def test_cell_outside_allowed_set_fails():
    assert keys(check_inserted(OURS, RECORD, INSTANCES)) == ["allowed_set", "allowed_set"]


def test_unrecorded_hold_cell_fails():
    failures = check_inserted(KIT, RECORD[:1], INSTANCES)
    assert keys(failures) == ["flow_hold_cells"]
    assert "hold44" in failures[0][1]


@pytest.mark.parametrize("record", [
    RECORD + [("hold45", "sg13g2_dlygate4sd3_1")],
    [("hold43", "sg13g2_buf_1"), RECORD[1]],
], ids=["absent", "other_cell"])
def test_record_that_differs_from_the_netlist_fails(record):
    assert keys(check_inserted(KIT, record, INSTANCES)) == ["record"]


def test_record_line_of_three_words_fails():
    with pytest.raises(StudyError, match="line 2"):
        read_inserted("hold43 sg13g2_dlygate4sd3_1\nhold44 sg13g2_dlygate4sd3_1 16.33\n")


KEPT = ["planted*", "keep_*"]


def test_kept_and_inserted_ratrim_cells_pass():
    instances = {"keep_dly": "ratrim_dly_s4_1", "hold7": "ratrim_hold_1", "input3": "sg13g2_buf_1"}
    assert check_ratrim_use([("hold7", "ratrim_hold_1")], instances, KEPT) == []


@pytest.mark.parametrize("name", ["input3", "hold8"])
def test_ratrim_cell_from_another_repair_fails(name):
    instances = {"keep_dly": "ratrim_dly_s4_1", "hold7": "ratrim_hold_1", name: "ratrim_dly_s4_1"}
    assert keys(check_ratrim_use([("hold7", "ratrim_hold_1")], instances, KEPT)) == ["dont_use"]


# FLOW LOGS

FLOW_CALL = "repair_timing -setup_margin 0 -hold_margin -100 -repair_tns 100 -verbose"
SETUP_CLEAR = "[INFO RSZ-0098] No setup violations found"
HOLD_CLEAR = "[INFO RSZ-0033] No hold violations found."
HOLD_FOUND = "[INFO RSZ-0046] Found 8 endpoints with hold violations."
HOLD_INSERTED = "[INFO RSZ-0032] Inserted 3 hold buffers."
OUR_BEGIN = f"{BEGIN}, allowed ratrim_hold_1"


def log(*lines):
    return "\n".join(lines) + "\n"


# The kit variant's CTS log from the post-CTS hook on, as the flow wrote it
CTS_KIT = """source block/ratrim_post_cts.tcl
ratrim: dont_touch set on 7 instances
ratrim: flow repair after CTS
repair_timing -setup_margin 0 -hold_margin -100 -repair_tns 100 -match_cell_footprint -verbose
[INFO RSZ-0100] Repair move sequence: UnbufferMove SizeUpMove SwapPinsMove BufferMove CloneMove SplitLoadMove 
[INFO RSZ-0098] No setup violations found
[INFO RSZ-0033] No hold violations found.
ratrim: hold repair begins, allowed sg13g2_buf_1 sg13g2_buf_16 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
[INFO RSZ-0165] Buffer pruning will be disabled to enable all buffers for repair_design and repair_timing
[INFO RSZ-0046] Found 8 endpoints with hold violations.
Iteration | Resized | Buffers | Cloned Gates |   Area   |   WNS   |   TNS   | Endpoint
--------------------------------------------------------------------------------------
        0 |       0 |       0 |            0 |    +0.0% |  -0.507 |  -3.995 | late[0][1]$_DFF_PN0_/D
       10 |       0 |       9 |            0 |    +3.7% |   0.038 |   0.000 | late[0][7]$_DFF_PN0_/D
    final |       0 |      16 |            0 |    +6.6% |   0.126 |   0.000 | early[2][2]$_DFF_PN0_/D
--------------------------------------------------------------------------------------
[INFO RSZ-0032] Inserted 16 hold buffers.
[INFO RSZ-0167] Buffer pruning will be enabled for repair_design and repair_timing
ratrim: hold repair ends
"""


def test_kit_cts_excerpt_passes():
    assert check_flow_log(CTS_KIT, "4_1_cts.log", KIT) == []


@pytest.mark.parametrize("name, variant, text", [
    ("5_1_grt.log", OURS, log(FLOW_CALL, SETUP_CLEAR, HOLD_CLEAR)),
    ("5_1_grt.log", OURS, log("repair_timing -hold -hold_margin 0 -verbose", HOLD_CLEAR)),
    ("5_1_grt.log", OURS, log("repair_timing -setup -setup_margin 0 -verbose", SETUP_CLEAR)),
    ("4_1_cts.log", NO_REPAIR, log(FLOW_CALL, SETUP_CLEAR, HOLD_CLEAR, NONE)),
], ids=["flow_call", "hold_call", "setup_call", "no_repair"])
def test_flow_repair_without_hold_cells_passes(name, variant, text):
    assert check_flow_log(text, name, variant) == []


@pytest.mark.parametrize("line", [HOLD_INSERTED, HOLD_FOUND])
def test_flow_hold_cells_fail(line):
    failures = check_flow_log(log(FLOW_CALL, SETUP_CLEAR, line), "5_1_grt.log", OURS)
    assert set(keys(failures)) == {"flow_hold_cells"}


def test_hold_call_without_clear_fails():
    text = log("repair_timing -hold -hold_margin 0 -verbose", "global_route -end_incremental")
    assert keys(check_flow_log(text, "5_1_grt.log", OURS)) == ["flow_hold_cells"]


# The flow's calls carry -setup_margin and still repair hold, so each one needs RSZ-0033.
def test_flow_call_without_clear_fails():
    text = log(FLOW_CALL, SETUP_CLEAR, "global_route -end_incremental")
    assert keys(check_flow_log(text, "5_1_grt.log", OURS)) == ["flow_hold_cells"]


def test_hold_cells_inside_the_one_repair_pass():
    text = log(FLOW_CALL, SETUP_CLEAR, HOLD_CLEAR, OUR_BEGIN, HOLD_FOUND, HOLD_INSERTED, END)
    assert check_flow_log(text, "4_1_cts.log", OURS) == []


def test_cts_delay_buffers_fail():
    text = log(f"[INFO {DELAY_BUFFERS}]", OUR_BEGIN, HOLD_INSERTED, END)
    assert keys(check_flow_log(text, "4_1_cts.log", OURS)) == ["cts_delay_buffers"]


@pytest.mark.parametrize("variant, text", [
    (OURS, log(FLOW_CALL, HOLD_CLEAR)),
    (OURS, log(OUR_BEGIN, HOLD_INSERTED, END, OUR_BEGIN, END)),
    (NO_REPAIR, log(NONE, NONE)),
    (OURS, log(OUR_BEGIN, HOLD_INSERTED)),
    (OURS, log(NONE)),
], ids=["no_banner", "two_repairs", "two_none", "no_end", "repair_that_never_ran"])
def test_cts_log_without_one_repair_fails(variant, text):
    assert keys(check_flow_log(text, "4_1_cts.log", variant)) == ["log"]


# PRINTED FIGURES

PRINTED = log("worst slack min -0.1946", "worst slack max 3.3822", "tns min -0.3891",
              "tns max 0.0000", "hold_study: period 5.000000", DONE)
HOLD = report(boundary(1.1, slack=-0.19463), check(-0.1945, "late[0][2]$_DFF_PN0_/D"))
SETUP = report(check(3.3822), check(3.41, "late[0][2]$_DFF_PN0_/D"))


def corner_folder(folder, printed=PRINTED, hold=HOLD, setup=SETUP):
    folder.mkdir(exist_ok=True)
    for name, text in (("sta.log", printed), ("hold.json", hold), ("setup.json", setup)):
        if text is not None:
            (folder / name).write_text(text)
    return folder


def test_printed_figures_read():
    inserted = "hold_study: inserted hold44 ratrim_hold_1 12.7008\n"
    printed = read_printed(PRINTED.replace(DONE, inserted + DONE))
    assert printed["wns_min"] == -0.1946
    assert printed["tns_max"] == 0.0
    assert printed["period"] == 5.0
    assert printed["inserted"] == [("hold44", "ratrim_hold_1", 12.7008)]


def test_log_cut_short_fails():
    with pytest.raises(StudyError, match="does not end"):
        read_printed(PRINTED.replace(DONE, ""))


def test_missing_worst_slack_fails():
    with pytest.raises(StudyError, match="no wns min"):
        read_printed(PRINTED.replace("worst slack min -0.1946\n", ""))


def test_garbled_inserted_line_fails():
    with pytest.raises(StudyError):
        read_printed(PRINTED.replace(DONE, "hold_study: inserted hold44 ratrim_hold_1\n" + DONE))


def test_figures_that_agree_within_rounding_pass(tmp_path):
    figures, printed = corner_figures(corner_folder(tmp_path / FAST), PLANTED)
    assert figures.hold_wns == pytest.approx(-0.19463)
    assert figures.hold_tns == pytest.approx(-0.38913)
    assert figures.setup_wns == pytest.approx(3.3822)
    assert figures.survival == pytest.approx(1.1)
    assert printed["period"] == 5.0


@pytest.mark.parametrize("hold, setup, name", [
    (report(boundary(1.1, slack=-0.1930), check(-0.1, "late[0][2]$_DFF_PN0_/D")), SETUP, "hold WNS"),
    (HOLD, report(check(3.3900), check(3.41, "late[0][2]$_DFF_PN0_/D")), "setup WNS"),
])
def test_figures_that_disagree_fail(tmp_path, hold, setup, name):
    folder = corner_folder(tmp_path / FAST, hold=hold, setup=setup)
    with pytest.raises(StudyError, match=name):
        corner_figures(folder, PLANTED)


def test_missing_report_fails(tmp_path):
    with pytest.raises(StudyError, match="hold.json not found"):
        corner_figures(corner_folder(tmp_path / FAST, hold=None), PLANTED)


# FLOW LIBRARIES

def flow_lists(root):
    lists = {corner: [str(root / "kit" / f"sg13g2_stdcell_{corner}.lib"),
                      str(root / OUR_LIB.format(corner=corner))] for corner in CORNERS}
    lists["LIB_FILES"] = list(lists["typ_1p20V_25C"])
    return lists


def test_full_library_lists_pass(tmp_path):
    lists = flow_lists(tmp_path)
    lists[FAST][1] = str(tmp_path / "views" / "lef" / ".." / "lib" / f"ratrim_{FAST}.lib")
    check_flow_libraries(lists, root=tmp_path)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_our_library_missing_from_a_corner_fails(tmp_path, corner):
    lists = flow_lists(tmp_path)
    lists[corner] = lists[corner][:1]
    with pytest.raises(StudyError, match=CORNERS[corner]):
        check_flow_libraries(lists, root=tmp_path)


def test_our_library_missing_from_synthesis_fails(tmp_path):
    lists = flow_lists(tmp_path)
    lists["LIB_FILES"] = lists["LIB_FILES"][:1]
    with pytest.raises(StudyError, match="LIB_FILES"):
        check_flow_libraries(lists, root=tmp_path)


# VERDICT

def failing(variant, *failures):
    return Result(variant, failures=list(failures))


def test_unlisted_failure_is_reported():
    problems, misses = verdict([failing(OURS, ("hold", "hold is violated"))], {})
    assert problems == ["hold_study:ratrim_hold:hold: hold is violated"]
    assert misses == []


def test_listed_failure_is_a_miss():
    listed = {"hold_study:ratrim_hold:hold": "ratrim_hold_1 alone is too short"}
    problems, misses = verdict([failing(OURS, ("hold", "hold is violated"))], listed)
    assert problems == []
    assert misses == ["hold_study:ratrim_hold:hold: hold is violated"]


def test_listed_row_without_failure_is_stale():
    problems, misses = verdict([failing(KIT)], {"hold_study:kit:skew": ""})
    assert problems == ["hold_study:kit:skew: nothing fails under this pending row"]
    assert misses == []


def test_pending_rows_of_other_checks_are_ignored(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("lvs:ratrim_hold_1 extraction differs\nhold_study:ratrim:hold too short\n")
    assert read_listed(pending) == {"hold_study:ratrim:hold": "too short"}


# STUDY TABLE

def test_committed_study_loads():
    settings, variants = load_study()
    assert [variant.name for variant in variants] == ["none", "kit", "ratrim_hold", "ratrim"]
    assert settings["planted"] == PLANTED
    assert settings["skew_survival_min"] == 0.8


def test_unknown_hold_expectation_fails(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(STUDY.read_text().replace('hold = "met"', 'hold = "maybe"', 1))
    with pytest.raises(StudyError, match="maybe"):
        load_study(path)


def test_study_without_unrepaired_variant_fails(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(STUDY.read_text().replace("cells = []", 'cells = ["sg13g2_buf_*"]'))
    with pytest.raises(StudyError, match="without hold repair"):
        load_study(path)


def test_missing_study_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        load_study(tmp_path / "study.toml")


# COMPARISON

def studied(variant, fast_tns, inserted=(), area=0.0, power=None):
    corners = {corner: Corner(-0.19, -0.5, 2.5, 0.0, 1.1, 0.187, CHAIN, **PULSE) for corner in CORNERS}
    corners[FAST] = Corner(-0.19, fast_tns, 3.38, 0.0, 1.1, 0.187, CHAIN, **PULSE)
    power = power or {"internal": 0.0, "switching": 0.0, "leakage": 0.0}
    return Result(variant, corners, list(inserted), area, power, 5.0)


def test_area_and_energy_per_recovered_ps():
    repaired = studied(OURS, -0.4, [("hold44", "ratrim_hold_1")], 10.0,
                       {"internal": 2e-6, "switching": 0.5e-6, "leakage": 1e-9})
    unrepaired, row = compare([studied(NO_REPAIR, -0.5), repaired])
    assert row["recovered_tns_ps"] == pytest.approx(100.0)
    assert row["area_per_ps"] == pytest.approx(0.1)
    assert row["energy_fJ"] == pytest.approx(12.5)
    assert row["energy_fJ_per_ps"] == pytest.approx(0.125)
    assert unrepaired["recovered_tns_ps"] == 0.0
    assert unrepaired["area_per_ps"] is None
    assert unrepaired["energy_fJ_per_ps"] is None


# STA RUN

def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="sta is not on PATH"):
        run_sta(tmp_path / "run", [], tmp_path / "6_final.v", "skew_shift", tmp_path / "6_final.sdc",
                tmp_path / "6_final.spef", tmp_path / "inserted.txt")


def test_failed_sta_run_fails(stand_in_tool, tmp_path):
    stand_in_tool("sta", "echo 'Error: no such file'\nexit 1\n")
    with pytest.raises(StudyError, match="sta ended with code 1"):
        run_sta(tmp_path / "run", [], tmp_path / "6_final.v", "skew_shift", tmp_path / "6_final.sdc",
                tmp_path / "6_final.spef", tmp_path / "inserted.txt")


# SHORTEST INTERVAL AT A

WIDTHS = CASES / "pulse_widths.lib"
DLY = "ratrim_dly_s4_1"  # min pulse widths 1.45 ns high, 1.40 ns low in the case
HOLD = "ratrim_hold_1"  # 1.20 ns high, 1.30 ns low
TYPICAL = "typ_1p20V_25C"


def arrival(rise, fall, spread=0.0):
    """Arrivals at A in ns, the min ones spread earlier than the max ones."""
    return {"max_rise": rise, "max_fall": fall, "min_rise": rise - spread, "min_fall": fall - spread}


def margin_of(arrivals, instances, period=5.0, widths=WIDTHS):
    return least_pulse_margin(arrivals, instances, read_pulse_widths(widths), TYPICAL, period)


def with_margin(margin):
    """Result of one corner whose least margin at A is margin ns."""
    entry = dict(zip(("pulse_margin", "pulse_instance", "pulse_cell", "pulse_interval", "pulse_width"), margin))
    return Result(OURS, corners={FAST: Corner(0.12, 0.0, 3.38, 0.0, 1.1, 0.187, CHAIN, **entry)})


def test_larger_width_of_either_level():
    widths = read_pulse_widths(WIDTHS)
    assert pulse_width(widths, DLY, TYPICAL) == pytest.approx(1.45)
    assert pulse_width(widths, HOLD, TYPICAL) == pytest.approx(1.3)


# A rises 36 ps later than it falls, as at hold42 of the ratrim_hold variant at the typical corner.
@pytest.mark.parametrize("offset, expected", [(-0.001, ["pulse_width"]), (0.001, [])])
def test_margin_just_past_the_width(offset, expected):
    period = 1.45 + 0.036 + offset
    margin = margin_of({"hold42": (DLY, arrival(0.676, 0.640))}, {"hold42": DLY}, period)
    assert margin[0] == pytest.approx(offset)
    assert margin[3] == pytest.approx(1.45 + offset)
    assert keys(judge(with_margin(margin), {"skew_survival_min": 0.8})) == expected


def test_min_arrivals_widen_the_spread():
    margin = margin_of({"keep_dly": (DLY, arrival(0.25, 0.25, spread=0.1))}, {"keep_dly": DLY})
    assert margin[3] == pytest.approx(4.9)


@pytest.mark.parametrize("spreads, least", [((0.03, 0.05), "hold2"), ((0.05, 0.03), "hold1")])
def test_least_of_two_instances(spreads, least):
    arrivals = {"hold1": (DLY, arrival(0.64 + spreads[0], 0.64)), "hold2": (DLY, arrival(0.64 + spreads[1], 0.64))}
    instances = {"hold1": DLY, "hold2": DLY}
    assert margin_of(arrivals, instances)[1] == least
    assert margin_of(dict(reversed(arrivals.items())), instances)[1] == least


@pytest.mark.parametrize("cells, least", [((DLY, HOLD), "hold1"), ((HOLD, DLY), "hold2")])
def test_least_of_two_cells(cells, least):
    arrivals = {"hold1": (cells[0], arrival(0.64, 0.64)), "hold2": (cells[1], arrival(0.64, 0.64))}
    margin = margin_of(arrivals, {"hold1": cells[0], "hold2": cells[1]})
    assert margin[1:3] == (least, DLY)
    assert margin[0] == pytest.approx(5.0 - 1.45)


def test_kit_cells_need_no_width():
    instances = {"keep_hold": HOLD, "hold9": "sg13g2_dlygate4sd3_1"}
    assert margin_of({"keep_hold": (HOLD, arrival(0.3, 0.3))}, instances)[1] == "keep_hold"


def test_cell_without_widths_passes_when_not_placed():
    assert margin_of({"keep_dly": (DLY, arrival(0.25, 0.25))}, {"keep_dly": DLY})[1] == "keep_dly"


@pytest.mark.parametrize("attribute", ["min_pulse_width_high", "min_pulse_width_low"])
def test_missing_width_fails(tmp_path, attribute):
    case = tmp_path / "ratrim.lib"
    case.write_text(WIDTHS.read_text().replace(f"      {attribute} : 1.45;\n", "")
                    .replace(f"      {attribute} : 1.4;\n", ""))
    with pytest.raises(StudyError, match=f"{DLY} at {TYPICAL} has no {attribute}"):
        margin_of({"keep_dly": (DLY, arrival(0.25, 0.25))}, {"keep_dly": DLY}, widths=case)


def test_placed_cell_without_widths_fails():
    with pytest.raises(StudyError, match=f"ratrim_pdly2_1 at {TYPICAL} has no min_pulse_width_high"):
        margin_of({"keep_pdly": ("ratrim_pdly2_1", arrival(0.25, 0.25))}, {"keep_pdly": "ratrim_pdly2_1"})


@pytest.mark.parametrize("value", ["1.3O", "1.3ns", "1_3", "inf", "0", "-1.3", '""'])
def test_garbled_width_fails(tmp_path, value):
    case = tmp_path / "ratrim.lib"
    case.write_text(WIDTHS.read_text().replace("min_pulse_width_low : 1.3;", f"min_pulse_width_low : {value};"))
    with pytest.raises(StudyError, match=f"{HOLD} at {TYPICAL}: min_pulse_width_low"):
        margin_of({"keep_hold": (HOLD, arrival(0.3, 0.3))}, {"keep_hold": HOLD}, widths=case)


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(StudyError, match="ratrim_var_1 is not in our Liberty"):
        margin_of({"keep_var": ("ratrim_var_1", arrival(0.3, 0.3))}, {"keep_var": "ratrim_var_1"})


def test_liberty_in_picoseconds_fails(tmp_path):
    case = tmp_path / "ratrim.lib"
    case.write_text(WIDTHS.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(StudyError, match="not 1ns"):
        read_pulse_widths(case)


@pytest.mark.parametrize("text", [None, "library (ratrim) {\n  cell (ratrim_hold_1) {\n"], ids=["missing", "cut"])
def test_unreadable_liberty_fails(tmp_path, text):
    case = tmp_path / "ratrim.lib"
    if text is not None:
        case.write_text(text)
    with pytest.raises(StudyError, match="ratrim.lib"):
        read_pulse_widths(case)


# Arrival lines as the study script prints them

ARRIVAL_HOLD = "hold_study: arrival hold42 ratrim_hold_1 0.640205 0.676072 0.640205 0.676072"
ARRIVAL_KEEP = "hold_study: arrival keep_dly ratrim_dly_s4_1 0.253659 0.253183 0.253659 0.253183"
PLACED = {"hold42": HOLD, "keep_dly": DLY, "early[3][4]$_DFF_PN0_": "sg13g2_dfrbpq_1"}


def printed_with(*lines):
    return read_printed(PRINTED.replace(DONE, "\n".join(lines) + "\n" + DONE))


def test_printed_arrivals_give_the_margin():
    printed = printed_with(ARRIVAL_HOLD, ARRIVAL_KEEP)
    assert printed["arrivals"]["hold42"] == (HOLD, arrival(0.640205, 0.676072))
    margin = margin_of(printed["arrivals"], PLACED, printed["period"])
    assert margin[:3] == (pytest.approx(5.0 - 0.000476 - 1.45), "keep_dly", DLY)
    alone = margin_of({"hold42": printed["arrivals"]["hold42"]}, {"hold42": HOLD}, printed["period"])
    assert alone[0] == pytest.approx(5.0 - 0.035867 - 1.3)


def test_missing_arrival_line_fails():
    printed = printed_with(ARRIVAL_KEEP)
    with pytest.raises(StudyError, match="no arrival at A of hold42"):
        margin_of(printed["arrivals"], PLACED, printed["period"])


def test_arrival_of_a_cell_not_in_the_netlist_fails():
    printed = printed_with(ARRIVAL_HOLD, ARRIVAL_KEEP, ARRIVAL_KEEP.replace("keep_dly", "hold99"))
    with pytest.raises(StudyError, match="hold99"):
        margin_of(printed["arrivals"], PLACED, printed["period"])


def test_arrival_of_another_cell_fails():
    printed = printed_with(ARRIVAL_HOLD.replace(HOLD, DLY), ARRIVAL_KEEP)
    with pytest.raises(StudyError, match="sta read hold42 as ratrim_dly_s4_1"):
        margin_of(printed["arrivals"], PLACED, printed["period"])


def test_block_without_ratrim_cells_fails():
    with pytest.raises(StudyError, match="no ratrim cell"):
        margin_of({}, {"early[3][4]$_DFF_PN0_": "sg13g2_dfrbpq_1"})


@pytest.mark.parametrize("line", [
    ARRIVAL_HOLD.rsplit(" ", 1)[0],
    ARRIVAL_HOLD + " 0.7",
    ARRIVAL_HOLD.replace("0.676072 0.640205", "0.676072 0.64O205"),
    "hold_study: arrival hold42 ratrim_hold_1 -INF -INF INF INF",
], ids=["three_times", "five_times", "garbled", "unreached"])
def test_garbled_arrival_line_fails(line):
    with pytest.raises(StudyError):
        printed_with(line)


def test_two_arrival_lines_of_one_instance_fail():
    with pytest.raises(StudyError, match="two arrival lines for hold42"):
        printed_with(ARRIVAL_HOLD, ARRIVAL_HOLD)


def test_margin_without_figures_fails():
    with pytest.raises(StudyError, match="no pulse margin"):
        judge(Result(OURS, corners={FAST: Corner(0.12, 0.0, 3.38, 0.0, 1.1, 0.187, CHAIN)}),
              {"skew_survival_min": 0.8})


def test_least_margin_in_the_markdown():
    rows = compare([studied(NO_REPAIR, -0.5), studied(OURS, -0.4)])
    rows[1]["corners"][SLOW].update(pulse_margin=-0.001, pulse_instance="hold7", pulse_interval=2.099,
                                    pulse_width=2.1)
    text = markdown(rows)
    assert f"| ratrim_hold | {SLOW} | -0.001 | hold7 | ratrim_hold_1 | 2.099 | 2.100 |" in text
    assert f"| none | {FAST} | +3.514 | hold42 | ratrim_hold_1 | 4.964 | 1.450 |" in text


# The routed ratrim_hold variant of make block, timed by the study script at the typical corner
def test_sta_prints_an_arrival_for_every_ratrim_cell(tmp_path):
    settings, _ = load_study()
    results, _ = hold_study.variant_folders(hold_study.OUT, "ratrim_hold", settings["design"])
    libraries = hold_study.flow_libraries(hold_study.CONFIG)
    run_sta(tmp_path, libraries[TYPICAL], results / "6_final.v", settings["design"], results / "6_final.sdc",
            results / "6_final.spef", results / "ratrim_hold_inserted.txt")
    printed = read_printed((tmp_path / "sta.log").read_text())
    instances = netlist_instances((results / "6_final.v").read_text())
    ours = {name for name, cell in instances.items() if cell.startswith("ratrim_")}
    assert len(ours) > 3
    assert set(printed["arrivals"]) == ours
    for cell, times in printed["arrivals"].values():
        assert 0 < min(times.values()) <= max(times.values()) < printed["period"]


def test_block_of_two_clocks_fails(tmp_path):
    settings, _ = load_study()
    results, _ = hold_study.variant_folders(hold_study.OUT, "ratrim_hold", settings["design"])
    libraries = hold_study.flow_libraries(hold_study.CONFIG)
    sdc = tmp_path / "two_clocks.sdc"
    sdc.write_text((results / "6_final.sdc").read_text() + "create_clock -name spare -period 3.0 [get_ports {din[0]}]\n")
    with pytest.raises(StudyError, match="sta ended with code 1"):
        run_sta(tmp_path / "run", libraries[TYPICAL], results / "6_final.v", settings["design"], sdc,
                results / "6_final.spef", results / "ratrim_hold_inserted.txt")
    assert "2 clocks" in (tmp_path / "run" / "sta.log").read_text()


# CELLS OF A VARIANT FOR THE FLOW

@pytest.mark.parametrize("variant, printed", [("none", "none"), ("kit", "sg13g2_buf_* sg13g2_dlygate*"),
                                               ("ratrim_hold", "ratrim_hold_1")])
def test_cells_command_prints_the_allowed_cells(variant, printed, capsys):
    assert hold_study.main(["cells", variant]) == 0
    assert capsys.readouterr().out.strip() == printed


def test_cells_command_of_an_unknown_variant_fails(capsys):
    assert hold_study.main(["cells", "nokit"]) == 1
    assert "hold study:" in capsys.readouterr().err
