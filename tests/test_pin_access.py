import os
import time
from pathlib import Path

import pytest

from ratrim import kit, pin_access, tracks
from ratrim.pin_access import MODES, ORIENTS, PinAccessError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
COMMITTED = sorted((ROOT / "views" / "lef").glob("*.lef"))
RECIPES = sorted((ROOT / "tests" / "cases" / "recipes").glob("ratrim_var_*.toml"))
VARIANTS = [ROOT / "build" / "variants" / "lef" / f"{recipe.stem}.lef" for recipe in RECIPES]
LIBRARY = COMMITTED + VARIANTS
HOLD_CASES = [CASES / f"{case}.lef" for case in ("hold_1_committed", "hold_1_m2b_exact", "hold_1_m2b_short")]

EVERY = [f"u{offset}_{orient}" for orient in ORIENTS for offset in range(pin_access.OFFSETS)]
FLIPPED_ROWS = [name for name in EVERY if name.endswith(("_MX", "_R180"))]


def job_count():
    text = os.environ.get("JOBS")
    if text is None:
        return pin_access.available_cores()
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"JOBS={text!r} is not a job count")
    return int(text)


def lef_size(path):
    return path.stat().st_size if path.is_file() else 0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Largest cells first, so that the long runs do not end up alone at the finish.
    lefs = sorted(LIBRARY + HOLD_CASES, key=lef_size, reverse=True)
    return pin_access.run_all(lefs, MODES, job_count(), tmp_path_factory.mktemp("pin_access"))


def outcome(runs, lef, mode):
    result = runs[(lef, mode)]
    if not lef.is_file():
        pytest.fail(f"{lef.relative_to(ROOT)} is missing, and make variants builds it")
    if isinstance(result, PinAccessError):
        pytest.fail(str(result))
    return result


# LIBRARY

def test_views_hold_lefs():
    assert COMMITTED, "views/lef holds no LEF"


def test_recipes_hold_variants():
    assert RECIPES, "tests/cases/recipes holds no ratrim_var_ recipe"


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("lef", LIBRARY, ids=[path.stem for path in LIBRARY])
def test_every_pin_has_access(runs, lef, mode):
    result = outcome(runs, lef, mode)
    assert result.no_access == [], (f"{len(result.failing)} of {result.cases} instances without access "
                                    f"({pin_access.describe(result)}), log in {result.folder}")
    assert result.violations == 0, f"log in {result.folder}"


# METAL2 SPACE TO THE PIN'S VIA
# hold_1_committed is a ratrim_hold_1 abstract whose Metal2 OBS lies within M2.b of every Via1
# that fits on pin A, and the other two move that OBS up. The Metal2 pad of each such Via1 ends
# at y = 1.535, so an OBS bottom at 1.745 keeps exactly M2.b and one at 1.740 is a step short.

@pytest.mark.parametrize("case, mode, failing", [
    ("hold_1_committed", "flow", FLIPPED_ROWS),
    ("hold_1_committed", "pin", EVERY),
    ("hold_1_m2b_exact", "flow", []),
    ("hold_1_m2b_exact", "pin", []),
    ("hold_1_m2b_short", "flow", FLIPPED_ROWS),
    ("hold_1_m2b_short", "pin", EVERY),
])
def test_obstruction_at_metal2_space(runs, case, mode, failing):
    result = outcome(runs, CASES / f"{case}.lef", mode)
    assert result.failing == failing
    assert sorted(result.no_access) == sorted((name, "A", "ratrim_hold_1") for name in failing)
    assert result.passed == (failing == [])
    assert result.violations == (0 if not failing else None)


# INPUT REFUSALS

def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="ratrim_hold_1.lef not found"):
        pin_access.run(tmp_path / "ratrim_hold_1.lef", "flow", tmp_path / "run")


def test_two_macros_fail(tmp_path):
    text = (CASES / "hold_1_m2b_exact.lef").read_text()
    macro = text[text.index("MACRO"):text.index("END LIBRARY")]
    lef = tmp_path / "twice.lef"
    lef.write_text(text.replace("END LIBRARY", macro.replace("ratrim_hold_1", "ratrim_hold_2") + "END LIBRARY"))
    with pytest.raises(PinAccessError, match="2 MACRO statements"):
        pin_access.run(lef, "flow", tmp_path / "run")


