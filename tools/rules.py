#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing on a GDS."""

import math
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

# Kit layers, drawing datatypes
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0
LISTED = 10
GDS_HEADER = b"\x00\x06\x00\x02"

# Sides of the polygon standing in for a circle when the ties are grown
DISC_SIDES = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    limit: float

    @property
    def search(self):
        return 4 * self.limit


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *[SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    line: str
    worst: float = None
    place: tuple = None
    violations: list = field(default_factory=list)


def fmt(value):
    return f"{value:.3f}"


def where(point):
    return f"({fmt(point[0])}, {fmt(point[1])})"


def verdict(passed):
    return "pass" if passed else "FAIL"


# Reading

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name the one to check")
        top = tops[0]

    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# Latch-up: LU.b

def reach(radius, sides=DISC_SIDES):
    return radius / math.cos(math.pi / sides) + 1


def sector(x, y, first, last, radius, sides=DISC_SIDES):
    """The corner (x, y) and an arc about it turning clockwise from angle first to angle last."""
    # Put the arc outside the circle, one unit beyond rounding, so that N+ left uncovered is truly farther than the radius
    corner = reach(radius, sides)
    steps = max(1, math.ceil((first - last) / (2 * math.pi / sides)))
    angles = np.linspace(first, last, steps + 1)
    points = [db.Point(round(x), round(y))]
    points += [db.Point(round(x + corner * math.cos(angle)), round(y + corner * math.sin(angle))) for angle in angles]
    return db.Polygon(points)


def near(ties, area, radius):
    # Crop the ties to the reach of the area: a point of the area keeps its nearest tie point
    margin = math.ceil(reach(radius)) + 2
    box = area.bbox().enlarged(margin, margin)
    return ties & db.Region(box)


def contours(polygon):
    yield np.array([(p.x, p.y) for p in polygon.each_point_hull()], dtype=float)
    for hole in range(polygon.holes()):
        yield np.array([(p.x, p.y) for p in polygon.each_point_hole(hole)], dtype=float)


def grown(ties, radius):
    """The ties, a band outside each of their edges and a sector on each convex corner."""
    pieces = list(ties.each())
    for polygon in ties.each():
        for points in contours(polygon):
            along = np.roll(points, -1, axis=0) - points
            outward = np.stack([-along[:, 1], along[:, 0]], axis=1) / np.hypot(along[:, 0], along[:, 1])[:, None]

            # Lay the bands one unit wider than the radius so that rounding keeps them outside it
            shift = outward * (radius + 1)
            for start, end, step in zip(points, np.roll(points, -1, axis=0), shift):
                corners = (start, end, end + step, start + step)
                pieces.append(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))

            # Fill the wedge between the bands of each convex corner: the bands overlap at the others
            before = np.roll(outward, 1, axis=0)
            turn = before[:, 0] * outward[:, 1] - before[:, 1] * outward[:, 0]
            for index in np.nonzero(turn < 0)[0]:
                first = math.atan2(before[index, 1], before[index, 0])
                last = math.atan2(outward[index, 1], outward[index, 0])
                if last > first:
                    last -= 2 * math.pi
                pieces.append(sector(*points[index], first, last, radius))
    return db.Region(pieces)


def uncovered(area, ties, radius):
    if area.is_empty():
        return area
    return area - grown(near(ties, area, radius), radius)


