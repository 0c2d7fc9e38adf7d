import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ratrim import BuildError, build, lef, place, recipe

ROOT = Path(__file__).resolve().parent.parent
RECIPE = ROOT / "cells" / "ratrim_dly_s4_1.toml"
CELL = RECIPE.stem
# routes only two sites wider than its placement, so both widenings are rebuilt
WIDENED = ROOT / "tests" / "cases" / "recipes" / "ratrim_var_s2.toml"
COMMITTED_LEF = ROOT / "views" / "lef" / f"{CELL}.lef"
RULES = recipe.load_rules(ROOT / "tech" / "rules.toml")
TEMPLATE = build.load_template(ROOT / "tech" / "template.toml")


def nm(value):
    return round(value * 1000)


# Via1 with its Metal1 end cap on either side, and with its side enclosure above and below
VIA_REACH = nm(RULES["rules"]["V1.a"]) // 2 + nm(RULES["rules"]["V1.c1"])
VIA_HEIGHT = nm(RULES["rules"]["V1.a"]) + 2 * nm(RULES["rules"]["V1.c"])
M2_PITCH = nm(TEMPLATE["pins"]["m2_pitch"])
M2_OFFSET = nm(TEMPLATE["pins"]["m2_offset"])


# BUILDS

@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    # Two processes with different hash seeds, so set order cannot hide behind one seed.
    outs, runs = [], []
    for seed in ("1", "2"):
        out = tmp_path_factory.mktemp(f"build{seed}")
        env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=seed)
        runs.append(subprocess.Popen([sys.executable, "-m", "ratrim.build", str(RECIPE), str(WIDENED), "--out", str(out)],
                                     cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
        outs.append(out)
    for run in runs:
        stdout, stderr = run.communicate()
        assert run.returncode == 0, stderr
    return outs


def views(out, cell=CELL):
    return out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef"


@pytest.mark.parametrize("cell", [CELL, WIDENED.stem])
def test_builds_are_byte_identical(builds, cell):
    first, second = (views(out, cell) for out in builds)
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes(), one.name


def test_committed_lef_matches_a_fresh_build(builds):
    assert views(builds[0])[1].read_bytes() == COMMITTED_LEF.read_bytes()


# INFEASIBLE WIDTH

@pytest.fixture(scope="module")
def optimum():
    cell = recipe.load(RECIPE, RULES)
    return place.place(cell, place.Spacing.from_rules(RULES, TEMPLATE)).sites


def test_optimum_width_places(optimum):
    cell = recipe.load(RECIPE, RULES)
    placement = place.place(cell, place.Spacing.from_rules(RULES, TEMPLATE), max_sites=optimum)
    assert placement.sites == optimum


def test_one_site_short_fails_and_leaves_nothing(builds, optimum, tmp_path):
    for view in views(builds[0]):
        target = tmp_path / view.parent.name / view.name
        target.parent.mkdir(exist_ok=True)
        shutil.copy(view, target)
    assert all(view.exists() for view in views(tmp_path))

    with pytest.raises(BuildError, match="infeasible") as caught:
        build.build_cell(RECIPE, tmp_path, max_sites=optimum - 1)
    assert (caught.value.cell, caught.value.step) == (CELL, "place")
    assert CELL in str(caught.value)
    assert not any(view.exists() for view in views(tmp_path))


# PIN ACCESS

def via_spots(rects):
    """Metal2 grid x and bottom y where a Via1 with its Metal1 enclosure fits inside the rectangles."""
    metal = db.Region()
    for rect in rects:
        metal.insert(db.Box(*rect))
    metal.merge()
    if metal.is_empty():
        return []
    box = metal.bbox()
    spots = []
    k = -(-(box.left - M2_OFFSET) // M2_PITCH)
    while M2_OFFSET + k * M2_PITCH <= box.right:
        x = M2_OFFSET + k * M2_PITCH
        k += 1
        # a via box that fits can slide down until its bottom meets the bottom of some rectangle
        for y in sorted({rect[1] for rect in rects}):
            probe = db.Region(db.Box(x - VIA_REACH, y, x + VIA_REACH, y + VIA_HEIGHT))
            if (probe - metal).is_empty():
                spots.append((x, y))
                break
    return spots


@pytest.fixture(scope="module")
def built_pins(builds):
    return lef.read_lef(views(builds[0])[1].read_text())[CELL].pins


@pytest.mark.parametrize("pin", ["A", "X"])
def test_pin_has_a_via_spot_on_the_metal2_grid(built_pins, pin):
    rects = [rect for layer, rect in built_pins[pin] if layer == "Metal1"]
    assert rects and all(layer == "Metal1" for layer, _ in built_pins[pin])
    assert via_spots(rects)


# CHECKER LIMITS

def centred(x, y, reach_left=VIA_REACH, reach_right=VIA_REACH, height=VIA_HEIGHT):
    return (x - reach_left, y, x + reach_right, y + height)


def test_via_spot_at_its_limits():
    x = M2_OFFSET + 3 * M2_PITCH
    assert via_spots([centred(x, 500)]) == [(x, 500)]
    assert via_spots([centred(x, 500, reach_left=VIA_REACH - 5)]) == []
    assert via_spots([centred(x, 500, reach_right=VIA_REACH - 5)]) == []
    assert via_spots([centred(x, 500, height=VIA_HEIGHT - 5)]) == []
    assert via_spots([centred(x + 5, 500)]) == []


def test_via_spot_across_joined_rectangles():
    x = M2_OFFSET + 2 * M2_PITCH
    left = (x - VIA_REACH, 400, x, 400 + VIA_HEIGHT)
    right = (x, 300, x + VIA_REACH, 300 + 2 * VIA_HEIGHT)
    assert via_spots([left]) == [] and via_spots([right]) == []
    assert via_spots([left, right]) == [(x, 400)]
    assert via_spots([right, left]) == [(x, 400)]
