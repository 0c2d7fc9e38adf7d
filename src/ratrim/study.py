import argparse
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path
from string import Template

from . import recipe, spice
from .spice import (CORNERS, Run, SpiceError, energy_from_charge, ngspice_version, number, parse_measures,
                    require, spiceinit_path)

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
BUILD = ROOT / "build" / "study"
RULES = ROOT / "tech" / "rules.toml"
COMMAND = "PYTHONPATH=src .venv/bin/python -m ratrim.study"

# DESIGN REVIEW DR-1
LADDER_STEP_MIN = 1.30
BALANCE_LIMIT = 1.20           # slower over faster starved-stage delay
BALANCE_WEIGHT = Fraction(1, 4)
WIDTHS_NM = range(300, 1201, 5)
CODE_STEP_MIN = 8e-12
# The extracted cell adds wiring on pl and nl, which shares charge with m and thins the
# steps, so the load is chosen for a margin over the schematic rule.
CODE_STEP_MARGIN = 1.5

# ISSUE 8
SETTLE_TOLERANCE = 0.05
PULSE_WEIGHTS = (Fraction(1, 4), Fraction(1, 8))
PULSE_FACTORS = tuple(round(0.5 + 0.05 * step, 2) for step in range(71))
PULSE_CHECK = 1.1
PULSE_CORNER = "slow_1p08V_125C"

# BENCH
RAMP = 0.1e-9
LOAD = 10e-15
STEP = 10e-12
EDGE_START = 1e-9
EDGE_WINDOW = 20e-9
STOP_MARGIN = 1e-9             # run past the last check so that it falls inside the data
SETTLED_SWING = 0.01           # fraction of VDD left at the end of a window
KIT_CELLS = (("dly", "sg13g2_dlygate4sd3_1"), ("buf", "sg13g2_buf_1"))

# PROGRAMMABLE CELL
PDLY_CELL = "ratrim_pdly2_1"
CODES = ("00", "01", "10", "11")                    # S1 S0, in weight order
LOAD_LENGTHS = (0.0, 0.6, 1.2, 1.8, 2.4, 3.0)       # 0 leaves out the load device
SELECT_PMOS_W = 0.45                                # select inverters, no rule table entry
SELECT_NMOS_W = 0.30

StudyError = SpiceError


@dataclass(frozen=True)
class Sizes:
    weights: tuple              # widest source first
    nmos_w: float
    nmos_l: float
    pmos_w: float
    pmos_l: float
    switch_l: float
    inverter_nmos_w: float
    inverter_pmos_w: float
    inverter_l: float
    leg_l: float
    load_nmos_w: float
    load_l: float


@dataclass(frozen=True)
class Dut:
    tag: str
    label: str
    cell: str
    params: str = ""
    starved: bool = False


@dataclass(frozen=True)
class EdgeResult:
    rise: float
    fall: float
    stage_rise: float | None    # A rising, m falling
    stage_fall: float | None    # A falling, m rising
    energy_rise: float
    energy_fall: float


@dataclass(frozen=True)
class PulseResult:
    factor: float
    width_in: float
    peak: float
    settled_fall: float
    pa: float                   # pa and m of the pulsed copy as A starts to fall
    m: float
    settled_pa: float
    rise: float | None = None
    fall: float | None = None
    width_out: float | None = None

    @property
    def lost(self):
        return self.width_out is None


@dataclass
class Study:
    sizes: Sizes
    version: str
    sweep: dict
    width: float
    duts: list
    corners: dict
    pulse_delay: dict
    pulses: dict
    legs: dict                  # load length, corner name, code: EdgeResult
    load: float


# RULE TABLE

def load_sizes(path=RULES):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"rule table {path}: {error}") from None

    def value(table, key):
        try:
            number = data[table][key]
        except (KeyError, TypeError):
            raise StudyError(f"rule table {path}: [{table}] {key} is missing") from None
        if isinstance(number, bool) or not isinstance(number, (int, float)) or number <= 0:
            raise StudyError(f"rule table {path}: [{table}] {key} is not a positive number")
        return float(number)

    rungs = data.get("ladder")
    if not isinstance(rungs, dict) or not rungs:
        raise StudyError(f"rule table {path}: [ladder] has no rungs")
    weights = []
    for weight in rungs.values():
        if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not 0 < weight <= 1:
            raise StudyError(f"rule table {path}: ladder weight {weight!r} is outside (0, 1]")
        weights.append(Fraction(str(weight)))

    return Sizes(
        weights=tuple(sorted(set(weights), reverse=True)),
        nmos_w=value("unit_source", "nmos_w"),
        nmos_l=value("unit_source", "nmos_l"),
        pmos_w=value("unit_source", "pmos_w"),
        pmos_l=value("unit_source", "pmos_l"),
        switch_l=value("switch", "l"),
        inverter_nmos_w=value("output_inverter", "nmos_w"),
        inverter_pmos_w=value("output_inverter", "pmos_w"),
        inverter_l=value("output_inverter", "l"),
        leg_l=value("legs", "l"),
        load_nmos_w=value("load", "nmos_w"),
        load_l=value("load", "l"),
    )


def weight_label(weight):
    return f"{weight.numerator}/{weight.denominator}"