def segment_distances(points, segments):
    start = segments[:, :2]
    along = segments[:, 2:] - start
    length2 = np.maximum((along ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))

    # Hold each block of points to about a million point and edge pairs
    size = max(1, 1_000_000 // len(segments))
    for first in range(0, len(points), size):
        chunk = points[first:first + size, None, :]
        t = np.clip(((chunk - start) * along).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[..., None] * along
        result[first:first + size] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return result


def distances(points, ties, first_margin):
    """Exact distance from each point to the outline of the ties, searching outward from each tile of points."""
    segments = rows_of(ties.edges().each())
    lower = np.minimum(segments[:, 0:2], segments[:, 2:4])
    upper = np.maximum(segments[:, 0:2], segments[:, 2:4])
    span = max(float((upper.max(axis=0) - lower.min(axis=0)).max()), float(np.ptp(points, axis=0).max()), 1.0)
    result = np.full(len(points), np.inf)

    # Measure each tile against the tie edges within a margin; a point nearer than the margin has its answer
    tile = 2 * first_margin
    keys = np.floor(points / tile).astype(np.int64)
    for key in np.unique(keys, axis=0):
        todo = np.nonzero(np.all(keys == key, axis=1))[0]
        bottom, top = key * tile, (key + 1) * tile
        margin = first_margin
        while len(todo):
            everything = margin > 2 * span
            close = np.all(upper >= bottom - margin, axis=1) & np.all(lower <= top + margin, axis=1)
            found = segment_distances(points[todo], segments[close]) if close.any() else np.full(len(todo), np.inf)
            done = (found <= margin) | everything
            result[todo[done]] = found[done]
            todo = todo[~done]
            margin *= 2
    return result


def probes(area):
    points = []
    for polygon in area.each():
        center = polygon.bbox().center()
        if polygon.inside(center):
            points.append((center.x, center.y))
        points.extend((p.x, p.y) for p in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend((p.x, p.y) for p in polygon.each_point_hole(hole))
    return np.array(points, dtype=float)


def farthest(nplus, ties, limit):
    """Bisect on the growth of the ties; return the worst distance, its place and the N+ beyond the limit."""
    # Start from the farthest corner of the N+, a distance surely reached
    points = probes(nplus)
    reached = distances(points, ties, limit)
    best = int(np.argmax(reached))
    found = (reached[best], points[best])
    low = math.floor(found[0])

    # Grow the ties over the whole N+ once, to the nearer of that distance and the limit
    if low < limit:
        remaining = uncovered(nplus, ties, low)
        beyond = uncovered(remaining, ties, limit)
    else:
        beyond = uncovered(nplus, ties, limit)
        remaining = uncovered(beyond, ties, low)
    if remaining.is_empty():
        return found[0], found[1], beyond
    if low < limit and not beyond.is_empty():
        low, remaining = limit, beyond

    # Bracket the worst distance
    high = limit if limit > low else 2 * low
    while True:
        left = uncovered(remaining, ties, high)
        if left.is_empty():
            break
        low, remaining = high, left
        high *= 2

    # Narrow to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left

    # Measure the exact distance at the corners and centres of what is left
    points = probes(remaining)
    reached = distances(points, near(ties, remaining, high), high)
    best = int(np.argmax(reached))
    if reached[best] > found[0]:
        found = (reached[best], points[best])
    return found[0], found[1], beyond


def latchup(layout, top, log=print):
    dbu = layout.dbu

    # Derive the wells and the active kinds
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - nwell - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    log(f"rules: LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")

    if nplus.is_empty():
        return Result("LU.b", True, "LU.b: no N+ active outside NWell, nothing to measure: pass")
    if ties.is_empty():
        center = nplus.bbox().center()
        place = (center.x * dbu, center.y * dbu)
        line = f"LU.b: no substrate tie at all, N+ active outside NWell around {where(place)}: FAIL"
        return Result("LU.b", False, line, place=place)

    worst, point, beyond = farthest(nplus, ties, round(LU_B_LIMIT / dbu))
    worst *= dbu
    place = (point[0] * dbu, point[1] * dbu)
    for polygon in list(beyond.each())[:LISTED]:
        center = polygon.bbox().center()
        log(f"rules: LU.b: N+ beyond {LU_B_LIMIT:g} um of any tie around {where((center.x * dbu, center.y * dbu))}")
    if beyond.count() > LISTED:
        log(f"rules: LU.b: and {beyond.count() - LISTED} more areas of N+ beyond {LU_B_LIMIT:g} um")

    # Judge on the measured distance: the grown ties reach one unit past the limit
    passed = worst <= LU_B_LIMIT + dbu / 2
    line = f"LU.b: worst distance {fmt(worst)} um at {where(place)}, limit {LU_B_LIMIT:g} um: {verdict(passed)}"
    return Result("LU.b", passed, line, worst, place, [place] if not passed else [])


# Wide-metal spacing

def rows_of(edges):
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in edges], dtype=float).reshape(-1, 4)


def wide_part(metal, exclude, half):
    core = metal - exclude if not exclude.is_empty() else metal
    return core.sized(-half).sized(half) & metal


def directions(rows):
    vectors = rows[:, 2:4] - rows[:, 0:2]
    return vectors / np.hypot(vectors[:, 0], vectors[:, 1])[:, None]


def facing(wide, edges, rule, dbu):
    """Pairs of a wide edge and a metal edge facing it from outside within the search distance over the run."""
    search = rule.search / dbu
    run = rule.run / dbu
    pairs = []

    # Drop the edges no longer than the run, such as those of contact squares: they cannot share one
    wide = wide[np.hypot(wide[:, 2] - wide[:, 0], wide[:, 3] - wide[:, 1]) > run]
    edges = edges[np.hypot(edges[:, 2] - edges[:, 0], edges[:, 3] - edges[:, 1]) > run]
    if not len(wide) or not len(edges):
        return pairs

    wide_direction = directions(wide)
    edge_direction = directions(edges)
    keys = np.round(wide_direction, 9)

    for key in np.unique(keys, axis=0):
        along = key / np.hypot(*key)
        normal = np.array([-along[1], along[0]])

        # Project both sides onto the wide edge's frame
        chosen = np.all(keys == key, axis=1)
        opposite = np.all(np.abs(edge_direction + along) < 1e-9, axis=1)
        if not opposite.any():
            continue
        theirs = edges[opposite]
        their_v = theirs[:, 0:2] @ normal
        their_u = np.sort(np.stack([theirs[:, 0:2] @ along, theirs[:, 2:4] @ along], axis=1), axis=1)
        order = np.argsort(their_v)
        their_v, their_u = their_v[order], their_u[order]

        for row in wide[chosen]:
            v = row[0:2] @ normal
            u = sorted((row[0:2] @ along, row[2:4] @ along))
            first = np.searchsorted(their_v, v + 1e-6, side="left")
            last = np.searchsorted(their_v, v + search, side="right")
            if first >= last:
                continue
            start = np.maximum(their_u[first:last, 0], u[0])
            end = np.minimum(their_u[first:last, 1], u[1])
            for index in np.nonzero(end - start > run)[0]:
                gap = their_v[first + index] - v
                pairs.append((gap, start[index], end[index], v, along, normal))

    pairs.sort(key=lambda pair: pair[0])
    return pairs


def band(pair, low, high, near, far):
    _, _, _, v, along, normal = pair
    corners = [u * along + (v + offset) * normal for u, offset in ((low, near), (high, near), (high, far), (low, far))]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in corners])


