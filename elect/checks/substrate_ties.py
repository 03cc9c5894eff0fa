"""LU.b: every point of N+ Activ in the substrate within reach of a p+ tie."""

import math

import klayout.db as db

from elect.checks.layout import Flat, Options, Result, format_um, reach
from elect.draw import nm

NAME = "substrate_ties"
SIDES = 1024
SCALE = 10      # bisection steps of 0.1 nm


def _cross(origin, first, second) -> int:
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def convex_hull(points: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """Counter-clockwise hull without collinear points, starting at the lowest, leftmost point."""
    points = sorted(set(points))
    if len(points) < 3:
        return points
    halves = []
    for run in (points, points[::-1]):
        half = []
        for point in run:
            while len(half) >= 2 and _cross(half[-2], half[-1], point) <= 0:
                half.pop()
            half.append(point)
        halves.append(half[:-1])
    hull = halves[0] + halves[1]
    start = min(range(len(hull)), key=lambda index: (hull[index][1], hull[index][0]))
    return hull[start:] + hull[:start]


def disc(radius: int) -> list[tuple[int, int]]:
    """A regular polygon inside the circle of the radius, with vertices on the axes.

    Each vertex is rounded toward the centre, so the polygon never reaches
    past the circle and a covered point is truly within the radius. The
    rounding can dent the outline, so its convex hull is taken, which still
    lies inside the circle.
    """
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append((int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return convex_hull(points)


def convex_sum(first: list[tuple[int, int]], second: list[tuple[int, int]]) -> db.Polygon:
    """Minkowski sum of two convex outlines, exact in integers.

    KLayout's own Minkowski sum snaps slanted edges and can leave a point a
    unit outside the true sum, so the two outlines are merged edge by edge
    by angle here.
    """
    first, second = convex_hull(first), convex_hull(second)
    count_first, count_second = len(first), len(second)
    first, second = first + first[:2], second + second[:2]
    points, i, j = [], 0, 0
    while i < count_first or j < count_second:
        points.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        turn = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if turn >= 0 and i < count_first:
            i += 1
        if turn <= 0 and j < count_second:
            j += 1
        if len(points) > 2 * (count_first + count_second):
            raise RuntimeError("the Minkowski sum of two outlines did not close")
    return db.Polygon(points)


def covered(n_plus: db.Region, pieces: list[list[tuple[int, int]]], radius: int) -> bool:
    shape = disc(radius)
    grown = db.Region()
    for piece in pieces:
        grown.insert(convex_sum(piece, shape))
    return (n_plus - grown.merged()).is_empty()


def check(flat: Flat, options: Options) -> Result:
    rule = nm(flat.kit.rule("LU.b"))
    activ, psd, nwell = flat.region("Activ"), flat.region("pSD"), flat.region("NWell")
    n_plus = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if n_plus.is_empty():
        return Result(NAME, True, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Result(NAME, False, "N+ Activ outside NWell but no p+ tie in the substrate",
                      {"largest": None})

    # The ties are split into trapezoids, which are convex, so that the holes
    # of a ring tie stay open in the sum.
    fine = db.ICplxTrans(SCALE)
    ties, n_plus = ties.transformed(fine), n_plus.transformed(fine)
    pieces = [[(point.x, point.y) for point in piece.each_point_hull()]
              for piece in ties.decompose_trapezoids_to_region().each()]

    # Bisection in 0.1 nm, low never covered and high always covered. The
    # polygon falls short of the circle by under 0.1 nm at 20 um, and the
    # rounding of its vertices by under 0.15 nm, so the figure is rounded
    # to the nearest nm.
    low, high = 0, reach(n_plus, ties)
    if not covered(n_plus, pieces, high):
        raise RuntimeError(f"N+ Activ not covered even at {format_um(high / SCALE)} um from the ties")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(n_plus, pieces, middle):
            high = middle
        else:
            low = middle
    largest = (high + SCALE // 2) // SCALE

    passed = largest <= rule
    summary = f"largest {format_um(largest)} um from N+ Activ to a p+ tie, LU.b {format_um(rule)} um"
    return Result(NAME, passed, summary, {"largest": float(largest)})
