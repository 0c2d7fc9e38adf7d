import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "ratrim.toml"
COPIED = ("src", "tech", "cells")
HEADER_LINES = 5
BUILD_TIMEOUT = 1800     # a hung build fails instead of stalling the suite
WORKERS = 2

# Fault patch and the cell whose GDS it must change
TARGETS = {
    "pdly2_select_swap": "ratrim_pdly2_1",
    "dly_s4_starve_cut": "ratrim_dly_s4_1",
    "ladder_weight_halved": "ratrim_hold_1",
    "hold_1_unstarved": "ratrim_hold_1",
}

# Patches of the hand-written CDL alone, and the one file each may change
SCHEMATIC_ONLY = {
    "hold_1_mps_1u": "cells/ratrim_hold_1.cdl",
}

# What sign-off must see fail with each patch planted, as (fails, command) of each entry
CATCHES = {
    "pdly2_select_swap": [("lvs", None)],
    "dly_s4_starve_cut": [("lvs", None)],
    "ladder_weight_halved": [("lvs", None)],
    "hold_1_unstarved": [("spec:hold_1_added", None), ("spec:hold_1_starved", None)],
    "hold_1_mps_1u": [("lvs", None), (None, "make sizes")],
}
LISTED_MISSES = {}
ALL_PATCHES = [*TARGETS, *SCHEMATIC_ONLY]


class FaultError(Exception):
    """A fault patch that is missing, does not apply or breaks the build."""


class NotBuilt(Exception):
    """The clean copy of the target cell does not build, so no fault can be judged in it."""


# COPY, PATCH AND BUILD

def copy_sources(folder):
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return folder


def says_test_bug(patch):
    head = patch.read_text(errors="replace").splitlines()[:HEADER_LINES]
    return any("deliberate test bug" in line.lower() for line in head)


def plant(patch, folder):
    """Copy of the sources with the patch applied, as sign-off applies it."""
    if not patch.is_file():
        raise FaultError(f"{patch.name} is missing")
    copy_sources(folder)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise FaultError(f"{patch.name} does not apply: {(done.stdout + done.stderr).strip()}")
    return folder