def free_runs(pair, polygons, boxes):
    gap, start, end = pair[:3]
    if gap <= 4:
        return [(start, end)]

    # Keep the strip two units clear of both edges: rounding its slanted corners to the grid moves them by up to one
    strip = band(pair, start, end, 2, gap - 2)
    frame = strip.bbox()
    touching = np.nonzero((boxes[:, 0] < frame.right) & (boxes[:, 2] > frame.left)
                          & (boxes[:, 1] < frame.top) & (boxes[:, 3] > frame.bottom))[0]

    # Find the stretches blocked by metal between the edges
    _, _, _, _, along, _ = pair
    blocked = []
    if len(touching):
        between = db.Region([polygons[index] for index in touching]) & db.Region(strip)
        for piece in between.each():
            projected = [p.x * along[0] + p.y * along[1] for p in piece.each_point_hull()]
            blocked.append((min(projected), max(projected)))

    # Subtract them from the common run
    runs = []
    cursor = start
    for low, high in sorted(blocked):
        if low > cursor:
            runs.append((cursor, min(low, end)))
        cursor = max(cursor, high)
        if cursor >= end:
            break
    if cursor < end:
        runs.append((cursor, end))
    return runs


def places(violations, dbu):
    """Merge the markers of the violations, which two wide lines find twice, and give each merged place its worst."""
    markers = db.Region([marker for _, _, marker in violations])
    markers.merge()
    pieces = list(markers.each())
    frames = np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in pieces], dtype=float)
    worst = {}
    alone = []
    for gap, spot, _ in sorted(violations, key=lambda item: item[0]):
        point = db.Point(round(spot[0] / dbu), round(spot[1] / dbu))
        around = np.nonzero((frames[:, 0] <= point.x) & (frames[:, 2] >= point.x)
                            & (frames[:, 1] <= point.y) & (frames[:, 3] >= point.y))[0]
        owner = next((index for index in around if pieces[index].inside(point)), None)

        # Keep a violation whose marker vanished in the merge, a sliver of a unit or two, as a place of its own
        if owner is None:
            alone.append((gap, spot))
        elif owner not in worst:
            worst[owner] = (gap, spot)
    return sorted(list(worst.values()) + alone)


