import shutil
import subprocess
from pathlib import Path

import pytest

from ratrim import sizes
from ratrim.sizes import SizeError, check_cell, compare, picometres, read_devices

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ratrim_dly_s4_1", "ratrim_hold_1", "ratrim_pdly2_1")
FAULT = ROOT / "tests" / "faults" / "hold_1_mps_1u.patch"

CDL = """* inverter pair
.SUBCKT pair A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 m A VDD VDD sg13_lv_pmos m=1 w=0.36u l=0.13u ng=1
MN1 m A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.60u ng=1
MPO X m VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO X m VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
"""

EXTRACTED = """.subckt pair A X VDD VSS
X0 X m VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.25p ps=2.16u w=0.74u l=0.13u
X1 VDD A m VDD sg13_lv_pmos ad=0.1p pd=1.4u
+ as=0.1p ps=1.4u w=0.36u l=0.13u
X2 m A VSS VSS sg13_lv_nmos w=0.3u l=0.6u
X3 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 m VSS 0.2f
.ends
"""


def differences(cdl=CDL, extracted=EXTRACTED):
    return compare(read_devices(cdl, "pair", "pair.cdl"), read_devices(extracted, "pair", "pair.spice"), "pair")


# SIZES READ EXACTLY

def test_sizes_in_both_units_are_whole_picometres():
    assert picometres("0.36u", "t") == picometres("360n", "t") == picometres("3.6e-7", "t") == 360000


@pytest.mark.parametrize("text", ["0.3x", "u", "", "0.3uu", "-0.3u", "0.0000001n"])
def test_garbled_size_fails(text):
    with pytest.raises(SizeError):
        picometres(text, "t")


def test_equal_sizes_pass_with_drain_and_source_swapped():
    assert differences() == []


# ONE GRID STEP OFF

@pytest.mark.parametrize("old, new", [("w=0.36u", "w=0.365u"), ("w=0.36u", "w=0.355u"),
                                      ("l=0.60u", "l=0.605u"), ("w=1.12u l=0.13u", "w=1.115u l=0.13u")])
def test_cdl_one_grid_step_off_fails(old, new):
    found = differences(cdl=CDL.replace(old, new, 1))
    assert len(found) == 1


def test_layout_one_grid_step_off_fails():
    found = differences(extracted=EXTRACTED.replace("w=0.74u", "w=0.745u"))
    assert len(found) == 1 and "MNO" in found[0] and "layout w=0.745u" in found[0]


def test_same_size_on_other_nets_fails():
    found = differences(extracted=EXTRACTED.replace("X2 m A VSS VSS", "X2 m X VSS VSS"))
    assert len(found) == 2


def test_missing_and_extra_layout_devices_fail():
    assert len(differences(extracted=EXTRACTED.replace("X3 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", ""))) == 1
    extra = EXTRACTED.replace(".ends", "X4 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends")
    assert len(differences(extracted=extra)) == 1


def test_parallel_devices_match_as_a_set():
    cdl = CDL.replace(".ENDS", "MPO2 X m VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1\n.ENDS")
    extracted = EXTRACTED.replace("X3 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
                                  "X3 X m VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n"
                                  "X5 VDD m X VDD sg13_lv_pmos w=1.12u l=0.13u")
    assert differences(cdl, extracted) == []
    assert len(differences(cdl, extracted.replace("w=0.5u", "w=0.505u"))) == 1


# INPUTS THAT CANNOT BE READ

@pytest.mark.parametrize("old, new, message", [
    ("m=1 w=0.36u", "m=2 w=0.36u", "m=2"),
    ("w=0.30u l=0.60u ng=1", "w=0.30u l=0.60u ng=2", "ng=2"),
    ("MN1 m A VSS VSS sg13_lv_nmos", "MN1 m A VSS VSS sg13_hv_nmos", "not a device"),
    ("MN1 m A VSS VSS sg13_lv_nmos", "MN1 m A VSS sg13_lv_nmos", "not a device"),
    ("w=0.30u l=0.60u", "w=0.30u", "no l"),
    ("MPO X m", "RPO X m", None),
    (".ENDS", "L1 X m 1n\n.ENDS", "line not read"),
])
def test_unread_cdl_fails(old, new, message):
    text = CDL.replace(old, new, 1)
    if message is None:
        # a resistor in place of a transistor leaves the CDL one device short
        assert len(differences(cdl=text)) == 1
        return
    with pytest.raises(SizeError, match=message):
        read_devices(text, "pair", "pair.cdl")


def test_missing_subcircuit_fails():
    with pytest.raises(SizeError, match="no subcircuit"):
        read_devices(CDL, "other", "pair.cdl")


def test_subcircuit_without_devices_fails():
    with pytest.raises(SizeError, match="holds no device"):
        read_devices(".subckt pair A X\nC0 A X 1f\n.ends\n", "pair", "pair.spice")


def test_leading_continuation_fails():
    with pytest.raises(SizeError, match="continuation"):
        read_devices("+ w=1u\n" + CDL, "pair", "pair.cdl")


@pytest.mark.parametrize("missing", ["cdl", "spice"])
def test_missing_file_fails(tmp_path, missing):
    (tmp_path / "pair.cdl").write_text(CDL)
    (tmp_path / "pair.spice").write_text(EXTRACTED)
    (tmp_path / f"pair.{missing}").unlink()
    with pytest.raises(SizeError, match="missing"):
        check_cell("pair", tmp_path, tmp_path)
    assert sizes.main(["pair", "--cdl", str(tmp_path), "--extracted", str(tmp_path)]) == 1


# THE LIBRARY

def test_library_sizes_equal_the_extracted_layout():
    for cell in CELLS:
        count, found = check_cell(cell)
        assert found == [] and count >= 6


def test_width_fault_that_lvs_passes_is_caught(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    count, found = check_cell("ratrim_hold_1", tmp_path / "cells")
    assert len(found) == 1 and found[0].startswith("ratrim_hold_1: MPS") and "CDL w=1.115u" in found[0]
    assert sizes.main(["ratrim_hold_1", "--cdl", str(tmp_path / "cells")]) == 1
