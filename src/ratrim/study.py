import argparse
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path
from string import Template

from . import BuildError, liberty, recipe, spice
from .characterise import KIT_LOADS, SLEW_HIGH, SLEW_LOW, SLEWS, CharacteriseError, ramp_time, subckt_ports
from .input_load import switch_share
from .spice import (CORNERS, Run, SpiceError, energy_from_charge, ngspice_version, number, parse_measures,
                    require, spiceinit_path)

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
BUILD = ROOT / "build" / "study"
RULES = ROOT / "tech" / "rules.toml"
CELLS = ROOT / "cells"
LIBRARY = ROOT / "views" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = ".venv/bin/python -m ratrim.study"

# ACCEPTANCE RULES
LADDER_STEP_MIN = 1.30
CODE_STEP_MIN = 8e-12
SLEW_MAX = SLEWS[-1]            # the kit's largest slew index

# JUDGED AND REPORTED
BALANCE_LIMIT = 1.20            # slower over faster A-to-X delay
BALANCE_CORNER = "typ_1p20V_25C"
SHARE_LIMIT = 0.5               # switch's share of the series resistance

# RUNGS
# A rung with no recipe of its own is sized as RUNG_TEMPLATE with that rung's weight, as the
# release-2 ladder cells will be.
RUNG_CELLS = {"s1": "ratrim_dly_s1_1", "s2": "ratrim_hold_1", "s4": "ratrim_dly_s4_1", "s8": "ratrim_dly_s8_1"}
RUNG_TEMPLATE = "ratrim_dly_s4_1"

# SHORT DATA PULSES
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
KIT_NETLIST = "sg13g2_stdcell.spice"
KIT_PORTS = ("X", "A", "VDD", "VSS")
INPUT_SLEWS = (("lo", SLEWS[0]), ("hi", SLEWS[-1]))   # both ends of the slew index

# PROGRAMMABLE CELL
PDLY_CELL = "ratrim_pdly2_1"
CODES = ("00", "01", "10", "11")                    # S1 S0, in weight order

EDGES = ("rise", "fall")

StudyError = SpiceError


@dataclass(frozen=True)
class Sizes:
    rungs: tuple                # (name, weight), widest source first
    nmos_w: float
    nmos_l: float
    pmos_w: float
    pmos_l: float
    switch_pmos_w: float
    switch_nmos_w: float
    switch_l: float
    inverter_nmos_w: float
    inverter_pmos_w: float
    inverter_l: float
    leg_l: float
    load_nmos_w: float
    load_l: float

    @property
    def weights(self):
        return tuple(weight for _, weight in self.rungs)


@dataclass(frozen=True)
class Rung:
    name: str
    weight: Fraction
    cell: str
    drawn: bool                 # the cell has a recipe in cells/
    devices: tuple

    @property
    def tag(self):
        return weight_tag(self.weight)

    @property
    def label(self):
        return weight_label(self.weight)

    def device(self, kind, role):
        found = [device for device in self.devices if device.type == kind and device.role == role]
        if len(found) != 1:
            raise StudyError(f"{self.cell}: {len(found)} {kind} devices of role {role}, expected one")
        return found[0]

    def shares(self):
        """Share of the PMOS and of the NMOS switch in the series resistance of switch and source."""
        return tuple(switch_share(self.device(kind, "switch"), self.device(kind, "source"))
                     for kind in ("pmos", "nmos"))


@dataclass(frozen=True)
class Dut:
    tag: str
    label: str
    cell: str
    ports: tuple = KIT_PORTS
    starved: bool = False       # m is measured and checked
    code: str | None = None     # S1 S0 of the programmable cell
    ramp: float = RAMP
    load: float = LOAD
    transitions: bool = False


@dataclass(frozen=True)
class EdgeResult:
    rise: float
    fall: float
    stage_rise: float | None    # A rising, m falling
    stage_fall: float | None    # A falling, m rising
    energy_rise: float
    energy_fall: float
    rise_slew: float | None = None
    fall_slew: float | None = None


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


@dataclass(frozen=True)
class Comparison:
    rule: str
    item: str
    corner: str
    schematic: float
    extracted: float
    schematic_passes: bool
    extracted_passes: bool

    @property
    def disagrees(self):
        return self.schematic_passes != self.extracted_passes


@dataclass
class Study:
    sizes: Sizes
    version: str
    run: str
    rungs: list
    pdly: object                # the expanded recipe of the programmable cell
    drawn: dict                 # rung tag: drawn cell, for the extracted copies
    corners: dict               # source, corner name, tag: EdgeResult at 10 fF
    codes: dict                 # source, corner name, code: EdgeResult at 10 fF
    loads: dict                 # source, corner name, tag: worst transition at the largest load
    load_caps: dict             # corner name, tag: largest characterised load
    pulse_delay: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)


# RULE TABLE AND RECIPES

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
    ladder = []
    for name, weight in rungs.items():
        if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not 0 < weight <= 1:
            raise StudyError(f"rule table {path}: ladder weight {weight!r} is outside (0, 1]")
        ladder.append((name, Fraction(str(weight))))
    if len({weight for _, weight in ladder}) != len(ladder):
        raise StudyError(f"rule table {path}: two ladder rungs share a weight")

    return Sizes(
        rungs=tuple(sorted(ladder, key=lambda rung: rung[1], reverse=True)),
        nmos_w=value("unit_source", "nmos_w"),
        nmos_l=value("unit_source", "nmos_l"),
        pmos_w=value("unit_source", "pmos_w"),
        pmos_l=value("unit_source", "pmos_l"),
        switch_pmos_w=value("switch", "pmos_w"),
        switch_nmos_w=value("switch", "nmos_w"),
        switch_l=value("switch", "l"),
        inverter_nmos_w=value("output_inverter", "nmos_w"),
        inverter_pmos_w=value("output_inverter", "pmos_w"),
        inverter_l=value("output_inverter", "l"),
        leg_l=value("legs", "l"),
        load_nmos_w=value("load", "nmos_w"),
        load_l=value("load", "l"),
    )


def load_rules(path=RULES):
    load_sizes(path)
    return tomllib.loads(Path(path).read_text())


def read_recipe(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"recipe {path}: {error}") from None


