import copy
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
HOLD = ROOT / "cells" / "ratrim_hold_1.toml"
WIDENED = ROOT / "tests" / "cases" / "recipes" / "ratrim_var_inv2.toml"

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
    assert least.sites == 8
    assert placement.sites == least.sites + 1
    assert all(view.stat().st_size for view in widened_views(out))


def test_no_widening_fails_and_leaves_nothing(widened, tmp_path):
    for view in widened_views(widened[0]):
        target = tmp_path / view.parent.name / view.name
        target.parent.mkdir()
        shutil.copy(view, target)
    assert all(view.exists() for view in widened_views(tmp_path))

    with pytest.raises(BuildError, match=r"no routing at any width tried: 8 sites \(") as caught:
        build.build_cell(WIDENED, tmp_path, rules=RULES, template=TEMPLATE, widenings=0)
    assert (caught.value.cell, caught.value.step) == (WIDENED.stem, "route")
    assert WIDENED.stem in str(caught.value)
    assert "9 sites" not in str(caught.value)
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


# GATE PAD LEVELS

# A gate contact's poly pad is 150 nm from its centre to its edge (Cnt.a / 2 + Cnt.d). Its
# centre keeps 220 nm from an active (Gat.d for the pad, Cnt.e for the contact) and 330 nm
# from another net's poly (Gat.b).
PAD_X = 1200
PAD_Y = TRACKS[1]
PAD_HALF = 150
ACTIV_CLEAR = 220
POLY_CLEAR = 330


def blocker_below(too_close, clear=ACTIV_CLEAR, layer="Activ", net="M1"):
    return Rect(layer, PAD_X - 200, 0, PAD_X + 200, PAD_Y - clear + too_close, net)


def blocker_above(too_close, clear=ACTIV_CLEAR, layer="Activ", net="M1"):
    return Rect(layer, PAD_X - 200, PAD_Y + clear - too_close, PAD_X + 200, 3000, net)


def level_router(blockers):
    activ = [rect for rect in blockers if rect.layer == "Activ"]
    fixed = list(RAIL_SHAPES) + [rect for rect in blockers if rect.layer == "GatPoly"]
    frame = route.Frame("hand", 3360, 3780, TRACKS, [], [], fixed, activ, ["A"])
    router = Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    router.fixed_by_layer = {}
    for rect in frame.fixed:
        router.fixed_by_layer.setdefault(rect.layer, []).append(rect)
    return router


def test_pad_half_size():
    assert level_router([]).poly_pad == PAD_HALF
    assert route.PAD_SHIFT == 60


@pytest.mark.parametrize("blockers, levels", [
    ([], [PAD_Y]),
    ([blocker_below(5)], [PAD_Y, PAD_Y + 5]),
    ([blocker_below(0)], [PAD_Y]),
    ([blocker_below(route.PAD_SHIFT)], [PAD_Y, PAD_Y + route.PAD_SHIFT]),
    ([blocker_below(route.PAD_SHIFT + 5)], [PAD_Y]),
    ([blocker_above(5)], [PAD_Y, PAD_Y - 5]),
    ([blocker_above(route.PAD_SHIFT + 5)], [PAD_Y]),
    ([blocker_below(5), blocker_above(10)], [PAD_Y, PAD_Y + 5, PAD_Y - 10]),
    ([blocker_below(5, POLY_CLEAR, "GatPoly")], [PAD_Y, PAD_Y + 5]),
    ([blocker_below(route.PAD_SHIFT + 5, POLY_CLEAR, "GatPoly")], [PAD_Y]),
    ([blocker_below(5, POLY_CLEAR, "GatPoly", "A")], [PAD_Y]),
    ([replace(blocker_below(5), x0=PAD_X + 800, x1=PAD_X + 1200)], [PAD_Y]),
], ids=["none", "activ_5_close", "activ_at_clearance", "activ_at_shift", "activ_past_shift", "activ_above",
        "activ_above_past_shift", "both_sides", "poly_5_close", "poly_past_shift", "poly_same_net", "activ_beside"])
def test_pad_levels(blockers, levels):
    assert level_router(blockers)._pad_levels("A", PAD_X, PAD_Y, PAD_HALF) == levels


