import argparse
import json
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

PLATFORM = "ihp-sg13g2"
MAKE_TRACKS = "make_tracks.tcl"
TRACK_OPTIONS = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")

TOLERANCE = 1e-6  # um, well below the 1 nm database unit
CELL_NAME = re.compile(r"\bsg13g2_[a-z0-9_]+\b")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)")
METALN = range(2, 6)
VIAN = range(2, 5)


class KitError(Exception):
    pass


# KIT FILES

def kit_root(kit=DEFAULT_KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so kit %r cannot be found" % kit)
    if not kit or kit in (".", "..") or Path(kit).name != kit:
        raise KitError("kit name %r is not a folder name" % kit)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError("kit %r not found under PDK_ROOT (%s)" % (kit, pdk_root))
    return root


def kit_file(kit, relative):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError("kit %r has no %s" % (kit, relative))
    return path


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise KitError("%s not found" % path) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise KitError("%s cannot be read: %s" % (path, error)) from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# LAYER MAP

def read_layer_properties(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise KitError("layer properties %s not found" % path) from None
    except (ElementTree.ParseError, OSError) as error:
        raise KitError("layer properties %s cannot be read: %s" % (path, error)) from None
    if root.tag != "layer-properties":
        raise KitError("%s is not a KLayout layer properties file" % path)

    layers = {}
    problems = []
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        numbers = re.fullmatch(r"(\d+)/(\d+)", source)
        if not re.fullmatch(r"\w+\.\w+", name) or not numbers:
            problems.append("unparsed entry (name %r, source %r)" % (name, source))
        elif name in layers:
            problems.append("%s is given twice" % name)
        else:
            layers[name] = (int(numbers[1]), int(numbers[2]))
    if problems:
        raise KitError("%s: %s" % (path, "; ".join(problems)))
    if not layers:
        raise KitError("%s lists no layers" % path)
    return layers


def layer_map(kit=DEFAULT_KIT):
    return read_layer_properties(kit_file(kit, LAYER_PROPERTIES))


# RULE VALUES

def rule_names(key):
    match = re.fullmatch(r"([A-Za-z][A-Za-z0-9]*)_([a-z][0-9]*)", key)
    if not match:
        return [key]
    prefix, suffix = match.groups()

    # Mn_ and Vn_ entries serve the Metaln and Vian decks. Via1 has its own
    # V1_ entries (V1.c differs from Vn.c), so Vn_ stands for Via2 to Via4 only.
    if prefix == "Mn":
        return ["M%d.%s" % (number, suffix) for number in METALN]
    if prefix == "Vn":
        return ["V%d.%s" % (number, suffix) for number in VIAN]
    return ["%s.%s" % (prefix, suffix)]


def read_rule_values(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError("rule values %s not found" % path) from None
    except (json.JSONDecodeError, UnicodeDecodeError, OSError) as error:
        raise KitError("rule values %s cannot be read: %s" % (path, error)) from None
    section = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(section, dict) or not section:
        raise KitError("%s has no drc_rules section" % path)

    rules = {}
    problems = []
    for key, value in section.items():
        # The kit writes some entries as text (LBE_h is "No value"). They are
        # left out, so a table naming one of them fails as a missing rule.
        if isinstance(value, str):
            continue
        if not is_number(value):
            problems.append("%s = %r is not a number" % (key, value))
            continue
        for name in rule_names(key):
            if name in rules:
                problems.append("%s is given twice" % name)
            rules[name] = float(value)
    if problems:
        raise KitError("%s: %s" % (path, "; ".join(problems)))
    return rules


def kit_rules(kit=DEFAULT_KIT):
    return read_rule_values(kit_file(kit, RULE_VALUES))


def check_rules(rules_toml, kit=DEFAULT_KIT):
    table = load_toml(rules_toml).get("rules")
    if not isinstance(table, dict) or not table:
        raise KitError("%s has no [rules] table" % rules_toml)
    kit_values = kit_rules(kit)

    problems = []
    for name, value in table.items():
        if isinstance(value, dict):
            problems.append("%s is a table, so the rule name needs quotes" % name)
        elif not is_number(value):
            problems.append("%s = %r is not a number" % (name, value))
        elif name not in kit_values:
            problems.append("%s is not a rule of kit %s" % (name, kit))
        elif abs(value - kit_values[name]) > TOLERANCE:
            problems.append("%s = %g, kit %s has %g" % (name, value, kit, kit_values[name]))
    if problems:
        raise KitError("%s disagrees with kit %s:\n  %s" % (rules_toml, kit, "\n  ".join(problems)))
    return len(table)


# LEF VIEWS

def lef_blocks(text, keyword):
    pattern = r"^\s*%s\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$" % keyword
    return {name: body for name, body in re.findall(pattern, text, re.M | re.S)}


def lef_size(body, where):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not match:
        raise KitError("%s has no SIZE statement" % where)
    try:
        return float(match[1]), float(match[2])
    except ValueError:
        raise KitError("%s has an unparsed SIZE statement" % where) from None


def lef_word(body, keyword, where):
    match = re.search(r"^\s*%s\s+(\S+)\s*;" % keyword, body, re.M)
    if not match:
        raise KitError("%s has no %s statement" % (where, keyword))
    return match[1]


def lef_number(body, keyword, where):
    word = lef_word(body, keyword, where)
    try:
        return float(word)
    except ValueError:
        raise KitError("%s has an unparsed %s statement" % (where, keyword)) from None


def read_lef(kit, relative):
    try:
        return kit_file(kit, relative).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError("kit %s: %s cannot be read: %s" % (kit, relative, error)) from None


# FLOW PLATFORM

def platform_file(name, platform=PLATFORM):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise KitError("FLOW_HOME is not set, so platform %s cannot be found" % platform)
    path = Path(flow_home) / "platforms" / platform / name
    if not path.is_file():
        raise KitError("platform %s has no %s under FLOW_HOME (%s)" % (platform, name, flow_home))
    return path


def read_make_tracks(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError("%s not found" % path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError("%s cannot be read: %s" % (path, error)) from None

    tracks = {}
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        options, values = words[2::2], words[3::2]
        if (len(words) != 2 + 2 * len(TRACK_OPTIONS) or words[0] != "make_tracks"
                or not re.fullmatch(r"\w+", words[1]) or sorted(options) != sorted(TRACK_OPTIONS)
                or not all(NUMBER.fullmatch(value) for value in values)):
            problems.append("line %d is not a make_tracks line: %s" % (number, line.strip()))
        elif words[1] in tracks:
            problems.append("line %d makes %s tracks a second time" % (number, words[1]))
        else:
            tracks[words[1]] = {option[1:]: float(value) for option, value in zip(options, values)}
    if problems:
        raise KitError("%s: %s" % (path, "; ".join(problems)))
    if not tracks:
        raise KitError("%s makes no tracks" % path)
    return tracks


def platform_tracks(platform=PLATFORM):
    return read_make_tracks(platform_file(MAKE_TRACKS, platform))


# LAYOUT MEASUREMENTS

def klayout_db():
    try:
        import klayout.db
    except ImportError:
        raise KitError("the klayout Python module is not installed") from None
    return klayout.db


def read_layout(kit):
    database = klayout_db()
    path = kit_file(kit, CELL_GDS)
    layout = database.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError("kit %s: %s cannot be read: %s" % (kit, CELL_GDS, error)) from None
    return layout


def cell_region(layout, cell, layers, name):
    database = klayout_db()
    if name not in layers:
        raise KitError("layer %s is not in the kit's layer map" % name)
    index = layout.find_layer(*layers[name])
    if index is None:
        return database.Region()
    return database.Region(cell.begin_shapes_rec(index)).merged()


def cell_texts(layout, cell, layers, name):
    database = klayout_db()
    if name not in layers:
        raise KitError("layer %s is not in the kit's layer map" % name)
    index = layout.find_layer(*layers[name])
    if index is None:
        return []
    return list(database.Texts(cell.begin_shapes_rec(index)).each())


def cut_span(span, low, high):
    bottom, top = span
    pieces = [(bottom, min(top, low)), (max(bottom, high), top)]
    return [piece for piece in pieces if piece[1] > piece[0]]


def full_width_bands(region, left, right):
    database = klayout_db()
    if region.is_empty():
        return []
    box = region.bbox()
    gaps = database.Region(database.Box(left, box.bottom, right, box.top)) - region

    # A connected gap blocks every y across its bounding box.
    spans = [(box.bottom, box.top)]
    for gap in gaps.each():
        extent = gap.bbox()
        spans = [piece for span in spans for piece in cut_span(span, extent.bottom, extent.top)]
    return sorted(spans)


def boxes(region, what):
    found = []
    for polygon in region.each():
        if not polygon.is_box():
            raise KitError("%s has a shape that is not a rectangle" % what)
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.bottom, box.left))


def side_overhang(box, width, what):
    left = -box.left
    right = box.right - width
    if left != right:
        raise KitError("%s overhangs the boundary by %d on the left and %d on the right (dbu)"
                       % (what, left, right))
    return left


def contact_row(region, bottom, top, what):
    inside = [box for box in boxes(region, what) if box.bottom >= bottom and box.top <= top]
    if len(inside) < 2:
        raise KitError("%s has %d contacts, too few for a pitch" % (what, len(inside)))
    sizes = {(box.width(), box.height()) for box in inside}
    if len(sizes) != 1 or len({size for pair in sizes for size in pair}) != 1:
        raise KitError("%s has contacts of sizes %s" % (what, sorted(sizes)))

    centres = sorted(box.center().x for box in inside)
    steps = {second - first for first, second in zip(centres, centres[1:])}
    if len(steps) != 1:
        raise KitError("%s has contact steps %s" % (what, sorted(steps)))
    return inside[0].width(), steps.pop(), centres[0]


def crosses_grid(low, high, pitch, offset):
    line = offset + ((low - offset) // pitch + 1) * pitch
    return line < high


# TEMPLATE

DRAWN = {"layer": str, "y0": float, "y1": float, "side_overhang": float, "from": str}
TAP = {"layer": str, "y0": float, "y1": float, "from": str}
TEMPLATE_KEYS = {
    "row": {"height": float, "site": str, "site_width": float, "from": str},
    "rails": {"layer": str, "width": float, "vss_y": float, "vdd_y": float, "from": str},
    "nwell": DRAWN,
    "taps.vss": TAP,
    "taps.vdd": TAP,
    "tap_contacts": {"layer": str, "size": float, "pitch": float, "first_x": float, "from": str},
    "boundary": {"layer": str, "purpose": str, "from": str},
    "pins": {"layer": str, "purpose": str, "label_purpose": str, "m2_pitch": float,
             "m2_offset": float, "from": str},
    "platform_tracks": {"layer": str, "x_pitch": float, "x_offset": float, "from": str},
}

# Tables read from the flow platform rather than from kit cells
PLATFORM_TABLES = {"platform_tracks"}


def template_tables(template):
    tables = {}
    problems = []
    taps = template.get("taps")
    if not isinstance(taps, dict):
        taps = {}
    for name in TEMPLATE_KEYS:
        if name.startswith("taps."):
            table = taps.get(name[len("taps."):])
        else:
            table = template.get(name)
        if not isinstance(table, dict):
            problems.append("[%s] is missing" % name)
        else:
            tables[name] = table
    psd = template.get("psd")
    if not isinstance(psd, list) or not psd or not all(isinstance(entry, dict) for entry in psd):
        problems.append("[[psd]] is missing")
    else:
        for number, entry in enumerate(psd):
            tables["psd.%d" % number] = entry

    known = set(TEMPLATE_KEYS) | {"taps", "psd"}
    problems += ["[%s] is not a template table" % name for name in template if name not in known]
    problems += ["[taps.%s] is not a template table" % name for name in taps
                 if "taps." + name not in TEMPLATE_KEYS]

    for name, table in tables.items():
        keys = DRAWN if name.startswith("psd.") else TEMPLATE_KEYS[name]
        for key, kind in keys.items():
            value = table.get(key)
            if kind is str and not isinstance(value, str) or kind is float and not is_number(value):
                problems.append("%s.%s is missing or not a %s"
                                % (name, key, "string" if kind is str else "number"))
        problems += ["%s.%s is not a template key" % (name, key) for key in table if key not in keys]
    return tables, problems


@dataclass
class KitViews:
    kit: str
    layers: dict
    layout: object
    sites: dict
    macros: dict
    tech_layers: dict
    platform_tracks: dict


def kit_views(kit=DEFAULT_KIT):
    layers = layer_map(kit)
    layout = read_layout(kit)
    cell_lef = read_lef(kit, CELL_LEF)
    tech_lef = read_lef(kit, TECH_LEF)
    return KitViews(kit, layers, layout, lef_blocks(cell_lef, "SITE"),
                    lef_blocks(cell_lef, "MACRO"), lef_blocks(tech_lef, "LAYER"), platform_tracks())


def compare_template(template, views):
    tables, problems = template_tables(template)
    if problems:
        raise KitError("template is malformed:\n  " + "\n  ".join(problems))
    kit = views.kit
    layers = views.layers
    layout = views.layout
    macros = views.macros
    dbu = layout.dbu

    def um(value):
        return round(value * dbu, 6)

    # LAYER NAMES
    purposes = {name: "drawing" for name in tables}
    purposes["boundary"] = tables["boundary"]["purpose"]
    purposes["pins"] = tables["pins"]["purpose"]
    for name, table in tables.items():
        if "layer" in table and "%s.%s" % (table["layer"], purposes[name]) not in layers:
            problems.append("%s: %s.%s is not in the kit's layer map"
                            % (name, table["layer"], purposes[name]))
    pins = tables["pins"]
    if "%s.%s" % (pins["layer"], pins["label_purpose"]) not in layers:
        problems.append("pins: %s.%s is not in the kit's layer map"
                        % (pins["layer"], pins["label_purpose"]))
    if problems:
        raise KitError("template disagrees with kit %s:\n  %s" % (kit, "\n  ".join(problems)))

    compared = 0

    def compare(table, key, measured, source):
        nonlocal compared
        compared += 1
        value = tables[table][key]
        if abs(value - measured) > TOLERANCE:
            problems.append("%s.%s = %g, %s has %g" % (table, key, value, source, measured))

    # TECHNOLOGY LEF
    metal2 = views.tech_layers.get("Metal2")
    try:
        if metal2 is None:
            raise KitError("technology LEF has no LAYER Metal2")
        pitch = lef_number(metal2, "PITCH", "technology LEF LAYER Metal2")
        offset = lef_number(metal2, "OFFSET", "technology LEF LAYER Metal2")
        compare("pins", "m2_pitch", pitch, "technology LEF LAYER Metal2")
        compare("pins", "m2_offset", offset, "technology LEF LAYER Metal2")
    except KitError as error:
        problems.append("pins: %s" % error)

    # FLOW PLATFORM
    platform = tables["platform_tracks"]
    source = "platform %s %s %s" % (PLATFORM, MAKE_TRACKS, platform["layer"])
    line = views.platform_tracks.get(platform["layer"])
    if line is None:
        problems.append("platform_tracks: %s has no %s line" % (MAKE_TRACKS, platform["layer"]))
    else:
        compare("platform_tracks", "x_pitch", line["x_pitch"], source)
        compare("platform_tracks", "x_offset", line["x_offset"], source)

    # CELL LEF SITE
    row = tables["row"]
    site = views.sites.get(row["site"])
    if site is None:
        problems.append("row: cell LEF has no SITE %s" % row["site"])
    else:
        try:
            site_width, site_height = lef_size(site, "cell LEF SITE %s" % row["site"])
            compare("row", "site_width", site_width, "cell LEF SITE %s" % row["site"])
            compare("row", "height", site_height, "cell LEF SITE %s" % row["site"])
        except KitError as error:
            problems.append("row: %s" % error)

    # CELL VIEWS
    boundary = "%s.%s" % (tables["boundary"]["layer"], tables["boundary"]["purpose"])
    psd_entries = sorted((name for name in tables if name.startswith("psd.")),
                         key=lambda name: tables[name]["y0"])

    def frame(cell, cell_name):
        found = boxes(cell_region(layout, cell, layers, boundary), "%s %s" % (cell_name, boundary))
        if len(found) != 1 or found[0].left != 0 or found[0].bottom != 0:
            raise KitError("%s needs one %s box with its corner at the origin" % (cell_name, boundary))
        return found[0]

    def drawn(table, cell):
        return cell_region(layout, cell, layers, "%s.drawing" % tables[table]["layer"])

    def two_bands(table, cell, cell_name, width):
        bands = full_width_bands(drawn(table, cell), 0, width)
        if len(bands) != 2:
            raise KitError("%s has %d full-width %s bands, not two"
                           % (cell_name, len(bands), tables[table]["layer"]))
        return bands

    def measure(name, cell, cell_name):
        table = tables[name]
        box = frame(cell, cell_name)
        width = box.right
        source = "%s %s" % (cell_name, table.get("layer", boundary))

        if name == "row":
            compare(name, "height", um(box.height()), "%s %s" % (cell_name, boundary))
            macro = macros.get(cell_name)
            if macro is None:
                raise KitError("cell LEF has no MACRO %s" % cell_name)
            where = "cell LEF MACRO %s" % cell_name
            if lef_word(macro, "SITE", where) != table["site"]:
                raise KitError("%s is not placed on SITE %s" % (where, table["site"]))
            macro_width, macro_height = lef_size(macro, where)
            if abs(macro_width - um(width)) > TOLERANCE or abs(macro_height - um(box.height())) > TOLERANCE:
                raise KitError("%s SIZE differs from its %s" % (where, boundary))
            site_width = round(table["site_width"] / dbu)
            if site_width <= 0 or width % site_width:
                raise KitError("%s width %g is not a whole number of sites" % (cell_name, um(width)))

        elif name == "rails":
            vss, vdd = two_bands(name, cell, cell_name, width)
            if vss[1] - vss[0] != vdd[1] - vdd[0]:
                raise KitError("%s has VSS and VDD rails of unequal width" % cell_name)
            compare(name, "width", um(vss[1] - vss[0]), source)
            compare(name, "vss_y", um((vss[0] + vss[1]) / 2), source)
            compare(name, "vdd_y", um((vdd[0] + vdd[1]) / 2), source)

        elif name == "nwell":
            found = boxes(drawn(name, cell), source)
            if len(found) != 1:
                raise KitError("%s has %d %s shapes, not one" % (cell_name, len(found), table["layer"]))
            compare(name, "y0", um(found[0].bottom), source)
            compare(name, "y1", um(found[0].top), source)
            compare(name, "side_overhang", um(side_overhang(found[0], width, source)), source)

        elif name.startswith("psd."):
            found = boxes(drawn(name, cell), source)
            if len(found) != len(psd_entries):
                raise KitError("%s has %d %s shapes, template has %d"
                               % (cell_name, len(found), table["layer"], len(psd_entries)))
            shape = found[psd_entries.index(name)]
            compare(name, "y0", um(shape.bottom), source)
            compare(name, "y1", um(shape.top), source)
            compare(name, "side_overhang", um(side_overhang(shape, width, source)), source)

        elif name.startswith("taps."):
            band = two_bands(name, cell, cell_name, width)[0 if name == "taps.vss" else 1]
            compare(name, "y0", um(band[0]), source)
            compare(name, "y1", um(band[1]), source)

        elif name == "tap_contacts":
            contacts = drawn(name, cell)
            rows = {contact_row(contacts, bottom, top, "%s tap row" % source)
                    for bottom, top in two_bands("taps.vss", cell, cell_name, width)}
            if len(rows) != 1:
                raise KitError("%s has unequal contact rows in its VSS and VDD taps" % cell_name)
            size, pitch, first_x = rows.pop()
            compare(name, "size", um(size), source)
            compare(name, "pitch", um(pitch), source)
            compare(name, "first_x", um(first_x), source)

        elif name == "pins":
            pins = cell_region(layout, cell, layers, "%s.%s" % (table["layer"], table["purpose"]))
            labels = cell_texts(layout, cell, layers, "%s.%s" % (table["layer"], table["label_purpose"]))
            if pins.is_empty() or not labels:
                raise KitError("%s has no labelled %s pins" % (cell_name, table["layer"]))
            for label in labels:
                if not any(polygon.inside(label.position()) for polygon in pins.each()):
                    raise KitError("%s label %s is off its pin" % (cell_name, label.string))
            pitch = round(table["m2_pitch"] / dbu)
            offset = round(table["m2_offset"] / dbu)
            if pitch <= 0:
                raise KitError("pins.m2_pitch must be positive")
            for polygon in pins.each():
                extent = polygon.bbox()
                if extent.width() < width and not crosses_grid(extent.left, extent.right, pitch, offset):
                    raise KitError("%s pin at %s crosses no Metal2 track" % (cell_name, extent))

    for name, table in tables.items():
        cells = CELL_NAME.findall(table["from"])

        # A platform table is compared above and no cell is measured for it, so its
        # from must name the platform file and no kit cell.
        if name in PLATFORM_TABLES:
            if MAKE_TRACKS not in table["from"] or PLATFORM not in table["from"]:
                problems.append("%s: from does not name %s of platform %s" % (name, MAKE_TRACKS, PLATFORM))
            if cells:
                problems.append("%s: from names kit cells, but the table is read from platform %s"
                                % (name, PLATFORM))
            continue

        if not cells:
            problems.append("%s: from names no kit cell" % name)
        for cell_name in cells:
            if not layout.has_cell(cell_name):
                problems.append("%s: kit has no cell %s" % (name, cell_name))
                continue
            try:
                measure(name, layout.cell(cell_name), cell_name)
            except KitError as error:
                problems.append("%s: %s" % (name, error))

    if problems:
        raise KitError("template disagrees with kit %s:\n  %s" % (kit, "\n  ".join(problems)))
    return compared


def check_template(template_toml, kit=DEFAULT_KIT):
    template = load_toml(template_toml)
    return compare_template(template, kit_views(kit))


# COMMAND LINE

def check(rules_toml, template_toml, kit=DEFAULT_KIT):
    # The template is compared even when the rule table fails, so one run names every
    # difference. A fault of the kit itself stops both and is given once.
    counts = []
    problems = []
    for compare, path in ((check_rules, rules_toml), (check_template, template_toml)):
        try:
            counts.append(compare(path, kit))
        except KitError as error:
            if str(error) not in problems:
                problems.append(str(error))
    if problems:
        raise KitError("\n".join(problems))
    return tuple(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-kit",
                                     description="Compare the rule table and the row template with the kit.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="compare both files with the kit under PDK_ROOT")
    checking.add_argument("rules", help="rule table (tech/rules.toml)")
    checking.add_argument("template", help="row template (tech/template.toml)")
    checking.add_argument("--kit", default=DEFAULT_KIT, help="kit folder under PDK_ROOT (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        rules, values = check(arguments.rules, arguments.template, arguments.kit)
    except KitError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("kit %s: %d rules and %d template values agree" % (arguments.kit, rules, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