def weight_tag(weight):
    return f"w{weight.numerator}_{weight.denominator}"


def source_length(unit_length, weight):
    return round(float(Fraction(str(unit_length)) / weight), 4)


# NGSPICE RUNS

def run_deck(run, build=BUILD):
    return spice.run_deck(run, build)


def run_all(runs, jobs, build=BUILD):
    return spice.run_all(runs, jobs, build)


# DECKS

def render(path, **fields):
    path = Path(path)
    try:
        return Template(path.read_text()).substitute({key: str(item) for key, item in fields.items()})
    except OSError as error:
        raise StudyError(f"template {path}: {error}") from None
    except KeyError as error:
        raise StudyError(f"template {path}: no value for {error}") from None
    except ValueError as error:
        raise StudyError(f"template {path}: {error}") from None


def starved_cell(sizes):
    return render(BENCHES / "starved_delay.sp",
                  pmos_w=number(sizes.pmos_w), pmos_l=number(sizes.pmos_l),
                  nmos_w=number(sizes.nmos_w), nmos_l=number(sizes.nmos_l),
                  switch_l=number(sizes.switch_l),
                  inverter_nmos_w=number(sizes.inverter_nmos_w),
                  inverter_pmos_w=number(sizes.inverter_pmos_w),
                  inverter_l=number(sizes.inverter_l))


def starved_dut(sizes, weight, width):
    params = (f"pwidth={number(width)} plength={number(source_length(sizes.pmos_l, weight))} "
              f"nlength={number(source_length(sizes.nmos_l, weight))}")
    return Dut(weight_tag(weight), weight_label(weight), "starved_delay", params, starved=True)


def kit_duts():
    return [Dut(tag, cell, cell) for tag, cell in KIT_CELLS]


def charge_measure(name, source, start, stop):
    return f"meas tran {name} integ i({source}) from={number(start)} to={number(stop)}"


def edge_times():
    rise = EDGE_START
    fall = rise + EDGE_WINDOW
    return rise, fall, fall + EDGE_WINDOW


def edge_pwl(corner):
    rise, fall, _ = edge_times()
    vdd = number(corner.vdd)
    return (f"0 0 {number(rise)} 0 {number(rise + RAMP)} {vdd} "
            f"{number(fall)} {vdd} {number(fall + RAMP)} 0")


def edge_block(dut, corner):
    vdd = number(corner.vdd)
    pwl = edge_pwl(corner)
    tag = dut.tag
    return "\n".join([
        f"* {dut.label.upper()}",
        f"v_sup_{tag} vdd_{tag} 0 {vdd}",
        f"v_in_{tag} a_{tag} 0 pwl({pwl})",
        f"x{tag} x_{tag} a_{tag} vdd_{tag} 0 {dut.cell} {dut.params}".rstrip(),
        f"c_load_{tag} x_{tag} 0 {number(LOAD)}",
    ])


def edge_measures(dut, corner):
    rise, fall, end = edge_times()
    tag, half = dut.tag, number(corner.half)
    lines = [
        f"meas tran tr_{tag} trig v(a_{tag}) val={half} rise=1 targ v(x_{tag}) val={half} rise=1",
        f"meas tran tf_{tag} trig v(a_{tag}) val={half} fall=1 targ v(x_{tag}) val={half} fall=1",
        charge_measure(f"qr_{tag}", f"v_sup_{tag}", rise, fall),
        charge_measure(f"qf_{tag}", f"v_sup_{tag}", fall, end),
        f"meas tran xh_{tag} find v(x_{tag}) at={number(fall)}",
        f"meas tran xl_{tag} find v(x_{tag}) at={number(end)}",
    ]
    if dut.starved:
        node = f"v(x{tag}.m)"
        lines += [
            f"meas tran sr_{tag} trig v(a_{tag}) val={half} rise=1 targ {node} val={half} fall=1",
            f"meas tran sf_{tag} trig v(a_{tag}) val={half} fall=1 targ {node} val={half} rise=1",
            f"meas tran ml_{tag} find {node} at={number(fall)}",
            f"meas tran mh_{tag} find {node} at={number(end)}",
        ]
    return lines


def measure_names(lines):
    return tuple(line.split()[2] for line in lines)


def edge_run(name, corner, duts, sizes):
    includes = [".include starved_delay.sp"]
    if any(not dut.starved for dut in duts):
        includes.append(".include sg13g2_stdcell.spice")
    measures = [line for dut in duts for line in edge_measures(dut, corner)]
    names = measure_names(measures)
    deck = render(BENCHES / "edges.cir",
                  section=corner.section, temp=number(corner.temp), includes="\n".join(includes),
                  duts="\n\n".join(edge_block(dut, corner) for dut in duts),
                  measures="\n".join(measures),
                  prints="\n".join(f"print {item}" for item in names),
                  step=number(STEP), stop=number(edge_times()[2] + STOP_MARGIN))
    return Run(name, deck, {"starved_delay.sp": starved_cell(sizes)}, names)


