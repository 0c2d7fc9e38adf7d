from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from . import BuildError

SEED = 11
DETERMINISTIC_LIMIT = 120.0
CONFLICT_LIMIT = 4_000_000
M2_PENALTY = 1_000_000
RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str

    def grown(self, by):
        return (self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)


def _overlap(box, rect):
    return box[0] < rect.x1 and rect.x0 < box[2] and box[1] < rect.y1 and rect.y0 < box[3]


def _closer(a, b, space):
    """Euclidean distance between two rectangles below the spacing, as the DRC deck measures it."""
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return dx * dx + dy * dy < space * space


def _touching(a, b):
    """Same-layer pieces that join along an edge or overlap."""
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def _ceil5(value):
    return int(-(-value // 5) * 5)


class Rules:
    """Design rules in nm, by the kit's rule names."""

    def __init__(self, table):
        self.nm = {name: round(value * 1000) for name, value in table["rules"].items() if name != "grid"}

    def __getitem__(self, name):
        return self.nm[name]

    def space(self, layer):
        return {"GatPoly": self["Gat.b"], "Metal1": self["M1.b"], "Metal2": self["M2.b"],
                "Cont": self["Cnt.b"], "Via1": self["V1.b"]}[layer]


@dataclass
class Column:
    """A contacted diffusion region."""
    row: str
    net: str
    x: int            # contact centre
    contacts: list    # (y0, y1) of each contact
    pad: tuple        # Metal1 over the contacts, (y0, y1)


@dataclass
class Gate:
    devices: list     # one device, or an aligned PMOS and NMOS pair
    net: str
    x0: int
    x1: int
    rows: str         # "p", "n" or "pn"
    n_top: int        # top of the NMOS active under the gate
    p_bottom: int     # bottom of the PMOS active under the gate


@dataclass
class Frame:
    """Device geometry of a placed cell, before routing."""
    cell: str
    width: int
    height: int
    tracks: list      # channel track centres, bottom to top
    columns: list
    gates: list
    fixed: list       # Rect, always drawn
    activ: list       # Rect on Activ, per device
    pins: list


@dataclass
class Routing:
    frame: Frame
    shapes: list
    pin_shapes: dict                     # pin -> [Rect on Metal1]
    m2_nets: list = field(default_factory=list)


# DEVICE GEOMETRY

def build_frame(recipe, placement, rules, template):
    r = rules
    height = round(template["row"]["height"] * 1000)
    rail_half = round(template["rails"]["width"] * 500)
    nwell_y0 = round(template["nwell"]["y0"] * 1000)
    tap_vss_top = round(template["taps"]["vss"]["y1"] * 1000)
    tap_vdd_bottom = round(template["taps"]["vdd"]["y0"] * 1000)

    # Rows keep contact pads clear of the rails, and gates clear of the taps' pSD.
    pad_clear = r["M1.b"] + r["M1.c1"]
    psd_tap_top = round(max(s["y1"] for s in template["psd"] if s["y0"] < 0) * 1000)
    psd_top = round(max(s["y1"] for s in template["psd"]) * 1000)
    n_bottom = max(tap_vss_top + r["Act.b"], rail_half + pad_clear - r["Cnt.c"], psd_tap_top + r["pSD.j"])
    p_top = min(tap_vdd_bottom - r["Act.b"], height - rail_half - pad_clear + r["Cnt.c"], psd_top - r["pSD.i"])
    if p_top - max(d.w for d in recipe.devices if d.row == "p") < nwell_y0 + r["NW.c"]:
        raise BuildError(recipe.cell, "route", "the widest PMOS does not fit the PMOS row")

    # Channel tracks, each with room for a via pad. Devices sit against their rails, so the
    # channel is tallest over the narrow devices, and tracks run as low and as high as the
    # narrowest device allows; candidates that clash with a device are refused one by one.
    via_half = (r["V1.a"] + 2 * r["V1.c"]) // 2
    n_pad_top = n_bottom + min(d.w for d in recipe.devices if d.row == "n") - r["Cnt.c"] + r["M1.c1"]
    p_pad_bottom = p_top - min(d.w for d in recipe.devices if d.row == "p") + r["Cnt.c"] - r["M1.c1"]
    pitch = _ceil5(2 * via_half + r["M1.b"])
    y = _ceil5(n_pad_top + r["M1.b"] + via_half)
    tracks = []
    while y + via_half + r["M1.b"] <= p_pad_bottom:
        tracks.append(y)
        y += pitch
    if not tracks:
        raise BuildError(recipe.cell, "route", "no channel track fits between the rows")

    def band(device):
        if device.row == "n":
            return n_bottom, n_bottom + device.w
        return p_top - device.w, p_top

    fixed, activ, columns, gates = [], [], [], []
    for row in ("p", "n"):
        slots = placement.rows[row]
        for index, slot in enumerate(slots):
            device = slot.device
            low, high = band(device)
            left_gap = slot.x - (slots[index - 1].x + slots[index - 1].device.l) if index else None
            right_gap = slots[index + 1].x - (slot.x + device.l) if index + 1 < len(slots) else None
            left_shared = index and slots[index - 1].right == slot.left
            right_shared = index + 1 < len(slots) and slots[index + 1].left == slot.right

            def reach(gap, shared, neighbour):
                if not shared:
                    return r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]
                if neighbour.device.w < device.w:
                    return gap - r["Gat.d"]
                return gap

            ext_left = reach(left_gap, left_shared, slots[index - 1] if index else None)
            ext_right = reach(right_gap, right_shared, slots[index + 1] if right_shared else None)
            activ.append(Rect("Activ", slot.x - ext_left, low, slot.x + device.l + ext_right, high, device.name))
            fixed.append(Rect("GatPoly", slot.x, low - r["Gat.c"], slot.x + device.l, high + r["Gat.c"], device.gate))

        # Diffusion regions, left to right
        for index in range(len(slots) + 1):
            before = slots[index - 1] if index else None
            after = slots[index] if index < len(slots) else None
            if before and after and before.right == after.left:
                net = after.left
                if net in placement.contactless:
                    continue
                x = (before.x + before.device.l + after.x) // 2
                bands = [band(before.device), band(after.device)]
                low, high = max(b[0] for b in bands), min(b[1] for b in bands)
                regions = [(net, x, low, high)]
            else:
                regions = []
                if before:
                    regions.append((before.right, before.x + before.device.l + r["Cnt.f"] + r["Cnt.a"] // 2,
                                    *band(before.device)))
                if after:
                    regions.append((after.left, after.x - r["Cnt.f"] - r["Cnt.a"] // 2, *band(after.device)))
            for net, x, low, high in regions:
                x = x - x % 5
                room = high - low - 2 * r["Cnt.c"]
                count = max(1, (room - r["Cnt.a"]) // (r["Cnt.a"] + r["Cnt.b"]) + 1)
                used = count * r["Cnt.a"] + (count - 1) * r["Cnt.b"]
                start = low + r["Cnt.c"] + ((room - used) // 2)
                start -= start % 5
                contacts = [(start + k * (r["Cnt.a"] + r["Cnt.b"]), start + k * (r["Cnt.a"] + r["Cnt.b"]) + r["Cnt.a"])
                            for k in range(count)]
                pad = (contacts[0][0] - r["M1.c1"], contacts[-1][1] + r["M1.c1"])
                half = r["Cnt.a"] // 2
                for y0, y1 in contacts:
                    fixed.append(Rect("Cont", x - half, y0, x + half, y1, net))
                fixed.append(Rect("Metal1", x - half, pad[0], x + half, pad[1], net))
                if net == "VDD":
                    fixed.append(Rect("Metal1", x - half, pad[0], x + half, height, net))
                elif net == "VSS":
                    fixed.append(Rect("Metal1", x - half, 0, x + half, pad[1], net))
                columns.append(Column(row, net, x, contacts, pad))

    # Gate groups: aligned PMOS and NMOS gates share one poly strip
    n_slots = {s.device.name: s for s in placement.rows["n"]}
    paired = set()
    for slot in placement.rows["p"]:
        partner = next((s for s in placement.rows["n"] if s.device.name not in paired and s.x == slot.x
                        and s.device.gate == slot.device.gate and s.device.l == slot.device.l), None)
        if partner:
            paired.add(partner.device.name)
            gates.append(Gate([slot.device, partner.device], slot.device.gate, slot.x, slot.x + slot.device.l, "pn",
                              band(partner.device)[1], band(slot.device)[0]))
            fixed.append(Rect("GatPoly", slot.x, band(partner.device)[1], slot.x + slot.device.l,
                              band(slot.device)[0], slot.device.gate))
        else:
            gates.append(Gate([slot.device], slot.device.gate, slot.x, slot.x + slot.device.l, "p",
                              None, band(slot.device)[0]))
    for name, slot in n_slots.items():
        if name not in paired:
            gates.append(Gate([n_slots[name].device], slot.device.gate, slot.x, slot.x + slot.device.l, "n",
                              band(slot.device)[1], None))

    # Rails
    fixed.append(Rect("Metal1", 0, -rail_half, placement.width, rail_half, "VSS"))
    fixed.append(Rect("Metal1", 0, height - rail_half, placement.width, height + rail_half, "VDD"))
    return Frame(recipe.cell, placement.width, height, tracks, columns, gates,
                 fixed, activ, list(recipe.pins))


# CANDIDATES

@dataclass
class Option:
    net: str
    mode: tuple              # (track index, layer)
    group: str               # terminal the option serves
    x: int                   # where it meets the trunk
    rects: list
    cost: int
    literal: object = None


class Router:
    def __init__(self, frame, rules, pin_pitch, pin_offset):
        self.f = frame
        self.r = rules
        self.pin_pitch = pin_pitch
        self.pin_offset = pin_offset
        self.options = []
        self.trunks = []      # (net, mode, rect, literal)
        self.modes = {}       # net -> {mode: literal}
        half = rules["Cnt.a"] // 2
        self.half = half
        self.via_half = rules["V1.a"] // 2
        self.via_pad = (rules["V1.a"] // 2 + rules["V1.c"], rules["V1.a"] // 2 + rules["V1.c1"])
        # The kit's rule values give no Metal2 end cap over Via1 (the deck checks M2.c1 = 0.05);
        # the pad takes the kit's Via1 definition, whose Metal2 end cap equals V1.c1.
        self.m2_pad = (rules["V1.a"] // 2 + rules["M2.c"], rules["V1.a"] // 2 + rules["V1.c1"])
        self.poly_pad = half + rules["Cnt.d"]

    # nets that need the channel
    def channel_nets(self):
        nets = {}
        for column in self.f.columns:
            if column.net not in RAILS:
                nets.setdefault(column.net, {"columns": [], "gates": []})["columns"].append(column)
        for gate in self.f.gates:
            nets.setdefault(gate.net, {"columns": [], "gates": []})["gates"].append(gate)
        routed = {}
        for net, parts in nets.items():
            terminals = len(parts["columns"]) + len(parts["gates"])
            if net in RAILS or terminals > 1 or net in self.f.pins:
                routed[net] = parts
        return routed

    def via(self, x, y, net, vertical, alone=False):
        """Via1 with its Metal1 and Metal2 pads; the Metal1 end caps run along the stub."""
        side, cap = self.via_pad
        if alone:
            cap = max(cap, _ceil5(-(-self.r["M1.d"] * 1000 // (2 * side)) / 2))
        m1 = (x - side, y - cap, x + side, y + cap) if vertical else (x - cap, y - side, x + cap, y + side)
        side2, cap2 = self.m2_pad
        return [Rect("Via1", x - self.via_half, y - self.via_half, x + self.via_half, y + self.via_half, net),
                Rect("Metal1", *m1, net),
                Rect("Metal2", x - cap2, y - side2, x + cap2, y + side2, net)]

    def column_options(self, net, column, mode, group):
        y = self.f.tracks[mode[0]]
        w = self.r["M1.a"] // 2
        options = []
        if (column.row == "p" and y + w + self.r["M1.b"] > column.pad[0]) or \
                (column.row == "n" and y - w - self.r["M1.b"] < column.pad[1]):
            return []
        for shift in (0, -60, 60, -120, 120):
            x = column.x + shift
            rects = []
            if column.row == "p":
                top = column.pad[0] + self.r["M1.a"]
                rects.append(Rect("Metal1", x - w, y - w, x + w, top, net))
            else:
                bottom = column.pad[1] - self.r["M1.a"]
                rects.append(Rect("Metal1", x - w, bottom, x + w, y + w, net))
            if shift:
                low, high = sorted((x, column.x))
                y0 = column.pad[0] if column.row == "p" else column.pad[1] - self.r["M1.a"]
                rects.append(Rect("Metal1", low - w, y0, high + w, y0 + self.r["M1.a"], net))
            length = abs(y - (column.pad[0] if column.row == "p" else column.pad[1])) + 2 * abs(shift)
            if mode[1] == "Metal2":
                for vertical in (True, False):
                    options.append(Option(net, mode, group, x, rects + self.via(x, y, net, vertical), length))
            else:
                options.append(Option(net, mode, group, x, rects, length))
        return options

    def gate_options(self, net, gate, mode, group):
        y = self.f.tracks[mode[0]]
        r = self.r
        pad = self.poly_pad
        centre = (gate.x0 + gate.x1) // 2
        length = gate.x1 - gate.x0
        spots = {centre}
        for k in range(1, 8):
            spots.add(centre - 40 * k)
            spots.add(centre + 40 * k)
        if length >= 2 * pad:
            spots.update({gate.x0 + pad, gate.x1 - pad})
            for k in range(1, 12):
                spots.add(gate.x0 + pad + 100 * k)
        spots.update(self._snapped(net, y, pad))
        options = []
        for x in sorted(spots):
            x -= x % 5
            if x - pad < gate.x0 - 320 or x + pad > gate.x1 + 320:
                continue
            rects = [Rect("GatPoly", x - pad, y - pad, x + pad, y + pad, net),
                     Rect("Cont", x - self.half, y - self.half, x + self.half, y + self.half, net)]
            if gate.rows != "pn":
                strip = min(length, 2 * pad)
                left = min(max(x - pad, gate.x0), gate.x1 - strip)
                # the strip ends inside the gate's own end cap, clear of its active
                if gate.rows == "p":
                    cap_edge = gate.p_bottom - r["Gat.c"] + 5
                    if y < cap_edge:
                        rects.append(Rect("GatPoly", left, y, left + strip, cap_edge, net))
                else:
                    cap_edge = gate.n_top + r["Gat.c"] - 5
                    if y > cap_edge:
                        rects.append(Rect("GatPoly", left, cap_edge, left + strip, y, net))
                bridge_x0, bridge_x1 = min(left, x - pad), max(left + strip, x + pad)
            else:
                bridge_x0, bridge_x1 = min(gate.x0, x - pad), max(gate.x1, x + pad)
            rects.append(Rect("GatPoly", bridge_x0, y - pad, bridge_x1, y + pad, net))
            jog = max(0, gate.x0 - x, x - gate.x1)
            if mode[1] == "Metal2":
                variants = [self.via(x, y, net, vertical=False, alone=True),
                            self.via(x, y, net, vertical=True, alone=True)]
            else:
                cap = self.half + r["M1.c1"]
                variants = [[Rect("Metal1", x - cap, y - self.half, x + cap, y + self.half, net)],
                            [Rect("Metal1", x - self.half, y - cap, x + self.half, y + cap, net)]]
            for variant in variants:
                options.append(Option(net, mode, group, x, rects + variant, 2 * jog + 10))
        return options

    def _snapped(self, net, y, pad):
        """Pad centres that just clear the fixed poly and Metal1 of other nets near a track."""
        spots = set()
        cap = self.half + self.r["M1.c1"]
        for rect in self.f.fixed:
            if rect.net == net:
                continue
            if rect.layer == "GatPoly":
                reach, space = pad, self.r["Gat.b"]
            elif rect.layer == "Metal1":
                reach, space = cap, self.r["M1.b"]
            else:
                continue
            if rect.y0 - space >= y + reach or rect.y1 + space <= y - reach:
                continue
            spots.add(_ceil5(rect.x1 + space + reach))
            spots.add(rect.x0 - space - reach - (rect.x0 - space - reach) % 5)
            if rect.layer == "Metal1":
                spots.add(_ceil5(rect.x1 + space + self.half))
                spots.add(rect.x0 - space - self.half - (rect.x0 - space - self.half) % 5)
        return spots

    def rail_options(self, net, mode, group):
        """Ways for a rail net in the channel to reach its own rail."""
        y = self.f.tracks[mode[0]]
        row = "p" if net == "VDD" else "n"
        options = []
        for column in self.f.columns:
            if column.net == net and column.row == row:
                options += self.column_options(net, column, mode, group)
        w = self.r["M1.a"] // 2
        clear = self.r["M1.b"] - self.r["Cnt.f"]
        for gate in self.f.gates:
            if row not in gate.rows:
                continue
            low, high = gate.x0 + clear + w, gate.x1 - clear - w
            if high < low:
                continue
            for x in sorted({low, high} | set(range(low - low % 50 + 50, high, 50))):
                x -= x % 5
                if row == "p":
                    rect = Rect("Metal1", x - w, y - w, x + w, self.f.height, net)
                else:
                    rect = Rect("Metal1", x - w, 0, x + w, y + w, net)
                rects = [rect]
                if mode[1] == "Metal2":
                    rects += self.via(x, y, net, vertical=True)
                options.append(Option(net, mode, group, x, rects, abs(rect.y1 - rect.y0)))
        return options

    def pin_options(self, net, mode, group):
        y = self.f.tracks[mode[0]]
        side, cap = self.via_pad
        area = self.r["M1.d"] * 1000    # um2 in the table, nm2 here
        reach = max(_ceil5(-(-area // (2 * side)) / 2), cap + 5)
        options = []
        k = 0
        while True:
            x = self.pin_offset + k * self.pin_pitch
            k += 1
            if x - reach < self.r["M1.b"]:
                continue
            if x + reach > self.f.width - self.r["M1.b"]:
                break
            rects = [Rect("Metal1", x - reach, y - side, x + reach, y + side, net)]
            options.append(Option(net, mode, "pin", x, rects, 2 * reach))
        return options

    def build(self):
        model = cp_model.CpModel()
        self.model = model
        nets = self.channel_nets()
        layers = ("Metal1", "Metal2")
        objective = []
        for net in sorted(nets):
            parts = nets[net]
            modes = {}
            for t in range(len(self.f.tracks)):
                for layer in layers:
                    if layer == "Metal2" and net in self.f.pins:
                        continue
                    modes[(t, layer)] = model.NewBoolVar(f"mode_{net}_{t}_{layer}")
            model.AddExactlyOne(modes.values())
            self.modes[net] = modes
            for mode, chosen in modes.items():
                if mode[1] == "Metal2":
                    objective.append(M2_PENALTY * chosen)
                groups = {}
                for index, column in enumerate(parts["columns"]):
                    group = f"c{index}"
                    groups[group] = self.column_options(net, column, mode, group)
                for index, gate in enumerate(parts["gates"]):
                    group = f"g{index}"
                    groups[group] = self.gate_options(net, gate, mode, group)
                if net in RAILS:
                    groups["rail"] = self.rail_options(net, mode, "rail")
                if net in self.f.pins:
                    groups["pin"] = self.pin_options(net, mode, "pin")
                self._add_groups(net, mode, chosen, groups, objective)

        self._add_conflicts()
        model.Minimize(sum(objective))

    def _inside(self, rect):
        margin = {"Metal1": self.r["M1.b"], "Metal2": self.r["M2.b"], "GatPoly": self.r["Gat.b"],
                  "Cont": 0, "Via1": 0}[rect.layer]
        margin = _ceil5(margin / 2)
        return rect.x0 >= margin and rect.x1 <= self.f.width - margin

    def _add_groups(self, net, mode, chosen, groups, objective):
        model = self.model
        xs = set()
        for group, options in groups.items():
            options = [o for o in options if all(self._inside(rect) for rect in o.rects)]
            if not options:
                model.Add(chosen == 0)
                return
            groups[group] = options
            xs.update(o.x for o in options)
        xs = sorted(xs)
        index = {x: i for i, x in enumerate(xs)}
        low = model.NewIntVar(0, len(xs) - 1, f"lo_{net}_{mode}")
        high = model.NewIntVar(0, len(xs) - 1, f"hi_{net}_{mode}")
        for group, options in groups.items():
            literals = []
            for option in options:
                option.literal = model.NewBoolVar(f"opt_{net}_{group}")
                literals.append(option.literal)
                model.Add(low <= index[option.x]).OnlyEnforceIf(option.literal)
                model.Add(high >= index[option.x]).OnlyEnforceIf(option.literal)
                objective.append(option.cost * option.literal)
                self.options.append(option)
            model.Add(sum(literals) == chosen)

        y = self.f.tracks[mode[0]]
        half = (self.r["M1.a"] if mode[1] == "Metal1" else self.r["M2.a"]) // 2
        for i in range(len(xs) - 1):
            covered = model.NewBoolVar(f"cov_{net}_{mode}_{i}")
            left = model.NewBoolVar("")
            right = model.NewBoolVar("")
            model.Add(low <= i).OnlyEnforceIf(left)
            model.Add(low > i).OnlyEnforceIf(left.Not())
            model.Add(high >= i + 1).OnlyEnforceIf(right)
            model.Add(high < i + 1).OnlyEnforceIf(right.Not())
            model.AddBoolOr([left.Not(), right.Not(), chosen.Not(), covered])
            model.AddImplication(covered, chosen)
            rect = Rect(mode[1], xs[i] - half, y - half, xs[i + 1] + half, y + half, net)
            self.trunks.append((net, mode, rect, covered))
            objective.append((xs[i + 1] - xs[i]) * covered)

    def _add_conflicts(self):
        model = self.model
        pieces = [(rect, None) for rect in self.f.fixed]
        pieces += [(rect, option.literal) for option in self.options if option.literal is not None
                   for rect in option.rects]
        pieces += [(rect, literal) for _, _, rect, literal in self.trunks]
        activ = self.f.activ
        by_layer = {}
        for rect, literal in pieces:
            by_layer.setdefault(rect.layer, []).append((rect, literal))
        seen = set()
        for layer, items in by_layer.items():
            space = self.r.space(layer)
            items.sort(key=lambda item: item[0].x0)
            for i, (a, la) in enumerate(items):
                box = a.grown(space)
                for b, lb in items[i + 1:]:
                    if b.x0 >= box[2]:
                        break
                    if (la is None and lb is None) or la is lb or not _closer(a, b, space):
                        continue
                    # Chosen pieces of one net meet on its trunk, so only a near miss
                    # against a fixed shape of the same net can leave a notch.
                    if a.net == b.net and ((la is not None and lb is not None) or _touching(a, b) or self._bridged(a, b)):
                        continue
                    self._forbid(la, lb, seen)
        # poly and contacts against active of other devices
        for rect, literal in pieces:
            if literal is None or rect.layer not in ("GatPoly", "Cont"):
                continue
            space = self.r["Gat.d"] if rect.layer == "GatPoly" else self.r["Cnt.e"]
            box = rect.grown(space)
            if any(_overlap(box, a) for a in activ):
                model.Add(literal == 0)

    def _bridged(self, a, b):
        """A fixed shape of the same net fills the gap between two pieces."""
        gap = (min(a.x1, b.x1), min(a.y1, b.y1), max(a.x0, b.x0), max(a.y0, b.y0))
        gap = (min(gap[0], gap[2]), min(gap[1], gap[3]), max(gap[0], gap[2]), max(gap[1], gap[3]))
        return any(f.layer == a.layer and f.net == a.net and f.x0 <= gap[0] and f.y0 <= gap[1]
                   and f.x1 >= gap[2] and f.y1 >= gap[3] for f in self.f.fixed)

    def _forbid(self, a, b, seen):
        if a is None:
            self.model.Add(b == 0)
        elif b is None:
            self.model.Add(a == 0)
        else:
            key = (min(a.Index(), b.Index()), max(a.Index(), b.Index()))
            if key not in seen:
                seen.add(key)
                self.model.AddBoolOr([a.Not(), b.Not()])

    def solve(self):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
        solver.parameters.max_number_of_conflicts = CONFLICT_LIMIT
        status = solver.Solve(self.model)
        if status == cp_model.INFEASIBLE:
            raise BuildError(self.f.cell, "route", "infeasible")
        if status != cp_model.OPTIMAL:
            raise BuildError(self.f.cell, "route",
                             f"stopped at its limit without a proven optimum ({solver.StatusName(status)})")
        shapes = list(self.f.fixed)
        pin_shapes = {pin: [] for pin in self.f.pins}
        for option in self.options:
            if solver.Value(option.literal):
                shapes += option.rects
        for net, mode, rect, literal in self.trunks:
            if solver.Value(literal):
                shapes.append(rect)
        m2 = sorted(net for net, modes in self.modes.items()
                    for mode, literal in modes.items() if mode[1] == "Metal2" and solver.Value(literal))
        for rect in shapes:
            if rect.layer == "Metal1" and rect.net in pin_shapes:
                pin_shapes[rect.net].append(rect)
        self._check_area(shapes)
        return Routing(self.f, shapes, pin_shapes, m2)

    def _check_area(self, shapes):
        for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
            region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in shapes if r.layer == layer]).merged()
            for polygon in region.each():
                if polygon.area() < self.r[rule] * 1000:
                    raise BuildError(self.f.cell, "route", f"{layer} piece at {polygon.bbox()} is under {rule}")


def route(recipe, placement, rules_table, template):
    rules = Rules(rules_table)
    frame = build_frame(recipe, placement, rules, template)
    pitch = round(template["pins"]["m2_pitch"] * 1000)
    offset = round(template["pins"]["m2_offset"] * 1000)
    router = Router(frame, rules, pitch, offset)
    router.build()
    return router.solve()