# Every one is refused by our own reader before OpenROAD runs.
@pytest.mark.parametrize("case, message", [
    ("no_macro", "no MACRO"),
    ("garbled_rect", "line 17: garbled RECT"),
    ("garbled_number", "line 17: garbled RECT"),
    ("empty_rect", "line 17: empty RECT"),
    ("unclosed_pin", "line 19: unexpected END probe"),
    ("truncated", "PORT has no END"),
    ("stray_end", "line 20: unexpected END B"),
])
def test_garbled_lef_fails(tmp_path, case, message):
    with pytest.raises(PinAccessError, match=message):
        pin_access.run(CASES / f"{case}.lef", "flow", tmp_path / "run")


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(PinAccessError, match="unknown mode 'block'"):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "block", tmp_path / "run")


def test_missing_openroad_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "flow", tmp_path / "run")


def test_template_without_platform_grid_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tracks, "ROOT", tmp_path)
    with pytest.raises(PinAccessError, match="template.toml not found"):
        pin_access.metal2_pitch()


def test_platform_grid_from_the_template():
    assert pin_access.metal2_pitch() == 420


def test_unset_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PinAccessError, match="FLOW_HOME is not set"):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "flow", tmp_path / "run")


def fake_platform(root, leave_out=None):
    for name in pin_access.PLATFORM_FILES:
        if name != leave_out:
            path = root / "platforms" / kit.PLATFORM / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root


@pytest.mark.parametrize("name", pin_access.PLATFORM_FILES)
def test_missing_platform_file_fails(monkeypatch, tmp_path, name):
    monkeypatch.setenv("FLOW_HOME", str(fake_platform(tmp_path / "flow", leave_out=name)))
    with pytest.raises(PinAccessError, match=f"has no {name} under FLOW_HOME"):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "flow", tmp_path / "run")


# RUNS OF A STAND-IN OPENROAD

@pytest.fixture
def fake_openroad(monkeypatch, tmp_path, stand_in_tool):
    def install(body):
        stand_in_tool("openroad", body)
        monkeypatch.setenv("FLOW_HOME", str(fake_platform(tmp_path / "flow")))
    return install


STOPPED_RUN = """echo "$MODE $CELL" > inputs.txt
echo "pin_access: cases 28"
echo "[ERROR DRT-0073] No access point for u3_MY/A ($CELL)."
echo "[ERROR DRT-0073] No access point for u0_R180/A ($CELL)."
echo "[ERROR DRT-0073] No access point for u0_R180_l/Y (sg13g2_inv_1)."
echo "pin_access: stopped on DRT-0073"
"""


def test_run_passes_cell_and_mode(monkeypatch, tmp_path, fake_openroad):
    fake_openroad(STOPPED_RUN)
    result = pin_access.run(CASES / "hold_1_m2b_exact.lef", "pin", tmp_path / "run")
    assert (tmp_path / "run" / "inputs.txt").read_text() == "pin ratrim_hold_1\n"
    assert result.failing == ["u3_MY", "u0_R180"]
    assert len(result.no_access) == 3 and len(result.errors) == 3
    assert result.violations is None and not result.passed
    assert pin_access.describe(result) == "MY:3 R180:0 +1 pins of other cells"


def test_each_run_keeps_its_own_failure(monkeypatch, tmp_path, fake_openroad):
    fake_openroad(STOPPED_RUN)
    missing = tmp_path / "ratrim_var_s4.lef"
    results = pin_access.run_all([missing, CASES / "hold_1_m2b_exact.lef"], ["flow"], 2, tmp_path / "out")
    assert isinstance(results[(missing, "flow")], PinAccessError)
    assert results[(CASES / "hold_1_m2b_exact.lef", "flow")].failing == ["u3_MY", "u0_R180"]


def test_lef_files_of_one_name_fail(tmp_path):
    with pytest.raises(PinAccessError, match="share a name"):
        pin_access.run_all([CASES / "no_macro.lef", tmp_path / "no_macro.lef"], ["flow"], 1, tmp_path / "out")


@pytest.mark.parametrize("no_access", [
    [("u5_R0", "A", "probe"), ("u0_MX", "A", "probe"), ("u1_R0", "A", "probe")],
    [("u1_R0", "A", "probe"), ("u0_MX", "A", "probe"), ("u5_R0", "A", "probe")],
])
def test_failing_instances_in_either_order(no_access):
    result = pin_access.Result("probe", "flow", Path("run"), 28, no_access, None, [])
    assert result.failing == ["u1_R0", "u5_R0", "u0_MX"]
    assert pin_access.describe(result) == "R0:15 MX:0"