def expand(data, rules, cell):
    try:
        return recipe.parse(data, rules, cell)
    except BuildError as error:
        raise StudyError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{cell}: recipe or rule table: {error!r}") from None


def load_rungs(sizes, rules, cells=CELLS):
    rungs = []
    for name, weight in sizes.rungs:
        cell = RUNG_CELLS.get(name, f"ratrim_dly_{name}_1")
        path = Path(cells) / f"{cell}.toml"
        drawn = path.is_file()
        data = read_recipe(path if drawn else Path(cells) / f"{RUNG_TEMPLATE}.toml")
        devices = data.get("device")
        if not isinstance(devices, list):
            raise StudyError(f"{cell}: the recipe lists no devices")
        sources = [entry for entry in devices if isinstance(entry, dict) and entry.get("role") == "source"]
        if len(sources) != 2:
            raise StudyError(f"{cell}: {len(sources)} source devices, expected a PMOS and an NMOS")
        if drawn:
            named = sorted({str(entry.get("weight")) for entry in sources})
            if named != [name]:
                raise StudyError(f"{cell}: its sources name rung {', '.join(named)}, expected {name}")
        else:
            data = dict(data, cell=cell, device=[dict(entry, weight=name) if entry in sources else entry
                                                  for entry in devices])
        expanded = expand(data, rules, cell)
        rung = Rung(name, weight, cell, drawn, tuple(expanded.devices))
        rung.shares()
        rungs.append(rung)
    return rungs


def load_pdly(rules, cells=CELLS):
    return expand(read_recipe(Path(cells) / f"{PDLY_CELL}.toml"), rules, PDLY_CELL)


def weight_label(weight):
    return f"{weight.numerator}/{weight.denominator}"


def weight_tag(weight):
    return f"w{weight.numerator}_{weight.denominator}"


def um(nm):
    return f"{nm / 1000:g}"