def edge_result(measures, dut, corner):
    tag, vdd = dut.tag, corner.vdd
    levels = [(f"xh_{tag}", vdd), (f"xl_{tag}", 0.0)]
    if dut.starved:
        levels += [(f"ml_{tag}", 0.0), (f"mh_{tag}", vdd)]
    for name, rail in levels:
        if abs(measures[name] - rail) > SETTLED_SWING * vdd:
            raise StudyError(f"{dut.label} at {corner.name}: {name} = {measures[name]:.4g} V "
                             f"has not settled to {rail:g} V within the edge window")
    return EdgeResult(
        rise=measures[f"tr_{tag}"],
        fall=measures[f"tf_{tag}"],
        stage_rise=measures[f"sr_{tag}"] if dut.starved else None,
        stage_fall=measures[f"sf_{tag}"] if dut.starved else None,
        energy_rise=energy_from_charge(measures[f"qr_{tag}"], vdd),
        energy_fall=energy_from_charge(measures[f"qf_{tag}"], vdd),
    )


def pulse_run(name, corner, sizes, weight, width, width_in, delay):
    rise = EDGE_START
    fall = rise + width_in
    end = fall + 4 * delay
    deck = render(BENCHES / "pulse.cir",
                  section=corner.section, temp=number(corner.temp), vdd=number(corner.vdd),
                  half=number(corner.half), load=number(LOAD),
                  params=starved_dut(sizes, weight, width).params,
                  rise_start=number(rise), rise_end=number(rise + RAMP),
                  fall_start=number(fall), fall_end=number(fall + RAMP),
                  end=number(end), step=number(STEP), stop=number(end + STOP_MARGIN))
    required = ("peak_p", "end_p", "fall_s", "pa_p", "m_p", "pa_s")
    return Run(name, deck, {"starved_delay.sp": starved_cell(sizes)}, required)


def pulse_result(measures, run_name, corner, factor, width_in):
    if abs(measures["end_p"]) > SETTLED_SWING * corner.vdd:
        raise StudyError(f"run {run_name}: X is at {measures['end_p']:.4g} V when the run ends")
    nodes = [measures[name] for name in ("peak_p", "fall_s", "pa_p", "m_p", "pa_s")]
    if measures["peak_p"] <= corner.half:
        return PulseResult(factor, width_in, *nodes)
    try:
        require(measures, ("rise_p", "fall_p", "width_p"))
    except StudyError as error:
        raise StudyError(f"run {run_name}: {error}") from None
    return PulseResult(factor, width_in, *nodes,
                       measures["rise_p"], measures["fall_p"], measures["width_p"])


def code_tag(code):
    return f"c{code}"


def code_weight(code):
    if len(code) != 2 or set(code) - {"0", "1"}:
        raise StudyError(f"code {code!r} is not two select bits")
    return Fraction(int(code, 2) + 1, 8)


def code_weight_label(code):
    return f"{code_weight(code) * 8}/8"


def code_dut(code):
    return Dut(code_tag(code), f"code {code}", PDLY_CELL, starved=True)


def load_label(length):
    return "none" if length == 0 else f"{length:.1f}"


def load_name(length):
    return "none" if length == 0 else f"{round(length * 1000):04d}nm"


def pdly_pmos_widths():
    """Widths in um of a PMOS leg and of the PMOS switch of the programmable cell, which its
    recipe sets for rise and fall balance apart from the rule table."""
    devices = {device.name: device for device in recipe.load(ROOT / "cells" / f"{PDLY_CELL}.toml").devices}
    return devices["MPB"].w / 1000, devices["MPA"].w / 1000


def pdly_cell(sizes, load_length):
    if load_length < 0:
        raise StudyError(f"load length {load_length} is negative")
    if load_length == 0:
        load = "* none"
    else:
        load = (f"xmnc VSS m VSS VSS sg13_lv_nmos w={number(sizes.load_nmos_w)}u "
                f"l={number(load_length)}u")
    leg_w, switch_w = pdly_pmos_widths()
    return render(BENCHES / "pdly2.sp",
                  pmos_leg_w=number(leg_w), pmos_switch_w=number(switch_w),
                  nmos_w=number(sizes.nmos_w),
                  double_nmos_w=number(2 * sizes.nmos_w), leg_l=number(sizes.leg_l),
                  switch_l=number(sizes.switch_l), load=load,
                  inverter_nmos_w=number(sizes.inverter_nmos_w),
                  inverter_pmos_w=number(sizes.inverter_pmos_w),
                  inverter_l=number(sizes.inverter_l),
                  select_pmos_w=number(SELECT_PMOS_W), select_nmos_w=number(SELECT_NMOS_W),
                  select_l=number(sizes.inverter_l))


def code_block(code, corner):
    code_weight(code)
    vdd = number(corner.vdd)
    tag = code_tag(code)
    s1, s0 = (vdd if bit == "1" else "0" for bit in code)
    return "\n".join([
        f"* CODE {code}",
        f"v_sup_{tag} vdd_{tag} 0 {vdd}",
        f"v_in_{tag} a_{tag} 0 pwl({edge_pwl(corner)})",
        f"v_s0_{tag} s0_{tag} 0 {s0}",
        f"v_s1_{tag} s1_{tag} 0 {s1}",
        f"x{tag} a_{tag} s0_{tag} s1_{tag} x_{tag} vdd_{tag} 0 {PDLY_CELL}",
        f"c_load_{tag} x_{tag} 0 {number(LOAD)}",
    ])


