import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
MARK_BEGIN = "study_begin"
MARK_END = "study_end"
MEASURE_LINE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)")
FATAL_MARKERS = ("Timestep too small", "simulation(s) aborted")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def half(self):
        return self.vdd / 2


CORNERS = (
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40),
)


def corner_named(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise SpiceError(f"unknown corner {name!r}")


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    files: dict = field(default_factory=dict)
    required: tuple = ()


def number(value):
    return f"{value:.6g}"


# MEASURE PARSING

def parse_measures(text):
    lines = [line.strip() for line in text.splitlines()]
    if MARK_BEGIN not in lines:
        raise SpiceError("ngspice output has no measure block (run stopped or output truncated)")
    begin = lines.index(MARK_BEGIN)
    if MARK_END not in lines[begin + 1:]:
        raise SpiceError("measure block is not closed (output truncated)")
    end = lines.index(MARK_END, begin + 1)

    measures = {}
    for line in lines[begin + 1:end]:
        if not line:
            continue
        match = MEASURE_LINE.fullmatch(line)
        if not match:
            raise SpiceError(f"garbled measure line {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SpiceError(f"garbled measure line {line!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"measure {name} is not finite ({text_value})")
        if name in measures:
            raise SpiceError(f"measure {name} is printed twice")
        measures[name] = value
    return measures


def require(measures, names):
    missing = [name for name in names if name not in measures]
    if missing:
        raise SpiceError(f"missing measure(s): {', '.join(missing)}")


def energy_from_charge(charge, vdd):
    # ngspice counts source current flowing in at the positive terminal, so a supply that
    # delivers charge integrates to a negative value
    return -charge * vdd


# NGSPICE RUNS

def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def spiceinit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit ngspice init file not found under $PDK_ROOT ({path})")
    return path


def ngspice_version():
    result = subprocess.run([ngspice_path(), "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise SpiceError("ngspice --version printed no version")


def run_deck(run, build):
    ngspice = ngspice_path()
    spiceinit = spiceinit_path()

    folder = Path(build) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(run.deck)
    for name, text in run.files.items():
        (folder / name).write_text(text)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "seconds").write_text(f"{time.monotonic() - start:.3f}\n")
    (folder / "ngspice.log").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or ["no message"])[0]
        raise SpiceError(f"run {run.name}: ngspice exited with {result.returncode} ({detail})")
    for marker in FATAL_MARKERS:
        if marker in result.stdout or marker in result.stderr:
            raise SpiceError(f"run {run.name}: ngspice reported '{marker}'")
    try:
        measures = parse_measures(result.stdout)
        require(measures, run.required)
    except SpiceError as error:
        raise SpiceError(f"run {run.name}: {error}") from None
    return measures


def run_seconds(run, build):
    """Wall time of a finished run, as run_deck recorded it."""
    try:
        return float((Path(build) / run.name / "seconds").read_text())
    except (OSError, ValueError) as error:
        raise SpiceError(f"run {run.name}: no run time recorded ({error})") from None


def run_all(runs, jobs, build):
    """Runs in the order given, jobs at a time; the first failure is raised once all have ended."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SpiceError("two runs share a name")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(names, pool.map(lambda run: run_deck(run, build), runs)))
