import os
import random
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from ortools.sat.python import cp_model
from ortools.sat.python.cp_model_helper import CpModelProto

from ratrim import BuildError, build, place, prove, recipe, route

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "recipes"
RULES = recipe.load_rules(ROOT / "tech" / "rules.toml")
TEMPLATE = build.load_template(ROOT / "tech" / "template.toml")
SPACING = place.Spacing.from_rules(RULES, TEMPLATE)
BUFFER = CASES / "place_buffer.toml"


def load(name):
    return recipe.load(CASES / name, RULES)


class Wrapped:
    """A bare proto in the place of a CpModel."""

    def __init__(self, text):
        self.proto = CpModelProto()
        self.proto.parse_text_format(text)

    def Proto(self):
        return self.proto


def verdict(model, encoding="boolean"):
    return prove.decide("case", "claim", model, encoding=encoding)[0]


def cp_sat(model):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_number_of_conflicts = 100_000
    status = solver.Solve(model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    return "unsat" if status == cp_model.INFEASIBLE else "sat"


# PLACEMENT

@pytest.fixture(scope="module")
def nand2():
    cell = load("place_nand2.toml")
    return cell, place.place(cell, SPACING)


def test_placement_at_the_placers_width_is_sat(nand2):
    cell, placement = nand2
    built = place.build_model(cell, SPACING, max_sites=placement.sites, min_sites=placement.sites)
    assert verdict(built.model, "integer") == "sat"


def test_placement_one_site_narrower_is_unsat(nand2):
    cell, placement = nand2
    built = place.build_model(cell, SPACING, max_sites=placement.sites - 1)
    assert verdict(built.model, "integer") == "unsat"


def test_too_small_rlimit_is_undecided(nand2):
    cell, placement = nand2
    built = place.build_model(cell, SPACING, max_sites=placement.sites - 1)
    _, used = prove.decide(cell.cell, "placement", built.model, encoding="integer")
    assert prove.decide(cell.cell, "placement", built.model, rlimit=used, encoding="integer") == ("unsat", used)
    with pytest.raises(prove.ProofError, match=f"undecided within rlimit {used // 2}"):
        prove.decide(cell.cell, "placement", built.model, rlimit=used // 2, encoding="integer")


def test_wider_placement_claims_a_narrowing_is_possible(nand2):
    cell, placement = nand2
    wider = place.place(cell, SPACING, min_sites=placement.sites + 1, spread=True)
    routing = SimpleNamespace(m2_nets=[])
    claims = prove.prove(cell, SPACING, [wider], routing, RULES, TEMPLATE)
    assert (claims[0].claim, claims[0].sites, claims[0].verdict) == ("narrower placement", placement.sites, "sat")
    assert [claim.verdict for claim in claims[1:]] == ["not needed", "not needed"]


# The row bound does not count the breaks that the switches at the row ends cost, so the
# case takes its switches off the row ends.
def test_placement_at_the_row_bound_needs_no_proof():
    cell = load("ratrim_var_s8.toml")
    cell = replace(cell, devices=[replace(device, row_end=False) for device in cell.devices])
    placement = place.place(cell, SPACING)
    assert placement.sites == prove.lower_bound(cell, SPACING)
    claims = prove.prove(cell, SPACING, [placement], SimpleNamespace(m2_nets=[]), RULES, TEMPLATE)
    assert claims[0].verdict == "not needed" and claims[0].used == 0


def row_device(name, row, length):
    return SimpleNamespace(name=name, row=row, l=length)


@pytest.mark.parametrize("p_lengths, n_lengths", [((130, 4000), (130,)), ((130,), (130, 4000))])
def test_row_bound_takes_the_longer_row(p_lengths, n_lengths):
    devices = [row_device(f"P{i}", "p", l) for i, l in enumerate(p_lengths)]
    devices += [row_device(f"N{i}", "n", l) for i, l in enumerate(n_lengths)]
    cell = SimpleNamespace(cell="case", devices=devices)
    longest = 130 + 4000 + SPACING.shared + 2 * (SPACING.end + SPACING.edge)
    assert prove.lower_bound(cell, SPACING) == -(-longest // SPACING.site)


@pytest.mark.parametrize("field", ["shared", "stepped", "contacted", "broken"])
def test_row_bound_takes_the_least_gap(field):
    spacing = replace(SPACING, **{**dict(shared=500, stepped=500, contacted=500, broken=500), field: 5})
    devices = [row_device("P0", "p", 130), row_device("P1", "p", 130), row_device("N0", "n", 130)]
    cell = SimpleNamespace(cell="case", devices=devices)
    length = 260 + 5 + 2 * (spacing.end + spacing.edge)
    assert prove.lower_bound(cell, spacing) == -(-length // spacing.site)


# At the shared gap the PMOS row of this cell fits four sites, so the stepped gap between the
# narrow switch and its source costs the fifth, and the proof must see it.
def test_stepped_cell_one_site_narrower_is_unsat():
    cell = load("stepped_starved.toml")
    placement = place.place(cell, SPACING)
    assert placement.sites == prove.lower_bound(cell, SPACING) + 1
    assert verdict(place.build_model(cell, SPACING, max_sites=placement.sites - 1).model, "integer") == "unsat"
    shared = replace(SPACING, stepped=SPACING.shared)
    assert place.place(cell, shared).sites == placement.sites - 1
    assert verdict(place.build_model(cell, shared, max_sites=placement.sites - 1).model, "integer") == "sat"
    claims = prove.prove(cell, SPACING, [placement], SimpleNamespace(m2_nets=[]), RULES, TEMPLATE)
    assert (claims[0].sites, claims[0].verdict) == (placement.sites - 1, "unsat")


def test_placer_under_the_row_bound_fails(nand2):
    cell, placement = nand2
    narrow = replace(placement, sites=prove.lower_bound(cell, SPACING) - 1)
    with pytest.raises(prove.ProofError, match="under the row bound"):
        prove.prove(cell, SPACING, [narrow], SimpleNamespace(m2_nets=[]), RULES, TEMPLATE)


# MISSING INPUT

def test_no_placement_fails(nand2):
    cell, _ = nand2
    with pytest.raises(prove.ProofError, match="no placement"):
        prove.prove(cell, SPACING, [], SimpleNamespace(m2_nets=[]), RULES, TEMPLATE)


def test_widened_cell_without_the_narrower_try_fails(nand2):
    cell, placement = nand2
    wider = place.place(cell, SPACING, min_sites=placement.sites + 2, spread=True)
    with pytest.raises(prove.ProofError, match=f"tried at {placement.sites + 1} sites is missing"):
        prove.prove(cell, SPACING, [placement, wider], SimpleNamespace(m2_nets=[]), RULES, TEMPLATE)


# TRANSLATION

def test_unknown_encoding_fails():
    with pytest.raises(ValueError, match="unknown encoding"):
        prove.Translation(cp_model.CpModel().Proto(), "real")


def test_unknown_constraint_kind_fails():
    model = cp_model.CpModel()
    a, b = model.NewIntVar(0, 3, "a"), model.NewIntVar(0, 3, "b")
    model.AddAllDifferent([a, b])
    with pytest.raises(prove.ProofError, match="all_diff, which the proof does not translate"):
        verdict(model)


def test_circuit_with_a_skipped_node_fails():
    model = cp_model.CpModel()
    literals = [model.NewBoolVar(f"arc{i}") for i in range(3)]
    model.AddCircuit([(0, 1, literals[0]), (1, 0, literals[1]), (1, 1, literals[2])])
    with pytest.raises(prove.ProofError, match="skipped node"):
        verdict(model)


@pytest.mark.parametrize("text, message", [
    ("variables { domain: [3, 1] }", "garbled domain"),
    ("variables { domain: [0, 1, 2] }", "garbled domain"),
    ("variables { }", "garbled domain"),
    ("variables { domain: [0, 1] } constraints { bool_or { literals: [0, 4] } }", "out of range"),
    ("variables { domain: [0, 5] } constraints { bool_or { literals: [0] } }", "integer variable"),
    ("variables { domain: [0, 1] } constraints { }", "no kind"),
    ("variables { domain: [0, 1] } constraints { linear { vars: [0] coeffs: [1, 2] domain: [0, 1] } }", "unequal"),
    ("variables { domain: [0, 1] } assumptions: [0]", "assumptions"),
])
@pytest.mark.parametrize("encoding", prove.Translation.ENCODINGS)
def test_garbled_proto_fails(text, message, encoding):
    with pytest.raises(prove.ProofError, match=message):
        verdict(Wrapped(text), encoding)


@pytest.mark.parametrize("encoding", prove.Translation.ENCODINGS)
def test_subtour_is_refused(encoding):
    # Two loops of two nodes satisfy one arc in and out of each node, but no single circuit.
    model = cp_model.CpModel()
    arcs = [(0, 1), (1, 0), (2, 3), (3, 2), (1, 2), (3, 0)]
    literals = {arc: model.NewBoolVar(f"arc_{arc}") for arc in arcs}
    model.AddCircuit([(tail, head, literal) for (tail, head), literal in literals.items()])
    assert verdict(model, encoding) == "sat"
    model.Add(literals[(1, 2)] == 0)
    assert cp_sat(model) == verdict(model, encoding) == "unsat"


def random_model(seed):
    rng = random.Random(seed)
    model = cp_model.CpModel()
    bools = [model.NewBoolVar(f"b{i}") for i in range(5)]
    ints = [model.NewIntVar(-4, 6, f"i{i}") for i in range(3)]
    ints.append(model.NewIntVar(2, 2, "fixed"))
    ints.append(model.NewIntVarFromDomain(cp_model.Domain.FromValues([-3, 0, 4]), "holes"))

    def literal():
        value = rng.choice(bools)
        return value if rng.random() < 0.5 else value.Not()

    for _ in range(rng.randint(3, 7)):
        kind = rng.choice(["or", "and", "amo", "one", "linear", "pb", "max", "min", "ne"])
        if kind == "or":
            model.AddBoolOr([literal() for _ in range(rng.randint(1, 3))])
        elif kind == "and":
            model.AddBoolAnd([literal() for _ in range(2)]).OnlyEnforceIf(literal())
        elif kind == "amo":
            model.AddAtMostOne([literal() for _ in range(3)])
        elif kind == "one":
            model.AddExactlyOne([literal() for _ in range(3)])
        elif kind == "linear":
            terms = sum(rng.randint(-3, 3) * value for value in rng.sample(ints + bools, 3))
            model.Add(terms <= rng.randint(-4, 4)).OnlyEnforceIf(literal())
        elif kind == "pb":
            terms = sum(rng.randint(-3, 3) * value for value in rng.sample(bools, 4))
            model.Add(terms + rng.randint(-2, 2) * ints[3] == rng.randint(-2, 3))
        elif kind == "ne":
            model.Add(rng.choice(ints) != rng.choice(ints) + rng.randint(-1, 1))
        else:
            target = model.NewIntVar(-6, 8, "t")
            exprs = [value + rng.randint(-2, 2) for value in rng.sample(ints, 2)]
            (model.AddMaxEquality if kind == "max" else model.AddMinEquality)(target, exprs)
            model.Add(target == rng.randint(-3, 5))
    return model


@pytest.mark.parametrize("encoding", prove.Translation.ENCODINGS)
def test_translation_agrees_with_cp_sat(encoding):
    verdicts = []
    for seed in range(80):
        model = random_model(seed)
        verdicts.append((seed, cp_sat(model), verdict(model, encoding)))
    assert [v for v in verdicts if v[1] != v[2]] == []
    # both outcomes must be present, or the comparison shows little
    assert {v[1] for v in verdicts} == {"sat", "unsat"}


# BUILD

def test_build_writes_the_proof_record(tmp_path):
    placement, routing = build.build_cell(BUFFER, tmp_path, rules=RULES, template=TEMPLATE)
    with open(tmp_path / "proof" / f"{BUFFER.stem}.toml", "rb") as handle:
        record = tomllib.load(handle)
    assert record["rlimit"] == prove.RLIMIT
    claims = {claim["claim"]: claim for claim in record["claim"]}
    assert set(claims) == {"narrower placement", "narrower routing", "Metal1 only"}
    placed = claims["narrower placement"]["sites"] + 1
    widened = placement.sites > placed
    assert (claims["narrower routing"]["verdict"] != "not needed") == widened
    assert (claims["Metal1 only"]["verdict"] != "not needed") == bool(routing.m2_nets)
    assert claims["Metal1 only"]["sites"] == placement.sites
    for claim in claims.values():
        assert claim["verdict"] in ("unsat", "sat", "not needed")
        assert (claim["verdict"] == "not needed") == (claim["rlimit_used"] == 0)
    assert "not every placement" in claims["narrower routing"]["scope"]


def router_verdict(cell, placement, layers):
    frame = route.build_frame(cell, placement, route.Rules(RULES), TEMPLATE)
    router = route.Router(frame, route.Rules(RULES), round(TEMPLATE["pins"]["m2_pitch"] * 1000),
                          round(TEMPLATE["pins"]["m2_offset"] * 1000), layers=layers)
    router.build()
    try:
        router.solve()
    except route.NoRoute as error:
        assert error.reason == "infeasible"
        return "unsat"
    return "sat"


def test_routing_claims_agree_with_the_router():
    cell = load(BUFFER.name)
    first = place.place(cell, SPACING)
    wider = place.place(cell, SPACING, min_sites=first.sites + 1, spread=True)
    claims = prove.prove(cell, SPACING, [first, wider], SimpleNamespace(m2_nets=["m"]), RULES, TEMPLATE)
    assert [(claim.claim, claim.sites) for claim in claims[1:]] == [
        ("narrower routing", first.sites), ("Metal1 only", wider.sites)]
    assert claims[1].verdict == router_verdict(cell, first, ("Metal1", "Metal2"))
    assert claims[2].verdict == router_verdict(cell, wider, ("Metal1",))


def test_undecided_proof_fails_the_build(tmp_path, monkeypatch):
    build.build_cell(BUFFER, tmp_path, rules=RULES, template=TEMPLATE)
    monkeypatch.setattr(prove, "RLIMIT", 2000)
    with pytest.raises(BuildError, match="prove: .*undecided within rlimit 2000"):
        build.build_cell(BUFFER, tmp_path, rules=RULES, template=TEMPLATE)
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("proof", "toml")):
        assert not (tmp_path / folder / f"{BUFFER.stem}.{suffix}").exists()


def test_record_is_the_same_under_other_hash_seeds(tmp_path):
    runs = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=seed)
        runs.append((out, subprocess.Popen([sys.executable, "-m", "ratrim.build", str(BUFFER), "--out", str(out)],
                                           cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)))
    records = []
    for out, run in runs:
        _, stderr = run.communicate()
        assert run.returncode == 0, stderr
        records.append((out / "proof" / f"{BUFFER.stem}.toml").read_text())
    assert records[0] == records[1]
