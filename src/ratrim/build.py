import argparse
import sys
import tomllib
from pathlib import Path

from . import ROOT, BuildError, draw, lef, place, prove, recipe, route

WIDENINGS = 3


def load_template(path=None):
    path = Path(path) if path else ROOT / "tech" / "template.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def build_cell(recipe_path, out, rules=None, template=None, max_sites=place.MAX_SITES, widenings=WIDENINGS):
    """Recipe to GDS and LEF; nothing of the cell is left behind when a step fails. Where the
    router finds no way at the placer's width, the cell is placed again one site wider, with
    the spare room spread between the devices, up to a fixed count of widenings."""
    rules = rules or recipe.load_rules()
    template = template or load_template()
    name = Path(recipe_path).stem
    gds = Path(out) / "gds" / f"{name}.gds"
    lef_path = Path(out) / "lef" / f"{name}.lef"
    proof = Path(out) / "proof" / f"{name}.toml"
    for stale in (gds, lef_path, proof):
        stale.unlink(missing_ok=True)

    cell = recipe.load(recipe_path, rules)
    spacing = place.Spacing.from_rules(rules, template)
    placement = place.place(cell, spacing, max_sites=max_sites)
    placements = [placement]
    unrouted = []
    tried = []
    while True:
        try:
            routing = route.route(cell, placement, rules, template)
            break
        except route.NoRoute as error:
            tried.append(f"{placement.sites} sites ({error.reason})")
            unrouted.append(error.model)
        if len(tried) > widenings or placement.sites >= max_sites:
            raise BuildError(cell.cell, "route", f"no routing at any width tried: {', '.join(tried)}")
        placement = place.place(cell, spacing, max_sites=max_sites, min_sites=placement.sites + 1, spread=True,
                                previous=placement)
        placements.append(placement)
    layout, top = draw.draw(routing, template)
    try:
        text = lef.abstract(layout, top, cell, template)
    except ValueError as error:
        raise BuildError(cell.cell, "lef", str(error))
    claims = prove.prove(cell, spacing, placements, routing, rules, template, unrouted=unrouted)
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, gds)
    lef_path.write_text(text)
    prove.write_record(proof, cell.cell, claims)
    return placement, routing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratrim-build", description="Generate cells from their recipes.")
    parser.add_argument("recipes", nargs="+", help="cells/NAME.toml")
    parser.add_argument("--out", default="build", help="folder for gds/ and lef/")
    parser.add_argument("--rules", default=None, help="rule table (default tech/rules.toml)")
    args = parser.parse_args(argv)
    rules = recipe.load_rules(args.rules)
    failed = 0
    for path in args.recipes:
        try:
            placement, routing = build_cell(path, args.out, rules=rules)
        except BuildError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{placement.cell}: {placement.sites} sites, {placement.breaks} breaks, "
              f"Metal2 nets {routing.m2_nets or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
