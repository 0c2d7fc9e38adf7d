import copy
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ratrim import kit
from ratrim.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
RULES = ROOT / "tech" / "rules.toml"
CASES = ROOT / "tests" / "cases" / "kit"


@pytest.fixture(scope="module")
def views():
    return kit.kit_views()


@pytest.fixture
def template():
    with open(TEMPLATE, "rb") as stream:
        return tomllib.load(stream)


def tables(template):
    found = {name: table for name, table in template.items() if name not in ("psd", "taps")}
    found.update({"psd.%d" % number: entry for number, entry in enumerate(template["psd"])})
    found.update({"taps." + side: entry for side, entry in template["taps"].items()})
    return found


def numbers(template):
    return [(name, key, value) for name, table in tables(template).items()
            for key, value in table.items() if isinstance(value, (int, float))]


def region(*boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*box))
    return shapes


# REAL TEMPLATE

def test_template_matches_kit():
    assert kit.check_template(TEMPLATE) > 0


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kit.check_template(TEMPLATE, "nokit")


def fake_kit(root):
    folder = root / "ihp-sg13g2" / Path(kit.LAYER_PROPERTIES).parent
    folder.mkdir(parents=True)
    shutil.copy(kit.kit_file("ihp-sg13g2", kit.LAYER_PROPERTIES), folder)
    return root / "ihp-sg13g2"


def test_kit_without_cell_views_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="has no libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"):
        kit.check_template(TEMPLATE)


def test_garbled_cell_views_fail(monkeypatch, tmp_path):
    gds = fake_kit(tmp_path) / kit.CELL_GDS
    gds.parent.mkdir(parents=True)
    shutil.copy(CASES / "garbled_stream.bin", gds)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2_stdcell.gds cannot be read"):
        kit.check_template(TEMPLATE)


def test_missing_klayout_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    with pytest.raises(KitError, match="klayout"):
        kit.check_template(TEMPLATE)


@pytest.mark.parametrize("case, message", [
    ("template_garbled.toml", "cannot be read"),
    ("absent.toml", "not found"),
])
def test_unreadable_template_fails(case, message):
    with pytest.raises(KitError, match=message):
        kit.check_template(CASES / case)


# CHANGED COPIES

@pytest.mark.parametrize("case, changed", [
    ("template_changed.toml", ("nwell", "y1")),
    ("template_past.toml", ("rails", "width")),
])
def test_case_differs_in_one_value(template, case, changed):
    with open(CASES / case, "rb") as stream:
        copied = tomllib.load(stream)
    differences = [(name, key) for (name, key, value), (_, _, other) in
                   zip(numbers(template), numbers(copied)) if value != other]
    assert differences == [changed]


@pytest.mark.parametrize("case, message", [
    ("template_changed.toml", "nwell.y1 = 4.2, sg13g2_inv_1 NWell has 4.17"),
    ("template_past.toml", "rails.width = 0.445, sg13g2_inv_1 Metal1 has 0.44"),
])
def test_changed_template_fails(case, message):
    with pytest.raises(KitError, match=message):
        kit.check_template(CASES / case)


@pytest.mark.parametrize("step", [0.005, -0.005])
def test_every_value_just_past_kit_fails(views, template, step):
    for name, key, value in numbers(template):
        changed = copy.deepcopy(template)
        tables(changed)[name][key] = round(value + step, 6)
        with pytest.raises(KitError, match=re.escape("%s.%s = " % (name, key))):
            kit.compare_template(changed, views)


# KIT CHECK BEFORE THE BUILD

