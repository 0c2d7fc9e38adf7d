import argparse
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kit, liberty, openroad

BLOCK = ROOT / "block" / "skew_shift"
CONFIG = BLOCK / "config.mk"
STUDY = BLOCK / "study.toml"
OUT = ROOT / "build" / "block"
PENDING = ROOT / "signoff" / "pending"
SCRIPT = ROOT / "scripts" / "hold_study.tcl"
PLATFORM = "ihp-sg13g2"
GUARD = 300  # s for one sta run, far above the seconds it takes

# Flow variable that holds each corner's Liberty list, and our file for that corner
CORNERS = {
    "typ_1p20V_25C": "TYP_LIB_FILES",
    "slow_1p08V_125C": "SLOW_LIB_FILES",
    "fast_1p32V_m40C": "FAST_LIB_FILES",
}
FAST = "fast_1p32V_m40C"
SLOW = "slow_1p08V_125C"
OUR_LIB = "views/lib/ratrim_{corner}.lib"

BEGIN = "ratrim: hold repair begins"
END = "ratrim: hold repair ends"
NONE = "ratrim: hold repair none"
FLOW_LOGS = ("4_1_cts.log", "5_1_grt.log")
HOLD_FOUND = re.compile(r"RSZ-00(32|46)\b")
HOLD_CLEAR = "RSZ-0033"
DELAY_BUFFERS = "CTS-0036"
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
HOLD_NAME = re.compile(r"hold\d+")
VERILOG_WORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
SLACK_LINE = re.compile(r"worst slack (min|max) (-?\d+\.\d+)$")
TNS_LINE = re.compile(r"tns (min|max) (-?\d+\.\d+)$")
STUDY_LINE = re.compile(r"hold_study: (\w+) (.*)$")
DONE = "hold_study: done"
ARRIVALS = ("max_rise", "max_fall", "min_rise", "min_fall")  # order of the printed arrival line
PULSE_PIN = "A"
PULSE_WIDTHS = ("min_pulse_width_high", "min_pulse_width_low")
LIBERTY_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
READING = 0.0005  # ns between the JSON and the printed figures, above the 4-digit rounding


class StudyError(Exception):
    pass


@dataclass
class Variant:
    name: str
    cells: list
    hold: str  # "met" or "violated"


@dataclass
class Corner:
    hold_wns: float  # ns
    hold_tns: float
    setup_wns: float
    setup_tns: float
    survival: float  # least over the paths that cross the planted chain
    skew: float  # ns, of that path
    planted: float  # ns, delay of the planted chain on that path
    pulse_margin: float = None  # ns, least over the ratrim instances
    pulse_instance: str = None  # where the least margin is
    pulse_cell: str = None
    pulse_interval: float = None  # ns, shortest interval between A edges there
    pulse_width: float = None  # ns, larger of the two min pulse widths there


@dataclass
class Result:
    variant: Variant
    corners: dict = field(default_factory=dict)
    inserted: list = field(default_factory=list)  # (instance, cell)
    inserted_area: float = 0.0  # um2
    power: dict = field(default_factory=dict)  # W at the fast corner: internal, switching, leakage
    period: float = 0.0  # ns
    failures: list = field(default_factory=list)  # (key, message)


# STUDY TABLE

def load_study(path=STUDY):
    table = kit.load_toml(path)
    try:
        variants = [Variant(entry["name"], list(entry["cells"]), entry["hold"])
                    for entry in table["variant"]]
        settings = {"design": table["design"], "planted": table["planted"],
                    "skew_survival_min": float(table["skew_survival_min"])}
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: {error!r}") from None
    for variant in variants:
        if variant.hold not in ("met", "violated"):
            raise StudyError(f"{path}: variant {variant.name} expects hold {variant.hold!r}")
    if not any(not variant.cells for variant in variants):
        raise StudyError(f"{path}: no variant without hold repair")
    return settings, variants


