from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit


class LefError(ValueError):
    pass


@dataclass
class Macro:
    """A macro of a LEF abstract, coordinates in nm."""
    name: str
    size: tuple = None                                  # width, height
    pins: dict = field(default_factory=dict)            # pin to [(layer, rect)]
    obstructions: dict = field(default_factory=dict)    # layer to [rect]
    antenna: dict = field(default_factory=dict)         # pin to {"gate" or "diff": um2}


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def _area(nm2):
    text = f"{nm2 / 1e6:.6f}".rstrip("0").rstrip(".")
    return text or "0"


def _rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"non-rectangular piece at {box}")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ANTENNA AREAS
# Gate area is GatPoly over Activ on the pin's net; diffusion area is the net's Activ
# outside GatPoly. Nets are traced through Cont, Metal1, Via1 and Metal2.
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
CONNECTIONS = (("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
               ("Via1", "Metal2"))


def _inside(region):
    boxes = _rects(region)
    if not boxes:
        raise ValueError("empty pin shape")
    return boxes[0].center()


def antenna_areas(layout, top, pins, kit_name="ihp-sg13g2"):
    """Gate and diffusion area in nm2 on the net of each pin, given as a Metal1 region."""
    layers = kit.layer_map(kit_name)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    found = {}
    for name in DRAWN:
        index = layout.find_layer(*layers[f"{name}.drawing"])
        found[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
    found["diffusion"] = found["Activ"] - found["GatPoly"]
    netlist.register(found["diffusion"], "diffusion")
    for first, second in CONNECTIONS:
        netlist.connect(found[first])
        netlist.connect(found[second])
        netlist.connect(found[first], found[second])
    netlist.extract_netlist()

    areas = {}
    for name, region in pins.items():
        net = netlist.probe_net(found["Metal1"], _inside(region))
        if net is None:
            raise ValueError(f"{top.name}: pin {name} lies on no Metal1 of the cell")
        poly = netlist.shapes_of_net(net, found["GatPoly"], True)
        diffusion = netlist.shapes_of_net(net, found["diffusion"], True)
        areas[name] = ((poly & found["Activ"]).area(), diffusion.merged().area())
    return areas


def directions(recipe):
    found = {}
    for pin in recipe.pins:
        kinds = {kind for _, kind in recipe.terminals(pin)}
        found[pin] = "OUTPUT" if kinds & {"d", "s"} else "INPUT"
    return found


def abstract(layout, top, recipe, template, kit_name="ihp-sg13g2"):
    """LEF text of a drawn cell: pins from the labelled pin shapes, the rest as OBS."""
    layers = kit.layer_map(kit_name)

    def region(name):
        number, datatype = layers[name]
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(top.shapes(index))

    metal1, metal2 = region("Metal1.drawing"), region("Metal2.drawing")
    pin_shapes = region("Metal1.pin").merged()
    number, datatype = layers["Metal1.text"]
    texts = []
    index = layout.find_layer(number, datatype)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y)))

    pins = {}
    for polygon in pin_shapes.each():
        names = {name for name, point in texts if polygon.inside(point)}
        if len(names) != 1:
            raise ValueError(f"{top.name}: pin shape at {polygon.bbox()} carries labels {sorted(names)}")
        name = names.pop()
        pins.setdefault(name, db.Region()).insert(polygon)

    signals = {name: shapes for name, shapes in pins.items() if name not in ("VDD", "VSS")}
    antenna = antenna_areas(layout, top, signals, kit_name)
    bbox = top.bbox_per_layer(layout.find_layer(*layers["prBoundary.boundary"]))
    width, height = bbox.width(), bbox.height()
    direction = directions(recipe)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {_um(width)} BY {_um(height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {template['row']['site']} ;"]
    covered = db.Region()
    order = list(recipe.pins) + ["VDD", "VSS"]
    for name in sorted(pins, key=lambda n: order.index(n) if n in order else len(order)):
        metal = metal1.interacting(pins[name]).merged()
        covered += metal
        lines.append(f"  PIN {name}")
        if name in ("VDD", "VSS"):
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            if name not in direction:
                raise ValueError(f"{top.name}: labelled pin {name} is not a pin of the recipe")
            lines += [f"    DIRECTION {direction[name]} ;", "    USE SIGNAL ;"]
            gate, diffusion = antenna[name]
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in _rects(metal)]
        lines += ["    END", f"  END {name}"]
    missing = set(recipe.pins) - set(pins)
    if missing:
        raise ValueError(f"{top.name}: no pin shape for {sorted(missing)}")

    obstruction = {"Metal1": metal1 - covered, "Metal2": metal2}
    if any(not r.is_empty() for r in obstruction.values()):
        lines.append("  OBS")
        for layer, shapes in obstruction.items():
            if shapes.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in _rects(shapes)]
        lines.append("  END")
    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _nm(word):
    if not kit.NUMBER.fullmatch(word):
        raise ValueError(word)
    value = float(word) * 1000
    if abs(value - round(value)) > 1e-6:
        raise ValueError(word)
    return round(value)


