import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kit, liberty
from .characterise import GROUP_SETTLE, CharacteriseError, lef_size, load_group, site_width

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
SHORT = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow", "fast_1p32V_m40C": "fast"}

# Both are points of every index of our tables and the kit's, so no figure is interpolated.
SLEW_NS = 0.0966
LOAD_PF = 0.0234

KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
IMAGE_SIZE = (600, 500)
LEAKAGE_NW_FROM_PW = 1000.0     # greatest state at or above this is printed in nW
VERDICTS = ("unsat", "sat", "not needed")
FIGURE_NETLIST = "layout"

SELECT_NOTE = "Select bench of ratrim_pdly2_1"
SETTLING_SECTION = "Settling after a code change"
# least code lead (ns) before an A edge for the delay within 5% and 1%, every case of the note
SETTLE_5_NS = {"typ_1p20V_25C": 3, "slow_1p08V_125C": 6, "fast_1p32V_m40C": 3}
SETTLE_1_NS = {"typ_1p20V_25C": 6, "slow_1p08V_125C": 8, "fast_1p32V_m40C": 4}

UNITS = {"input_cap": "fF", "rise_fall": "", "settle": "ps", "select_excursion": "ps", "quiet_glitch": "%"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Product:
    kit_cell: str
    summary: str
    input_cap: str
    rise_fall: tuple
    pulse: tuple            # pulse bench rows of the high and the low pulse
    excursion: str = None
    glitch: str = None
    energy_note: str = None     # a caveat on the Liberty's energy of this cell


CODES = ("00", "01", "10", "11")
CELLS = {
    "ratrim_hold_1": Product(
        "sg13g2_dlygate4sd1_1",
        "a hold-fix buffer (X = A) of the smallest area in the library. A drives one current-starved "
        "inverter whose long-channel source has weight 1/2, followed by an output inverter.",
        "hold_1_input_cap", ("hold_1_rise_fall",), ("hold_1_settle", "hold_1_low_settle")),
    "ratrim_dly_s4_1": Product(
        "sg13g2_dlygate4sd3_1",
        "a delay buffer (X = A). A drives one current-starved inverter whose long-channel source has "
        "weight 1/4, followed by an output inverter.",
        "dly_s4_input_cap", ("dly_s4_rise_fall",), ("dly_s4_settle", "dly_s4_low_settle")),
    "ratrim_pdly2_1": Product(
        "sg13g2_dlygate4sd3_1",
        "a programmable delay buffer (X = A) with a two-bit select code. The starved inverter has a base "
        "leg of weight 1/8, and S0 and S1 switch legs of weight 1/8 and 2/8 beside it.",
        "pdly2_input_cap", tuple(f"pdly2_code{code}_rise_fall" for code in CODES),
        ("pdly2_settle", "pdly2_low_settle"), "pdly2_select_excursion", "pdly2_quiet_glitch",
        "At codes 00 and 01 node m is still settling when that window ends, so their fall energy is low."),
}


# VALUES OF THE SIGN-OFF BENCHES

@dataclass
class Figure:
    value: float
    unit: str
    netlist: str
    line: int


def read_values(path):
    """Figures of values.csv by (row, corner); every line must parse."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: line 1 is not the header row,where,value,unit,netlist")

    figures = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.strip().split(",")
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}: line {number} is garbled: {line!r}")
        row, where, text, unit, netlist = fields
        if (row, where) in figures:
            raise DatasheetError(f"{path}: line {number}: {row} at {where} twice")
        if text == "":
            figures[row, where] = Figure(None, unit, netlist, number)
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is garbled: value {text!r}")
        figures[row, where] = Figure(value, unit, netlist, number)
    return figures


def bench_figure(figures, path, row, corner):
    found = figures.get((row, corner))
    if found is None:
        raise DatasheetError(f"{path}: no figure for row {row} at {corner}")
    if found.value is None:
        raise DatasheetError(f"{path}: line {found.line}: row {row} at {corner} has no value")
    expected = next(unit for suffix, unit in UNITS.items() if row.endswith(suffix))
    if found.unit != expected:
        raise DatasheetError(f"{path}: line {found.line}: row {row} in {found.unit!r}, expected {expected!r}")
    if found.netlist != FIGURE_NETLIST:
        raise DatasheetError(f"{path}: line {found.line}: row {row} at {corner} comes from the "
                             f"{found.netlist!r} netlist, not the {FIGURE_NETLIST}")
    return found.value


# LIBERTY

def load_library(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    try:
        top = liberty.parse(text)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # Every figure below is read in these units.
    units = {"time_unit": top.attributes.get("time_unit"),
             "leakage_power_unit": top.attributes.get("leakage_power_unit"),
             "capacitive_load_unit": ",".join(top.complex.get("capacitive_load_unit", [])).lower()}
    if units != {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1,pf"}:
        raise DatasheetError(f"{path}: units {units}, expected 1ns, 1pW and 1 pf")
    return top


@dataclass
class Arc:
    code: str               # S1 S0, or None without selects
    rise: float             # ns
    fall: float
    rise_slew: float
    fall_slew: float
    rise_energy: float = None   # pJ
    fall_energy: float = None
    loads: list = None      # pF, the load index
    rise_curve: list = None
    fall_curve: list = None


@dataclass
class CellCorner:
    area: float
    pins: dict              # name to (direction, capacitance pF)
    max_capacitance: float
    arcs: list
    leakage: list           # (when, pW)
    pulse: tuple = None     # min_pulse_width_high and _low of A (ns), where the Liberty gives them


def _float(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return value


def selects_of(cell):
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    return sorted((pin for pin in inputs if pin != "A"), key=lambda pin: (len(pin), pin))


def code_of(condition, selects, where):
    """Select bits of a when condition, most significant select first."""
    if not selects:
        if condition:
            raise DatasheetError(f"{where}: when {condition!r} on a cell without selects")
        return None
    bits = {}
    for term in (condition or "").split("&"):
        term = term.strip()
        pin = term.lstrip("!")
        if pin not in selects or pin in bits:
            raise DatasheetError(f"{where}: when {condition!r} is not a select code")
        bits[pin] = "0" if term.startswith("!") else "1"
    if set(bits) != set(selects):
        raise DatasheetError(f"{where}: when {condition!r} does not name every select")
    return "".join(bits[pin] for pin in reversed(selects))


def _point(group, kind, where):
    try:
        return liberty.lookup(*liberty.table(group.one(kind)), SLEW_NS, LOAD_PF)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {kind}: {error}") from None


def _curve(group, kind, where):
    try:
        slews, loads, rows = liberty.table(group.one(kind))
        return loads, [liberty.lookup(slews, loads, rows, SLEW_NS, load) for load in loads]
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {kind}: {error}") from None


def cell_figures(library, name, where):
    """Figures of one cell of a parsed Liberty at the datasheet's slew and load."""
    cells = library.find("cell", name)
    if len(cells) != 1:
        raise DatasheetError(f"{where}: {len(cells)} cells named {name}, not one")
    cell = cells[0]
    where = f"{where}: {name}"
    selects = selects_of(cell)

    pins = {}
    for pin in cell.find("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            pins[pin.name] = (direction, _float(pin.attributes.get("capacitance"), f"{where}: pin {pin.name}"))
        else:
            pins[pin.name] = (direction, None)
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1 or "A" not in pins:
        raise DatasheetError(f"{where}: a cell with input A and one output is expected")
    output = outputs[0]

    arcs = {}
    for timing in output.find("timing"):
        if timing.attributes.get("related_pin") != "A":
            continue
        code = code_of(timing.attributes.get("when"), selects, f"{where}: timing")
        if code in arcs:
            raise DatasheetError(f"{where}: two arcs for code {code}")
        arc = Arc(code, *(_point(timing, kind, f"{where}: code {code}")
                          for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
        arc.loads, arc.rise_curve = _curve(timing, "cell_rise", where)
        fall_loads, arc.fall_curve = _curve(timing, "cell_fall", where)
        if fall_loads != arc.loads:
            raise DatasheetError(f"{where}: cell_rise and cell_fall have different load indices")
        arcs[code] = arc
    if not arcs:
        raise DatasheetError(f"{where}: no arc from A")
    if selects and set(arcs) != {format(number, f"0{len(selects)}b") for number in range(2 ** len(selects))}:
        raise DatasheetError(f"{where}: arcs for codes {sorted(arcs)}, not every code")

    for power in output.find("internal_power"):
        if power.attributes.get("related_pin") != "A":
            continue
        code = code_of(power.attributes.get("when"), selects, f"{where}: internal_power")
        if code not in arcs or arcs[code].rise_energy is not None:
            raise DatasheetError(f"{where}: internal_power for code {code} has no arc or comes twice")
        arcs[code].rise_energy = _point(power, "rise_power", f"{where}: code {code}")
        arcs[code].fall_energy = _point(power, "fall_power", f"{where}: code {code}")
    for arc in arcs.values():
        if arc.rise_energy is None:
            raise DatasheetError(f"{where}: no internal_power for code {arc.code}")

    leakage = [(group.attributes.get("when", ""), _float(group.attributes.get("value"), f"{where}: leakage_power"))
               for group in cell.find("leakage_power")]
    if not leakage:
        raise DatasheetError(f"{where}: no leakage_power")

    input_a = [pin for pin in cell.find("pin") if pin.name == "A"][0]
    widths = [input_a.attributes.get(f"min_pulse_width_{level}") for level in ("high", "low")]
    pulse = None
    if any(width is not None for width in widths):
        pulse = tuple(_float(width, f"{where}: pin A: min_pulse_width_{level}")
                      for width, level in zip(widths, ("high", "low")))
        if min(pulse) <= 0:
            raise DatasheetError(f"{where}: pin A: min_pulse_width {pulse} is not positive")

    return CellCorner(area=_float(cell.attributes.get("area"), f"{where}: area"), pins=pins,
                      max_capacitance=_float(output.attributes.get("max_capacitance"), f"{where}: max_capacitance"),
                      arcs=[arcs[code] for code in sorted(arcs, key=lambda code: code or "")],
                      leakage=leakage, pulse=pulse)


# DERIVED FIGURES

def area_per_ps(area_um2, rise_ns, fall_ns):
    """Area over the greater of the fast-corner rise and fall delay."""
    return area_um2 / (max(rise_ns, fall_ns) * 1000)


def leakage_unit(values_pw):
    return ("nW", 1e-3) if max(values_pw) >= LEAKAGE_NW_FROM_PW else ("pW", 1.0)


# LEF AND PROOF

def site_um():
    try:
        return site_width()
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def sites(width_um, where):
    site = site_um()
    count = width_um / site
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"{where}: width {width_um:g} um is not a whole number of {site:g} um sites")
    return round(count)


def our_size(path, name):
    try:
        return lef_size(path, name)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def kit_size(kit_name, name):
    try:
        text = kit.read_lef(kit_name, kit.CELL_LEF)
        blocks = kit.lef_blocks(text, "MACRO")
        if name not in blocks:
            raise DatasheetError(f"kit {kit_name}: {kit.CELL_LEF} has no MACRO {name}")
        return kit.lef_size(blocks[name], f"kit {kit_name}: {name}")
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None


def read_proof(path, name):
    try:
        with open(path, "rb") as stream:
            record = tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if record.get("cell") != name:
        raise DatasheetError(f"{path}: cell {record.get('cell')!r}, expected {name}")
    claims = record.get("claim")
    if not isinstance(claims, list) or not claims:
        raise DatasheetError(f"{path}: no [[claim]]")
    for number, claim in enumerate(claims, 1):
        sound = (isinstance(claim.get("claim"), str) and isinstance(claim.get("note"), str)
                 and isinstance(claim.get("sites"), int) and not isinstance(claim.get("sites"), bool)
                 and claim.get("verdict") in VERDICTS
                 and all(isinstance(layer, str) for layer in claim.get("layers", [])))
        if not sound:
            raise DatasheetError(f"{path}: claim {number} is garbled: {claim}")
    return claims


# GATHERING

@dataclass
class Sheet:
    name: str
    product: Product
    width: float            # um
    height: float
    kit_width: float
    kit_height: float
    ours: dict              # corner to CellCorner
    theirs: dict
    bench: dict = field(default_factory=dict)   # row to {corner: value}
    proof: list = None


@dataclass
class Sources:
    values: str
    run: str
    views: str
    lib: str
    lef: str
    gds: str
    proof: str
    kit: str
    command: str


def gather(name, values, values_path, lib, lef, proof, kit_name):
    if name not in CELLS:
        raise DatasheetError(f"no datasheet is defined for {name}; known: {', '.join(CELLS)}")
    product = CELLS[name]

    ours, theirs = {}, {}
    for corner in CORNERS:
        path = Path(lib) / f"ratrim_{corner}.lib"
        ours[corner] = cell_figures(load_library(path), name, str(path))
        try:
            kit_path = kit.kit_file(kit_name, KIT_LIBRARY.format(corner=corner))
        except kit.KitError as error:
            raise DatasheetError(str(error)) from None
        theirs[corner] = cell_figures(load_library(kit_path), product.kit_cell, str(kit_path))
        if ours[corner].pulse is None:
            raise DatasheetError(f"{path}: {name}: pin A has no min_pulse_width_high and _low")

    for side, cell in ((ours, name), (theirs, product.kit_cell)):
        states = [sorted(state for state, _ in side[corner].leakage) for corner in CORNERS]
        codes = [[arc.code for arc in side[corner].arcs] for corner in CORNERS]
        if any(found != states[0] for found in states) or any(found != codes[0] for found in codes):
            raise DatasheetError(f"{cell}: the corners differ in their leakage states or select codes")
        if len(set(states[0])) != len(states[0]):
            raise DatasheetError(f"{cell}: a leakage state comes twice")

    width, height = our_size(Path(lef) / f"{name}.lef", name)
    kit_width, kit_height = kit_size(kit_name, product.kit_cell)
    sites(width, name)
    sites(kit_width, product.kit_cell)

    rows = [product.input_cap, *product.rise_fall, *product.pulse] + [row for row in (product.excursion, product.glitch)
                                                                       if row]
    bench = {row: {corner: bench_figure(values, values_path, row, corner) for corner in CORNERS} for row in rows}
    return Sheet(name, product, width, height, kit_width, kit_height, ours, theirs, bench,
                 read_proof(Path(proof) / f"{name}.toml", name))


def committed_views(paths, root=ROOT):
    """'committed views of commit X', X the last commit that changed any of the paths, refused
    when any of them differs from the checked-out tree. Later commits that leave the views
    alone keep the name, so a datasheet made again from them comes out the same."""
    def git(*words):
        try:
            done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        except OSError as error:
            raise DatasheetError(f"git cannot run to name the views: {error}; give --views") from None
        if done.returncode:
            raise DatasheetError(f"git {' '.join(words[:2])} failed to name the views: "
                                 f"{done.stderr.strip()}; give --views")
        return done.stdout

    resolved = [str(Path(path).resolve()) for path in paths]
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *resolved)
    if changed.strip():
        files = ", ".join(line[3:] for line in changed.splitlines())
        raise DatasheetError(f"views differ from commit {head} ({files}); commit them or give --views")
    last = git("log", "-1", "--format=%h", "--", *resolved).strip()
    if not last:
        raise DatasheetError("no commit holds the views; commit them or give --views")
    return f"committed views of commit {last}"


# PAGE

def _ps(ns):
    return f"{ns * 1000:.1f}"


def _ff(pf):
    return f"{pf * 1000:.3f}"


def _fj(pj):
    return f"{pj * 1000:.2f}"


def _three(value):
    return f"{value:#.3g}".rstrip(".")


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows):
    return [_row(header), _row(["---"] * len(header)), *(_row(row) for row in rows)]


def _code_label(arc):
    return arc.code if arc.code is not None else ""


def _per_corner(by_corner, last="and"):
    return ", ".join(f"{by_corner[corner]:g}" for corner in CORNERS[:-1]) + f" {last} {by_corner[CORNERS[-1]]:g}"


def page(sheet, sources):
    name, kit_cell = sheet.name, sheet.product.kit_cell
    select = any(arc.code for arc in sheet.ours[CORNERS[0]].arcs)
    corner_heads = [f"{SHORT[corner]}" for corner in CORNERS]
    lines = [f"<!-- Generated by {sources.command}; do not edit. -->",
             f"# {name}", "",
             f"{name} is {sheet.product.summary}",
             f"Beside every Liberty figure stands the kit's nearest cell, {kit_cell}.",
             "The corners are " + ", ".join(f"{SHORT[corner]} ({corner})" for corner in CORNERS[:-1])
             + f" and {SHORT[CORNERS[-1]]} ({CORNERS[-1]}).", "",
             f"![Layout of {name}]({name}_layout.png)", ""]

    # PINS
    lines += ["## Pins", "",
              "Input capacitance is the Liberty's `capacitance`, the greater of rise and fall.", ""]
    rows = []
    for pin, (direction, _) in sheet.ours[CORNERS[0]].pins.items():
        if direction == "input":
            rows.append([pin, direction] + [_ff(sheet.ours[corner].pins[pin][1]) for corner in CORNERS])
        else:
            rows.append([pin, direction] + ["" for _ in CORNERS])
    rows.append([f"A of {kit_cell}", "input"] + [_ff(sheet.theirs[corner].pins["A"][1]) for corner in CORNERS])
    rows.append([f"A, input_cap bench ({sheet.product.input_cap})", "input"]
                + [f"{sheet.bench[sheet.product.input_cap][corner]:.3f}" for corner in CORNERS])
    lines += _table(["pin", "direction"] + [f"{head} (fF)" for head in corner_heads], rows)
    loads = {f"{sheet.ours[corner].max_capacitance:g}" for corner in CORNERS}
    if len(loads) == 1:
        lines += ["", f"X drives at most {loads.pop()} pF (max_capacitance) at every corner.", ""]
    else:
        lines += ["", "X drives at most "
                  + ", ".join(f"{sheet.ours[corner].max_capacitance:g} pF ({SHORT[corner]})" for corner in CORNERS)
                  + " (max_capacitance).", ""]

    # SIZE
    our_area, kit_area = sheet.width * sheet.height, sheet.kit_width * sheet.kit_height
    lines += ["## Size", "",
              f"Sizes are those of the LEF abstracts, on the kit's {site_um():g} um site.", ""]
    lines += _table(["cell", "width (um)", "sites", "height (um)", "area (um2)"], [
        [name, f"{sheet.width:g}", str(sites(sheet.width, name)), f"{sheet.height:g}", f"{our_area:.4f}"],
        [kit_cell, f"{sheet.kit_width:g}", str(sites(sheet.kit_width, kit_cell)), f"{sheet.kit_height:g}",
         f"{kit_area:.4f}"]])
    lines.append("")

    # TIMING AND ENERGY
    settle = GROUP_SETTLE[load_group(LOAD_PF * 1e-12)]
    lines += ["## Delay and energy", "",
              f"Every figure is read from the Liberty at an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF. "
              "Energy is the internal energy of one transition of X over the characterisation window, the ramp "
              f"plus {_per_corner({corner: settle[corner] * 1e9 for corner in CORNERS}, 'or')} ns "
              f"({', '.join(corner_heads)}), without the C V^2 of the load."
              + (f" {sheet.product.energy_note}" if sheet.product.energy_note else ""), ""]
    code_head = ["code (S1 S0)"] if select else []
    rows = []
    for corner in CORNERS:
        for cell, figures in ((name, sheet.ours[corner]), (kit_cell, sheet.theirs[corner])):
            for arc in figures.arcs:
                rows.append([SHORT[corner], cell] + ([_code_label(arc)] if select else [])
                            + [_ps(arc.rise), _ps(arc.fall), _ps(arc.rise_slew), _ps(arc.fall_slew),
                               _fj(arc.rise_energy), _fj(arc.fall_energy)])
    lines += _table(["corner", "cell"] + code_head + ["rise (ps)", "fall (ps)", "rise slew (ps)", "fall slew (ps)",
                                                      "rise energy (fJ)", "fall energy (fJ)"], rows)
    lines += ["", f"The slow-to-fast ratio divides the slow delay by the fast one. Area per ps divides the LEF "
              "area by the greater of rise and fall delay at the fast corner.", ""]
    rows = []
    for cell, area, side in ((name, our_area, sheet.ours), (kit_cell, kit_area, sheet.theirs)):
        for slow, fast in zip(side["slow_1p08V_125C"].arcs, side["fast_1p32V_m40C"].arcs):
            rows.append([cell] + ([_code_label(fast)] if select else [])
                        + [f"{slow.rise / fast.rise:.2f}", f"{slow.fall / fast.fall:.2f}",
                           f"{area_per_ps(area, fast.rise, fast.fall):.4f}"])
    lines += _table(["cell"] + code_head + ["slow/fast rise", "slow/fast fall", "area per ps (um2/ps)"], rows)
    lines += ["", f"![Delay of {name} against load]({name}_delay.png)", ""]

    # PULSE WIDTH
    lines += ["## Pulse width at A", "",
              "A pulse on A shorter than the Liberty's min_pulse_width_high or min_pulse_width_low leaves "
              "the starved node short of its rest level, so the next edge comes early and the Liberty delay "
              "does not hold. The widths are the least at which the delay of the second edge stays within 5% "
              "of an edge from rest, at 0.1 ns ramps and 10 fF"
              + (", the greatest over the select codes" if select else "")
              + ". A block must not switch A sooner, and must allow longer with a larger load or a slower edge "
              "on A. The hold study checks the Liberty's widths in the test block.", ""]
    high, low = sheet.product.pulse
    lines += _table(["pulse"] + [f"{head} (ps)" for head in corner_heads], [
        ["high (A rises, then falls)"] + [_ps(sheet.ours[corner].pulse[0]) for corner in CORNERS],
        ["low (A falls, then rises)"] + [_ps(sheet.ours[corner].pulse[1]) for corner in CORNERS],
        [f"high, pulse bench ({high})"] + [f"{sheet.bench[high][corner]:.0f}" for corner in CORNERS],
        [f"low, pulse bench ({low})"] + [f"{sheet.bench[low][corner]:.0f}" for corner in CORNERS]])
    lines += ["", "The pulse bench of sign-off searches the same intervals on the extracted cell apart from the "
              "characteriser.", ""]

    # LEAKAGE
    unit, scale = leakage_unit([value for corner in CORNERS
                                for side in (sheet.ours, sheet.theirs) for _, value in side[corner].leakage])
    lines += ["## Leakage", "", "Leakage is the Liberty's leakage_power of each input state.", ""]
    rows = []
    for state, _ in sheet.ours[CORNERS[0]].leakage:
        rows.append([name, f"`{state}`"] + [_three(dict(sheet.ours[corner].leakage)[state] * scale)
                                            for corner in CORNERS])
    for cell, side in ((name, sheet.ours), (kit_cell, sheet.theirs)):
        rows.append([cell, "mean of the states"]
                    + [_three(sum(value for _, value in side[corner].leakage) / len(side[corner].leakage) * scale)
                       for corner in CORNERS])
    lines += _table(["cell", "state"] + [f"{head} ({unit})" for head in corner_heads], rows)
    lines.append("")

    # BENCH FIGURES
    lines += ["## Bench figures", "",
              "These figures come from the benches of sign-off on the extracted cell. The delay bench "
              "drives A with a 0.1 ns ramp into 10 fF and gives the greater of rise and fall delay over "
              "the lesser.", ""]
    rows = []
    for row in sheet.product.rise_fall:
        label = "rise and fall ratio"
        if select:
            label += f", code {row.removeprefix('pdly2_code')[:2]}"
        rows.append([label, row] + [f"{sheet.bench[row][corner]:.3f}" for corner in CORNERS])
    if sheet.product.excursion:
        rows.append(["worst select-edge excursion (ps)", sheet.product.excursion]
                    + [f"{sheet.bench[sheet.product.excursion][corner]:.1f}" for corner in CORNERS])
        rows.append(["quiet-select glitch (% of VDD)", sheet.product.glitch]
                    + [f"{sheet.bench[sheet.product.glitch][corner]:.2f}" for corner in CORNERS])
    lines += _table(["figure", "row"] + corner_heads, rows)
    lines.append("")

    # SELECT CODE
    if sheet.product.excursion:
        lines += ["## Changing the code", "",
                  "The timing views hold for a code that is steady while A switches, so the code must change "
                  "only while A is quiet.",
                  "A select edge during an A transition can put extra edges on X and move the output edge "
                  "outside the range of the codes, by the excursion above when one select pin switches and by "
                  "more when both do. A code change while A is quiet moves X by the glitch above.",
                  f"The note {SELECT_NOTE} (section {SETTLING_SECTION}) finds the delay within 5% of the new "
                  f"code's delay when the code changes at least {_per_corner(SETTLE_5_NS)} ns before an A edge, and "
                  f"within 1% at {_per_corner(SETTLE_1_NS)} ns ({', '.join(SHORT[corner] for corner in CORNERS)}).",
                  ""]

    # PROOF
    lines += ["## Width proof", "",
              "z3 checks whether the cell fits in fewer sites, or in Metal1 alone. Unsat means proven impossible.",
              ""]
    lines += _table(["claim", "sites", "layers", "verdict", "note"],
                    [[claim["claim"], str(claim["sites"]), ", ".join(claim.get("layers", [])), claim["verdict"],
                      claim["note"]] for claim in sheet.proof])
    lines.append("")

    # SOURCES
    lines += ["## Sources", ""]
    lines += _table(["figures", "read from", "made by"], [
        ["bench figures", f"`{sources.values}`", sources.run],
        ["Liberty figures, delay plot", f"`{sources.lib}/ratrim_CORNER.lib`", sources.views],
        ["size", f"`{sources.lef}/{name}.lef`", sources.views],
        ["layout picture", f"`{sources.gds}/{name}.gds`", f"the build of {sources.run}"],
        ["width proof", f"`{sources.proof}/{name}.toml`", f"the build of {sources.run}"],
        [f"{kit_cell}", f"sg13g2_stdcell Liberty and LEF of `$PDK_ROOT/{sources.kit}`", f"kit {sources.kit}"]])
    lines.append("")
    return "\n".join(lines)


# PICTURES

COLOURS = {"typ_1p20V_25C": "tab:green", "slow_1p08V_125C": "tab:blue", "fast_1p32V_m40C": "tab:red"}
MARKERS = {None: "o", "00": "o", "01": "s", "10": "^", "11": "D"}


def delay_plot(sheet, views, path):
    from matplotlib.figure import Figure as PlotFigure
    from matplotlib.lines import Line2D

    figure = PlotFigure(figsize=(IMAGE_SIZE[0] / 100, IMAGE_SIZE[1] / 100), dpi=100)
    axes = figure.subplots(1, 2, sharey=True)
    for number, (edge, title) in enumerate((("rise_curve", "rise"), ("fall_curve", "fall"))):
        axis = axes[number]
        for corner in CORNERS:
            for arc in sheet.ours[corner].arcs:
                axis.plot([load * 1000 for load in arc.loads], [ns * 1000 for ns in getattr(arc, edge)],
                          color=COLOURS[corner], marker=MARKERS[arc.code], markersize=3, linewidth=1)
            for arc in sheet.theirs[corner].arcs:
                axis.plot([load * 1000 for load in arc.loads], [ns * 1000 for ns in getattr(arc, edge)],
                          color=COLOURS[corner], linestyle="--", linewidth=1)
        axis.set_title(f"{title}, input slew {SLEW_NS} ns", fontsize=9)
        axis.set_xlabel("load (fF)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("delay (ps)", fontsize=8)

    handles = [Line2D([], [], color=COLOURS[corner], label=SHORT[corner]) for corner in CORNERS]
    handles.append(Line2D([], [], color="black", linestyle="--", label=sheet.product.kit_cell))
    if any(arc.code for arc in sheet.ours[CORNERS[0]].arcs):
        handles += [Line2D([], [], color="black", marker=MARKERS[code], linestyle="", markersize=4,
                           label=f"code {code}") for code in CODES]
    axes[0].legend(handles=handles, fontsize=6, loc="upper left")
    figure.suptitle(f"{sheet.name}", fontsize=10)
    figure.text(0.01, 0.01, f"Liberty: {views}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, format="png", metadata={"Software": None})


def layout_picture(gds, layer_properties, path):
    import klayout.lay as lay

    for needed in (gds, layer_properties):
        if not Path(needed).is_file():
            raise DatasheetError(f"{needed} not found")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if view.cellviews() != 1 or view.active_cellview().cell is None:
        raise DatasheetError(f"{gds}: no top cell to draw")
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), *IMAGE_SIZE)
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise DatasheetError(f"{gds}: KLayout wrote no picture")


# COMMAND

def write(names, values_path, run, out, views=None, lib="views/lib", lef="views/lef", gds="build/gds",
          proof="build/proof", kit_name=kit.DEFAULT_KIT, command="python -m ratrim.datasheet"):
    """Every datasheet, or nothing when any input fails."""
    if not run.strip():
        raise DatasheetError("--run names no run")
    if "-->" in command:
        raise DatasheetError("the command holds '-->', which would end the comment line")
    values = read_values(values_path)
    sheets = [gather(name, values, values_path, lib, lef, proof, kit_name) for name in names]
    if views is None:
        views = committed_views([Path(lib) / f"ratrim_{corner}.lib" for corner in CORNERS]
                                + [Path(lef) / f"{name}.lef" for name in names])
    try:
        layer_properties = kit.kit_file(kit_name, kit.LAYER_PROPERTIES)
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None
    sources = Sources(str(values_path), run, views, str(lib), str(lef), str(gds), str(proof), kit_name, command)

    with tempfile.TemporaryDirectory(prefix="datasheet") as scratch:
        written = []
        for sheet in sheets:
            page_path = Path(scratch) / f"{sheet.name}.md"
            page_path.write_text(page(sheet, sources))
            delay_plot(sheet, views, Path(scratch) / f"{sheet.name}_delay.png")
            layout_picture(Path(gds) / f"{sheet.name}.gds", layer_properties,
                           Path(scratch) / f"{sheet.name}_layout.png")
            written += [page_path.name, f"{sheet.name}_delay.png", f"{sheet.name}_layout.png"]
        Path(out).mkdir(parents=True, exist_ok=True)
        for file in written:
            shutil.copyfile(Path(scratch) / file, Path(out) / file)
    return [Path(out) / file for file in written]


# FRESHNESS
GENERATED = re.compile(r"^<!-- Generated by (python -m ratrim\.datasheet .*); do not edit\. -->$")


def committed_command(folder, names):
    """The one generator command that the committed datasheets name in their first line."""
    commands = set()
    for name in names:
        path = Path(folder) / f"{name}.md"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        first = path.read_text().splitlines()[:1]
        match = GENERATED.match(first[0]) if first else None
        if match is None:
            raise DatasheetError(f"{path}: the first line names no generator command")
        commands.add(match.group(1))
    if len(commands) != 1:
        raise DatasheetError(f"the committed datasheets name {len(commands)} different commands")
    return commands.pop()


def check(names, values_path, committed, out):
    """Every datasheet made again from today's views and sign-off figures with the committed
    command, against the committed files. Returns the files that differ."""
    command = committed_command(committed, names)
    words = shlex.split(command)
    if words[:3] != ["python", "-m", "ratrim.datasheet"]:
        raise DatasheetError(f"{committed}: not a command of this generator: {command}")
    try:
        args = argument_parser().parse_args(words[3:])
    except SystemExit:
        raise DatasheetError(f"{committed}: the command does not parse: {command}") from None
    if not args.run:
        raise DatasheetError(f"{committed}: the command names no run: {command}")
    if sorted(args.cells or CELLS) != sorted(names):
        raise DatasheetError(f"{committed}: the command makes {args.cells or list(CELLS)}, not {names}")
    written = write(names, values_path, args.run, out, args.views, args.lib, args.lef, args.gds, args.proof,
                    args.kit, command)
    differing = []
    for path in written:
        old = Path(committed) / path.name
        if not old.is_file() or old.read_bytes() != path.read_bytes():
            differing.append(path.name)
    return differing


def argument_parser():
    parser = argparse.ArgumentParser(prog="python -m ratrim.datasheet",
                                     description="Datasheets of the release-1 cells.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run")
    parser.add_argument("--run", help="name of the sign-off run that made the values")
    parser.add_argument("--views", help="name of the Liberty and LEF, read from git when left out")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lib", default="views/lib")
    parser.add_argument("--lef", default="views/lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--proof", default="build/proof")
    parser.add_argument("--kit", default=kit.DEFAULT_KIT)
    parser.add_argument("--same-as", help="made again with the command of these committed datasheets, "
                                          "written to --out and compared with them")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = argument_parser().parse_args(argv)
    names = args.cells or list(CELLS)
    try:
        if args.same_as:
            differing = check(names, args.values, args.same_as, args.out)
            for name in differing:
                print(f"FAIL {name} differs from {Path(args.same_as) / name}")
            if not differing:
                print(f"datasheets: {len(names)} cells made again, every file equal to {args.same_as}")
            return 1 if differing else 0
        if args.run is None:
            raise DatasheetError("--run names no run")
        command = "python -m ratrim.datasheet " + shlex.join(argv)
        for path in write(names, args.values, args.run, args.out, args.views, args.lib, args.lef, args.gds,
                          args.proof, args.kit, command):
            print(path)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