def code_measures(corner):
    return [line for code in CODES for line in edge_measures(code_dut(code), corner)]


def code_run(name, corner, sizes, load_length):
    measures = code_measures(corner)
    names = measure_names(measures)
    deck = render(BENCHES / "edges.cir",
                  section=corner.section, temp=number(corner.temp),
                  includes=f".include {PDLY_CELL}.sp",
                  duts="\n\n".join(code_block(code, corner) for code in CODES),
                  measures="\n".join(measures),
                  prints="\n".join(f"print {item}" for item in names),
                  step=number(STEP), stop=number(edge_times()[2] + STOP_MARGIN))
    return Run(name, deck, {f"{PDLY_CELL}.sp": pdly_cell(sizes, load_length)}, names)


def code_results(measures, corner):
    require(measures, measure_names(code_measures(corner)))
    return {code: edge_result(measures, code_dut(code), corner) for code in CODES}


# ACCEPTANCE RULES

def ladder_ratios(delays):
    return [slower / faster for faster, slower in zip(delays, delays[1:])]


def ladder_passes(ratios):
    return all(ratio >= LADDER_STEP_MIN for ratio in ratios)


def least(entries):
    if not entries:
        raise StudyError("nothing to compare")
    return min(entries.items(), key=lambda item: item[1])


def balance(first, second):
    if first <= 0 or second <= 0:
        raise StudyError(f"delays must be positive ({first}, {second})")
    return max(first, second) / min(first, second)


def balanced(first, second):
    return balance(first, second) <= BALANCE_LIMIT


def choose_width(sweep):
    if not sweep:
        raise StudyError("width sweep is empty")
    return min(sweep, key=lambda width: (balance(*sweep[width]), width))


def code_steps(delays):
    # delays in weight order, so a code that is not faster than the one below gives a step <= 0
    return [slower - faster for slower, faster in zip(delays, delays[1:])]


def steps_pass(steps):
    return all(step >= CODE_STEP_MIN for step in steps)


def step_labels():
    return [f"{lower} to {upper}" for lower, upper in zip(CODES, CODES[1:])]


def leg_steps(results):
    steps = {}
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            delays = [getattr(results[corner.name][code], edge) for code in CODES]
            for label, step in zip(step_labels(), code_steps(delays)):
                steps[(corner.name, edge, label)] = step
    return steps


def choose_load(least_steps, target=CODE_STEP_MIN * CODE_STEP_MARGIN):
    if not least_steps:
        raise StudyError("load sweep is empty")
    meeting = [length for length, step in least_steps.items() if step >= target]
    if not meeting:
        best = max(least_steps, key=lambda length: (least_steps[length], -length))
        raise StudyError(f"no load length gives a least code step of {target * 1e12:.1f} ps; "
                         f"the best is {load_label(best)} (um) with "
                         f"{least_steps[best] * 1e12:.1f} ps")
    return min(meeting)


def settle_point(points, tolerance=SETTLE_TOLERANCE):
    # points are (pulse width, fall delay over settled fall delay); None marks a lost pulse
    shortest = None
    for width, ratio in sorted(points, reverse=True):
        if ratio is None or abs(ratio - 1) > tolerance:
            break
        shortest = width
    return shortest


# STUDY

def width_name(width_nm):
    return f"wp_{width_nm:04d}nm"


def code_run_name(corner, length):
    return f"pdly2_{corner.name}_load_{load_name(length)}"


def run_study(jobs):
    version = ngspice_version()
    spiceinit_path()
    sizes = load_sizes()
    corners = {corner.name: corner for corner in CORNERS}
    typical = CORNERS[0]

    sweep_runs = []
    for width_nm in WIDTHS_NM:
        dut = starved_dut(sizes, BALANCE_WEIGHT, width_nm / 1000)
        sweep_runs.append(edge_run(width_name(width_nm), typical, [dut], sizes))
    sweep_measures = run_all(sweep_runs, jobs)
    sweep = {}
    for width_nm in WIDTHS_NM:
        width = width_nm / 1000
        dut = starved_dut(sizes, BALANCE_WEIGHT, width)
        result = edge_result(sweep_measures[width_name(width_nm)], dut, typical)
        sweep[width] = (result.stage_rise, result.stage_fall)
    width = choose_width(sweep)

    duts = [starved_dut(sizes, weight, width) for weight in sizes.weights] + kit_duts()
    corner_runs = [edge_run(f"edges_{corner.name}", corner, duts, sizes) for corner in CORNERS]
    corner_measures = run_all(corner_runs, jobs)
    results = {}
    for corner in CORNERS:
        measures = corner_measures[f"edges_{corner.name}"]
        results[corner.name] = {dut.tag: edge_result(measures, dut, corner) for dut in duts}

    slow = corners[PULSE_CORNER]
    pulse_delay = {}
    pulse_runs = []
    plan = []
    for weight in PULSE_WEIGHTS:
        if weight not in sizes.weights:
            raise StudyError(f"pulse weight {weight_label(weight)} is not on the ladder")
        settled = results[slow.name][weight_tag(weight)]
        delay = (settled.rise + settled.fall) / 2
        pulse_delay[weight] = delay
        for factor in PULSE_FACTORS:
            name = f"pulse_{weight_tag(weight)}_{factor:.2f}D".replace(".", "p")
            width_in = factor * delay
            pulse_runs.append(pulse_run(name, slow, sizes, weight, width, width_in, delay))
            plan.append((name, weight, factor, width_in))
    pulse_measures = run_all(pulse_runs, jobs)
    pulses = {weight: [] for weight in PULSE_WEIGHTS}
    for name, weight, factor, width_in in plan:
        pulses[weight].append(pulse_result(pulse_measures[name], name, slow, factor, width_in))

    leg_runs = [code_run(code_run_name(corner, length), corner, sizes, length)
                for length in LOAD_LENGTHS for corner in CORNERS]
    leg_measures = run_all(leg_runs, jobs)
    legs = {}
    for length in LOAD_LENGTHS:
        legs[length] = {corner.name: code_results(leg_measures[code_run_name(corner, length)], corner)
                        for corner in CORNERS}
    load = choose_load({length: least(leg_steps(legs[length]))[1] for length in LOAD_LENGTHS})

    return Study(sizes, version, sweep, width, duts, results, pulse_delay, pulses, legs, load)


