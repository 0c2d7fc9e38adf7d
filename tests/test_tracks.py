from pathlib import Path

import pytest

from ratrim import lef, tracks
from ratrim.lef import LefError
from ratrim.tracks import Placement, TrackError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tracks"
SETUP = tracks.load_setup()
SITE_GRID, PLATFORM_GRID = SETUP.grids


def cell(case):
    macros = lef.load_lef(CASES / f"{case}.lef")
    assert len(macros) == 1
    return tracks.cell_tracks(next(iter(macros.values())), SETUP)


def counts(found, grid, mirrored):
    return [placement.blocked for placement in found.placements[grid] if placement.mirrored == mirrored]


# SETUP

def test_setup_reads_both_grids():
    assert SITE_GRID == tracks.Grid(480, 0)
    assert PLATFORM_GRID == tracks.Grid(420, 0)
    assert (SETUP.layer, SETUP.site, SETUP.height, SETUP.wire, SETUP.space) == ("Metal2", 480, 3780, 200, 210)


def test_origins_of_each_grid():
    assert tracks.origins(SITE_GRID, SETUP.site) == [0]
    assert tracks.origins(PLATFORM_GRID, SETUP.site) == [0, 480, 960, 1440, 1920, 2400, 2880]
    firsts = [tracks.positions(3360, PLATFORM_GRID, origin)[0] for origin in tracks.origins(PLATFORM_GRID, 480)]
    assert firsts == [0, 360, 300, 240, 180, 120, 60]


def test_template_without_platform_grid_fails(tmp_path):
    text = (ROOT / "tech" / "template.toml").read_text()
    template = tmp_path / "template.toml"
    template.write_text(text.replace("[platform_tracks]", "[other_tracks]"))
    with pytest.raises(TrackError, match="no platform_tracks.layer"):
        tracks.load_setup(template_path=template)


def test_rules_without_metal2_space_fails(tmp_path):
    text = (ROOT / "tech" / "rules.toml").read_text()
    rules = tmp_path / "rules.toml"
    rules.write_text(text.replace('"M2.b"', '"M2.bb"'))
    with pytest.raises(TrackError, match="no number rules.M2.b"):
        tracks.load_setup(rules_path=rules)


def test_missing_template_fails(tmp_path):
    with pytest.raises(TrackError, match="not found"):
        tracks.load_setup(template_path=tmp_path / "template.toml")


# SPACING LIMIT

@pytest.mark.parametrize("case, blocked", [
    ("space_exact", [960]),
    ("space_left_close", [480, 960]),
    ("space_right_close", [960, 1440]),
])
def test_space_to_track_wire_at_its_limit(case, blocked):
    macro = lef.load_lef(CASES / f"{case}.lef")["probe"]
    shapes = macro.obstructions["Metal2"]
    xs = tracks.positions(macro.size[0], SITE_GRID, 0)
    assert xs == [0, 480, 960, 1440, 1920]
    assert [x for x in xs if tracks.blocked(x, shapes, SETUP)] == blocked


def test_cell_without_metal2_blocks_nothing():
    found = cell("no_metal2")
    for grid in SETUP.grids:
        assert all(placement.over > 0 and placement.blocked == 0 for placement in found.placements[grid])


def test_metal2_pin_blocks():
    assert counts(cell("metal2_pin"), SITE_GRID, False) == [1]


# LEAST AND GREATEST

@pytest.mark.parametrize("values", [[3, 5], [5, 3], [5, 3, 4], [4, 3, 5]])
def test_span_in_any_order(values):
    assert tracks.span(values) == (3, 5)


def test_empty_span_fails():
    with pytest.raises(TrackError):
        tracks.span([])


def test_long_bar_greatest_first_and_last():
    # The bar from 0.305 to 3.935 blocks -0.005 < x < 4.245, and 0.075 < x < 4.325 mirrored.
    found = cell("long_bar")
    assert counts(found, PLATFORM_GRID, False) == [11, 10, 10, 10, 10, 10, 10]
    assert counts(found, PLATFORM_GRID, True) == [10, 10, 10, 10, 10, 11, 10]
    row = tracks.report([found], SETUP).splitlines()[2]
    assert row == "| probe | 9 | 10 | 9 | 10 to 11 | 10 to 11 |"