LOW_NWELL = ("[nwell]\nlayer = \"NWell\"\ny0 = 1.75\n", "[nwell]\nlayer = \"NWell\"\ny0 = 1.85\n")
NWELL_MESSAGES = ["nwell.y0 = 1.85, %s NWell has 1.75" % cell
                  for cell in ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_dlygate4sd3_1")]


def changed_copy(source, old, new, path):
    text = source.read_text()
    assert text.count(old) == 1, "%s holds %r %d times" % (source.name, old, text.count(old))
    path.write_text(text.replace(old, new))
    return path


def kit_check(*files):
    return subprocess.run([sys.executable, "-m", "ratrim.kit", "check", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True)


def test_low_nwell_fails_kit_check(tmp_path):
    done = kit_check(RULES, changed_copy(TEMPLATE, *LOW_NWELL, tmp_path / "template.toml"))
    assert done.returncode == 1
    for message in NWELL_MESSAGES:
        assert message in done.stderr
    assert not done.stdout


def test_kit_check_names_both_files_differences(tmp_path):
    rules = changed_copy(RULES, '"Cnt.c" = 0.07 ', '"Cnt.c" = 0.05 ', tmp_path / "rules.toml")
    done = kit_check(rules, changed_copy(TEMPLATE, *LOW_NWELL, tmp_path / "template.toml"))
    assert done.returncode == 1
    assert "Cnt.c = 0.05, kit ihp-sg13g2 has 0.07" in done.stderr
    assert NWELL_MESSAGES[0] in done.stderr


def test_missing_template_fails_kit_check():
    done = kit_check(RULES, CASES / "absent.toml")
    assert done.returncode == 1
    assert "absent.toml not found" in done.stderr


def test_unset_flow_home_fails_kit_check(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    done = kit_check(RULES, TEMPLATE)
    assert done.returncode == 1
    assert "FLOW_HOME is not set" in done.stderr


# TEMPLATE SHAPE

def test_missing_table_fails(views, template):
    del template["pins"]
    with pytest.raises(KitError, match="\\[pins\\] is missing"):
        kit.compare_template(template, views)


def test_unknown_key_fails(views, template):
    template["rails"]["pitch"] = 0.48
    with pytest.raises(KitError, match="rails.pitch is not a template key"):
        kit.compare_template(template, views)


def test_text_for_number_fails(views, template):
    template["nwell"]["y0"] = "1.75"
    with pytest.raises(KitError, match="nwell.y0 is missing or not a number"):
        kit.compare_template(template, views)


def test_layer_outside_layer_map_fails(views, template):
    template["tap_contacts"]["layer"] = "Metal9"
    with pytest.raises(KitError, match="Metal9.drawing is not in the kit's layer map"):
        kit.compare_template(template, views)


def test_from_without_cell_fails(views, template):
    template["rails"]["from"] = "full-width Metal1 bands"
    with pytest.raises(KitError, match="rails: from names no kit cell"):
        kit.compare_template(template, views)


def test_from_naming_absent_cell_fails(views, template):
    template["nwell"]["from"] += " and sg13g2_nocell_1"
    with pytest.raises(KitError, match="kit has no cell sg13g2_nocell_1"):
        kit.compare_template(template, views)


def test_wrong_site_fails(views, template):
    template["row"]["site"] = "CoreSiteX"
    with pytest.raises(KitError, match="no SITE CoreSiteX"):
        kit.compare_template(template, views)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_psd_entries_in_either_order_pass(views, template, order):
    template["psd"] = [template["psd"][number] for number in order]
    assert kit.compare_template(template, views) > 0


def test_missing_psd_entry_fails(views, template):
    del template["psd"][1]
    with pytest.raises(KitError, match="2 pSD shapes, template has 1"):
        kit.compare_template(template, views)


def test_swapped_taps_fail(views, template):
    taps = template["taps"]
    taps["vss"], taps["vdd"] = taps["vdd"], taps["vss"]
    with pytest.raises(KitError, match="taps.vss.y0 = 3.63"):
        kit.compare_template(template, views)


def test_uneven_psd_overhang_fails(views, template):
    template["psd"][0]["from"] += " and sg13g2_buf_1"
    with pytest.raises(KitError, match="sg13g2_buf_1 pSD overhangs the boundary by 65 on the left and 70"):
        kit.compare_template(template, views)


# FLOW PLATFORM

def flow_home(root, case):
    folder = root / "platforms" / kit.PLATFORM
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / kit.MAKE_TRACKS)
    return str(root)


def test_platform_metal2_tracks():
    assert kit.platform_tracks()["Metal2"] == {"x_offset": 0.0, "x_pitch": 0.42, "y_offset": 0.0, "y_pitch": 0.42}


def test_make_tracks_options_in_any_order_pass(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", flow_home(tmp_path, "make_tracks_reordered.tcl"))
    assert kit.platform_tracks()["Metal2"] == {"x_offset": 0.0, "x_pitch": 0.42, "y_offset": 0.0, "y_pitch": 0.42}
    assert kit.check_template(TEMPLATE) > 0


@pytest.mark.parametrize("case, message", [
    ("make_tracks_garbled.tcl", "line 2 is not a make_tracks line"),
    ("make_tracks_short.tcl", "line 2 is not a make_tracks line"),
    ("make_tracks_option_twice.tcl", "line 2 is not a make_tracks line"),
    ("make_tracks_other_command.tcl", "line 3 is not a make_tracks line"),
    ("make_tracks_metal2_twice.tcl", "line 4 makes Metal2 tracks a second time"),
    ("make_tracks_empty.tcl", "makes no tracks"),
    ("make_tracks_no_metal2.tcl", "platform_tracks: make_tracks.tcl has no Metal2 line"),
])
def test_bad_make_tracks_fails(monkeypatch, tmp_path, case, message):
    monkeypatch.setenv("FLOW_HOME", flow_home(tmp_path, case))
    with pytest.raises(KitError, match=message):
        kit.check_template(TEMPLATE)


def test_missing_make_tracks_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(KitError, match="platform ihp-sg13g2 has no make_tracks.tcl"):
        kit.check_template(TEMPLATE)
    with pytest.raises(KitError, match="not found"):
        kit.read_make_tracks(tmp_path / kit.MAKE_TRACKS)


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match="FLOW_HOME is not set"):
        kit.check_template(TEMPLATE)


@pytest.mark.parametrize("key, value, message", [
    ("x_pitch", 0.425, "platform_tracks.x_pitch = 0.425, platform ihp-sg13g2 make_tracks.tcl Metal2 has 0.42"),
    ("x_offset", 0.005, "platform_tracks.x_offset = 0.005, platform ihp-sg13g2 make_tracks.tcl Metal2 has 0"),
])
def test_platform_value_one_step_off_fails(views, template, key, value, message):
    template["platform_tracks"][key] = value
    with pytest.raises(KitError, match=re.escape(message)):
        kit.compare_template(template, views)


PLATFORM_PITCH = "platform_tracks.x_pitch = 0.48, platform ihp-sg13g2 make_tracks.tcl Metal2 has 0.42"
LEF_PITCH = "pins.m2_pitch = 0.42, technology LEF LAYER Metal2 has 0.48"


@pytest.mark.parametrize("swapped, messages", [
    ([("platform_tracks", "x_pitch", 0.48)], [PLATFORM_PITCH]),
    ([("pins", "m2_pitch", 0.42)], [LEF_PITCH]),
    ([("platform_tracks", "x_pitch", 0.48), ("pins", "m2_pitch", 0.42)], [PLATFORM_PITCH, LEF_PITCH]),
])
def test_pitch_of_the_other_grid_fails(views, template, swapped, messages):
    for table, key, value in swapped:
        template[table][key] = value
    with pytest.raises(KitError) as failure:
        kit.compare_template(template, views)
    for message in messages:
        assert message in str(failure.value)
    others = {PLATFORM_PITCH, LEF_PITCH} - set(messages)
    assert not any(message in str(failure.value) for message in others)


def test_missing_platform_table_fails(views, template):
    del template["platform_tracks"]
    with pytest.raises(KitError, match="\\[platform_tracks\\] is missing"):
        kit.compare_template(template, views)


def test_platform_from_without_file_fails(views, template):
    template["platform_tracks"]["from"] = "Metal2 tracks of the ihp-sg13g2 platform"
    with pytest.raises(KitError, match="platform_tracks: from does not name make_tracks.tcl of platform ihp-sg13g2"):
        kit.compare_template(template, views)


def test_platform_from_naming_kit_cell_fails(views, template):
    template["platform_tracks"]["from"] += " and sg13g2_inv_1"
    with pytest.raises(KitError, match="platform_tracks: from names kit cells"):
        kit.compare_template(template, views)


# MEASUREMENTS

@pytest.mark.parametrize("boxes", [
    [(0, -220, 1440, 220), (330, 220, 590, 1210), (0, 3560, 1440, 4000)],
    [(0, 3560, 1440, 4000), (330, 220, 590, 1210), (0, -220, 1440, 220)],
])
def test_full_width_bands_in_either_order(boxes):
    assert kit.full_width_bands(region(*boxes).merged(), 0, 1440) == [(-220, 220), (3560, 4000)]


def test_band_short_of_full_width_is_dropped():
    shapes = region((0, -220, 1435, 220), (0, 3560, 1440, 4000)).merged()
    assert kit.full_width_bands(shapes, 0, 1440) == [(3560, 4000)]


@pytest.mark.parametrize("xs", [[160, 640, 1120], [1120, 640, 160]])
def test_contact_row_takes_least_x(xs):
    contacts = region(*[(x, -80, x + 160, 80) for x in xs])
    assert kit.contact_row(contacts, -150, 150, "row") == (160, 480, 240)


@pytest.mark.parametrize("boxes", [
    [(160, -80, 320, 80), (640, -80, 805, 80)],
    [(160, -80, 325, 80), (640, -80, 800, 80)],
])
def test_unequal_contacts_fail(boxes):
    with pytest.raises(KitError, match="sizes"):
        kit.contact_row(region(*boxes), -150, 150, "row")


def test_uneven_contact_steps_fail():
    contacts = region((160, -80, 320, 80), (640, -80, 800, 80), (1125, -80, 1285, 80))
    with pytest.raises(KitError, match="steps"):
        kit.contact_row(contacts, -150, 150, "row")


def test_single_contact_fails():
    with pytest.raises(KitError, match="too few"):
        kit.contact_row(region((160, -80, 320, 80)), -150, 150, "row")


@pytest.mark.parametrize("box", [(-245, 1750, 1680, 4170), (-240, 1750, 1685, 4170)])
def test_uneven_side_overhang_fails(box):
    with pytest.raises(KitError, match="overhangs"):
        kit.side_overhang(db.Box(*box), 1440, "NWell")


def test_even_side_overhang_passes():
    assert kit.side_overhang(db.Box(-240, 1750, 1680, 4170), 1440, "NWell") == 240


@pytest.mark.parametrize("low, high, crosses", [
    (310, 625, True),
    (480, 625, False),
    (310, 480, False),
    (475, 485, True),
    (490, 955, False),
])
def test_pin_crossing_metal2_track(low, high, crosses):
    assert kit.crosses_grid(low, high, 480, 0) is crosses