# NOTE

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def fj(joules):
    return f"{joules * 1e15:.2f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def ladder_table(study):
    weights = study.sizes.weights
    steps = [f"{weight_label(a)} to {weight_label(b)}" for a, b in zip(weights, weights[1:])]
    rows, ratios = [], {}
    for corner in CORNERS:
        results = study.corners[corner.name]
        for edge in ("rise", "fall"):
            delays = [getattr(results[weight_tag(weight)], edge) for weight in weights]
            values = ladder_ratios(delays)
            for step, value in zip(steps, values):
                ratios[(corner.name, edge, step)] = value
            rows.append([corner.name, edge] + [f"{value:.3f}" for value in values])
    return table(["Corner", "Edge"] + steps, rows), ratios


def balance_rows(study):
    rows, passes = [], True
    for corner in CORNERS:
        row = [corner.name]
        for weight in study.sizes.weights:
            result = study.corners[corner.name][weight_tag(weight)]
            ratio = balance(result.stage_rise, result.stage_fall)
            slower = "m rise" if result.stage_fall > result.stage_rise else "m fall"
            row.append(f"{ratio:.3f} ({slower} slower)")
            passes = passes and ratio <= BALANCE_LIMIT
        rows.append(row)
    return rows, passes


def code_rows(results):
    rows = []
    for index, code in enumerate(CODES):
        result = results[code]
        row = [code, code_weight_label(code), ps(result.rise), ps(result.fall)]
        if index + 1 < len(CODES):
            upper = results[CODES[index + 1]]
            row += [ps(result.rise - upper.rise), ps(result.fall - upper.fall)]
        else:
            row += ["", ""]
        rows.append(row)
    return rows


