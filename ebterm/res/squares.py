"""Resistor squares count."""

import heapq
import math
import numbers
from dataclasses import dataclass

import klayout.db as db

DBU = 0.001
KAPPA = 1.85
CORNER_SQUARES = 0.5

# most path squares that a dead run wrapping one corner may lie beside
DEAD_WRAP_SQUARES = 2.0

OPPOSITE = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}


class SquaresError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    kind: str
    box: tuple
    squares: float


@dataclass(frozen=True)
class Count:
    squares: float
    corners: int
    straight: float
    dead_area_um2: float
    pieces: tuple


@dataclass
class Boundary:
    axis: str
    at: int
    low: int
    high: int
    inward: int


# check and snap the input

def _coordinate(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SquaresError(f"{what}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SquaresError(f"{what}: coordinate {value} is not finite")
    return int(round(value / DBU))


def _point(item, what):
    if isinstance(item, (str, bytes)) or not hasattr(item, "__len__") or len(item) != 2:
        raise SquaresError(f"{what}: {item!r} is not an x y pair")
    return (_coordinate(item[0], what), _coordinate(item[1], what))


def _points(points, what):
    if isinstance(points, (str, bytes)) or not hasattr(points, "__iter__"):
        raise SquaresError(f"{what}: expected a list of x y pairs, got {points!r}")
    return [_point(item, what) for item in points]


def _segments(edges, what):
    if isinstance(edges, (str, bytes)) or not hasattr(edges, "__iter__"):
        raise SquaresError(f"{what}: expected a list of edge segments, got {edges!r}")
    segments = []
    for item in edges:
        if isinstance(item, (str, bytes)) or not hasattr(item, "__len__") or len(item) != 2:
            raise SquaresError(f"{what}: {item!r} is not a pair of end points")
        segments.append((_point(item[0], what), _point(item[1], what)))
    return segments


def _um(value):
    return round(value * DBU, 6)


def _box_um(box):
    return tuple(_um(value) for value in box)


def _area2(ring):
    return sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(ring, ring[1:] + ring[:1]))


def _outline(body_points):
    points = _points(body_points, "body")
    if len(points) < 4:
        raise SquaresError(f"body: {len(points)} points, an orthogonal polygon needs at least 4")

    # drop repeated points and the closing point
    ring = []
    for point in points:
        if not ring or point != ring[-1]:
            ring.append(point)
    if len(ring) > 1 and ring[0] == ring[-1]:
        ring.pop()

    # reject diagonal edges
    for (x1, y1), (x2, y2) in zip(ring, ring[1:] + ring[:1]):
        if x1 != x2 and y1 != y2:
            raise SquaresError(f"body: edge ({_um(x1)}, {_um(y1)}) to ({_um(x2)}, {_um(y2)}) "
                               "is neither horizontal nor vertical")

    # drop points in the middle of a straight run
    changed = True
    while changed and len(ring) >= 3:
        changed = False
        for index in range(len(ring)):
            before, point, after = ring[index - 1], ring[index], ring[(index + 1) % len(ring)]
            if (before[0] == point[0] == after[0]) or (before[1] == point[1] == after[1]):
                del ring[index]
                changed = True
                break
    if len(ring) < 4:
        raise SquaresError("body: the polygon has no area")
    return ring


# find touching edges with klayout

def edges_between(body_points, contact_points):
    """Segments of the body boundary that the contact boundary runs along, in um."""
    regions = []
    for what, points in (("body", body_points), ("contact", contact_points)):
        ring = _points(points, what)
        if len(ring) < 3:
            raise SquaresError(f"{what}: {len(ring)} points do not make a polygon")
        regions.append(db.Region(db.Polygon([db.Point(x, y) for x, y in ring])))
    common = regions[0].edges() & regions[1].edges()
    segments = []
    for edge in common.each():
        ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        segments.append(tuple((_um(x), _um(y)) for x, y in ends))
    return sorted(segments)


# slice the body into cells

class _Body:
    def __init__(self, ring):
        self.ring = ring
        self.xs = sorted({x for x, _ in ring})
        self.ys = sorted({y for _, y in ring})
        self.inside = {}
        for i in range(len(self.xs) - 1):
            for j in range(len(self.ys) - 1):
                self.inside[i, j] = self._contains(self.xs[i] + self.xs[i + 1], self.ys[j] + self.ys[j + 1])

        # compare areas to catch an outline that crosses itself
        area = sum((self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j])
                   for (i, j), inside in self.inside.items() if inside)
        if area == 0:
            raise SquaresError("body: the polygon has no area")
        if 2 * area != abs(_area2(ring)):
            raise SquaresError("body: the outline crosses or retraces itself")

        self.edges = [self._edge(p1, p2) for p1, p2 in zip(ring, ring[1:] + ring[:1])]

    def _contains(self, x2, y2):
        # Work in doubled coordinates, so a cell centre never lies on an edge.
        crossings = 0
        for (xa, ya), (xb, yb) in zip(self.ring, self.ring[1:] + self.ring[:1]):
            if xa == xb and 2 * xa > x2 and min(2 * ya, 2 * yb) < y2 < max(2 * ya, 2 * yb):
                crossings += 1
        return crossings % 2 == 1

    def is_inside(self, i, j):
        return self.inside.get((i, j), False)

    def _edge(self, p1, p2):
        if p1[1] == p2[1]:
            low, high = sorted((p1[0], p2[0]))
            i = self.xs.index(low)
            j = self.ys.index(p1[1])
            return Boundary("x", p1[1], low, high, 1 if self.is_inside(i, j) else -1)
        low, high = sorted((p1[1], p2[1]))
        i = self.xs.index(p1[0])
        j = self.ys.index(low)
        return Boundary("y", p1[0], low, high, 1 if self.is_inside(i, j) else -1)

    def lanes(self, edge, low, high):
        """Grid lanes that an interval of a boundary edge opens onto."""
        along = self.xs if edge.axis == "x" else self.ys
        return [k for k in range(len(along) - 1) if along[k] < high and along[k + 1] > low]

    def run(self, edge, lane):
        """Inside cells straight in from a boundary edge, and their depth."""
        across = self.ys if edge.axis == "x" else self.xs
        k = across.index(edge.at)
        if edge.inward < 0:
            k -= 1
        cells, depth = [], 0
        while 0 <= k < len(across) - 1:
            cell = (lane, k) if edge.axis == "x" else (k, lane)
            if not self.is_inside(*cell):
                break
            cells.append(cell)
            depth += across[k + 1] - across[k]
            k += edge.inward
        return cells, depth


