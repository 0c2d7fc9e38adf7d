import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EPSILON_0 = 8.8541878128e-12    # F/m
REFERENCE = 1e-6                # LEN and WEN of the PSP geometry scaling
RAILS = ("vdd", "vss")
PIN = "a"
OUTPUT = "x"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NEEDED = ("swgeo", "swjunasym", "toxo", "epsroxo", "toxovo", "lov", "lap", "lvaro", "lvarl", "lvarw",
          "wvaro", "wvarl", "wvarw", "wot", "dlq", "dwq", "cfrw", "cgbovl")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class HandError(Exception):
    pass


# NUMBERS AND EXPRESSIONS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if match is None:
        raise HandError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def evaluate(text, names, what):
    """A model card value: a number or an expression of numbers and parameters."""
    text = text.strip().strip("'").strip()
    try:
        return spice_number(text)
    except HandError:
        pass
    try:
        tree = ast.parse(text.lower(), mode="eval")
    except SyntaxError:
        raise HandError(f"{what}: cannot read {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise HandError(f"{what}: {text!r} uses {node.id}, which is not set")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise HandError(f"{what}: cannot evaluate {text!r}")

    return value(tree)


def assignments(text):
    """name = value pairs of a SPICE line, quoted expressions kept whole."""
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text)}