@pytest.mark.parametrize("low, high", [(0, 13), (13, 0), (3, 10), (10, 3)])
def test_report_picks_least_and_greatest(low, high):
    blocked = [4] * 14
    blocked[low], blocked[high] = 2, 6
    starts = tracks.origins(PLATFORM_GRID, SETUP.site)
    placements = {SITE_GRID: [Placement(0, False, 8, 5), Placement(0, True, 8, 5)],
                  PLATFORM_GRID: [Placement(starts[number // 2], number % 2 == 1, 8, value)
                                  for number, value in enumerate(blocked)]}
    found = tracks.CellTracks("probe", 7, placements)
    assert tracks.report([found], SETUP).splitlines()[2] == "| probe | 7 | 8 | 5 | 8 | 2 to 6 |"


# HAND COUNT

def test_hold_1_hand_count():
    # Metal2 x 0.79 to 2.985. A track wire at x is blocked when x - 0.10 < 2.985 + 0.21
    # and x + 0.10 > 0.79 - 0.21, so for 0.48 < x < 3.295, and 0.065 < x < 2.88 mirrored.
    # 0.48 grid, 0 to 3.36: 0.96 1.44 1.92 2.40 2.88 blocked (0.48 and 2.88 mirrored are
    # exactly M2.b clear), 5 of 8 either way.
    # 0.42 grid, first track at 0 0.36 0.30 0.24 0.18 0.12 0.06 for origins 0 to 2.88:
    # drawn 0.84-2.94 = 6, 0.78-2.88 = 6, 0.72-3.24 = 7, 0.66-3.18 = 7, 0.60-3.12 = 7,
    # 0.54-3.06 = 7, 0.90-3.00 = 6 (0.48 clear); mirrored 0.42-2.52 = 6, 0.36-2.46 = 6,
    # 0.30-2.82 = 7, 0.24-2.76 = 7, 0.18-2.70 = 7, 0.12-2.64 = 7, 0.48-2.58 = 6 (0.06 clear).
    # Tracks over: 9 at origin 0 (both edges), 8 elsewhere.
    found = cell("ratrim_hold_1")
    assert found.sites == 7
    assert [placement.over for placement in found.placements[SITE_GRID]] == [8, 8]
    assert counts(found, SITE_GRID, False) == [5]
    assert counts(found, SITE_GRID, True) == [5]
    assert counts(found, PLATFORM_GRID, False) == [6, 6, 7, 7, 7, 7, 6]
    assert counts(found, PLATFORM_GRID, True) == [6, 6, 7, 7, 7, 7, 6]
    assert [placement.over for placement in found.placements[PLATFORM_GRID]] == [9, 9] + [8] * 12


# BAD INPUT

@pytest.mark.parametrize("case, error, message", [
    ("garbled", LefError, "garbled RECT"),
    ("off_site", TrackError, "not a whole number of sites"),
    ("double_height", TrackError, "not the row height"),
])
def test_bad_lef_fails(case, error, message):
    with pytest.raises(error, match=message):
        cell(case)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        lef.load_lef(tmp_path / "ratrim_hold_1.lef")


# COMMAND LINE

def test_command_line_prints_table(capsys):
    assert tracks.main([str(CASES / "ratrim_hold_1.lef"), str(CASES / "no_metal2.lef")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("| Cell | Sites | Tracks over, 0.48 um grid | Tracks blocked, 0.48 um grid "
                        "| Tracks over, 0.42 um grid | Tracks blocked, 0.42 um grid |")
    assert lines[2] == "| ratrim_hold_1 | 7 | 8 | 5 | 8 to 9 | 6 to 7 |"
    assert lines[3] == "| probe | 4 | 5 | 0 | 4 to 5 | 0 |"
    assert "| ratrim_hold_1 | mirrored | 6 | 6 | 7 | 7 | 7 | 7 | 6 |" in lines


@pytest.mark.parametrize("case, message", [("absent", "not found"), ("garbled", "garbled RECT")])
def test_command_line_fails_on_bad_lef(capsys, case, message):
    assert tracks.main([str(CASES / "ratrim_hold_1.lef"), str(CASES / f"{case}.lef")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