def legs_section(study):
    sizes = study.sizes
    out = []
    add = out.append

    add("## DR-1 rule 3: programmable-leg steps")
    add("")
    add(f"The programmable cell {PDLY_CELL} keeps its sources on the rail side of the switch pair, "
        "as parallel legs of one length, PMOS from VDD to node pl and NMOS from VSS to node nl. "
        "The base legs are always on. S0 and S1 drive the gates of their NMOS legs, and one "
        "select inverter each drives the gates of their PMOS legs, so S0 turns on the legs "
        "of weight 1/8 and S1 those of weight 2/8. Codes 00 to 11 (S1 S0) give a source weight of 1/8 "
        "to 4/8. An NMOS capacitor (MNC) on m keeps the stage current-limited. The bench cell holds "
        "the devices of the hand-written CDL, with the sizes of the rule table, and the PMOS legs, "
        "the PMOS switch and the select inverters at the widths of the recipe.")
    add("")
    leg_l = number(sizes.leg_l)
    leg_w, switch_w = pdly_pmos_widths()
    add(table(["Device", "Model", "Channel", "Gate", "W (um)", "L (um)"], [
        ["MPB, MP0, MP1A, MP1B", "sg13_lv_pmos", "pl to VDD", "VSS, s0b, s1b, s1b",
         number(leg_w), leg_l],
        ["MNB, MN0", "sg13_lv_nmos", "nl to VSS", "VDD, S0", number(sizes.nmos_w), leg_l],
        ["MN1", "sg13_lv_nmos", "nl to VSS", "S1", number(2 * sizes.nmos_w), leg_l],
        ["MPA", "sg13_lv_pmos", "m to pl", "A", number(switch_w), number(sizes.switch_l)],
        ["MNA", "sg13_lv_nmos", "m to nl", "A", number(sizes.nmos_w), number(sizes.switch_l)],
        ["MNC", "sg13_lv_nmos", "VSS to VSS", "m", number(sizes.load_nmos_w), "swept"],
        ["MPO", "sg13_lv_pmos", "X to VDD", "m", number(sizes.inverter_pmos_w),
         number(sizes.inverter_l)],
        ["MNO", "sg13_lv_nmos", "X to VSS", "m", number(sizes.inverter_nmos_w),
         number(sizes.inverter_l)],
        ["MPI0, MPI1", "sg13_lv_pmos", "s0b, s1b to VDD", "S0, S1",
         number(SELECT_PMOS_W), number(sizes.inverter_l)],
        ["MNI0, MNI1", "sg13_lv_nmos", "s0b, s1b to VSS", "S0, S1",
         number(SELECT_NMOS_W), number(sizes.inverter_l)],
    ]))
    add("")
    add("Each corner and load length is one ngspice run holding the four codes. Every code has its "
        "own VDD source, its own ramp source on A, DC sources on S0 and S1 and a 10 fF load on X. "
        "The A edges, the 50% crossings and the settling checks on X and m are those of the ladder "
        "bench above.")
    add("")
    add(f"The delay must fall with every code in weight order, and the smallest step must be at "
        f"least {CODE_STEP_MIN * 1e12:g} ps for rise and for fall at every corner. A step is the delay "
        "of one code minus that of the next code up, so a code that is not faster than the one "
        "below gives a step of zero or less.")
    add("")

    add("### Load sweep")
    add("")
    target = CODE_STEP_MIN * CODE_STEP_MARGIN
    lengths = sorted(study.legs)
    shown = ", ".join(load_label(length) for length in lengths if length)
    add(f"The load length was swept over {shown} um at W = {number(sizes.load_nmos_w)} um, and "
        "without a load device. The least step is taken over the three steps, both edges and the "
        f"three corners. We take the shortest load whose least step is at least "
        f"{CODE_STEP_MARGIN:g} times the rule ({target * 1e12:g} ps), because the extracted cell adds "
        "wiring on pl and nl, which shares charge with m and thins the steps.")
    add("")
    rows = []
    for length in lengths:
        (corner_name, edge, step), value = least(leg_steps(study.legs[length]))
        rows.append([load_label(length), ps(value), edge, step, corner_name])
    add(table(["Load L (um)", "Least step (ps)", "Edge", "Step", "Corner"], rows))
    add("")
    (corner_name, edge, step), value = least(leg_steps(study.legs[study.load]))
    if study.load:
        add(f"The chosen load is L = {load_label(study.load)} um, with a least step of {ps(value)} "
            f"ps ({edge} delay, step {step}, {corner_name}).")
    else:
        add(f"The chosen load is none, with a least step of {ps(value)} ps ({edge} delay, step "
            f"{step}, {corner_name}).")
    if study.load and round(sizes.load_l * 1000) == round(study.load * 1000):
        add("The l entry of the rule table's [load] holds the same length.")
    elif study.load:
        add(f"The l entry of the rule table's [load] still holds {sizes.load_l:.2f} um and must be "
            "updated to the chosen length.")
    else:
        add(f"The rule table's [load] still gives a {sizes.load_l:.2f} um device, which the chosen "
            "cell leaves out.")
    add("")

    add("### Codes with the chosen load")
    add("")
    results = study.legs[study.load]
    for corner in CORNERS:
        add(f"#### {corner.name}")
        add("")
        add(table(["Code (S1 S0)", "Weight", "Rise delay (ps)", "Fall delay (ps)",
                   "Rise step to next code (ps)", "Fall step to next code (ps)"],
                  code_rows(results[corner.name])))
        add("")

    add("### Outcome")
    add("")
    steps = leg_steps(results)
    rows, failing = [], []
    for corner in CORNERS:
        row = [corner.name]
        passes = True
        for edge in ("rise", "fall"):
            values = [value for (name, kind, _), value in steps.items()
                      if name == corner.name and kind == edge]
            row.append(ps(min(values)))
            passes = passes and steps_pass(values)
        row.append("passes" if passes else "fails")
        rows.append(row)
        if not passes:
            failing.append(corner.name)
    add(table(["Corner", "Least rise step (ps)", "Least fall step (ps)", "Rule 3"], rows))
    add("")
    if failing:
        add(f"Rule 3 fails at {', '.join(failing)} with the chosen load.")
    else:
        add("Rule 3 passes at every corner with the chosen load.")
    add("")
    return out


