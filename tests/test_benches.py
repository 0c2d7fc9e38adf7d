import importlib.util
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ratrim import characterise
from ratrim.characterise import CAP_SETTLE, EDGE_START, MAX_STEP, PIN_SLEW, STEP, Edges

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "benches" / "stubs.sp"
CAP_STUBS = ROOT / "tests" / "cases" / "benches" / "input_cap_stubs.sp"
PULSE_STUBS = ROOT / "tests" / "cases" / "benches" / "pulse_stubs.sp"
RUN_TIMEOUT = 600        # a hung run fails instead of stalling the suite
WORKERS = 2
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILED_MEASURE = re.compile(r"^Error: measure\s")

# Stub delays in ps, and levels as fractions of VDD
STUB = {
    "vdd": 1.2,
    "buf_rise": 90, "buf_fall": 90, "buf_swing": 1,
    "hold_rise": 300, "hold_fall": 280, "hold_swing": 1,
    "ladder_rise": 600, "ladder_fall": 560, "ladder_swing": 1,
    "code00_rise": 800, "code00_fall": 400,
    "code01_rise": 500, "code01_fall": 250,
    "code10_rise": 400, "code10_fall": 200,
    "code11_rise": 330, "code11_fall": 180,
    "pdly_swing": 1,
    "s0_moved": 0, "s0_moved_rise": 600, "s0_moved_fall": 300,
    "s1_moved": 0, "s1_moved_rise": 600, "s1_moved_fall": 300,
    "glitch_low": 0, "glitch_high": 0, "glitch_time": 200,
}
LEVELS = {"vdd", "buf_swing", "hold_swing", "ladder_swing", "pdly_swing", "s0_moved", "s1_moved",
          "glitch_low", "glitch_high"}

# Stub charge of A on each edge in fF, and a conductance of A to VSS in S
CAP_STUB = {
    "vdd": 1.2,
    "hold_rise_cap": 1.43, "hold_fall_cap": 1.43, "hold_leak": 0,
    "ladder_rise_cap": 1.21, "ladder_fall_cap": 1.21, "ladder_leak": 0,
    "pdly_rise_cap": 0.87, "pdly_fall_cap": 0.87, "pdly_leak": 0,
}
CAP_CELLS = {"hold": "ratrim_hold_1", "ladder": "ratrim_dly_s4_1", "pdly": "ratrim_pdly2_1"}


class BenchError(Exception):
    """A deck that ngspice reports an error in, or that prints a figure that is not a number."""


# RUNNING A DECK

def unit(name):
    if name in LEVELS or name.endswith("_leak") or name.endswith("_move"):
        return ""
    return "f" if name.endswith("_cap") else "p"


def deck_with_stubs(deck, values, stubs=STUBS):
    """The deck as sign-off would run it, with stub cells in place of the extracted ones."""
    lines = (BENCHES / deck).read_text().splitlines()
    params = " ".join(f"{name}={value}{unit(name)}" for name, value in values.items())
    return "\n".join([lines[0], f".param {params}", f".include {stubs}"] + lines[1:]) + "\n"