def subckt(name, pins, devices):
    """A schematic of the expanded recipe, every device at the size the generator draws."""
    lines = [f".subckt {name} {' '.join([*pins, 'VDD', 'VSS'])}"]
    for device in devices:
        bulk = "VDD" if device.type == "pmos" else "VSS"
        lines.append(f"x{device.name.lower()} {device.drain} {device.gate} {device.source} {bulk} "
                     f"sg13_lv_{device.type} w={um(device.w)}u l={um(device.l)}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def rung_netlist(rung):
    return f"{rung.cell}.sp", subckt(rung.cell, ("A", "X"), rung.devices)


def pdly_netlist(pdly):
    return f"{PDLY_CELL}.sp", subckt(PDLY_CELL, pdly.pins, pdly.devices)


# LARGEST CHARACTERISED LOAD

def characterised_loads(corner, library=LIBRARY):
    """max_capacitance on X of every cell of the committed Liberty of a corner, in F."""
    path = Path(library) / f"ratrim_{corner.name}.lib"
    try:
        top = liberty.parse(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"Liberty {path}: {error}") from None
    except liberty.LibertyError as error:
        raise StudyError(f"Liberty {path}: {error}") from None
    unit = ",".join(top.complex.get("capacitive_load_unit", [])).lower().replace(" ", "")
    if unit != "1,pf":
        raise StudyError(f"Liberty {path}: capacitive_load_unit is {unit or 'missing'}, expected 1,pf")
    loads = {}
    for cell in top.find("cell"):
        outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1:
            raise StudyError(f"Liberty {path}: {cell.name} has {len(outputs)} output pins, expected one")
        text = outputs[0].attributes.get("max_capacitance")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise StudyError(f"Liberty {path}: {cell.name} has no max_capacitance that reads as a "
                             f"number ({text!r})") from None
        if not value > 0:
            raise StudyError(f"Liberty {path}: {cell.name} max_capacitance {text} is not above zero")
        loads[cell.name] = value * 1e-12
    if not loads:
        raise StudyError(f"Liberty {path}: no cells")
    return loads


def largest_load(loads, cell, drawn):
    """A drawn cell's own max_capacitance, or the kit's largest load index for a rung that has no
    cell to characterise yet."""
    if not drawn:
        return KIT_LOADS[-1]
    if cell not in loads:
        raise StudyError(f"the committed Liberty has no max_capacitance for {cell}")
    return loads[cell]


# EXTRACTED CELLS

def extracted_netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{cell}: extracted netlist {path}: {error.strerror} (run make extract)") from None
    try:
        ports = subckt_ports(text, cell)
    except CharacteriseError as error:
        raise StudyError(f"{path}: {error}") from None
    return f"{cell}.spice", text, ports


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


def rung_dut(rung, **changes):
    return Dut(rung.tag, rung.label, rung.cell, ("A", "X", "VDD", "VSS"), starved=True, **changes)


def kit_duts():
    return [Dut(tag, cell, cell) for tag, cell in KIT_CELLS]


def code_tag(code):
    return f"c{code}"


def code_weight(code):
    if len(code) != 2 or set(code) - {"0", "1"}:
        raise StudyError(f"code {code!r} is not two select bits")
    return Fraction(int(code, 2) + 1, 8)


def code_weight_label(code):
    return f"{code_weight(code) * 8}/8"


def code_dut(code, ports, **changes):
    code_weight(code)
    return Dut(code_tag(code), f"code {code}", PDLY_CELL, tuple(ports), starved=True, code=code, **changes)


def load_duts(duts, load_of):
    """Each dut at the largest characterised load, once for each end of the slew index."""
    return [Dut(f"{dut.tag}_{name}", f"{dut.label}, {slew * 1e9:g} ns", dut.cell, dut.ports, dut.starved,
                dut.code, ramp_time(slew), load_of(dut), transitions=True)
            for dut in duts for name, slew in INPUT_SLEWS]


def charge_measure(name, source, start, stop):
    return f"meas tran {name} integ i({source}) from={number(start)} to={number(stop)}"


def edge_times():
    rise = EDGE_START
    fall = rise + EDGE_WINDOW
    return rise, fall, fall + EDGE_WINDOW


def edge_pwl(corner, ramp=RAMP):
    rise, fall, _ = edge_times()
    vdd = number(corner.vdd)
    return (f"0 0 {number(rise)} 0 {number(rise + ramp)} {vdd} "
            f"{number(fall)} {vdd} {number(fall + ramp)} 0")


def edge_block(dut, corner):
    vdd = number(corner.vdd)
    tag = dut.tag
    nodes = {"A": f"a_{tag}", "X": f"x_{tag}", "VDD": f"vdd_{tag}", "VSS": "0"}
    lines = [
        f"* {dut.label.upper()}",
        f"v_sup_{tag} vdd_{tag} 0 {vdd}",
        f"v_in_{tag} a_{tag} 0 pwl({edge_pwl(corner, dut.ramp)})",
    ]
    if dut.code is not None:
        code_weight(dut.code)
        s1, s0 = (vdd if bit == "1" else "0" for bit in dut.code)
        lines += [f"v_s0_{tag} s0_{tag} 0 {s0}", f"v_s1_{tag} s1_{tag} 0 {s1}"]
        nodes.update(S0=f"s0_{tag}", S1=f"s1_{tag}")
    try:
        lines.append(f"x{tag} {' '.join(nodes[port] for port in dut.ports)} {dut.cell}")
    except KeyError as error:
        raise StudyError(f"{dut.label}: port {error} of {dut.cell} has no bench node") from None
    lines.append(f"c_load_{tag} x_{tag} 0 {number(dut.load)}")
    return "\n".join(lines)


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
    if dut.transitions:
        low, high, x = number(SLEW_LOW * corner.vdd), number(SLEW_HIGH * corner.vdd), f"v(x_{tag})"
        lines += [
            f"meas tran ur_{tag} trig {x} val={low} rise=1 targ {x} val={high} rise=1",
            f"meas tran uf_{tag} trig {x} val={high} fall=1 targ {x} val={low} fall=1",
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


def edge_run(name, corner, duts, netlists):
    """One run of the edge bench; netlists maps each included file that the run writes to its text."""
    includes = [f".include {file}" for file in netlists]
    if any(dut.cell in dict(KIT_CELLS).values() for dut in duts):
        includes.append(f".include {KIT_NETLIST}")
    measures = [line for dut in duts for line in edge_measures(dut, corner)]
    names = measure_names(measures)
    deck = render(BENCHES / "edges.cir",
                  section=corner.section, temp=number(corner.temp), includes="\n".join(includes),
                  duts="\n\n".join(edge_block(dut, corner) for dut in duts),
                  measures="\n".join(measures),
                  prints="\n".join(f"print {item}" for item in names),
                  step=number(STEP), stop=number(edge_times()[2] + STOP_MARGIN))
    return Run(name, deck, dict(netlists), names)


def edge_result(measures, dut, corner):
    require(measures, measure_names(edge_measures(dut, corner)))
    tag, vdd = dut.tag, corner.vdd
    levels = [(f"xh_{tag}", vdd), (f"xl_{tag}", 0.0)]
    if dut.starved:
        levels += [(f"ml_{tag}", 0.0), (f"mh_{tag}", vdd)]
    for name, rail in levels:
        if abs(measures[name] - rail) > SETTLED_SWING * vdd:
            raise StudyError(f"{dut.label} at {corner.name}: {name} = {measures[name]:.4g} V "
                             f"has not settled to {rail:g} V within the edge window")
    timings = [f"tr_{tag}", f"tf_{tag}"]
    if dut.starved:
        timings += [f"sr_{tag}", f"sf_{tag}"]
    if dut.transitions:
        timings += [f"ur_{tag}", f"uf_{tag}"]
    for name in timings:
        if not measures[name] > 0:
            raise StudyError(f"{dut.label} at {corner.name}: {name} = {measures[name]:.4g} s is not a delay")
    return EdgeResult(
        rise=measures[f"tr_{tag}"],
        fall=measures[f"tf_{tag}"],
        stage_rise=measures[f"sr_{tag}"] if dut.starved else None,
        stage_fall=measures[f"sf_{tag}"] if dut.starved else None,
        energy_rise=energy_from_charge(measures[f"qr_{tag}"], vdd),
        energy_fall=energy_from_charge(measures[f"qf_{tag}"], vdd),
        rise_slew=measures[f"ur_{tag}"] if dut.transitions else None,
        fall_slew=measures[f"uf_{tag}"] if dut.transitions else None,
    )


def pulse_run(name, corner, rung, width_in, delay):
    rise = EDGE_START
    fall = rise + width_in
    end = fall + 4 * delay
    netlist, text = rung_netlist(rung)
    deck = render(BENCHES / "pulse.cir",
                  section=corner.section, temp=number(corner.temp), vdd=number(corner.vdd),
                  half=number(corner.half), load=number(LOAD), netlist=netlist, cell=rung.cell,
                  rise_start=number(rise), rise_end=number(rise + RAMP),
                  fall_start=number(fall), fall_end=number(fall + RAMP),
                  end=number(end), step=number(STEP), stop=number(end + STOP_MARGIN))
    required = ("peak_p", "end_p", "fall_s", "pa_p", "m_p", "pa_s")
    return Run(name, deck, {netlist: text}, required)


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


# ACCEPTANCE RULES

def ladder_ratios(delays):
    return [slower / faster for faster, slower in zip(delays, delays[1:])]


def ladder_passes(ratios):
    return all(ratio >= LADDER_STEP_MIN for ratio in ratios)


def least(entries):
    if not entries:
        raise StudyError("nothing to compare")
    return min(entries.items(), key=lambda item: item[1])


def greatest(entries):
    if not entries:
        raise StudyError("nothing to compare")
    return max(entries.items(), key=lambda item: item[1])


def balance(first, second):
    if first <= 0 or second <= 0:
        raise StudyError(f"delays must be positive ({first}, {second})")
    return max(first, second) / min(first, second)


def balanced(first, second):
    return balance(first, second) <= BALANCE_LIMIT


def share_flagged(share):
    return share > SHARE_LIMIT


def slew_passes(slew):
    return slew <= SLEW_MAX


def code_steps(delays):
    # delays in weight order, so a code that is not faster than the one below gives a step <= 0
    return [slower - faster for slower, faster in zip(delays, delays[1:])]


def steps_pass(steps):
    return all(step >= CODE_STEP_MIN for step in steps)


def step_labels():
    return [f"{lower} to {upper}" for lower, upper in zip(CODES, CODES[1:])]


def leg_steps(results):
    """Every code step at every corner in results (corner name, code: EdgeResult)."""
    steps = {}
    for corner_name, codes in results.items():
        for edge in EDGES:
            delays = [getattr(codes[code], edge) for code in CODES]
            for label, step in zip(step_labels(), code_steps(delays)):
                steps[(corner_name, edge, label)] = step
    return steps


def ladder_steps(results, rungs):
    """Every ladder ratio at every corner in results (corner name, tag: EdgeResult)."""
    ratios = {}
    for corner_name, tags in results.items():
        for edge in EDGES:
            delays = [getattr(tags[rung.tag], edge) for rung in rungs]
            for (lower, upper), ratio in zip(zip(rungs, rungs[1:]), ladder_ratios(delays)):
                ratios[(corner_name, edge, f"{lower.label} to {upper.label}")] = ratio
    return ratios


def worst_transition(results, base):
    """Greatest output transition of a dut over both edges and both input slews, with its
    edge and input slew."""
    entries = {}
    for name, slew in INPUT_SLEWS:
        tag = f"{base}_{name}"
        if tag not in results:
            raise StudyError(f"no load run result for {tag}")
        result = results[tag]
        for edge in EDGES:
            value = getattr(result, f"{edge}_slew")
            if value is None:
                raise StudyError(f"{tag}: no {edge} transition")
            entries[(edge, slew)] = value
    return greatest(entries)


def met_on_extracted(study, corner_name, tag):
    """Whether the extracted netlist of a drawn cell meets the transition limit at the cell's own
    max_capacitance. That load is found on the extracted cell, so its transition lands on the
    limit there and the schematic falls on either side of it; the extracted figure decides."""
    theirs = study.loads["extracted"][corner_name].get(tag)
    return theirs is not None and slew_passes(theirs[1])


def failures(study):
    """Breaches of the acceptance rules at schematic level, the study's own verdict."""
    found = []
    for (corner_name, edge, step), ratio in ladder_steps(study.corners["schematic"], study.rungs).items():
        if ratio < LADDER_STEP_MIN:
            found.append(f"ladder step {step}, {edge}, {corner_name}: {ratio:.4f} under {LADDER_STEP_MIN:.2f}")
    for (corner_name, edge, step), value in leg_steps(study.codes["schematic"]).items():
        if value < CODE_STEP_MIN:
            found.append(f"code step {step}, {edge}, {corner_name}: {value * 1e12:.2f} ps under "
                         f"{CODE_STEP_MIN * 1e12:g} ps")
    for corner_name, items in study.loads["schematic"].items():
        for tag, ((edge, _), value) in items.items():
            if not slew_passes(value) and not met_on_extracted(study, corner_name, tag):
                found.append(f"output {edge} transition of {item_label(study, tag)} at {corner_name}: {ns(value)} ns "
                             f"over {ns(SLEW_MAX)} ns")
    return found


def extracted_ladder(study):
    """Ladder ratios of the extracted cells, for every step whose two rungs are both drawn."""
    ratios = {}
    for lower, upper in zip(study.rungs, study.rungs[1:]):
        if lower.tag in study.drawn and upper.tag in study.drawn:
            ratios.update(ladder_steps(study.corners["extracted"], [lower, upper]))
    return ratios


def comparisons(study):
    """Every figure of a drawn cell beside the same figure of its extracted netlist."""
    found = []
    schematic, extracted = study.corners["schematic"], study.corners["extracted"]
    ratios = ladder_steps(schematic, study.rungs)
    for key, value in extracted_ladder(study).items():
        found.append(Comparison("ladder step", f"{key[2]}, {key[1]}", key[0], ratios[key], value,
                                ratios[key] >= LADDER_STEP_MIN, value >= LADDER_STEP_MIN))
    steps = leg_steps(study.codes["schematic"])
    for key, value in leg_steps(study.codes["extracted"]).items():
        found.append(Comparison("code step", f"{key[2]}, {key[1]}", key[0], steps[key], value,
                                steps[key] >= CODE_STEP_MIN, value >= CODE_STEP_MIN))
    for corner in CORNERS:
        for tag, (_, value) in study.loads["extracted"][corner.name].items():
            mine = study.loads["schematic"][corner.name][tag][1]
            found.append(Comparison("output transition", item_label(study, tag), corner.name, mine, value,
                                    slew_passes(mine), slew_passes(value)))
    pairs = [(item_label(study, tag), schematic[BALANCE_CORNER][tag], result)
             for tag, result in extracted[BALANCE_CORNER].items()]
    pairs += [(f"code {code}", study.codes["schematic"][BALANCE_CORNER][code], result)
              for code, result in study.codes["extracted"][BALANCE_CORNER].items()]
    for label, mine, theirs in pairs:
        found.append(Comparison("rise and fall", label, BALANCE_CORNER,
                                balance(mine.rise, mine.fall), balance(theirs.rise, theirs.fall),
                                balanced(mine.rise, mine.fall), balanced(theirs.rise, theirs.fall)))
    return found


def item_label(study, tag):
    for rung in study.rungs:
        if rung.tag == tag:
            return f"{rung.label} ({rung.cell})"
    if tag.startswith("c") and tag[1:] in CODES:
        return f"code {tag[1:]}"
    return tag


def settle_point(points, tolerance=SETTLE_TOLERANCE):
    # points are (pulse width, fall delay over settled fall delay); None marks a lost pulse
    shortest = None
    for width, ratio in sorted(points, reverse=True):
        if ratio is None or abs(ratio - 1) > tolerance:
            break
        shortest = width
    return shortest


# STUDY

def tree_name(out=None):
    """The commit that the run is made on, and whether tracked files differ from it."""
    def git(*words):
        try:
            done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise StudyError(f"git cannot run ({error}); name the run with --run") from None
        if done.returncode:
            raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}; name the run with --run")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    paths = ["."]
    if out is not None:
        try:
            paths.append(f":(exclude){Path(out).resolve().relative_to(ROOT)}")
        except ValueError:
            pass
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *paths)
    return f"the working tree of commit {head}, with changes not committed" if changed else f"the tree of commit {head}"


