from dataclasses import dataclass, field
from itertools import pairwise

from ortools.sat.python import cp_model

from . import GRID_NM, BuildError

SEED = 7
DETERMINISTIC_LIMIT = 60.0
SPAN_LIMIT = 10.0       # net span may stop here with its best placement
CONFLICT_LIMIT = 2_000_000
MAX_SITES = 40


@dataclass(frozen=True)
class Spacing:
    """Placement pitches in nm, derived from the rule table."""
    shared: int       # two gates on one uncontacted diffusion
    stepped: int      # two gates of unequal width on one diffusion, which steps between them
    contacted: int    # two gates on one contacted diffusion
    end: int          # gate to the end of its contacted diffusion
    broken: int       # two gates on either side of a diffusion break
    edge: int         # diffusion to the cell's side edge
    site: int

    @classmethod
    def from_rules(cls, rules, template):
        r = {name: round(value * 1000) for name, value in rules["rules"].items() if name != "grid"}
        end = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]
        # PMOS active keeps pSD.c inside the pSD that overhangs the side edges
        overhang = min(round(shape["side_overhang"] * 1000) for shape in template["psd"])
        edge = max(_ceil5(r["Act.b"] / 2), r["pSD.c"] - overhang)
        # The wider device's Activ keeps Act.c past its gate and the narrower gate stays
        # Gat.d clear of it.
        stepped = max(r["Gat.b"], r["Act.c"] + r["Gat.d"])
        return cls(shared=r["Gat.b"], stepped=stepped, contacted=2 * r["Cnt.f"] + r["Cnt.a"], end=end,
                   broken=2 * end + r["Act.b"], edge=edge, site=round(template["row"]["site_width"] * 1000))


