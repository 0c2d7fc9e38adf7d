import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ratrim import datasheet, liberty
from ratrim.datasheet import CORNERS, DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT = ROOT / "tests" / "fixtures" / "datasheet" / "pdk"   # the kit's Liberty and LEF, trimmed to one cell
VALUES = CASES / "values.csv"
CELL = "ratrim_hold_1"
HEADER = "row,where,value,unit,netlist"


@pytest.fixture
def case_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))


def gather(values=VALUES, lib=CASES / "lib", proof=CASES / "proof", kit_name="ihp-sg13g2"):
    return datasheet.gather(CELL, datasheet.read_values(values), values, lib, CASES / "lef", proof, kit_name)


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return path


def case_lines():
    return VALUES.read_text().splitlines()[1:]


# MISSING INPUT

def test_missing_liberty_fails(case_kit, tmp_path):
    lib = tmp_path / "lib"
    shutil.copytree(CASES / "lib", lib)
    (lib / "ratrim_slow_1p08V_125C.lib").unlink()
    with pytest.raises(DatasheetError, match="ratrim_slow_1p08V_125C.lib not found"):
        gather(lib=lib)


def test_missing_kit_fails(case_kit):
    with pytest.raises(DatasheetError, match="nokit"):
        gather(kit_name="nokit")


@pytest.mark.parametrize("row, corner", [("hold_1_input_cap", "fast_1p32V_m40C"),
                                         ("hold_1_rise_fall", "typ_1p20V_25C")])
def test_missing_bench_figure_fails(case_kit, tmp_path, row, corner):
    path = values_file(tmp_path, [line for line in case_lines() if not line.startswith(f"{row},{corner},")])
    with pytest.raises(DatasheetError, match=f"no figure for row {row} at {corner}"):
        gather(values=path)


def test_missing_proof_fails(case_kit, tmp_path):
    with pytest.raises(DatasheetError, match="ratrim_hold_1.toml not found"):
        gather(proof=tmp_path)


@pytest.mark.parametrize("change, message", [
    (('verdict = "unsat"', 'verdict = "unknown"'), "claim 1 is garbled"),
    (('sites = 6\nverdict', 'sites = "6"\nverdict'), "claim 1 is garbled"),
    (('cell = "ratrim_hold_1"', 'cell = "ratrim_dly_s4_1"'), "expected ratrim_hold_1"),
    (("[[claim]]", "[[claim]"), "cannot be read"),
])
def test_garbled_proof_fails(tmp_path, change, message):
    text = (CASES / "proof" / f"{CELL}.toml").read_text()
    assert change[0] in text
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_proof(path, CELL)


# CORNERS

@pytest.mark.parametrize("typ, slow", [(1.25, 1.75), (1.75, 1.25)])
@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed lines"])
def test_bench_figure_from_its_corner(case_kit, tmp_path, typ, slow, reverse):
    lines = [line for line in case_lines() if not line.startswith("hold_1_input_cap,")]
    lines += [f"hold_1_input_cap,typ_1p20V_25C,{typ},fF,layout", f"hold_1_input_cap,slow_1p08V_125C,{slow},fF,layout",
              "hold_1_input_cap,fast_1p32V_m40C,1.5,fF,layout"]
    sheet = gather(values=values_file(tmp_path, lines[::-1] if reverse else lines))
    assert sheet.bench["hold_1_input_cap"] == {"typ_1p20V_25C": typ, "slow_1p08V_125C": slow,
                                               "fast_1p32V_m40C": 1.5}


def test_liberty_figure_from_its_corner(case_kit):
    sheet = gather()

    # cell_fall, row index_1 = 0.0966 ns, column index_2 = 0.0234 pF, of each corner's file
    assert sheet.ours["typ_1p20V_25C"].arcs[0].fall == pytest.approx(0.413824)
    assert sheet.ours["slow_1p08V_125C"].arcs[0].fall == pytest.approx(0.620181)

    # capacitance of pin A
    assert sheet.ours["typ_1p20V_25C"].pins["A"][1] == pytest.approx(0.00141281)
    assert sheet.ours["fast_1p32V_m40C"].pins["A"][1] == pytest.approx(0.00145572)