def run_study(jobs, run_name):
    version = ngspice_version()
    spiceinit_path()
    sizes = load_sizes()
    rules = load_rules()
    rungs = load_rungs(sizes, rules)
    pdly = load_pdly(rules)
    corners = {corner.name: corner for corner in CORNERS}

    # Schematic and extracted netlists
    schematic_files = dict(rung_netlist(rung) for rung in rungs)
    pdly_file = dict([pdly_netlist(pdly)])
    drawn = {rung.tag: rung for rung in rungs if rung.drawn}
    extracted_files, extracted_duts = {}, []
    for rung in drawn.values():
        netlist, text, ports = extracted_netlist(rung.cell)
        extracted_files[netlist] = text
        extracted_duts.append(Dut(rung.tag, f"{rung.cell}, extracted", rung.cell, ports))
    netlist, text, pdly_ports = extracted_netlist(PDLY_CELL)
    extracted_pdly = {netlist: text}

    schematic_duts = [rung_dut(rung) for rung in rungs] + kit_duts()
    schematic_codes = [code_dut(code, (*pdly.pins, "VDD", "VSS")) for code in CODES]
    extracted_codes = [Dut(dut.tag, f"{dut.label}, extracted", PDLY_CELL, pdly_ports, code=dut.code)
                       for dut in schematic_codes]

    load_caps = {}
    for corner in CORNERS:
        library = characterised_loads(corner)
        load_caps[corner.name] = {rung.tag: largest_load(library, rung.cell, rung.drawn) for rung in rungs}
        load_caps[corner.name].update({code_tag(code): largest_load(library, PDLY_CELL, True) for code in CODES})

    def load_of(corner):
        return lambda dut: load_caps[corner.name][dut.tag]

    # Runs at 10 fF and at the largest characterised load
    plan = []
    for corner in CORNERS:
        plan += [
            ("schematic", "edges", corner, schematic_duts, schematic_files),
            ("extracted", "edges", corner, extracted_duts, extracted_files),
            ("schematic", "codes", corner, schematic_codes, pdly_file),
            ("extracted", "codes", corner, extracted_codes, extracted_pdly),
            ("schematic", "loads", corner,
             load_duts([rung_dut(rung) for rung in rungs] + schematic_codes, load_of(corner)),
             {**schematic_files, **pdly_file}),
            ("extracted", "loads", corner, load_duts(extracted_duts + extracted_codes, load_of(corner)),
             {**extracted_files, **extracted_pdly}),
        ]
    runs = [edge_run(f"{kind}_{source}_{corner.name}", corner, duts, files)
            for source, kind, corner, duts, files in plan]
    measures = run_all(runs, jobs)

    results = {kind: {source: {} for source in ("schematic", "extracted")} for kind in ("edges", "codes", "loads")}
    for source, kind, corner, duts, _ in plan:
        found = measures[f"{kind}_{source}_{corner.name}"]
        results[kind][source][corner.name] = {dut.tag: edge_result(found, dut, corner) for dut in duts}
    codes = {source: {name: {dut.code: by_tag[dut.tag] for dut in schematic_codes}
                      for name, by_tag in by_corner.items()}
             for source, by_corner in results["codes"].items()}
    loads = {}
    for source, by_corner in results["loads"].items():
        loads[source] = {}
        for name, by_tag in by_corner.items():
            bases = dict.fromkeys(tag.rsplit("_", 1)[0] for tag in by_tag)
            loads[source][name] = {base: worst_transition(by_tag, base) for base in bases}

    study = Study(sizes, version, run_name, rungs, pdly, drawn, results["edges"], codes, loads, load_caps)

    # Short data pulses
    slow = corners[PULSE_CORNER]
    pulse_runs = []
    pulse_plan = []
    by_weight = {rung.weight: rung for rung in rungs}
    for weight in PULSE_WEIGHTS:
        if weight not in by_weight:
            raise StudyError(f"pulse weight {weight_label(weight)} is not on the ladder")
        rung = by_weight[weight]
        settled = study.corners["schematic"][slow.name][rung.tag]
        delay = (settled.rise + settled.fall) / 2
        study.pulse_delay[weight] = delay
        for factor in PULSE_FACTORS:
            name = f"pulse_{rung.tag}_{factor:.2f}D".replace(".", "p")
            width_in = factor * delay
            pulse_runs.append(pulse_run(name, slow, rung, width_in, delay))
            pulse_plan.append((name, weight, factor, width_in))
    pulse_measures = run_all(pulse_runs, jobs)
    study.pulses = {weight: [] for weight in PULSE_WEIGHTS}
    for name, weight, factor, width_in in pulse_plan:
        study.pulses[weight].append(pulse_result(pulse_measures[name], name, slow, factor, width_in))
    return study


