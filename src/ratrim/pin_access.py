import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, kit, lef as lef_reader, openroad, tracks

SCRIPT = ROOT / "scripts" / "pin_access.tcl"
OUT = ROOT / "build" / "pin_access"
PLATFORM_FILES = ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl")
MODES = ("flow", "pin")
ORIENTS = ("R0", "MX", "MY", "R180")
OFFSETS = 7  # site steps in one period of the site and Metal2 track grids
CASE_COUNT = OFFSETS * len(ORIENTS)
GUARD = 600  # s, far above the 2 to 25 s that a run takes

ERROR = re.compile(r"\berror", re.I)
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")
CASES = re.compile(r"pin_access: cases (\d+)")
VIOLATIONS = re.compile(r"pin_access: violations (\d+)")
STOPPED = "pin_access: stopped on DRT-0073"
CASE_NAME = re.compile(r"u(\d+)_(%s)" % "|".join(ORIENTS))


class PinAccessError(Exception):
    pass


@dataclass
class Result:
    cell: str
    mode: str
    folder: Path
    cases: int
    no_access: list  # (instance, pin, master) of every pin without an access point
    violations: int | None  # None when the router stopped before routing
    errors: list  # the DRT-0073 lines as printed, as every other error is refused
    seconds: float = 0.0

    @property
    def failing(self):
        """Instances of the cell with a pin that has no access point, by orientation and offset."""
        names = {instance for instance, _, master in self.no_access if master == self.cell}
        return sorted(names, key=case_order)

    @property
    def passed(self):
        return not self.no_access and self.violations == 0


def case_order(name):
    match = CASE_NAME.fullmatch(name)
    if not match:
        return (len(ORIENTS), 0, name)
    return (ORIENTS.index(match[2]), int(match[1]), name)


# INPUTS

def check_platform():
    try:
        return [kit.platform_file(name) for name in PLATFORM_FILES]
    except kit.KitError as error:
        raise PinAccessError(str(error)) from None


def macro_name(lef):
    """Name of the one MACRO in a LEF file. OpenROAD's reader reverses an inverted RECT
    without a word, so the file goes through our own strict reader first."""
    try:
        names = list(lef_reader.load_lef(lef))
    except lef_reader.LefError as error:
        raise PinAccessError(str(error)) from None
    if len(names) != 1:
        raise PinAccessError(f"{lef} has {len(names)} MACRO statements, not one")
    return names[0]


def metal2_pitch():
    """x pitch of the platform's Metal2 tracks in nm, as the template holds it."""
    try:
        return tracks.load_setup().grids[1].pitch
    except tracks.TrackError as error:
        raise PinAccessError(str(error)) from None


def available_cores():
    return len(os.sched_getaffinity(0))


# LOG

def parse_log(text):
    """Cases, pins without access, violations and error lines of a finished run's log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    no_access = []
    errors = []
    for line in lines:
        if "DRT-0073" in line and line != STOPPED:
            match = NO_ACCESS.fullmatch(line)
            if not match:
                raise PinAccessError(f"unparsed DRT-0073 line {line!r}")
            no_access.append(match.groups())
            errors.append(line)
        elif ERROR.search(line):
            raise PinAccessError(f"openroad reported {line!r}")

    cases = [int(match[1]) for match in map(CASES.fullmatch, lines) if match]
    if len(cases) != 1:
        raise PinAccessError("log has no case count" if not cases else "log has two case counts")
    if cases[0] != CASE_COUNT:
        raise PinAccessError(f"{cases[0]} cases placed, not {CASE_COUNT}")
    if not lines or not (lines[-1] == STOPPED or VIOLATIONS.fullmatch(lines[-1])):
        raise PinAccessError("log does not end in the violation count (run stopped or output truncated)")
    if lines[-1] == STOPPED:
        if not no_access:
            raise PinAccessError("router stopped on DRT-0073 without naming a pin")
        violations = None
    else:
        violations = int(VIOLATIONS.fullmatch(lines[-1])[1])
    return cases[0], no_access, violations, errors


# RUNS

def run(lef, mode, folder, guard=GUARD):
    if mode not in MODES:
        raise PinAccessError(f"unknown mode {mode!r}, not one of {', '.join(MODES)}")
    try:
        openroad.openroad_path()
    except openroad.OpenroadError as error:
        raise PinAccessError(str(error)) from None
    check_platform()
    cell = macro_name(lef)

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = dict(os.environ, MODE=mode, CELL=cell, CELL_LEF=str(Path(lef).resolve()),
                       METAL2_PITCH=str(metal2_pitch()))
    where = f"{cell} {mode} (log in {folder})"

    start = time.monotonic()
    try:
        code, text = openroad.run_script(SCRIPT, folder, environment, guard)
    except openroad.OpenroadError as error:
        raise PinAccessError(f"{where}: {error}") from None
    seconds = time.monotonic() - start

    if code != 0:
        found = [line for line in text.splitlines() if ERROR.search(line)]
        detail = found[0] if found else f"last line {(text.strip().splitlines() or [''])[-1]!r}"
        raise PinAccessError(f"{where}: openroad exited with {code} ({detail})")
    try:
        cases, no_access, violations, errors = parse_log(text)
    except PinAccessError as error:
        raise PinAccessError(f"{where}: {error}") from None
    return Result(cell, mode, folder, cases, no_access, violations, errors, seconds)


def run_all(lefs, modes, jobs, out=OUT, guard=GUARD):
    """Every LEF in every mode, jobs at a time. Each entry holds its Result or the
    PinAccessError that stopped it, so one broken run does not hide the others."""
    tasks = [(Path(lef), mode) for lef in lefs for mode in modes]
    folders = [Path(out) / f"{lef.stem}.{mode}" for lef, mode in tasks]
    if len(set(folders)) != len(folders):
        raise PinAccessError("two runs share a folder, so two LEF files share a name")

    def attempt(task, folder):
        try:
            return run(*task, folder, guard=guard)
        except PinAccessError as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(tasks, pool.map(attempt, tasks, folders)))


# TABLE

def describe(result):
    """Failing offsets by orientation (MX:0156), then the count of other pins without access."""
    offsets = {}
    for name in result.failing:
        match = CASE_NAME.fullmatch(name)
        if match:
            offsets.setdefault(match[2], []).append(match[1])
        else:
            offsets.setdefault(name, [])
    words = [f"{orient}:{''.join(found)}" if found else orient for orient, found in offsets.items()]
    others = sum(master != result.cell for _, _, master in result.no_access)
    if others:
        words.append(f"+{others} pins of other cells")
    return " ".join(words) or "-"


def table(results):
    rows = [("cell", "mode", "no access", "violations", "instances")]
    for (lef, mode), result in results.items():
        if isinstance(result, PinAccessError):
            rows.append((lef.stem, mode, "error", "-", str(result)))
            continue
        violations = "-" if result.violations is None else str(result.violations)
        rows.append((lef.stem, mode, f"{len(result.failing)}/{result.cases}", violations, describe(result)))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = ["  ".join([word.ljust(width) for word, width in zip(row, widths)] + [row[4]]) for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.pin_access",
                                     description="OpenROAD pin access of cells at every track offset and orientation.")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--mode", choices=MODES + ("both",), default="both")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    jobs = args.jobs or available_cores()
    modes = MODES if args.mode == "both" else (args.mode,)
    try:
        results = run_all(args.lefs, modes, jobs, args.out)
    except PinAccessError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(results), end="")
    return 0 if all(isinstance(result, Result) and result.passed for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
