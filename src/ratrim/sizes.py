import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import ROOT

CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": Decimal(1), "u": Decimal("1e-6"), "n": Decimal("1e-9")}
PICOMETRE = Decimal("1e-12")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_pm: int
    length_pm: int

    @property
    def place(self):
        """Model and nets, with drain and source as one pair, as LVS pairs devices."""
        return (self.model, self.gate, tuple(sorted((self.drain, self.source))), self.bulk)

    @property
    def size(self):
        return (self.width_pm, self.length_pm)


def picometres(text, where):
    """A length such as 0.36u or 360n as a whole number of picometres."""
    text = text.strip().lower()
    unit = text[-1] if text and text[-1] in SCALE else ""
    try:
        value = Decimal(text[:-1] if unit else text) * SCALE[unit]
    except InvalidOperation:
        raise SizeError(f"{where}: size {text!r} does not parse") from None
    count = value / PICOMETRE
    if count != count.to_integral_value() or count <= 0:
        raise SizeError(f"{where}: size {text!r} is not a whole number of picometres")
    return int(count)


def logical_lines(text):
    """Lines with SPICE continuations joined and comments dropped, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_devices(text, cell, source):
    """The MOS devices of subcircuit cell in a CDL or an extracted netlist."""
    devices, inside, found = [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        where = f"{source} line {number}"
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] not in "mx":
            if keyword[0] in "rc":
                continue
            raise SizeError(f"{where}: line not read: {line}")
        nets = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        if len(nets) != 5 or nets[4] not in MODELS:
            raise SizeError(f"{where}: not a device of {' or '.join(MODELS)}: {line}")
        for key in ("w", "l"):
            if key not in params:
                raise SizeError(f"{where}: {words[0]} has no {key}")
        for key in ("m", "ng"):
            if params.get(key, "1") != "1":
                raise SizeError(f"{where}: {words[0]} has {key}={params[key]}, which this check does not read")
        drain, gate, source_net, bulk, model = nets
        devices.append(Device(words[0], model, drain, gate, source_net, bulk,
                              picometres(params["w"], where), picometres(params["l"], where)))
    if not found:
        raise SizeError(f"{source}: no subcircuit {cell}")
    if not devices:
        raise SizeError(f"{source}: subcircuit {cell} holds no device")
    return devices


def _label(size):
    width, length = size
    return f"w={width / 1e6:g}u l={length / 1e6:g}u"


def compare(schematic, layout, cell):
    """Every device of the schematic against the layout's devices on the same nets, sizes exact.
    Returns the differences as lines; an empty list means every size matches."""
    wanted, drawn = {}, {}
    for device in schematic:
        wanted.setdefault(device.place, []).append(device)
    for device in layout:
        drawn.setdefault(device.place, []).append(device)

    differences = []
    for place in sorted(set(wanted) | set(drawn)):
        model, gate, (one, other), bulk = place
        nets = f"{model} gate {gate}, {one} and {other}, bulk {bulk}"
        cdl = Counter(device.size for device in wanted.get(place, []))
        gds = Counter(device.size for device in drawn.get(place, []))
        if cdl == gds:
            continue
        names = ", ".join(device.name for device in wanted.get(place, [])) or "no device"
        missing = sorted((cdl - gds).elements())
        extra = sorted((gds - cdl).elements())
        differences.append(f"{cell}: {names} ({nets}): CDL {', '.join(map(_label, missing)) or '-'}, "
                           f"layout {', '.join(map(_label, extra)) or '-'}")
    return differences


def check_cell(cell, cells=CELLS, extracted=EXTRACTED):
    paths = (Path(cells) / f"{cell}.cdl", Path(extracted) / f"{cell}.spice")
    for path in paths:
        if not path.is_file():
            raise SizeError(f"{cell}: {path} is missing")
    try:
        texts = [path.read_text() for path in paths]
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"{cell}: {error}") from None
    schematic = read_devices(texts[0], cell, paths[0].name)
    layout = read_devices(texts[1], cell, paths[1].name)
    return len(schematic), compare(schematic, layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.sizes",
                                     description="Device sizes of the hand-written CDL against the extracted layout, exactly.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cdl", default=str(CELLS))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        try:
            count, differences = check_cell(cell, args.cdl, args.extracted)
        except SizeError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for line in differences:
            print(f"FAIL {line}")
        if differences:
            failed = True
        else:
            print(f"sizes: {cell}: {count} devices, every size equal")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
