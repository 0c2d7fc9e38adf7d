from dataclasses import dataclass
from pathlib import Path

import z3

from . import BuildError, place, route

SEED = 5
RLIMIT = 300_000_000
INT64_MIN = -(2 ** 63)
INT64_MAX = 2 ** 63 - 1

PLACER_SCOPE = ("every placement of the recipe under the placer's rules at this width; a narrower cell has "
                "less room, so it fails as well")
ROUTER_SCOPE = ("the router's candidate options at the placement the placer chose at this width, "
                "not every placement of this width")
METAL1_SCOPE = "the router's candidate options at the final placement, not every possible wire"


class ProofError(BuildError):
    """A proof could not be decided, or its input is unusable."""

    def __init__(self, cell, message):
        super().__init__(cell, "prove", message)


@dataclass
class Claim:
    claim: str          # narrower placement, narrower routing, Metal1 only
    scope: str
    sites: int          # width the claim is about
    layers: tuple       # routing layers allowed, empty for placement
    verdict: str        # unsat (proven impossible), sat (possible) or not needed
    used: int = 0       # z3 resource count
    note: str = ""


# TRANSLATION

def _number(value):
    return str(value) if value >= 0 else f"(- {-value})"


def _all(terms):
    if not terms:
        return "true"
    return terms[0] if len(terms) == 1 else f"(and {' '.join(terms)})"


def _any(terms):
    if not terms:
        return "false"
    return terms[0] if len(terms) == 1 else f"(or {' '.join(terms)})"


def _plus(terms):
    if not terms:
        return "0"
    return terms[0] if len(terms) == 1 else f"(+ {' '.join(terms)})"


