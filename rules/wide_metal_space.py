# Wide metal spacing rule

"""The space beside a wide metal line, over a long parallel run, is at least the kit's wide-line space."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import Result  # noqa: E402

NAME = "wide_metal_space"

# Classes of each layer: a line wider than width_um, facing metal over a run
# longer than run_um, keeps space_um from it (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).
CLASSES = {
    "Metal1": [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
    "Metal2": [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)],
    "Metal3": [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)],
    "Metal4": [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)],
    "Metal5": [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
LAYERS = [f"{layer}.drawing" for layer in CLASSES]

# Spaces are measured out to this far past each limit; a layer with no
# neighbour that close reports its margin as beyond it.
WINDOW_UM = 2.0


def wide_edges(metal, width):
    """Return the boundary edges of the parts of metal wider than width (in dbu)."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    return wide.edges() & metal.edges()


def spaces(layout, metal, width_um, run_um, space_um):
    """Return every (space, edge pair) from a wide line to metal over a run longer than run_um."""
    edges = wide_edges(metal, layout.units(width_um))
    if edges.is_empty():
        return None
    reach = layout.units(space_um + WINDOW_UM)
    run = layout.units(run_um) + 1
    pairs = edges.separation_check(metal.edges(), reach, False, db.Metrics.Projection, None, run, None)
    return [(pair.distance() * layout.dbu, pair) for pair in pairs.each()]


def check(layout, arguments=None):
    results = []
    for layer, classes in CLASSES.items():
        metal = layout.region(f"{layer}.drawing")
        rule = f"{NAME}:{layer}"
        if metal.is_empty():
            results.append(Result(layout.name, rule, "-", "-", "pass", f"no {layer}"))
            continue

        # Smallest margin over the layer's classes
        worst = None
        wide = []
        for name, width_um, run_um, space_um in classes:
            found = spaces(layout, metal, width_um, run_um, space_um)
            if found is None:
                continue
            wide.append(name)
            for space, pair in found:
                margin = space - space_um
                if worst is None or margin < worst[0]:
                    worst = (margin, space, space_um, name, pair)
        if not wide:
            results.append(Result(layout.name, rule, "-", "-", "pass", f"no wide {layer} line"))
            continue
        if worst is None:
            limit = min(space for _, _, _, space in classes)
            results.append(Result(layout.name, rule, "-", common.um(limit), "pass",
                                  f"no metal within {WINDOW_UM} um past the limit of {', '.join(wide)}"))
            continue
        margin, space, space_um, name, pair = worst
        verdict = "pass" if margin >= -1e-6 else "FAIL"
        box = pair.bbox()
        results.append(Result(layout.name, rule, common.um(space), common.um(space_um), verdict,
                              f"{name} margin {margin:+.3f} um at {common.centre(box, layout.dbu)}"))
    return results


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
