import tomllib
from pathlib import Path

import pytest

from ratrim import build, kit, place, recipe
from ratrim.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "recipes"
TABLES = CASES / "rules"
PRODUCT_RULES = ROOT / "tech" / "rules.toml"
TEMPLATE = build.load_template(ROOT / "tech" / "template.toml")
VARIANTS = sorted(CASES.glob("ratrim_var_*.toml"))
LOOSE = CASES / "ratrim_var_loose_cntf.toml"

# Cases left out of the sign-off library, with the reason
UNSIGNED = {"ratrim_var_loose_cntf": "draws Cnt.f below the kit's value on purpose"}


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def differences(table, other, where=""):
    found = []
    for key in sorted(table.keys() | other.keys()):
        if isinstance(table.get(key), dict) and isinstance(other.get(key), dict):
            found += differences(table[key], other[key], f"{where}{key}.")
        elif table.get(key) != other.get(key):
            found.append(f"{where}{key}")
    return found


# LIBRARY

def test_every_case_is_signed_off_or_named():
    library = load(ROOT / "signoff" / "variants.toml")["library"]["cells"]
    assert VARIANTS
    assert sorted(library) == sorted(path.stem for path in VARIANTS if path.stem not in UNSIGNED)


@pytest.mark.parametrize("path", VARIANTS, ids=lambda path: path.stem)
def test_case_has_its_own_schematic(path):
    cell = load(path)["cell"]
    assert cell == path.stem
    lines = (CASES / f"{cell}.cdl").read_text().splitlines()
    assert f".SUBCKT {cell} A X VDD VSS" in lines


# RULE TABLES

@pytest.mark.parametrize("case, changed", [
    ("ratrim_var_narrow_pmos", ["unit_source.pmos_w"]),
    ("ratrim_var_loose_cntf", ["rules.Cnt.f"]),
    ("nmos_l40_leg", ["unit_source.nmos_l"]),
])
def test_case_table_differs_in_one_value(case, changed):
    assert differences(load(TABLES / f"{case}.toml"), load(PRODUCT_RULES)) == changed


def test_every_case_table_has_its_case():
    assert sorted(path.name for path in TABLES.glob("*.toml")) == ["nmos_l40_leg.toml", "ratrim_var_loose_cntf.toml",
                                                                   "ratrim_var_narrow_pmos.toml"]
    assert all((CASES / path.name).exists() for path in TABLES.glob("*.toml"))


def test_loose_table_fails_the_kit_check():
    with pytest.raises(KitError, match="Cnt.f = 0.09, kit ihp-sg13g2 has 0.11"):
        kit.check_rules(TABLES / "ratrim_var_loose_cntf.toml")


def test_narrow_pmos_table_passes_the_kit_check():
    assert kit.check_rules(TABLES / "ratrim_var_narrow_pmos.toml") == kit.check_rules(PRODUCT_RULES)


# LOOSER RULE

@pytest.fixture(scope="module")
def loose_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("loose")
    placement, _ = build.build_cell(LOOSE, out, rules=recipe.load_rules(TABLES / "ratrim_var_loose_cntf.toml"),
                                    template=TEMPLATE)
    return out, placement


def test_looser_rule_still_routes(loose_build):
    loose = recipe.load_rules(TABLES / "ratrim_var_loose_cntf.toml")
    product = recipe.load_rules(PRODUCT_RULES)
    spacing = place.Spacing.from_rules(loose, TEMPLATE)
    assert spacing.contacted < place.Spacing.from_rules(product, TEMPLATE).contacted

    out, _ = loose_build
    assert (out / "gds" / f"{LOOSE.stem}.gds").stat().st_size
    assert (out / "lef" / f"{LOOSE.stem}.lef").stat().st_size


def test_looser_rule_routes_no_wider_than_the_kit_rules(loose_build):
    product = recipe.load_rules(PRODUCT_RULES)
    _, placement = loose_build
    kit_width = place.place(recipe.load(LOOSE, product), place.Spacing.from_rules(product, TEMPLATE)).sites
    assert placement.sites <= kit_width