@pytest.mark.parametrize("layer, rules", [("Activ", {"Gat.d": 70, "Cnt.e": 140}), ("GatPoly", {"Gat.b": 180})])
def test_shifted_pad_sits_at_its_clearance(layer, rules):
    clear = ACTIV_CLEAR if layer == "Activ" else POLY_CLEAR
    blocker = blocker_below(5, clear, layer)
    router = level_router([blocker])
    level = router._pad_levels("A", PAD_X, PAD_Y, PAD_HALF)[1]
    edges = {"Gat.d": level - PAD_HALF, "Cnt.e": level - router.half, "Gat.b": level - PAD_HALF}
    for rule, space in rules.items():
        assert router.r[rule] == space
        assert edges[rule] - blocker.y1 == space


# DROPS TO A CONTACT PAD

V1_SIZE = 190
M2_WIDTH = 200
V1_C, V1_C1, M2_C = 10, 50, 5


def drop_router():
    tracks = TRACKS + [630, 2795]
    frame = route.Frame("hand", 3360, 3780, tracks, [], [], list(RAIL_SHAPES), [], ["A"], {3: "n", 4: "p"})
    return Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))


P_COLUMN = route.Column("p", "pp", 1200, [(2375, 2535), (2715, 2875), (3055, 3215)], (2325, 3265))
N_COLUMN = route.Column("n", "pp", 1200, [(550, 710)], (500, 760))


@pytest.mark.parametrize("column, track, level", [
    (P_COLUMN, 0, None),
    (N_COLUMN, 2, None),
    (P_COLUMN, 4, 2795),
    (N_COLUMN, 3, 630),
], ids=["down_to_channel", "up_to_channel", "p_row_track", "n_row_track"])
def test_drop_shapes(column, track, level):
    router = drop_router()
    y = router.f.tracks[track]
    option = router._drop("pp", column, (track, "Metal2"), "c0", level)
    layers = ("Via1", "Metal1", "Metal2")
    (via,), (metal1,), (metal2,) = ([r for r in option.rects if r.layer == layer] for layer in layers)
    centre = (via.y0 + via.y1) // 2
    assert (via.x1 - via.x0, via.y1 - via.y0) == (V1_SIZE, V1_SIZE)
    assert via.x0 + V1_SIZE // 2 == column.x
    assert column.pad[0] <= centre <= column.pad[1]
    if level is not None:
        assert centre == level == y

    # Metal1 holds M1.d alone and encloses the via
    area = (metal1.x1 - metal1.x0) * (metal1.y1 - metal1.y0)
    assert area >= M1_AREA
    assert (metal1.x1 - metal1.x0) * (metal1.y1 - metal1.y0 - 10) < M1_AREA
    assert via.x0 - metal1.x0 >= V1_C and metal1.x1 - via.x1 >= V1_C
    assert via.y0 - metal1.y0 >= V1_C1 and metal1.y1 - via.y1 >= V1_C1

    # Metal2 encloses the via and runs on to cover the trunk's width at the track
    assert via.x0 - metal2.x0 >= M2_C and metal2.x1 - via.x1 >= M2_C
    assert via.y0 - metal2.y0 >= M2_C and metal2.y1 - via.y1 >= M2_C
    assert metal2.x1 - metal2.x0 >= M2_WIDTH
    assert metal2.y0 <= y - M2_WIDTH // 2 and metal2.y1 >= y + M2_WIDTH // 2
    assert option.cost == abs(y - centre) + 40


# ROW TRACKS

SPLIT_NOR = ROOT / "tests" / "cases" / "recipes" / "route_nor2_split.toml"
SPLIT_NAND = ROOT / "tests" / "cases" / "recipes" / "route_nand2_split.toml"
SPACING = place.Spacing.from_rules(RULES, TEMPLATE)


def frame_of(path, template=TEMPLATE):
    cell = recipe.load(path, RULES)
    placement = place.place(cell, SPACING)
    return placement, route.build_frame(cell, placement, Rules(RULES), template)


def narrowest_columns(frame, placement, row):
    """Contact columns on either side of the narrowest devices of a row."""
    reach = Rules(RULES)["Cnt.f"] + CONT_SIZE
    least = min(slot.device.w for slot in placement.rows[row])
    found = []
    for slot in placement.rows[row]:
        if slot.device.w == least:
            found += [c for c in frame.columns if c.row == row
                      and slot.x - reach <= c.x <= slot.x + slot.device.l + reach]
    return found


