import random
from dataclasses import dataclass, replace
from itertools import combinations, pairwise, permutations, product
from pathlib import Path

import pytest
import z3
from ortools.sat.python import cp_model

from ratrim import GRID_NM, BuildError, build, place, recipe

ROOT = Path(__file__).resolve().parent.parent
RECIPE = ROOT / "cells" / "ratrim_dly_s4_1.toml"
HOLD_RECIPE = ROOT / "cells" / "ratrim_hold_1.toml"
PDLY2_RECIPE = ROOT / "cells" / "ratrim_pdly2_1.toml"
CASES = ROOT / "tests" / "cases" / "recipes"
RULES = recipe.load_rules(ROOT / "tech" / "rules.toml")
SPACING = place.Spacing.from_rules(RULES, build.load_template(ROOT / "tech" / "template.toml"))
RAILS = ("VDD", "VSS")
Z3_SEED = 2026
Z3_RLIMIT = 50_000_000


# ENUMERATOR

@dataclass(frozen=True)
class RowChoice:
    order: tuple      # devices, left to right
    flips: tuple
    links: tuple      # (left device, right device, least distance between their x)
    breaks: int
    width: int        # least cell width for this row alone


def ends(device, flip):
    return (device.drain, device.source) if flip else (device.source, device.drain)


def least_gap(spacing, contactless, right, left, widths):
    if right != left:
        return spacing.broken
    found = spacing.shared if right in contactless else spacing.contacted
    # unequal widths step the Activ between the gates, contact or not
    if widths[0] != widths[1]:
        found = max(found, spacing.stepped)
    return found


