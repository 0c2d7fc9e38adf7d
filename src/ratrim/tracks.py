import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, kit, lef


class TrackError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    pitch: int      # nm
    offset: int     # nm

    @property
    def label(self):
        return f"{self.pitch / 1000:g} um"


@dataclass(frozen=True)
class Setup:
    layer: str
    site: int       # nm
    height: int     # nm, row height
    wire: int       # nm, M2.a
    space: int      # nm, M2.b
    grids: tuple    # site grid of the technology LEF, then the platform grid


@dataclass(frozen=True)
class Placement:
    origin: int     # nm, left edge of the cell on the block's track grid
    mirrored: bool
    over: int
    blocked: int


@dataclass
class CellTracks:
    name: str
    sites: int
    placements: dict    # Grid to [Placement]


# SETUP

def _nm(data, table, key, source, least=0):
    entry = data.get(table)
    value = entry.get(key) if isinstance(entry, dict) else None
    if not kit.is_number(value):
        raise TrackError(f"{source} has no number {table}.{key}")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) < least:
        raise TrackError(f"{source}: {table}.{key} = {value} is off the 1 nm grid or below {least} nm")
    return round(nm)


def load_setup(template_path=None, rules_path=None):
    template_path = Path(template_path or ROOT / "tech" / "template.toml")
    rules_path = Path(rules_path or ROOT / "tech" / "rules.toml")
    try:
        template = kit.load_toml(template_path)
        rules = kit.load_toml(rules_path)
    except kit.KitError as error:
        raise TrackError(str(error)) from None

    platform = template.get("platform_tracks")
    layer = platform.get("layer") if isinstance(platform, dict) else None
    if not isinstance(layer, str):
        raise TrackError(f"{template_path} has no platform_tracks.layer")
    site_grid = Grid(_nm(template, "pins", "m2_pitch", template_path, 1),
                     _nm(template, "pins", "m2_offset", template_path))
    platform_grid = Grid(_nm(template, "platform_tracks", "x_pitch", template_path, 1),
                         _nm(template, "platform_tracks", "x_offset", template_path))
    return Setup(layer, _nm(template, "row", "site_width", template_path, 1),
                 _nm(template, "row", "height", template_path, 1),
                 _nm(rules, "rules", "M2.a", rules_path, 1), _nm(rules, "rules", "M2.b", rules_path),
                 (site_grid, platform_grid))


# TRACKS

def origins(grid, site):
    """Cell origins on the site grid that each meet the track grid differently."""
    return [number * site for number in range(grid.pitch // math.gcd(grid.pitch, site))]


def positions(width, grid, origin):
    first = (grid.offset - origin) % grid.pitch
    return list(range(first, width + 1, grid.pitch))


def mirror(shapes, width):
    return [(width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in shapes]


def blocked(x, shapes, setup):
    # Coordinates are doubled, so a wire of odd width keeps whole-nm edges.
    left, right = 2 * x - setup.wire, 2 * x + setup.wire
    for x0, y0, x1, y1 in shapes:
        dx = max(0, 2 * x0 - right, left - 2 * x1)
        dy = max(0, 2 * y0 - 2 * setup.height, -2 * y1)
        if dx * dx + dy * dy < (2 * setup.space) ** 2:
            return True
    return False


def cell_tracks(macro, setup):
    width, height = macro.size
    if width % setup.site:
        raise TrackError(f"{macro.name} width {width / 1000:g} um is not a whole number of sites")
    if height != setup.height:
        raise TrackError(f"{macro.name} height {height / 1000:g} um is not the row height")

    # A Metal2 pin blocks a passing wire as much as an obstruction does.
    shapes = list(macro.obstructions.get(setup.layer, []))
    shapes += [rect for port in macro.pins.values() for layer, rect in port if layer == setup.layer]

    placements = {}
    for grid in setup.grids:
        placements[grid] = []
        for origin in origins(grid, setup.site):
            xs = positions(width, grid, origin)
            for mirrored in (False, True):
                drawn = mirror(shapes, width) if mirrored else shapes
                count = sum(blocked(x, drawn, setup) for x in xs)
                placements[grid].append(Placement(origin, mirrored, len(xs), count))
    return CellTracks(macro.name, width // setup.site, placements)


def span(values):
    values = list(values)
    if not values:
        raise TrackError("no placements to compare")
    return min(values), max(values)


# REPORT

def _range(values):
    least, greatest = span(values)
    return str(least) if least == greatest else f"{least} to {greatest}"


def report(cells, setup):
    heading = ["Cell", "Sites"]
    for grid in setup.grids:
        heading += [f"Tracks over, {grid.label} grid", f"Tracks blocked, {grid.label} grid"]
    lines = ["| " + " | ".join(heading) + " |", "|---|" + "---:|" * (len(heading) - 1)]
    for cell in cells:
        row = [cell.name, str(cell.sites)]
        for grid in setup.grids:
            found = cell.placements[grid]
            row += [_range(placement.over for placement in found),
                    _range(placement.blocked for placement in found)]
        lines.append("| " + " | ".join(row) + " |")

    for grid in setup.grids:
        starts = origins(grid, setup.site)
        if len(starts) < 2:
            continue
        lines += ["", f"Tracks blocked on the {grid.label} grid by cell origin (um):", ""]
        lines.append("| Cell | Orientation | " + " | ".join(f"{start / 1000:g}" for start in starts) + " |")
        lines.append("|---|---|" + "---:|" * len(starts))
        for cell in cells:
            for mirrored in (False, True):
                counts = {placement.origin: placement.blocked for placement in cell.placements[grid]
                          if placement.mirrored == mirrored}
                lines.append(f"| {cell.name} | {'mirrored' if mirrored else 'drawn'} | "
                             + " | ".join(str(counts[start]) for start in starts) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-tracks",
                                     description="Count the Metal2 tracks that each cell's own Metal2 blocks.")
    parser.add_argument("lefs", nargs="+", help="LEF abstracts")
    args = parser.parse_args(argv)
    try:
        setup = load_setup()
        cells = [cell_tracks(macro, setup) for path in args.lefs for macro in lef.load_lef(path).values()]
    except (TrackError, lef.LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(cells, setup))
    return 0


if __name__ == "__main__":
    sys.exit(main())
