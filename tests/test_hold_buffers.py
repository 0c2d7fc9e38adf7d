import re
from pathlib import Path

import pytest

from ratrim import hold_buffers, liberty
from ratrim.hold_buffers import HoldBufferError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "views" / "lib" / "ratrim_typ_1p20V_25C.lib"
LEFS = sorted((ROOT / "views" / "lef").glob("*.lef"))
LIBRARIES = sorted((ROOT / "views" / "lib").glob("*.lib"))
OURS = {"ratrim_hold_1", "ratrim_dly_s4_1"}
KIT_DELAY_GATES = {"sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"}


# OPENROAD

def test_our_buffers_are_hold_repair_candidates(tmp_path):
    found = hold_buffers.run([TYPICAL], LEFS, tmp_path / "run")
    assert OURS <= set(found.candidates)
    assert KIT_DELAY_GATES <= set(found.candidates)


def test_without_footprints_our_buffers_are_left_out(tmp_path):
    bare = tmp_path / "bare.lib"
    text, count = re.subn(r"^\s*cell_footprint : .*\n", "", TYPICAL.read_text(), flags=re.M)
    assert count == 3
    bare.write_text(text)
    found = hold_buffers.run([bare], LEFS, tmp_path / "run")
    assert not OURS & set(found.candidates)
    assert KIT_DELAY_GATES <= set(found.candidates)


def test_missing_library_fails(tmp_path):
    with pytest.raises(HoldBufferError, match="not found"):
        hold_buffers.run([tmp_path / "absent.lib"], LEFS, tmp_path / "run")


def test_missing_openroad_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HoldBufferError, match="openroad is not on PATH"):
        hold_buffers.run([TYPICAL], LEFS, tmp_path / "run")


def test_failed_run_fails(stand_in_tool, tmp_path):
    stand_in_tool("openroad", f"printf '{LOG_TEXT}'\nexit 1\n")
    with pytest.raises(HoldBufferError, match="openroad exited with 1"):
        hold_buffers.run([TYPICAL], LEFS, tmp_path / "run")


def test_time_out_fails(stand_in_tool, tmp_path):
    stand_in_tool("openroad", "sleep 60\n")
    with pytest.raises(HoldBufferError, match="did not end within 1 s"):
        hold_buffers.run([TYPICAL], LEFS, tmp_path / "run", guard=1)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(HoldBufferError, match="nokit"):
        hold_buffers.run([TYPICAL], LEFS, tmp_path / "run", kit_name="nokit")


# FOOTPRINTS

@pytest.mark.parametrize("path", LIBRARIES, ids=[path.stem for path in LIBRARIES])
def test_footprints_mark_delay_cells_and_follow_size_and_pins(path):
    cells = {cell.name: cell.attributes.get("cell_footprint") for cell in liberty.parse(path.read_text()).find("cell")}
    assert all(footprint and "dlygate" in footprint for footprint in cells.values()), cells
    # ratrim_dly_s4_1 is a site wider than ratrim_hold_1 since its switches stand at a row end
    assert len(set(cells.values())) == 3
    assert cells["ratrim_hold_1"].replace("7", "8") == cells["ratrim_dly_s4_1"]


# LOG

LOG_TEXT = r"ratrim_hold_1 added to hold buffer\nhold_buffers: done\n"
LOG = """[DEBUG RSZ-resizer] sg13g2_dlygate4sd1_1 added to hold buffer
[DEBUG RSZ-resizer] ratrim_hold_1 added to hold buffer
Hold Buffer Report:
ratrim_hold_1 is the buffer chosen for hold fixing
hold_buffers: done
"""


def test_log_gives_candidates_and_choice():
    found = hold_buffers.parse_log(LOG)
    assert found.candidates == ["sg13g2_dlygate4sd1_1", "ratrim_hold_1"]
    assert found.chosen == "ratrim_hold_1"


@pytest.mark.parametrize("text, message", [
    (LOG.replace("hold_buffers: done\n", ""), "does not end"),
    (LOG.replace("Hold Buffer Report:\n", ""), "no hold buffer report"),
    (LOG.replace("ratrim_hold_1 is", "sg13g2_buf_1 is"), "not among the kept"),
    (LOG.replace("Hold Buffer Report:\n", "Hold Buffer Report:\nratrim_hold_1 is the buffer chosen for hold fixing\n"),
     "2 chosen"),
    (re.sub(r".*added to hold buffer\n", "", LOG), "kept no hold buffer"),
    ("[ERROR RSZ-0167] No suitable hold buffers have been found\n" + LOG, "RSZ-0167"),
    ("", "does not end"),
])
def test_broken_log_fails(text, message):
    with pytest.raises(HoldBufferError, match=message):
        hold_buffers.parse_log(text)