class Translation:
    """A CP-SAT model proto as SMT-LIB text for z3, objective left out. Only the constraint
    kinds that the placer and router produce are known; any other kind is refused, so that
    no constraint is ever skipped.

    The "boolean" encoding keeps literals as Booleans and sums of them as pseudo-Boolean
    constraints, for z3's finite-domain solver; it suits the router's clauses. The "integer"
    encoding makes every literal a 0/1 integer and every sum linear arithmetic, so that the
    simplex sees the whole relaxation; the placer's width bounds need that, and the other
    encoding left the 20-device cell undecided at an rlimit of 10^9. The text goes to z3's own
    parser, because building the terms through the Python API takes many times longer."""

    KINDS = ("bool_or", "bool_and", "at_most_one", "exactly_one", "linear", "lin_max", "circuit")
    ENCODINGS = ("boolean", "integer")

    def __init__(self, proto, encoding="boolean"):
        if encoding not in self.ENCODINGS:
            raise ValueError(f"unknown encoding {encoding}")
        self.integer = encoding == "integer"
        self.lines = []
        self.boolean = []     # per variable: whether it is 0/1
        self.fixed = []       # per variable: its one value, or None
        self.extra = 0
        if len(proto.assumptions):
            raise ValueError("the model has assumptions")
        for index, variable in enumerate(proto.variables):
            self._variable(index, list(variable.domain))
        for index, constraint in enumerate(proto.constraints):
            kind = self._kind(index, constraint)
            enforced = [self._literal(literal) for literal in constraint.enforcement_literal]
            if enforced and kind in ("lin_max", "circuit"):
                raise ValueError(f"constraint {index} has enforcement on {kind}")
            body = getattr(self, f"_{kind}")(getattr(constraint, kind))
            if enforced:
                body = f"(=> {_all(enforced)} {body})"
            self.lines.append(f"(assert {body})")

    @property
    def text(self):
        return "\n".join(self.lines)

    def _kind(self, index, constraint):
        # The kinds are one oneof in the proto, so the first known kind present is the only one.
        for kind in self.KINDS:
            if getattr(constraint, f"has_{kind}")():
                return kind
        present = [name[4:] for name in dir(constraint) if name.startswith("has_") and getattr(constraint, name)()]
        if not present:
            raise ValueError(f"constraint {index} has no kind")
        raise ValueError(f"constraint {index} is a {present[0]}, which the proof does not translate")

    # variables and literals

    def _variable(self, index, domain):
        self._check_domain(domain)
        name = f"v{index}"
        literal = domain[0] >= 0 and domain[-1] <= 1
        self.boolean.append(literal)
        # An integer of one value enters every sum as a constant, which turns the placer's
        # width sum at a fixed site count into a sum of literals alone.
        self.fixed.append(domain[0] if domain[0] == domain[-1] and not literal else None)
        if literal and not self.integer:
            self.lines.append(f"(declare-const {name} Bool)")
            if domain[0] == domain[-1]:
                self.lines.append(f"(assert {name})" if domain[0] else f"(assert (not {name}))")
            return
        self.lines.append(f"(declare-const {name} Int)")
        self.lines.append(f"(assert {self._within(name, domain)})")

    @staticmethod
    def _check_domain(domain):
        if not domain or len(domain) % 2 or any(a > b for a, b in zip(domain, domain[1:])):
            raise ValueError(f"garbled domain {domain}")

    def _within(self, expression, domain):
        self._check_domain(domain)
        spans = []
        for low, high in zip(domain[::2], domain[1::2]):
            if low == high:
                spans.append(f"(= {expression} {_number(low)})")
                continue
            terms = []
            if low > INT64_MIN:
                terms.append(f"(>= {expression} {_number(low)})")
            if high < INT64_MAX:
                terms.append(f"(<= {expression} {_number(high)})")
            spans.append(_all(terms))
        return _any(spans)

    def _index(self, index):
        if not 0 <= index < len(self.boolean):
            raise ValueError(f"variable {index} is out of range")
        return index

    def _literal_index(self, literal):
        index = self._index(literal if literal >= 0 else -literal - 1)
        if not self.boolean[index]:
            raise ValueError(f"literal {literal} is on an integer variable")
        return index

    def _literal(self, literal):
        """A literal as a formula."""
        index = self._literal_index(literal)
        if self.integer:
            return f"(= v{index} {1 if literal >= 0 else 0})"
        return f"v{index}" if literal >= 0 else f"(not v{index})"

    def _count(self, literal):
        """A literal as a 0/1 term."""
        index = self._literal_index(literal)
        if self.integer:
            return f"v{index}" if literal >= 0 else f"(- 1 v{index})"
        return f"(ite v{index} 1 0)" if literal >= 0 else f"(ite v{index} 0 1)"

    def _sum(self, variables, coefficients, offset=0):
        if len(variables) != len(coefficients):
            raise ValueError("a linear expression has unequal vars and coeffs")
        terms = []
        for variable, coefficient in zip(variables, coefficients):
            index = self._index(variable)
            if not coefficient:
                continue
            value = self._count(index) if self.boolean[index] else f"v{index}"
            terms.append(value if coefficient == 1 else f"(* {_number(coefficient)} {value})")
        if offset:
            terms.append(_number(offset))
        return _plus(terms)

    def _weighted(self, literals, weights, domain):
        """A weighted sum of literals within a domain."""
        self._check_domain(domain)
        if self.integer or not literals:
            terms = [self._count(literal) if weight == 1 else f"(* {_number(weight)} {self._count(literal)})"
                     for literal, weight in zip(literals, weights) if weight]
            return self._within(_plus(terms), domain)

        # z3 takes only weights above zero, so a negative weight moves onto the negated
        # literal and the bounds shift by it.
        pairs, shift = [], 0
        for literal, weight in zip(literals, weights):
            if weight > 0:
                pairs.append((self._literal(literal), weight))
            elif weight < 0:
                pairs.append((self._literal(-literal - 1), -weight))
                shift += weight
        total = sum(weight for _, weight in pairs)
        head = " ".join(str(weight) for _, weight in pairs)
        body = " ".join(literal for literal, _ in pairs)
        spans = []
        for low, high in zip(domain[::2], domain[1::2]):
            low = max(low - shift, 0) if low > INT64_MIN else 0
            high = min(high - shift, total) if high < INT64_MAX else total
            if low > high:
                continue
            if low == high:
                spans.append(f"((_ pbeq {low} {head}) {body})")
                continue
            terms = []
            if low > 0:
                terms.append(f"((_ pbge {low} {head}) {body})")
            if high < total:
                terms.append(f"((_ pble {high} {head}) {body})")
            spans.append(_all(terms))
        return _any(spans)

    # constraint kinds

    def _bool_or(self, body):
        return _any([self._literal(literal) for literal in body.literals])

    def _bool_and(self, body):
        return _all([self._literal(literal) for literal in body.literals])

    def _at_most_one(self, body):
        literals = list(body.literals)
        return self._weighted(literals, [1] * len(literals), [INT64_MIN, 1])

    def _exactly_one(self, body):
        literals = list(body.literals)
        return self._weighted(literals, [1] * len(literals), [1, 1])

    def _linear(self, body):
        variables, coefficients = list(body.vars), list(body.coeffs)
        if len(variables) != len(coefficients):
            raise ValueError("a linear constraint has unequal vars and coeffs")
        domain = list(body.domain)
        self._check_domain(domain)
        constant = 0
        literals, weights = [], []
        for variable, coefficient in zip(variables, coefficients):
            index = self._index(variable)
            if self.fixed[index] is not None:
                constant += coefficient * self.fixed[index]
            else:
                literals.append(index)
                weights.append(coefficient)
        if all(self.boolean[index] for index in literals):
            shifted = [bound - constant if INT64_MIN < bound < INT64_MAX else bound for bound in domain]
            return self._weighted(literals, weights, shifted)
        return self._within(self._sum(variables, coefficients), domain)

    def _lin_max(self, body):
        if not len(body.exprs):
            raise ValueError("lin_max over no expressions")
        target = self._sum(body.target.vars, body.target.coeffs, body.target.offset)
        exprs = [self._sum(e.vars, e.coeffs, e.offset) for e in body.exprs]
        return _all([f"(>= {target} {e})" for e in exprs] + [_any([f"(= {target} {e})" for e in exprs])])

    def _circuit(self, body):
        # Each node has one arc in and one out, and an order integer that rises by one along
        # every chosen arc except those into the first node, which leaves no room for a
        # second loop.
        if not len(body.tails) == len(body.heads) == len(body.literals):
            raise ValueError("a circuit has unequal tails, heads and literals")
        arcs = list(zip(body.tails, body.heads, body.literals))
        if any(tail == head for tail, head, _ in arcs):
            raise ValueError("a circuit with a skipped node, which the proof does not translate")
        nodes = sorted({tail for tail, _, _ in arcs} | {head for _, head, _ in arcs})
        if not nodes:
            return "true"
        self.extra += 1
        order = {node: f"order{self.extra}_{node}" for node in nodes}
        for name in order.values():
            self.lines.append(f"(declare-const {name} Int)")
        first = nodes[0]
        terms = [f"(= {order[first]} 0)"]
        for node in nodes[1:]:
            terms += [f"(>= {order[node]} 1)", f"(<= {order[node]} {len(nodes) - 1})"]
        for node in nodes:
            for literals in ([literal for tail, _, literal in arcs if tail == node],
                             [literal for _, head, literal in arcs if head == node]):
                terms.append(self._weighted(literals, [1] * len(literals), [1, 1]))
        for tail, head, literal in arcs:
            if head != first:
                terms.append(f"(=> {self._literal(literal)} (= {order[head]} (+ {order[tail]} 1)))")
        return _all(terms)