def sites_for(width, spacing):
    return max(1, -(-width // spacing.site))


def row_choices(devices, spacing, contactless):
    found = []
    for order in permutations(devices):
        if any(device.row_end for device in order[1:-1]):
            continue
        for flips in product((False, True), repeat=len(order)):
            links, breaks = [], 0
            for (a, flip_a), (b, flip_b) in pairwise(zip(order, flips)):
                right, left = ends(a, flip_a)[1], ends(b, flip_b)[0]
                breaks += right != left
                links.append((a.name, b.name, a.l + least_gap(spacing, contactless, right, left, (a.w, b.w))))
            last = spacing.edge + spacing.end + sum(distance for _, _, distance in links)
            width = last + order[-1].l + spacing.end + spacing.edge
            found.append(RowChoice(order, flips, tuple(links), breaks, width))
    return found


def matchings(pairs):
    found = []
    for size in range(len(pairs) + 1):
        for subset in combinations(pairs, size):
            names = [name for pair in subset for name in pair]
            if len(set(names)) == len(names):
                found.append(subset)
    return found


def alignable(cell):
    return [(p.name, n.name) for p in cell.devices if p.row == "p" for n in cell.devices if n.row == "n"
            if p.gate == n.gate and p.l == n.l and p.gate not in RAILS]


def least_width(rows, pairs, spacing):
    """Longest path over the difference constraints; None when the pairs cross."""
    arcs = [link for row in rows for link in row.links]
    arcs += [(a, b, 0) for pair in pairs for a, b in (pair, pair[::-1])]
    x = {device.name: spacing.edge + spacing.end for row in rows for device in row.order}
    for _ in range(len(x) + 1):
        moved = False
        for a, b, distance in arcs:
            if x[b] < x[a] + distance:
                x[b] = x[a] + distance
                moved = True
        if not moved:
            break
    else:
        return None
    return max(x[row.order[-1].name] + row.order[-1].l + spacing.end + spacing.edge for row in rows)


def span_nets(cell):
    found = {}
    for net in sorted(cell.nets() - set(RAILS)):
        members = [d for d in cell.devices if net in d.nets()]
        if len(members) >= 2:
            found[net] = members
    return found


def least_span(cell, rows, pairs, width, spacing):
    optimizer = z3.Optimize()
    optimizer.set(random_seed=Z3_SEED, rlimit=Z3_RLIMIT)
    # Devices stand on the 5 nm drawing grid, as the placer puts them.
    steps = {d.name: z3.Int(f"k_{d.name}") for d in cell.devices}
    x = {name: GRID_NM * step for name, step in steps.items()}
    for row in rows:
        optimizer.add(x[row.order[0].name] >= spacing.edge + spacing.end)
        for a, b, distance in row.links:
            optimizer.add(x[b] >= x[a] + distance)
        last = row.order[-1]
        optimizer.add(x[last.name] + last.l + spacing.end + spacing.edge <= width)
    for a, b in pairs:
        optimizer.add(x[a] == x[b])
    total = z3.IntVal(0)
    for net, members in span_nets(cell).items():
        high, low = z3.Int(f"high_{net}"), z3.Int(f"low_{net}")
        for device in members:
            optimizer.add(high >= 2 * x[device.name] + device.l, low <= 2 * x[device.name] + device.l)
        total = total + high - low
    optimizer.minimize(total)
    assert optimizer.check() == z3.sat, f"{cell.cell}: z3 gave {optimizer.reason_unknown()}"
    return optimizer.model().eval(total).as_long()


def enumerate_best(cell, spacing):
    contactless = place.contactless_nets(cell)
    choices = {}
    for row in ("p", "n"):
        devices = [d for d in cell.devices if d.row == row]
        if not devices:
            raise ValueError(f"{cell.cell}: no {row.upper()}MOS device")
        choices[row] = row_choices(devices, spacing, contactless)

    # Alignment only adds constraints, so it never lowers the sites of a pair of rows.
    # The best sites and breaks are therefore those of the rows with nothing aligned.
    def rough(p, n):
        return sites_for(max(p.width, n.width), spacing), p.breaks + n.breaks

    first = min(rough(p, n) for p in choices["p"] for n in choices["n"])
    candidates = []
    options = matchings(alignable(cell))
    for p in choices["p"]:
        for n in choices["n"]:
            if rough(p, n) != first:
                continue
            for pairs in options:
                width = least_width((p, n), pairs, spacing)
                if width is not None and sites_for(width, spacing) == first[0]:
                    candidates.append(((p, n), pairs))
    most = max(len(pairs) for _, pairs in candidates)
    span = min(least_span(cell, rows, pairs, first[0] * spacing.site, spacing)
               for rows, pairs in candidates if len(pairs) == most)
    return first[0], first[1], -most, span


# PLACEMENT CHECKS

def placement_faults(cell, spacing, placement):
    faults = []
    contactless = place.contactless_nets(cell)
    if placement.width != placement.sites * spacing.site:
        faults.append(f"width {placement.width} is not {placement.sites} sites")
    for row in ("p", "n"):
        slots = placement.rows[row]
        names = sorted(slot.device.name for slot in slots)
        if names != sorted(d.name for d in cell.devices if d.row == row):
            faults.append(f"row {row} holds {names}")
            continue
        if slots[0].x < spacing.edge + spacing.end:
            faults.append(f"{slots[0].device.name} at {slots[0].x} is too close to the left edge")
        for a, b in pairwise(slots):
            right, left = ends(a.device, a.flip)[1], ends(b.device, b.flip)[0]
            need = a.x + a.device.l + least_gap(spacing, contactless, right, left, (a.device.w, b.device.w))
            if b.x < need:
                faults.append(f"{b.device.name} at {b.x} is closer than {need} to {a.device.name}")
        last = slots[-1]
        if last.x + last.device.l + spacing.end + spacing.edge > placement.width:
            faults.append(f"{last.device.name} at {last.x} is too close to the right edge")
        for slot in slots[1:-1]:
            if slot.device.name in {d.name for d in cell.devices if d.row_end}:
                faults.append(f"{slot.device.name} is not at an end of its row")
    return faults


def measured(cell, placement):
    """Breaks, aligned pairs and span recomputed from the placed x and flips."""
    breaks = sum(ends(a.device, a.flip)[1] != ends(b.device, b.flip)[0]
                 for row in placement.rows.values() for a, b in pairwise(row))
    x = {slot.device.name: slot.x for row in placement.rows.values() for slot in row}
    level = [(p, n) for p, n in alignable(cell) if x[p] == x[n]]
    aligned = max(len(pairs) for pairs in matchings(level))
    span = 0
    for members in span_nets(cell).values():
        centres = [2 * x[d.name] + d.l for d in members]
        span += max(centres) - min(centres)
    return breaks, aligned, span


# CASES

def device(name, kind, gate, source, drain, w, l):
    return {"name": name, "role": "switch", "type": kind, "gate": gate, "source": source, "drain": drain,
            "w": w / 1000, "l": l / 1000}


def parse(name, pins, devices):
    data = {"cell": name, "function": "random", "pins": pins, "device": devices}
    return recipe.parse(data, RULES)


CONTACTED = recipe.contacted_width("random", RULES)


def random_cells(seed=2026, count=6):
    rng = random.Random(seed)
    cells = []
    while len(cells) < count:
        size = rng.randint(2, 6)
        kinds = ["pmos", "nmos"] + [rng.choice(("pmos", "nmos")) for _ in range(size - 2)]
        rng.shuffle(kinds)
        devices = []
        for index, kind in enumerate(kinds):
            rail = "VDD" if kind == "pmos" else "VSS"
            diffusion = (rail, rail, "X", "n1", "n2", "n3")
            gate = rng.choice(("A", "A", "n1", "n2", "n3", "VDD", "VSS"))
            # Narrower draws are raised to a contacted Activ, the least width the recipe step takes,
            # so that the draw itself, and with it every cell's nets, stays as it was.
            width = max(rng.randrange(150, 1205, 5), CONTACTED)
            devices.append(device(f"M{index}", kind, gate, rng.choice(diffusion), rng.choice(diffusion),
                                  width, rng.choice((130, 130, 150, 200, 455))))
        terminals = [entry[key] for entry in devices for key in ("gate", "source", "drain")]
        nets = set(terminals)
        if not {"VDD", "VSS"} <= nets:
            continue
        pins = [pin for pin in ("A", "X") if pin in nets]
        if not pins or any(terminals.count(net) < 2 for net in nets - {"VDD", "VSS", "A", "X"}):
            continue
        cells.append(parse(f"random{len(cells)}", pins, devices))
    return cells


RANDOM_CELLS = random_cells()
HAND_CELLS = [recipe.load(CASES / f"{name}.toml", RULES)
              for name in ("place_nand2", "place_buffer", "place_shared_gate", "stepped_starved")]
LISTED_MISSES = {}
PLACEMENTS = {}


def placed(cell):
    # the six-device random cells take the placer tens of seconds, so each is placed once
    if cell.cell not in PLACEMENTS:
        PLACEMENTS[cell.cell] = place.place(cell, SPACING)
    return PLACEMENTS[cell.cell]


def cases():
    found = []
    for cell in [recipe.load(path, RULES) for path in (RECIPE, HOLD_RECIPE)] + HAND_CELLS + RANDOM_CELLS:
        marks = []
        if cell.cell in LISTED_MISSES:
            marks.append(pytest.mark.xfail(strict=True, reason=LISTED_MISSES[cell.cell]))
        found.append(pytest.param(cell, id=cell.cell, marks=marks))
    return found


def inverter(p_length, n_length):
    return parse("inverter", ["A", "X"], [device("MP", "pmos", "A", "VDD", "X", 1120, p_length),
                                          device("MN", "nmos", "A", "VSS", "X", 740, n_length)])


# PLACER AGAINST ENUMERATOR

@pytest.mark.parametrize("cell", cases())
def test_placer_matches_enumerator(cell):
    assert placed(cell).cost() == enumerate_best(cell, SPACING)


@pytest.mark.parametrize("cell", cases())
def test_placement_is_consistent(cell):
    placement = placed(cell)
    assert placement_faults(cell, SPACING, placement) == []
    assert (placement.breaks, placement.aligned, placement.span) == measured(cell, placement)


def test_random_cells_cover_the_cases():
    kinds = [sorted(d.type for d in cell.devices) for cell in RANDOM_CELLS]
    assert all("pmos" in found and "nmos" in found and len(found) <= 6 for found in kinds)
    assert any(place.contactless_nets(cell) for cell in RANDOM_CELLS)
    assert any(alignable(cell) for cell in RANDOM_CELLS)
    for cell in RANDOM_CELLS:
        for d in cell.devices:
            assert d.w % 5 == 0 and d.l % 5 == 0
            assert ("VSS" if d.type == "pmos" else "VDD") not in (d.source, d.drain)


# SITE LIMITS

@pytest.mark.parametrize("length, expected", [(540, (3, 0, -1, 0)), (545, (4, 0, -1, 0))])
def test_inverter_at_a_site_limit(length, expected):
    # edge, end, gate, end and edge fill exactly 3 sites at L = 540 nm
    cell = inverter(length, length)
    assert enumerate_best(cell, SPACING) == expected
    assert place.place(cell, SPACING).cost() == expected


def test_unequal_lengths_are_not_aligned():
    cell = inverter(130, 150)
    assert enumerate_best(cell, SPACING) == (3, 0, 0, 0)
    assert place.place(cell, SPACING).cost() == (3, 0, 0, 0)


def test_one_row_missing_fails():
    cell = parse("pmos_only", ["X"], [device("MP", "pmos", "VSS", "VDD", "X", 1120, 130)])
    with pytest.raises(ValueError, match="no NMOS"):
        enumerate_best(cell, SPACING)
    with pytest.raises(BuildError, match="no NMOS"):
        place.place(cell, SPACING)


# CHECKER LIMITS

@pytest.fixture(scope="module")
def real():
    cell = recipe.load(RECIPE, RULES)
    return cell, placed(cell)


def moved(placement, name, x=None, flip=None, sites=None):
    rows = {}
    for row, slots in placement.rows.items():
        changed = [replace(slot, x=slot.x if x is None else x, flip=slot.flip if flip is None else flip)
                   if slot.device.name == name else slot for slot in slots]
        rows[row] = sorted(changed, key=lambda slot: slot.x)
    sites = sites or placement.sites
    return replace(placement, rows=rows, sites=sites, width=sites * SPACING.site)


def slot_of(placement, name):
    return next(s for row in placement.rows.values() for s in row if s.device.name == name)


# MPA stands at the row end, a stepped gap left of MPS, and MPO follows a diffusion break
def test_real_placement_sits_on_its_limits(real):
    cell, placement = real
    mpa, mps, mpo = (slot_of(placement, name) for name in ("MPA", "MPS", "MPO"))
    assert [s.device.name for s in placement.rows["p"]] == ["MPA", "MPS", "MPO"]
    assert mpa.device.w < mps.device.w
    assert mpa.x == SPACING.edge + SPACING.end
    assert mps.x == mpa.x + mpa.device.l + SPACING.stepped
    assert mpo.x == mps.x + mps.device.l + SPACING.broken


@pytest.mark.parametrize("name", ["MPS", "MPA", "MPO"])
def test_checker_refuses_a_gap_one_step_short(real, name):
    cell, placement = real
    assert placement_faults(cell, SPACING, moved(placement, name, x=slot_of(placement, name).x - 5))


def test_checker_refuses_the_right_edge(real):
    cell, placement = real
    mpo = slot_of(placement, "MPO")
    right = mpo.x + mpo.device.l + SPACING.end + SPACING.edge
    fits = -(-right // SPACING.site)
    assert placement_faults(cell, SPACING, moved(placement, "MPO", sites=fits)) == []
    shifted = moved(placement, "MPO", x=fits * SPACING.site - mpo.device.l - SPACING.end - SPACING.edge, sites=fits)
    assert placement_faults(cell, SPACING, shifted) == []
    assert placement_faults(cell, SPACING, moved(shifted, "MPO", x=slot_of(shifted, "MPO").x + 5))


def test_checker_refuses_a_short_break(real):
    cell, placement = real
    mps, mpo = slot_of(placement, "MPS"), slot_of(placement, "MPO")
    assert ends(mps.device, mps.flip)[1] != ends(mpo.device, mpo.flip)[0]
    assert mpo.x == mps.x + mps.device.l + SPACING.broken
    assert placement_faults(cell, SPACING, placement) == []
    assert placement_faults(cell, SPACING, moved(placement, "MPO", x=mpo.x - 5))


# MPA stands exactly the stepped gap left of MPS; a shared gap there is refused
def test_checker_refuses_a_stepped_gap_at_the_shared_gap(real):
    cell, placement = real
    mpa, mps = slot_of(placement, "MPA"), slot_of(placement, "MPS")
    assert mps.x - mpa.x - mpa.device.l == SPACING.stepped > SPACING.shared
    shared = mpa.x + mpa.device.l + SPACING.shared
    assert placement_faults(cell, SPACING, moved(placement, "MPS", x=shared))


def test_checker_refuses_a_wrong_width(real):
    cell, placement = real
    assert placement_faults(cell, SPACING, replace(placement, width=placement.width + 5))


def test_span_is_the_same_whichever_device_is_left():
    cell = inverter(130, 130)
    placement = place.place(cell, SPACING)
    left, right = placement.rows["p"][0].x, placement.rows["p"][0].x + 40
    apart = moved(moved(placement, "MP", x=left), "MN", x=right)
    swapped = moved(moved(placement, "MP", x=right), "MN", x=left)
    assert measured(cell, apart) == measured(cell, swapped) == (0, 0, 4 * 40)


# STEPPED GAP

def test_stepped_gap_is_act_c_and_gat_d():
    table = RULES["rules"]
    assert SPACING.stepped == round((table["Act.c"] + table["Gat.d"]) * 1000) == 300
    assert SPACING.stepped > SPACING.shared


# Act.c and Gat.d above and below Gat.b
@pytest.mark.parametrize("act_c, expected", [(0.23, 300), (0.10, 180)])
def test_stepped_gap_is_never_under_the_shared_gap(act_c, expected):
    table = {**RULES, "rules": {**RULES["rules"], "Act.c": act_c}}
    assert place.Spacing.from_rules(table, build.load_template(ROOT / "tech" / "template.toml")).stepped == expected


@pytest.mark.parametrize("right, left, widths, expected", [
    ("pa", "pa", (420, 420), "shared"),
    ("pa", "pa", (420, 1010), "stepped"),
    ("pa", "pa", (1010, 420), "stepped"),
    ("VDD", "VDD", (420, 1120), "contacted"),
    ("VDD", "VDD", (1120, 420), "contacted"),
    ("pa", "VDD", (420, 1010), "broken"),
    ("pa", "VDD", (1010, 1010), "broken"),
])
def test_gap_by_nets_and_widths(right, left, widths, expected):
    assert place.gap(SPACING, {"pa"}, right, left, widths) == getattr(SPACING, expected)
    assert least_gap(SPACING, {"pa"}, right, left, widths) == getattr(SPACING, expected)


# A contacted pitch below the stepped gap still keeps the stepped gap at a step
def test_contacted_step_keeps_the_stepped_gap():
    spacing = replace(SPACING, contacted=250)
    assert place.gap(spacing, set(), "VDD", "VDD", (420, 1120)) == SPACING.stepped
    assert place.gap(spacing, set(), "VDD", "VDD", (420, 420)) == 250


def stepped_nets(cell):
    """Contactless nets between two devices of unequal width."""
    return {net for net in place.contactless_nets(cell)
            if len({d.w for d in cell.devices if net in (d.source, d.drain)}) == 2}


def test_enumerated_cells_cover_a_step():
    cell = next(cell for cell in HAND_CELLS if cell.cell == "stepped_starved")
    assert stepped_nets(cell) == {"pa"} and place.contactless_nets(cell) == {"pa", "na"}
    assert any(stepped_nets(cell) for cell in RANDOM_CELLS)


# SPREAD

def spare(placement):
    """Room past the least gap at each gap of both rows, the two edges included."""
    contactless = placement.contactless
    found = []
    for row in placement.rows.values():
        found.append(row[0].x - SPACING.edge - SPACING.end)
        for a, b in pairwise(row):
            right, left = ends(a.device, a.flip)[1], ends(b.device, b.flip)[0]
            found.append(b.x - a.x - a.device.l - least_gap(SPACING, contactless, right, left,
                                                             (a.device.w, b.device.w)))
        last = row[-1]
        found.append(placement.width - last.x - last.device.l - SPACING.end - SPACING.edge)
    return found


# The spare site splits evenly over the gaps of a row, rounded down to the 5 nm grid
@pytest.mark.parametrize("cell, gaps", [
    (inverter(130, 130), 2),
    (recipe.load(CASES / "ratrim_var_s2.toml", RULES), 4),
], ids=["inverter", "both_sources_half"])
def test_spread_fills_the_narrowest_gap(cell, gaps):
    least = place.place(cell, SPACING)
    packed = place.place(cell, SPACING, min_sites=least.sites + 1)
    spread = place.place(cell, SPACING, min_sites=least.sites + 1, spread=True)
    assert packed.sites == spread.sites == least.sites + 1
    assert placement_faults(cell, SPACING, spread) == []
    assert (spread.breaks, spread.aligned) == (packed.breaks, packed.aligned)
    assert min(spare(packed)) == 0
    assert min(spare(spread)) >= SPACING.site // gaps // 5 * 5


# A widened placement tries the narrower placement's order first. Whether that order still
# fits (as placed) or not (every device flipped, which may cost breaks), the optimum is the same.
@pytest.mark.parametrize("cell", [inverter(130, 130), recipe.load(CASES / "ratrim_var_s2.toml", RULES)],
                         ids=["inverter", "both_sources_half"])
@pytest.mark.parametrize("flipped", [False, True], ids=["as_placed", "flipped"])
def test_previous_order_keeps_the_optimum(cell, flipped):
    least = place.place(cell, SPACING)
    previous = least
    if flipped:
        rows = {row: [replace(slot, flip=not slot.flip) for slot in slots] for row, slots in least.rows.items()}
        previous = replace(least, rows=rows)
    plain = place.place(cell, SPACING, min_sites=least.sites + 1, spread=True)
    hinted = place.place(cell, SPACING, min_sites=least.sites + 1, spread=True, previous=previous)
    assert plain.span_proven and hinted.span_proven
    assert hinted.cost() == plain.cost()
    assert min(spare(hinted)) == min(spare(plain))
    assert placement_faults(cell, SPACING, hinted) == []


def test_more_sites_than_allowed_fails():
    with pytest.raises(BuildError, match="at least 5 sites asked, at most 4 allowed"):
        place.place(inverter(130, 130), SPACING, max_sites=4, min_sites=5)


# SPAN BOUNDS

def chain(middle_length):
    """MPA and MPB share no net, but each shares a contactless net with MPM between them."""
    return parse("chain", ["A", "X"], [device("MPA", "pmos", "A", "VDD", "n1", 1120, 130),
                                       device("MPM", "pmos", "VSS", "n1", "n2", 1120, middle_length),
                                       device("MPB", "pmos", "A", "n2", "X", 1120, 130),
                                       device("MN", "nmos", "A", "VSS", "X", 740, 130)])


# Through MPM the gap between MPA and MPB is two shared gaps and MPM's length, which equals
# a diffusion break at 530 nm.
@pytest.mark.parametrize("length, expected", [(525, 885), (530, 890), (535, 890)])
def test_least_gap_through_a_device_between(length, expected):
    cell = chain(length)
    devices = [d for d in cell.devices if d.row == "p"]
    gaps = place.least_gaps(devices, SPACING, place.contactless_nets(cell))
    assert 2 * SPACING.shared + 530 == SPACING.broken
    assert gaps["MPA", "MPB"] == gaps["MPB", "MPA"] == expected
    assert gaps["MPA", "MPM"] == gaps["MPM", "MPB"] == SPACING.shared


@pytest.mark.parametrize("length", [130, 535])
def test_span_bound_allows_the_chained_optimum(length):
    cell = chain(length)
    placement = place.place(cell, SPACING)
    assert placement.span_proven
    assert placement.cost() == enumerate_best(cell, SPACING)


# INTERCHANGEABLE DEVICES

def fingers(names):
    devices = [device(name, "pmos", "A", "VDD", "X", 1120, 130) for name in names]
    return parse("fingers", ["A", "X"], devices + [device("MN", "nmos", "A", "VSS", "X", 740, 130)])


@pytest.mark.parametrize("names", [("MP1", "MP2"), ("MP2", "MP1"), ("MPA", "MPB", "MPC")],
                         ids=["two", "two_named_backwards", "three"])
def test_interchangeable_devices_keep_recipe_order(names):
    cell = fingers(names)
    placement = place.place(cell, SPACING)
    assert placement.cost() == enumerate_best(cell, SPACING)
    assert placement_faults(cell, SPACING, placement) == []
    x = [slot_of(placement, name).x for name in names]
    assert x == sorted(x) and len(set(x)) == len(x)


# STAGES

def recorded_stages(monkeypatch):
    names = []
    solve = place._solve

    def recording(recipe, model, stage):
        names.append(stage)
        return solve(recipe, model, stage)

    monkeypatch.setattr(place, "_solve", recording)
    return names


@pytest.mark.parametrize("spread, expected", [
    (False, ["width", "breaks", "alignment", "span"]),
    (True, ["width", "breaks", "gap", "span"]),
], ids=["packed", "spread"])
def test_stages_run_in_order(monkeypatch, spread, expected):
    cell = inverter(130, 130)
    names = recorded_stages(monkeypatch)
    placement = place.place(cell, SPACING, min_sites=4, spread=spread)
    assert names == expected
    assert placement.sites == 4 and placement.span_proven


# No stage maximises the pair literals of a spread placement, so its count of aligned gates
# comes from where the gates stand.
@pytest.mark.parametrize("cell", [inverter(130, 130), recipe.load(HOLD_RECIPE, RULES)], ids=["inverter", "hold"])
def test_spread_reports_alignment_as_found(cell):
    least = place.place(cell, SPACING)
    spread = place.place(cell, SPACING, min_sites=least.sites + 1, spread=True)
    assert placement_faults(cell, SPACING, spread) == []
    assert spread.aligned == measured(cell, spread)[1]


def stop_at(monkeypatch, call, status):
    """Solver whose given call reports status in place of its own, as a limit would."""
    calls = []

    class Stopped(cp_model.CpSolver):
        def Solve(self, model, *args, **kwargs):
            found = super().Solve(model, *args, **kwargs)
            calls.append(found)
            return status if len(calls) == call + 1 else found

    monkeypatch.setattr(cp_model, "CpSolver", Stopped)
    return calls


@pytest.mark.parametrize("spread, call, stage", [
    (False, 0, "width"),
    (False, 1, "breaks"),
    (False, 2, "alignment"),
    (True, 2, "gap"),
], ids=["width", "breaks", "alignment", "gap"])
@pytest.mark.parametrize("status", [cp_model.FEASIBLE, cp_model.UNKNOWN], ids=["feasible", "unknown"])
def test_stage_stopped_at_its_limit_fails(monkeypatch, spread, call, stage, status):
    stop_at(monkeypatch, call, status)
    name = cp_model.CpSolver().StatusName(status)
    with pytest.raises(BuildError, match=rf"of the {stage} stage \({name},") as caught:
        place.place(inverter(130, 130), SPACING, min_sites=4, spread=spread)
    assert (caught.value.cell, caught.value.step) == ("inverter", "place")


def test_span_stopped_with_a_placement_is_unproven(monkeypatch):
    cell = inverter(130, 130)
    calls = stop_at(monkeypatch, 3, cp_model.FEASIBLE)
    placement = place.place(cell, SPACING)
    assert len(calls) == 4
    assert not placement.span_proven
    assert placement_faults(cell, SPACING, placement) == []
    assert placement.cost() == enumerate_best(cell, SPACING)


def test_span_stopped_without_a_placement_fails(monkeypatch):
    stop_at(monkeypatch, 3, cp_model.UNKNOWN)
    with pytest.raises(BuildError, match=r"of the span stage \(UNKNOWN,"):
        place.place(inverter(130, 130), SPACING)


# One conflict is too few to prove the delay cell's width. Fifty prove its first three stages
# but not its span, which then stops unproven.
def test_real_limits(monkeypatch):
    cell = recipe.load(RECIPE, RULES)
    monkeypatch.setattr(place, "CONFLICT_LIMIT", 1)
    with pytest.raises(BuildError, match=r"of the width stage \(FEASIBLE,"):
        place.place(cell, SPACING)
    monkeypatch.setattr(place, "CONFLICT_LIMIT", 50)
    placement = place.place(cell, SPACING)
    assert not placement.span_proven
    assert placement_faults(cell, SPACING, placement) == []
    monkeypatch.undo()
    assert place.place(cell, SPACING).span_proven


# The span limit holds the span stage alone: at a tenth of a unit the programmable cell
# still proves its width, breaks and alignment, and keeps the span it has found.
def test_span_limit_holds_span_alone(monkeypatch):
    cell = recipe.load(PDLY2_RECIPE, RULES)
    names = recorded_stages(monkeypatch)
    monkeypatch.setattr(place, "SPAN_LIMIT", 0.1)
    placement = place.place(cell, SPACING)
    assert names == ["width", "breaks", "alignment", "span"]
    assert not placement.span_proven
    assert placement_faults(cell, SPACING, placement) == []
    assert (placement.breaks, placement.aligned) == measured(cell, placement)[:2]


# ROW ENDS
# The switches of the single-source cells stand at a row end, so the starved node's wire
# never passes the gate on A.
@pytest.mark.parametrize("path", [RECIPE, HOLD_RECIPE])
def test_switches_stand_at_a_row_end(path):
    cell = recipe.load(path, RULES)
    assert {d.name for d in cell.devices if d.row_end} == {"MPA", "MNA"}
    placement = placed(cell)
    for row in placement.rows.values():
        inner = {slot.device.name for slot in row[1:-1]}
        assert not inner & {"MPA", "MNA"}


def test_without_row_end_the_switch_sits_inside():
    cell = recipe.load(HOLD_RECIPE, RULES)
    free = replace(cell, devices=[replace(d, row_end=False) for d in cell.devices])
    placement = place.place(free, SPACING)
    assert any(slot.device.name == "MPA" for slot in placement.rows["p"][1:-1])
    assert placement.cost() == enumerate_best(free, SPACING)


def test_checker_refuses_a_row_end_device_inside():
    cell = recipe.load(HOLD_RECIPE, RULES)
    free = replace(cell, devices=[replace(d, row_end=False) for d in cell.devices])
    placement = place.place(free, SPACING)
    assert any("MPA is not at an end of its row" in fault for fault in placement_faults(cell, SPACING, placement))
