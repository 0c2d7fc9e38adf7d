import copy
import shutil
from dataclasses import replace
from itertools import pairwise
from pathlib import Path

import klayout.db as db
import pytest
from ortools.sat.python import cp_model

from ratrim import BuildError, build, place, recipe, route
from ratrim.route import Option, Rect, Router, Rules, Trunk, _closer, _joined

ROOT = Path(__file__).resolve().parent.parent
RULES = recipe.load_rules(ROOT / "tech" / "rules.toml")
TEMPLATE = build.load_template(ROOT / "tech" / "template.toml")
DELAY = ROOT / "cells" / "ratrim_dly_s4_1.toml"
CASES = ROOT / "tests" / "cases" / "recipes"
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
    router.index_fixed()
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
    pad = Rect("Metal1", 2070, 500, 2230, 760, "m")
    assert pad in router.f.fixed
    assert (pad.x1 - pad.x0) * (pad.y1 - pad.y0) < M1_AREA
    with pytest.raises(BuildError, match=r"Metal1 piece at \(2070,500;2230,760\) is under M1.d"):
        router._check_drawn(list(router.f.fixed))


def gate_contact(routing):
    (contact,) = [r for r in routing.shapes if r.layer == "Cont" and r.net == "A"]
    return contact


def test_overlapping_contacts_fail(routed):
    router, routing = routed
    contact = gate_contact(routing)
    shifted = replace(contact, x0=contact.x0 - 75, x1=contact.x1 - 75)
    with pytest.raises(BuildError, match=rf"Cont at \({shifted.x0},{contact.y0};{contact.x1},{contact.y1}\) "
                                         r"is not a 160 nm square"):
        router._check_drawn(list(routing.shapes) + [shifted])


@pytest.mark.parametrize("step", [0, CONT_SPACE + CONT_SIZE], ids=["same_square", "at_spacing"])
def test_separate_contacts_pass(routed, step):
    router, routing = routed
    contact = gate_contact(routing)
    router._check_drawn(list(routing.shapes))
    router._check_drawn(list(routing.shapes) + [replace(contact, x0=contact.x0 - step, x1=contact.x1 - step)])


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


# VIA1 PADS ON A PIN

M2_SPACE = 210       # M2.b
VIA_PAD = (105, 145)     # Via1's Metal1 pad, side and end, from V1.a, V1.c and V1.c1
M2_PAD = (100, 145)      # Via1's Metal2 pad, side and end, from V1.a, M2.c and V1.c1

# Pin A of the first ratrim_hold_1 layout: a 0.43 um bar with a gate pad through its middle
HOLD_PIN = [Rect("Metal1", 1385, 1310, 1545, 1570, "A"), Rect("Metal1", 1225, 1330, 1385, 1540, "A"),
            Rect("Metal1", 1545, 1330, 1655, 1540, "A")]


def boxes(pads):
    return [(r.x0, r.y0, r.x1, r.y1) for r in pads]


def test_via_pad_sizes():
    router = hand_router()
    assert (router.via_pad, router.m2_pad) == (VIA_PAD, M2_PAD)


# Centres run from x = 1370 to 1510 at y = 1435; the pads of Via1_XX and Via1_XY give a cross.
def test_pads_on_a_pin_bar():
    pads = route.via_pads(HOLD_PIN, VIA_PAD, M2_PAD)
    assert boxes(pads) == [(1270, 1290, 1610, 1335), (1225, 1335, 1655, 1535), (1270, 1535, 1610, 1580)]
    assert all(isinstance(pad, route.Keepout) and pad.layer == "Metal2" and pad.net == "A" for pad in pads)
    assert boxes(route.via_pads(list(reversed(HOLD_PIN)), VIA_PAD, M2_PAD)) == boxes(pads)