def read_lef(text):
    """Macros of one of our abstracts by name; refuses anything it cannot follow."""
    macros, blocks, layer, ended = {}, [], None, False

    def fail(number, why):
        raise LefError(f"line {number}: {why}")

    def numbers(number, words, what):
        try:
            return [_nm(word) for word in words]
        except ValueError:
            fail(number, f"garbled {what}")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            fail(number, "text after END LIBRARY")
        kinds = [kind for kind, _ in blocks]
        macro = macros[blocks[0][1]] if blocks else None
        if words[0] == "MACRO":
            if blocks or len(words) != 2 or words[1] in macros:
                fail(number, "misplaced MACRO")
            macros[words[1]] = Macro(words[1])
            blocks.append(("MACRO", words[1]))
        elif words[0] == "PIN":
            if kinds != ["MACRO"] or len(words) != 2 or words[1] in macro.pins:
                fail(number, "misplaced PIN")
            macro.pins[words[1]] = []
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

        # MACRO FRAME
        elif words[0] == "SIZE":
            if kinds != ["MACRO"] or macro.size is not None or len(words) != 5 or words[2] != "BY":
                fail(number, "misplaced or garbled SIZE")
            width, height = numbers(number, words[1:4:2], "SIZE")
            if width <= 0 or height <= 0:
                fail(number, "empty SIZE")
            macro.size = (width, height)
        elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            if kinds != ["MACRO", "PIN"] or len(words) not in (3, 5) or (len(words) == 5 and words[2] != "LAYER"):
                fail(number, f"misplaced or garbled {words[0]}")
            if not kit.NUMBER.fullmatch(words[1]) or float(words[1]) <= 0:
                fail(number, f"garbled {words[0]}")
            kind = "gate" if words[0] == "ANTENNAGATEAREA" else "diff"
            areas = macro.antenna.setdefault(blocks[1][1], {})
            if kind in areas:
                fail(number, f"{words[0]} twice")
            areas[kind] = float(words[1])
        elif words[0] == "ORIGIN":
            # Shapes are taken as written, which holds only for an origin at 0 0.
            if kinds != ["MACRO"] or words[1:] != ["0", "0", ";"]:
                fail(number, "misplaced ORIGIN or one other than 0 0")

        # SHAPES
        elif words[0] == "LAYER":
            if not kinds or kinds[-1] not in ("PORT", "OBS") or len(words) != 3:
                fail(number, "misplaced LAYER")
            layer = words[1]
        elif words[0] == "RECT":
            if not kinds or kinds[-1] not in ("PORT", "OBS") or layer is None or len(words) != 6:
                fail(number, "garbled RECT")
            x0, y0, x1, y1 = numbers(number, words[1:5], "RECT")
            if x0 >= x1 or y0 >= y1:
                fail(number, "empty RECT")
            if kinds[-1] == "PORT":
                macro.pins[blocks[1][1]].append((layer, (x0, y0, x1, y1)))
            else:
                macro.obstructions.setdefault(layer, []).append((x0, y0, x1, y1))
        elif kinds and kinds[-1] in ("PORT", "OBS"):
            fail(number, f"unexpected {words[0]} in {kinds[-1]}")
    if blocks:
        raise LefError(f"{' '.join(filter(None, blocks[-1]))} has no END")
    if not ended:
        raise LefError("no END LIBRARY")
    if not macros:
        raise LefError("no MACRO")
    unsized = sorted(name for name, macro in macros.items() if macro.size is None)
    if unsized:
        raise LefError(f"no SIZE for {', '.join(unsized)}")
    return macros


def load_lef(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path} cannot be read: {error}") from None
    try:
        return read_lef(text)
    except LefError as error:
        raise LefError(f"{path}: {error}") from None