def _edge_for(body, segment, label):
    (x1, y1), (x2, y2) = segment
    if (x1, y1) == (x2, y2):
        raise SquaresError(f"contact {label}: segment at ({_um(x1)}, {_um(y1)}) has no length")
    if x1 != x2 and y1 != y2:
        raise SquaresError(f"contact {label}: segment ({_um(x1)}, {_um(y1)}) to ({_um(x2)}, {_um(y2)}) "
                           "is not horizontal or vertical")
    axis, at = ("x", y1) if y1 == y2 else ("y", x1)
    low, high = sorted((x1, x2) if axis == "x" else (y1, y2))
    for index, edge in enumerate(body.edges):
        if edge.axis == axis and edge.at == at and edge.low <= low and high <= edge.high:
            return index, low, high
    raise SquaresError(f"contact {label}: segment ({_um(x1)}, {_um(y1)}) to ({_um(x2)}, {_um(y2)}) "
                       "is not on the body boundary")


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(item) for item in merged]


def _contact(body, edges, label, cuts):
    segments = _segments(edges, f"contact {label}")
    if not segments:
        raise SquaresError(f"contact {label}: no edge on the body boundary")

    # sort the segments onto body edges
    by_edge = {}
    for segment in segments:
        index, low, high = _edge_for(body, segment, label)
        by_edge.setdefault(index, []).append((low, high))

    raw, touches = [], []
    for index, intervals in sorted(by_edge.items()):
        edge = body.edges[index]
        for low, high in _merge(intervals):
            raw.append((index, low, high))
            if (low, high) == (edge.low, edge.high):
                touches.append((index, low, high))
                continue

            # compare the edge length with the body depth behind the contact
            depth = min(body.run(edge, lane)[1] for lane in body.lanes(edge, low, high))
            if edge.high - edge.low <= depth:
                touches.append((index, edge.low, edge.high))
                continue

            # cut the cells behind each contact end on a long side
            touches.append((index, low, high))
            along = body.xs if edge.axis == "x" else body.ys
            for end in (low, high):
                if end in along:
                    continue
                lane = body.lanes(edge, end, end + 1)[0]
                for cell in body.run(edge, lane)[0]:
                    cuts.setdefault((edge.axis,) + cell, set()).add(end)
    return raw, sorted(set(touches))