def test_pulse_widths_from_their_corner(case_kit):
    sheet = gather()
    assert sheet.ours["typ_1p20V_25C"].pulse == (1.45, 1.4)
    assert sheet.ours["slow_1p08V_125C"].pulse == (2.1, 2.05)
    assert sheet.ours["fast_1p32V_m40C"].pulse == (1.1, 1.05)
    assert sheet.theirs["typ_1p20V_25C"].pulse is None


def case_library(tmp_path, old, new):
    lib = tmp_path / "lib"
    shutil.copytree(CASES / "lib", lib)
    path = lib / "ratrim_slow_1p08V_125C.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return lib


@pytest.mark.parametrize("old, new, message", [
    ("      min_pulse_width_high : 2.1;\n      min_pulse_width_low : 2.05;\n", "", "no min_pulse_width"),
    ("min_pulse_width_low : 2.05;", "", "min_pulse_width_low"),
    ("min_pulse_width_high : 2.1;", "min_pulse_width_high : 2.1ns;", "not a number"),
    ("min_pulse_width_high : 2.1;", "min_pulse_width_high : 0;", "not positive"),
])
def test_missing_or_garbled_pulse_width_fails(case_kit, tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        gather(lib=case_library(tmp_path, old, new))


# FIGURES BY HAND

def test_hold_fall_delay_matches_committed_table():
    top = liberty.parse((ROOT / "views" / "lib" / "ratrim_typ_1p20V_25C.lib").read_text())
    figures = datasheet.cell_figures(top, CELL, "typical")

    # ratrim_hold_1 cell_fall, second row (index_1 0.0966 ns), third column (index_2 0.0234 pF)
    assert figures.arcs[0].fall == pytest.approx(0.413754, abs=1e-9)


def test_area_per_ps_by_hand(case_kit):
    sheet = gather()
    fast = sheet.ours["fast_1p32V_m40C"].arcs[0]
    area = sheet.width * sheet.height

    # LEF SIZE 3.36 BY 3.78; fast cell_fall at 0.0966 ns and 0.0234 pF is 0.285896 ns, above the rise of 0.24656 ns
    assert area == pytest.approx(12.7008)
    assert datasheet.area_per_ps(area, fast.rise, fast.fall) == pytest.approx(12.7008 / 285.896)
    assert datasheet.area_per_ps(area, fast.rise, fast.fall) == pytest.approx(0.0444245, rel=1e-5)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.2), (0.2, 0.3)])
def test_area_per_ps_takes_the_greater_delay(rise, fall):
    assert datasheet.area_per_ps(12.0, rise, fall) == pytest.approx(0.04)


# LIMITS

@pytest.mark.parametrize("width, fits", [(3.36, True), (3.365, False), (3.355, False)])
def test_width_in_whole_sites(width, fits):
    if fits:
        assert datasheet.sites(width, CELL) == 7
    else:
        with pytest.raises(DatasheetError, match="whole number"):
            datasheet.sites(width, CELL)


@pytest.mark.parametrize("values, unit", [([999.9, 12.0], "pW"), ([12.0, 999.9], "pW"),
                                          ([1000.0, 12.0], "nW"), ([12.0, 1000.0], "nW")])
def test_leakage_unit(values, unit):
    assert datasheet.leakage_unit(values)[0] == unit


@pytest.mark.parametrize("condition, code", [("!S0&!S1", "00"), ("S0&!S1", "01"), ("!S0&S1", "10"),
                                             ("S1&S0", "11")])
def test_select_code(condition, code):
    assert datasheet.code_of(condition, ["S0", "S1"], "case") == code


@pytest.mark.parametrize("condition", ["S0", "S0&S0", "S0&S2", "", None])
def test_garbled_select_code_fails(condition):
    with pytest.raises(DatasheetError):
        datasheet.code_of(condition, ["S0", "S1"], "case")