def write_note(study, command):
    sizes = study.sizes
    out = []
    add = out.append

    add(f"Generated by `{command}` with {study.version}. Rerun that command instead of editing this note.")
    add("")
    add("# Starved-stage schematic study")
    add("")
    add("The cell is a non-inverting delay (X = A). A current-starved inverter drives node m, "
        "and an output inverter drives X from m. From each rail the stack is the switch, then the "
        "starved source, then m, so each source sits on the output side of its switch. The source "
        "gates are tied to the opposite rail. A source of weight w keeps the unit width and has its "
        "length divided by w. The PMOS switch takes the PMOS source width Wp.")
    add("")
    add(table(["Device", "Model", "W (um)", "L (um)"], [
        ["PMOS switch", "sg13_lv_pmos", "Wp", number(sizes.switch_l)],
        ["PMOS source", "sg13_lv_pmos", "Wp", f"{number(sizes.pmos_l)}/w"],
        ["NMOS switch", "sg13_lv_nmos", number(sizes.nmos_w), number(sizes.switch_l)],
        ["NMOS source", "sg13_lv_nmos", number(sizes.nmos_w), f"{number(sizes.nmos_l)}/w"],
        ["Output PMOS", "sg13_lv_pmos", number(sizes.inverter_pmos_w), number(sizes.inverter_l)],
        ["Output NMOS", "sg13_lv_nmos", number(sizes.inverter_nmos_w), number(sizes.inverter_l)],
    ]))
    add("")
    add(f"Sizes and weights are read from tech/rules.toml. The study chose Wp = {study.width:.3f} um "
        "(see rule 2), and every result below uses it.")
    if round(sizes.pmos_w * 1000) == round(study.width * 1000):
        add("The pmos_w entry of the rule table holds the same width.")
    else:
        add(f"The pmos_w entry of the rule table still holds {sizes.pmos_w:.3f} um and must be "
            "updated to the chosen width.")
    add("")

    add("## Bench")
    add("")
    add("Each corner is one ngspice run holding the four ladder weights and the kit cells "
        "sg13g2_dlygate4sd3_1 and sg13g2_buf_1. Every cell has its own ideal ramp source on A, "
        "its own VDD source and a 10 fF load on X, so no figure mixes two cells.")
    add("")
    add(table(["Corner", "Model section", "VDD (V)", "Temperature (C)"],
              [[c.name, c.section, f"{c.vdd:.2f}", f"{c.temp:g}"] for c in CORNERS]))
    add("")
    rise = edge_times()[0]
    add(f"A starts low at the operating point, rises at {rise * 1e9:g} ns with a {RAMP * 1e9:g} ns "
        f"ramp from 0 to VDD, and falls {EDGE_WINDOW * 1e9:g} ns later. The last window ends "
        f"{EDGE_WINDOW * 1e9:g} ns after the falling edge, and the print step is {STEP * 1e12:g} ps. "
        "Delays are taken at 50% of VDD. The rise delay runs from A rising to X rising and the fall "
        "delay from A falling to X falling. The stage columns give A to m for the same input edge, "
        "so m falls in the rise column.")
    add("")
    add(f"Energy is the charge drawn from the cell's own VDD source in the {EDGE_WINDOW * 1e9:g} ns "
        "window that starts at each input edge, times VDD. It includes leakage over that window and "
        "leaves out the charge that the ramp source puts into A. Every window must end with X, and m "
        f"for the starved cells, within {SETTLED_SWING:.0%} of VDD of its rail, or the run fails.")
    add("")
    add("These are schematic figures with no layout parasitics. Diffusion areas are left to the kit "
        "model, which derives them from the same 0.34 um diffusion length that the kit's stdcell "
        "netlist writes out. The shared diffusion between each switch and its source is therefore "
        "counted in full on both devices.")
    add("")

    add("## Results")
    add("")
    for corner in CORNERS:
        add(f"### {corner.name}")
        add("")
        rows = []
        for dut in study.duts:
            result = study.corners[corner.name][dut.tag]
            stage = [ps(result.stage_rise), ps(result.stage_fall)] if dut.starved else ["", ""]
            rows.append([dut.label, ps(result.rise), ps(result.fall)] + stage +
                        [fj(result.energy_rise), fj(result.energy_fall)])
        add(table(["Cell", "Rise delay (ps)", "Fall delay (ps)", "Stage, A rise (ps)",
                   "Stage, A fall (ps)", "Energy, rise (fJ)", "Energy, fall (fJ)"], rows))
        add("")

    add("## DR-1 rule 1: ladder steps")
    add("")
    add(f"Rise and fall delay from A to X must each grow by at least {LADDER_STEP_MIN:.2f} times per "
        "ladder step at every corner. The table gives the slower over the faster delay of each step.")
    add("")
    text, ratios = ladder_table(study)
    add(text)
    add("")
    (corner_name, edge, step), value = least(ratios)
    outcome = "passes" if ladder_passes(ratios.values()) else "fails"
    add(f"The least ratio is {value:.3f} ({edge} delay, step {step}, {corner_name}), so rule 1 {outcome}.")
    failing = [key for key, ratio in ratios.items() if ratio < LADDER_STEP_MIN]
    if failing:
        add("")
        add("Steps below the limit:")
        add("")
        for corner_name, edge, step in failing:
            add(f"- {corner_name}, {edge} delay, step {step}: {ratios[(corner_name, edge, step)]:.3f}")
    add("")

    add("## DR-1 rule 2: rise and fall balance")
    add("")
    label = weight_label(BALANCE_WEIGHT)
    add(f"The starved stage must have rise and fall delays within {BALANCE_LIMIT - 1:.0%} of each "
        f"other at the typical corner for weight {label}, taken as the slower over the faster "
        f"stage delay being at most {BALANCE_LIMIT:.2f}. Wp was swept from {WIDTHS_NM[0] / 1000:.2f} "
        f"to {WIDTHS_NM[-1] / 1000:.2f} um on a 5 nm grid ({len(WIDTHS_NM)} runs), with the PMOS "
        "switch at the same width. The chosen Wp is the one with the least ratio.")
    add("")
    chosen = study.sweep[study.width]
    chosen_ratio = balance(*chosen)
    outcome = "passes" if chosen_ratio <= BALANCE_LIMIT else "fails"
    add(f"Wp = {study.width:.3f} um gives {ps(chosen[0])} ps (m falling) and {ps(chosen[1])} ps "
        f"(m rising), a ratio of {chosen_ratio:.3f}, so rule 2 {outcome}.")
    add("")
    shown = [width for width in sorted(study.sweep)
             if round(width * 1000) % 50 == 0 or width == study.width]
    add(table(["Wp (um)", "Stage, A rise (ps)", "Stage, A fall (ps)", "Ratio"],
              [[f"{width:.3f}", ps(study.sweep[width][0]), ps(study.sweep[width][1]),
                f"{balance(*study.sweep[width]):.3f}"] for width in shown]))
    add("")
    add("With that Wp the ratio at every corner and weight is as follows. The rule binds only at the "
        "typical corner for weight " + label + ", and the other entries show how far the balance holds.")
    add("")
    rows, all_pass = balance_rows(study)
    add(table(["Corner"] + [weight_label(weight) for weight in sizes.weights], rows))
    add("")
    if all_pass:
        add(f"Every entry is within {BALANCE_LIMIT:.2f}.")
    else:
        add(f"Entries above {BALANCE_LIMIT:.2f} are outside the balance that the rule asks for at "
            "the typical corner.")
    add("")

    out += legs_section(study)

    add("## Short data pulses")
    add("")
    add("A second review of the plan found that a delay cell may shorten a data pulse. We checked the starved cell at "
        f"{PULSE_CORNER} with the same bench and the chosen Wp. A is held low at the operating "
        "point, rises, stays high for T and falls again, so T is also the interval since the "
        "previous A edge when A falls. D is the delay of the weight at that corner, the mean of its "
        "rise and fall delays in the results above. T runs from 0.5 D to 4 D in steps of 0.05 D, "
        "one run per step. The settled fall delay comes from a reference copy in the same run whose "
        "A is high at the operating point and falls at the same instant. A pulse is lost when X "
        "never reaches half VDD. The last two columns give nodes pa and m of the pulsed copy at the "
        "instant A starts to fall.")
    add("")
    for weight in PULSE_WEIGHTS:
        delay = study.pulse_delay[weight]
        points = study.pulses[weight]
        reference = points[0]
        add(f"### Weight {weight_label(weight)}")
        add("")
        add(f"D is {ps(delay)} ps. The settled fall delay is {ps(reference.settled_fall)} ps, and "
            f"pa of the reference copy sits at {reference.settled_pa:.3f} V before its A falls.")
        add("")
        rows = []
        for point in points:
            nodes = [f"{point.pa:.3f}", f"{point.m:.3f}"]
            if point.lost:
                rows.append([f"{point.factor:.2f}", ps(point.width_in), "", "", "", "lost",
                             f"{point.peak:.3f}"] + nodes)
            else:
                rows.append([f"{point.factor:.2f}", ps(point.width_in), ps(point.rise), ps(point.fall),
                             f"{point.fall / point.settled_fall:.3f}", ps(point.width_out),
                             f"{point.peak:.3f}"] + nodes)
        add(table(["T/D", "T (ps)", "Rise delay (ps)", "Fall delay (ps)", "Fall over settled",
                   "X pulse (ps)", "X peak (V)", "pa (V)", "m (V)"], rows))
        add("")
        shortest = settle_point([(p.width_in, None if p.lost else p.fall / p.settled_fall)
                                 for p in points])
        if shortest is None:
            add(f"The fall delay is not within {SETTLE_TOLERANCE:.0%} of its settled value even at "
                "the longest T of the sweep.")
        else:
            settle = next(point for point in points if point.width_in == shortest)
            add(f"The fall delay stays within {SETTLE_TOLERANCE:.0%} of its settled value from "
                f"T = {ps(shortest)} ps ({shortest / delay:.2f} D) on, to within the 0.05 D step "
                f"of the sweep. At that T, m is {settle.m * 1000:.0f} mV above VSS when A falls, "
                f"and pa is at {settle.pa:.3f} V against {settle.settled_pa:.3f} V in the reference.")
        check = next(point for point in points if point.factor == PULSE_CHECK)
        if check.lost:
            add(f"At T = {PULSE_CHECK} D the output pulse is lost (X peaks at {check.peak:.3f} V).")
        else:
            change = check.width_out / check.width_in - 1
            verb = "shortened" if change < 0 else "lengthened"
            add(f"At T = {PULSE_CHECK} D the output pulse is kept but {verb} to "
                f"{ps(check.width_out)} ps ({change:+.1%} against T).")
        lost = [point.factor for point in points if point.lost]
        if lost:
            add(f"The longest pulse that is lost has T = {max(lost):.2f} D.")
        add("")

    return "\n".join(out).rstrip() + "\n"


def command_line(out, jobs):
    out = Path(out)
    try:
        shown = out.resolve().relative_to(ROOT)
    except ValueError:
        shown = out
    return f"{COMMAND} --out {shown} --jobs {jobs}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.study",
                                     description="Starved-stage schematic study of the delay cell.")
    parser.add_argument("--out", default="doc/starved_study.md", help="note to write")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        study = run_study(args.jobs)
    except StudyError as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(write_note(study, command_line(args.out, args.jobs)))
    print(f"chosen Wp = {study.width:.3f} um, note written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
