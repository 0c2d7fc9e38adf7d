import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "benches" / "stubs.sp"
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


class BenchError(Exception):
    """A deck that ngspice reports an error in, or that prints a figure that is not a number."""


# RUNNING A DECK

def deck_with_stubs(deck, values):
    """The deck as sign-off would run it, with stub cells in place of the extracted ones."""
    lines = (BENCHES / deck).read_text().splitlines()
    params = " ".join(f"{name}={value}" if name in LEVELS else f"{name}={value}p"
                      for name, value in values.items())
    return "\n".join([lines[0], f".param {params}", f".include {STUBS}"] + lines[1:]) + "\n"


def run(deck, folder, **changes):
    """Figures printed by one ngspice run of the deck, in its own folder and on one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    unknown = set(changes) - set(STUB)
    if unknown:
        raise ValueError(f"no stub parameter {', '.join(sorted(unknown))}")
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_with_stubs(deck, dict(STUB, **changes)))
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
    assert printed["ratrim_pdly2_1_code11_fall_ps"] == pytest.approx(180, abs=0.01)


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
                 "ratrim_dly_s4_1_ladder_ratio"):
        assert name not in printed


def test_buffer_that_never_switches_leaves_added_out(tmp_path):
    printed = run("delay.sp", tmp_path / "run", buf_swing=0)
    assert "ratrim_hold_1_added_ps" not in printed
    assert printed["ratrim_dly_s4_1_ladder_ratio"] == pytest.approx(2.0, abs=1e-4)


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
