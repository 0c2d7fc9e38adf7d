import klayout.db as db

from . import kit

DBU = 0.001


def _layer(layout, layers, name):
    number, datatype = layers[name]
    return layout.layer(number, datatype)


def draw(routing, template, kit_name="ihp-sg13g2"):
    """Draw a routed cell into a new layout; returns the layout and its top cell."""
    frame = routing.frame
    layers = kit.layer_map(kit_name)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(frame.cell)
    width, height = frame.width, frame.height

    def um(value):
        return round(value * 1000)

    def box(name, x0, y0, x1, y1):
        top.shapes(_layer(layout, layers, name)).insert(db.Box(x0, y0, x1, y1))

    # ROW FRAME
    over = um(template["nwell"]["side_overhang"])
    box("NWell.drawing", -over, um(template["nwell"]["y0"]), width + over, um(template["nwell"]["y1"]))
    for shape in template["psd"]:
        over = um(shape["side_overhang"])
        box("pSD.drawing", -over, um(shape["y0"]), width + over, um(shape["y1"]))
    for side in ("vss", "vdd"):
        tap = template["taps"][side]
        box("Activ.drawing", 0, um(tap["y0"]), width, um(tap["y1"]))
    contacts = template["tap_contacts"]
    size, pitch, x = um(contacts["size"]), um(contacts["pitch"]), um(contacts["first_x"])
    rails = (um(template["rails"]["vss_y"]), um(template["rails"]["vdd_y"]))
    while x + size // 2 <= width:
        for y in rails:
            box("Cont.drawing", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        x += pitch
    box(f"{template['boundary']['layer']}.{template['boundary']['purpose']}", 0, 0, width, height)

    # DEVICES AND WIRES
    for rect in frame.activ:
        box("Activ.drawing", rect.x0, rect.y0, rect.x1, rect.y1)
    for rect in routing.shapes:
        box(f"{rect.layer}.drawing", rect.x0, rect.y0, rect.x1, rect.y1)

    # PINS AND LABELS
    pin_layer = _layer(layout, layers, f"{template['pins']['layer']}.{template['pins']['purpose']}")
    text_layer = _layer(layout, layers, f"{template['pins']['layer']}.{template['pins']['label_purpose']}")
    for pin, rects in sorted(routing.pin_shapes.items()):
        boxes = [db.Box(r.x0, r.y0, r.x1, r.y1) for r in rects]
        for polygon in db.Region(boxes).merged().each():
            top.shapes(pin_layer).insert(polygon)
            inside = [b for b in boxes if polygon.inside(b.center())]
            spot = max(inside, key=lambda b: (min(b.width(), b.height()), -b.left, -b.bottom))
            top.shapes(text_layer).insert(db.Text(pin, db.Trans(spot.center().x, spot.center().y)))
    half = um(template["rails"]["width"]) // 2
    for net, y in (("VSS", rails[0]), ("VDD", rails[1])):
        top.shapes(pin_layer).insert(db.Box(0, y - half, width, y + half))
        top.shapes(text_layer).insert(db.Text(net, db.Trans(width // 2, y)))
    return layout, top


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
