# ----------------------------------------------------------------------------
# layout  cell generator: place, draw, route, write
# ----------------------------------------------------------------------------
from pathlib import Path

from rhbd import ROOT, lef, netlist, recipe as recipes, rules as rule_table
from rhbd.layout import draw, latchup, pairs, place, route, write

ENGINE = "klayout.db"


def outputs(cell, build):
    return {"gds": build / "gds" / f"{cell}.gds", "lef": build / "lef" / f"{cell}.lef",
            "record": build / "cells" / f"{cell}.json"}


def generate(cell, root=ROOT, build=None, rules=None, source=None):
    root = Path(root)
    build = Path(build) if build else root / "build"
    source = Path(source) if source else root / "cells"
    paths = outputs(cell, build)
    for path in paths.values():
        path.unlink(missing_ok=True)

    rules = rules or rule_table.load()
    folder = source / cell
    subckt = netlist.read(folder / f"{cell}.spice", cell)
    recipe = recipes.read(folder / "cell.toml", cell, subckt)

    chosen = route.layers(rules, recipe)
    placement = place.place(rules, subckt, recipe)
    drawing = draw.draw(rules, placement, recipe)
    route.route(drawing, rules, recipe, chosen)
    reach = latchup.tie_reach(drawing, min(rules.kit["LU_d"], rules.hard["ring_tie_reach"]))
    spacing = None
    if recipe.sensitive_pairs or recipe.sensitive_latches:
        spacing = pairs.spacing(placement, recipe, rules.pair_spacing)

    write.gds(drawing, paths["gds"])
    lef.macro(drawing, subckt, recipe, rules, paths["lef"], lef.diffusion_areas(placement))
    write.record(drawing, placement, subckt, recipe, ENGINE, reach, spacing, paths["record"])
    return paths
