from pathlib import Path

import pytest

from ratrim import lef
from ratrim.lef import LefError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
COMMITTED = sorted((ROOT / "views" / "lef").glob("*.lef"))


# READER

def test_reader_reads_probe():
    macros = lef.load_lef(CASES / "reader_probe.lef")
    assert list(macros) == ["probe"]
    probe = macros["probe"]
    assert probe.size == (1920, 3780)
    assert probe.pins == {"A": [("Metal1", (860, 1330, 1060, 1540)), ("Metal2", (860, 1200, 1060, 1700))]}

    # A layer named again in OBS adds to its earlier shapes
    assert probe.obstructions == {
        "Metal1": [(200, 500, 360, 1200), (1200, 2200, 1360, 3100)],
        "Metal2": [(400, 1700, 1500, 1900)],
    }


def test_views_hold_lefs():
    assert COMMITTED, "views/lef holds no LEF"


@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_reader_reads_committed_lef(path):
    macros = lef.load_lef(path)
    assert list(macros) == [path.stem]
    macro = macros[path.stem]
    assert macro.size[1] == 3780
    assert {"VDD", "VSS"} < set(macro.pins)
    assert all(shapes for shapes in macro.pins.values())


def test_reader_reads_a_generated_pin():
    macros = lef.load_lef(CASES / "hold_1_committed.lef")
    pins = macros["ratrim_hold_1"].pins
    assert sorted(pins) == ["A", "VDD", "VSS", "X"]
    assert pins["A"] == [("Metal1", (1385, 1310, 1545, 1570)), ("Metal1", (1225, 1330, 1385, 1540)),
                         ("Metal1", (1545, 1330, 1655, 1540))]
    assert macros["ratrim_hold_1"].obstructions["Metal2"] == [(790, 1725, 2985, 1925)]


# GARBLED INPUT

@pytest.mark.parametrize("case, message", [
    ("garbled_rect", "line 17: garbled RECT"),
    ("garbled_number", "line 17: garbled RECT"),
    ("unclosed_pin", "line 19: unexpected END probe"),
    ("truncated", "PORT has no END"),
    ("stray_end", "line 20: unexpected END B"),
    ("no_macro", "no MACRO"),
    ("empty_rect", "line 17: empty RECT"),
    ("no_size", "no SIZE for probe"),
    ("size_twice", "line 10: misplaced or garbled SIZE"),
    ("garbled_size", "line 9: misplaced or garbled SIZE"),
    ("empty_size", "line 9: empty SIZE"),
    ("moved_origin", "line 7: misplaced ORIGIN or one other than 0 0"),
    ("off_grid", "line 25: garbled RECT"),
    ("obs_polygon", "line 26: unexpected POLYGON in OBS"),
])
def test_garbled_lef_fails(case, message):
    with pytest.raises(LefError, match=message):
        lef.load_lef(CASES / f"{case}.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        lef.load_lef(tmp_path / "ratrim_dly_s4_1.lef")


@pytest.mark.parametrize("word", ["1,06", "1_06", "nan", "inf", "1e3", "+1", "1.06.2", ""])
def test_unusual_number_fails(word):
    text = (CASES / "reader_probe.lef").read_text().replace("RECT 0.86 1.33 1.06 1.54 ;",
                                                             f"RECT 0.86 1.33 {word} 1.54 ;")
    with pytest.raises(LefError, match="line 17: garbled RECT"):
        lef.read_lef(text)
