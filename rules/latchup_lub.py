# Latch-up rule LU.b

"""Every part of an N+ Activ area outside an NWell lies within 20 um of a contacted substrate tie (LU.b)."""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import Result  # noqa: E402

NAME = "latchup_lub"
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing"]
LIMIT_UM = 20.0

# The distance is found by bisection on the tie grown by a polygon inscribed in
# the circle, which reaches a little less far than the circle. The figure can
# therefore only come out high, by at most r (1 / cos(pi / SIDES) - 1), 1.5 nm at
# 20 um, plus the bisection's step. A coarse pass with fewer sides brackets the
# figure first, because the fine polygon is slow on a large cell.
SIDES = 256
COARSE_SIDES = 32
STEP_UM = 0.001
COARSE_STEP_UM = 0.01


def disk(radius, sides):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius, sides):
    """Return the part of nplus farther than radius (in dbu) from every tie."""
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius, sides))


def bisect(nplus, ties, low, high, step, sides):
    """Narrow low (uncovered) and high (covered) to step; return high and what is left at low."""
    left = uncovered(nplus, ties, low, sides)
    while high - low > step:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle, sides)
        if rest.is_empty():
            high = middle
        else:
            low = middle
            left = rest
    return high, left


def farthest(nplus, ties, dbu):
    """Return the largest distance in um from nplus to ties, and where that part of nplus lies."""
    if uncovered(nplus, ties, 0, SIDES).is_empty():
        return 0.0, nplus.bbox()
    extent = (nplus + ties).bbox()
    high = round(1.01 * math.hypot(extent.width(), extent.height())) + 10
    if not uncovered(nplus, ties, high, COARSE_SIDES).is_empty():
        raise common.RuleError(f"the tie grown by {high * dbu:.3f} um still leaves N+ uncovered")

    # Coarse bracket, then the fine polygon inside it
    coarse, _ = bisect(nplus, ties, 0, high, max(1, round(COARSE_STEP_UM / dbu)), COARSE_SIDES)
    low = max(0, math.floor(coarse * math.cos(math.pi / COARSE_SIDES)) - round(COARSE_STEP_UM / dbu))
    high = round(coarse / math.cos(math.pi / SIDES)) + 1
    if not uncovered(nplus, ties, low, SIDES).is_empty() and uncovered(nplus, ties, high, SIDES).is_empty():
        high, left = bisect(nplus, ties, low, high, max(1, round(STEP_UM / dbu)), SIDES)
    else:
        raise common.RuleError(f"the coarse bracket {low * dbu:.3f} to {high * dbu:.3f} um does not hold the figure")
    return high * dbu, next(left.each()).bbox()


def check(layout, arguments=None):
    activ = layout.region("Activ.drawing")
    nwell = layout.region("NWell.drawing")
    psd = layout.region("pSD.drawing")
    nplus = (activ - psd - layout.region("nSD.block")) - nwell
    ties = ((activ & psd) - nwell).interacting(layout.region("Cont.drawing"))
    ties = ties.decompose_convex_to_region()

    if nplus.is_empty():
        return [Result(layout.name, NAME, "-", common.um(LIMIT_UM), "pass", "no N+ Activ outside NWell")]
    if ties.is_empty():
        return [Result(layout.name, NAME, "-", common.um(LIMIT_UM), "FAIL",
                       f"N+ Activ at {common.centre(nplus.bbox(), layout.dbu)} and no contacted substrate tie")]
    distance, where = farthest(nplus, ties, layout.dbu)
    verdict = "pass" if distance <= LIMIT_UM else "FAIL"
    return [Result(layout.name, NAME, common.um(distance), common.um(LIMIT_UM), verdict,
                   f"farthest N+ at {common.centre(where, layout.dbu)}")]


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