# NOTE

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def ns(seconds):
    return f"{seconds * 1e9:.4f}"


def fj(joules):
    return f"{joules * 1e15:.2f}"


def ff(farads):
    return f"{farads * 1e15:.0f}"


def verdict(passes):
    return "passes" if passes else "fails"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def rung_rows(study):
    rows = []
    for rung in study.rungs:
        p_share, n_share = rung.shares()
        source_p, source_n = rung.device("pmos", "source"), rung.device("nmos", "source")
        delays = [f"{ps(result.rise)} / {ps(result.fall)}"
                  for result in (study.corners["schematic"][corner.name][rung.tag] for corner in CORNERS)]
        rows.append([rung.label, rung.cell if rung.drawn else f"{rung.cell} (not drawn)",
                     f"{um(source_p.w)} x {um(source_p.l)}", f"{um(source_n.w)} x {um(source_n.l)}",
                     share_text(p_share), share_text(n_share)] + delays)
    return rows


def share_text(share):
    return f"{share:.2f} (over half)" if share_flagged(share) else f"{share:.2f}"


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


def device_rows(devices):
    return [[device.name, f"sg13_lv_{device.type}", f"{device.drain} to {device.source}", device.gate,
             um(device.w), um(device.l)] for device in devices]


def disagreement_lines(found):
    lines = []
    for item in found:
        if not item.disagrees:
            continue
        lines.append(f"- {item.rule}, {item.item}, {item.corner}: the schematic gives "
                     f"{figure_text(item.rule, item.schematic)} and {verdict(item.schematic_passes)}, "
                     f"the extracted cell gives {figure_text(item.rule, item.extracted)} and "
                     f"{verdict(item.extracted_passes)}.")
    return lines


