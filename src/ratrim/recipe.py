import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import GRID_NM, ROOT, BuildError

RAILS = ("VDD", "VSS")
TOP_KEYS = {"cell", "function", "pins", "device"}
DEVICE_KEYS = {"name", "role", "type", "gate", "source", "drain", "weight", "by", "w", "l", "row_end"}
ROLES = {"switch", "source", "leg", "inverter", "load"}
TYPES = {"nmos", "pmos"}


@dataclass(frozen=True)
class Device:
    name: str
    type: str      # nmos or pmos
    role: str
    drain: str
    gate: str
    source: str
    w: int         # nm
    l: int         # nm
    row_end: bool = False   # placed first or last in its row

    @property
    def row(self):
        return "p" if self.type == "pmos" else "n"

    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass
class Recipe:
    cell: str
    function: str
    pins: list
    devices: list

    def nets(self):
        return set(self.ordered_nets())

    def ordered_nets(self):
        """Nets in the order the devices first name them, so that no choice of the generator
        hangs on a net's name."""
        return list(dict.fromkeys(name for device in self.devices for name in device.nets()))

    def terminals(self, net):
        found = []
        for device in self.devices:
            for kind, name in (("d", device.drain), ("g", device.gate), ("s", device.source)):
                if name == net:
                    found.append((device.name, kind))
        return found


def load_rules(path=None):
    path = Path(path) if path else ROOT / "tech" / "rules.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def to_nm(cell, what, value):
    """Size in um to nm, refused off the manufacturing grid."""
    nm = round(float(value) * 1000, 6)
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
        raise BuildError(cell, "recipe", f"{what} = {value} um is off the {GRID_NM} nm grid")
    return int(round(nm))


def _weight(cell, name, value, rules):
    """A rung of the rule table's ladder, by name."""
    ladder = rules.get("ladder", {})
    if not isinstance(value, str) or value not in ladder:
        raise BuildError(cell, "recipe", f"device {name}: weight {value} is not on the ladder "
                         f"({', '.join(sorted(ladder))})")
    weight = Fraction(str(ladder[value]))
    if weight <= 0:
        raise BuildError(cell, "recipe", f"device {name}: ladder rung {value} is not positive")
    return weight


def _size(cell, entry, rules):
    name, kind, role = entry["name"], entry["type"], entry["role"]
    unit = rules["unit_source"]
    side = "pmos" if kind == "pmos" else "nmos"
    if role == "switch":
        width, length = rules["switch"][f"{side}_w"], rules["switch"]["l"]
    elif role == "inverter":
        width, length = rules["output_inverter"][f"{side}_w"], rules["output_inverter"]["l"]
    elif role == "load":
        if kind != "nmos":
            raise BuildError(cell, "recipe", f"device {name}: a load is an NMOS")
        width, length = rules["load"]["nmos_w"], rules["load"]["l"]
    else:
        if "weight" not in entry:
            raise BuildError(cell, "recipe", f"device {name}: a {role} needs a weight")
        weight = _weight(cell, name, entry["weight"], rules)
        unit_w, unit_l = Fraction(str(unit[f"{side}_w"])), Fraction(str(unit[f"{side}_l"]))
        how = entry.get("by", "length" if role == "source" else "width")
        if role == "leg" and how != "width":
            raise BuildError(cell, "recipe", f"device {name}: a leg takes its weight by width")
        if how == "length":
            width, length = unit_w, unit_l / weight
        elif how == "width":
            # legs share one length, so the width carries the whole weight
            length = Fraction(str(rules["legs"]["l"])) if role == "leg" else unit_l
            width = unit_w * weight * length / unit_l
        else:
            raise BuildError(cell, "recipe", f"device {name}: by = {how!r}, expected length or width")
        width, length = float(width), float(length)
    width = entry.get("w", width)
    length = entry.get("l", length)
    return to_nm(cell, f"device {name} w", width), to_nm(cell, f"device {name} l", length)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def require_rules(cell, rules, names):
    table = rules.get("rules", {})
    missing = [name for name in names if not _number(table.get(name))]
    if missing:
        raise BuildError(cell, "recipe", f"the rule table has no {' or '.join(missing)}")
    return table


