import shutil
from dataclasses import replace
from itertools import pairwise
from pathlib import Path

import pytest

from ratrim import BuildError, build, place, recipe, route
from ratrim.route import Option, Rect, Router, Rules, Trunk, _closer, _joined

ROOT = Path(__file__).resolve().parent.parent
RULES = recipe.load_rules(ROOT / "tech" / "rules.toml")
TEMPLATE = build.load_template(ROOT / "tech" / "template.toml")
DELAY = ROOT / "cells" / "ratrim_dly_s4_1.toml"
WIDENED = ROOT / "tests" / "cases" / "recipes" / "ratrim_var_p2_n4.toml"

# Rule values in nm, read off tech/rules.toml
M1_WIDTH = 160       # M1.a
M1_SPACE = 180       # M1.b
M1_AREA = 90_000     # M1.d, nm2
CONT_SIZE = 160      # Cnt.a
CONT_SPACE = 180     # Cnt.b


def nm(value):
    return round(value * 1000)


def test_rules_in_nm():
    rules = Rules(RULES)
    assert (rules.width("Metal1"), rules.space("Metal1")) == (M1_WIDTH, M1_SPACE)
    assert (rules.width("Cont"), rules.space("Cont")) == (CONT_SIZE, CONT_SPACE)
    assert rules["M1.d"] * 1000 == M1_AREA


# HAND FRAME

TRACKS = [1045, 1435, 1825]
MODE = (TRACKS.index(1435), "Metal1")
RAIL_SHAPES = [Rect("Metal1", 0, -220, 3360, 220, "VSS"), Rect("Metal1", 0, 3560, 3360, 4000, "VDD")]