@pytest.mark.parametrize("rect, found", [
    (Rect("Metal1", 0, 0, 290, 210, "X"), [(45, -40, 245, 5), (0, 5, 290, 205), (45, 205, 245, 250)]),
    (Rect("Metal1", 0, 0, 210, 290, "X"), [(5, 0, 205, 45), (-40, 45, 250, 245), (5, 245, 205, 290)]),
    (Rect("Metal1", 0, 0, 285, 210, "X"), []),
    (Rect("Metal1", 0, 0, 290, 205, "X"), []),
    (Rect("Metal1", 0, 0, 160, 3000, "X"), []),
], ids=["horizontal_fit", "vertical_fit", "one_step_short", "one_step_low", "column_stub"])
def test_pads_of_one_rectangle(rect, found):
    assert boxes(route.via_pads([rect], VIA_PAD, M2_PAD)) == found


# Two pieces that each hold no Via1 can hold one together
def test_pads_need_the_whole_pin():
    left, right = Rect("Metal1", 0, 0, 150, 210, "X"), Rect("Metal1", 150, 0, 290, 210, "X")
    assert route.via_pads([left], VIA_PAD, M2_PAD) == route.via_pads([right], VIA_PAD, M2_PAD) == []
    assert len(route.via_pads([left, right], VIA_PAD, M2_PAD)) == 3


def test_pads_refuse_off_grid_metal():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        route.via_pads([Rect("Metal1", 0, 0, 292, 210, "X")], VIA_PAD, M2_PAD)
    assert route.via_pads([], VIA_PAD, M2_PAD) == []


def pin_router():
    frame = route.Frame("hand", 3360, 3780, TRACKS, [], [], list(RAIL_SHAPES) + HOLD_PIN, [], ["A"])
    router = Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))
    router.index_fixed()
    return router


# Another net's Metal2 above, below, left and right of the pads on a fixed pin
@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
@pytest.mark.parametrize("gap, clear", [(M2_SPACE, True), (M2_SPACE - 5, False)])
def test_other_metal2_beside_a_fixed_pin(side, gap, clear):
    router = pin_router()
    rect = {"above": Rect("Metal2", 1340, 1580 + gap, 1540, 2400, "m"),
            "below": Rect("Metal2", 1340, 400, 1540, 1290 - gap, "m"),
            "left": Rect("Metal2", 425, 1300, 1225 - gap, 1500, "m"),
            "right": Rect("Metal2", 1655 + gap, 1300, 2455, 1500, "m")}[side]
    assert router._clear_of_fixed(rect, None) is clear
    assert router._clear_of_fixed(replace(rect, net="A"), None) is True


# The drawn check takes the pin's Metal1 as routed, so it also sees pads that need two pieces
@pytest.mark.parametrize("gap, clear", [(M2_SPACE, True), (M2_SPACE - 5, False)])
def test_drawn_metal2_beside_a_routed_pin(routed, gap, clear):
    router, routing = routed
    pads = route.via_pads([r for r in routing.shapes if r.layer == "Metal1" and r.net == "A"], VIA_PAD, M2_PAD)
    top = max(pads, key=lambda pad: pad.y1)
    above = Rect("Metal2", top.x0, top.y1 + gap, top.x0 + 200, top.y1 + gap + 800, "m")
    right = Rect("Metal2", max(p.x1 for p in pads) + gap, 1000, max(p.x1 for p in pads) + gap + 200, 1800, "m")
    for rect in (above, right):
        if clear:
            router._check_drawn(list(routing.shapes) + [rect])
        else:
            with pytest.raises(BuildError, match="Metal2 of m at .* is within M2.b of a Via1 pad on pin A"):
                router._check_drawn(list(routing.shapes) + [rect])


def test_pin_options_carry_their_pads(routed):
    router, _ = routed
    for option in router.options:
        metal1 = [r for r in option.rects if r.layer == "Metal1"]
        if option.net in router.f.pins and route.via_pads(metal1, VIA_PAD, M2_PAD):
            assert option.keepout
        if option.net not in router.f.pins:
            assert option.keepout == []
    assert any(option.keepout for option in router.options if option.group == "pin")