def find_variant(variants, name):
    for variant in variants:
        if variant.name == name:
            return variant
    raise StudyError(f"no variant {name}")


# FLOW VARIABLES

def flow_variables(config, names, environment=None):
    """Values of flow variables as OpenROAD-flow-scripts resolves them for config."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise StudyError("FLOW_HOME is not set")
    command = ["make", "--no-print-directory", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={Path(config).resolve()}"] + [f"print-{name}" for name in names]
    try:
        run = subprocess.run(command, capture_output=True, text=True, env=environment,
                             cwd=Path(config).resolve().parent, timeout=120)
    except subprocess.TimeoutExpired:
        raise StudyError("make print did not end within 120 s") from None
    if run.returncode != 0:
        raise StudyError(f"make print failed: {run.stderr.strip()[-400:]}")
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"make printed no value for {', '.join(missing)}")
    return values


def flow_libraries(config, environment=None):
    values = flow_variables(config, list(CORNERS.values()) + ["LIB_FILES"], environment)
    libraries = {corner: values[key] for corner, key in CORNERS.items()}
    libraries["LIB_FILES"] = values["LIB_FILES"]
    return libraries


def check_flow_libraries(libraries, root=ROOT):
    """Our Liberty of each corner must be in the flow's list of that corner, and the typical
    one in LIB_FILES, which synthesis reads."""
    for corner in CORNERS:
        ours = (Path(root) / OUR_LIB.format(corner=corner)).resolve()
        listed = [Path(path).resolve() for path in libraries.get(corner, [])]
        if ours not in listed:
            raise StudyError(f"{ours.name} is not in the flow's {CORNERS[corner]}")
    typical = (Path(root) / OUR_LIB.format(corner="typ_1p20V_25C")).resolve()
    if typical not in [Path(path).resolve() for path in libraries.get("LIB_FILES", [])]:
        raise StudyError(f"{typical.name} is not in the flow's LIB_FILES")


# FLOW OUTPUTS

def variant_folders(out, name, design):
    base = Path(out) / name
    return (base / "results" / PLATFORM / design / name, base / "logs" / PLATFORM / design / name)


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path} not found") from None


def netlist_instances(text):
    """Instance name to cell name of a flat Verilog netlist."""
    instances = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match[1] not in VERILOG_WORDS:
            instances[match[2].lstrip("\\").strip()] = match[1]
    return instances


def read_inserted(text):
    inserted = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise StudyError(f"inserted-cell record, line {number}: {line!r}")
        inserted.append((words[0], words[1]))
    return inserted


def check_inserted(variant, inserted, instances):
    """Failures of the inserted cells against the netlist and the variant's allowed set."""
    failures = []
    recorded = {name for name, _ in inserted}
    for name, cell in inserted:
        if instances.get(name) != cell:
            failures.append(("record", f"{name} ({cell}) is not in the routed netlist as recorded"))
        if not any(fnmatch.fnmatchcase(cell, pattern) for pattern in variant.cells):
            failures.append(("allowed_set", f"{name} is a {cell}, outside the allowed set"))
    for name, cell in sorted(instances.items()):
        if HOLD_NAME.fullmatch(name) and name not in recorded:
            failures.append(("flow_hold_cells", f"{name} ({cell}) was inserted outside the one hold repair"))
    return failures


def check_ratrim_use(inserted, instances, kept):
    """Failures for ratrim cells that neither the RTL nor the one hold repair placed, such as
    a port buffer: outside that repair every ratrim cell is dont_use."""
    recorded = {name for name, _ in inserted}
    failures = []
    for name, cell in sorted(instances.items()):
        if cell.startswith("ratrim_") and name not in recorded \
                and not any(fnmatch.fnmatchcase(name, pattern) for pattern in kept):
            failures.append(("dont_use", f"{name} is a {cell} that no hold repair inserted"))
    return failures