def row_track_faults(placement, frame):
    faults = []
    router = Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    rail_half = nm(TEMPLATE["rails"]["width"]) // 2
    for index, row in frame.row_tracks.items():
        y = frame.tracks[index]
        columns = narrowest_columns(frame, placement, row)
        if not columns:
            faults.append(f"row {row} has no column beside its narrowest device")
        for column in columns:
            if not column.pad[0] <= y <= column.pad[1]:
                faults.append(f"row {row} track at {y} is off the pad {column.pad} at x = {column.x}")
            metal1 = next(r for r in router._drop(column.net, column, (index, "Metal2"), "c0", y).rects
                          if r.layer == "Metal1")
            room = metal1.y0 - rail_half if row == "n" else frame.height - rail_half - metal1.y1
            if room < M1_SPACE:
                faults.append(f"row {row} drop at x = {column.x} is {room} nm from its rail")
    return faults


@pytest.mark.parametrize("path", [DELAY, HOLD, SPLIT_NOR, SPLIT_NAND], ids=lambda path: path.stem)
def test_row_tracks_sit_in_the_narrowest_pads(path):
    placement, frame = frame_of(path)
    count = len(frame.tracks)
    assert frame.row_tracks == {count - 2: "n", count - 1: "p"}
    assert row_track_faults(placement, frame) == []


# Taps and pSD nearer the rails let both rows move to the limit that the rails set, where the
# frame clamps the row track by the drop's Metal1, which is taller than a via's to carry M1.d.
def test_row_tracks_clear_the_rails_at_the_row_limit():
    template = copy.deepcopy(TEMPLATE)
    template["taps"]["vss"]["y1"] = 0.1
    template["psd"][0]["y1"] = 0.05
    placement, frame = frame_of(HOLD, template)
    assert {column.pad for column in narrowest_columns(frame, placement, "n")} == {(400, 660)}
    assert row_track_faults(placement, frame) == []


def row_track_modes(router):
    return {net: sorted(mode for mode in modes if mode[0] in router.f.row_tracks)
            for net, modes in router.modes.items()}


def test_no_row_track_for_pins_rails_or_gate_nets(routed):
    router, _ = routed
    nets = router.channel_nets()
    assert {"A", "X", "VDD", "VSS", "m"} <= set(nets)
    for net, parts in nets.items():
        assert net in router.f.pins or net in route.RAILS or parts["gates"]
    assert all(modes == [] for modes in row_track_modes(router).values())


def built_router(frame):
    router = Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    router.build()
    return router


@pytest.mark.parametrize("path, net, row", [(SPLIT_NOR, "pp", "p"), (SPLIT_NAND, "nn", "n")], ids=["p_row", "n_row"])
def test_one_row_net_takes_its_row_track(path, net, row):
    _, frame = frame_of(path)
    router = built_router(frame)
    track = next(index for index, name in frame.row_tracks.items() if name == row)
    y = frame.tracks[track]
    modes = row_track_modes(router)
    assert modes.pop(net) == [(track, "Metal2")]
    assert set(modes) == {"A", "B", "X"} and all(found == [] for found in modes.values())

    # one drop at track height for each column of the net
    columns = [c for c in frame.columns if c.net == net]
    options = [o for o in router.options if o.mode == (track, "Metal2")]
    assert len(columns) == 2
    assert sorted(o.x for o in options) == sorted(c.x for c in columns)
    for option in options:
        column = next(c for c in columns if c.x == option.x)
        assert [r.layer for r in option.rects] == ["Via1", "Metal1", "Metal2"]
        via = option.rects[0]
        assert (via.y0 + via.y1) // 2 == y and column.pad[0] <= y <= column.pad[1]


@pytest.mark.parametrize("pins, net", [(["A", "B"], "X"), (["A", "B", "X", "pp"], "pp")],
                         ids=["both_rows", "pin"])
def test_no_row_track_for_a_pin_or_a_net_on_both_rows(pins, net):
    _, frame = frame_of(SPLIT_NOR)
    router = built_router(replace(frame, pins=pins))
    assert net in router.modes and not router.channel_nets()[net]["gates"]
    assert {c.row for c in frame.columns if c.net == net} == ({"p", "n"} if net == "X" else {"p"})
    assert row_track_modes(router)[net] == []
