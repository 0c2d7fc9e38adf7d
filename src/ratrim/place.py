from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import GRID_NM, BuildError

SEED = 7
DETERMINISTIC_LIMIT = 60.0
CONFLICT_LIMIT = 2_000_000
MAX_SITES = 40


@dataclass(frozen=True)
class Spacing:
    """Placement pitches in nm, derived from the rule table."""
    shared: int       # two gates on one uncontacted diffusion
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
        return cls(shared=r["Gat.b"], contacted=2 * r["Cnt.f"] + r["Cnt.a"], end=end,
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


def gap(spacing, contactless, right_net, left_net):
    if right_net != left_net:
        return spacing.broken
    return spacing.shared if right_net in contactless else spacing.contacted


def _ends(device, flip):
    return (device.drain, device.source) if flip else (device.source, device.drain)


def place(recipe, spacing, max_sites=MAX_SITES, min_sites=1, spread=False):
    """Order, flip and x of every device. With spread, the room left over at the width asked
    for goes into the narrowest gap of either row, ahead of net span, which gives the router
    room where the devices stand, not at the cell's end."""
    model = cp_model.CpModel()
    contactless = contactless_nets(recipe)
    # The model counts in 5 nm grid steps, which keeps the domains small.
    g = GRID_NM
    sizes = [spacing.shared, spacing.contacted, spacing.end, spacing.broken, spacing.edge, spacing.site]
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
    arcs_of = {}
    for row in ("p", "n"):
        devices = [d for d in recipe.devices if d.row == row]
        if not devices:
            raise BuildError(recipe.cell, "place", f"no {row.upper()}MOS device")
        arcs = []
        for i, a in enumerate(devices, 1):
            start = model.NewBoolVar(f"start_{a.name}")
            stop = model.NewBoolVar(f"stop_{a.name}")
            arcs.append((0, i, start))
            arcs.append((i, 0, stop))
            model.Add(x[a.name] >= (spacing.edge + spacing.end) // g + slack).OnlyEnforceIf(start)
            model.Add(sites * (spacing.site // g) >= x[a.name] + (a.l + spacing.end + spacing.edge) // g + slack
                      ).OnlyEnforceIf(stop)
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
                        model.Add(x[b.name] >= x[a.name] + (a.l + gap(spacing, contactless, right, left)) // g + slack
                                  ).OnlyEnforceIf(literal)
                        if right != left:
                            break_terms.append(literal)
                model.Add(sum(combos) == arc)
        model.AddCircuit(arcs)
        arcs_of[row] = arcs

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
    for net in sorted(recipe.nets()):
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

    # OBJECTIVE: width, then breaks, then alignment, then the narrowest gap, then span
    breaks = sum(break_terms)
    misaligned = len(pairs) - sum(pairs)
    span_bound = 2 * len(spans) * (reach_all + 1) + 1
    model.Minimize(((sites * 64 + breaks) * 64 + misaligned) * (horizon + 1) * span_bound
                   - slack * span_bound + sum(spans))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
    solver.parameters.max_number_of_conflicts = CONFLICT_LIMIT
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise BuildError(recipe.cell, "place", "infeasible")
    if status != cp_model.OPTIMAL:
        raise BuildError(recipe.cell, "place", f"stopped at its limit without a proven optimum ({solver.StatusName(status)})")

    rows = {}
    for row in ("p", "n"):
        slots = [Slot(d, solver.Value(x[d.name]) * g, bool(solver.Value(flip[d.name])))
                 for d in recipe.devices if d.row == row]
        rows[row] = sorted(slots, key=lambda s: s.x)
    placement = Placement(recipe.cell, solver.Value(sites), solver.Value(sites) * spacing.site, rows,
                          breaks=sum(solver.Value(t) for t in break_terms),
                          aligned=sum(solver.Value(p) for p in pairs),
                          span=sum(solver.Value(s) for s in spans) * g, contactless=contactless)
    return placement