@pytest.mark.parametrize("body, message", [
    ('echo "pin_access: cases 28"\necho "pin_access: violations 0"\nexit 1\n', "exited with 1 "),
    ('echo "pin_access: cases 28"\nkill -SEGV $$\n', "exited with -11 "),
    ('echo "Error: pin_access.tcl, 27 pin_access: no macro"\nexit 1\n', "exited with 1 \\(Error: pin_access"),
    ('echo "pin_access: cases 28"\n', "does not end in the violation count"),
])
def test_broken_run_fails(monkeypatch, tmp_path, body, message, fake_openroad):
    fake_openroad(body)
    with pytest.raises(PinAccessError, match=message):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "flow", tmp_path / "run")


def test_time_out_fails(monkeypatch, tmp_path, fake_openroad):
    fake_openroad('echo "pin_access: cases 28"\nsleep 60\necho "pin_access: violations 0"\n')
    start = time.monotonic()
    with pytest.raises(PinAccessError, match="did not end within 1 s"):
        pin_access.run(CASES / "hold_1_m2b_exact.lef", "flow", tmp_path / "run", guard=1)
    assert time.monotonic() - start < 30


def test_command_line_table(monkeypatch, tmp_path, capsys, fake_openroad):
    fake_openroad(STOPPED_RUN)
    code = pin_access.main([str(CASES / "hold_1_m2b_exact.lef"), str(CASES / "no_macro.lef"),
                            "--mode", "flow", "--jobs", "2", "--out", str(tmp_path / "out")])
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert code == 1
    assert rows[0] == ["cell", "mode", "no", "access", "violations", "instances"]
    assert rows[1] == ["hold_1_m2b_exact", "flow", "2/28", "-", "MY:3", "R180:0", "+1", "pins", "of", "other", "cells"]
    assert rows[2][:4] == ["no_macro", "flow", "error", "-"]
    assert (tmp_path / "out" / "hold_1_m2b_exact.flow" / "openroad.log").is_file()


def test_command_line_passes_clean_runs(monkeypatch, tmp_path, capsys, fake_openroad):
    fake_openroad('echo "pin_access: cases 28"\necho "pin_access: violations 0"\n')
    code = pin_access.main([str(CASES / "hold_1_m2b_exact.lef"), "--jobs", "2", "--out", str(tmp_path / "out")])
    assert code == 0
    assert "hold_1_m2b_exact  pin   0/28" in capsys.readouterr().out


# LOG PARSER

CLEAN = "pin_access: cases 28\n[WARNING GRT-0300] Timing is not available.\npin_access: violations 0\n"


def test_clean_log_passes():
    assert pin_access.parse_log(CLEAN) == (28, [], 0, [])


def test_violations_are_counted():
    assert pin_access.parse_log(CLEAN.replace("violations 0", "violations 3"))[2] == 3


def test_stopped_log_lists_pins():
    text = ("pin_access: cases 28\n[ERROR DRT-0073] No access point for u6_MX/X (ratrim_pdly2_1).\n"
            "pin_access: stopped on DRT-0073\n")
    assert pin_access.parse_log(text) == (
        28, [("u6_MX", "X", "ratrim_pdly2_1")], None,
        ["[ERROR DRT-0073] No access point for u6_MX/X (ratrim_pdly2_1)."])


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace("[WARNING", "[ERROR GRT-0118] Routing congestion too high.\n[WARNING"), "ERROR GRT-0118"),
    (CLEAN + "Error: pin_access.tcl, 112 GRT-0118\n", "Error: pin_access.tcl"),
    ("[WARNING ODB-0219] Error: ERROR (LEFPARS-1): Lef parser has encountered an error\n" + CLEAN, "LEFPARS-1"),
    (CLEAN.replace("pin_access: violations 0\n", ""), "does not end in the violation count"),
    (CLEAN + "Signal 11 received\n", "does not end in the violation count"),
    (CLEAN.replace("violations 0", "violations -1"), "does not end in the violation count"),
    ("", "no case count"),
    (CLEAN.replace("cases 28", "cases 27"), "27 cases placed, not 28"),
    (CLEAN.replace("pin_access: cases 28\n", ""), "no case count"),
    ("pin_access: cases 28\n" + CLEAN, "two case counts"),
    ("pin_access: cases 28\npin_access: stopped on DRT-0073\n", "without naming a pin"),
    ("pin_access: cases 28\n[ERROR DRT-0073] No access point for u6_MX.\npin_access: stopped on DRT-0073\n",
     "unparsed DRT-0073 line"),
])
def test_broken_log_fails(text, message):
    with pytest.raises(PinAccessError, match=message):
        pin_access.parse_log(text)