def figure_text(rule, value):
    if rule == "output transition":
        return f"{ns(value)} ns"
    if rule == "code step":
        return f"{value * 1e12:.2f} ps"
    return f"{value:.4f}"


def write_note(study, command):
    sizes = study.sizes
    out = []
    add = out.append
    typical = CORNERS[0]
    drawn = [rung for rung in study.rungs if rung.drawn]

    add(f"Generated by `{command}` with {study.version} on {study.run}. Rerun that command "
        "instead of editing this note.")
    add("")
    add("# Starved-stage schematic study")
    add("")
    add("Each single-source cell is a non-inverting delay (X = A). A current-starved inverter drives "
        "node m, and an output inverter drives X from m. From each rail the stack is the switch, then "
        "the starved source, then m, so each source sits on the output side of its switch, with its "
        "gate tied to the opposite rail. The programmable cell ratrim_pdly2_1 puts its legs on the "
        "rail side of the switch pair instead.")
    add("")
    add("The architecture plan (section Starved stage) has this study confirm both arrangements at "
        "schematic level at all three corners against three acceptance rules, and the study fails "
        "when any of them fails:")
    add("")
    add(f"1. Rise and fall delay of the single-source cells each grow by at least {LADDER_STEP_MIN:.2f} "
        "times per ladder step.")
    add(f"2. The delay of the programmable cell falls by at least {CODE_STEP_MIN * 1e12:g} ps with "
        "every code in weight order.")
    add(f"3. The output transition at the largest characterised load stays within {SLEW_MAX * 1e9:g} ns.")
    add("")
    add("The study chooses no sizes. Every device takes the size that the generator draws from the "
        "rule table and the recipes.")
    add("")
    add(f"Rise and fall within {BALANCE_LIMIT - 1:.0%} at the typical corner and each switch's share "
        "of the current are judged and reported but do not fail the study. The switch widths, the "
        "unit PMOS source and the PMOS legs of ratrim_pdly2_1 that set them were chosen on the "
        "extracted cells (architecture plan, sections Input load and Programmable legs), and the "
        "delay bench of sign-off prints the balance of the drawn cells. Every drawn cell also runs "
        "in the same benches from its extracted netlist, and where the two reach different "
        "verdicts the section on the extracted cells gives both figures.")
    add("")

    add("## Ladder rungs")
    add("")
    add(f"A rung of weight w keeps the unit source width and has its source length divided by w. "
        f"The switches take their own widths from the rule table's [switch] (PMOS "
        f"{number(sizes.switch_pmos_w)} um, NMOS {number(sizes.switch_nmos_w)} um, L "
        f"{number(sizes.switch_l)} um), and the output inverter is PMOS {number(sizes.inverter_pmos_w)} "
        f"um and NMOS {number(sizes.inverter_nmos_w)} um at {number(sizes.inverter_l)} um. A rung with "
        f"a recipe in cells/ is that cell. The others are {RUNG_TEMPLATE} with the rung's weight, as "
        "the generator would expand them.")
    add("")
    add("The switch shares are hand figures. Switch and source are taken as square-law conductances "
        "in series, each going with W/L, and the share is the switch's part of the summed L/W. The "
        "last three columns give rise and fall delay from A to X at 10 fF.")
    add("")
    add(table(["Rung", "Cell", "PMOS source W x L (um)", "NMOS source W x L (um)", "PMOS switch share",
               "NMOS switch share"] + [f"{corner.name} rise / fall (ps)" for corner in CORNERS],
              rung_rows(study)))
    add("")
    flagged = [(rung, kind, share) for rung in study.rungs
               for kind, share in zip(("PMOS", "NMOS"), rung.shares()) if share_flagged(share)]
    if flagged:
        for rung, kind, share in flagged:
            add(f"At weight {rung.label} the {kind} switch carries {share:.2f} of the series resistance, "
                "more than half, so the switch and not the source sets the current. The cell of this "
                "rung must take a wider switch and report its own input load.")
    else:
        add("No switch carries more than half of the series resistance of its rung.")
    add("")

    add("## Bench")
    add("")
    add("Each corner has one run of the ladder rungs with the kit cells sg13g2_dlygate4sd3_1 and "
        "sg13g2_buf_1, one of the four codes of ratrim_pdly2_1, and one of every rung and code at "
        "the largest characterised load. The drawn cells run the same three benches on the netlists "
        "that `make extract` wrote to build/extracted from the same tree. Every instance has its own "
        "ideal ramp on A and its own VDD source, so no figure mixes two cells.")
    add("")
    add(table(["Corner", "Model section", "VDD (V)", "Temperature (C)"],
              [[c.name, c.section, f"{c.vdd:.2f}", f"{c.temp:g}"] for c in CORNERS]))
    add("")
    rise = edge_times()[0]
    add(f"A starts low at the operating point, rises at {rise * 1e9:g} ns with a {RAMP * 1e9:g} ns "
        f"ramp from 0 to VDD into {LOAD * 1e15:g} fF, and falls {EDGE_WINDOW * 1e9:g} ns later. The "
        f"last window ends {EDGE_WINDOW * 1e9:g} ns after the falling edge, and the print step is "
        f"{STEP * 1e12:g} ps. Delays are taken at 50% of VDD and transitions from 20% to 80%. Every "
        f"window must end with X, and m of the schematic cells, within {SETTLED_SWING:.0%} of VDD of "
        "its rail, or the run fails. Energy is the charge drawn from the cell's own VDD source over "
        "the window that starts at each input edge, times VDD.")
    add("")
    caps = study.load_caps[typical.name]
    loads = [f"{ff(caps[rung.tag])} fF for {rung.cell}" for rung in drawn]
    loads.append(f"{ff(caps[code_tag(CODES[0])])} fF for {PDLY_CELL}")
    add(f"The largest characterised load is the max_capacitance of X in the committed Liberty of each "
        f"corner ({', '.join(loads)} at {typical.name}). A rung without a drawn cell has no Liberty yet "
        f"and takes the kit's largest load index, {ff(KIT_LOADS[-1])} fF. "
        f"The load runs drive A with the ramps of the smallest and the largest slew index "
        f"({SLEWS[0] * 1e9:g} and {SLEWS[-1] * 1e9:g} ns from 20% to 80%), as the max_capacitance "
        "search does, and each cell's figure is its greatest transition over both edges and both "
        "ramps.")
    add("")
    add("The schematic figures have no layout parasitics. Diffusion areas are left to the kit model, "
        "which derives them from the 0.34 um diffusion length that the kit's stdcell netlist writes "
        "out, so the shared diffusion between each switch and its source counts in full on both.")
    add("")

    add("## Results")
    add("")
    for corner in CORNERS:
        add(f"### {corner.name}")
        add("")
        rows = []
        for dut in [rung_dut(rung) for rung in study.rungs] + kit_duts():
            result = study.corners["schematic"][corner.name][dut.tag]
            stage = [ps(result.stage_rise), ps(result.stage_fall)] if dut.starved else ["", ""]
            rows.append([dut.label if not dut.starved else f"{dut.label} ({dut.cell})",
                         ps(result.rise), ps(result.fall)] + stage
                        + [fj(result.energy_rise), fj(result.energy_fall)])
        for rung in drawn:
            result = study.corners["extracted"][corner.name][rung.tag]
            rows.append([f"{rung.cell}, extracted", ps(result.rise), ps(result.fall), "", "",
                         fj(result.energy_rise), fj(result.energy_fall)])
        add(table(["Cell", "Rise delay (ps)", "Fall delay (ps)", "Stage, A rise (ps)",
                   "Stage, A fall (ps)", "Energy, rise (fJ)", "Energy, fall (fJ)"], rows))
        add("")
    add("The stage columns give A to m for the same input edge, so m falls in the rise column.")
    add("")

    out += acceptance_section(study)
    out += balance_section(study)
    out += disagreement_section(study)
    out += pulse_section(study)
    return "\n".join(out).rstrip() + "\n"


