from pathlib import Path

import pytest

from ratrim import input_load, recipe
from ratrim.input_load import StudyError
from ratrim.recipe import Device

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cells" / "ratrim_hold_1.cdl"


def device(role, w, l, kind="pmos"):
    return Device(f"M{role}", kind, role, "d", "g", "s", w, l)


# SWITCH SHARE
# The hand formula of the design review: a 0.42/0.13 PMOS switch against a 1.01 um source
# of weight 1/2 (L 0.60) and 1/1 (L 0.30), and the 1.01 um switch before the change.
@pytest.mark.parametrize("switch_w, source_l, share", [
    (420, 600, 0.34),
    (420, 300, 0.51),
    (1010, 600, 0.18),
])
def test_switch_share_matches_hand_formula(switch_w, source_l, share):
    found = input_load.switch_share(device("switch", switch_w, 130), device("source", 1010, source_l))
    assert found == pytest.approx(share, abs=0.005)


def test_switch_share_is_not_symmetric():
    narrow, wide = device("switch", 300, 130), device("source", 1010, 600)
    assert input_load.switch_share(narrow, wide) + input_load.switch_share(wide, narrow) == pytest.approx(1)
    assert input_load.switch_share(narrow, wide) < 0.5 < input_load.switch_share(wide, narrow)


# BALANCE
@pytest.mark.parametrize("rise, fall", [(300e-12, 360e-12), (360e-12, 300e-12)])
def test_balance_is_slower_over_faster_in_both_orders(rise, fall):
    assert input_load.balance(rise, fall) == pytest.approx(1.2)


@pytest.mark.parametrize("rise, fall", [(0.0, 300e-12), (300e-12, -1e-12)])
def test_balance_refuses_a_delay_that_is_not_positive(rise, fall):
    with pytest.raises(StudyError, match="positive"):
        input_load.balance(rise, fall)


# STUDY COPIES
def test_study_schematic_changes_the_switch_alone():
    text = CDL.read_text()
    changed = input_load.study_schematic(text, "ratrim_hold_1", 0.34)
    before, after = text.splitlines(), changed.splitlines()
    differing = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(differing) == 1
    assert differing[0][1].startswith("MPA ") and " w=0.34u " in differing[0][1]


@pytest.mark.parametrize("text", ["", "MNA na A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n",
                                  "MPA pa A VDD VDD sg13_lv_pmos w=0.38u l=0.13u\nMPA pa A VDD VDD w=0.38u\n"])
def test_study_schematic_without_exactly_one_switch_fails(text):
    with pytest.raises(StudyError, match="MPA"):
        input_load.study_schematic(text, "ratrim_hold_1", 0.34)


def test_study_rules_leave_the_table_alone():
    rules = recipe.load_rules()
    before = rules["switch"]["pmos_w"]
    changed = input_load.study_rules(rules, 0.30)
    assert changed["switch"]["pmos_w"] == 0.30 and rules["switch"]["pmos_w"] == before


def test_stage_devices_of_the_product_cells():
    rules = recipe.load_rules()
    for name in input_load.CELLS:
        found = input_load.stage_devices(recipe.load(ROOT / "cells" / f"{name}.toml", rules))
        assert found["pmos", "switch"].gate == found["nmos", "switch"].gate == "A"
        assert found["pmos", "source"].w == round(rules["unit_source"]["pmos_w"] * 1000)


def test_stage_devices_refuse_a_programmable_cell():
    cell = recipe.load(ROOT / "cells" / "ratrim_pdly2_1.toml", recipe.load_rules())
    with pytest.raises(StudyError, match="source"):
        input_load.stage_devices(cell)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(input_load.CharacteriseError, match="extracted netlist"):
        input_load.measure_width(0.38, tmp_path, recipe.load_rules(), jobs=1)