def _blocks(body, cuts):
    """Inside grid cells joined across grid lines that no body vertex ends.

    A grid line runs across the whole body from each vertex, so a notch far
    away would slice a corner in two. Each line is taken as chords, each a
    stretch with inside cells on both sides. A chord that ends in a body
    vertex stays, and so does one beside a cell that a contact cuts; every
    other chord is removed. Every reflex vertex keeps both its chords, so the
    joined cells are rectangles again.
    """
    vertices = set(body.ring)
    columns, rows = len(body.xs) - 1, len(body.ys) - 1
    cut = {(i, j) for (_, i, j) in cuts}
    parent = {cell: cell for cell, inside in body.inside.items() if inside}

    def find(cell):
        while parent[cell] != cell:
            parent[cell] = parent[parent[cell]]
            cell = parent[cell]
        return cell

    # chords along x, then along y
    for axis in ("x", "y"):
        lines, along = (range(1, rows), columns) if axis == "x" else (range(1, columns), rows)
        for line in lines:
            chord = []
            for k in range(along + 1):
                pair = (((k, line - 1), (k, line)) if axis == "x" else ((line - 1, k), (line, k))) if k < along else None
                if pair and body.is_inside(*pair[0]) and body.is_inside(*pair[1]):
                    chord.append(pair)
                    continue
                if chord:
                    first, last = chord[0][1], chord[-1][1]
                    if axis == "x":
                        ends = ((body.xs[first[0]], body.ys[line]), (body.xs[last[0] + 1], body.ys[line]))
                    else:
                        ends = ((body.xs[line], body.ys[first[1]]), (body.xs[line], body.ys[last[1] + 1]))
                    if not any(end in vertices for end in ends) and not any(c in cut for p in chord for c in p):
                        for low, high in chord:
                            parent[find(low)] = find(high)
                chord = []

    # gather each group as one rectangle
    groups = {}
    for cell in parent:
        groups.setdefault(find(cell), []).append(cell)
    blocks = []
    for members in groups.values():
        i0, i1 = min(i for i, _ in members), max(i for i, _ in members)
        j0, j1 = min(j for _, j in members), max(j for _, j in members)
        if len(members) != (i1 - i0 + 1) * (j1 - j0 + 1):
            raise SquaresError("joined cells do not form a rectangle; this shape is outside what the count handles")
        blocks.append((i0, i1, j0, j1, len(members) == 1 and members[0] in cut))
    return blocks


def _cells(body, cuts):
    cells = []
    for i0, i1, j0, j1, was_cut in sorted(_blocks(body, cuts), key=lambda item: (item[0], item[2])):
        xs = {body.xs[i0], body.xs[i1 + 1]}
        ys = {body.ys[j0], body.ys[j1 + 1]}
        if was_cut:
            xs |= cuts.get(("x", i0, j0), set())
            ys |= cuts.get(("y", i0, j0), set())
        xs, ys = sorted(xs), sorted(ys)
        for x1, x2 in zip(xs, xs[1:]):
            for y1, y2 in zip(ys, ys[1:]):
                cells.append((x1, y1, x2, y2))
    return cells


def _overlap(body, first, second):
    for index, low, high in first:
        for other, other_low, other_high in second:
            if index == other and min(high, other_high) > max(low, other_low):
                edge = body.edges[index]
                start, end = max(low, other_low), min(high, other_high)
                ends = ((start, edge.at), (end, edge.at)) if edge.axis == "x" else ((edge.at, start), (edge.at, end))
                return tuple((_um(x), _um(y)) for x, y in ends)
    return None