def _ceil5(value):
    return int(-(-value // 5) * 5)


@dataclass
class Slot:
    device: object
    x: int            # left edge of the gate, nm
    flip: bool        # False: source left, drain right

    @property
    def left(self):
        return self.device.drain if self.flip else self.device.source

    @property
    def right(self):
        return self.device.source if self.flip else self.device.drain


@dataclass
class Placement:
    cell: str
    sites: int
    width: int
    rows: dict                      # "p" and "n": list of Slot, left to right
    breaks: int
    aligned: int
    span: int
    contactless: set = field(default_factory=set)
    span_proven: bool = True

    def cost(self):
        return (self.sites, self.breaks, -self.aligned, self.span)


def contactless_nets(recipe):
    """Nets that need no contact when their two diffusions abut."""
    found = set()
    for net in recipe.nets():
        if net in ("VDD", "VSS") or net in recipe.pins:
            continue
        terminals = recipe.terminals(net)
        devices = {name for name, _ in terminals}
        if len(terminals) == 2 and len(devices) == 2 and all(kind in "ds" for _, kind in terminals):
            rows = {d.row for d in recipe.devices if d.name in devices}
            if len(rows) == 1:
                found.add(net)
    return found


def gap(spacing, contactless, right_net, left_net, widths):
    """Least gap in nm between two neighbouring gates of a row, by the nets and the widths
    of the ends that meet. A step in the Activ costs the stepped gap and a break the broken
    one, so the width objective weighs one against the other. A contacted node of unequal
    widths also steps, and takes whichever gap is larger."""
    if right_net != left_net:
        return spacing.broken
    least = spacing.shared if right_net in contactless else spacing.contacted
    if widths[0] != widths[1]:
        least = max(least, spacing.stepped)
    return least


def _ends(device, flip):
    return (device.drain, device.source) if flip else (device.source, device.drain)


def least_gaps(devices, spacing, contactless):
    """Least distance in nm from the right end of one gate to the left end of another gate
    to its right, over both flips and any devices between them, for each pair of a row."""
    direct = {}
    for a in devices:
        for b in devices:
            if a is not b:
                direct[a.name, b.name] = min(gap(spacing, contactless, _ends(a, flip_a)[1], _ends(b, flip_b)[0],
                                                 (a.w, b.w))
                                             for flip_a in (False, True) for flip_b in (False, True))
    found = {}
    for (a, b), least in direct.items():
        others = [d.l for d in devices if d.name not in (a, b)]
        if others:
            least = min(least, 2 * min(direct.values()) + min(others))
        found[a, b] = least
    return found


def _tree_weight(members, distance):
    """Weight of the least spanning tree over members, which no path through them undercuts."""
    inside, weight = {members[0]}, 0
    while len(inside) < len(members):
        step, member = min((distance(a, b), b) for a in inside for b in members if b not in inside)
        inside.add(member)
        weight += step
    return weight


@dataclass
class Model:
    """The placer's CP-SAT model and the handles that the stages and the proofs need."""
    model: object
    x: dict
    flip: dict
    sites: object
    slack: object
    break_terms: list
    pairs: list
    spans: list
    contactless: set


def build_model(recipe, spacing, max_sites=MAX_SITES, min_sites=1, spread=False):
    model = cp_model.CpModel()
    contactless = contactless_nets(recipe)
    # The model counts in 5 nm grid steps, which keeps the domains small.
    g = GRID_NM
    sizes = [spacing.shared, spacing.stepped, spacing.contacted, spacing.end, spacing.broken, spacing.edge,
             spacing.site]
    sizes += [device.l for device in recipe.devices]
    if any(size % g for size in sizes):
        raise BuildError(recipe.cell, "place", f"a spacing or length is off the {g} nm grid")
    horizon = max_sites * spacing.site // g
    if min_sites > max_sites:
        raise BuildError(recipe.cell, "place", f"at least {min_sites} sites asked, at most {max_sites} allowed")
    sites = model.NewIntVar(min_sites, max_sites, "sites")
    x, flip = {}, {}
    for device in recipe.devices:
        x[device.name] = model.NewIntVar(0, horizon, f"x_{device.name}")
        flip[device.name] = model.NewBoolVar(f"flip_{device.name}")

    # ROW ORDER
    break_terms = []
    slack = model.NewIntVar(0, horizon if spread else 0, "slack")

    # Every gate lies between both ends of its row. The arcs imply it only through the first
    # and last device, and said directly it bounds the x of every gate.
    for device in recipe.devices:
        model.Add(x[device.name] >= (spacing.edge + spacing.end) // g + slack)
        model.Add(sites * (spacing.site // g) >= x[device.name] + (device.l + spacing.end + spacing.edge) // g + slack)
    arcs_of = {}
    for row in ("p", "n"):
        devices = [d for d in recipe.devices if d.row == row]
        if not devices:
            raise BuildError(recipe.cell, "place", f"no {row.upper()}MOS device")
        arcs = []
        gap_terms = []
        joins = {}
        for i, a in enumerate(devices, 1):
            start = model.NewBoolVar(f"start_{a.name}")
            stop = model.NewBoolVar(f"stop_{a.name}")
            arcs.append((0, i, start))
            arcs.append((i, 0, stop))
            model.Add(x[a.name] >= (spacing.edge + spacing.end) // g + slack).OnlyEnforceIf(start)
            model.Add(sites * (spacing.site // g) >= x[a.name] + (a.l + spacing.end + spacing.edge) // g + slack
                      ).OnlyEnforceIf(stop)
            if a.row_end:
                model.AddBoolOr([start, stop])
            for j, b in enumerate(devices, 1):
                if a is b:
                    continue
                arc = model.NewBoolVar(f"arc_{a.name}_{b.name}")
                arcs.append((i, j, arc))
                combos = []
                for flip_a in (False, True):
                    for flip_b in (False, True):
                        literal = model.NewBoolVar(f"arc_{a.name}_{b.name}_{int(flip_a)}{int(flip_b)}")
                        combos.append(literal)
                        model.AddImplication(literal, flip[a.name] if flip_a else flip[a.name].Not())
                        model.AddImplication(literal, flip[b.name] if flip_b else flip[b.name].Not())
                        right = _ends(a, flip_a)[1]
                        left = _ends(b, flip_b)[0]
                        between = gap(spacing, contactless, right, left, (a.w, b.w))
                        model.Add(x[b.name] >= x[a.name] + (a.l + between) // g + slack).OnlyEnforceIf(literal)
                        gap_terms.append(between // g * literal)
                        if right != left:
                            break_terms.append(literal)
                        else:
                            joins.setdefault(right, []).append(literal)
                model.Add(sum(combos) == arc)
        model.AddCircuit(arcs)
        arcs_of[row] = arcs

        # The row's whole length as one sum; it adds nothing the arcs do not imply, but it
        # gives the solver a bound on width that it cannot find from the arcs alone.
        fixed = 2 * (spacing.edge + spacing.end) + sum(d.l for d in devices)
        model.Add(sites * (spacing.site // g) >= fixed // g + sum(gap_terms) + (len(devices) + 1) * slack)

        # Each join at a net takes two device ends on that net, a bound the solver does not see.
        for net, literals in joins.items():
            ends = sum((d.drain == net) + (d.source == net) for d in devices)
            model.Add(sum(literals) <= ends // 2)

        # Devices with the same size and nets are interchangeable, so they keep recipe order.
        for i, a in enumerate(devices):
            for b in devices[i + 1:]:
                if (a.type, a.w, a.l, a.gate, a.drain, a.source, a.row_end) == \
                        (b.type, b.w, b.l, b.gate, b.drain, b.source, b.row_end):
                    model.Add(x[a.name] < x[b.name])
                    break

    # GATE ALIGNMENT
    pairs = []
    partners = {d.name: [] for d in recipe.devices}
    for p in (d for d in recipe.devices if d.row == "p"):
        for n in (d for d in recipe.devices if d.row == "n"):
            if p.gate == n.gate and p.l == n.l and p.gate not in ("VDD", "VSS"):
                literal = model.NewBoolVar(f"align_{p.name}_{n.name}")
                model.Add(x[p.name] == x[n.name]).OnlyEnforceIf(literal)
                pairs.append(literal)
                partners[p.name].append(literal)
                partners[n.name].append(literal)
    for literals in partners.values():
        if len(literals) > 1:
            model.AddAtMostOne(literals)

    # NET SPAN
    spans = []
    reach_all = 2 * horizon + max(d.l for d in recipe.devices) // g
    least = {row: least_gaps([d for d in recipe.devices if d.row == row], spacing, contactless) for row in ("p", "n")}
    lengths = {d.name: d.l for d in recipe.devices}
    rows = {d.name: d.row for d in recipe.devices}
    for net in recipe.ordered_nets():
        if net in ("VDD", "VSS"):
            continue
        members = sorted({name for name, _ in recipe.terminals(net)})
        if len(members) < 2:
            continue
        centres = []
        for name in members:
            device = next(d for d in recipe.devices if d.name == name)
            centre = model.NewIntVar(0, 2 * horizon + device.l // g, f"c_{net}_{name}")
            model.Add(centre == 2 * x[name] + device.l // g)
            centres.append(centre)
        high = model.NewIntVar(0, reach_all, f"hi_{net}")
        low = model.NewIntVar(0, reach_all, f"lo_{net}")
        model.AddMaxEquality(high, centres)
        model.AddMinEquality(low, centres)
        spans.append(high - low)

        # Members in one row stand apart by their gates and the least gaps between them, a
        # bound that the solver's relaxation of the row order does not see.
        for row, gaps in least.items():
            inside = [name for name in members if rows[name] == row]
            if len(inside) < 2:
                continue
            weight = _tree_weight(inside, lambda a, b: lengths[a] + lengths[b] + 2 * gaps[a, b])
            model.Add(high - low >= weight // g + 2 * (len(inside) - 1) * slack)

    return Model(model, x, flip, sites, slack, break_terms, pairs, spans, contactless)


def place(recipe, spacing, max_sites=MAX_SITES, min_sites=1, spread=False, previous=None):
    """Order, flip and x of every device. The stages solve in turn for width, diffusion breaks,
    gate alignment (or, with spread, the narrowest gap) and net span, each fixed at its optimum
    before the next. With spread, the room left over at the width asked for goes into the
    narrowest gap of either row, which gives the router room where the devices stand.
    previous is a narrower placement of the same recipe, whose device order each stage
    tries first."""
    built = build_model(recipe, spacing, max_sites, min_sites, spread)
    model = built.model
    stages = [("width", built.sites, 1), ("breaks", sum(built.break_terms), 1)]
    if spread:
        # A widened cell already pays for its room, and aligned gates stack the long devices
        # of both rows over each other, which blocks the channel; room comes before alignment.
        stages.append(("gap", built.slack, -1))
    else:
        stages.append(("alignment", sum(built.pairs), -1))
    stages.append(("span", sum(built.spans), 1))
    solver = None
    for name, expression, sense in stages:
        if sense > 0:
            model.Minimize(expression)
        else:
            model.Maximize(expression)
        if previous is not None:
            _hint_order(model, built, previous, name)
        solver, proven = _solve(recipe, model, name)
        model.Add(expression == round(solver.Value(expression)))
        # The whole placement as the next stage's hint, which it meets, so that a stage that
        # stops at its limit has a placement at least this good.
        _hint(model, model, solver)
    placement = _placement(recipe, spacing, built, solver)
    placement.span_proven = proven
    return placement


def _solver(stage):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = SPAN_LIMIT if stage == "span" else DETERMINISTIC_LIMIT
    solver.parameters.max_number_of_conflicts = CONFLICT_LIMIT
    return solver


def _hint_order(model, built, previous, stage):
    """Hint the stage with its best placement in the order and flips of the previous width,
    where that order still meets the stages fixed so far. A widened cell mostly keeps its
    order, and the span stage, which may stop at its limit, then starts from that order's
    span at this width and not from a poor first placement."""
    fixed = model.Clone()
    for row in previous.rows.values():
        for slot in row:
            fixed.Add(fixed.GetIntVarFromProtoIndex(built.flip[slot.device.name].Index()) == int(slot.flip))
        for left, right in pairwise(row):
            fixed.Add(fixed.GetIntVarFromProtoIndex(built.x[left.device.name].Index())
                      < fixed.GetIntVarFromProtoIndex(built.x[right.device.name].Index()))
    fixed.ClearHints()
    solver = _solver(stage)
    if solver.Solve(fixed) in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        _hint(model, fixed, solver)


def _hint(model, solved, solver):
    """Every variable of model at its value in the solution of solved, a model of the same
    variables."""
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        model.AddHint(model.GetIntVarFromProtoIndex(index), solver.Value(solved.GetIntVarFromProtoIndex(index)))


def _solve(recipe, model, stage):
    """One stage at the fixed limits, and whether it reached a proven optimum. Span alone may
    stop at its limit with the best placement found so far, because the programmable cells
    are too large to prove it, and the placement then says so."""
    solver = _solver(stage)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise BuildError(recipe.cell, "place", "infeasible")
    if status == cp_model.FEASIBLE and stage == "span":
        return solver, False
    if status != cp_model.OPTIMAL:
        raise BuildError(recipe.cell, "place", f"stopped at its limit without a proven optimum of the "
                         f"{stage} stage ({solver.StatusName(status)}, best {solver.ObjectiveValue():g}, "
                         f"bound {solver.BestObjectiveBound():g})")
    return solver, True


def _aligned(rows):
    """PMOS and NMOS gates that stand level with the same net and length, each used once; a
    spread placement has no alignment stage, so its pair literals say nothing."""
    taken, count = set(), 0
    for upper in rows["p"]:
        for lower in rows["n"]:
            device, other = upper.device, lower.device
            if lower.x == upper.x and other.name not in taken and device.gate == other.gate \
                    and device.l == other.l and device.gate not in ("VDD", "VSS"):
                taken.add(other.name)
                count += 1
                break
    return count


def _placement(recipe, spacing, built, solver):
    g = GRID_NM
    x, flip, sites = built.x, built.flip, built.sites
    break_terms, pairs, spans, contactless = built.break_terms, built.pairs, built.spans, built.contactless
    rows = {}
    for row in ("p", "n"):
        slots = [Slot(d, solver.Value(x[d.name]) * g, bool(solver.Value(flip[d.name])))
                 for d in recipe.devices if d.row == row]
        rows[row] = sorted(slots, key=lambda s: s.x)
    placement = Placement(recipe.cell, solver.Value(sites), solver.Value(sites) * spacing.site, rows,
                          breaks=sum(solver.Value(t) for t in break_terms),
                          aligned=_aligned(rows),
                          span=sum(solver.Value(s) for s in spans) * g, contactless=contactless)
    return placement