def logical_lines(path):
    """Lines with their + continuations joined, comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


# MODEL LIBRARY

@dataclass
class Subcircuit:
    ports: tuple
    defaults: dict
    model: str


class Library:
    """The device subcircuits and model cards that a .lib section brings in."""

    def __init__(self, path, section):
        self.path = Path(path)
        self.section = section
        self.params = {}
        self.subcircuits = {}
        self.models = {}
        self.read_section()

    def read_section(self):
        inside = False
        includes = []
        for line in logical_lines(self.path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == self.section.lower():
                inside = True
            elif keyword == ".endl" and inside:
                break
            elif inside and keyword == ".param":
                self.add_params(line)
            elif inside and keyword == ".include":
                includes.append(words[1].strip("'\""))
        else:
            if not inside:
                raise HandError(f"{self.path}: no section {self.section}")
            raise HandError(f"{self.path}: section {self.section} has no .endl")
        seen = set()
        for name in includes:
            self.read_file(self.path.parent / name, seen)

    def add_params(self, line):
        for name, value in assignments(line[len(".param"):]).items():
            self.params[name] = evaluate(value, self.params, f"{self.path}: .param {name}")

    def read_file(self, path, seen):
        if path in seen:
            return
        seen.add(path)
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".param" and current is None:
                self.add_params(line)
            elif keyword == ".include":
                self.read_file(path.parent / words[1].strip("'\""), seen)
            elif keyword == ".subckt":
                ports = tuple(word.lower() for word in words[2:] if "=" not in word)
                current = words[1].lower()
                self.subcircuits[current] = Subcircuit(ports, assignments(line), "")
            elif keyword == ".ends":
                current = None
            elif keyword == ".model":
                self.models[words[1].lower()] = assignments(" ".join(words[3:]))
            elif current and keyword.startswith("n") and not self.subcircuits[current].model:
                # The first device line is the one of rfmode 0, the kit's default.
                ports = len(self.subcircuits[current].ports)
                self.subcircuits[current].model = words[ports + 1].lower()

    def device(self, kind):
        if kind not in self.subcircuits or not self.subcircuits[kind].model:
            raise HandError(f"{kind} is not a transistor of {self.path}")
        subcircuit = self.subcircuits[kind]
        if subcircuit.model not in self.models:
            raise HandError(f"{kind}: model {subcircuit.model} is not in the files of {self.path}")
        return subcircuit, self.models[subcircuit.model]


# EXTRACTED CELL

@dataclass
class Device:
    name: str
    kind: str
    nets: dict                  # terminal: net, lower case
    values: dict                # instance parameters as written


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list
    wires: list                 # (name, other net, F)


def read_cell(path, library, name=None):
    cells = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Cell(words[1], tuple(word.lower() for word in words[2:] if "=" not in word), [], [])
            cells[current.name.lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            kind = nets.pop()
            if kind not in library.subcircuits:
                if PIN in nets:
                    raise HandError(f"{path}: {words[0]} on A is an instance of {kind}, not a transistor of the model")
                continue
            ports = library.subcircuits[kind].ports
            if len(nets) != len(ports):
                raise HandError(f"{path}: {words[0]} has {len(nets)} nets for the {len(ports)} ports of {kind}")
            current.devices.append(Device(words[0], kind, dict(zip(ports, nets)), assignments(line)))
        elif keyword.startswith("c"):
            nets = [word.lower() for word in words[1:3]]
            if PIN in nets:
                if nets[0] == nets[1]:
                    continue
                other = nets[1] if nets[0] == PIN else nets[0]
                current.wires.append((words[0], other, spice_number(words[3])))
        elif PIN in (word.lower() for word in words[1:3]):
            raise HandError(f"{path}: {words[0]} loads A, and the hand calculation covers only gates and capacitors")
    if not cells:
        raise HandError(f"{path}: no .subckt")
    if name is None:
        if len(cells) > 1:
            raise HandError(f"{path}: {len(cells)} subcircuits, name one with --cell")
        return next(iter(cells.values()))
    if name.lower() not in cells:
        raise HandError(f"{path}: no .subckt {name}")
    return cells[name.lower()]


# HAND FORMULAS
# The geometry and capacitances follow the PSP 103.6 global model (SWGEO = 1) as the kit's
# model card sets it: the effective length and width for charge (LEcv, WEcv), the gate
# oxide capacitance over that area, the overlap and outer fringe capacitance of each edge
# and the gate-bulk overlap. Quantum-mechanical and poly depletion are left out.

@dataclass
class Gate:
    device: Device
    model: str
    parameters: dict            # the model card's values that the formulas use
    w: float
    l: float
    width_cv: float
    length_cv: float
    oxide_per_area: float       # F/m2
    intrinsic: float            # F
    edge: float                 # overlap and fringe of one of source and drain
    bulk: float                 # gate-bulk overlap

    def sides(self):
        return [(self.device.nets["s"], self.edge), (self.device.nets["d"], self.edge),
                (self.device.nets["b"], self.bulk)]


def model_values(card, names, what):
    missing = [key for key in NEEDED if key not in card]
    if missing:
        raise HandError(f"{what}: the model card lacks {', '.join(missing)}")
    return {key: evaluate(card[key], names, f"{what}: {key}") for key in NEEDED}


def gate_on_pin(device, library):
    subcircuit, card = library.device(device.kind)
    names = dict(library.params)
    for key, value in subcircuit.defaults.items():
        try:
            names[key] = evaluate(value, names, f"{device.kind}: {key}")
        except HandError:
            continue
    for key, value in device.values.items():
        names[key] = spice_number(value.strip("'"))
    names.setdefault("rfmode", 0.0)
    if names.get("ng", 1.0) != 1.0:
        raise HandError(f"{device.name}: ng = {names['ng']:g}, and the hand calculation takes single fingers")
    what = f"{device.name} ({subcircuit.model})"
    values = model_values(card, names, what)
    if values["swgeo"] != 1:
        raise HandError(f"{what}: SWGEO = {values['swgeo']:g}, and only the global geometry model is handled")
    if values["swjunasym"] != 0:
        raise HandError(f"{what}: asymmetric junctions, so source and drain edges differ")

    w, l = names["w"], names["l"]
    length_scale, width_scale = REFERENCE / l, REFERENCE / w
    length_shift = values["lvaro"] * (1 + values["lvarl"] * length_scale) * (1 + values["lvarw"] * width_scale)
    width_shift = values["wvaro"] * (1 + values["wvarl"] * length_scale) * (1 + values["wvarw"] * width_scale)
    length_cv = max(l + length_shift - 2 * values["lap"] + values["dlq"], 1e-9)
    width_cv = max(w + width_shift - 2 * values["wot"] + values["dwq"], 1e-9)
    full_length_cv = max(l + length_shift + values["dlq"], 1e-9)
    full_width_cv = max(w + width_shift + values["dwq"], 1e-9)

    copies = names.get("m", 1.0)
    oxide = EPSILON_0 * values["epsroxo"] / values["toxo"]
    overlap = EPSILON_0 * values["epsroxo"] * width_cv * values["lov"] / values["toxovo"]
    fringe = values["cfrw"] * full_width_cv / REFERENCE
    bulk = values["cgbovl"] * full_length_cv / REFERENCE
    return Gate(device, subcircuit.model, values, w, l, width_cv, length_cv, oxide,
                copies * oxide * width_cv * length_cv, copies * (overlap + fringe), copies * bulk)


# SWING OF A NET
# The hand figure counts every capacitance once. The Miller estimate weights each by one
# plus the swing of its other net against A, as a share of the rail: X moves with A (-1),
# the rails and the held select inputs do not move (0), and every internal net is taken a
# full rail against A (1) unless --swing says otherwise. The switch drains of ratrim_hold_1
# and ratrim_dly_s4_1 move by less than a rail, and the leg nodes of ratrim_pdly2_1 hold
# still, so the default estimate is high.

def swing(net, cell, given):
    if net in given:
        return given[net]
    if net == OUTPUT:
        return -1.0
    if net in RAILS or net in cell.ports:
        return 0.0
    return 1.0


def parse_swings(items):
    given = {}
    for item in items:
        for part in item.split(","):
            net, _, value = part.partition("=")
            if not net.strip() or not value.strip():
                raise HandError(f"--swing {part!r} is not NET=SHARE")
            try:
                given[net.strip().lower()] = float(value)
            except ValueError:
                raise HandError(f"--swing {part!r}: {value!r} is not a number") from None
    return given


@dataclass
class Hand:
    gates: list
    swings: dict                # net: share of the rail against A
    intrinsic: float
    edges: float
    wires: float
    miller: float

    @property
    def total(self):
        return self.intrinsic + self.edges + self.wires


def hand_figure(cell, library, given=None):
    given = given or {}
    gates = []
    for device in cell.devices:
        terminals = [terminal for terminal, net in device.nets.items() if net == PIN]
        if terminals and terminals != ["g"]:
            raise HandError(f"{device.name} has A on {', '.join(terminals)}, and the hand calculation covers gates only")
        if terminals:
            gates.append(gate_on_pin(device, library))
    if not gates:
        raise HandError(f"{cell.name} has no device with its gate on A")

    loads = [side for gate in gates for side in gate.sides()] + [(net, value) for _, net, value in cell.wires]
    swings = {net: swing(net, cell, given) for net, _ in loads}
    unused = sorted(set(given) - set(swings))
    if unused:
        raise HandError(f"--swing names {', '.join(unused)}, which no capacitance on A reaches")
    return Hand(gates, swings, sum(gate.intrinsic for gate in gates),
                sum(value for gate in gates for _, value in gate.sides()),
                sum(value for _, _, value in cell.wires),
                sum(swings[net] * value for net, value in loads))


def report(cell, library, netlist, hand):
    print(f"{cell.name}: capacitance of A from {netlist}, {library.path.name} section {library.section}")
    print()
    print("MODEL PARAMETERS (psp103, global geometry)")
    shown = set()
    for gate in hand.gates:
        key = (gate.model, gate.device.values.get("pre_layout", "default"))
        if key in shown:
            continue
        shown.add(key)
        values = gate.parameters
        print(f"  {gate.model} (pre_layout={key[1]}): toxo {values['toxo'] * 1e9:.4f} nm, "
              f"epsroxo {values['epsroxo']:g}, oxide {gate.oxide_per_area * 1e3:.3f} fF/um2, "
              f"toxovo {values['toxovo'] * 1e9:.4f} nm, lov {values['lov'] * 1e9:.3f} nm, lap {values['lap'] * 1e9:.3f} nm, "
              f"lvaro {values['lvaro'] * 1e9:.3f} nm, lvarl {values['lvarl']:g}, dlq {values['dlq'] * 1e9:.3f} nm, "
              f"wot {values['wot'] * 1e9:.3f} nm, dwq {values['dwq'] * 1e9:.3f} nm, cfrw {values['cfrw'] * 1e15:.4f} fF per um, "
              f"cgbovl {values['cgbovl'] * 1e15:.4g} fF per um")
    print()

    print("DEVICES ON A")
    print(f"  {'device':8} {'model':20} {'w um':>6} {'l um':>6} {'WEcv um':>8} {'LEcv nm':>8} {'gate fF':>8}"
          f"  source, drain and bulk edges in fF (net)")
    for gate in hand.gates:
        sides = ", ".join(f"{value * 1e15:.4f} ({net})" for net, value in gate.sides())
        print(f"  {gate.device.name:8} {gate.model:20} {gate.w * 1e6:6.3f} {gate.l * 1e6:6.3f} "
              f"{gate.width_cv * 1e6:8.4f} {gate.length_cv * 1e9:8.2f} {gate.intrinsic * 1e15:8.4f}  {sides}")
    print()

    print("WIRES ON A")
    for name, net, value in cell.wires:
        print(f"  {name:8} {net:10} {value * 1e15:8.4f} fF")
    if not cell.wires:
        print("  none")
    print()

    print("SWING AGAINST A, SHARE OF THE RAIL")
    for net, share in sorted(hand.swings.items()):
        print(f"  {net:10} {share:5.2f}")
    print()

    for name, value in (("gate_ff", hand.intrinsic), ("edge_ff", hand.edges), ("wire_ff", hand.wires),
                        ("hand_ff", hand.total), ("miller_ff", hand.miller),
                        ("hand_with_miller_ff", hand.total + hand.miller)):
        print(f"{name} = {value * 1e15:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand calculation of the capacitance of A of an extracted cell")
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("model", help="the kit's cornerMOSlv.lib")
    parser.add_argument("--section", default="mos_tt", help="section of the model library (default mos_tt)")
    parser.add_argument("--cell", help="subcircuit, where the netlist holds more than one")
    parser.add_argument("--swing", action="append", default=[], metavar="NET=SHARE",
                        help="swing of a net against A for the Miller estimate, as a share of the rail")
    args = parser.parse_args(argv)
    try:
        given = parse_swings(args.swing)
        library = Library(args.model, args.section)
        cell = read_cell(args.netlist, library, args.cell)
        report(cell, library, args.netlist, hand_figure(cell, library, given))
    except HandError as error:
        print(f"input_cap_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