def contacted_width(cell, rules):
    """Least Activ width that holds a contact: Cnt.a plus Cnt.c on both sides."""
    table = require_rules(cell, rules, ("Cnt.a", "Cnt.c"))
    return to_nm(cell, "Cnt.a + 2 Cnt.c", round(table["Cnt.a"] + 2 * table["Cnt.c"], 6))


def switch_widths(cell, rules):
    """Width in nm of the switch of each type, from the rule table's [switch]."""
    table = rules.get("switch")
    widths = {}
    for side in ("pmos", "nmos"):
        key = f"switch.{side}_w"
        value = table.get(f"{side}_w") if isinstance(table, dict) else None
        if value is None:
            raise BuildError(cell, "recipe", f"the rule table has no {key}")
        if not _number(value) or value <= 0:
            raise BuildError(cell, "recipe", f"{key} = {value!r} is not a width above zero")
        widths[side] = to_nm(cell, key, value)
    return widths


def parse(data, rules, cell=None):
    cell = data.get("cell", cell or "?")
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise BuildError(cell, "recipe", f"unknown key {sorted(unknown)[0]!r}")
    for key in ("cell", "function", "pins", "device"):
        if key not in data:
            raise BuildError(cell, "recipe", f"missing key {key!r}")

    devices = []
    seen = set()
    least = contacted_width(cell, rules)
    switch_widths(cell, rules)
    # The placer's gap at a stepped node needs these, so a table without them fails here,
    # before any solver runs.
    require_rules(cell, rules, ("Act.c", "Gat.d"))
    for entry in data["device"]:
        unknown = set(entry) - DEVICE_KEYS
        name = entry.get("name", "?")
        if unknown:
            raise BuildError(cell, "recipe", f"device {name}: unknown key {sorted(unknown)[0]!r}")
        for key in ("name", "role", "type", "gate", "source", "drain"):
            if key not in entry:
                raise BuildError(cell, "recipe", f"device {name}: missing key {key!r}")
        if name in seen:
            raise BuildError(cell, "recipe", f"device {name} appears twice")
        seen.add(name)
        if entry["role"] not in ROLES:
            raise BuildError(cell, "recipe", f"device {name}: unknown role {entry['role']!r}")
        if entry["type"] not in TYPES:
            raise BuildError(cell, "recipe", f"device {name}: unknown type {entry['type']!r}")
        width, length = _size(cell, entry, rules)
        # A device's Activ is drawn at the device's width under its contacts too, so a
        # narrower device would break Cnt.c.
        if width < least:
            raise BuildError(cell, "recipe", f"device {name}: w = {width / 1000:g} um is narrower than a "
                             f"contacted Activ ({least / 1000:g} um, Cnt.a plus twice Cnt.c)")
        row_end = entry.get("row_end", False)
        if not isinstance(row_end, bool):
            raise BuildError(cell, "recipe", f"device {name}: row_end = {row_end!r}, expected true or false")
        devices.append(Device(name, entry["type"], entry["role"], entry["drain"],
                              entry["gate"], entry["source"], width, length, row_end))

    recipe = Recipe(cell, data["function"], list(data["pins"]), devices)
    _check_nets(recipe)
    return recipe


def _check_nets(recipe):
    nets = recipe.nets()
    for pin in recipe.pins:
        if pin in RAILS:
            raise BuildError(recipe.cell, "recipe", f"pin {pin} is a rail; rails are implicit")
        if pin not in nets:
            raise BuildError(recipe.cell, "recipe", f"pin {pin} connects to no device")
    for rail in RAILS:
        if rail not in nets:
            raise BuildError(recipe.cell, "recipe", f"rail {rail} connects to no device")
    for net in sorted(nets):
        if net in RAILS or net in recipe.pins:
            continue
        if len(recipe.terminals(net)) < 2:
            raise BuildError(recipe.cell, "recipe", f"net {net} has one device terminal")
    for device in recipe.devices:
        if device.type == "pmos" and "VSS" in (device.drain, device.source):
            raise BuildError(recipe.cell, "recipe", f"device {device.name}: PMOS diffusion on VSS")
        if device.type == "nmos" and "VDD" in (device.drain, device.source):
            raise BuildError(recipe.cell, "recipe", f"device {device.name}: NMOS diffusion on VDD")


def load(path, rules=None):
    path = Path(path)
    rules = rules or load_rules()
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise BuildError(path.stem, "recipe", f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(path.stem, "recipe", f"garbled TOML: {error}")
    return parse(data, rules, cell=path.stem)