def hand_router(table=RULES):
    frame = route.Frame("hand", 3360, 3780, TRACKS, [], [], list(RAIL_SHAPES), [], ["A"])
    router = Router(frame, Rules(table), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    router.fixed_by_layer = {}
    for rect in frame.fixed:
        router.fixed_by_layer.setdefault(rect.layer, []).append(rect)
    return router


# Pin piece and gate contact pad of net A on the track at y = 1435
PIN = Rect("Metal1", 1225, 1330, 1655, 1540, "A")


def pad_at(gap):
    x0 = PIN.x1 + gap
    return Rect("Metal1", x0, 1305, x0 + M1_WIDTH, 1565, "A")


def options(pad):
    pin = Option("A", MODE, "pin", (PIN.x0 + PIN.x1) // 2, [PIN], 0)
    gate = Option("A", MODE, "g0", (pad.x0 + pad.x1) // 2, [pad], 0)
    return pin, gate


# SAME-NET JOINS

# The trunk between the two options fills the gap over its own 160 nm, so what is left
# of the gap is a notch above and below the trunk, as wide as the gap.
@pytest.mark.parametrize("gap, clean", [
    (40, False),
    (M1_SPACE - 5, False),
    (M1_SPACE, True),
    (0, True),
    (-55, True),
], ids=["reported", "one_step_short", "at_spacing", "touching", "overlapping"])
def test_pin_beside_gate_pad(gap, clean):
    router = hand_router()
    pad = pad_at(gap)
    pin_option, pad_option = options(pad)
    assert router._clean_join("Metal1", PIN, pad, pin_option, pad_option) is clean
    assert router._clean_join("Metal1", pad, PIN, pad_option, pin_option) is clean


# OTHER NETS

@pytest.mark.parametrize("gap, closer", [(40, True), (M1_SPACE - 5, True), (M1_SPACE, False)])
def test_other_net_beside_pin(gap, closer):
    pad = replace(pad_at(gap), net="B")
    assert _closer(PIN, pad, M1_SPACE) is closer
    assert _closer(pad, PIN, M1_SPACE) is closer


# 130 nm on both axes is 184 nm apart, 125 nm is 177 nm
@pytest.mark.parametrize("step, closer", [(130, False), (125, True)])
def test_diagonal_distance_is_euclidean(step, closer):
    corner = Rect("Metal1", PIN.x1 + step, PIN.y1 + step, PIN.x1 + step + M1_WIDTH, PIN.y1 + step + M1_WIDTH, "B")
    assert _closer(PIN, corner, M1_SPACE) is closer
    assert _closer(corner, PIN, M1_SPACE) is closer


# PIECES THAT JOIN

BAR = Rect("Metal1", 0, 0, 1000, 160, "A")


@pytest.mark.parametrize("other, joined", [
    (Rect("Metal1", 420, 100, 580, 600, "A"), True),
    (Rect("Metal1", 420, -300, 580, 600, "A"), True),
    (Rect("Metal1", 900, 100, 1300, 400, "A"), False),
    (Rect("Metal1", 1000, 0, 1400, 160, "A"), False),
    (Rect("Metal1", 420, 160, 580, 600, "A"), False),
], ids=["tee", "cross", "corner_overlap", "side_touch", "top_touch"])
def test_joined(other, joined):
    assert _joined(BAR, other) is joined
    assert _joined(other, BAR) is joined


# TRUNK CLASH

def trunk():
    xs = [0, 500, 1000, 1500]
    mode = (0, "Metal1")
    segments = [Option("A", mode, "trunk", low, [Rect("Metal1", low - 80, 920, high + 80, 1080, "A")], 0, end=high)
                for low, high in pairwise(xs)]
    return Trunk("A", mode, 1000, 80, xs, None, segments)


# Each segment runs 80 nm past its ends into its neighbours, so a piece sees segment 1
# alone only from far enough above the trunk.
@pytest.mark.parametrize("rect, span", [
    (Rect("Metal1", 700, 1230, 800, 1400, "B"), (1, 1)),
    (Rect("Metal1", 700, 1100, 800, 1300, "B"), (0, 2)),
    (Rect("Metal1", 1760, 920, 1920, 1080, "B"), None),
    (Rect("Metal1", 1755, 920, 1915, 1080, "B"), (2, 2)),
    (Rect("Metal1", -420, 920, -260, 1080, "B"), None),
    (Rect("Metal1", -415, 920, -255, 1080, "B"), (0, 0)),
    (Rect("Metal1", 700, 1260, 800, 1400, "B"), None),
    (Rect("Metal1", 700, 1255, 800, 1400, "B"), (1, 1)),
    (Rect("Metal1", 700, 600, 800, 740, "B"), None),
    (Rect("Metal1", 700, 600, 800, 745, "B"), (1, 1)),
    (Rect("Metal1", 1710, 1210, 1870, 1370, "B"), None),
    (Rect("Metal1", 1705, 1205, 1865, 1365, "B"), (2, 2)),
], ids=["above_middle", "close_above_middle", "past_end", "past_end_one_step_short", "before_start",
        "before_start_one_step_short", "above_at_spacing", "above_one_step_short", "below_at_spacing",
        "below_one_step_short", "diagonal_past_end", "diagonal_one_step_short"])
def test_trunk_clash(rect, span):
    assert trunk().clash(rect, M1_SPACE) == span


# DRAWN CHECK

@pytest.fixture(scope="module")
def routed():
    cell = recipe.load(DELAY, RULES)
    placement = place.place(cell, place.Spacing.from_rules(RULES, TEMPLATE))
    rules = Rules(RULES)
    frame = route.build_frame(cell, placement, rules, TEMPLATE)
    router = Router(frame, rules, nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    router.build()
    return router, router.solve()


# A one-contact pad is 160 by 260 nm until the wire of its net reaches it
def test_frame_alone_has_a_pad_under_metal1_area(routed):
    router, _ = routed
    pad = Rect("Metal1", 180, 500, 340, 760, "m")
    assert pad in router.f.fixed
    assert (pad.x1 - pad.x0) * (pad.y1 - pad.y0) < M1_AREA
    with pytest.raises(BuildError, match=r"Metal1 piece at \(180,500;340,760\) is under M1.d"):
        router._check_drawn(list(router.f.fixed))


CONT = Rect("Cont", 1695, 965, 1855, 1125, "A")


def test_overlapping_contacts_fail(routed):
    router, routing = routed
    shifted = Rect("Cont", 1620, 965, 1780, 1125, "A")
    with pytest.raises(BuildError, match=r"Cont at \(1620,965;1855,1125\) is not a 160 nm square"):
        router._check_drawn(list(routing.shapes) + [CONT, shifted])


@pytest.mark.parametrize("other", [CONT, Rect("Cont", 1695 - CONT_SPACE - CONT_SIZE, 965, 1695 - CONT_SPACE, 1125, "A")],
                         ids=["same_square", "at_spacing"])
def test_separate_contacts_pass(routed, other):
    router, routing = routed
    router._check_drawn(list(routing.shapes))
    router._check_drawn(list(routing.shapes) + [CONT, other])


@pytest.mark.parametrize("layer, size, space", [("Cont", CONT_SIZE, CONT_SPACE), ("Via1", 190, 220)])
def test_cuts_a_step_inside_their_spacing_fail(routed, layer, size, space):
    # clear of the cell, so only the two squares can meet
    router, routing = routed
    first = Rect(layer, 0, 10000, size, 10000 + size, "A")
    for gap, fails in ((space - 5, True), (space, False)):
        second = Rect(layer, size + gap, 10000, 2 * size + gap, 10000 + size, "A")
        for pair in ([first, second], [second, first]):
            if fails:
                with pytest.raises(BuildError, match=f"{layer} breaks"):
                    router._check_drawn(list(routing.shapes) + pair)
            else:
                router._check_drawn(list(routing.shapes) + pair)


# WIDENING

@pytest.fixture(scope="module")
def widened(tmp_path_factory):
    out = tmp_path_factory.mktemp("widened")
    placement, _ = build.build_cell(WIDENED, out, rules=RULES, template=TEMPLATE)
    return out, placement


def widened_views(out):
    return out / "gds" / f"{WIDENED.stem}.gds", out / "lef" / f"{WIDENED.stem}.lef"


def test_unroutable_width_is_widened_one_site(widened):
    out, placement = widened
    least = place.place(recipe.load(WIDENED, RULES), place.Spacing.from_rules(RULES, TEMPLATE))
    assert least.sites == 7
    assert placement.sites == least.sites + 1
    assert all(view.stat().st_size for view in widened_views(out))


def test_no_widening_fails_and_leaves_nothing(widened, tmp_path):
    for view in widened_views(widened[0]):
        target = tmp_path / view.parent.name / view.name
        target.parent.mkdir()
        shutil.copy(view, target)
    assert all(view.exists() for view in widened_views(tmp_path))

    with pytest.raises(BuildError, match=r"no routing at any width tried: 7 sites \(") as caught:
        build.build_cell(WIDENED, tmp_path, rules=RULES, template=TEMPLATE, widenings=0)
    assert (caught.value.cell, caught.value.step) == (WIDENED.stem, "route")
    assert WIDENED.stem in str(caught.value)
    assert "8 sites" not in str(caught.value)
    assert not any(view.exists() for view in widened_views(tmp_path))


# BROKEN INPUT

def test_missing_rule_fails():
    table = {"rules": {name: value for name, value in RULES["rules"].items() if name != "M1.b"}}
    with pytest.raises(KeyError, match="M1.b"):
        Rules(table).space("Metal1")
    router = hand_router(table)
    pad = pad_at(M1_SPACE)
    with pytest.raises(KeyError, match="M1.b"):
        router._clean_join("Metal1", PIN, pad, *options(pad))


def test_garbled_rule_fails():
    table = {"rules": dict(RULES["rules"], **{"M1.b": "0.18"})}
    with pytest.raises(TypeError):
        Rules(table)


def test_unknown_layer_fails():
    with pytest.raises(BuildError, match="unknown layer Metal3"):
        hand_router()._check_drawn([Rect("Metal3", 0, 0, 100, 100, "A")])
