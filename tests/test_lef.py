import re
from pathlib import Path

import klayout.db as db
import pytest

from ratrim import kit, lef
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


# ANTENNA AREAS

PROBE = (CASES / "reader_probe.lef").read_text()
USE = "    USE SIGNAL ;\n"


def with_antenna(*lines, where=USE):
    return PROBE.replace(where, where + "".join(line + "\n" for line in lines), 1)


def test_reader_reads_antenna_areas():
    macro = lef.read_lef(with_antenna("    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.1703 LAYER Metal1 ;",
                                      "    ANTENNADIFFAREA 0.6324 ;"))["probe"]
    assert macro.antenna == {"A": {"gate": 0.1703, "diff": 0.6324}}


@pytest.mark.parametrize("line, message", [
    ("ANTENNAGATEAREA 0,17 LAYER Metal1 ;", "garbled ANTENNAGATEAREA"),
    ("ANTENNAGATEAREA 0 LAYER Metal1 ;", "garbled ANTENNAGATEAREA"),
    ("ANTENNADIFFAREA 0.6 Metal1 ;", "misplaced or garbled ANTENNADIFFAREA"),
    ("ANTENNADIFFAREA 0.6 LAYER ;", "misplaced or garbled ANTENNADIFFAREA"),
])
def test_garbled_antenna_area_fails(line, message):
    with pytest.raises(LefError, match=f"line 15: {message}"):
        lef.read_lef(with_antenna(line))


def test_antenna_area_twice_fails():
    with pytest.raises(LefError, match="line 16: ANTENNAGATEAREA twice"):
        lef.read_lef(with_antenna("ANTENNAGATEAREA 0.1 ;", "ANTENNAGATEAREA 0.2 ;"))


@pytest.mark.parametrize("where", ["      LAYER Metal1 ;\n", "  OBS\n"])
def test_antenna_area_outside_a_pin_fails(where):
    with pytest.raises(LefError, match="misplaced or garbled ANTENNAGATEAREA"):
        lef.read_lef(with_antenna("ANTENNAGATEAREA 0.1 ;", where=where))


@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_every_signal_pin_has_its_antenna_area(path):
    macro = lef.load_lef(path)[path.stem]
    for pin in set(macro.pins) - {"VDD", "VSS"}:
        kinds = set(macro.antenna.get(pin, {}))
        assert kinds == ({"diff"} if pin == "X" else {"gate"}), f"{path.stem} pin {pin}: {sorted(kinds)}"


def test_gate_area_is_the_sum_over_the_recipe_devices():
    # W times L of every gate on the pin, in um2, from the recipe and the rule table
    hold_a = 0.36 * 0.13 + 0.30 * 0.13                   # MPA, MNA
    pdly2_s1 = 0.60 * 2.40 + 0.45 * 0.13 + 0.30 * 0.13   # MN1, MPI1, MNI1
    hold = lef.load_lef(ROOT / "views" / "lef" / "ratrim_hold_1.lef")["ratrim_hold_1"]
    pdly2 = lef.load_lef(ROOT / "views" / "lef" / "ratrim_pdly2_1.lef")["ratrim_pdly2_1"]
    assert hold.antenna["A"]["gate"] == pytest.approx(hold_a, abs=1e-6)
    assert pdly2.antenna["S1"]["gate"] == pytest.approx(pdly2_s1, abs=1e-6)


def test_output_diffusion_area_is_the_sum_over_the_drawn_activ():
    # X of ratrim_hold_1 drains MPO (1.12 um) and MNO (0.74 um), each an end of its Activ
    # strip 0.34 um long: Cnt.c, Cnt.a and Cnt.f from the edge to the gate
    hold_x = (1.12 + 0.74) * (0.07 + 0.16 + 0.11)
    hold = lef.load_lef(ROOT / "views" / "lef" / "ratrim_hold_1.lef")["ratrim_hold_1"]
    assert hold.antenna["X"]["diff"] == pytest.approx(hold_x, abs=1e-6)


# The same tracing on the kit's own layouts must give the areas of the kit's own LEF.
KIT_PINS = {
    "sg13g2_inv_1": {"A": "gate", "Y": "diff"},
    "sg13g2_buf_1": {"A": "gate", "X": "diff"},
    "sg13g2_dlygate4sd3_1": {"A": "gate", "X": "diff"},
    "sg13g2_mux2_1": {"S": "gate", "A0": "gate", "A1": "gate", "X": "diff"},
}


def kit_areas(lef_text, name):
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", lef_text, re.S | re.M)
    assert body, f"kit LEF has no MACRO {name}"
    found = {}
    for pin, text in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body[1], re.S | re.M):
        for keyword, kind in (("ANTENNAGATEAREA", "gate"), ("ANTENNADIFFAREA", "diff")):
            match = re.search(rf"{keyword} (\S+)", text)
            if match:
                found.setdefault(pin, {})[kind] = float(match[1])
    return found


@pytest.mark.parametrize("name", sorted(KIT_PINS))
def test_antenna_areas_of_kit_cells_match_the_kit_lef(name):
    layout = db.Layout()
    layout.read(str(kit.kit_file("ihp-sg13g2", kit.CELL_GDS)))
    top = layout.cell(name)
    layers = kit.layer_map("ihp-sg13g2")
    shapes = db.Region(top.shapes(layout.find_layer(*layers["Metal1.pin"]))).merged()
    texts = top.shapes(layout.find_layer(*layers["Metal1.text"]))
    labels = [(shape.text_string, shape.text.position()) for shape in texts.each() if shape.is_text()]
    pins = {}
    for polygon in shapes.each():
        for label, point in labels:
            if label in KIT_PINS[name] and polygon.inside(point):
                pins.setdefault(label, db.Region()).insert(polygon)
    assert sorted(pins) == sorted(KIT_PINS[name])

    traced = lef.antenna_areas(layout, top, pins)
    expected = kit_areas(kit.kit_file("ihp-sg13g2", kit.CELL_LEF).read_text(), name)
    for pin, kind in KIT_PINS[name].items():
        gate, diffusion = traced[pin]
        assert expected[pin] == {kind: pytest.approx((gate if kind == "gate" else diffusion) / 1e6, abs=1e-4)}
        assert (diffusion if kind == "gate" else gate) == 0


def test_pin_off_the_metal_fails():
    layout = db.Layout()
    layout.read(str(kit.kit_file("ihp-sg13g2", kit.CELL_GDS)))
    top = layout.cell("sg13g2_inv_1")
    with pytest.raises(ValueError, match="pin A lies on no Metal1"):
        lef.antenna_areas(layout, top, {"A": db.Region(db.Box(-2000, -2000, -1800, -1800))})
