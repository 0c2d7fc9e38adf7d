import argparse
import itertools
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, lef as lef_reader, liberty, spice
from .spice import CORNERS, Run, SpiceError, energy_from_charge, number

# KIT TABLES
# Index values of the kit's own NLDM tables, so that a block flow reads both libraries alike.
SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)
KIT_LOADS = (0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12)
MAX_SLEW = SLEWS[-1]
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# MAX_CAPACITANCE SEARCH
SEARCH_CORNER = "slow_1p08V_125C"
SEARCH_LOADS = tuple(float(f"{0.1e-12 * 1.25 ** step:.4g}") for step in range(9))   # 0.1 to 0.6 pF
# Both ends of the slew index, because the fall transition of ratrim_pdly2_1 at code 00 is
# greatest at the smallest input slew, not the largest.
SEARCH_SLEWS = (SLEWS[0], SLEWS[-1])
LOAD_GRID = 1e-15               # max_capacitance is rounded down to this

# BENDS
# The runs of the small loads also hold the midpoint of each of their intervals wider than
# a factor of WIDE_INTERVAL, which joins the index where straight-line interpolation misses
# it by more than the limit. Elsewhere a
# parabola through three neighbouring table points flags an interval whose chord it strays
# from by more than the limit, and that interval's midpoint is simulated and joins the index.
BEND_LIMIT = 0.03
BEND_FLOOR = 2e-12              # misses under 2 ps are never a bend
WIDE_INTERVAL = 2.0

# SELECT PINS
SELECT_SLEWS = (SLEWS[0], SLEWS[3], SLEWS[-1])

# TRANSIENT
# Every edge is measured on an instance of its own whose input sits at the starting rail
# from t=0, so the transient begins at the DC operating point of that input state. A fall
# that follows a rise by a few ns finds the node between the PMOS switch and its source
# still well above its DC level, and comes out up to 7% fast.
# Small loads switch X in tens of ps, which a coarse time step smears by 20% or more, so
# they run apart from the larger loads with a fine step and a short window. Each window
# runs on past the end of the input ramp by a settle time that covers the slowest code at
# the largest load of its corner; the settle check at the window's end guards it.
EDGE_START = 0.5e-9
TAIL = 0.1e-9                   # run past the last measured time
SETTLE = {"typ_1p20V_25C": 7e-9, "slow_1p08V_125C": 12e-9, "fast_1p32V_m40C": 5e-9}
SEARCH_SETTLE = 20e-9           # the search goes to loads with transitions of several ns
SEARCH_MAX_STEP = 50e-12
STEP = 5e-12
MAX_STEP = 30e-12              # within 1% of a 2 ps run at 65 fF, fast corner
SMALL_LOAD = 0.04e-12
SMALL_SETTLE = {"typ_1p20V_25C": 2e-9, "slow_1p08V_125C": 3e-9, "fast_1p32V_m40C": 1.5e-9}
# the largest step that keeps the 1 fF transitions within 0.5% of a 1 ps run
SMALL_MAX_STEP = {"typ_1p20V_25C": 5e-12, "slow_1p08V_125C": 8e-12, "fast_1p32V_m40C": 3e-12}
# Small loads above TINY_LOAD take twice the step, which keeps the 23.4 fF points within 0.5%
# of a 1 ps run; at 12.2 fF twice the step reached 0.475%, too close to that limit.
TINY_LOAD = 0.02e-12
MIDDLE_STEP = 2
GROUP_SETTLE = {"small": SMALL_SETTLE, "middle": SMALL_SETTLE, "large": SETTLE}
# ngspice's time per instance grows with the size of the run past about 16 instances
BATCH_PAIRS = 8
SETTLED_SWING = 0.01            # share of VDD an output may sit off its rail at a window's edges
STATIC_SETTLE = 3e-9            # after each ramp of a select pin energy run

# PIN CAPACITANCE
# The charge into a pin must have stopped by the window's end: it may differ from the
# charge over twice the window by CHARGE_DRIFT at most, or the characterisation fails.
PIN_SLEW = SLEWS[1]
# the shortest settle whose drift stays under half the limit on every cell
CAP_SETTLE = {"typ_1p20V_25C": 5e-9, "slow_1p08V_125C": 8e-9, "fast_1p32V_m40C": 3e-9}
CHARGE_DRIFT = 0.01

# SHORTEST PULSE ON A
# A second edge on A must keep its delay within PULSE_LIMIT of the same edge from the DC
# state at every interval from PULSE_LONGEST down to the one published. Intervals run
# between the 50% points of the two edges and are counted in steps of the resolution.
PULSE_RAMP = 0.1e-9             # full ramp, as on the pulse bench
PULSE_LOAD = 10e-15
PULSE_LIMIT = 0.05
PULSE_RESOLUTION = 50e-12
PULSE_SHORTEST = 4              # two ramps
# The low pulse of ratrim_pdly2_1 at code 00 needs 5.6 ns at the slow corner, so the search
# goes on past 5 ns, up to 10 ns, where 5 ns fails.
PULSE_LONGEST = 200
# The first run of a code spans 5 ns and less in steps of about a quarter. Later runs test
# a few intervals of the grid where the first run's moves cross the limit.
PULSE_FIRST = (100, 74, 54, 40, 30, 22, 16, 12, 9)
PULSE_LATER = 4
PULSE_ROUNDS = 8
# Gives every interval of a run at 3 ps at the fast corner; 30 ps moved two by a step.
PULSE_MAX_STEP = 20e-12

EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "characterise"
CELLS = ROOT / "cells"
LEF = ROOT / "build" / "lef"
TEMPLATE = ROOT / "tech" / "template.toml"

# OpenROAD's hold repair, once any loaded buffer has a delay-cell footprint (one that holds
# "dlygate", as the kit's do), takes only buffers with such a footprint.
FOOTPRINT = "ratrim_dlygate"


class CharacteriseError(Exception):
    pass


# CELLS

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple               # data input first, then selects in weight order
    output: str
    function: str               # Liberty function of the output
    area: float                 # um2
    netlist: Path
    ports: tuple                # order of the extracted subcircuit
    footprint: str

    @property
    def selects(self):
        return self.inputs[1:]

    def codes(self):
        """Select states, slowest first: S0 is the least weight."""
        if not self.selects:
            return [()]
        return [tuple(reversed(bits)) for bits in itertools.product((0, 1), repeat=len(self.selects))]


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CharacteriseError(f"{name}: no .subckt {name} in the extracted netlist")


