import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ratrim import kit
from ratrim.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.toml"
TEMPLATE = ROOT / "tech" / "template.toml"
CASES = ROOT / "tests" / "cases" / "kit"
MAKE_TIMEOUT = 600     # a build that runs on past the check fails instead of stalling the suite

USED_RULES = [
    "grid", "Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.d",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j", "NW.c", "NW.e",
]


def rules_table(path=RULES):
    with open(path, "rb") as stream:
        return tomllib.load(stream)["rules"]


def write_rules(path, table):
    path.write_text("[rules]\n" + "".join('"%s" = %r\n' % item for item in table.items()))
    return path


def changed_copy(source, old, new, path):
    text = source.read_text()
    assert text.count(old) == 1, "%s holds %r %d times" % (source.name, old, text.count(old))
    path.write_text(text.replace(old, new))
    return path


def kit_check(*files, environment=None):
    return subprocess.run([sys.executable, "-m", "ratrim.kit", "check", *map(str, files)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# KIT ROOT

def test_kit_root_finds_kit():
    assert kit.kit_root().is_dir()


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.check_rules(RULES, "nokit")


def test_kit_name_with_path_fails():
    with pytest.raises(KitError, match="not a folder name"):
        kit.kit_root("../ihp-sg13g2")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_kit_without_rule_values_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        kit.kit_rules()
    with pytest.raises(KitError, match="sg13g2.lyp"):
        kit.layer_map()


# LAYER MAP

def test_kit_layer_map_has_generator_layers():
    layers = kit.layer_map()
    for name in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD"]:
        assert name + ".drawing" in layers
    for name in ["Metal1.pin", "Metal1.text", "prBoundary.boundary"]:
        assert name in layers


def test_layer_properties_parse():
    assert kit.read_layer_properties(CASES / "layers_small.lyp") == {
        "Activ.drawing": (1, 0),
        "Metal1.pin": (8, 2),
    }


@pytest.mark.parametrize("case, message", [
    ("layers_garbled.lyp", "cannot be read"),
    ("layers_unparsed.lyp", "unparsed entry"),
    ("layers_twice.lyp", "given twice"),
    ("layers_empty.lyp", "no layers"),
    ("absent.lyp", "not found"),
])
def test_bad_layer_properties_fail(case, message):
    with pytest.raises(KitError, match=message):
        kit.read_layer_properties(CASES / case)


# RULE VALUES

def test_rule_names_follow_layout_rules():
    rules = kit.read_rule_values(CASES / "rule_values_small.json")
    assert rules == {
        "grid": 0.005,
        "Act.a": 0.15,
        "V1.c": 0.01,
        "V2.c": 0.005, "V3.c": 0.005, "V4.c": 0.005,
        "M2.b": 0.21, "M3.b": 0.21, "M4.b": 0.21, "M5.b": 0.21,
        "Cnt_b1_nr": 4.0,
    }


def test_kit_via1_keeps_own_values():
    rules = kit.kit_rules()
    assert rules["V1.c"] != rules["V2.c"]
    assert "M6.b" not in rules and "V5.c" not in rules


@pytest.mark.parametrize("case, message", [
    ("rule_values_garbled.json", "cannot be read"),
    ("rule_values_no_section.json", "no drc_rules section"),
    ("rule_values_null.json", "not a number"),
    ("rule_values_twice.json", "M2.b is given twice"),
    ("absent.json", "not found"),
])
def test_bad_rule_values_fail(case, message):
    with pytest.raises(KitError, match=message):
        kit.read_rule_values(CASES / case)


# RULE TABLE

def test_rule_table_matches_kit():
    assert kit.check_rules(RULES) == len(USED_RULES)


def test_rule_table_holds_used_rules():
    assert list(rules_table()) == USED_RULES


def test_changed_case_differs_in_one_value():
    real = rules_table()
    changed = rules_table(CASES / "rules_changed.toml")
    assert real.keys() == changed.keys()
    assert [name for name in real if real[name] != changed[name]] == ["Cnt.b"]


@pytest.mark.parametrize("case, message", [
    ("rules_changed.toml", "Cnt.b = 0.19, kit ihp-sg13g2 has 0.18"),
    ("rules_unknown.toml", "Act.z is not a rule"),
    ("rules_dotted.toml", "needs quotes"),
    ("rules_text.toml", "not a number"),
    ("rules_no_table.toml", "no \\[rules\\] table"),
    ("rules_garbled.toml", "cannot be read"),
    ("absent.toml", "not found"),
])
def test_bad_rule_table_fails(case, message):
    with pytest.raises(KitError, match=message):
        kit.check_rules(CASES / case)


@pytest.mark.parametrize("step", [0.005, -0.005])
@pytest.mark.parametrize("name", USED_RULES)
def test_rule_just_past_kit_fails(tmp_path, name, step):
    table = rules_table()
    table[name] = round(table[name] + step, 6)
    with pytest.raises(KitError, match=re.escape("%s = " % name)):
        kit.check_rules(write_rules(tmp_path / "rules.toml", table))


@pytest.mark.parametrize("first, second", [("Act.a", "NW.e"), ("NW.e", "Act.a")])
def test_two_changed_rules_both_reported(tmp_path, first, second):
    table = rules_table()
    table[first] = round(table[first] + 0.01, 6)
    table[second] = round(table[second] + 0.02, 6)
    with pytest.raises(KitError) as failure:
        kit.check_rules(write_rules(tmp_path / "rules.toml", table))
    assert first + " = " in str(failure.value) and second + " = " in str(failure.value)


# KIT CHECK BEFORE THE BUILD

LOOSE_CNT_C = ('"Cnt.c" = 0.07 ', '"Cnt.c" = 0.05 ')


def test_committed_files_pass_kit_check():
    done = kit_check(RULES, TEMPLATE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("\n") == 1 and "agree" in done.stdout
    assert not done.stderr


def test_loose_cnt_c_fails_kit_check(tmp_path):
    done = kit_check(changed_copy(RULES, *LOOSE_CNT_C, tmp_path / "rules.toml"), TEMPLATE)
    assert done.returncode == 1
    assert "Cnt.c = 0.05, kit ihp-sg13g2 has 0.07" in done.stderr
    assert not done.stdout


def test_missing_rule_table_fails_kit_check():
    done = kit_check(CASES / "absent.toml", TEMPLATE)
    assert done.returncode == 1
    assert "absent.toml not found" in done.stderr


def test_missing_kit_fails_kit_check(tmp_path):
    done = kit_check(RULES, TEMPLATE, environment=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert done.returncode == 1
    assert done.stderr.count("kit 'ihp-sg13g2' not found under PDK_ROOT") == 1


def tracked_copy(folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)

    # The copy runs the project's own environment, so its install stamp only has to be
    # newer than pyproject.toml.
    (folder / ".venv").mkdir()
    (folder / ".venv" / "installed").touch()
    return folder


def run_make(folder, *targets):
    # Flags of an enclosing make would pass its variables on, PYTHON among them. The
    # editable install points at the project's sources, so the copy's go first.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["PYTHONPATH"] = str(folder / "src")
    return subprocess.run(["make", *targets, "PYTHON=" + sys.executable, "JOBS=1"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=MAKE_TIMEOUT)


def test_make_gds_stops_on_kit_check_before_generator(tmp_path):
    folder = tracked_copy(tmp_path / "copy")
    changed_copy(RULES, *LOOSE_CNT_C, folder / "tech" / "rules.toml")
    done = run_make(folder, "gds")
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert "Cnt.c = 0.05, kit ihp-sg13g2 has 0.07" in output
    assert "== stage kit" in output and "stage generate" not in output
    assert not (folder / "build").exists()


def test_make_variants_runs_no_kit_check(tmp_path):
    done = run_make(tracked_copy(tmp_path / "copy"), "-n", "variants")
    assert done.returncode == 0, done.stderr
    assert "ratrim.build" in done.stdout and "ratrim.kit" not in done.stdout