# A pin option and another net's Metal2 within M2.b of its pads cannot both be chosen
def test_model_keeps_metal2_off_pin_pads(routed):
    router, _ = routed
    found = 0
    for pin in (o for o in router.options if o.group == "pin" and o.keepout):
        for other in router.options:
            metal2 = [r for r in other.rects if r.layer == "Metal2"]
            if other.net == pin.net or not any(_closer(r, pad, M2_SPACE) for r in metal2 for pad in pin.keepout):
                continue
            model = router.model.Clone()
            model.Add(model.GetBoolVarFromProtoIndex(pin.literal.Index()) == 1)
            model.Add(model.GetBoolVarFromProtoIndex(other.literal.Index()) == 1)
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            assert solver.Solve(model) == cp_model.INFEASIBLE
            found += 1
            if found == 3:
                return
    assert found, "no pin option with another net's Metal2 near its pads"


# JUMPERS

def test_jumper_shapes():
    router = drop_router()
    router.index_fixed()
    for column, track in ((P_COLUMN, 0), (N_COLUMN, 2)):
        y = router.f.tracks[track]
        level = (column.pad[0] + column.pad[1]) // 2 // 5 * 5
        option = router._jumper("pp", column, (track, "Metal1"), "c0")
        assert option.needs_trunk and option.cost == route.JUMPER_COST + abs(y - level)
        vias = [r for r in option.rects if r.layer == "Via1"]
        metal1 = [r for r in option.rects if r.layer == "Metal1"]
        (metal2,) = [r for r in option.rects if r.layer == "Metal2"]
        assert len(vias) == len(metal1) == 2
        assert {(v.y0 + v.y1) // 2 for v in vias} == {y, level}
        for via in vias:
            assert (via.x1 - via.x0, via.y1 - via.y0) == (V1_SIZE, V1_SIZE)
            assert via.x0 - metal2.x0 >= M2_C and metal2.x1 - via.x1 >= M2_C
            assert via.y0 - metal2.y0 >= V1_C1 and metal2.y1 - via.y1 >= V1_C1
            (pad,) = [m for m in metal1 if m.x0 <= via.x0 and via.x1 <= m.x1 and m.y0 <= via.y0 and via.y1 <= m.y1]
            sides = sorted((via.x0 - pad.x0, pad.x1 - via.x1, via.y0 - pad.y0, pad.y1 - via.y1))
            assert sides[0] >= V1_C and sides[2] >= V1_C1
        # Metal1 on the contact pad holds M1.d alone, and Metal2 is one vertical strip
        assert any((m.x1 - m.x0) * (m.y1 - m.y0) >= M1_AREA for m in metal1)
        assert metal2.x1 - metal2.x0 == M2_WIDTH and metal2.y1 - metal2.y0 > M2_WIDTH


def jumpers(router):
    return [o for o in router.options if o.needs_trunk]


def test_jumpers_only_for_metal1_trunks_of_inner_nets(routed):
    router, _ = routed
    found = jumpers(router)
    assert found
    for option in found:
        assert option.mode[1] == "Metal1" and option.net not in router.f.pins
        assert [r.layer for r in option.rects].count("Metal2") == 1


def test_no_jumper_in_metal1_alone():
    cell = recipe.load(DELAY, RULES)
    placement = place.place(cell, place.Spacing.from_rules(RULES, TEMPLATE))
    rules = Rules(RULES)
    frame = route.build_frame(cell, placement, rules, TEMPLATE)
    router = Router(frame, rules, nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]),
                    layers=("Metal1",))
    router.build()
    assert jumpers(router) == []
    assert not any(r.layer in ("Metal2", "Via1") for o in router.options for r in o.rects)


# A jumper lands its via on the trunk, whose Metal1 it needs for M1.d
def test_chosen_jumper_draws_its_trunk(tmp_path):
    _, routing = build.build_cell(CASES / "route_jumper.toml", tmp_path, rules=RULES, template=TEMPLATE)
    chosen = [r for r in routing.shapes if r.layer == "Metal2"]
    assert chosen and all(r.y1 - r.y0 > r.x1 - r.x0 for r in chosen)
    assert routing.m2_nets == sorted({r.net for r in chosen})


# ACTIV UNDER THE GATES

ACT_C = 230          # Act.c
GAT_D = 70           # Gat.d
GATE = Rect("GatPoly", 0, -180, 130, 1190, "A")