def _touching(body, cells, touches):
    """For each cell, the sides a contact covers and the middle of each covered stretch."""
    found = {}
    for index, low, high in touches:
        edge = body.edges[index]
        for number, (x1, y1, x2, y2) in enumerate(cells):
            if edge.axis == "x":
                side = "bottom" if edge.inward > 0 else "top"
                line, start, end = (y1 if edge.inward > 0 else y2), max(x1, low), min(x2, high)
                middle = ((start + end) / 2, edge.at)
            else:
                side = "left" if edge.inward > 0 else "right"
                line, start, end = (x1 if edge.inward > 0 else x2), max(y1, low), min(y2, high)
                middle = (edge.at, (start + end) / 2)
            if line == edge.at and end > start:
                found.setdefault(number, {})[side] = middle
    return found


def _neighbours(cells):
    links = {number: {} for number in range(len(cells))}
    for a, (ax1, ay1, ax2, ay2) in enumerate(cells):
        for b, (bx1, by1, bx2, by2) in enumerate(cells):
            if ax2 == bx1 and min(ay2, by2) > max(ay1, by1):
                links[a][b], links[b][a] = "right", "left"
            elif ay2 == by1 and min(ax2, bx2) > max(ax1, bx1):
                links[a][b], links[b][a] = "top", "bottom"
    return links


def _centre(cell):
    x1, y1, x2, y2 = cell
    return ((x1 + x2) / 2, (y1 + y2) / 2)


def _distance(p, q):
    return math.hypot(p[0] - q[0], p[1] - q[1])


def _route(cells, links, from_a, to_b):
    """Shortest chain of cells from contact A to contact B, by centre distance."""
    centres = [_centre(cell) for cell in cells]
    best = {}
    heap = []
    for number, sides in sorted(from_a.items()):
        for side, middle in sorted(sides.items()):
            heapq.heappush(heap, (_distance(middle, centres[number]), number, -1, side))
    while heap:
        cost, number, previous, side = heapq.heappop(heap)
        if number in best:
            continue
        best[number] = (cost, previous, side)
        for other in sorted(links[number]):
            if other not in best:
                heapq.heappush(heap, (cost + _distance(centres[number], centres[other]), other, number, None))

    # pick the cheapest cell that reaches B
    ends = []
    for number, sides in sorted(to_b.items()):
        if number in best:
            for side, middle in sorted(sides.items()):
                ends.append((best[number][0] + _distance(centres[number], middle), number, side))
    if not ends:
        return None
    _, number, exit_side = min(ends)

    path = []
    while number != -1:
        path.append(number)
        number = best[number][1]
    path.reverse()
    return path, best[path[0]][2], exit_side


def _check_contacts(cells, path, from_a, to_b):
    on_path = set(path)
    for label, touching, allowed in (("A", from_a, path[0]), ("B", to_b, path[-1])):
        for number in touching:
            if number in on_path and number != allowed:
                raise SquaresError(f"contact {label} also feeds {_box_um(cells[number])} further along the path; "
                                   "this shape is outside what the count handles")
        if len(touching.get(allowed, {})) > 1:
            raise SquaresError(f"contact {label} covers two sides of {_box_um(cells[allowed])}; "
                               "this shape is outside what the count handles")


def _directions(cells, links, path, entry_side, exit_side):
    """Entry and exit side of every cell on the path."""
    sides = []
    for place, number in enumerate(path):
        enter = entry_side if place == 0 else links[number][path[place - 1]]
        leave = exit_side if place == len(path) - 1 else links[number][path[place + 1]]
        if enter == leave:
            raise SquaresError(f"current enters and leaves {_box_um(cells[number])} on the same side; "
                               "this shape is outside what the count handles")
        sides.append((enter, leave))
    return sides


def _runs(cells, path, sides):
    """Run number of each path cell: straight cells in line with the same span across share one."""
    runs, run, last = [], -1, None
    for number, (enter, leave) in zip(path, sides):
        x1, y1, x2, y2 = cells[number]
        if OPPOSITE[enter] == leave:
            key = ("x", y1, y2) if enter in ("left", "right") else ("y", x1, x2)
        else:
            key = None
        if key is None or key != last:
            run += 1
        runs.append(run)
        last = key
    return runs


