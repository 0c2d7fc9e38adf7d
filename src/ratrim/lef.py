import klayout.db as db

from . import kit


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def _rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"non-rectangular piece at {box}")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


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