def activ_check(activ, poly=(GATE,)):
    route.check_activ("hand", activ, list(poly), Rules(RULES))


# The Activ is drawn in two halves, so one half may fall short under part of the width
@pytest.mark.parametrize("upper, lower, right", [
    (ACT_C, ACT_C, ACT_C),
    (ACT_C - 5, ACT_C - 5, ACT_C),
    (ACT_C, ACT_C, ACT_C - 5),
    (ACT_C, ACT_C - 5, ACT_C),
    (ACT_C - 5, ACT_C, ACT_C),
], ids=["at_act_c", "left_short", "right_short", "short_under_the_lower_half", "short_under_the_upper_half"])
def test_activ_past_a_lone_gate(upper, lower, right):
    activ = [Rect("Activ", -upper, 500, 130 + right, 1010, "M1"), Rect("Activ", -lower, 0, 130 + right, 500, "M1")]
    if min(upper, lower, right) == ACT_C:
        activ_check(activ)
    else:
        with pytest.raises(BuildError, match=r"hand: route: Activ breaks Act\.c at \("):
            activ_check(activ)


# Two gates Gat.b apart on one Activ of one width, as the hold cell's NMOS row has them
def test_two_gates_at_the_shared_gap_pass():
    second = replace(GATE, x0=310, x1=440, net="B")
    activ_check([Rect("Activ", -ACT_C, 0, 440 + ACT_C, 300, "M1")], (GATE, second))
    with pytest.raises(BuildError, match=r"Activ breaks Act\.c"):
        activ_check([Rect("Activ", -ACT_C, 0, 440 + ACT_C - 5, 300, "M1")], (GATE, second))


@pytest.mark.parametrize("space, fails", [(GAT_D, False), (GAT_D - 5, True)])
def test_gate_pad_beside_activ(space, fails):
    activ = [Rect("Activ", -ACT_C, 0, 130 + ACT_C, 1010, "M1")]
    pad = Rect("GatPoly", 0, 1010 + space, 500, 1310 + space, "A")
    if fails:
        with pytest.raises(BuildError, match=r"GatPoly breaks Gat\.d at \("):
            activ_check(activ, (GATE, pad))
        with pytest.raises(BuildError, match=r"GatPoly breaks Gat\.d at \("):
            activ_check(activ, (pad, GATE))
    else:
        activ_check(activ, (GATE, pad))


def test_channel_that_is_not_a_rectangle_fails():
    activ = [Rect("Activ", -ACT_C, 0, 130 + ACT_C, 1010, "M1")]
    with pytest.raises(BuildError, match="channel at .* is not a rectangle"):
        activ_check(activ, (GATE, Rect("GatPoly", 0, 400, 300, 600, "A")))


STEPPED = ROOT / "tests" / "cases" / "recipes" / "stepped_starved.toml"


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    out = tmp_path_factory.mktemp("stepped")
    placement, routing = build.build_cell(STEPPED, out, rules=RULES, template=TEMPLATE)
    return placement, routing


def pair(placement):
    """The PMOS row's two slots, left to right, and the gap between their gates."""
    left, right = placement.rows["p"]
    return left, right, right.x - left.x - left.device.l


# The built cell went through the whole shape check; its switch is narrower than its source.
def test_narrow_switch_steps_once_without_a_contact(stepped):
    placement, routing = stepped
    left, right, gap = pair(placement)
    assert {left.device.name, right.device.name} == {"MPA", "MPS"}
    assert left.right == right.left == "pa" and "pa" in placement.contactless
    assert gap == ACT_C + GAT_D == place.Spacing.from_rules(RULES, TEMPLATE).stepped

    wide, narrow = sorted((left, right), key=lambda slot: -slot.device.w)
    assert wide.device.name == "MPS" and narrow.device.w < wide.device.w
    (activ,) = [r for r in routing.frame.activ if r.net == wide.device.name]
    reach = activ.x1 - (wide.x + wide.device.l) if wide is left else wide.x - activ.x0
    assert reach == gap - GAT_D == ACT_C

    row = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in routing.frame.activ
                     if r.net in ("MPA", "MPS")]).merged()
    (polygon,) = row.each()
    assert polygon.num_points_hull() == 6
    assert not any(r.layer == "Cont" and r.net == "pa" for r in routing.shapes)
    assert not any(column.net == "pa" for column in routing.frame.columns)