def check_flow_log(text, log_name, variant):
    """Failures of one flow log: hold cells from the flow's own repair calls, and CTS
    delay buffers. The one hold repair sits between the BEGIN and END lines."""
    failures = []
    lines = text.splitlines()
    inside = False
    pending_call = None
    banners = 0
    for line in lines:
        if line.startswith(BEGIN):
            if inside:
                failures.append(("log", f"{log_name}: hold repair begins twice"))
            inside = True
            banners += 1
            continue
        if line.startswith(END):
            inside = False
            continue
        if line.startswith(NONE):
            banners += 1
            continue
        if DELAY_BUFFERS in line:
            failures.append(("cts_delay_buffers", f"{log_name}: {line.strip()}"))
        if inside:
            continue
        if line.startswith("repair_timing "):
            if pending_call:
                failures.append(("flow_hold_cells", f"{log_name}: no {HOLD_CLEAR} after '{pending_call}'"))
            pending_call = None if "-setup" in line.split() else line.strip()
        elif HOLD_FOUND.search(line):
            failures.append(("flow_hold_cells", f"{log_name}: {line.strip()}"))
        elif HOLD_CLEAR in line:
            pending_call = None
    if inside:
        failures.append(("log", f"{log_name}: hold repair has no end line"))
    if pending_call:
        failures.append(("flow_hold_cells", f"{log_name}: no {HOLD_CLEAR} after '{pending_call}'"))
    if log_name == "4_1_cts.log" and banners != 1:
        failures.append(("log", f"{log_name}: {banners} hold repairs, not one"))
    if log_name == "4_1_cts.log" and variant.cells and NONE in text:
        failures.append(("log", f"{log_name}: no hold repair ran"))
    return failures


# STA REPORTS

def _checks(text, what):
    try:
        checks = json.loads(text)["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{what} report cannot be read: {error}") from None
    if not checks:
        raise StudyError(f"{what} report has no checks")
    return checks


def _slack(check, what):
    if not isinstance(check, dict):
        raise StudyError(f"{what} report has a check that is not an object: {check!r}")
    try:
        return float(check["slack"]) * 1e9
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{what} check to {check.get('endpoint')} has no slack") from None


def worst_and_total(text, what):
    """Worst slack and total negative slack in ns of a JSON report of one path per endpoint."""
    slacks = [_slack(check, what) for check in _checks(text, what)]
    return min(slacks), sum(min(slack, 0.0) for slack in slacks)


def _planted_points(points, pattern):
    return [point for point in points if fnmatch.fnmatchcase(point.get("instance", ""), pattern)]


def skew_survival(text, pattern):
    """Least ratio of clock skew to planted-chain delay over the hold paths that are captured
    through the planted chain and launched without it: (ratio, skew ns, planted ns)."""
    worst = None
    for check in _checks(text, "hold"):
        if "source_clock_path" not in check or "target_clock_path" not in check:
            continue  # from an input port or to an output port
        try:
            source = check["source_clock_path"]
            target = check["target_clock_path"]
            planted = _planted_points(target, pattern)
            if not planted or _planted_points(source, pattern):
                continue
            launch = float(source[-1]["arrival"])
            capture = float(target[-1]["arrival"])
            chain = float(planted[-1]["arrival"]) - float(planted[0]["arrival"])
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise StudyError(f"hold check to {check.get('endpoint')} cannot be read: {error!r}") from None
        if chain <= 0:
            raise StudyError(f"planted chain on the path to {check.get('endpoint')} has no delay")
        entry = ((capture - launch) / chain, (capture - launch) * 1e9, chain * 1e9)
        if worst is None or entry[0] < worst[0]:
            worst = entry
    if worst is None:
        raise StudyError(f"no hold path crosses the planted chain ({pattern})")
    return worst