def test_liberty_in_other_units_fails(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text((CASES / "lib" / "ratrim_typ_1p20V_25C.lib").read_text().replace('time_unit : "1ns"',
                                                                                     'time_unit : "1ps"'))
    with pytest.raises(DatasheetError, match="units"):
        datasheet.load_library(path)


# GARBLED VALUES

@pytest.mark.parametrize("line, message", [
    ("hold_1_input_cap,fast_1p32V_m40C,1.45847,fF", "line 4 is garbled"),
    ("hold_1_input_cap,fast_1p32V_m40C,1.45847,fF,layout,extra", "line 4 is garbled"),
    ("hold_1_input_cap,fast_1p32V_m40C,1.4x5847,fF,layout", "line 4 is garbled"),
    ("hold_1_input_cap,fast_1p32V_m40C,nan,fF,layout", "line 4 is garbled"),
    ("hold_1_input_cap,fast_1p32V_m40C,inf,fF,layout", "line 4 is garbled"),
    (",fast_1p32V_m40C,1.45847,fF,layout", "line 4 is garbled"),
    ("", "line 4 is garbled"),
    ("hold_1_input_cap,slow_1p08V_125C,1.3752,fF,layout", "twice"),
])
def test_garbled_values_line_fails(tmp_path, line, message):
    lines = case_lines()
    lines[2] = line
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(values_file(tmp_path, lines))


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(case_lines()) + "\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


@pytest.mark.parametrize("line, message", [
    ("hold_1_input_cap,fast_1p32V_m40C,,fF,layout", "has no value"),
    ("hold_1_input_cap,fast_1p32V_m40C,1.45847,pF,layout", "expected 'fF'"),
    ("hold_1_input_cap,fast_1p32V_m40C,1.45847,fF,schematic", "'schematic' netlist"),
])
def test_unusable_bench_figure_fails(case_kit, tmp_path, line, message):
    lines = case_lines()
    lines[2] = line
    with pytest.raises(DatasheetError, match=message):
        gather(values=values_file(tmp_path, lines))


# WHOLE RUN

@pytest.fixture
def run_kit(monkeypatch, tmp_path):
    """The case kit with the real kit's layer properties, which the layout picture needs."""
    real = datasheet.kit.kit_file("ihp-sg13g2", datasheet.kit.LAYER_PROPERTIES)
    root = tmp_path / "pdk"
    shutil.copytree(KIT, root)
    target = root / "ihp-sg13g2" / datasheet.kit.LAYER_PROPERTIES
    target.parent.mkdir(parents=True)
    shutil.copyfile(real, target)
    monkeypatch.setenv("PDK_ROOT", str(root))

    layout = db.Layout()
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 3360, 3780))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / f"{CELL}.gds"))
    return tmp_path


def arguments(folder, proof=CASES / "proof"):
    return ["--values", str(VALUES), "--run", "case run", "--views", "case views", "--lib", str(CASES / "lib"),
            "--lef", str(CASES / "lef"), "--gds", str(folder / "gds"), "--proof", str(proof),
            "--out", str(folder / "out"), CELL]


def test_datasheet_written(run_kit):
    assert datasheet.main(arguments(run_kit)) == 0
    out = run_kit / "out"
    assert sorted(path.name for path in out.iterdir()) == [f"{CELL}.md", f"{CELL}_delay.png", f"{CELL}_layout.png"]
    text = (out / f"{CELL}.md").read_text()
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by python -m ratrim.datasheet --values") and "do not edit" in first
    assert "| bench figures |" in text and "case run" in text and "case views" in text
    assert f"]({CELL}_delay.png)" in text and f"]({CELL}_layout.png)" in text
    assert "| fast | ratrim_hold_1 | 246.6 | 285.9 |" in text
    assert "| low (A falls, then rises) | 1400.0 | 2050.0 | 1050.0 |" in text
    assert "| high, pulse bench (hold_1_settle) | 500 | 800 | 350 |" in text
    assert "window, the ramp plus 2, 3 or 1.5 ns (typ, slow, fast), without" in text
    assert "node m" not in text
    for picture in ("delay", "layout"):
        assert (out / f"{CELL}_{picture}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing", ["proof", "gds", "cell"])
def test_failed_run_writes_nothing(run_kit, tmp_path, missing, capsys):
    args = arguments(run_kit, proof=tmp_path / "none" if missing == "proof" else CASES / "proof")
    if missing == "gds":
        (run_kit / "gds" / f"{CELL}.gds").unlink()
    if missing == "cell":
        args[-1] = "ratrim_none_1"
    assert datasheet.main(args) == 1
    assert "error:" in capsys.readouterr().err
    assert not (run_kit / "out").exists()


