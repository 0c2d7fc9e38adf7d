import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from ratrim import BuildError, build, place, recipe, route

ROOT = Path(__file__).resolve().parent.parent
RECIPE = ROOT / "cells" / "ratrim_dly_s4_1.toml"
CASES = ROOT / "tests" / "cases" / "recipes"


@pytest.fixture(scope="module")
def rules():
    return recipe.load_rules(ROOT / "tech" / "rules.toml")


@pytest.fixture
def data():
    with open(RECIPE, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def no_solver(monkeypatch):
    def refuse(*args, **kwargs):
        pytest.fail("a solver ran on a refused recipe")

    monkeypatch.setattr(place, "place", refuse)
    monkeypatch.setattr(route, "route", refuse)


def entry(data, name):
    return next(device for device in data["device"] if device["name"] == name)


# REFUSALS

REFUSALS = [
    pytest.param("unknown_top_key", r"unknown key 'footprint'", id="unknown_top_key"),
    pytest.param("unknown_device_key", r"device MNA: unknown key 'mult'", id="unknown_device_key"),
    pytest.param("missing_pin", r"pin EN connects to no device", id="missing_pin"),
    pytest.param("single_terminal", r"net bias has one device terminal", id="single_terminal"),
    pytest.param("off_grid", r"device MNA w = 0\.302 um is off the 5 nm grid", id="off_grid"),
    pytest.param("off_ladder", r"device MNS: weight s3 is not on the ladder", id="off_ladder"),
    pytest.param("garbled", r"garbled TOML", id="garbled"),
    pytest.param("garbled_bytes", r"garbled TOML", id="garbled_bytes"),
    pytest.param("absent", r"absent\.toml", id="absent"),
]


@pytest.mark.parametrize("name, message", REFUSALS)
def test_refused_before_any_solver(name, message, tmp_path, no_solver):
    path = CASES / f"{name}.toml"
    assert path.exists() == (name != "absent")
    with pytest.raises(BuildError, match=message) as caught:
        build.build_cell(path, tmp_path)
    assert caught.value.step == "recipe"
    assert caught.value.cell == name
    assert not any(tmp_path.rglob("*.gds")) and not any(tmp_path.rglob("*.lef"))


def test_leg_narrower_than_a_contacted_activ_is_refused(tmp_path, no_solver):
    # At a unit NMOS length of 0.40 um an s8 leg comes out 0.225 um wide.
    path = CASES / "nmos_l40_leg.toml"
    rules = recipe.load_rules(CASES / "rules" / "nmos_l40_leg.toml")
    with pytest.raises(BuildError, match=r"device MNS: w = 0\.225 um is narrower than a contacted Activ "
                                         r"\(0\.3 um, Cnt\.a plus twice Cnt\.c\)") as caught:
        build.build_cell(path, tmp_path, rules=rules)
    assert caught.value.step == "recipe"
    assert not any(tmp_path.rglob("*.gds")) and not any(tmp_path.rglob("*.lef"))


# LIMITS OF THE REFUSALS

def test_device_exactly_as_wide_as_a_contacted_activ_loads(data, rules):
    entry(data, "MNA")["w"] = 0.30
    cell = recipe.parse(data, rules)
    assert next(d for d in cell.devices if d.name == "MNA").w == 300


def test_device_one_step_narrower_than_a_contacted_activ_fails(data, rules):
    entry(data, "MNA")["w"] = 0.295
    with pytest.raises(BuildError, match=r"device MNA: w = 0\.295 um is narrower than a contacted Activ"):
        recipe.parse(data, rules)


def test_contacted_width_follows_the_rule_table(data, rules):
    looser = {**rules, "rules": {**rules["rules"], "Cnt.c": 0.05}}
    entry(data, "MNA")["w"] = 0.26
    assert next(d for d in recipe.parse(data, looser).devices if d.name == "MNA").w == 260
    with pytest.raises(BuildError, match=r"narrower than a contacted Activ \(0\.3 um"):
        recipe.parse(data, rules)


@pytest.mark.parametrize("rule", ["Cnt.a", "Cnt.c"])
def test_rule_table_without_a_contact_rule_fails(data, rules, rule):
    table = {name: value for name, value in rules["rules"].items() if name != rule}
    with pytest.raises(BuildError, match=f"the rule table has no {rule}"):
        recipe.parse(data, {**rules, "rules": table})


# SWITCH WIDTHS AND STEP RULES

def without(rules, table, key):
    return {**rules, table: {name: value for name, value in rules[table].items() if name != key}}


@pytest.mark.parametrize("table, key, name", [
    ("switch", "pmos_w", r"switch\.pmos_w"),
    ("switch", "nmos_w", r"switch\.nmos_w"),
    ("rules", "Act.c", r"Act\.c"),
    ("rules", "Gat.d", r"Gat\.d"),
])
def test_rule_table_without_a_switch_width_or_step_rule_fails(tmp_path, no_solver, rules, table, key, name):
    with pytest.raises(BuildError, match=f"the rule table has no {name}$") as caught:
        build.build_cell(RECIPE, tmp_path, rules=without(rules, table, key))
    assert caught.value.step == "recipe"
    assert not any(tmp_path.rglob("*.gds")) and not any(tmp_path.rglob("*.lef"))


def test_rule_table_without_a_switch_table_fails(data, rules):
    table = {name: value for name, value in rules.items() if name != "switch"}
    with pytest.raises(BuildError, match=r"the rule table has no switch\.pmos_w"):
        recipe.parse(data, table)


@pytest.mark.parametrize("key", ["pmos_w", "nmos_w"])
@pytest.mark.parametrize("value, message", [
    ("0.42", r"= '0\.42' is not a width above zero"),
    (True, r"= True is not a width above zero"),
    (-0.42, r"= -0\.42 is not a width above zero"),
    (0, r"= 0 is not a width above zero"),
    (0.422, r"= 0\.422 um is off the 5 nm grid"),
], ids=["text", "boolean", "negative", "zero", "off_grid"])
def test_garbled_switch_width_fails(data, rules, key, value, message):
    table = {**rules, "switch": {**rules["switch"], key: value}}
    with pytest.raises(BuildError, match=rf"switch\.{key} {message}"):
        recipe.parse(data, table)


def test_switches_take_the_switch_widths(data, rules):
    table = {**rules, "switch": {**rules["switch"], "pmos_w": 0.305, "nmos_w": 0.335}}
    assert recipe.switch_widths("case", table) == {"pmos": 305, "nmos": 335}
    sizes = {d.name: d.w for d in recipe.parse(data, table).devices}
    assert (sizes["MPA"], sizes["MNA"]) == (305, 335)
    assert sizes["MPS"] == round(rules["unit_source"]["pmos_w"] * 1000)


def test_switch_keeps_its_own_width(data, rules):
    entry(data, "MPA")["w"] = 1.01
    assert next(d for d in recipe.parse(data, rules).devices if d.name == "MPA").w == 1010


def test_size_on_the_grid_loads(data, rules):
    entry(data, "MNA")["w"] = 0.305
    cell = recipe.parse(data, rules)
    assert next(d for d in cell.devices if d.name == "MNA").w == 305


def test_size_one_step_off_the_grid_fails(data, rules):
    entry(data, "MNA")["l"] = 0.131
    with pytest.raises(BuildError, match="MNA l = 0.131 um is off the 5 nm grid"):
        recipe.parse(data, rules)


@pytest.mark.parametrize("weight", ["s8", "s1"])
def test_ends_of_the_ladder_load(data, rules, weight):
    entry(data, "MNS")["weight"] = weight
    cell = recipe.parse(data, rules)
    unit = rules["unit_source"]
    expected = round(Fraction(str(unit["nmos_l"])) / Fraction(str(rules["ladder"][weight])) * 1000)
    assert next(d for d in cell.devices if d.name == "MNS").l == expected


@pytest.mark.parametrize("weight", ["s16", "1/4", 0.25])
def test_weights_past_the_ladder_fail(data, rules, weight):
    entry(data, "MNS")["weight"] = weight
    with pytest.raises(BuildError, match="not on the ladder"):
        recipe.parse(data, rules)


def test_net_with_two_terminals_loads(data, rules):
    entry(data, "MPS")["gate"] = "bias"
    entry(data, "MNS")["gate"] = "bias"
    cell = recipe.parse(data, rules)
    assert len(cell.terminals("bias")) == 2


def test_pin_with_one_terminal_loads(data, rules):
    entry(data, "MNO")["drain"] = "Y"
    data["pins"] = ["A", "X", "Y"]
    cell = recipe.parse(data, rules)
    assert cell.terminals("Y") == [("MNO", "d")]


# SIZES OF THE REAL RECIPE

def test_real_recipe_takes_the_rule_table_sizes(rules):
    cell = recipe.load(RECIPE, rules)
    unit, switch, inverter = rules["unit_source"], rules["switch"], rules["output_inverter"]
    weight = Fraction(1, 4)

    def nm(value):
        return round(Fraction(str(value)) * 1000)

    expected = {
        "MPA": (nm(switch["pmos_w"]), nm(switch["l"])),
        "MNA": (nm(switch["nmos_w"]), nm(switch["l"])),
        "MPS": (nm(unit["pmos_w"]), nm(Fraction(str(unit["pmos_l"])) / weight)),
        "MNS": (nm(unit["nmos_w"]), nm(Fraction(str(unit["nmos_l"])) / weight)),
        "MPO": (nm(inverter["pmos_w"]), nm(inverter["l"])),
        "MNO": (nm(inverter["nmos_w"]), nm(inverter["l"])),
    }
    assert {d.name: (d.w, d.l) for d in cell.devices} == expected
    assert expected["MNS"] == (300, 1200)
    assert expected["MPS"][0] == 1120
    assert expected["MPA"][0] < expected["MPS"][0]


def test_real_recipe_keeps_its_netlist(rules):
    cell = recipe.load(RECIPE, rules)
    assert (cell.cell, cell.pins) == ("ratrim_dly_s4_1", ["A", "X"])
    found = {d.name: (d.type, d.gate, d.source, d.drain) for d in cell.devices}
    assert found == {
        "MPA": ("pmos", "A", "VDD", "pa"),
        "MPS": ("pmos", "VSS", "pa", "m"),
        "MNA": ("nmos", "A", "VSS", "na"),
        "MNS": ("nmos", "VDD", "na", "m"),
        "MPO": ("pmos", "m", "VDD", "X"),
        "MNO": ("nmos", "m", "VSS", "X"),
    }


# LEGS AND LOAD

def test_leg_takes_its_weight_by_width_at_the_legs_length(data, rules):
    entry(data, "MNS").update(role="leg", weight="s8")
    entry(data, "MPS").update(role="leg", weight="s4")
    cell = recipe.parse(data, rules)
    sizes = {d.name: (d.w, d.l) for d in cell.devices}
    legs_l = round(rules["legs"]["l"] * 1000)
    unit = rules["unit_source"]
    assert sizes["MNS"] == (round(unit["nmos_w"] / unit["nmos_l"] * 0.125 * legs_l), legs_l)
    assert sizes["MPS"] == (round(unit["pmos_w"] / unit["pmos_l"] * 0.25 * legs_l), legs_l)


def test_leg_by_length_fails(data, rules):
    entry(data, "MNS").update(role="leg", weight="s8", by="length")
    with pytest.raises(BuildError, match="device MNS: a leg takes its weight by width"):
        recipe.parse(data, rules)


def test_load_takes_the_table_size(data, rules):
    entry(data, "MNS").update(role="load")
    del entry(data, "MNS")["weight"]
    cell = recipe.parse(data, rules)
    device = next(d for d in cell.devices if d.name == "MNS")
    assert (device.w, device.l) == (round(rules["load"]["nmos_w"] * 1000), round(rules["load"]["l"] * 1000))


def test_pmos_load_fails(data, rules):
    entry(data, "MPS").update(role="load")
    with pytest.raises(BuildError, match="device MPS: a load is an NMOS"):
        recipe.parse(data, rules)


def test_nets_in_device_order():
    cell = recipe.load(RECIPE, recipe.load_rules(ROOT / "tech" / "rules.toml"))
    assert cell.ordered_nets()[:3] == ["pa", "A", "VDD"]
    assert set(cell.ordered_nets()) == cell.nets()


# ROW ENDS
def test_row_end_is_read_and_defaults_to_false(data, rules):
    cell = recipe.parse(data, rules)
    assert {d.name for d in cell.devices if d.row_end} == {"MPA", "MNA"}
    del entry(data, "MPA")["row_end"]
    assert not next(d for d in recipe.parse(data, rules).devices if d.name == "MPA").row_end


@pytest.mark.parametrize("value", ["yes", 1, 0])
def test_garbled_row_end_fails(data, rules, value):
    entry(data, "MPA")["row_end"] = value
    with pytest.raises(BuildError, match="device MPA: row_end"):
        recipe.parse(data, rules)