def build(folder, cell):
    """GDS of one cell, built from the copy's own sources and rule table."""
    # The editable install points at the project's sources, so the copy's go first.
    env = dict(os.environ, PYTHONPATH=str(folder / "src"))
    try:
        done = subprocess.run([sys.executable, "-m", "ratrim.build", f"cells/{cell}.toml", "--out", "out"],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{cell} did not build in {folder.name} within {BUILD_TIMEOUT} s")
    gds = folder / "out" / "gds" / f"{cell}.gds"
    if done.returncode or not gds.is_file():
        raise RuntimeError(f"{cell} does not build in {folder.name}: {(done.stdout + done.stderr).strip()}")
    return gds


# LAYOUT COMPARISON

def drawn(path):
    """Merged shapes and labels of the top cell, by layer and datatype."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path.name}: {len(tops)} top cells")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(tops[0].begin_shapes_rec(index)).merged()
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(tops[0].begin_shapes_rec(index)).each())
        if not shapes.is_empty() or labels:
            found[f"{info.layer}/{info.datatype}"] = (shapes, labels)
    return found


def changed_layers(clean, patched):
    """Layers whose merged shapes or labels differ; a mere split or reorder of shapes is no change."""
    before, after = drawn(clean), drawn(patched)
    empty = (db.Region(), [])
    changed = []
    for layer in sorted(before.keys() | after.keys()):
        (old, old_labels), (new, new_labels) = before.get(layer, empty), after.get(layer, empty)
        if not (old ^ new).is_empty() or old_labels != new_labels:
            changed.append(layer)
    return changed


# REBUILDS

def attempt(folder, cell):
    try:
        return build(folder, cell)
    except RuntimeError as error:
        return error


def devices(cell):
    with open(ROOT / "cells" / f"{cell}.toml", "rb") as handle:
        return len(tomllib.load(handle)["device"])


@pytest.fixture(scope="session")
def rebuilt(tmp_path_factory):
    scratch = tmp_path_factory.mktemp("faults")
    planted = {}
    for name in TARGETS:
        try:
            planted[name] = plant(FAULTS / f"{name}.patch", scratch / name)
        except FaultError as error:
            planted[name] = error

    # Every build is a job of its own, the largest cells first, so that the two builds of
    # the programmable cell run side by side instead of one after the other.
    cells = sorted(set(TARGETS.values()), key=lambda cell: (-devices(cell), cell))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        clean, patched = {}, {}
        for cell in cells:
            clean[cell] = pool.submit(attempt, copy_sources(scratch / f"clean-{cell}"), cell)
            for name in (name for name, target in TARGETS.items() if target == cell):
                if not isinstance(planted[name], Exception):
                    patched[name] = pool.submit(attempt, planted[name], cell)

        results = {}
        for name, cell in TARGETS.items():
            reference = clean[cell].result()
            if isinstance(reference, Exception):
                results[name] = NotBuilt(str(reference))
            elif isinstance(planted[name], Exception):
                results[name] = planted[name]
            elif isinstance(patched[name].result(), Exception):
                results[name] = FaultError(f"the build fails with {name}, which is no catch: {patched[name].result()}")
            else:
                results[name] = (reference, patched[name].result())
    return planted, results


def fault_cases():
    cases = []
    for name in TARGETS:
        marks = []
        if name in LISTED_MISSES:
            marks.append(pytest.mark.xfail(strict=True, raises=NotBuilt, reason=LISTED_MISSES[name]))
        cases.append(pytest.param(name, id=name, marks=marks))
    return cases


# FAULT PATCHES

@pytest.mark.parametrize("name", fault_cases())
def test_patch_changes_its_cell(rebuilt, name):
    planted, results = rebuilt
    if isinstance(planted[name], FaultError):
        raise planted[name]
    result = results[name]
    if isinstance(result, Exception):
        raise result
    clean, patched = result
    assert changed_layers(clean, patched), f"{name} leaves the GDS of {TARGETS[name]} unchanged"


@pytest.mark.parametrize("name", SCHEMATIC_ONLY)
def test_schematic_patch_changes_its_file_alone(tmp_path, name):
    planted = plant(FAULTS / f"{name}.patch", tmp_path / "copy")
    changed = [str(path.relative_to(planted)) for folder in COPIED for path in sorted((planted / folder).rglob("*"))
               if path.is_file() and "__pycache__" not in path.parts
               and path.read_bytes() != (ROOT / path.relative_to(planted)).read_bytes()]
    assert changed == [SCHEMATIC_ONLY[name]]


@pytest.mark.parametrize("name", ALL_PATCHES)
def test_patch_says_it_is_a_test_bug(name):
    assert says_test_bug(FAULTS / f"{name}.patch")


def test_signoff_plants_every_patch():
    with open(CONFIG, "rb") as handle:
        entries = tomllib.load(handle).get("fault", [])
    listed = {}
    for entry in entries:
        assert entry.get("build") == "make gds", entry
        listed.setdefault(entry.get("patch"), []).append((entry.get("fails"), entry.get("command")))
    assert sorted(listed) == sorted(f"tests/faults/{name}.patch" for name in ALL_PATCHES)
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(ALL_PATCHES)
    for name in ALL_PATCHES:
        assert sorted(listed[f"tests/faults/{name}.patch"], key=str) == sorted(CATCHES[name], key=str), name


# CHECKER LIMITS

SWAP = FAULTS / "pdly2_select_swap.patch"


def test_missing_patch_fails(tmp_path):
    with pytest.raises(FaultError, match="missing"):
        plant(tmp_path / "nothing.patch", tmp_path / "copy")
    with pytest.raises(FileNotFoundError):
        says_test_bug(tmp_path / "nothing.patch")


def test_patch_that_does_not_apply_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(SWAP.read_text().replace('-gate = "S0"\n+gate = "S1"', '-gate = "S9"\n+gate = "S1"'))
    with pytest.raises(FaultError, match="does not apply"):
        plant(stale, tmp_path / "copy")


def test_patch_for_a_file_the_copy_lacks_fails(tmp_path):
    elsewhere = tmp_path / "elsewhere.patch"
    elsewhere.write_text(SWAP.read_text().replace("cells/ratrim_pdly2_1.toml", "views/ratrim_pdly2_1.toml"))
    with pytest.raises(FaultError, match="does not apply"):
        plant(elsewhere, tmp_path / "copy")


def test_header_must_say_test_bug(tmp_path):
    text = SWAP.read_text()
    unmarked = tmp_path / "unmarked.patch"
    unmarked.write_text(text.replace("Deliberate test bug", "Change"))
    late = tmp_path / "late.patch"
    late.write_text("\n" * HEADER_LINES + text)
    just_in = tmp_path / "just_in.patch"
    just_in.write_text("\n" * (HEADER_LINES - 1) + text)
    assert not says_test_bug(unmarked)
    assert not says_test_bug(late)
    assert says_test_bug(just_in)


def write_layout(path, boxes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    for (layer, datatype), (text, x, y) in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


ACTIV, METAL1_TEXT = (1, 0), (8, 25)


def test_same_layout_is_unchanged(tmp_path):
    one = write_layout(tmp_path / "one.gds", [(ACTIV, (0, 0, 400, 300))], [(METAL1_TEXT, ("A", 10, 10))])
    split = write_layout(tmp_path / "split.gds", [(ACTIV, (200, 0, 400, 300)), (ACTIV, (0, 0, 200, 300))],
                         [(METAL1_TEXT, ("A", 10, 10))])
    assert changed_layers(one, one) == []
    assert changed_layers(one, split) == []


def test_one_grid_step_is_a_change(tmp_path):
    clean = write_layout(tmp_path / "clean.gds", [(ACTIV, (0, 0, 400, 300))], [(METAL1_TEXT, ("A", 10, 10))])
    wider = write_layout(tmp_path / "wider.gds", [(ACTIV, (0, 0, 405, 300))], [(METAL1_TEXT, ("A", 10, 10))])
    slit = write_layout(tmp_path / "slit.gds", [(ACTIV, (0, 0, 200, 300)), (ACTIV, (205, 0, 400, 300))],
                        [(METAL1_TEXT, ("A", 10, 10))])
    moved = write_layout(tmp_path / "moved.gds", [(ACTIV, (0, 0, 400, 300))], [(METAL1_TEXT, ("A", 15, 10))])
    extra = write_layout(tmp_path / "extra.gds", [(ACTIV, (0, 0, 400, 300)), ((5, 0), (0, 0, 5, 5))],
                         [(METAL1_TEXT, ("A", 10, 10))])
    for other, layer in ((wider, "1/0"), (slit, "1/0"), (moved, "8/25"), (extra, "5/0")):
        assert changed_layers(clean, other) == [layer]
        assert changed_layers(other, clean) == [layer]


def test_garbled_layout_fails(tmp_path):
    clean = write_layout(tmp_path / "clean.gds", [(ACTIV, (0, 0, 400, 300))])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(clean.read_bytes()[:40])
    with pytest.raises(RuntimeError):
        changed_layers(clean, garbled)
    with pytest.raises(RuntimeError):
        changed_layers(clean, tmp_path / "missing.gds")