# MADE AGAIN AGAINST THE COMMITTED FILES

def committed_case(folder):
    """Datasheets written into folder/out by the generator itself, as the committed ones are."""
    assert datasheet.main(arguments(folder)) == 0
    return folder / "out"


def test_same_command_gives_equal_files(run_kit):
    committed = committed_case(run_kit)
    again = datasheet.main(["--values", str(VALUES), "--same-as", str(committed), "--out", str(run_kit / "again"), CELL])
    assert again == 0
    assert sorted(path.name for path in (run_kit / "again").iterdir()) == sorted(path.name for path in committed.iterdir())


def test_changed_figure_fails(run_kit, tmp_path, capsys):
    committed = committed_case(run_kit)
    lines = VALUES.read_text().splitlines()
    changed = next(index for index, line in enumerate(lines) if line.startswith("hold_1_input_cap,typ"))
    row, where, value, *rest = lines[changed].split(",")
    lines[changed] = ",".join([row, where, f"{float(value) * 1.001:.6g}", *rest])
    values = values_file(tmp_path, lines[1:])
    assert datasheet.main(["--values", str(values), "--same-as", str(committed), "--out", str(run_kit / "again"), CELL]) == 1
    assert f"FAIL {CELL}.md differs" in capsys.readouterr().out


def test_edited_committed_page_fails(run_kit, capsys):
    committed = committed_case(run_kit)
    page = committed / f"{CELL}.md"
    page.write_text(page.read_text().replace("| fast | ratrim_hold_1 | 246.6 |", "| fast | ratrim_hold_1 | 246.7 |"))
    assert datasheet.main(["--values", str(VALUES), "--same-as", str(committed), "--out", str(run_kit / "again"), CELL]) == 1
    assert f"FAIL {CELL}.md differs" in capsys.readouterr().out


@pytest.mark.parametrize("change", ["missing", "no header", "other tool", "garbled", "no run"])
def test_unreadable_committed_command_fails(run_kit, change, capsys):
    committed = committed_case(run_kit)
    page = committed / f"{CELL}.md"
    lines = page.read_text().splitlines()
    if change == "missing":
        page.unlink()
    elif change == "no header":
        page.write_text("\n".join(lines[1:]) + "\n")
    elif change == "other tool":
        page.write_text("\n".join([lines[0].replace("python -m ratrim.datasheet", "python -m ratrim.liberty")] + lines[1:]))
    elif change == "garbled":
        page.write_text("\n".join([lines[0].replace("--values", "--valeus")] + lines[1:]))
    else:
        page.write_text("\n".join([lines[0].replace("--run 'case run' ", "")] + lines[1:]))
        assert "--run" not in page.read_text().splitlines()[0]
    assert datasheet.main(["--values", str(VALUES), "--same-as", str(committed), "--out", str(run_kit / "again"), CELL]) == 1
    err = capsys.readouterr().err
    assert "error:" in err
    assert change != "no run" or "names no run" in err


def test_page_without_run_fails(run_kit, capsys):
    args = arguments(run_kit)
    index = args.index("--run")
    del args[index:index + 2]
    assert datasheet.main(args) == 1
    assert "--run names no run" in capsys.readouterr().err


# VIEWS NAMED FROM GIT

def test_views_named_from_a_clean_tree_only(tmp_path):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=case", "-c", "user.email=case@example.invalid",
                        *words], check=True, capture_output=True)

    view = tmp_path / "views.lib"
    view.write_text("first\n")
    git("init", "-q")
    git("add", "views.lib")
    git("commit", "-q", "-m", "case")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    assert datasheet.committed_views([view], tmp_path) == f"committed views of commit {head}"

    (tmp_path / "other.txt").write_text("later\n")
    git("add", "other.txt")
    git("commit", "-q", "-m", "later")
    assert datasheet.committed_views([view], tmp_path) == f"committed views of commit {head}"
    later = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
    assert later != head

    view.write_text("second\n")
    with pytest.raises(DatasheetError, match=f"views differ from commit {later}"):
        datasheet.committed_views([view], tmp_path)


def test_views_outside_git_fail(tmp_path):
    with pytest.raises(DatasheetError, match="give --views"):
        datasheet.committed_views([tmp_path / "views.lib"], tmp_path)