def wide_spacing(layout, top, rule, log=print):
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    exclude = region(layout, top, IND) if rule.layer == "TopMetal2" else db.Region()
    polygons = list(metal.each())
    wide = wide_part(metal, exclude, round(rule.width / dbu) // 2)

    if wide.is_empty():
        log(f"rules: {rule.name}: {len(polygons)} {rule.layer} shapes, none wider than {rule.width:g} um")
        return Result(rule.name, True, f"{rule.name}: no {rule.layer} wider than {rule.width:g} um, nothing to measure: pass")

    # Pair the wide parts' outline edges with every metal edge, the line's own included
    wide_rows = rows_of((wide.edges() & metal.edges()).each())
    pairs = facing(wide_rows, rows_of(metal.edges().each()), rule, dbu)
    log(f"rules: {rule.name}: {len(polygons)} {rule.layer} shapes, {metal.interacting(wide).count()} wider than "
        f"{rule.width:g} um, {len(pairs)} facing edges within {rule.search:g} um")

    # Judge the pairs from the closest on, through the limit and the first judged spacing
    boxes = np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in polygons], dtype=float)
    limit = rule.limit / dbu
    run = rule.run / dbu
    judged = []
    for pair in pairs:
        gap, _, _, v, along, normal = pair
        if judged and gap >= limit - 1e-6 and gap > judged[0][0] + 1e-6:
            break

        # Place the pair in the middle of its longest free run, the lowest and leftmost of equal ones
        options = []
        for low, high in free_runs(pair, polygons, boxes):
            if high - low > run:
                middle = (low + high) / 2 * along + (v + gap / 2) * normal
                options.append((-round(high - low), (round(middle[0] * dbu, 6), round(middle[1] * dbu, 6)), low, high))
        if not options:
            continue
        _, spot, low, high = min(options)
        judged.append((gap, spot, band(pair, low, high, 0, gap)))

    if not judged:
        line = (f"{rule.name}: no {rule.layer} within {rule.search:g} um of a line wider than {rule.width:g} um "
                f"over a parallel run above {rule.run:g} um: pass")
        return Result(rule.name, True, line)

    worst, place = min((round(gap * dbu, 6), spot) for gap, spot, _ in judged)
    violations = places([(gap * dbu, spot, marker) for gap, spot, marker in judged if gap < limit - 1e-6], dbu)
    for gap, spot in violations[1:LISTED]:
        log(f"rules: {rule.name}: also {fmt(gap)} um at {where(spot)}")
    if len(violations) > LISTED:
        log(f"rules: {rule.name}: and {len(violations) - LISTED} more places under {rule.limit:g} um")

    passed = worst >= rule.limit - 1e-9
    line = f"{rule.name}: worst spacing {fmt(worst)} um at {where(place)}, limit {rule.limit:g} um: {verdict(passed)}"
    if len(violations) > 1:
        line += f" ({len(violations)} places)"
    return Result(rule.name, passed, line, worst, place, [spot for _, spot in violations])


# Whole run

def check(path, cell_name=None, log=print):
    log(f"rules: reading {path}")
    layout, top = load(path, cell_name)
    log(f"rules: cell {top.name}, database unit {layout.dbu:g} um")

    results = [latchup(layout, top, log)]
    log(results[-1].line)
    for rule in SPACING_RULES:
        results.append(wide_spacing(layout, top, rule, log))
        log(results[-1].line)
    return results


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2

    try:
        results = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rules: error: the check crashed", file=sys.stderr)
        return 2

    passed = all(result.passed for result in results)
    print(f"rules: {verdict(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