def run(deck, folder, stubs=STUBS, defaults=STUB, **changes):
    """Figures printed by one ngspice run of the deck, in its own folder and on one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    unknown = set(changes) - set(defaults)
    if unknown:
        raise ValueError(f"no stub parameter {', '.join(sorted(unknown))}")
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_with_stubs(deck, dict(defaults, **changes), stubs))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} did not finish within {RUN_TIMEOUT} s")
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}")

    # A failed measure is expected where a stub never switches; any other error is not.
    errors = [line.strip() for line in log.splitlines()
              if ("error" in line.lower() or "not available" in line) and not FAILED_MEASURE.match(line.strip())]
    if errors:
        raise BenchError(f"{deck}: {errors[0]}")
    return figures(done.stdout, deck)


def figures(output, deck="output"):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: {match.group(1)} is not a number ({match.group(2)})")
    return found


def test_garbled_figure_fails():
    assert figures("a_ps = 12.5\nnot a figure\n") == {"a_ps": 12.5}
    with pytest.raises(BenchError, match="not a number"):
        figures("a_ps = twelve\n")


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("Broken deck\nvsup vdd 0 {vdd}\nrload vdd 0 1k\n.control\nop\n"
                      "let value = nothing + 1\necho \"value_ps = $&value\"\n.endc\n.end\n")
    with pytest.raises(BenchError, match="nothing"):
        run(broken, tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        run(tmp_path / "missing.sp", tmp_path / "again")


def test_unknown_stub_parameter_is_refused(tmp_path):
    with pytest.raises(ValueError, match="hold_delay"):
        run("delay.sp", tmp_path / "run", hold_delay=100)


# DELAY BENCH

def test_delay_prints_every_instance(tmp_path):
    printed = run("delay.sp", tmp_path / "run")
    assert printed["sg13g2_buf_1_rise_ps"] == pytest.approx(90, abs=0.01)
    assert printed["ratrim_hold_1_fall_ps"] == pytest.approx(280, abs=0.01)
    assert printed["ratrim_dly_s4_1_rise_ps"] == pytest.approx(600, abs=0.01)
    assert printed["ratrim_pdly2_1_code00_rise_ps"] == pytest.approx(800, abs=0.01)
    assert printed["ratrim_pdly2_1_code01_fall_ps"] == pytest.approx(250, abs=0.01)
    assert printed["ratrim_pdly2_1_code10_rise_ps"] == pytest.approx(400, abs=0.01)
    assert printed["ratrim_pdly2_1_code11_fall_ps"] == pytest.approx(180, abs=0.01)
    assert printed["sg13g2_buf_1_rise_fall_ratio"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("hold, added", [
    ((300, 250), 160),      # hold gains more on rise, so fall is the least
    ((250, 300), 160),      # and the other way round
    ((129.9, 150), 39.9),   # just under the 40 ps row
    ((80, 95), -10),        # faster than the buffer on rise
])
def test_added_delay_is_the_least_edge(tmp_path, hold, added):
    printed = run("delay.sp", tmp_path / "run", buf_rise=90, buf_fall=90, hold_rise=hold[0], hold_fall=hold[1])
    assert printed["ratrim_hold_1_added_ps"] == pytest.approx(added, abs=0.01)


@pytest.mark.parametrize("ladder, ratio", [
    ((300, 480), 1.5),      # least on rise
    ((480, 300), 1.5),      # least on fall
    ((258, 400), 1.29),     # just under the 1.3 row
])
def test_ladder_ratio_is_the_least_edge(tmp_path, ladder, ratio):
    printed = run("delay.sp", tmp_path / "run", hold_rise=200, hold_fall=200,
                  ladder_rise=ladder[0], ladder_fall=ladder[1])
    assert printed["ratrim_dly_s4_1_ladder_ratio"] == pytest.approx(ratio, abs=1e-4)


def test_hold_that_never_switches_leaves_its_figures_out(tmp_path):
    printed = run("delay.sp", tmp_path / "run", hold_swing=0)
    assert "sg13g2_buf_1_rise_ps" in printed
    assert "ratrim_dly_s4_1_fall_ps" in printed
    for name in ("ratrim_hold_1_rise_ps", "ratrim_hold_1_fall_ps", "ratrim_hold_1_added_ps",
                 "ratrim_dly_s4_1_ladder_ratio", "ratrim_hold_1_rise_fall_ratio"):
        assert name not in printed


def test_buffer_that_never_switches_leaves_added_out(tmp_path):
    printed = run("delay.sp", tmp_path / "run", buf_swing=0)
    assert "ratrim_hold_1_added_ps" not in printed
    assert printed["ratrim_dly_s4_1_ladder_ratio"] == pytest.approx(2.0, abs=1e-4)


# Stub prefix, lesser and greater delay in ps of every cell and code, each with its own ratio
BALANCE = {
    "ratrim_hold_1": ("hold", 300, 360),
    "ratrim_dly_s4_1": ("ladder", 400, 600),
    "ratrim_pdly2_1_code00": ("code00", 400, 800),
    "ratrim_pdly2_1_code01": ("code01", 250, 325),
    "ratrim_pdly2_1_code10": ("code10", 200, 220),
    "ratrim_pdly2_1_code11": ("code11", 180, 324),
}


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_rise_fall_ratio_is_the_greater_over_the_lesser(tmp_path, slower):
    faster = "fall" if slower == "rise" else "rise"
    changes = {}
    for stub, lesser, greater in BALANCE.values():
        changes[f"{stub}_{slower}"] = greater
        changes[f"{stub}_{faster}"] = lesser
    printed = run("delay.sp", tmp_path / "run", **changes)
    for cell, (_, lesser, greater) in BALANCE.items():
        assert printed[f"{cell}_rise_fall_ratio"] == pytest.approx(greater / lesser, abs=1e-4)


@pytest.mark.parametrize("hold", [(300, 360.3), (360.3, 300)])
def test_rise_fall_ratio_just_past_twenty_percent(tmp_path, hold):
    printed = run("delay.sp", tmp_path / "run", hold_rise=hold[0], hold_fall=hold[1])
    assert printed["ratrim_hold_1_rise_fall_ratio"] == pytest.approx(1.201, abs=1e-4)


# A stub with the fall delay longer than the rise holds X high until its later copy falls,
# here after the end of the run. A fall delay longer than the pulse would lose the rise too.
@pytest.mark.parametrize("cell", ["ratrim_hold_1", "ratrim_pdly2_1_code10"])
def test_lost_fall_leaves_the_ratio_out(tmp_path, cell):
    stub = BALANCE[cell][0]
    printed = run("delay.sp", tmp_path / "run", **{f"{stub}_fall": 6000})
    assert printed[f"{cell}_rise_ps"] == pytest.approx(STUB[f"{stub}_rise"], abs=0.01)
    assert f"{cell}_fall_ps" not in printed
    assert f"{cell}_rise_fall_ratio" not in printed
    for other in BALANCE:
        if other != cell:
            assert f"{other}_rise_fall_ratio" in printed


# STEPS BENCH

def codes(rise, fall):
    return {f"code{code}_{edge}": delay
            for edge, delays in (("rise", rise), ("fall", fall))
            for code, delay in zip(("00", "01", "10", "11"), delays)}


@pytest.mark.parametrize("rise, fall, least", [
    ((800, 500, 400, 380), (400, 250, 200, 170), 20),     # least on rise, codes 10 to 11
    ((800, 500, 400, 330), (400, 388, 200, 170), 12),     # least on fall, codes 00 to 01
    ((800, 500, 400, 330), (400, 250, 242.1, 170), 7.9),  # just under the 8 ps row
    ((800, 500, 400, 330), (400, 200, 230, 170), -30),    # code 10 slower than 01 on fall
])
def test_least_step(tmp_path, rise, fall, least):
    printed = run("steps.sp", tmp_path / "run", **codes(rise, fall))
    assert printed["ratrim_pdly2_1_min_step_ps"] == pytest.approx(least, abs=0.01)
    assert printed["ratrim_pdly2_1_code01_fall_ps"] == pytest.approx(fall[1], abs=0.01)
    assert printed["ratrim_pdly2_1_step_01_10_fall_ps"] == pytest.approx(fall[1] - fall[2], abs=0.01)


def test_code_that_never_switches_leaves_the_step_out(tmp_path):
    # A rise delay longer than the run leaves X of code 11 low throughout.
    printed = run("steps.sp", tmp_path / "run", code11_rise=20000)
    assert "ratrim_pdly2_1_code11_rise_ps" not in printed
    assert "ratrim_pdly2_1_min_step_ps" not in printed
    assert printed["ratrim_pdly2_1_code10_rise_ps"] == pytest.approx(400, abs=0.01)


# SELECT BENCH
# Static ranges with the stub codes: rise 330 to 800 ps, fall 180 to 400 ps.

# The two slowest runs come first, so that both workers finish at about the same time.
SELECT_CASES = {
    "pulled_down_past_the_end": dict(glitch_high=0.6, glitch_time=2600),
    "moved_copy_never_switches": dict(s1_moved=1, s1_moved_rise=20000, glitch_low=0.05),
    "s1_late_on_rise": dict(s0_moved=1, s0_moved_rise=830, s0_moved_fall=300,
                            s1_moved=1, s1_moved_rise=850, s1_moved_fall=160,
                            glitch_low=0.101, glitch_high=0.06),
    "s0_early_on_fall": dict(s0_moved=1, s0_moved_rise=600, s0_moved_fall=100,
                             s1_moved=1, s1_moved_rise=850, s1_moved_fall=150,
                             glitch_low=0.03, glitch_high=0.102),
    "inside_the_range": dict(s0_moved=1, s1_moved=1),
    "window_too_short": dict(code00_rise=1700),
}


class SelectRuns:
    """One select run per case, two at a time. Every run simulates the whole sweep, 240 stub
    cells, so each case checks as much as it can."""

    def __init__(self, scratch):
        self.scratch = scratch
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            self.results = dict(zip(SELECT_CASES, pool.map(self.attempt, SELECT_CASES)))

    def attempt(self, name):
        try:
            return run("select.sp", self.scratch / name, **SELECT_CASES[name])
        except BenchError as error:
            return error

    def log(self, name):
        return (self.scratch / name / "ngspice.log").read_text()


@pytest.fixture(scope="module")
def select_runs(tmp_path_factory):
    return SelectRuns(tmp_path_factory.mktemp("select"))


def select_figures(select_runs, name):
    result = select_runs.results[name]
    if isinstance(result, Exception):
        raise result
    return result


def test_select_prints_the_static_codes(select_runs):
    printed = select_figures(select_runs, "inside_the_range")
    assert printed["ratrim_pdly2_1_code00_rise_ps"] == pytest.approx(800, abs=0.01)
    assert printed["ratrim_pdly2_1_code11_fall_ps"] == pytest.approx(180, abs=0.01)


def test_select_inside_the_range_is_no_excursion(select_runs):
    printed = select_figures(select_runs, "inside_the_range")
    assert printed["ratrim_pdly2_1_select_excursion_ps"] == 0


@pytest.mark.parametrize("name, excursion, worst", [
    ("s1_late_on_rise", 50, "s1 up, other select at 0, input rise"),     # S1 before S0, rise before fall
    ("s0_early_on_fall", 80, "s0 up, other select at 0, input fall"),    # S0 before S1, fall before rise
])
def test_select_takes_the_greatest_excursion(select_runs, name, excursion, worst):
    printed = select_figures(select_runs, name)
    assert printed["ratrim_pdly2_1_select_excursion_ps"] == pytest.approx(excursion, abs=0.01)

    # The first case in sweep order that reaches the greatest excursion is named, here at
    # the earliest offset of the window.
    assert printed["ratrim_pdly2_1_select_worst_offset_ps"] == pytest.approx(-1600, abs=0.01)
    assert f"worst select edge: {worst}" in select_runs.log(name)


@pytest.mark.parametrize("name, glitch", [
    ("s1_late_on_rise", 10.1),    # X lifted from VSS, just past the 10% row
    ("s0_early_on_fall", 10.2),   # X pulled down from VDD, the larger of the two
    ("inside_the_range", 0),
])
def test_quiet_glitch_is_the_greatest_swing(select_runs, name, glitch):
    printed = select_figures(select_runs, name)
    assert printed["ratrim_pdly2_1_quiet_glitch_pct"] == pytest.approx(glitch, abs=1e-3)


def test_select_measure_that_fails_leaves_the_excursion_out(select_runs):
    printed = select_figures(select_runs, "moved_copy_never_switches")
    assert "ratrim_pdly2_1_select_excursion_ps" not in printed
    assert "ratrim_pdly2_1_select_worst_offset_ps" not in printed
    assert printed["ratrim_pdly2_1_quiet_glitch_pct"] == pytest.approx(5, abs=1e-3)


def test_select_window_shorter_than_the_slowest_code_leaves_the_excursion_out(select_runs):
    printed = select_figures(select_runs, "window_too_short")
    assert printed["ratrim_pdly2_1_code00_rise_ps"] == pytest.approx(1700, abs=0.01)
    assert "ratrim_pdly2_1_select_excursion_ps" not in printed
    assert "shorter than the slowest static delay" in select_runs.log("window_too_short")


def test_select_run_that_ends_before_x_settles_leaves_the_excursion_out(select_runs):
    # A pull-down of about 1.8 ns after every select edge holds X of the latest rising
    # probes below 50% at the end of the run, while every measure still succeeds.
    printed = select_figures(select_runs, "pulled_down_past_the_end")
    log = select_runs.log("pulled_down_past_the_end")
    assert "failed!" not in log
    assert "ratrim_pdly2_1_select_excursion_ps" not in printed
    assert "ratrim_pdly2_1_select_worst_offset_ps" not in printed
    assert "ends before X reaches its new level" in log


# INPUT CAPACITANCE BENCH

def run_input_cap(folder, deck="input_cap.sp", stubs=CAP_STUBS, **changes):
    return run(deck, folder, stubs=stubs, defaults=CAP_STUB, **changes)


def spice_number(text):
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale[match.group(2)]


def test_input_cap_prints_the_capacitor_of_every_cell(tmp_path):
    printed = run_input_cap(tmp_path / "run")
    for stub, cell in CAP_CELLS.items():
        capacitance = CAP_STUB[f"{stub}_rise_cap"]
        assert printed[f"{cell}_a_ff"] == pytest.approx(capacitance, rel=0.01)
        assert printed[f"{cell}_a_rise_ff"] == pytest.approx(capacitance, rel=0.01)
        assert printed[f"{cell}_a_fall_ff"] == pytest.approx(capacitance, rel=0.01)


@pytest.mark.parametrize("greater, lesser", [
    (1.2, 0.9),
    (1.61, 1.59),     # just past the 1.60 fF rows
])
def test_input_cap_is_the_greater_edge(tmp_path, greater, lesser):
    # ratrim_hold_1 and ratrim_pdly2_1 draw more on rise, ratrim_dly_s4_1 on fall
    printed = run_input_cap(tmp_path / "run", hold_rise_cap=greater, hold_fall_cap=lesser,
                            ladder_rise_cap=lesser, ladder_fall_cap=greater,
                            pdly_rise_cap=greater, pdly_fall_cap=lesser)
    for cell in CAP_CELLS.values():
        assert printed[f"{cell}_a_ff"] == pytest.approx(greater, rel=0.01)
        assert printed[f"{cell}_a_ff"] > lesser
    assert printed["ratrim_hold_1_a_fall_ff"] == pytest.approx(lesser, rel=0.01)
    assert printed["ratrim_dly_s4_1_a_rise_ff"] == pytest.approx(lesser, rel=0.01)


@pytest.mark.parametrize("rise, fall", [
    (0, 0),           # nothing on A
    (1.2, -0.3),      # A gives charge back on fall
    (-0.3, 1.2),      # and on rise
])
def test_input_cap_without_charge_leaves_the_figure_out(tmp_path, rise, fall):
    printed = run_input_cap(tmp_path / "run", ladder_rise_cap=rise, ladder_fall_cap=fall)
    assert "ratrim_dly_s4_1_a_ff" not in printed
    assert printed["ratrim_dly_s4_1_a_rise_ff"] == pytest.approx(rise, abs=0.01)
    assert printed["ratrim_hold_1_a_ff"] == pytest.approx(1.43, rel=0.01)
    assert printed["ratrim_pdly2_1_a_ff"] == pytest.approx(0.87, rel=0.01)
    assert "ratrim_dly_s4_1: A draws no charge" in (tmp_path / "run" / "ngspice.log").read_text()


def test_input_cap_run_that_ends_inside_the_window_leaves_every_figure_out(tmp_path):
    text, count = re.subn(r"^(\.tran\s+\S+\s+)\S+", r"\g<1>5n", (BENCHES / "input_cap.sp").read_text(),
                          flags=re.MULTILINE)
    assert count == 1
    deck = tmp_path / "input_cap.sp"
    deck.write_text(text)
    printed = run_input_cap(tmp_path / "run", deck=deck)
    assert not [name for name in printed if name.startswith("ratrim_")]
    assert "out of interval" in (tmp_path / "run" / "ngspice.log").read_text()


def test_input_cap_without_a_cell_fails(tmp_path):
    text = CAP_STUBS.read_text()
    stubs = tmp_path / "stubs.sp"
    stubs.write_text(text[:text.index(".subckt ratrim_pdly2_1")])
    with pytest.raises(BenchError):
        run_input_cap(tmp_path / "run", stubs=stubs)


# The deck takes the characteriser's ramp and its longest window, so that the charge has
# stopped at every corner.
def cap_edges():
    return Edges(PIN_SLEW, max(CAP_SETTLE.values()))


def test_input_cap_edges_are_the_characterisers():
    edges = cap_edges()
    lines = (BENCHES / "input_cap.sp").read_text().splitlines()
    params = {name: spice_number(value) for line in lines if line.lower().startswith(".param ")
              for name, value in re.findall(r"(\w+)=(\S+)", line)}
    assert params["edge_start"] == pytest.approx(EDGE_START, rel=1e-9, abs=0)
    assert params["ramp"] == pytest.approx(edges.ramp, rel=1e-9, abs=0)
    assert params["window"] == pytest.approx(edges.window, rel=1e-9, abs=0)

    tran = [line.split() for line in lines if line.lower().startswith(".tran ")]
    assert len(tran) == 1
    step, stop, start, max_step = (spice_number(word) for word in tran[0][1:5])
    assert step == pytest.approx(STEP, rel=1e-9, abs=0)
    assert max_step == pytest.approx(MAX_STEP, rel=1e-9, abs=0)
    assert start == 0
    assert stop >= edges.end

    # every source of A starts from the DC state of its edge and takes the parameters
    rising = "pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})"
    falling = "pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)"
    sources = {line.split()[0]: line.split(None, 3)[3] for line in lines if line.lower().startswith("va_")}
    assert sorted(sources) == sorted(f"va_{sense}_{cell}" for cell in CAP_CELLS.values() for sense in ("rise", "fall"))
    for name, waveform in sources.items():
        assert waveform == (rising if name.startswith("va_rise_") else falling), name


def test_input_cap_windows_are_the_characterisers(tmp_path):
    # A conductance on A draws charge for as long as A is high within a window, so the
    # charge of each edge gives back the window and ramp that the deck integrates over.
    conductance = 1e-6
    edges = cap_edges()
    printed = run_input_cap(tmp_path / "run", hold_rise_cap=0, hold_fall_cap=0, hold_leak=conductance)
    high_in_rise, high_in_fall = edges.window - edges.ramp / 2, edges.ramp / 2
    assert printed["ratrim_hold_1_a_rise_ff"] == pytest.approx(conductance * high_in_rise * 1e15, rel=1e-3)
    assert printed["ratrim_hold_1_a_fall_ff"] == pytest.approx(-conductance * high_in_fall * 1e15, rel=1e-3)
    assert "ratrim_hold_1_a_ff" not in printed


# HAND CALCULATION OF THE CAPACITANCE OF A

HAND = BENCHES / "study" / "input_cap_hand.py"

# A hold cell with the narrower PMOS switch of the redraw
HAND_CELL = """* hand calculation case
.subckt hand_cell A X VDD VSS
X0 pa A VDD VDD sg13_lv_pmos w=0.42u l=0.13u pre_layout=0
X1 m VSS pa VDD sg13_lv_pmos w=1.01u l=0.6u pre_layout=0
X2 na A VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X3 m VDD na VSS sg13_lv_nmos w=0.3u l=0.6u pre_layout=0
X4 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X5 X m VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 0.25f
Cw1 A X 0.02f
Cw2 A m 0.2f
Cw3 VDD VSS 0.9f
.ends hand_cell
"""


def hand_module():
    spec = importlib.util.spec_from_file_location("input_cap_hand", HAND)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def hand_case(tmp_path, text=HAND_CELL):
    netlist = tmp_path / "hand_cell.spice"
    netlist.write_text(text)
    return netlist


def hand_printed(capsys, *arguments):
    code = hand_module().main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, figures(output.out, "input_cap_hand"), output.err


def test_hand_parts_are_the_models_own(tmp_path):
    # ngspice reports the PSP local parameters of each device after clipping; the hand
    # calculation must arrive at the same gate, overlap, fringe and gate-bulk values.
    hand = hand_module()
    models = kit_models()
    netlist = hand_case(tmp_path)
    library = hand.Library(models / "models" / "cornerMOSlv.lib", "mos_tt")
    result = hand.hand_figure(hand.read_cell(netlist, library), library)
    assert [gate.device.name for gate in result.gates] == ["X0", "X2"]

    lines = []
    for gate in result.gates:
        device = f"@n.xcell.{gate.device.name.lower()}.n{gate.device.kind}"
        for part in ("lp_cox", "lp_cgov", "lp_cfr", "lp_cgbov"):
            lines += [f"let value = {device}[{part}]", f'echo "{gate.device.name.lower()}_{part} = $&value"']
    deck = "\n".join(["Hand calculation check", ".lib cornerMOSlv.lib mos_tt", f".include {netlist}",
                      "va a 0 0", "vsup vdd 0 1.2", "xcell a x vdd 0 hand_cell", ".control", "op", *lines,
                      ".endc", ".end"])
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    reported = figures(done.stdout, "hand calculation check")
    for gate in result.gates:
        name = gate.device.name.lower()
        assert gate.intrinsic == pytest.approx(reported[f"{name}_lp_cox"], rel=1e-4, abs=0)
        assert gate.edge == pytest.approx(reported[f"{name}_lp_cgov"] + reported[f"{name}_lp_cfr"], rel=1e-4, abs=0)
        assert gate.bulk == pytest.approx(reported[f"{name}_lp_cgbov"], rel=1e-3, abs=1e-24)


def test_hand_figure_adds_the_parts(tmp_path, capsys):
    hand = hand_module()
    library = hand.Library(kit_models() / "models" / "cornerMOSlv.lib", "mos_tt")
    result = hand.hand_figure(hand.read_cell(hand_case(tmp_path), library), library)
    pmos, nmos = result.gates
    edges = 2 * pmos.edge + pmos.bulk + 2 * nmos.edge + nmos.bulk

    code, printed, _ = hand_printed(capsys, hand_case(tmp_path), kit_models() / "models" / "cornerMOSlv.lib")
    assert code == 0
    assert printed["gate_ff"] == pytest.approx((pmos.intrinsic + nmos.intrinsic) * 1e15, abs=1e-4)
    assert printed["edge_ff"] == pytest.approx(edges * 1e15, abs=1e-4)
    assert printed["wire_ff"] == pytest.approx(0.47, abs=1e-4)
    assert printed["hand_ff"] == pytest.approx(printed["gate_ff"] + printed["edge_ff"] + 0.47, abs=2e-4)

    # switch drains pa and na and the starved node m a rail against A, X with it
    miller = (pmos.edge + nmos.edge) * 1e15 + 0.2 - 0.02
    assert printed["miller_ff"] == pytest.approx(miller, abs=1e-4)
    code, printed, _ = hand_printed(capsys, hand_case(tmp_path), kit_models() / "models" / "cornerMOSlv.lib",
                                    "--swing", "pa=0.5,na=0", "--swing", "x=0")
    assert code == 0
    assert printed["miller_ff"] == pytest.approx(pmos.edge * 0.5e15 + 0.2, abs=1e-4)


@pytest.mark.parametrize("change, left", [
    (("X0 pa A VDD", "X0 pa B VDD"), "nmos"),     # the PMOS switch off A
    (("X2 na A VSS", "X2 na B VSS"), "pmos"),     # the NMOS switch off A
])
def test_hand_takes_each_device_on_a(tmp_path, capsys, change, left):
    hand = hand_module()
    library = hand.Library(kit_models() / "models" / "cornerMOSlv.lib", "mos_tt")
    whole = hand.hand_figure(hand.read_cell(hand_case(tmp_path), library), library)
    gate = {gate.device.kind: gate for gate in whole.gates}[f"sg13_lv_{left}"]

    code, printed, _ = hand_printed(capsys, hand_case(tmp_path, HAND_CELL.replace(*change)),
                                    kit_models() / "models" / "cornerMOSlv.lib")
    assert code == 0
    assert printed["gate_ff"] == pytest.approx(gate.intrinsic * 1e15, abs=1e-4)


@pytest.mark.parametrize("netlist, message", [
    (HAND_CELL.replace("X0 pa A VDD", "X0 pa B VDD").replace("X2 na A VSS", "X2 na B VSS"),
     "no device with its gate on A"),
    (HAND_CELL.replace("X1 m VSS pa VDD", "X1 m VSS A VDD"), "has A on s"),
    (HAND_CELL.replace("Cw3 VDD VSS 0.9f", "Rw0 A VDD 1k"), "covers only gates and capacitors"),
    (HAND_CELL.replace("X4 X m VDD VDD sg13_lv_pmos", "X4 X A VDD VDD sg13_lv_pfet"), "not a transistor"),
    (HAND_CELL.replace("w=0.42u", "w=0.42u ng=2"), "single fingers"),
    (HAND_CELL.replace(".subckt hand_cell A X VDD VSS", "* no subcircuit").replace(".ends hand_cell", ""),
     "no .subckt"),
])
def test_hand_refuses_what_it_cannot_count(tmp_path, capsys, netlist, message):
    code, printed, error = hand_printed(capsys, hand_case(tmp_path, netlist),
                                        kit_models() / "models" / "cornerMOSlv.lib")
    assert code == 1
    assert message in error
    assert "hand_ff" not in printed


def test_hand_fails_on_a_missing_file(tmp_path, capsys):
    models = kit_models() / "models" / "cornerMOSlv.lib"
    for arguments in ((tmp_path / "missing.spice", models), (hand_case(tmp_path), tmp_path / "missing.lib"),
                      (hand_case(tmp_path), models, "--section", "mos_nokit")):
        code, printed, error = hand_printed(capsys, *arguments)
        assert code == 1
        assert error.startswith("input_cap_hand: ")
        assert not printed


@pytest.mark.parametrize("swing, message", [
    ("pb=1", "no capacitance on A reaches"),
    ("pa", "is not NET=SHARE"),
    ("pa=half", "is not a number"),
])
def test_hand_refuses_a_garbled_swing(tmp_path, capsys, swing, message):
    code, printed, error = hand_printed(capsys, hand_case(tmp_path), kit_models() / "models" / "cornerMOSlv.lib",
                                        "--swing", swing)
    assert code == 1
    assert message in error
    assert not printed


# PULSE BENCH
# Stub delays and recovery times in ps, and moves as shares of the settled delay. A second
# edge that comes less than its recovery time after the first reaches X early by its move.

PULSE_STUB = {
    "vdd": 1.2,
    "ladder_delay": 590, "ladder_fall_move": 0.2, "ladder_rise_move": 0.2, "ladder_swing": 1,
    "ladder_high": 1475, "ladder_low": 1275,
    "hold_delay": 290, "hold_fall_move": 0.2, "hold_rise_move": 0.2, "hold_swing": 1,
    "hold_high": 475, "hold_low": 575,
    "pdly_delay": 390, "pdly_fall_move": 0.2, "pdly_rise_move": 0.2, "pdly_swing": 1,
    "code00_high": 1575, "code01_high": 875, "code10_high": 675, "code11_high": 525,
    "code00_low": 3775, "code01_low": 2175, "code10_low": 1625, "code11_low": 1325,
}
PULSE_LONGEST_PS = characterise.PULSE_LONGEST * characterise.PULSE_RESOLUTION * 1e12
# figure and the stub recovery time that sets it
PULSE_FIGURES = {
    "ratrim_dly_s4_1_settle_ps": "ladder_high", "ratrim_dly_s4_1_low_settle_ps": "ladder_low",
    "ratrim_hold_1_settle_ps": "hold_high", "ratrim_hold_1_low_settle_ps": "hold_low",
    **{f"ratrim_pdly2_1_code{code}_settle_ps": f"code{code}_high" for code in ("00", "01", "10", "11")},
    **{f"ratrim_pdly2_1_code{code}_low_settle_ps": f"code{code}_low" for code in ("00", "01", "10", "11")},
}
REVERSED = {f"code{code}_{sense}": PULSE_STUB[f"code{other}_{sense}"]
            for code, other in (("00", "11"), ("01", "10"), ("10", "01"), ("11", "00")) for sense in ("high", "low")}

PULSE_CASES = {
    "recoveries": {},
    "reversed_codes": REVERSED,
    "fall_just_past": dict(ladder_fall_move=0.051, ladder_rise_move=0.049, hold_fall_move=0.051, hold_rise_move=0.049),
    "rise_just_past": dict(ladder_fall_move=0.049, ladder_rise_move=0.051, hold_fall_move=0.049, hold_rise_move=0.051),
    "never_settles": dict(code01_low=PULSE_LONGEST_PS + 475, code10_high=PULSE_LONGEST_PS + 475),
    "pdly2_never_switches": dict(pdly_swing=0),
}


def grid_above(recovery):
    """The pulse that the bench must find for a stub recovery time: the next 50 ps step up."""
    return math.ceil(recovery / 50) * 50


class PulseRuns:
    """One pulse run per case, two at a time."""

    def __init__(self, scratch):
        self.scratch = scratch
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            self.results = dict(zip(PULSE_CASES, pool.map(self.attempt, PULSE_CASES)))

    def attempt(self, name):
        try:
            return run("pulse.sp", self.scratch / name, stubs=PULSE_STUBS, defaults=PULSE_STUB, **PULSE_CASES[name])
        except BenchError as error:
            return error

    def figures(self, name):
        result = self.results[name]
        if isinstance(result, Exception):
            raise result
        return result


@pytest.fixture(scope="module")
def pulse_runs(tmp_path_factory):
    return PulseRuns(tmp_path_factory.mktemp("pulse"))


@pytest.mark.parametrize("name", ["recoveries", "reversed_codes"])
def test_pulse_finds_every_recovery_time_on_the_grid(pulse_runs, name):
    printed = pulse_runs.figures(name)
    values = dict(PULSE_STUB, **PULSE_CASES[name])
    for figure, recovery in PULSE_FIGURES.items():
        assert printed[figure] == pytest.approx(grid_above(values[recovery]), abs=0.01), figure
    assert printed["ratrim_dly_s4_1_settled_fall_ps"] == pytest.approx(590, abs=0.01)
    assert printed["ratrim_pdly2_1_code10_settled_rise_ps"] == pytest.approx(390, abs=0.01)


@pytest.mark.parametrize("name", ["recoveries", "reversed_codes"])
def test_pulse_takes_the_greatest_code_of_each_sense(pulse_runs, name):
    printed = pulse_runs.figures(name)
    values = dict(PULSE_STUB, **PULSE_CASES[name])
    for sense, suffix in (("high", ""), ("low", "_low")):
        greatest = max(grid_above(values[f"code{code}_{sense}"]) for code in ("00", "01", "10", "11"))
        assert printed[f"ratrim_pdly2_1{suffix}_settle_ps"] == pytest.approx(greatest, abs=0.01)
    assert printed["ratrim_pdly2_1_settle_ps"] != printed["ratrim_pdly2_1_low_settle_ps"]


# With a move of 4.9% the early edge holds, so the search goes on down to the shortest pulse
# whose first edge has reached X when the second starts: 50 ps of half ramp past the delay.
@pytest.mark.parametrize("name, failing, holding", [
    ("fall_just_past", "settle", "low_settle"),
    ("rise_just_past", "low_settle", "settle"),
])
def test_pulse_move_just_past_five_percent(pulse_runs, name, failing, holding):
    printed = pulse_runs.figures(name)
    assert printed[f"ratrim_dly_s4_1_{failing}_ps"] == pytest.approx(grid_above(PULSE_STUB[
        "ladder_high" if failing == "settle" else "ladder_low"]), abs=0.01)
    assert printed[f"ratrim_hold_1_{failing}_ps"] == pytest.approx(grid_above(PULSE_STUB[
        "hold_high" if failing == "settle" else "hold_low"]), abs=0.01)
    assert printed[f"ratrim_dly_s4_1_{holding}_ps"] == pytest.approx(650, abs=0.01)
    assert printed[f"ratrim_hold_1_{holding}_ps"] == pytest.approx(350, abs=0.01)


def test_pulse_that_never_settles_prints_no_figure(pulse_runs):
    printed = pulse_runs.figures("never_settles")
    for figure in ("ratrim_pdly2_1_code01_low_settle_ps", "ratrim_pdly2_1_low_settle_ps",
                   "ratrim_pdly2_1_code10_settle_ps", "ratrim_pdly2_1_settle_ps"):
        assert figure not in printed
    assert printed["ratrim_pdly2_1_code00_low_settle_ps"] == pytest.approx(3800, abs=0.01)
    assert printed["ratrim_pdly2_1_code11_settle_ps"] == pytest.approx(550, abs=0.01)


def test_pulse_of_a_cell_that_never_switches_prints_no_figure(pulse_runs):
    printed = pulse_runs.figures("pdly2_never_switches")
    assert not [name for name in printed if name.startswith("ratrim_pdly2_1")]
    assert printed["ratrim_dly_s4_1_settle_ps"] == pytest.approx(1500, abs=0.01)
    assert printed["ratrim_hold_1_low_settle_ps"] == pytest.approx(600, abs=0.01)


def test_pulse_conditions_are_the_characterisers():
    text = (BENCHES / "pulse.sp").read_text()
    params = {name: spice_number(value) for line in text.splitlines() if line.lower().startswith(".param ")
              for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    assert params["ramp"] == pytest.approx(characterise.PULSE_RAMP, rel=1e-9, abs=0)
    loads = [spice_number(line.split()[3]) for line in text.splitlines() if re.match(r"c[xy] ", line)]
    assert len(loads) == 6
    assert loads == pytest.approx([characterise.PULSE_LOAD] * 6, rel=1e-9, abs=0)
    control = dict(re.findall(r"^let (limit|longest|finest) = (\S+)$", text, flags=re.MULTILINE))
    assert float(control["limit"]) == characterise.PULSE_LIMIT
    assert float(control["longest"]) == pytest.approx(PULSE_LONGEST_PS * 1e-12, rel=1e-9, abs=0)
    assert float(control["finest"]) == pytest.approx(characterise.PULSE_RESOLUTION, rel=1e-9, abs=0)
