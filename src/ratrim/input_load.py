import argparse
import copy
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, BuildError, build, characterise, recipe, spice
from .characterise import CharacteriseError
from .spice import SpiceError

CELLS = ("ratrim_hold_1", "ratrim_dly_s4_1")
WIDTHS = (0.30, 0.34, 0.36, 0.38, 0.40, 0.42)
OUT = ROOT / "build" / "input_load"
COMMAND = ".venv/bin/python -m ratrim.input_load"

# Delay at the corner and point of the balance rule
DELAY_CORNER = "typ_1p20V_25C"
DELAY_SLEW = characterise.SLEWS[1]
DELAY_LOAD = 10e-15
DELAY_SETTLE = 3e-9
DELAY_STEP = 5e-12

BOUND = 1.60e-15
TARGET = 1.45e-15
BALANCE_LIMIT = 1.20


class StudyError(Exception):
    pass


# HAND FORMULAS

def switch_share(switch, source):
    """Share of the switch in the series resistance of switch and source, each taken as a
    square-law conductance that goes with W/L at the same overdrive."""
    switch_ohms = switch.l / switch.w
    source_ohms = source.l / source.w
    return switch_ohms / (switch_ohms + source_ohms)


def balance(rise, fall):
    """The slower of two delays over the faster."""
    if rise <= 0 or fall <= 0:
        raise StudyError(f"delays must be positive, got rise {rise:.4g} s and fall {fall:.4g} s")
    return max(rise, fall) / min(rise, fall)


def stage_devices(cell):
    """The switch and the source of each type in a single-source recipe."""
    found = {}
    for kind in ("pmos", "nmos"):
        for role in ("switch", "source"):
            devices = [d for d in cell.devices if d.type == kind and d.role == role]
            if len(devices) != 1:
                raise StudyError(f"{cell.cell}: {len(devices)} {kind} devices of role {role}, expected one")
            found[kind, role] = devices[0]
    return found


# STUDY COPIES

def study_rules(rules, width):
    changed = copy.deepcopy(rules)
    changed["switch"]["pmos_w"] = width
    return changed


def study_schematic(text, cell, width):
    """The hand-written CDL with the PMOS switch at the study's width, for extraction only."""
    pattern = re.compile(r"^(MPA\s.*\bw=)[0-9.]+u", re.MULTILINE)
    changed, count = pattern.subn(lambda match: f"{match.group(1)}{width:g}u", text)
    if count != 1:
        raise StudyError(f"{cell}: the schematic has {count} MPA lines with a width, expected one")
    return changed


def extract_config(folder, cells):
    relative = folder.resolve().relative_to(ROOT)
    listed = ", ".join(f'"{name}"' for name in cells)
    return "\n".join([
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        f"cells = [{listed}]",
        f'layout = "{relative}/gds/{{cell}}.gds"',
        f'schematic = "{relative}/cdl/{{cell}}.cdl"',
        f'lef = ["{relative}/lef/{{cell}}.lef"]',
        "",
    ])


def build_width(width, folder, rules, cells=CELLS, jobs=2):
    """Draw and extract every cell with the PMOS switch at width um."""
    changed = study_rules(rules, width)
    (folder / "cdl").mkdir(parents=True, exist_ok=True)
    for name in cells:
        try:
            build.build_cell(ROOT / "cells" / f"{name}.toml", folder, rules=changed)
        except BuildError as error:
            raise StudyError(f"width {width:g} um: {error}") from None
        text = (ROOT / "cells" / f"{name}.cdl").read_text()
        (folder / "cdl" / f"{name}.cdl").write_text(study_schematic(text, name, width))
    config = folder / "extract.toml"
    config.write_text(extract_config(folder, cells))
    done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "-j", str(jobs),
                           "--out", str(folder / "signoff"), "--to", str(folder / "extracted"), *cells],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise StudyError(f"width {width:g} um: signoff extract failed: {' / '.join(tail)}")


# MEASUREMENT

def delay_run(cell):
    corner = spice.corner_named(DELAY_CORNER)
    return characterise.batch_run(cell, corner, DELAY_SLEW, [((), DELAY_LOAD)], tag="_balance",
                                  settle=DELAY_SETTLE, max_step=DELAY_STEP)


def measure_width(width, folder, rules, cells=CELLS, jobs=2):
    """A's capacitance at every corner, as the characteriser measures it, and the delays of
    the balance rule, on the extracted cells of one width."""
    loaded = [characterise.load_cell(name, extracted=folder / "extracted", lef=folder / "lef") for name in cells]
    static = {(cell.name, corner.name): characterise.static_run(cell, corner)
              for cell in loaded for corner in spice.CORNERS}
    delay = {cell.name: delay_run(cell) for cell in loaded}
    try:
        measures = spice.run_all([*static.values(), *delay.values()], jobs, folder / "runs")
    except SpiceError as error:
        raise StudyError(f"width {width:g} um: {error}") from None

    rows = []
    changed = study_rules(rules, width)
    corner = spice.corner_named(DELAY_CORNER)
    for cell in loaded:
        devices = stage_devices(recipe.load(ROOT / "cells" / f"{cell.name}.toml", changed))
        capacitance = {}
        for each in spice.CORNERS:
            run = static[cell.name, each.name]
            found = characterise.static_result(cell, each, measures[run.name], run.name)
            capacitance[each.name] = max(found.capacitance["A"])
        run = delay[cell.name]
        point = characterise.read_points(measures[run.name], 1, corner.vdd, run.name,
                                         characterise.Edges(DELAY_SLEW, DELAY_SETTLE).window)[0]
        width_um, _ = characterise.lef_size(folder / "lef" / f"{cell.name}.lef", cell.name)
        rows.append({
            "cell": cell.name,
            "width": width,
            "sites": round(width_um / characterise.site_width(), 3),
            "capacitance": capacitance,
            "rise": point.delay_rise,
            "fall": point.delay_fall,
            "balance": balance(point.delay_rise, point.delay_fall),
            "share_p": switch_share(devices["pmos", "switch"], devices["pmos", "source"]),
            "share_n": switch_share(devices["nmos", "switch"], devices["nmos", "source"]),
        })
    return rows


# REPORT

def table(rows):
    corners = [corner.name for corner in spice.CORNERS]
    head = ["cell", "PMOS switch, um", "sites", *(f"A at {name}, fF" for name in corners),
            "rise / fall at typ, ps", "slower over faster", "PMOS switch share", "NMOS switch share"]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for row in sorted(rows, key=lambda row: (row["cell"], row["width"])):
        cells = [row["cell"], f"{row['width']:.2f}", f"{row['sites']:g}",
                 *(f"{row['capacitance'][name] * 1e15:.3f}" for name in corners),
                 f"{row['rise'] * 1e12:.1f} / {row['fall'] * 1e12:.1f}", f"{row['balance']:.3f}",
                 f"{row['share_p']:.2f}", f"{row['share_n']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-input-load",
                                     description="A's load and the rise-fall balance against the PMOS switch width.")
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS), help="PMOS switch widths in um")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder inside the project")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.out = args.out.resolve()

    rules = recipe.load_rules()
    rows = []
    try:
        for width in args.widths:
            folder = args.out / f"w{round(width * 1000)}"
            build_width(width, folder, rules, jobs=args.jobs)
            rows += measure_width(width, folder, rules, jobs=args.jobs)
    except (StudyError, CharacteriseError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    (args.out / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
