import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
COMMITTED = sorted((ROOT / "views" / "lef").glob("*.lef"))


def nm(value):
    return round(float(value) * 1000)


with open(ROOT / "tech" / "template.toml", "rb") as handle:
    TEMPLATE = tomllib.load(handle)
with open(ROOT / "tech" / "rules.toml", "rb") as handle:
    RULES = tomllib.load(handle)
PIN_LAYER = TEMPLATE["pins"]["layer"]
TRACK_PITCH = nm(TEMPLATE["pins"]["m2_pitch"])
TRACK_OFFSET = nm(TEMPLATE["pins"]["m2_offset"])
TRACK_HALF = nm(RULES["rules"]["M2.a"]) // 2     # a minimum-width Metal2 track


# LEF READER

def read_lef(text):
    """Macro name to {pin: [(layer, (x0, y0, x1, y1))]} in nm; refuses anything it cannot follow."""
    macros, blocks, layer, ended = {}, [], None, False

    def fail(number, why):
        raise ValueError(f"line {number}: {why}")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            fail(number, "text after END LIBRARY")
        kinds = [kind for kind, _ in blocks]
        if words[0] == "MACRO":
            if blocks or len(words) != 2 or words[1] in macros:
                fail(number, "misplaced MACRO")
            macros[words[1]] = {}
            blocks.append(("MACRO", words[1]))
        elif words[0] == "PIN":
            if kinds != ["MACRO"] or len(words) != 2 or words[1] in macros[blocks[0][1]]:
                fail(number, "misplaced PIN")
            macros[blocks[0][1]][words[1]] = []
            blocks.append(("PIN", words[1]))
        elif words == ["PORT"] or words == ["OBS"]:
            if kinds != (["MACRO", "PIN"] if words[0] == "PORT" else ["MACRO"]):
                fail(number, f"misplaced {words[0]}")
            blocks.append((words[0], None))
            layer = None
        elif words[0] == "END":
            if words == ["END", "LIBRARY"] and not blocks:
                ended = True
            elif len(words) == 1 and kinds and kinds[-1] in ("PORT", "OBS"):
                blocks.pop()
            elif len(words) == 2 and blocks and blocks[-1][1] == words[1]:
                blocks.pop()
            else:
                fail(number, f"unexpected {' '.join(words)}")
        elif words[-1] != ";":
            fail(number, "statement without ;")
        elif words[0] == "LAYER":
            if not kinds or kinds[-1] not in ("PORT", "OBS") or len(words) != 3:
                fail(number, "misplaced LAYER")
            layer = words[1]
        elif words[0] == "RECT":
            if not kinds or kinds[-1] not in ("PORT", "OBS") or layer is None or len(words) != 6:
                fail(number, "garbled RECT")
            try:
                x0, y0, x1, y1 = (nm(word) for word in words[1:5])
            except (ValueError, OverflowError):
                fail(number, "garbled RECT")
            if x0 >= x1 or y0 >= y1:
                fail(number, "empty RECT")
            if kinds[-1] == "PORT":
                macros[blocks[0][1]][blocks[1][1]].append((layer, (x0, y0, x1, y1)))
        elif kinds and kinds[-1] in ("PORT", "OBS"):
            fail(number, f"unexpected {words[0]} in {kinds[-1]}")
    if blocks:
        raise ValueError(f"{blocks[-1][0]} {blocks[-1][1] or ''} has no END")
    if not ended:
        raise ValueError("no END LIBRARY")
    if not macros:
        raise ValueError("no MACRO")
    return macros


# TRACK CROSSINGS

def tracks_crossed(rects):
    """Metal2 track x where the pin's metal spans the whole track width at some height."""
    if not rects:
        return []
    metal = db.Region([db.Box(*rect) for rect in rects]).merged()
    outline = metal.bbox()
    heights = sorted({y for rect in rects for y in (rect[1], rect[3])})
    crossed = set()
    # bands between successive rectangle edges, so that every piece spans its band's height
    for bottom, top in zip(heights, heights[1:]):
        band = (metal & db.Region(db.Box(outline.left, bottom, outline.right, top))).merged()
        for piece in band.each():
            box = piece.bbox()
            k = -(-(box.left + TRACK_HALF - TRACK_OFFSET) // TRACK_PITCH)
            while TRACK_OFFSET + k * TRACK_PITCH + TRACK_HALF <= box.right:
                x = TRACK_OFFSET + k * TRACK_PITCH
                if (db.Region(db.Box(x - TRACK_HALF, bottom, x + TRACK_HALF, top)) - metal).is_empty():
                    crossed.add(x)
                k += 1
    return sorted(crossed)


def pins_off_track(path):
    """(macro, pin) of every pin whose pin-layer metal crosses no Metal2 track."""
    missed = []
    for macro, pins in read_lef(Path(path).read_text()).items():
        if not pins:
            raise ValueError(f"{macro} has no pins")
        for pin, shapes in pins.items():
            if not tracks_crossed([rect for layer, rect in shapes if layer == PIN_LAYER]):
                missed.append((macro, pin))
    return missed


# COMMITTED VIEWS

def test_views_hold_lefs():
    assert COMMITTED, "views/lef holds no LEF"


@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_every_pin_crosses_a_track(path):
    assert pins_off_track(path) == []


# CHECKER LIMITS

@pytest.mark.parametrize("case, missed", [
    ("track_exact", []),
    ("track_short_left", [("probe", "A")]),
    ("track_short_right", [("probe", "A")]),
    ("track_between", [("probe", "A")]),
    ("track_joined", []),
    ("track_apart", [("probe", "A")]),
    ("track_second_pin_off", [("probe", "B")]),
    ("track_first_pin_off", [("probe", "A")]),
    ("track_metal2_only", [("probe", "A")]),
])
def test_track_crossing_at_its_limits(case, missed):
    assert pins_off_track(CASES / f"{case}.lef") == missed


def test_track_crossing_needs_one_height():
    # Each piece covers one half of the track, at heights that never meet.
    x = TRACK_OFFSET + 2 * TRACK_PITCH
    low = (x - TRACK_HALF, 0, x, 200)
    high = (x, 300, x + TRACK_HALF, 500)
    assert tracks_crossed([low, high]) == []
    assert tracks_crossed([low, (x, 195, x + TRACK_HALF, 500)]) == [x]


def test_reader_reads_a_committed_lef():
    macros = read_lef((ROOT / "views" / "lef" / "ratrim_dly_s4_1.lef").read_text())
    pins = macros["ratrim_dly_s4_1"]
    assert sorted(pins) == ["A", "VDD", "VSS", "X"]
    assert pins["A"][0] == ("Metal1", (1705, 1330, 2135, 1540))


@pytest.mark.parametrize("case", [
    "garbled_rect", "garbled_number", "unclosed_pin", "truncated", "stray_end", "no_macro", "empty_rect",
])
def test_garbled_lef_fails(case):
    with pytest.raises(ValueError):
        pins_off_track(CASES / f"{case}.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pins_off_track(tmp_path / "ratrim_dly_s4_1.lef")