def read_printed(text):
    """Figures that the study script prints, and the check that it ran to its end."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("Error") or "[ERROR" in line:
            raise StudyError(f"sta reported {line!r}")
    if not lines or lines[-1] != DONE:
        raise StudyError("sta log does not end in the script's last line")
    printed = {"inserted": [], "arrivals": {}}
    for line in lines:
        slack = SLACK_LINE.fullmatch(line)
        tns = TNS_LINE.fullmatch(line)
        study = STUDY_LINE.fullmatch(line)
        if slack:
            printed[f"wns_{slack[1]}"] = float(slack[2])
        elif tns:
            printed[f"tns_{tns[1]}"] = float(tns[2])
        elif study and study[1] == "period":
            printed["period"] = float(study[2])
        elif study and study[1] == "inserted":
            try:
                name, cell, area = study[2].split()
                printed["inserted"].append((name, cell, float(area)))
            except ValueError:
                raise StudyError(f"sta log line cannot be read: {line!r}") from None
        elif study and study[1] == "arrival":
            name, cell, times = read_arrival(line, study[2])
            if name in printed["arrivals"]:
                raise StudyError(f"sta log has two arrival lines for {name}")
            printed["arrivals"][name] = (cell, times)
    for key in ("wns_min", "wns_max", "tns_min", "tns_max", "period"):
        if key not in printed:
            raise StudyError(f"sta log has no {key.replace('_', ' ')}")
    return printed


def read_arrival(line, text):
    """Instance, cell and the arrivals in ns at its pin A of one printed arrival line."""
    words = text.split()
    if len(words) != 2 + len(ARRIVALS):
        raise StudyError(f"sta log line cannot be read: {line!r}")
    times = {}
    for kind, word in zip(ARRIVALS, words[2:]):
        try:
            times[kind] = float(word)
        except ValueError:
            raise StudyError(f"sta log line cannot be read: {line!r}") from None
        # sta prints INF and -INF for a pin that no path reaches
        if not math.isfinite(times[kind]):
            raise StudyError(f"no {kind.replace('_', ' ')} arrival at {words[0]}/{PULSE_PIN}: {line!r}")
    return words[0], words[1], times


def read_power(text):
    try:
        entries = json.loads(text)
        return {kind: sum(float(entry[kind]) for entry in entries)
                for kind in ("internal", "switching", "leakage")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"power report cannot be read: {error!r}") from None


def corner_figures(folder, planted):
    """Figures of one sta run of one corner, read from its JSON reports and checked against
    the figures that sta printed."""
    folder = Path(folder)
    printed = read_printed(read_text(folder / "sta.log"))
    hold_text = read_text(folder / "hold.json")
    hold_wns, hold_tns = worst_and_total(hold_text, "hold")
    setup_wns, setup_tns = worst_and_total(read_text(folder / "setup.json"), "setup")
    for name, json_value, text_value in (("hold WNS", hold_wns, printed["wns_min"]),
                                         ("hold TNS", hold_tns, printed["tns_min"]),
                                         ("setup WNS", setup_wns, printed["wns_max"]),
                                         ("setup TNS", setup_tns, printed["tns_max"])):
        if abs(json_value - text_value) > READING + 1e-4 * abs(text_value):
            raise StudyError(f"{folder}: {name} {json_value:.4f} ns in the JSON report, "
                             f"{text_value:.4f} ns printed")
    survival, skew, chain = skew_survival(hold_text, planted)
    return Corner(hold_wns, hold_tns, setup_wns, setup_tns, survival, skew, chain), printed


# SHORTEST INTERVAL AT A

def read_pulse_widths(path):
    """The min pulse widths of pin A of every cell in our Liberty, as written, None where absent."""
    try:
        top = liberty.parse(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, liberty.LibertyError) as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    if top.attributes.get("time_unit") != "1ns":
        raise StudyError(f"{path}: time unit {top.attributes.get('time_unit')!r}, not 1ns")
    widths = {}
    for cell in top.find("cell"):
        pins = cell.find("pin", PULSE_PIN)
        attributes = pins[0].attributes if len(pins) == 1 else {}
        widths[cell.name] = {name: attributes.get(name) for name in PULSE_WIDTHS}
    return widths


def pulse_width(widths, cell, corner):
    """The larger of the two min pulse widths of pin A of cell at corner, ns."""
    if cell not in widths:
        raise StudyError(f"{cell} is not in our Liberty of {corner}")
    values = []
    for name in PULSE_WIDTHS:
        text = widths[cell][name]
        if text is None:
            raise StudyError(f"{cell} at {corner} has no {name} on pin {PULSE_PIN}")
        if not LIBERTY_NUMBER.fullmatch(text) or not math.isfinite(float(text)) or float(text) <= 0:
            raise StudyError(f"{cell} at {corner}: {name} of pin {PULSE_PIN} is {text!r}, not a width")
        values.append(float(text))
    return max(values)


def least_pulse_margin(arrivals, instances, widths, corner, period):
    """Least margin over the ratrim instances of the routed netlist at one corner, ns:
    the shortest interval between A edges, the period less the spread of arrivals at A,
    less the larger min pulse width. Returns (margin, instance, cell, interval, width)."""
    ours = {name: cell for name, cell in instances.items() if cell.startswith("ratrim_")}
    if not ours:
        raise StudyError("no ratrim cell in the routed netlist")
    missing = sorted(set(ours) - set(arrivals))
    if missing:
        raise StudyError(f"sta printed no arrival at {PULSE_PIN} of {', '.join(missing)} at {corner}")
    unknown = sorted(set(arrivals) - set(ours))
    if unknown:
        raise StudyError(f"sta printed arrivals of {', '.join(unknown)}, not a ratrim cell in the netlist")
    least = None
    for name, cell in sorted(ours.items()):
        printed_cell, times = arrivals[name]
        if printed_cell != cell:
            raise StudyError(f"sta read {name} as {printed_cell}, the netlist as {cell}")
        spread = max(times["max_rise"], times["max_fall"]) - min(times["min_rise"], times["min_fall"])
        interval = period - spread
        width = pulse_width(widths, cell, corner)
        entry = (interval - width, name, cell, interval, width)
        if least is None or entry[0] < least[0]:
            least = entry
    return least


# RUN

def run_sta(folder, libraries, netlist, design, sdc, spef, inserted):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("hold.json", "setup.json", "power.json", "sta.log"):
        (folder / stale).unlink(missing_ok=True)
    environment = dict(os.environ, LIBS=" ".join(str(path) for path in libraries),
                       NETLIST=str(netlist), DESIGN=design, SDC=str(sdc), SPEF=str(spef),
                       INSERTED=str(inserted), OUT=str(folder))
    try:
        code, _ = openroad.run_script(SCRIPT, folder, environment, GUARD, tool="sta")
    except openroad.OpenroadError as error:
        raise StudyError(str(error)) from None
    if code != 0:
        raise StudyError(f"sta ended with code {code}, log in {folder / 'sta.log'}")


def study_variant(variant, settings, libraries, widths, kept, out):
    design = settings["design"]
    results, logs = variant_folders(out, variant.name, design)
    result = Result(variant)

    for log_name in FLOW_LOGS:
        result.failures += check_flow_log(read_text(logs / log_name), log_name, variant)

    netlist = results / "6_final.v"
    instances = netlist_instances(read_text(netlist))
    result.inserted = read_inserted(read_text(results / "ratrim_hold_inserted.txt"))
    result.failures += check_inserted(variant, result.inserted, instances)
    result.failures += check_ratrim_use(result.inserted, instances, kept)
    if not variant.cells and result.inserted:
        result.failures.append(("record", "cells were inserted without hold repair"))

    for corner in CORNERS:
        folder = Path(out) / "study" / variant.name / corner
        run_sta(folder, libraries[corner], netlist, design, results / "6_final.sdc",
                results / "6_final.spef", results / "ratrim_hold_inserted.txt")
        figures, printed = corner_figures(folder, settings["planted"])
        (figures.pulse_margin, figures.pulse_instance, figures.pulse_cell, figures.pulse_interval,
         figures.pulse_width) = least_pulse_margin(printed["arrivals"], instances, widths[corner],
                                                   corner, printed["period"])
        result.corners[corner] = figures
        if corner == FAST:
            result.period = printed["period"]
            result.inserted_area = sum(area for _, _, area in printed["inserted"])
            if sorted((name, cell) for name, cell, _ in printed["inserted"]) != sorted(result.inserted):
                raise StudyError(f"{variant.name}: the inserted cells that sta found differ from the record")
            result.power = (read_power(read_text(folder / "power.json")) if result.inserted
                            else {"internal": 0.0, "switching": 0.0, "leakage": 0.0})
    result.failures += judge(result, settings)
    return result


def judge(result, settings):
    failures = []
    for corner, figures in result.corners.items():
        if figures.survival < settings["skew_survival_min"]:
            failures.append(("skew", f"{figures.survival:.0%} of the planted skew survives at {corner} "
                                     f"({figures.skew:.3f} of {figures.planted:.3f} ns)"))
        if figures.pulse_margin is None:
            raise StudyError(f"{result.variant.name}: no pulse margin at {corner}")
        if figures.pulse_margin < 0:
            failures.append(("pulse_width", f"A of {figures.pulse_instance} ({figures.pulse_cell}) can switch "
                                            f"{figures.pulse_interval:.4f} ns apart at {corner}, under its "
                                            f"min pulse width of {figures.pulse_width:.4f} ns"))
    if result.variant.hold == "violated":
        if result.corners[FAST].hold_wns >= 0:
            failures.append(("hold", f"hold is met at {FAST} "
                                     f"(worst slack {result.corners[FAST].hold_wns:.4f} ns)"))
    else:
        for corner, figures in result.corners.items():
            if figures.hold_wns < 0:
                failures.append(("hold", f"hold is violated at {corner} "
                                         f"(worst slack {figures.hold_wns:.4f} ns)"))
    return failures


# COMPARISON AND VERDICT

def compare(results):
    """Per variant, at the fast corner: the hold slack recovered over the variant without
    repair, as worst slack and as total negative slack, and the area and energy per ps of
    the total. The energy is that of the inserted cells over one clock period."""
    base = next(result for result in results if not result.variant.cells)
    rows = []
    for result in results:
        fast, base_fast = result.corners[FAST], base.corners[FAST]
        recovered_wns = (fast.hold_wns - base_fast.hold_wns) * 1e3  # ps
        recovered_tns = (fast.hold_tns - base_fast.hold_tns) * 1e3
        energy = (result.power["internal"] + result.power["switching"]) * result.period * 1e-9  # J
        per_ps = bool(result.inserted) and recovered_tns > 0
        rows.append({
            "variant": result.variant.name,
            "inserted": len(result.inserted),
            "cells": sorted({cell for _, cell in result.inserted}),
            "area_um2": result.inserted_area,
            "internal_uW": result.power["internal"] * 1e6,
            "switching_uW": result.power["switching"] * 1e6,
            "leakage_uW": result.power["leakage"] * 1e6,
            "energy_fJ": energy * 1e15,
            "recovered_wns_ps": recovered_wns,
            "recovered_tns_ps": recovered_tns,
            "area_per_ps": result.inserted_area / recovered_tns if per_ps else None,
            "energy_fJ_per_ps": energy * 1e15 / recovered_tns if per_ps else None,
            "setup_cost_ps": (base.corners[SLOW].setup_wns - result.corners[SLOW].setup_wns) * 1e3,
            "corners": {corner: vars(figures) for corner, figures in result.corners.items()},
        })
    return rows


def read_listed(path=PENDING):
    listed = {}
    for line in read_text(path).splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("hold_study:"):
            listed[words[0]] = words[1] if len(words) > 1 else ""
    return listed


def verdict(results, listed):
    """Failures that are not listed misses, and listed rows under which nothing fails."""
    unlisted, misses = [], []
    failing = set()
    for result in results:
        for key, message in result.failures:
            full = f"hold_study:{result.variant.name}:{key}"
            failing.add(full)
            (misses if full in listed else unlisted).append(f"{full}: {message}")
    stale = [f"{key}: nothing fails under this pending row" for key in listed if key not in failing]
    return unlisted + stale, misses


def _ns(value):
    return f"{value:+.3f}"


def markdown(rows):
    lines = ["<!-- generated by python -m ratrim.hold_study; do not edit -->", "",
             "| variant | hold WNS typ / slow / fast, ns | hold TNS fast, ns | setup WNS slow, ns "
             "| inserted | area, um2 | internal / switching power, uW | energy per cycle, fJ "
             "| recovered WNS / TNS, ps | um2/ps | fJ/ps | setup cost, ps | least skew kept |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        corners = row["corners"]
        cells = ", ".join(row["cells"]) or "none"
        least = min(figures["survival"] for figures in corners.values())
        lines.append(
            f"| {row['variant']} | "
            + " / ".join(_ns(corners[corner]["hold_wns"]) for corner in CORNERS)
            + f" | {_ns(corners[FAST]['hold_tns'])} | {_ns(corners[SLOW]['setup_wns'])} | "
            f"{row['inserted']} ({cells}) | {row['area_um2']:.1f} | "
            f"{row['internal_uW']:.1f} / {row['switching_uW']:.1f} | {row['energy_fJ']:.0f} | "
            f"{row['recovered_wns_ps']:.0f} / {row['recovered_tns_ps']:.0f} | "
            + (f"{row['area_per_ps']:.3f}" if row["area_per_ps"] is not None else "n/a") + " | "
            + (f"{row['energy_fJ_per_ps']:.3f}" if row["energy_fJ_per_ps"] is not None else "n/a")
            + f" | {row['setup_cost_ps']:.0f} | {least:.0%} |")

    lines += ["", "| variant | corner | least A margin, ns | instance | cell | shortest A interval, ns "
                  "| min pulse width, ns |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        for corner in CORNERS:
            figures = row["corners"][corner]
            lines.append(f"| {row['variant']} | {corner} | {_ns(figures['pulse_margin'])} | "
                         f"{figures['pulse_instance']} | {figures['pulse_cell']} | "
                         f"{figures['pulse_interval']:.3f} | {figures['pulse_width']:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.hold_study")
    sub = parser.add_subparsers(dest="command", required=True)
    cells = sub.add_parser("cells", help="print a variant's allowed cells for the flow")
    cells.add_argument("variant")
    run = sub.add_parser("run", help="time every routed variant and judge the study")
    run.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        arguments.out = arguments.out.resolve()  # sta runs inside its own folder

    try:
        settings, variants = load_study()
        if arguments.command == "cells":
            print(" ".join(find_variant(variants, arguments.variant).cells) or "none")
            return 0
        libraries = flow_libraries(CONFIG)
        check_flow_libraries(libraries)
        kept = flow_variables(CONFIG, ["RATRIM_KEEP"])["RATRIM_KEEP"]
        if not kept:
            raise StudyError("the block keeps no instance (RATRIM_KEEP is empty)")
        widths = {corner: read_pulse_widths(ROOT / OUR_LIB.format(corner=corner))
                  for corner in CORNERS}
        results = [study_variant(variant, settings, libraries, widths, kept, arguments.out)
                   for variant in variants]
        rows = compare(results)
        problems, misses = verdict(results, read_listed())
    except (StudyError, kit.KitError) as error:
        print(f"hold study: {error}", file=sys.stderr)
        return 1

    (arguments.out / "hold_study.json").write_text(json.dumps(rows, indent=2) + "\n")
    table = markdown(rows)
    (arguments.out / "hold_study.md").write_text(table)
    print(table)
    for miss in misses:
        print(f"listed miss {miss}")
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