def lef_size(path, name):
    """Width and height in um, read with the strict reader of our abstracts."""
    try:
        macros = lef_reader.load_lef(path)
    except lef_reader.LefError as error:
        raise CharacteriseError(f"{name}: LEF {error}") from None
    if name not in macros:
        raise CharacteriseError(f"{name}: LEF {path} has no MACRO {name}")
    width, height = macros[name].size
    return width / 1000, height / 1000


def site_width(template=TEMPLATE):
    try:
        with open(template, "rb") as handle:
            return float(tomllib.load(handle)["row"]["site_width"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"row template {template}: no site width ({error})") from None


def cell_footprint(pins, width, site):
    """One footprint for every cell of the same width in sites and the same pins."""
    sites = width / site
    if sites < 1 or abs(sites - round(sites)) > 1e-6:
        raise CharacteriseError(f"a width of {width:g} um is not a whole number of {site:g} um sites")
    return f"{FOOTPRINT}{round(sites)}_{'_'.join(pin.lower() for pin in pins)}"


def liberty_function(text, output):
    """'X = A' of a recipe as a Liberty function of X. The decks and the Liberty writer take
    X to follow A, so any other function is refused."""
    match = re.fullmatch(rf"\s*{output}\s*=\s*(.+?)\s*", text)
    if not match:
        raise CharacteriseError(f"function {text!r} does not define {output}")
    if match.group(1) != "A":
        raise CharacteriseError(f"function {text!r}: only cells with {output} = A are characterised")
    return match.group(1)


def load_cell(name, extracted=EXTRACTED, cells=CELLS, lef=LEF):
    recipe_path = Path(cells) / f"{name}.toml"
    try:
        with open(recipe_path, "rb") as handle:
            recipe = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{name}: recipe: {error}") from None
    pins = recipe.get("pins", [])
    if "A" not in pins or "X" not in pins:
        raise CharacteriseError(f"{name}: the recipe has no A and X pins")
    selects = sorted((pin for pin in pins if re.fullmatch(r"S\d+", pin)), key=lambda pin: int(pin[1:]))
    others = set(pins) - {"A", "X"} - set(selects)
    if others:
        raise CharacteriseError(f"{name}: pins {sorted(others)} have no characterisation")
    if [int(pin[1:]) for pin in selects] != list(range(len(selects))):
        raise CharacteriseError(f"{name}: select pins {selects} are not S0 upwards")

    netlist = Path(extracted) / f"{name}.spice"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise CharacteriseError(f"{name}: extracted netlist: {error} (run make extract)") from None
    ports = subckt_ports(text, name)
    missing = set(pins) | {"VDD", "VSS"}
    if missing - set(ports):
        raise CharacteriseError(f"{name}: the extracted subcircuit lacks {sorted(missing - set(ports))}")
    width, height = lef_size(Path(lef) / f"{name}.lef", name)
    try:
        footprint = cell_footprint(("A", *selects, "X"), width, site_width())
    except CharacteriseError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    return Cell(name, ("A", *selects), "X", liberty_function(recipe.get("function", ""), "X"),
                round(width * height, 6), netlist.resolve(), ports, footprint)


def code_label(code):
    return "".join(str(bit) for bit in reversed(code)) if code else "none"


# DECKS

def ramp_time(slew):
    """Full 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def instance(cell, tag, nodes):
    """An instance line in the port order of the extracted subcircuit."""
    try:
        return f"x{tag} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"
    except KeyError as error:
        raise CharacteriseError(f"{cell.name}: port {error} is not connected") from None


def header(title, cell, corner):
    return "\n".join([
        title,
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {cell.netlist}",
        f".temp {number(corner.temp)}",
        ".option itl1=200 itl4=20",
    ])


VECTOR = re.compile(r"\b([vi])\((\w+)\)")


def saved_vectors(lines):
    """Every node voltage and source current that the control lines read."""
    return sorted({f"{kind}({name})" for line in lines for kind, name in VECTOR.findall(line)})


def deck(title, cell, corner, lines, stop, max_step, measures, names, before=()):
    """A whole deck around the element lines. An operating point may go before the transient
    in before; measures then read it from its own plot (op1.NAME)."""
    # Only the vectors that the measures read are kept. Storing every internal node of the
    # extracted instances took a fifth of the run time of ratrim_pdly2_1, and the solution
    # itself does not depend on what is saved.
    vectors = saved_vectors([*before, *measures])
    if not vectors:
        raise CharacteriseError(f"{title}: the deck reads no vector")
    return "\n".join([
        header(title, cell, corner),
        "",
        *lines,
        "",
        ".save " + " ".join(vectors),
        f".tran {number(STEP)} {number(stop)} 0 {number(max_step)}",
        ".control",
        "set num_threads=1",
        *before,
        "run",
        *measures,
        f"echo {spice.MARK_BEGIN}",
        *(f"print {name}" for name in names),
        f"echo {spice.MARK_END}",
        "quit",
        ".endc",
        ".end",
    ])


@dataclass(frozen=True)
class Edges:
    """One ramp at EDGE_START and the window after it. A rising source holds 0 V from t=0 and
    a falling one VDD, so each edge starts from the DC operating point of its input."""
    slew: float
    settle: float = STATIC_SETTLE

    @property
    def ramp(self):
        return ramp_time(self.slew)

    @property
    def window(self):
        return self.ramp + self.settle

    @property
    def start(self):
        return EDGE_START

    @property
    def end(self):
        return EDGE_START + self.window

    def pwl(self, vdd, rising):
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        return (f"pwl(0 {number(before)} {number(self.start)} {number(before)} "
                f"{number(self.start + self.ramp)} {number(after)})")


SENSES = (("r", True), ("f", False))

# per instance pair: delays, transitions, supply charge at the start and end of each window,
# and X at the start and end of each window
MEASURES = ("dr", "df", "tr", "tf", "qrs", "qre", "qfs", "qfe", "xrs", "xre", "xfs", "xfe")


def grid_run(cell, corner, code, slew, loads, tag="", settle=None, max_step=MAX_STEP):
    """One run: an instance pair of the cell for every load."""
    return batch_run(cell, corner, slew, [(code, load) for load in loads], tag, settle, max_step)


def batch_run(cell, corner, slew, pairs, tag="", settle=None, max_step=MAX_STEP):
    """Two instances for every (select code, load) pair, one on a rising A and one on a
    falling A; the measures are numbered in the order of pairs."""
    edges = Edges(slew, SETTLE[corner.name] if settle is None else settle)
    vdd, half = corner.vdd, number(corner.half)
    low, high = number(SLEW_LOW * vdd), number(SLEW_HIGH * vdd)
    start, end = number(edges.start), number(edges.end)
    lines = [f"vin{sense} a{sense} 0 {edges.pwl(vdd, rising)}" for sense, rising in SENSES]
    codes = sorted({code for code, _ in pairs})
    for code in codes:
        for pin, bit in zip(cell.selects, code):
            lines.append(f"v{pin.lower()}_{code_label(code)} {pin.lower()}_{code_label(code)} 0 {number(vdd * bit)}")

    measures, names = [], []
    for index, (code, load) in enumerate(pairs):
        for sense, rising in SENSES:
            nodes = {"A": f"a{sense}", "X": f"x{sense}{index}", "VDD": f"vdd{sense}{index}", "VSS": "0"}
            nodes.update({pin: f"{pin.lower()}_{code_label(code)}" for pin in cell.selects})
            lines += [
                f"vdd{sense}{index} vdd{sense}{index} 0 {number(vdd)}",
                instance(cell, f"{sense}{index}", nodes),
                f"cl{sense}{index} x{sense}{index} 0 {number(load)}",
            ]
            x, edge = f"v(x{sense}{index})", "rise=1" if rising else "fall=1"
            first, second = (low, high) if rising else (high, low)
            measures += [
                f"meas tran d{sense}{index} trig v(a{sense}) val={half} {edge} targ {x} val={half} {edge}",
                f"meas tran t{sense}{index} trig {x} val={first} {edge} targ {x} val={second} {edge}",
                f"let q{sense}{index} = integ(i(vdd{sense}{index}))",
                f"meas tran q{sense}s{index} find q{sense}{index} at={start}",
                f"meas tran q{sense}e{index} find q{sense}{index} at={end}",
                f"meas tran x{sense}s{index} find {x} at={start}",
                f"meas tran x{sense}e{index} find {x} at={end}",
            ]
        names += [f"{kind}{index}" for kind in MEASURES]

    labels = ", ".join(code_label(code) for code in codes)
    title = f"{cell.name} at {corner.name}, codes {labels}, input slew {slew * 1e9:.4g} ns, {2 * len(pairs)} instances"
    tags = "_".join(code_label(code) for code in codes)
    name = f"{corner.name}/{cell.name}/code{tags}_slew{slew * 1e12:.1f}ps{tag}"
    text = deck(title, cell, corner, lines, edges.end + TAIL, max_step, measures, names)
    # Only the levels of X are required of the run itself. An edge of the wrong sense leaves
    # its delay unmeasured, and the settle check names it before the missing delay is refused.
    levels = tuple(f"{kind}{index}" for index in range(len(pairs)) for kind, _, _ in LEVEL_CHECKS)
    return Run(name, text, required=levels)


# SHORTEST PULSE

# pulse sense and the level of A, in VDD, before and after the pulse
PULSES = (("high", 0), ("low", 1))


def pulse_run(cell, corner, code, steps, tag=""):
    """Instances of one select code whose A leaves its DC level and comes back after each
    interval of steps (by sense, in steps of the resolution), and for each sense a reference
    whose A starts at the other level and switches once. Every second edge starts at the
    instant of the reference edge."""
    vdd, half = corner.vdd, number(corner.half)
    second = EDGE_START + max(max(intervals) for intervals in steps.values()) * PULSE_RESOLUTION
    end = second + PULSE_RAMP + SMALL_SETTLE[corner.name]
    lines = [f"vp{pin.lower()} p{pin.lower()} 0 {number(vdd * bit)}" for pin, bit in zip(cell.selects, code)]
    measures, names, required = [], [], []
    for sense, rest in PULSES:
        if sense not in steps:
            continue
        letter = sense[0]
        at_rest, away = rest * vdd, (1 - rest) * vdd
        edge = "fall=1" if rest == 0 else "rise=1"
        for index in ("r", *range(len(steps[sense]))):
            tag_name = f"{letter}{index}"
            if index == "r":
                points = [(0, away), (second, away), (second + PULSE_RAMP, at_rest)]
            else:
                first = second - steps[sense][index] * PULSE_RESOLUTION
                points = [(0, at_rest), (first, at_rest), (first + PULSE_RAMP, away),
                          (second, away), (second + PULSE_RAMP, at_rest)]
            wave = " ".join(f"{number(moment)} {number(level)}" for moment, level in points)
            nodes = {"A": f"pa{tag_name}", "X": f"px{tag_name}", "VDD": f"pvdd{tag_name}", "VSS": "0"}
            nodes.update({pin: f"p{pin.lower()}" for pin in cell.selects})
            lines += [f"vpa{tag_name} pa{tag_name} 0 pwl({wave})",
                      f"vpvdd{tag_name} pvdd{tag_name} 0 {number(vdd)}",
                      instance(cell, f"p{tag_name}", nodes),
                      f"cp{tag_name} px{tag_name} 0 {number(PULSE_LOAD)}"]
            x = f"v(px{tag_name})"
            measures += [
                f"meas tran d{tag_name} trig v(pa{tag_name}) val={half} {edge} targ {x} val={half} {edge}",
                f"meas tran s{tag_name} find {x} at={number(second)}",
                f"meas tran e{tag_name} find {x} at={number(end)}",
            ]
            names += [f"d{tag_name}", f"s{tag_name}", f"e{tag_name}"]
            # A second edge whose pulse X never passed on has no delay; the level of X when
            # that edge starts tells it apart from a measure that went missing.
            required += [f"s{tag_name}", f"e{tag_name}"] + ([f"d{tag_name}"] if index == "r" else [])
    counts = ", ".join(f"{len(steps[sense])} {sense}" for sense, _ in PULSES if sense in steps)
    title = f"{cell.name} at {corner.name}, code {code_label(code)}, A pulses of {counts}"
    name = f"{corner.name}/{cell.name}/code{code_label(code)}_pulse{tag}"
    text = deck(title, cell, corner, lines, end + TAIL, PULSE_MAX_STEP, measures, names)
    return Run(name, text, required=tuple(required))


def static_run(cell, corner):
    """Leakage of every input state, pin capacitance, and the energy of a select pin's edges."""
    vdd = corner.vdd
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines, leak_names, measures, names = [], [], [], []

    # LEAKAGE
    # Every source of the instance counts, so gate current drawn through a high input is in.
    for index, state in enumerate(states):
        nodes = {"X": f"lx{index}", "VDD": f"lvdd{index}", "VSS": "0"}
        for pin, bit in zip(cell.inputs, state):
            nodes[pin] = f"l{pin.lower()}{index}"
            lines.append(f"vl{pin.lower()}{index} l{pin.lower()}{index} 0 {number(vdd * bit)}")
        lines += [f"vlvdd{index} lvdd{index} 0 {number(vdd)}", instance(cell, f"l{index}", nodes)]
        leak_names.append(f"leak{index}")
    drawn = [" + ".join([f"i(vlvdd{index})"] + [f"i(vl{pin.lower()}{index})"
                                                for pin, bit in zip(cell.inputs, state) if bit])
             for index, state in enumerate(states)]

    # PIN CAPACITANCE
    # Each input gets an instance for each edge, with the other inputs low and X unloaded.
    # The charge is read off a running trapezoidal integral of the source current. The integ
    # measure of ngspice 45 puts its value at the window start in place of the first time
    # point after it, which drops the first step of a ramp that starts on a breakpoint.
    edges = Edges(PIN_SLEW, CAP_SETTLE[corner.name])
    marks = {"s": edges.start, "e": edges.end, "l": edges.start + 2 * edges.window}
    for pin in cell.inputs:
        for sense, rising in SENSES:
            tag = f"{sense}{pin.lower()}"
            nodes = {"X": f"cx{tag}", "VDD": f"cvdd{tag}", "VSS": "0"}
            for other in cell.inputs:
                nodes[other] = f"cin{tag}" if other == pin else "0"
            lines += [f"vcin{tag} cin{tag} 0 {edges.pwl(vdd, rising)}", f"vcvdd{tag} cvdd{tag} 0 {number(vdd)}",
                      instance(cell, f"c{tag}", nodes)]
            measures.append(f"let qc{tag} = integ(i(vcin{tag}))")
            for mark, moment in marks.items():
                measures.append(f"meas tran c{tag}{mark} find qc{tag} at={number(moment)}")
                names.append(f"c{tag}{mark}")

    # SELECT PIN ENERGY
    # An instance per select pin, slew and edge, with A and the other selects low, so X stays low.
    for pin in cell.selects:
        for step, slew in enumerate(SELECT_SLEWS):
            pin_edges = Edges(slew)
            for sense, rising in SENSES:
                tag = f"{sense}{pin.lower()}s{step}"
                nodes = {"X": f"ex{tag}", "VDD": f"evdd{tag}", "VSS": "0"}
                for other in cell.inputs:
                    nodes[other] = f"ein{tag}" if other == pin else "0"
                lines += [f"vein{tag} ein{tag} 0 {pin_edges.pwl(vdd, rising)}",
                          f"vevdd{tag} evdd{tag} 0 {number(vdd)}", instance(cell, f"e{tag}", nodes)]
                measures += [
                    f"let qe{tag} = integ(i(vevdd{tag}))",
                    f"meas tran e{tag}s find qe{tag} at={number(pin_edges.start)}",
                    f"meas tran e{tag}e find qe{tag} at={number(pin_edges.end)}",
                    f"meas tran ex{tag} find v(ex{tag}) at={number(pin_edges.end)}",
                ]
                names += [f"e{tag}s", f"e{tag}e", f"ex{tag}"]

    stop = max([marks["l"]] + [Edges(slew).end for slew in SELECT_SLEWS if cell.selects]) + TAIL
    before = ["op"] + [f"let leak{index} = {current}" for index, current in enumerate(drawn)]
    measures += [f"let leak{index} = op1.leak{index}" for index in range(len(states))]
    title = f"{cell.name} at {corner.name}, leakage, pin capacitance and select pin energy"
    text = deck(title, cell, corner, lines, stop, MAX_STEP, measures, leak_names + names, before)
    return Run(f"{corner.name}/{cell.name}/static", text, required=tuple(leak_names + names))


# RESULTS

@dataclass
class Point:
    delay_rise: float
    delay_fall: float
    slew_rise: float
    slew_fall: float
    energy_rise: float          # supply energy over each window, leakage and load not taken off
    energy_fall: float
    window: float = 0.0         # length of each window


# measure, rail as a share of VDD, and when
LEVEL_CHECKS = (("xrs", 0, "before A rises"), ("xre", 1, "at the end of the rise window"),
                ("xfs", 1, "before A falls"), ("xfe", 0, "at the end of the fall window"))


def settled(measures, index, vdd, where):
    """X must sit at its starting rail before each edge and at the other rail at the end of
    its window; a cell of the wrong sense or one that has not finished switching fails here."""
    swing = SETTLED_SWING * vdd
    for kind, share, moment in LEVEL_CHECKS:
        value, rail = measures[f"{kind}{index}"], share * vdd
        if abs(value - rail) > swing:
            raise CharacteriseError(f"{where}: X of load {index} is at {value:.4g} V {moment}, "
                                    f"not within {swing:.3g} V of {rail:g} V")


def load_group(load):
    if load <= TINY_LOAD:
        return "small"
    return "middle" if load <= SMALL_LOAD else "large"


def grouped_runs(cell, corner, slew, pairs, tag=""):
    """The runs of one slew: the smallest loads with a fine step and a short window, the other
    small loads with twice the step, then the rest. Each comes with its (code, load) pairs and
    its window."""
    settle = {group: by_corner[corner.name] for group, by_corner in GROUP_SETTLE.items()}
    step = {"small": SMALL_MAX_STEP[corner.name], "middle": MIDDLE_STEP * SMALL_MAX_STEP[corner.name],
            "large": MAX_STEP}
    runs = []
    for group in ("small", "middle", "large"):
        chosen = [(code, load) for code, load in pairs if load_group(load) == group]
        parts = math.ceil(len(chosen) / BATCH_PAIRS)
        size = math.ceil(len(chosen) / parts) if parts else 0
        for part in range(parts):
            share = chosen[part * size:(part + 1) * size]
            label = f"{tag}_{group}" + (f"{part + 1}" if parts > 1 else "")
            run = batch_run(cell, corner, slew, share, label, settle[group], step[group])
            runs.append((run, share, Edges(slew, settle[group]).window))
    return runs


def grid_points(measures, count, vdd, where, window=0.0):
    points = []
    for index in range(count):
        spice.require(measures, [f"{kind}{index}" for kind, _, _ in LEVEL_CHECKS])
        settled(measures, index, vdd, where)
        spice.require(measures, [f"{kind}{index}" for kind in MEASURES])
        point = Point(measures[f"dr{index}"], measures[f"df{index}"], measures[f"tr{index}"], measures[f"tf{index}"],
                      energy_from_charge(measures[f"qre{index}"] - measures[f"qrs{index}"], vdd),
                      energy_from_charge(measures[f"qfe{index}"] - measures[f"qfs{index}"], vdd), window)
        for label, value in (("rise delay", point.delay_rise), ("fall delay", point.delay_fall),
                             ("rise transition", point.slew_rise), ("fall transition", point.slew_fall)):
            if value <= 0:
                raise CharacteriseError(f"{where}: load {index}: {label} {value:.4g} s is not positive")
        points.append(point)
    return points


@dataclass
class Static:
    leakage: dict               # input state: W
    capacitance: dict           # pin: (rise, fall) in F
    select_energy: dict         # pin: [(rise, fall) J per slew of select_slews]
    select_slews: tuple = SELECT_SLEWS


def leakage_result(cell, corner, measures, where):
    """Static power of every input state, by state in the order of cell.inputs."""
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    spice.require(measures, [f"leak{index}" for index in range(len(states))])
    leakage = {}
    for index, state in enumerate(states):
        power = energy_from_charge(measures[f"leak{index}"], corner.vdd)
        if power < 0:
            raise CharacteriseError(f"{where}: state {state} returns power to the supply ({power:.4g} W)")
        leakage[state] = power
    return leakage


def settled_charge(start, end, longer, where, limit=CHARGE_DRIFT):
    """Charge over the window, refused when the charge over twice the window differs from it
    by more than the limit."""
    charge, total = end - start, longer - start
    if abs(charge - total) > limit * abs(total):
        raise CharacteriseError(f"{where}: the charge is still moving at the end of the window "
                                f"({charge:.4g} C against {total:.4g} C over twice the window)")
    return charge


def static_result(cell, corner, measures, where):
    vdd = corner.vdd
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    leakage = leakage_result(cell, corner, measures, where)
    capacitance = {}
    for pin in cell.inputs:
        charges = []
        for sense, rising in SENSES:
            tag = f"c{sense}{pin.lower()}"
            spice.require(measures, [f"{tag}{mark}" for mark in "sel"])
            edge = "rise" if rising else "fall"
            charges.append(settled_charge(*(measures[f"{tag}{mark}"] for mark in "sel"),
                                          f"{where}: pin {pin} {edge}"))
        rise, fall = -charges[0] / vdd, charges[1] / vdd
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{where}: pin {pin} draws no charge ({rise:.4g}, {fall:.4g} F)")
        capacitance[pin] = (rise, fall)
    select_energy = {}
    for pin in cell.selects:
        rows = []
        for step, slew in enumerate(SELECT_SLEWS):
            window = Edges(slew).window
            base = sum(leakage[state] for state in states
                       if state[0] == 0 and all(bit == 0 for other, bit in zip(cell.inputs, state) if other != pin))
            row = []
            for sense, _ in SENSES:
                tag = f"{sense}{pin.lower()}s{step}"
                spice.require(measures, [f"e{tag}s", f"e{tag}e", f"ex{tag}"])
                if abs(measures[f"ex{tag}"]) > SETTLED_SWING * vdd:
                    raise CharacteriseError(f"{where}: X moves when {pin} switches with A low")
                row.append(energy_from_charge(measures[f"e{tag}e"] - measures[f"e{tag}s"], vdd) - base / 2 * window)
            rows.append(tuple(row))
        select_energy[pin] = rows
    return Static(leakage, capacitance, select_energy, SELECT_SLEWS)


def internal_energy(point, load, vdd, leakage_power):
    """Rise and fall energy less leakage, and less the load's C V^2 on the edge that charges it."""
    rise = point.energy_rise - leakage_power * point.window - load * vdd * vdd
    fall = point.energy_fall - leakage_power * point.window
    return rise, fall


# SHORTEST PULSE RESULTS

def pulse_moves(measures, sense, steps, vdd, where):
    """Delay of each second edge over the reference delay, less one, by interval. An interval
    whose first edge had not carried X past half VDD when the second edge began is None."""
    rest = dict(PULSES)[sense]
    letter = sense[0]
    swing, half = SETTLED_SWING * vdd, vdd / 2
    tags = ["r", *range(len(steps))]
    try:
        spice.require(measures, [f"{kind}{letter}{tag}" for tag in tags for kind in "se"] + [f"d{letter}r"])
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {sense} pulse: {error}") from None
    for tag in tags:
        level = measures[f"e{letter}{tag}"]
        if abs(level - rest * vdd) > swing:
            raise CharacteriseError(f"{where}: {sense} pulse: X of instance {tag} is at {level:.4g} V at the end "
                                    f"of the window, not within {swing:.3g} V of {rest * vdd:g} V")
    start = measures[f"s{letter}r"]
    if abs(start - (1 - rest) * vdd) > swing:
        raise CharacteriseError(f"{where}: {sense} pulse: X of the reference is at {start:.4g} V when its A "
                                f"switches, not within {swing:.3g} V of {(1 - rest) * vdd:g} V")
    reference = measures[f"d{letter}r"]
    if reference <= 0:
        raise CharacteriseError(f"{where}: {sense} pulse: reference delay {reference:.4g} s is not positive")

    moves = {}
    for index, step in enumerate(steps):
        level = measures[f"s{letter}{index}"]
        if (level > half) == (rest == 1):
            moves[step] = None
            continue
        name = f"d{letter}{index}"
        if name not in measures:
            raise CharacteriseError(f"{where}: {sense} pulse: missing measure {name} of the interval "
                                    f"{step * PULSE_RESOLUTION * 1e12:.0f} ps, whose first edge reached X")
        if measures[name] <= 0:
            raise CharacteriseError(f"{where}: {sense} pulse: delay {measures[name]:.4g} s of the interval "
                                    f"{step * PULSE_RESOLUTION * 1e12:.0f} ps is not positive")
        moves[step] = measures[name] / reference - 1
    return moves


def pulse_holds(move, limit=PULSE_LIMIT):
    return move is not None and abs(move) <= limit


def pulse_bracket(moves, where):
    """The shortest tested interval that holds with every tested interval above it, and the
    tested interval under it that fails; either is None while there is none."""
    held = None
    for step in sorted(moves, reverse=True):
        if not pulse_holds(moves[step]):
            if held is None and step >= PULSE_LONGEST:
                move = "no delay" if moves[step] is None else f"a move of {moves[step] * 100:+.1f}%"
                raise CharacteriseError(f"{where}: the delay does not settle within "
                                        f"{PULSE_LONGEST * PULSE_RESOLUTION * 1e9:g} ns ({move} at that interval, "
                                        f"limit {PULSE_LIMIT * 100:g}%)")
            return step, held
        held = step
    return None, held


def pulse_shortest(moves, where):
    """The published interval in steps once it is known, else None."""
    failed, held = pulse_bracket(moves, where)
    if held is None:
        return None
    if failed is None:
        return held if held <= PULSE_SHORTEST else None
    return held if held - failed == 1 else None


def pulse_crossing(failed, held, moves, limit=PULSE_LIMIT):
    """Where the size of the move falls to the limit between a failing and a holding interval,
    taking it to fall exponentially with the interval; a pulse that X did not pass on counts
    as a move of 1."""
    outer = 1.0 if moves[failed] is None else abs(moves[failed])
    inner = max(abs(moves[held]), 1e-6 * limit)
    if outer <= limit or inner > limit:
        return (failed + held) / 2
    return failed + (held - failed) * math.log(outer / limit) / math.log(outer / inner)


def spread(low, high, count):
    """count steps from just over low up to high, evenly spaced, high included."""
    return tuple(sorted({low + math.ceil((high - low) * part / count) for part in range(1, count + 1)}))


def next_pulse_steps(moves, where, count=PULSE_LATER):
    """Untested intervals of the grid to run next, empty once the result is known. Around a
    crossing the two intervals either side of its estimate come first, then those further out."""
    if not moves:
        return tuple(step for step in PULSE_FIRST if PULSE_SHORTEST <= step <= PULSE_LONGEST)
    if pulse_shortest(moves, where) is not None:
        return ()
    failed, held = pulse_bracket(moves, where)
    if held is None:
        return spread(failed, PULSE_LONGEST, count)
    if failed is None:
        return tuple(sorted({held - math.ceil((held - PULSE_SHORTEST) * part / count)
                             for part in range(1, count + 1)}))
    untested = list(range(failed + 1, held))
    if len(untested) <= count:
        return tuple(untested)
    guess = min(max(math.ceil(pulse_crossing(failed, held, moves) - 1e-9), failed + 2), held - 1)
    order = sorted(untested, key=lambda step: (abs(step - guess + 0.5), step))
    return tuple(sorted(order[:count]))


# MAX_CAPACITANCE

def crossing(loads, slews, limit=MAX_SLEW):
    """Load at which an output transition first reaches limit, by linear interpolation between
    the two loads around it."""
    if len(loads) != len(slews) or len(loads) < 2:
        raise CharacteriseError("max_capacitance search needs two or more loads")
    if list(loads) != sorted(loads):
        raise CharacteriseError("max_capacitance search loads are not in rising order")
    if slews[0] >= limit:
        raise CharacteriseError(f"the transition at the smallest load {loads[0]:.4g} F already reaches "
                                f"{limit * 1e9:.4f} ns")
    for index in range(1, len(loads)):
        if slews[index] >= limit:
            low, high = slews[index - 1], slews[index]
            return loads[index - 1] + (limit - low) / (high - low) * (loads[index] - loads[index - 1])
    raise CharacteriseError(f"the transition stays under {limit * 1e9:.4f} ns up to {loads[-1]:.4g} F; "
                            "widen the search")


def max_capacitance(curves, grid=LOAD_GRID):
    """The least crossing over every search curve (code and input slew), rounded down."""
    if not curves:
        raise CharacteriseError("no max_capacitance search curve")
    least = min(crossing(loads, slews) for loads, slews in curves)
    return math.floor(least / grid + 1e-9) * grid


def load_index(max_cap):
    """The kit's loads under max_capacitance, then max_capacitance itself; a kit load within
    10% of it is left out, so that the last interval is not a sliver."""
    if max_cap <= KIT_LOADS[1]:
        raise CharacteriseError(f"max_capacitance {max_cap:.4g} F leaves no room for a load index")
    return (*(load for load in KIT_LOADS if load < 0.9 * max_cap), max_cap)


def search_run(cell, corner, code, slew):
    return grid_run(cell, corner, code, slew, SEARCH_LOADS, "_search", SEARCH_SETTLE, SEARCH_MAX_STEP)


# TABLES

def midpoint(low, high):
    return float(f"{(low + high) / 2:.4g}")


def off_line(low, high, middle, limit=BEND_LIMIT, floor=BEND_FLOOR):
    """Whether a simulated midpoint lies too far off the straight line between its neighbours."""
    miss = abs(middle - (low + high) / 2)
    return miss > floor and miss > limit * abs(middle)


def missed_midpoints(candidates, rows):
    """Candidate midpoints that a timing table misses; candidates map a midpoint to the two
    index loads around it, rows hold a dict of Points by load for each slew."""
    kept = set()
    for middle, (low, high) in candidates.items():
        for points in rows:
            values = [point_values(points[load]) for load in (low, middle, high)]
            if any(off_line(values[0][kind], values[2][kind], values[1][kind]) for kind in TIMING_TABLES):
                kept.add(middle)
    return kept


def estimated_bends(index, values, limit=BEND_LIMIT, floor=BEND_FLOOR):
    """Intervals (as left indices) where a parabola through three neighbouring points strays
    from the chord by more than the limit; its largest stray over an interval h is |a| h^2 / 4."""
    marked = set()
    for i in range(1, len(index) - 1):
        x0, x1, x2 = index[i - 1:i + 2]
        y0, y1, y2 = values[i - 1:i + 2]
        curvature = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        for left, width in ((i - 1, x1 - x0), (i, x2 - x1)):
            stray = abs(curvature) * width * width / 4
            if stray > floor and stray > limit * abs((values[left] + values[left + 1]) / 2):
                marked.add(left)
    return marked


def check_transitions(tables, where, limit=MAX_SLEW):
    for name in ("rise_transition", "fall_transition"):
        table = tables[name]
        worst = max(max(row) for row in table)
        if worst > limit:
            raise CharacteriseError(f"{where}: {name} reaches {worst * 1e9:.4f} ns, past the largest "
                                    f"slew index {limit * 1e9:.4f} ns")


@dataclass
class Arc:
    code: tuple
    slews: tuple
    loads: tuple
    tables: dict                # cell_rise, rise_transition, cell_fall, fall_transition: [slew][load] s
    energy: dict                # rise_power, fall_power: [slew][load] J


@dataclass
class CellResult:
    cell: Cell
    max_capacitance: float
    arcs: list
    static: Static
    pulse: dict = field(default_factory=dict)   # sense: {code: shortest interval between A edges in s}


def arc_tables(points_by_slew, slews, loads, leakage_power, vdd):
    tables = {kind: [] for kind in TIMING_TABLES}
    energy = {"rise_power": [], "fall_power": []}
    for slew in slews:
        points = points_by_slew[slew]
        values = [point_values(point) for point in points]
        for kind in TIMING_TABLES:
            tables[kind].append([value[kind] for value in values])
        pairs = [internal_energy(point, load, vdd, leakage_power) for point, load in zip(points, loads)]
        energy["rise_power"].append([pair[0] for pair in pairs])
        energy["fall_power"].append([pair[1] for pair in pairs])
    return tables, energy


TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def point_values(point):
    return dict(zip(TIMING_TABLES, (point.delay_rise, point.slew_rise, point.delay_fall, point.slew_fall)))


def table_bends(slews, loads, points):
    """Slew and load intervals flagged by curvature in any timing table; points map
    (slew, load) to a Point."""
    along_slew, along_load = set(), set()
    for kind in TIMING_TABLES:
        for load in loads:
            along_slew |= estimated_bends(slews, [point_values(points[(slew, load)])[kind] for slew in slews])
        for slew in slews:
            along_load |= estimated_bends(loads, [point_values(points[(slew, load)])[kind] for load in loads])
    return along_slew, along_load


# RUNNING

def read_points(measures, count, vdd, where, window):
    try:
        return grid_points(measures, count, vdd, where, window)
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None


@dataclass
class Plan:
    cells: list
    jobs: int
    runs: Path
    seconds: float = 0.0        # run time summed over every run so far


def run_batch(runs, plan):
    try:
        measures = spice.run_all(runs, plan.jobs, plan.runs)
        plan.seconds += sum(spice.run_seconds(run, plan.runs) for run in runs)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    return measures


def search(plan, corner):
    runs = {}
    for cell in plan.cells:
        for code in cell.codes():
            for slew in SEARCH_SLEWS:
                runs[(cell.name, code, slew)] = search_run(cell, corner, code, slew)
    measures = run_batch(list(runs.values()), plan)
    limits = {}
    for cell in plan.cells:
        curves = []
        for code in cell.codes():
            for slew in SEARCH_SLEWS:
                run = runs[(cell.name, code, slew)]
                points = read_points(measures[run.name], len(SEARCH_LOADS), corner.vdd, run.name,
                                     Edges(slew, SEARCH_SETTLE).window)
                curves.append((SEARCH_LOADS, [max(point.slew_rise, point.slew_fall) for point in points]))
        limits[cell.name] = max_capacitance(curves)
    return limits


def characterise_corner(plan, corner, limits):
    """Every cell at one corner: the grid, then the midpoints of any interval that bends."""
    points = {}                 # (cell, code, slew, load): Point

    def gather(wanted):
        """wanted holds (cell, slew, [(code, load)], tag); the codes of one slew share runs."""
        runs = []
        for cell, slew, pairs, tag in wanted:
            for run, chosen, window in grouped_runs(cell, corner, slew, pairs, tag):
                runs.append((run, cell, slew, chosen, window))
        runs.sort(key=lambda item: (-len(item[3]) * len(item[1].inputs), -item[2], item[0].name))
        measures = run_batch([item[0] for item in runs], plan)
        for run, cell, slew, chosen, window in runs:
            found = read_points(measures[run.name], len(chosen), corner.vdd, run.name, window)
            for (code, load), point in zip(chosen, found):
                points[(cell.name, code, slew, load)] = point
        return len(runs)

    static = {}
    static_runs = [static_run(cell, corner) for cell in plan.cells]
    measured = run_batch(static_runs, plan)
    for cell, run in zip(plan.cells, static_runs):
        static[cell.name] = static_result(cell, corner, measured[run.name], run.name)
    count = len(static_runs)

    # GRID AND SMALL-LOAD MIDPOINTS
    base, candidates = {}, {}
    for cell in plan.cells:
        loads = load_index(limits[cell.name])
        candidates[cell.name] = {midpoint(low, high): (low, high) for low, high in zip(loads, loads[1:])
                                 if high <= SMALL_LOAD and high > WIDE_INTERVAL * low}
        base[cell.name] = loads
    count += gather([(cell, slew, [(code, load) for code in cell.codes()
                                   for load in sorted(base[cell.name] + tuple(candidates[cell.name]))], "")
                     for cell in plan.cells for slew in SLEWS])

    # BENDS
    # Each select code keeps its own index, so a bend in one arc costs no runs for the others.
    indices, wanted = {}, {}
    for cell in plan.cells:
        simulated = base[cell.name] + tuple(candidates[cell.name])
        for code in cell.codes():
            rows = [{load: points[(cell.name, code, slew, load)] for load in simulated} for slew in SLEWS]
            loads = tuple(sorted(base[cell.name] + tuple(missed_midpoints(candidates[cell.name], rows))))
            grid = {(slew, load): points[(cell.name, code, slew, load)] for slew in SLEWS for load in loads}
            along_slew, along_load = table_bends(SLEWS, loads, grid)
            added_loads = tuple(midpoint(loads[i], loads[i + 1]) for i in sorted(along_load)
                                if loads[i + 1] > SMALL_LOAD)
            added_slews = tuple(midpoint(SLEWS[i], SLEWS[i + 1]) for i in sorted(along_slew))
            every_load = tuple(sorted(loads + added_loads))
            for slew in SLEWS:
                wanted.setdefault((cell, slew), []).extend((code, load) for load in added_loads)
            for slew in added_slews:
                wanted.setdefault((cell, slew), []).extend((code, load) for load in every_load)
            indices[(cell.name, code)] = (tuple(sorted(SLEWS + added_slews)), every_load)
    wanted = [(cell, slew, pairs, "_bend") for (cell, slew), pairs in wanted.items() if pairs]
    if wanted:
        count += gather(wanted)

    results = []
    for cell in plan.cells:
        leak = static[cell.name].leakage
        arcs = []
        for code in cell.codes():
            slews, loads = indices[(cell.name, code)]
            grid = {slew: [points[(cell.name, code, slew, load)] for load in loads] for slew in slews}
            states = [state for state in leak if tuple(state[1:]) == code]
            tables, energy = arc_tables(grid, slews, loads, sum(leak[state] for state in states) / len(states),
                                        corner.vdd)
            check_transitions(tables, f"{cell.name} at {corner.name}, code {code_label(code)}")
            arcs.append(Arc(code, slews, loads, tables, energy))
        results.append(CellResult(cell, limits[cell.name], arcs, static[cell.name]))
    return results, count


def shortest_pulses(plan, corner):
    """The shortest interval between A edges, in s, of every cell, select code and pulse sense
    at one corner, and the number of runs it took. Each round runs the intervals that every
    unfinished search asks for next, one run per code and sense."""
    moves = {(cell, code, sense): {} for cell in plan.cells for code in cell.codes() for sense, _ in PULSES}

    def where(cell, code, sense):
        return f"{cell.name} at {corner.name}, code {code_label(code)}, {sense} pulse"

    count = 0
    for number in range(1, PULSE_ROUNDS + 1):
        wanted = []
        for (cell, code, sense), found in moves.items():
            steps = next_pulse_steps(found, where(cell, code, sense))
            if steps:
                run = pulse_run(cell, corner, code, {sense: steps}, f"_{sense}{number}")
                wanted.append((run, cell, code, sense, steps))
        if not wanted:
            break
        wanted.sort(key=lambda item: (-len(item[1].inputs) * (len(item[4]) + 1) * max(item[4]), item[0].name))
        measures = run_batch([item[0] for item in wanted], plan)
        count += len(wanted)
        for run, cell, code, sense, steps in wanted:
            moves[(cell, code, sense)].update(pulse_moves(measures[run.name], sense, steps, corner.vdd, run.name))
    else:
        unfinished = [where(*key) for key, found in moves.items() if next_pulse_steps(found, where(*key))]
        if unfinished:
            raise CharacteriseError(f"{unfinished[0]}: the shortest pulse is not found to "
                                    f"{PULSE_RESOLUTION * 1e12:g} ps in {PULSE_ROUNDS} rounds of runs")

    shortest = {}
    for (cell, code, sense), found in moves.items():
        step = pulse_shortest(found, where(cell, code, sense))
        shortest.setdefault(cell.name, {}).setdefault(sense, {})[code] = step * PULSE_RESOLUTION
    return shortest, count


def characterise(names, out=OUT, jobs=None, corners=None, extracted=EXTRACTED, runs=RUNS, lef=LEF):
    """Liberty of every corner, written only once every cell has passed at every corner, so a
    failure anywhere leaves no library behind."""
    jobs = jobs or os.cpu_count() or 1
    corners = [spice.corner_named(name) for name in corners] if corners else list(CORNERS)
    for corner in corners:
        (Path(out) / f"ratrim_{corner.name}.lib").unlink(missing_ok=True)
    plan = Plan([load_cell(name, extracted, lef=lef) for name in names], jobs, Path(runs))

    start, used = time.monotonic(), plan.seconds
    limits = search(plan, spice.corner_named(SEARCH_CORNER))
    print(f"max_capacitance search at {SEARCH_CORNER}: {time.monotonic() - start:.0f} s "
          f"({plan.seconds - used:.0f} s of ngspice runs on {plan.jobs} jobs)")
    done = []
    for corner in corners:
        start, used = time.monotonic(), plan.seconds
        results, count = characterise_corner(plan, corner, limits)
        done.append((corner, results))
        print(f"{corner.name}: {count} runs, {time.monotonic() - start:.0f} s "
              f"({plan.seconds - used:.0f} s of ngspice runs on {plan.jobs} jobs)")

        start, used = time.monotonic(), plan.seconds
        pulses, count = shortest_pulses(plan, corner)
        for result in results:
            result.pulse = pulses[result.cell.name]
        print(f"{corner.name} shortest pulse on A: {count} runs, {time.monotonic() - start:.0f} s "
              f"({plan.seconds - used:.0f} s of ngspice runs on {plan.jobs} jobs)")
        for result in results:
            found = (f"{sense} " + " ".join(f"{code_label(code)} {interval * 1e12:.0f}"
                                            for code, interval in result.pulse[sense].items())
                     for sense, _ in PULSES)
            print(f"  {result.cell.name}: {', '.join(found)} ps")

    written = []
    for corner, results in done:
        path = Path(out) / f"ratrim_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(corner, results, SLEW_LOW, SLEW_HIGH))
        written.append(path)
        print(f"wrote {path}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-characterise",
                                     description="NLDM Liberty of the extracted cells at the kit's corners.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--corner", action="append", default=None)
    args = parser.parse_args(argv)
    try:
        characterise(args.cells, args.out, args.jobs, args.corner)
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