def acceptance_section(study):
    out = []
    add = out.append
    sizes = study.sizes

    add("## Rule 1: ladder steps")
    add("")
    add(f"Rise and fall delay from A to X must each grow by at least {LADDER_STEP_MIN:.2f} times per "
        "ladder step at every corner. The table gives the slower over the faster delay of each step.")
    add("")
    ratios = ladder_steps(study.corners["schematic"], study.rungs)
    steps = list(dict.fromkeys(step for _, _, step in ratios))
    extracted = extracted_ladder(study)
    extracted_steps = list(dict.fromkeys(step for _, _, step in extracted))
    rows = [[corner.name, edge] + [f"{ratios[(corner.name, edge, step)]:.3f}" for step in steps]
            + [f"{extracted[(corner.name, edge, step)]:.3f}" for step in extracted_steps]
            for corner in CORNERS for edge in EDGES]
    add(table(["Corner", "Edge"] + steps + [f"{step}, extracted" for step in extracted_steps], rows))
    add("")
    (corner_name, edge, step), value = least(ratios)
    add(f"The least ratio is {value:.3f} ({edge} delay, step {step}, {corner_name}), so rule 1 "
        f"{verdict(ladder_passes(ratios.values()))}.")
    add("")

    add("## Rule 2: programmable-leg steps")
    add("")
    add(f"ratrim_pdly2_1 keeps its sources on the rail side of the switch pair as parallel legs of "
        f"one length ({number(sizes.leg_l)} um), PMOS from VDD to node pl and NMOS from VSS to node "
        "nl. The base legs are always on, S0 turns on the legs of weight 1/8 and S1 those of weight "
        "2/8, and an NMOS capacitor (MNC) on m keeps the stage current-limited. The bench cell holds "
        "the devices of the recipe at the sizes that the generator draws:")
    add("")
    add(table(["Device", "Model", "Channel", "Gate", "W (um)", "L (um)"], device_rows(study.pdly.devices)))
    add("")
    add(f"The delay must fall with every code in weight order, by at least {CODE_STEP_MIN * 1e12:g} ps "
        "a step for rise and for fall at every corner. A step is the delay of one code minus that of "
        "the next code up, so a code that is not faster than the one below gives a step of zero or less.")
    add("")
    for corner in CORNERS:
        add(f"### {corner.name}")
        add("")
        add(table(["Code (S1 S0)", "Weight", "Rise delay (ps)", "Fall delay (ps)",
                   "Rise step to next code (ps)", "Fall step to next code (ps)"],
                  code_rows(study.codes["schematic"][corner.name])))
        add("")
    schematic = leg_steps(study.codes["schematic"])
    extracted = leg_steps(study.codes["extracted"])
    rows = []
    for corner in CORNERS:
        row = [corner.name]
        for steps_of in (schematic, extracted):
            for edge in EDGES:
                row.append(ps(min(value for (name, kind, _), value in steps_of.items()
                                  if name == corner.name and kind == edge)))
        row.append(verdict(steps_pass([value for (name, _, _), value in schematic.items()
                                       if name == corner.name])))
        rows.append(row)
    add(table(["Corner", "Least rise step (ps)", "Least fall step (ps)", "Extracted, least rise step (ps)",
               "Extracted, least fall step (ps)", "Rule 2"], rows))
    add("")
    (corner_name, edge, step), value = least(schematic)
    add(f"The least step is {ps(value)} ps ({edge} delay, step {step}, {corner_name}), so rule 2 "
        f"{verdict(steps_pass(schematic.values()))}.")
    add("")

    add("## Rule 3: output transition at the largest load")
    add("")
    add(f"The 20% to 80% transition of X must stay within {SLEW_MAX * 1e9:g} ns, the kit's largest "
        "slew index, at the largest characterised load at every corner.")
    add("")
    rows = []
    for corner in CORNERS:
        for tag, ((edge, slew), value) in study.loads["schematic"][corner.name].items():
            other = study.loads["extracted"][corner.name].get(tag)
            if slew_passes(value):
                outcome = "passes"
            else:
                outcome = "fails, extracted passes" if met_on_extracted(study, corner.name, tag) else "fails"
            rows.append([corner.name, item_label(study, tag), ff(study.load_caps[corner.name][tag]), ns(value),
                         f"{edge}, {slew * 1e9:g} ns", ns(other[1]) if other else "", outcome])
    add(table(["Corner", "Rung or code", "Load (fF)", "Greatest transition (ns)", "Edge, input slew",
               "Extracted (ns)", "Rule 3"], rows))
    add("")
    items = {(corner_name, tag): value for corner_name, tags in study.loads["schematic"].items()
             for tag, (_, value) in tags.items()}
    (corner_name, tag), value = greatest(items)
    add(f"The greatest transition is {ns(value)} ns ({item_label(study, tag)}, {corner_name}).")
    breaches = [key for key, value in items.items() if not slew_passes(value)]
    if breaches and all(met_on_extracted(study, *key) for key in breaches):
        add("Every breach lies at a drawn cell's own max_capacitance, where the extracted cell meets the "
            "limit in the same bench. The characteriser finds that load on the extracted cell, so that "
            "its slow-corner transition lands on the limit, and the schematic then falls on either side "
            "of it. Such a breach is listed with the extracted figures below and does not fail the study.")
    elif breaches:
        add("Rule 3 fails.")
    else:
        add("Rule 3 passes.")
    add("")

    add("## Verdict")
    add("")
    found = failures(study)
    if found:
        add("The study fails on:")
        add("")
        out.extend(f"- {item}" for item in found)
    elif breaches:
        add("The three acceptance rules hold at every corner with the drawn sizes, once the transitions "
            "that the extracted cells meet at their own max_capacitance are counted as met, so the "
            "study confirms the output-side sources of the single-source cells and the rail-side legs "
            "of the programmable cell.")
    else:
        add("The three acceptance rules hold at every corner with the drawn sizes, so the study confirms "
            "the output-side sources of the single-source cells and the rail-side legs of the "
            "programmable cell.")
    add("")
    return out