def stepped_frame(gap):
    """The frame of the placer's placement with the PMOS gates moved to the given gap."""
    cell = recipe.load(STEPPED, RULES)
    placement = place.place(cell, place.Spacing.from_rules(RULES, TEMPLATE))
    left, right, least = pair(placement)
    rows = {**placement.rows, "p": [left, replace(right, x=right.x + gap - least)]}
    return route.build_frame(cell, replace(placement, rows=rows), Rules(RULES), TEMPLATE)


def frame_router(frame):
    return Router(frame, Rules(RULES), nm(TEMPLATE["pins"]["m2_pitch"]), nm(TEMPLATE["pins"]["m2_offset"]))


@pytest.mark.parametrize("gap", [ACT_C + GAT_D, ACT_C + GAT_D - 5])
def test_drawn_check_at_a_stepped_node(gap):
    frame = stepped_frame(gap)
    poly = [r for r in frame.fixed if r.layer == "GatPoly"]
    if gap == ACT_C + GAT_D:
        route.check_activ(frame.cell, frame.activ, poly, Rules(RULES))
        return
    with pytest.raises(BuildError, match=r"stepped_starved: route: Activ breaks Act\.c at \("):
        route.check_activ(frame.cell, frame.activ, poly, Rules(RULES))
    with pytest.raises(BuildError, match=r"Activ breaks Act\.c"):
        frame_router(frame)._check_drawn(list(frame.fixed))


# The wide Activ 5 nm nearer the narrow gate keeps Act.c but breaks Gat.d
def test_drawn_check_at_a_step_too_near_the_narrow_gate():
    frame = stepped_frame(ACT_C + GAT_D)
    activ = [replace(r, x0=r.x0 - 5) if r.net == "MPS" else r for r in frame.activ]
    poly = [r for r in frame.fixed if r.layer == "GatPoly"]
    with pytest.raises(BuildError, match=r"GatPoly breaks Gat\.d"):
        route.check_activ(frame.cell, activ, poly, Rules(RULES))


@pytest.mark.parametrize("path", [DELAY, HOLD], ids=lambda path: path.stem)
def test_real_frames_pass_the_activ_check(path):
    _, frame = frame_of(path)
    route.check_activ(frame.cell, frame.activ, [r for r in frame.fixed if r.layer == "GatPoly"], Rules(RULES))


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
    assert least.sites == 9
    assert placement.sites == least.sites + 1
    assert all(view.stat().st_size for view in widened_views(out))


def test_each_widening_adds_one_site(widened, tmp_path):
    out, placement = widened
    least = place.place(recipe.load(WIDENED, RULES), place.Spacing.from_rules(RULES, TEMPLATE))
    assert least.sites < placement.sites <= least.sites + build.WIDENINGS
    assert all(view.stat().st_size for view in widened_views(out))
    steps = placement.sites - least.sites
    with pytest.raises(BuildError, match="no routing at any width tried: " + ", ".join(
            rf"{sites} sites \(infeasible\)" for sites in range(least.sites, placement.sites)) + "$"):
        build.build_cell(WIDENED, tmp_path, rules=RULES, template=TEMPLATE, widenings=steps - 1)


def test_no_widening_fails_and_leaves_nothing(widened, tmp_path):
    for view in widened_views(widened[0]):
        target = tmp_path / view.parent.name / view.name
        target.parent.mkdir()
        shutil.copy(view, target)
    assert all(view.exists() for view in widened_views(tmp_path))

    with pytest.raises(BuildError, match=r"no routing at any width tried: 9 sites \(") as caught:
        build.build_cell(WIDENED, tmp_path, rules=RULES, template=TEMPLATE, widenings=0)
    assert (caught.value.cell, caught.value.step) == (WIDENED.stem, "route")
    assert WIDENED.stem in str(caught.value)
    assert "10 sites" not in str(caught.value)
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
    router.index_fixed()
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
