import bisect
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from ortools.sat.python import cp_model

from . import BuildError

SEED = 11
DETERMINISTIC_LIMIT = 120.0
CONFLICT_LIMIT = 4_000_000
M2_PENALTY = 1_000_000
JUMPER_COST = 100_000  # a vertical Metal2 jumper, preferred to a Metal2 trunk across the cell
RAIL_STEP = 50
PAD_SHIFT = 60        # most a gate contact may sit off its track
CUTS = ("Cont", "Via1")
EUCLIDEAN = db.Metrics.Euclidian
RAILS = ("VDD", "VSS")


class NoRoute(BuildError):
    """The track assignment found no routing at this placement. It keeps the router's model,
    so that a proof about this placement need not build it again."""

    def __init__(self, cell, reason, model=None):
        super().__init__(cell, "route", reason)
        self.reason = reason
        self.model = model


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


class Keepout(Rect):
    """Metal2 pads of the Via1 positions on a pin. Never drawn; another net's Metal2 must keep
    M2.b from it."""


def via_pads(rects, via_pad, m2_pad, grid=5):
    """Metal2 pads of every Via1 whose Metal1 pad fits wholly on the given Metal1, in both
    orientations of the kit's single-cut Via1 definitions, as Keepout boxes of the first
    rect's net. Via centres are taken on the manufacturing grid."""
    if not rects:
        return []
    net = rects[0].net
    if any(value % grid for r in rects for value in (r.x0, r.y0, r.x1, r.y1)):
        raise ValueError(f"Metal1 of {net} is off the {grid} nm grid")
    x0, y0 = min(r.x0 for r in rects), min(r.y0 for r in rects)
    x1, y1 = max(r.x1 for r in rects), max(r.y1 for r in rects)
    covered = np.zeros(((x1 - x0) // grid, (y1 - y0) // grid), dtype=np.int32)
    for r in rects:
        covered[(r.x0 - x0) // grid:(r.x1 - x0) // grid, (r.y0 - y0) // grid:(r.y1 - y0) // grid] = 1
    total = np.zeros((covered.shape[0] + 1, covered.shape[1] + 1), dtype=np.int64)
    total[1:, 1:] = covered.cumsum(0).cumsum(1)
    side, cap = via_pad
    pads = db.Region()
    for half_x, half_y in {(cap, side), (side, cap)}:
        hx, hy = half_x // grid, half_y // grid
        if 2 * hx > covered.shape[0] or 2 * hy > covered.shape[1]:
            continue
        # grid points i, j are centres x0 + i * grid, y0 + j * grid
        i = np.arange(hx, covered.shape[0] - hx + 1)
        j = np.arange(hy, covered.shape[1] - hy + 1)
        inside = (total[np.ix_(i + hx, j + hy)] - total[np.ix_(i - hx, j + hy)]
                  - total[np.ix_(i + hx, j - hy)] + total[np.ix_(i - hx, j - hy)]) == 4 * hx * hy
        for column in range(inside.shape[1]):
            y = y0 + int(j[column]) * grid
            runs = np.flatnonzero(np.diff(np.concatenate(([0], inside[:, column].astype(np.int8), [0]))))
            for start, stop in zip(runs[::2], runs[1::2]):
                left, right = x0 + int(i[start]) * grid, x0 + int(i[stop - 1]) * grid
                for pad_x, pad_y in {(m2_pad[1], m2_pad[0]), (m2_pad[0], m2_pad[1])}:
                    pads.insert(db.Box(left - pad_x, y - pad_y, right + pad_x, y + pad_y))
    boxes = pads.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    found = [Keepout("Metal2", b.left, b.bottom, b.right, b.top, net) for b in (p.bbox() for p in boxes.each())]
    return sorted(found, key=lambda r: (r.y0, r.x0, r.y1, r.x1))


def _overlap(box, rect):
    return box[0] < rect.x1 and rect.x0 < box[2] and box[1] < rect.y1 and rect.y0 < box[3]


def _closer(a, b, space):
    """Euclidean distance between two rectangles below the spacing, as the DRC deck measures it."""
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return dx * dx + dy * dy < space * space


def _joined(a, b):
    """Two pieces that overlap, one running into the other across its whole width or
    height; their union is a cross, tee or ell with no notch and no neck."""
    if min(a.x1, b.x1) <= max(a.x0, b.x0) or min(a.y1, b.y1) <= max(a.y0, b.y0):
        return False
    return ((a.x0 <= b.x0 and b.x1 <= a.x1) or (b.x0 <= a.x0 and a.x1 <= b.x1)
            or (a.y0 <= b.y0 and b.y1 <= a.y1) or (b.y0 <= a.y0 and a.y1 <= b.y1))


def _alone_cap(rules, side, cap):
    """End cap of a via's Metal1, 2 * side wide, long enough to meet M1.d with nothing joined."""
    return max(cap, _ceil5(-(-rules["M1.d"] * 1000 // (2 * side)) / 2))


def _pad_level(column):
    """Middle of a column's contact pad, on the 5 nm grid."""
    level = (column.pad[0] + column.pad[1]) // 2
    return level - level % 5


def _ceil5(value):
    return int(-(-value // 5) * 5)


def _codes(values):
    """Each value as the number of its first appearance."""
    table = {}
    return np.array([table.setdefault(value, len(table)) for value in values], dtype=np.int64)


class Rules:
    """Design rules in nm, by the kit's rule names."""

    def __init__(self, table):
        self.nm = {name: round(value * 1000) for name, value in table["rules"].items() if name != "grid"}

    def __getitem__(self, name):
        return self.nm[name]

    def width(self, layer):
        return self[self.width_rule(layer)]

    def space(self, layer):
        return self[self.space_rule(layer)]

    @staticmethod
    def width_rule(layer):
        return {"GatPoly": "Gat.a", "Metal1": "M1.a", "Metal2": "M2.a", "Cont": "Cnt.a", "Via1": "V1.a"}[layer]

    @staticmethod
    def space_rule(layer):
        return {"GatPoly": "Gat.b", "Metal1": "M1.b", "Metal2": "M2.b", "Cont": "Cnt.b", "Via1": "V1.b"}[layer]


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
    tracks: list      # channel track centres, bottom to top, then the row tracks
    columns: list
    gates: list
    fixed: list       # Rect, always drawn
    activ: list       # Rect on Activ, per device
    pins: list
    row_tracks: dict = field(default_factory=dict)    # track index -> "p" or "n"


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

    # One Metal2 track over each row, through the contact pads of its narrowest device, for
    # nets that only join diffusions of that row. The via's Metal1 keeps clear of the rail.
    side = r["V1.a"] // 2 + r["V1.c"]
    cap = _alone_cap(r, side, r["V1.a"] // 2 + r["V1.c1"])
    p_pad_top = p_top - r["Cnt.c"] + r["M1.c1"]
    n_pad_bottom = n_bottom + r["Cnt.c"] - r["M1.c1"]
    p_row = min((p_pad_bottom + p_pad_top) // 2, height - rail_half - r["M1.b"] - cap)
    n_row = max((n_pad_bottom + n_pad_top) // 2, rail_half + r["M1.b"] + cap)
    row_tracks = {len(tracks): "n", len(tracks) + 1: "p"}
    tracks += [_ceil5(n_row), p_row - p_row % 5]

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
                 fixed, activ, list(recipe.pins), row_tracks)


# CANDIDATES

@dataclass(eq=False)
class Option:
    """Shapes that connect one terminal to its net's trunk, or one segment of a trunk."""
    net: str
    mode: tuple              # (track index, layer)
    group: str               # terminal the option serves, or "trunk"
    x: int                   # where it meets the trunk
    rects: list
    cost: int
    literal: object = None
    end: int = None          # right end of a trunk segment
    index: int = -1
    keepout: list = field(default_factory=list)    # Via1 pads on a pin's Metal1, never drawn
    needs_trunk: bool = False                      # its Metal1 meets M1.d only with a trunk drawn

    @property
    def reach(self):
        """The span of trunk that this option surely draws or needs."""
        return self.x, self.x if self.end is None else self.end


@dataclass(eq=False)
class Trunk:
    """The trunk of one net in one mode: segments between the x of its options."""
    net: str
    mode: tuple
    y: int
    half: int
    xs: list
    point: object                                     # low == high, no trunk drawn
    segments: list = field(default_factory=list)      # Option of each segment
    left: list = field(default_factory=list)          # low <= i
    right: list = field(default_factory=list)         # high >= i + 1

    def clash(self, rect, space):
        """First and last segment that come closer to a rectangle than the spacing, or None."""
        dy = max(0, rect.y0 - (self.y + self.half), (self.y - self.half) - rect.y1)
        if dy >= space:
            return None
        reach = math.isqrt(space * space - dy * dy - 1)
        first = bisect.bisect_left(self.xs, rect.x0 - reach - self.half, 1) - 1
        last = bisect.bisect_right(self.xs, rect.x1 + reach + self.half, 0, len(self.xs) - 1) - 1
        if first > last or first >= len(self.segments) or last < 0:
            return None
        return first, last


class Router:
    def __init__(self, frame, rules, pin_pitch, pin_offset, layers=("Metal1", "Metal2")):
        self.f = frame
        self.layers = layers
        self.r = rules
        self.pin_pitch = pin_pitch
        self.pin_offset = pin_offset
        self.options = []
        self.trunks = []      # Trunk of each net and mode that has segments
        self.modes = {}       # net -> {mode: literal}
        self.joins = {}       # outcome of each join check, by its shapes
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
            cap = _alone_cap(self.r, side, cap)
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
        if mode[1] == "Metal2":
            options.append(self._drop(net, column, mode, group))
        elif "Metal2" in self.layers and net not in self.f.pins:
            options.append(self._jumper(net, column, mode, group))
        return options

    def _jumper(self, net, column, mode, group):
        """A vertical Metal2 jumper from a via on the contact pad to a via on the net's Metal1
        trunk. It crosses the Metal1 trunks of other nets in between and blocks one or two
        vertical Metal2 tracks of a block, where a Metal2 trunk would block every track it spans."""
        y = self.f.tracks[mode[0]]
        x = column.x
        level = _pad_level(column)
        side, cap = self.via_pad
        alone = _alone_cap(self.r, side, cap)
        side2, cap2 = self.m2_pad
        cut = self.via_half
        rects = [Rect("Via1", x - cut, level - cut, x + cut, level + cut, net),
                 Rect("Metal1", x - side, level - alone, x + side, level + alone, net),
                 Rect("Via1", x - cut, y - cut, x + cut, y + cut, net),
                 Rect("Metal1", x - cap, y - side, x + cap, y + side, net),
                 Rect("Metal2", x - side2, min(level, y) - cap2, x + side2, max(level, y) + cap2, net)]
        return Option(net, mode, group, x, rects, JUMPER_COST + abs(y - level), needs_trunk=True)

    def _drop(self, net, column, mode, group, level=None):
        """A Metal2 trunk reaching down or up to a via on the contact pad itself, which leaves
        the channel's Metal1 at this column free for other nets."""
        y = self.f.tracks[mode[0]]
        x = column.x
        if level is None:
            level = _pad_level(column)
        side, cap = self.via_pad
        # a short pad may lie wholly inside the via's Metal1, which must then carry M1.d alone
        cap = _alone_cap(self.r, side, cap)
        side2, cap2 = self.m2_pad
        rects = [Rect("Via1", x - self.via_half, level - self.via_half, x + self.via_half, level + self.via_half, net),
                 Rect("Metal1", x - side, level - cap, x + side, level + cap, net),
                 Rect("Metal2", x - side2, min(level - cap2, y - side2), x + side2, max(level + cap2, y + side2), net)]
        return Option(net, mode, group, x, rects, abs(y - level) + 40)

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
            jog = max(0, gate.x0 - x, x - gate.x1)
            for level in self._pad_levels(net, x, y, pad):
                rects = [Rect("GatPoly", x - pad, level - pad, x + pad, level + pad, net),
                         Rect("Cont", x - self.half, level - self.half, x + self.half, level + self.half, net)]
                cap = self.half + r["M1.c1"]
                landings = [[Rect("Metal1", x - cap, level - self.half, x + cap, level + self.half, net)],
                            [Rect("Metal1", x - self.half, level - cap, x + self.half, level + cap, net)]]
                if mode[1] == "Metal2":
                    vias = [self.via(x, y, net, vertical=False, alone=True),
                            self.via(x, y, net, vertical=True, alone=True)]
                    metal = vias if level == y else [via + landing for via, landing in zip(vias, landings)]
                else:
                    metal = landings
                for strip in self._strips(gate, x, level, net):
                    for variant in metal:
                        options.append(Option(net, mode, group, x, rects + strip + variant, 2 * jog + 10 + abs(level - y)))
        return options

    def _pad_levels(self, net, x, y, pad):
        """The track's own height for a gate contact, and the nearest heights within PAD_SHIFT that
        clear an active, or another net's poly, which the pad at track height would come too
        close to. The contact's Metal1 still overlaps the trunk at every such height."""
        blockers = [(activ, max(self.r["Gat.d"] + pad, self.r["Cnt.e"] + self.half)) for activ in self.f.activ]
        blockers += [(poly, self.r["Gat.b"] + pad) for poly in self.fixed_by_layer.get("GatPoly", []) if poly.net != net]
        levels = [y]
        for shape, clear in blockers:
            if shape.x1 + clear <= x - pad or shape.x0 - clear >= x + pad:
                continue
            if shape.y1 <= y and 0 < shape.y1 + clear - y <= PAD_SHIFT:
                levels.append(_ceil5(shape.y1 + clear))
            elif shape.y0 >= y and 0 < y - (shape.y0 - clear) <= PAD_SHIFT:
                level = shape.y0 - clear
                levels.append(level - level % 5)
        return sorted(set(levels), key=lambda level: (abs(level - y), level))

    def _strips(self, gate, x, y, net):
        """Poly from a gate to its contact pad at (x, y): a strip down or up from the gate's
        end cap, and a bridge along the track as tall as the pad."""
        pad = self.poly_pad
        if gate.rows == "pn":
            return [[Rect("GatPoly", min(gate.x0, x - pad), y - pad, max(gate.x1, x + pad), y + pad, net)]]
        length = gate.x1 - gate.x0
        wide = min(length, 2 * pad)
        lefts = {min(max(x - pad, gate.x0), gate.x1 - wide): wide}
        # A long gate also offers a narrow strip at either end, which leaves the rest of
        # the gate's width to a neighbouring strip or wire.
        narrow = self.r["Gat.a"]
        if length > wide:
            lefts.setdefault(gate.x0, narrow)
            lefts.setdefault(gate.x1 - narrow, narrow)
        found = []
        for left, width in sorted(lefts.items()):
            rects = []
            # the strip ends inside the gate's own end cap, clear of its active
            if gate.rows == "p":
                cap_edge = gate.p_bottom - self.r["Gat.c"] + 5
                if y < cap_edge:
                    rects.append(Rect("GatPoly", left, y, left + width, cap_edge, net))
            else:
                cap_edge = gate.n_top + self.r["Gat.c"] - 5
                if y > cap_edge:
                    rects.append(Rect("GatPoly", left, cap_edge, left + width, y, net))
            rects.append(Rect("GatPoly", min(left, x - pad), y - pad, max(left + width, x + pad), y + pad, net))
            found.append(rects)
        return found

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
        for low, high in self._corridors(row):
            for x in sorted({low, high} | set(range(low - low % RAIL_STEP + RAIL_STEP, high, RAIL_STEP))):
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

    def _corridors(self, row):
        """Stretches of x where a Metal1 strip can cross a row, clear of its contact pads."""
        w = self.r["M1.a"] // 2
        space = self.r["M1.b"]
        margin = _ceil5(space / 2) + w
        blocked = sorted((c.x - self.half - space - w, c.x + self.half + space + w)
                         for c in self.f.columns if c.row == row)
        found, start = [], margin
        for low, high in blocked:
            if low >= start:
                found.append((start, low))
            start = max(start, high)
        if start <= self.f.width - margin:
            found.append((start, self.f.width - margin))
        return [(_ceil5(low), high - high % 5) for low, high in found if _ceil5(low) <= high - high % 5]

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
        self.index_fixed()
        # Nets go into the model in the order the frame meets them, never by name, so that a
        # renamed net gives the same model and the same layout.
        nets = self.channel_nets()
        layers = self.layers
        objective = []
        for net in nets:
            parts = nets[net]
            modes = {}
            rows = {column.row for column in parts["columns"]}
            for t in range(len(self.f.tracks)):
                for layer in layers:
                    if layer == "Metal2" and net in self.f.pins:
                        continue
                    if t in self.f.row_tracks and (layer != "Metal2" or parts["gates"] or net in RAILS
                                                   or net in self.f.pins or rows != {self.f.row_tracks[t]}):
                        continue
                    modes[(t, layer)] = model.NewBoolVar(f"mode_{net}_{t}_{layer}")
            model.AddExactlyOne(modes.values())
            self.modes[net] = modes
            for mode, chosen in modes.items():
                if mode[1] == "Metal2":
                    objective.append(M2_PENALTY * chosen)
                if mode[0] in self.f.row_tracks:
                    y = self.f.tracks[mode[0]]
                    groups = {f"c{index}": [self._drop(net, column, mode, f"c{index}", level=y)]
                              for index, column in enumerate(parts["columns"]) if column.pad[0] <= y <= column.pad[1]}
                    if len(groups) < len(parts["columns"]):
                        model.Add(chosen == 0)
                        continue
                    self._add_groups(net, mode, chosen, groups, objective)
                    continue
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

    def index_fixed(self):
        """Fixed shapes by layer, and the Via1 pads on the fixed Metal1 of every signal pin."""
        self.fixed_by_layer = {}
        for rect in self.f.fixed:
            self.fixed_by_layer.setdefault(rect.layer, []).append(rect)
        self.keepouts = {}
        self.fixed_keepout = []
        for pin in self.f.pins:
            self.fixed_keepout += self._pin_pads([r for r in self.f.fixed if r.net == pin and r.layer == "Metal1"])

    def _inside(self, rect):
        margin = {"Metal1": self.r["M1.b"], "Metal2": self.r["M2.b"], "GatPoly": self.r["Gat.b"],
                  "Cont": 0, "Via1": 0}[rect.layer]
        margin = _ceil5(margin / 2)
        return rect.x0 >= margin and rect.x1 <= self.f.width - margin

    def _fits(self, option):
        """An option that clears the cell's sides, the active of the devices and every fixed shape."""
        if not all(self._inside(rect) for rect in option.rects):
            return False
        for rect in option.rects:
            if rect.layer in ("GatPoly", "Cont"):
                space = self.r["Gat.d"] if rect.layer == "GatPoly" else self.r["Cnt.e"]
                grown = rect.grown(space)
                if any(_overlap(grown, a) for a in self.f.activ):
                    return False
            if not self._clear_of_fixed(rect, option):
                return False
        return True

    def _clear_of_fixed(self, rect, option):
        space = self.r.space(rect.layer)
        near = rect.grown(space)
        for fixed in self.fixed_by_layer.get(rect.layer, []):
            if not _overlap(near, fixed) or not _closer(rect, fixed, space):
                continue
            if fixed.net != rect.net or not self._may_join(rect, fixed, option, None):
                return False
        if rect.layer == "Metal2":
            for pad in self.fixed_keepout:
                if pad.net != rect.net and _closer(rect, pad, space):
                    return False
        return True

    def _pin_pads(self, metal1):
        """Via1 Metal2 pads on a pin's Metal1 that lies in one piece with the given shapes."""
        if not metal1:
            return []
        net = metal1[0].net
        near = (min(r.x0 for r in metal1), min(r.y0 for r in metal1), max(r.x1 for r in metal1),
                max(r.y1 for r in metal1))
        shapes = set(metal1) | {r for r in self.fixed_by_layer.get("Metal1", [])
                                if r.net == net and _overlap(near, r)}
        key = frozenset(shapes)
        if key not in self.keepouts:
            self.keepouts[key] = via_pads(list(shapes), self.via_pad, self.m2_pad)
        return self.keepouts[key]

    def _may_join(self, a, b, option_a, option_b):
        """Two pieces of one net closer than the spacing: a cut only with its own square,
        any other layer where the pieces join or leave no fault with what surely lies beside them."""
        if a.layer in CUTS:
            return a == b
        return _joined(a, b) or self._clean_join(a.layer, a, b, option_a, option_b)

    def _add_groups(self, net, mode, chosen, groups, objective):
        model = self.model
        xs = set()
        for group, options in groups.items():
            options = [o for o in options if self._fits(o)]
            if not options:
                model.Add(chosen == 0)
                return
            groups[group] = options
            xs.update(o.x for o in options)
        xs = sorted(xs)
        index = {x: i for i, x in enumerate(xs)}
        low = model.NewIntVar(0, len(xs) - 1, f"lo_{net}_{mode}")
        high = model.NewIntVar(0, len(xs) - 1, f"hi_{net}_{mode}")
        # low == high draws no trunk at all
        point = model.NewBoolVar(f"point_{net}_{mode}")
        model.Add(low == high).OnlyEnforceIf(point)
        model.Add(low != high).OnlyEnforceIf(point.Not())
        for group, options in groups.items():
            literals = []
            for option in options:
                option.literal = model.NewBoolVar(f"opt_{net}_{group}")
                literals.append(option.literal)
                model.Add(low <= index[option.x]).OnlyEnforceIf(option.literal)
                model.Add(high >= index[option.x]).OnlyEnforceIf(option.literal)
                if option.needs_trunk:
                    model.AddImplication(option.literal, point.Not())
                if net in self.f.pins:
                    option.keepout = self._pin_pads([r for r in option.rects if r.layer == "Metal1"])
                objective.append(option.cost * option.literal)
                self.options.append(option)
            model.Add(sum(literals) == chosen)

        y = self.f.tracks[mode[0]]
        half = (self.r["M1.a"] if mode[1] == "Metal1" else self.r["M2.a"]) // 2
        trunk = Trunk(net, mode, y, half, xs, point)
        for i in range(len(xs) - 1):
            covered = model.NewBoolVar(f"cov_{net}_{mode}_{i}")
            left = model.NewBoolVar(f"left_{net}_{mode}_{i}")      # low <= i
            right = model.NewBoolVar(f"right_{net}_{mode}_{i}")    # high >= i + 1
            model.Add(low <= i).OnlyEnforceIf(left)
            model.Add(low > i).OnlyEnforceIf(left.Not())
            model.Add(high >= i + 1).OnlyEnforceIf(right)
            model.Add(high < i + 1).OnlyEnforceIf(right.Not())
            model.AddBoolOr([left.Not(), right.Not(), chosen.Not(), covered])
            model.AddImplication(covered, chosen)
            model.AddImplication(covered, left)
            model.AddImplication(covered, right)
            rect = Rect(mode[1], xs[i] - half, y - half, xs[i + 1] + half, y + half, net)
            segment = Option(net, mode, "trunk", xs[i], [rect], 0, covered, xs[i + 1])
            if not self._clear_of_fixed(rect, segment):
                model.Add(covered == 0)
            trunk.segments.append(segment)
            trunk.left.append(left)
            trunk.right.append(right)
            objective.append((xs[i + 1] - xs[i]) * covered)
        if trunk.segments:
            self.trunks.append(trunk)

    def _add_conflicts(self):
        """Pairs of chosen pieces that would break a spacing, notch or width rule. Fixed shapes
        were settled when the options were made. A trunk is checked as the span between its
        ends, so one clause covers every segment that a piece would clash with."""
        model = self.model
        options = self.options
        segments = [segment for trunk in self.trunks for segment in trunk.segments]
        choices = options + segments
        for index, option in enumerate(choices):
            option.index = index
        count = len(choices)

        # PIECE AGAINST PIECE
        # Pieces of two nets clash wherever they come too close. Pieces of one net in one mode
        # may join, which only the join check can tell, so those pairs are left to it.
        net = _codes(option.net for option in choices)
        mode = _codes(option.mode for option in choices)
        group = _codes(option.group for option in choices)
        trunk = np.array([option.group == "trunk" for option in choices], dtype=bool)
        clauses = set()
        joins = []
        for items, first, second in self._near(choices):
            owner = np.array([option.index for _, option in items], dtype=np.int64)
            virtual = np.array([isinstance(rect, Keepout) for rect, _ in items], dtype=bool)
            a, b = owner[first], owner[second]
            apart = a != b
            other = net[a] != net[b]
            # a pad on a pin only stands against pieces that are drawn
            drawn = ~virtual[first] & ~virtual[second]
            clash = apart & other & ~trunk[a] & ~trunk[b] & ~(virtual[first] & virtual[second])
            clauses.update((np.minimum(a, b)[clash] * count + np.maximum(a, b)[clash]).tolist())
            # one net takes one mode, and one option from each group
            same = apart & ~other & drawn & (mode[a] == mode[b]) & ((group[a] != group[b]) | trunk[a])
            joins += [(items[i], items[k]) for i, k in zip(first[same].tolist(), second[same].tolist())]
        for (rect_a, option_a), (rect_b, option_b) in joins:
            key = min(option_a.index, option_b.index) * count + max(option_a.index, option_b.index)
            if key not in clauses and not self._may_join(rect_a, rect_b, option_a, option_b):
                clauses.add(key)

        # One constraint per option for every later option it excludes, which says what one
        # clause per pair says in far fewer constraints.
        negated = [option.literal.Not() for option in choices]
        excluded = {}
        for key in sorted(clauses):
            index_a, index_b = divmod(key, count)
            excluded.setdefault(index_a, []).append(negated[index_b])
        for index_a, literals in excluded.items():
            model.AddBoolAnd(literals).OnlyEnforceIf(choices[index_a].literal)

        # PIECE AGAINST ANOTHER NET'S TRUNK
        spans = set()
        for which, trunk in enumerate(self.trunks):
            layer = trunk.mode[1]
            for option in options:
                if option.net == trunk.net:
                    continue
                for rect in option.rects + option.keepout:
                    if rect.layer == layer:
                        span = trunk.clash(rect, self.r.space(layer))
                        if span:
                            spans.add((option.index, which, *span))
            for other in self.trunks[which + 1:]:
                if other.net == trunk.net or other.mode[1] != layer:
                    continue
                for segment in other.segments:
                    span = trunk.clash(segment.rects[0], self.r.space(layer))
                    if span:
                        spans.add((segment.index, which, *span))
        for index, which, first, last in sorted(spans):
            trunk = self.trunks[which]
            model.AddBoolOr([choices[index].literal.Not(), trunk.right[first].Not(), trunk.left[last].Not(),
                             trunk.point])

    def _near(self, choices, block=2_000_000):
        """Pairs of same-layer pieces closer than the layer's spacing. For each layer it gives
        the pieces as (rect, option) and two index arrays into them. Candidate pairs are taken
        in blocks of about block pairs, which bounds the memory of the arrays."""
        by_layer = {}
        for option in choices:
            for rect in option.rects + option.keepout:
                by_layer.setdefault(rect.layer, []).append((rect, option))
        for layer, items in sorted(by_layer.items()):
            space = self.r.space(layer)
            items.sort(key=lambda item: (item[0].x0, item[0].y0, item[0].x1, item[0].y1, item[1].index))
            box = np.array([(a.x0, a.y0, a.x1, a.y1) for a, _ in items], dtype=np.int64)
            stops = np.searchsorted(box[:, 0], box[:, 2] + space, side="left")
            counts = np.maximum(stops - np.arange(1, len(items) + 1), 0)
            ends = np.cumsum(counts)
            firsts, seconds = [], []
            start = 0
            while start < len(items):
                stop = max(start + 1, int(np.searchsorted(ends, ends[start] - counts[start] + block, side="right")))
                taken = counts[start:stop]
                first = np.repeat(np.arange(start, stop), taken)
                second = first + 1 + np.arange(len(first)) - np.repeat(np.cumsum(taken) - taken, taken)
                dx = np.maximum(0, np.maximum(box[second, 0] - box[first, 2], box[first, 0] - box[second, 2]))
                dy = np.maximum(0, np.maximum(box[second, 1] - box[first, 3], box[first, 1] - box[second, 3]))
                close = dx * dx + dy * dy < space * space
                firsts.append(first[close])
                seconds.append(second[close])
                start = stop
            yield items, np.concatenate(firsts), np.concatenate(seconds)

    def _clean_join(self, layer, a, b, option_a, option_b):
        """Whether two pieces of one net that come closer than the spacing leave no notch,
        gap or neck once joined with what is surely drawn beside them: the shapes of both options,
        the fixed shapes of the net and the trunk between the two options."""
        space = self.r.space(layer)
        width = self.r.width(layer)
        net = a.net
        boxes = []
        for option in (option_a, option_b):
            if option is not None:
                boxes += [r for r in option.rects if r.layer == layer]
        if option_a and option_b and option_a.mode[1] == layer:
            low = min(option_a.reach[0], option_b.reach[0])
            high = max(option_a.reach[1], option_b.reach[1])
            if high > low:
                y = self.f.tracks[option_a.mode[0]]
                half = width // 2
                boxes.append(Rect(layer, low - half, y - half, high + half, y + half, net))
        near = (min(a.x0, b.x0) - space, min(a.y0, b.y0) - space, max(a.x1, b.x1) + space, max(a.y1, b.y1) + space)
        boxes += [r for r in self.fixed_by_layer.get(layer, []) if r.net == net and _overlap(near, r)]
        # Many pairs of options draw the same shapes here, so each check is kept by its shapes.
        key = (layer, near, frozenset((r.x0, r.y0, r.x1, r.y1) for r in boxes))
        if key not in self.joins:
            region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in boxes]).merged()
            window = db.Box(*near)
            found = region.width_check(width, False, EUCLIDEAN)
            found += region.space_check(space, False, EUCLIDEAN)
            self.joins[key] = not any(pair.bbox().touches(window) for pair in found.each())
        return self.joins[key]

    def solve(self):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
        solver.parameters.max_number_of_conflicts = CONFLICT_LIMIT
        # Presolve took most of the solve on the larger cells, expanding the conflicts into a
        # million clauses, and the search proves the same optimum sooner without it.
        solver.parameters.cp_model_presolve = False
        status = solver.Solve(self.model)
        if status == cp_model.INFEASIBLE:
            raise NoRoute(self.f.cell, "infeasible", self.model)
        if status != cp_model.OPTIMAL:
            raise NoRoute(self.f.cell, f"stopped at its limit without a proven optimum ({solver.StatusName(status)})",
                          self.model)
        shapes = list(self.f.fixed)
        pin_shapes = {pin: [] for pin in self.f.pins}
        for option in self.options:
            if solver.Value(option.literal):
                shapes += option.rects
        for trunk in self.trunks:
            for segment in trunk.segments:
                if solver.Value(segment.literal):
                    shapes += segment.rects
        shapes = list(dict.fromkeys(shapes))
        m2 = sorted({rect.net for rect in shapes if rect.layer == "Metal2"})
        for rect in shapes:
            if rect.layer == "Metal1" and rect.net in pin_shapes:
                pin_shapes[rect.net].append(rect)
        self._check_drawn(shapes)
        return Routing(self.f, shapes, pin_shapes, m2)

    def _check_drawn(self, shapes):
        """The routed cell against the rule table: Act.c and Gat.d of the Activ under the gates,
        width, space and notch on every routed layer, cuts as plain squares and the least area
        of each metal piece. A hit here is a fault of the router's own model, so it fails the
        build rather than widening the cell."""
        def region(layer):
            return db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in shapes if r.layer == layer]).merged()

        unknown = sorted({r.layer for r in shapes} - {"GatPoly", "Metal1", "Metal2", *CUTS})
        if unknown:
            raise BuildError(self.f.cell, "route", f"shapes on unknown layer {unknown[0]}")
        check_activ(self.f.cell, self.f.activ, [r for r in shapes if r.layer == "GatPoly"], self.r)
        for layer in ("GatPoly", "Metal1", "Metal2"):
            merged = region(layer)
            for name, found in ((self.r.width_rule(layer), merged.width_check(self.r.width(layer), False, EUCLIDEAN)),
                                (self.r.space_rule(layer), merged.space_check(self.r.space(layer), False, EUCLIDEAN))):
                for pair in found.each():
                    raise BuildError(self.f.cell, "route", f"{layer} breaks {name} at {pair.bbox()}")
        for layer in CUTS:
            size = self.r.width(layer)
            merged = region(layer)
            for polygon in merged.each():
                box = polygon.bbox()
                if not polygon.is_box() or box.width() != size or box.height() != size:
                    raise BuildError(self.f.cell, "route", f"{layer} at {box} is not a {size} nm square")
            for pair in merged.space_check(self.r.space(layer), False, EUCLIDEAN).each():
                raise BuildError(self.f.cell, "route", f"{layer} breaks {self.r.space_rule(layer)} at {pair.bbox()}")
        for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
            for polygon in region(layer).each():
                if polygon.area() < self.r[rule] * 1000:
                    raise BuildError(self.f.cell, "route", f"{layer} piece at {polygon.bbox()} is under {rule}")

        # Metal2 clear of every Via1 pad on a signal pin, with the pin's whole Metal1 at once
        space = self.r.space("Metal2")
        metal2 = [r for r in shapes if r.layer == "Metal2"]
        for pin in self.f.pins:
            metal1 = [r for r in shapes if r.layer == "Metal1" and r.net == pin]
            for pad in via_pads(metal1, self.via_pad, self.m2_pad):
                for rect in metal2:
                    if rect.net != pin and _closer(rect, pad, space):
                        raise BuildError(self.f.cell, "route", f"Metal2 of {rect.net} at {rect.grown(0)} is within "
                                         f"M2.b of a Via1 pad on pin {pin} at {pad.grown(0)}")


def check_activ(cell, activ, poly, rules):
    """Activ against the GatPoly drawn over it. Every channel has Activ for Act.c past it on
    both sides over its whole width, or up to another channel that lies closer, and GatPoly
    keeps Gat.d from any Activ that it does not cross. Gates run vertically."""
    diffusion = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in activ]).merged()
    gates = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in poly]).merged()
    channels = []
    for polygon in (diffusion & gates).each():
        if not polygon.is_box():
            raise BuildError(cell, "route", f"the channel at {polygon.bbox()} is not a rectangle")
        channels.append(polygon.bbox())

    # ACT.C
    reach = rules["Act.c"]
    for channel in channels:
        level = [other for other in channels if other.bottom < channel.top and channel.bottom < other.top]
        left = max([other.right for other in level if other.right <= channel.left] + [channel.left - reach])
        right = min([other.left for other in level if other.left >= channel.right] + [channel.right + reach])
        for probe in (db.Box(left, channel.bottom, channel.left, channel.top),
                      db.Box(channel.right, channel.bottom, right, channel.top)):
            missing = db.Region(probe) - diffusion
            if not missing.is_empty():
                raise BuildError(cell, "route", f"Activ breaks Act.c at {missing.bbox()} beside the channel "
                                 f"at {channel}")

    # GAT.D
    # A gate's own crossing touches its Activ, which the separation check leaves out.
    for pair in gates.separation_check(diffusion, rules["Gat.d"], False, EUCLIDEAN).each():
        raise BuildError(cell, "route", f"GatPoly breaks Gat.d at {pair.bbox()}")


def route(recipe, placement, rules_table, template):
    rules = Rules(rules_table)
    frame = build_frame(recipe, placement, rules, template)
    pitch = round(template["pins"]["m2_pitch"] * 1000)
    offset = round(template["pins"]["m2_offset"] * 1000)
    router = Router(frame, rules, pitch, offset)
    router.build()
    return router.solve()