# DECISION

LOGIC = {"boolean": "QF_FD", "integer": "QF_LIA"}


def decide(cell, claim, model, rlimit=None, encoding="boolean"):
    """z3's verdict on a CP-SAT model (sat or unsat) and the resource count it took."""
    rlimit = RLIMIT if rlimit is None else rlimit
    try:
        text = Translation(model.Proto(), encoding).text
    except ValueError as error:
        raise ProofError(cell, f"{claim}: the model cannot be translated: {error}")
    solver = z3.SolverFor(LOGIC[encoding], ctx=z3.Context())
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)
    solver.from_string(text)
    verdict = solver.check()
    if verdict == z3.unknown:
        raise ProofError(cell, f"{claim}: undecided within rlimit {rlimit} ({solver.reason_unknown()})")
    statistics = solver.statistics()
    if "rlimit count" not in statistics.keys():
        raise ProofError(cell, f"{claim}: z3 gave no rlimit count")
    return ("sat" if verdict == z3.sat else "unsat"), int(statistics.get_key_value("rlimit count"))


# CLAIMS

def lower_bound(recipe, spacing):
    """Least sites by rows alone: gate lengths, the least gap between neighbours and both ends."""
    least = min(spacing.shared, spacing.stepped, spacing.contacted, spacing.broken)
    found = 0
    for row in ("p", "n"):
        devices = [d for d in recipe.devices if d.row == row]
        if not devices:
            raise ProofError(recipe.cell, f"no {row.upper()}MOS device")
        length = sum(d.l for d in devices) + (len(devices) - 1) * least + 2 * (spacing.end + spacing.edge)
        found = max(found, -(-length // spacing.site))
    return found


def _router(recipe, placement, rules, template, layers):
    table = route.Rules(rules)
    frame = route.build_frame(recipe, placement, table, template)
    pitch = round(template["pins"]["m2_pitch"] * 1000)
    offset = round(template["pins"]["m2_offset"] * 1000)
    router = route.Router(frame, table, pitch, offset, layers=layers)
    router.build()
    return router


def prove(recipe, spacing, placements, routing, rules, template, rlimit=None, unrouted=None):
    """Claims for one built cell. placements are those the build tried, in order: the
    placer's own first, the routed one last. unrouted holds the router's model of each
    placement that found no routing, in the same order, and a model missing there is built
    again."""
    cell = recipe.cell
    if not placements or routing is None:
        raise ProofError(cell, "no placement or routing to prove against")
    first, final = placements[0], placements[-1]
    claims = []

    # NARROWER PLACEMENT
    bound = lower_bound(recipe, spacing)
    if first.sites < bound:
        raise ProofError(cell, f"the placer's {first.sites} sites are under the row bound of {bound}")
    claim = Claim("narrower placement", PLACER_SCOPE, first.sites - 1, (), "not needed",
                  note=f"row bound {bound} sites")
    if first.sites > bound:
        built = place.build_model(recipe, spacing, max_sites=first.sites - 1, min_sites=first.sites - 1)
        claim.verdict, claim.used = decide(cell, f"placement at {first.sites - 1} sites", built.model, rlimit,
                                             "integer")
    claims.append(claim)

    # NARROWER ROUTING
    if final.sites > first.sites:
        tried = placements[-2] if len(placements) > 1 else None
        if tried is None or tried.sites != final.sites - 1:
            raise ProofError(cell, f"the placement tried at {final.sites - 1} sites is missing")
        model = unrouted[len(placements) - 2] if unrouted and len(unrouted) == len(placements) - 1 else None
        if model is None:
            model = _router(recipe, tried, rules, template, ("Metal1", "Metal2")).model
        claim = Claim("narrower routing", ROUTER_SCOPE, tried.sites, ("Metal1", "Metal2"), "unsat")
        claim.verdict, claim.used = decide(cell, f"routing at {tried.sites} sites", model, rlimit)
    else:
        claim = Claim("narrower routing", ROUTER_SCOPE, final.sites - 1, ("Metal1", "Metal2"), "not needed",
                      note="routed at the placer's width")
    claims.append(claim)

    # METAL1 ONLY
    if routing.m2_nets:
        router = _router(recipe, final, rules, template, ("Metal1",))
        claim = Claim("Metal1 only", METAL1_SCOPE, final.sites, ("Metal1",), "unsat",
                      note=f"Metal2 nets {', '.join(routing.m2_nets)}")
        claim.verdict, claim.used = decide(cell, f"Metal1-only routing at {final.sites} sites", router.model, rlimit)
    else:
        claim = Claim("Metal1 only", METAL1_SCOPE, final.sites, ("Metal1",), "not needed",
                      note="routed in Metal1 alone")
    claims.append(claim)
    return claims


# RECORD

def _quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_record(path, cell, claims, rlimit=None):
    rlimit = RLIMIT if rlimit is None else rlimit
    lines = ["# unsat: proven impossible, sat: possible, not needed: nothing to prove",
             f"cell = {_quoted(cell)}", f"z3 = {_quoted(z3.get_version_string())}", f"rlimit = {rlimit}", ""]
    for claim in claims:
        lines += ["[[claim]]", f"claim = {_quoted(claim.claim)}", f"sites = {claim.sites}"]
        if claim.layers:
            lines.append(f"layers = [{', '.join(_quoted(layer) for layer in claim.layers)}]")
        lines += [f"verdict = {_quoted(claim.verdict)}", f"rlimit_used = {claim.used}",
                  f"scope = {_quoted(claim.scope)}"]
        if claim.note:
            lines.append(f"note = {_quoted(claim.note)}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
