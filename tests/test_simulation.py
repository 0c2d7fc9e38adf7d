import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "views" / "verilog" / "ratrim_pdly2_1.v"
BENCH = ROOT / "tests" / "cases" / "verilog" / "pdly2_selects.v"
GUARD = 120  # s; the run takes well under a second
STATES = ("00", "01", "10", "11", "0x", "1x", "x0", "x1", "xx")
RESOLUTION = 0.001  # ns, the precision of the bench's timescale

LINE = re.compile(r"select ([01x]{2}) rise (\d+\.\d+) fall (\d+\.\d+) x ([01])")
CONDITIONAL = re.compile(r"if \(S1 == 1'b([01]) && S0 == 1'b([01])\) \(A => X\) = \((\S+), (\S+)\);")
IFNONE = re.compile(r"ifnone \(A => X\) = \((\S+), (\S+)\);")


def specify(text):
    """Rise and fall in ns by select state, as the model's specify block gives them."""
    delays = {}
    for line in text.splitlines():
        if match := CONDITIONAL.fullmatch(line.strip()):
            delays[match[1] + match[2]] = (float(match[3]), float(match[4]))
        elif match := IFNONE.fullmatch(line.strip()):
            delays["ifnone"] = (float(match[1]), float(match[2]))
    return delays


def simulate(model, folder):
    """Delays by select state in ns, from Icarus with the specify block in force."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    assert compiler and runner, "iverilog and vvp are not on PATH (.ci/run installs Debian's iverilog)"
    binary = folder / "pdly2_selects.vvp"
    done = subprocess.run([compiler, "-gspecify", "-o", str(binary), str(BENCH), str(model)],
                          capture_output=True, text=True, timeout=GUARD)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([runner, "-n", str(binary)], capture_output=True, text=True, timeout=GUARD)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    assert "done" in lines, f"the bench stopped early:\n{done.stdout}"
    measured = {}
    for line in lines[:lines.index("done")]:
        match = LINE.fullmatch(line)
        assert match, f"unparsed line {line!r}"
        assert match[4] == "0", f"X does not follow A: {line!r}"
        measured[match[1]] = (float(match[2]), float(match[3]))
    assert sorted(measured) == sorted(STATES)
    return measured


def test_unknown_select_takes_the_ifnone_delay(tmp_path):
    expected = specify(MODEL.read_text())
    assert sorted(expected) == sorted(["00", "01", "10", "11", "ifnone"])
    assert expected["ifnone"] == expected["11"], "the ifnone path carries the delay of code 11"
    measured = simulate(MODEL, tmp_path)
    for state in STATES:
        wanted = expected[state] if "x" not in state else expected["ifnone"]
        assert measured[state] == pytest.approx(wanted, abs=RESOLUTION), state


def test_model_without_ifnone_gives_zero_delay(tmp_path):
    # The model as it was before the ifnone path: X follows A at once.
    bare = tmp_path / "ratrim_pdly2_1.v"
    bare.write_text(re.sub(r"^\s*ifnone .*\n", "", MODEL.read_text(), flags=re.M))
    measured = simulate(bare, tmp_path)
    assert all(measured[state] == (0.0, 0.0) for state in STATES if "x" in state)
    assert measured["00"][0] > 0.5