def balance_section(study):
    out = []
    add = out.append
    add("## Rise and fall balance")
    add("")
    add(f"Rise and fall delay from A to X should agree within {BALANCE_LIMIT - 1:.0%} at "
        f"{BALANCE_CORNER}, taken as the slower over the faster delay being at most "
        f"{BALANCE_LIMIT:.2f}. The table gives that ratio at every corner, for the schematic and, "
        "where a cell is drawn, for its extracted netlist in the same bench. Only the typical corner "
        "is judged.")
    add("")
    rows = []
    for rung in study.rungs:
        row = [f"{rung.label} ({rung.cell})"]
        for corner in CORNERS:
            mine = study.corners["schematic"][corner.name][rung.tag]
            row.append(f"{balance(mine.rise, mine.fall):.3f} ({'fall' if mine.fall > mine.rise else 'rise'} slower)")
            theirs = study.corners["extracted"][corner.name].get(rung.tag)
            row.append(f"{balance(theirs.rise, theirs.fall):.3f}" if theirs else "")
        rows.append(row)
    for code in CODES:
        row = [f"code {code}"]
        for corner in CORNERS:
            mine = study.codes["schematic"][corner.name][code]
            theirs = study.codes["extracted"][corner.name][code]
            row.append(f"{balance(mine.rise, mine.fall):.3f} ({'fall' if mine.fall > mine.rise else 'rise'} slower)")
            row.append(f"{balance(theirs.rise, theirs.fall):.3f}")
        rows.append(row)
    header = ["Rung or code"]
    for corner in CORNERS:
        header += [f"{corner.name}", "extracted"]
    add(table(header, rows))
    add("")
    judged = []
    for rung in study.rungs:
        result = study.corners["schematic"][BALANCE_CORNER][rung.tag]
        judged.append((f"{rung.label} ({rung.cell})", balance(result.rise, result.fall)))
    for code in CODES:
        result = study.codes["schematic"][BALANCE_CORNER][code]
        judged.append((f"code {code}", balance(result.rise, result.fall)))
    outside = [f"{label} ({value:.3f})" for label, value in judged if value > BALANCE_LIMIT]
    if outside:
        add(f"At {BALANCE_CORNER} the schematic is outside {BALANCE_LIMIT:.2f} for "
            f"{', '.join(outside)}.")
    else:
        add(f"At {BALANCE_CORNER} every schematic rung and code is within {BALANCE_LIMIT:.2f}.")
    add("")
    return out


def disagreement_section(study):
    out = []
    add = out.append
    add("## Schematic against the extracted cells")
    add("")
    found = comparisons(study)
    lines = disagreement_lines(found)
    if lines:
        add("The schematic and the extracted cell reach different verdicts on these figures:")
        add("")
        out.extend(lines)
        add("")
        add("The extracted cells carry the wiring of the layout, and their figures are the ones that "
            "sign-off and the characteriser read. A rise and fall entry never fails the study, and "
            "neither does a transition entry whose extracted cell passes. A ladder or code step that "
            "fails in the schematic fails the study whatever the extracted cell gives.")
    else:
        add(f"The schematic and the extracted cells reach the same verdict on all {len(found)} figures "
            "that both give.")
    add("")
    return out


def pulse_section(study):
    out = []
    add = out.append
    add("## Short data pulses")
    add("")
    add("A delay cell may shorten a data pulse. We checked the single-source rungs at "
        f"{PULSE_CORNER} with the same bench. A is held low at the operating point, rises, stays "
        "high for T and falls again, so T is also the interval since the previous A edge when A falls. "
        "D is the delay of the rung at that corner, the mean of its rise and fall delays in the results "
        "above. T runs from 0.5 D to 4 D in steps of 0.05 D, one run per step. The settled fall delay "
        "comes from a reference copy in the same run whose A is high at the operating point and falls "
        "at the same instant. A pulse is lost when X never reaches half VDD. The last two columns give "
        "nodes pa and m of the pulsed copy at the instant A starts to fall.")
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
    return out


def command_line(out, jobs):
    out = Path(out)
    try:
        shown = out.resolve().relative_to(ROOT)
    except ValueError:
        shown = out
    return f"{COMMAND} --out {shown} --jobs {jobs}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.study",
                                     description="Starved-stage schematic study of the drawn sizes.")
    parser.add_argument("--out", default="doc/starved_study.md", help="note to write")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--run", help="names the tree the run is made on (default: from git)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        run_name = args.run or tree_name(args.out)
        study = run_study(args.jobs, run_name)
        note = write_note(study, command_line(args.out, args.jobs))
        found = failures(study)
    except StudyError as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(note)
    print(f"note written to {args.out}")
    if found:
        for item in found:
            print(f"study failed: {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
