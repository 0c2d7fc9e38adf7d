import argparse
import sys
import tomllib
from pathlib import Path

from . import ROOT, BuildError, draw, lef, place, recipe, route


def load_template(path=None):
    path = Path(path) if path else ROOT / "tech" / "template.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def build_cell(recipe_path, out, rules=None, template=None, max_sites=place.MAX_SITES):
    """Recipe to GDS and LEF; nothing of the cell is left behind when a step fails."""
    rules = rules or recipe.load_rules()
    template = template or load_template()
    name = Path(recipe_path).stem
    gds = Path(out) / "gds" / f"{name}.gds"
    lef_path = Path(out) / "lef" / f"{name}.lef"
    for stale in (gds, lef_path):
        stale.unlink(missing_ok=True)

    cell = recipe.load(recipe_path, rules)
    spacing = place.Spacing.from_rules(rules, template)
    placement = place.place(cell, spacing, max_sites=max_sites)
    routing = route.route(cell, placement, rules, template)
    layout, top = draw.draw(routing, template)
    try:
        text = lef.abstract(layout, top, cell, template)
    except ValueError as error:
        raise BuildError(cell.cell, "lef", str(error))
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, gds)
    lef_path.write_text(text)
    return placement, routing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-build", description="Generate cells from their recipes.")
    parser.add_argument("recipes", nargs="+", help="cells/NAME.toml")
    parser.add_argument("--out", default="build", help="folder for gds/ and lef/")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.recipes:
        try:
            placement, routing = build_cell(path, args.out)
        except BuildError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{placement.cell}: {placement.sites} sites, {placement.breaks} breaks, "
              f"Metal2 nets {routing.m2_nets or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