def _side_groups(cells, links, path, sides, fed_cells):
    """Cells off the path that carry current, and the area of those that do not."""
    on_path = {number: place for place, number in enumerate(path)}
    corner = [OPPOSITE[enter] != leave for enter, leave in sides]
    run = _runs(cells, path, sides)
    squares = []
    for number, (enter, leave), turning in zip(path, sides, corner):
        x1, y1, x2, y2 = cells[number]
        along, across = ((x2 - x1), (y2 - y1)) if enter in ("left", "right") else ((y2 - y1), (x2 - x1))
        squares.append(CORNER_SQUARES if turning else along / across)
    seen, live, dead = set(), set(), []
    for start in range(len(cells)):
        if start in on_path or start in seen:
            continue
        group, stack = [], [start]
        seen.add(start)
        while stack:
            number = stack.pop()
            group.append(number)
            for other in links[number]:
                if other not in on_path and other not in seen:
                    seen.add(other)
                    stack.append(other)

        # A group that reaches no contact and hangs off one straight run is a
        # dead end. So is one that wraps a single corner, if the stretch it
        # meets spans no more than DEAD_WRAP_SQUARES of the path: beyond that
        # it runs beside a leg and carries current.
        fed = any(number in fed_cells for number in group)
        places = sorted({on_path[other] for number in group for other in links[number] if other in on_path})
        if not places:
            raise SquaresError(f"{_box_um(cells[start])} is not connected to the path")
        unbroken = places[-1] - places[0] + 1 == len(places)
        turns = sum(corner[place] for place in places)
        runs = len({run[place] for place in places})
        span = sum(squares[place] for place in places)
        if fed or not unbroken or turns > 1 or (runs > 1 and (turns == 0 or span > DEAD_WRAP_SQUARES)):
            live.update(group)
        else:
            dead += group
    return live, dead


def _widen(cells, links, number, flow, live, claimed):
    """Live cells beside a straight path cell over its whole length, and their width."""
    x1, y1, x2, y2 = cells[number]
    span = (y1, y2) if flow == "y" else (x1, x2)
    beside = ("left", "right") if flow == "y" else ("bottom", "top")
    width = (x2 - x1) if flow == "y" else (y2 - y1)
    stack = [number]
    while stack:
        current = stack.pop()
        for other, side in sorted(links[current].items()):
            if side not in beside or other not in live or other in claimed:
                continue
            ox1, oy1, ox2, oy2 = cells[other]
            if ((oy1, oy2) if flow == "y" else (ox1, ox2)) != span:
                continue
            claimed.add(other)
            width += (ox2 - ox1) if flow == "y" else (oy2 - oy1)
            stack.append(other)
    return width


def count(body_points, contact_a_edges, contact_b_edges):
    """Count the squares of an orthogonal resistor body between its two contacts.

    The body is split into rectangles oriented along the current, and each bend
    corner counts half a square. The body is sliced on a grid of all its vertex
    coordinates. A contact that covers only part of a body edge is a side
    contact when that edge is longer than the body's depth straight in from the
    contact, and the cells behind it are then also sliced at the contact's ends.
    A partial contact on a shorter edge is an end contact and is taken as
    covering the whole end. The path is the shortest chain of inside cells, by
    centre distance, from the cells that contact A touches to those that
    contact B touches.

    On the path, each cell is entered from the previous cell (or contact A) and
    left to the next cell (or contact B). A cell entered and left on opposite
    sides is a straight piece, and a cell entered and left on adjacent sides is
    a corner, which counts 0.5 square whatever its aspect ratio, so a corner
    joining legs of unequal width is only an estimate.

    Cells off the path fall into connected groups. A group that touches a
    contact where it is drawn, that meets the path in two or more separate
    stretches, or that joins more than one straight run or corner (beyond the
    dead runs below), carries current: each of its cells must lie beside a straight piece over
    that piece's whole length, and widens it. A straight piece counts its
    length along the current over its total width across, and pieces in series
    add, so a width step is two rectangles in series, each its own length over
    its own width. The spreading of the current at the step is left out, so
    the count reads low behind a step from a wide piece into a narrow one and
    is only exact where both widths run far from the step.

    A group that touches no contact and hangs off a single straight run is a
    dead end (a stub off a side, a band run on past its contact), carries no
    current and counts nothing. So is a group that wraps one corner where the
    stretch of path it meets spans at most DEAD_WRAP_SQUARES squares (a run
    carried on beyond a corner, also one wider than the leg it turns into). The
    current spreads a little into such a run where it lies beside the leg, so
    the count reads slightly high there. A wider section in the middle of a
    bar that reaches no contact looks the same to the count, so it is counted
    at the bar's width and reads high.

    It raises SquaresError rather than guessing where a live cell lies beside a
    corner or beside only part of a straight piece (for example a band wider
    than the leg it turns from), where a contact feeds a cell further along the
    path or wraps round a corner cell, where the current would enter and leave
    a cell on one side, for a body that is not orthogonal or has no area, for
    contacts that miss the body boundary or overlap, contacts not connected
    through the body, and input that is not numbers. A body with a hole must
    not be passed in, because only its outline is read.

    Coordinates are in um and are snapped to a 1 nm grid.
    """
    ring = _outline(body_points)
    body = _Body(ring)

    cuts = {}
    raw_a, touches_a = _contact(body, contact_a_edges, "A", cuts)
    raw_b, touches_b = _contact(body, contact_b_edges, "B", cuts)

    # reject overlapping contacts, before and after widening end contacts
    shared = _overlap(body, raw_a, raw_b)
    if shared:
        raise SquaresError(f"contacts A and B overlap along {shared[0]} to {shared[1]}")
    shared = _overlap(body, touches_a, touches_b)
    if shared:
        raise SquaresError(f"contacts A and B share the end {shared[0]} to {shared[1]} "
                           "once a partial end contact is taken as the whole end")

    cells = _cells(body, cuts)
    links = _neighbours(cells)
    from_a = _touching(body, cells, touches_a)
    to_b = _touching(body, cells, touches_b)

    found = _route(cells, links, from_a, to_b)
    if found is None:
        raise SquaresError("contacts A and B are not connected through the body")
    path, entry_side, exit_side = found
    _check_contacts(cells, path, from_a, to_b)
    sides = _directions(cells, links, path, entry_side, exit_side)
    # judge side groups by the contacts as drawn, not widened to a whole end
    drawn = set(_touching(body, cells, raw_a)) | set(_touching(body, cells, raw_b))
    live, dead = _side_groups(cells, links, path, sides, drawn)

    # add up the pieces along the path, each straight one with the cells beside it
    pieces = []
    claimed = set()
    for number, (enter, leave) in zip(path, sides):
        x1, y1, x2, y2 = cells[number]
        if OPPOSITE[enter] == leave:
            flow = "x" if enter in ("left", "right") else "y"
            along = (x2 - x1) if flow == "x" else (y2 - y1)
            across = _widen(cells, links, number, flow, live, claimed)
            pieces.append(Piece("straight", _box_um(cells[number]), along / across))
        else:
            pieces.append(Piece("corner", _box_um(cells[number]), CORNER_SQUARES))

    # every live cell must widen one straight piece
    for number in sorted(live - claimed):
        raise SquaresError(f"current also flows through {_box_um(cells[number])}, which lies beside no "
                           "straight piece of the path over its whole length; "
                           "this shape is outside what the count handles")

    straight = sum(piece.squares for piece in pieces if piece.kind == "straight")
    corners = sum(1 for piece in pieces if piece.kind == "corner")
    dead_area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in (cells[number] for number in dead))
    return Count(squares=straight + CORNER_SQUARES * corners, corners=corners, straight=straight,
                 dead_area_um2=dead_area * DBU * DBU, pieces=tuple(pieces))


# convert to model conventions

def _checked(result):
    if not isinstance(result, Count):
        raise SquaresError(f"expected a Count, got {result!r}")
    return result


def kit_squares(result, kappa=KAPPA):
    """Length in squares as the kit's rppd and rsil models take it, each corner 1/kappa square."""
    result = _checked(result)
    if isinstance(kappa, bool) or not isinstance(kappa, numbers.Real) or not math.isfinite(kappa) or kappa <= 0:
        raise SquaresError(f"kappa must be a positive number, got {kappa!r}")
    return result.straight + result.corners / kappa


def magic_squares(result):
    """Length in squares along Magic's centre line, a full square per corner."""
    result = _checked(result)
    return result.straight + result.corners
