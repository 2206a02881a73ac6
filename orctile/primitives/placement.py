"""Common-centroid placement of named groups of identical units on a grid, with a ring of dummies.

Used by the capacitor array (a grid of MIM units) and by the matched MOS rows (one row of finger pairs).
common_centroid pairs the cells by point symmetry about the grid's centre; a group's odd unit takes the centre cell
or shares a symmetric pair with another odd unit; the other pairs, ring by ring from the centre, are dealt to the
groups in proportion to their counts. centroid_offsets and check_centroids measure the result in unit pitches.
"""
from __future__ import annotations

import math

DUMMY = "DUM"  # placement name of dummy cells (in the capacitor array also the net of their plates)
SPARE = "_spare"  # placement name of free cells (drawn as dummies)
CENTROID_TARGET_PITCH = 0.25  # the placement's own bound on a group's centroid offset, in unit pitches
CENTROID_CHECK_PITCH = 0.5  # the bound a drawn array must meet (architecture 4.2; the layout check's default)

Grid = list[list[str]]  # grid[row][col], row 0 at the bottom


class PlacementError(ValueError):
    """A placement that does not fit its grid or misses the centroid bound."""

def check_counts(counts: dict[str, int]) -> None:
    if not counts:
        raise PlacementError("no groups to place")
    for name, n in counts.items():
        if not isinstance(n, int) or n < 1:
            raise PlacementError(f"group {name} has {n!r} units; each group needs a whole number of at least 1")
        if name in (DUMMY, SPARE):
            raise PlacementError(f"group name {name} is reserved for dummies")


def common_centroid(counts: dict[str, int], rows: int, cols: int) -> Grid:
    """Place the groups' units on a rows x cols grid about a common centroid; free cells are SPARE.

    Cells are paired by point symmetry (r, c) <-> (rows-1-r, cols-1-c). Each group fills whole pairs; the odd
    units take the centre cell (when rows and cols are both odd; the group with the fewest units gets it, as
    its centroid would move most) and share the pairs nearest the centre, two odd units to a pair, fewest
    units nearest. The other pairs, ordered ring by ring from the centre (then by angle), are dealt to the
    groups by largest remainder, so each group takes its share of every ring.
    """
    check_counts(counts)
    total = sum(counts.values())
    if rows < 1 or cols < 1 or total > rows * cols:
        raise PlacementError(f"{total} units do not fit a {rows} x {cols} grid")
    need = dict(counts)
    if rows * cols > total:
        need[SPARE] = rows * cols - total
    yc, xc = (rows - 1) / 2, (cols - 1) / 2
    centre = (rows // 2, cols // 2) if rows % 2 and cols % 2 else None

    def key(rc):
        dy, dx = rc[0] - yc, rc[1] - xc
        return (dx * dx + dy * dy, math.atan2(dy, dx), rc)

    # one representative of each symmetric pair: the upper half plane, and the right half of the middle row
    reps = sorted(((r, c) for r in range(rows) for c in range(cols)
                   if (r - yc > 0) or (r - yc == 0 and c - xc > 0)), key=key)
    grid: Grid = [["" for _ in range(cols)] for _ in range(rows)]

    def put(rc, name):
        r, c = rc
        grid[r][c] = name

    def mirror(rc):
        return (rows - 1 - rc[0], cols - 1 - rc[1])

    odd = sorted((g for g, n in need.items() if n % 2), key=lambda g: (g == SPARE, need[g], g))
    if centre is not None:
        if not odd:
            raise PlacementError("internal: an odd grid with no odd group")  # parity makes this impossible
        put(centre, odd.pop(0))
    if len(odd) % 2:
        raise PlacementError("internal: odd units left without a partner")  # parity makes this impossible
    pairs = list(reps)
    while odd:
        rc = pairs.pop(0)
        put(rc, odd.pop(0))
        put(mirror(rc), odd.pop(0))
    left = {g: n // 2 for g, n in need.items()}
    n_pairs = len(pairs)
    if sum(left.values()) != n_pairs:
        raise PlacementError("internal: pairs and counts disagree")
    dealt = {g: 0 for g in left}
    order = list(left)  # deterministic tie break: the caller's group order, spares last
    for i, rc in enumerate(pairs, start=1):
        g = max((g for g in order if dealt[g] < left[g]),
                key=lambda g: (i * left[g] / n_pairs - dealt[g], left[g], -order.index(g)))
        dealt[g] += 1
        put(rc, g)
        put(mirror(rc), g)
    return grid


def centroid_offsets(grid: Grid) -> dict[str, tuple[float, float]]:
    """Each group's centroid minus the grid's centre, (dx, dy) in unit pitches; dummies and spares left out."""
    rows, cols = len(grid), len(grid[0]) if grid else 0
    if rows == 0 or cols == 0 or any(len(row) != cols for row in grid):
        raise PlacementError("the grid is empty or not rectangular")
    yc, xc = (rows - 1) / 2, (cols - 1) / 2
    sums: dict[str, list[float]] = {}
    for r, row in enumerate(grid):
        for c, name in enumerate(row):
            if name in (DUMMY, SPARE):
                continue
            s = sums.setdefault(name, [0.0, 0.0, 0])
            s[0] += c - xc
            s[1] += r - yc
            s[2] += 1
    return {g: (s[0] / s[2], s[1] / s[2]) for g, s in sums.items()}


def check_centroids(grid: Grid, tol_pitch: float = CENTROID_CHECK_PITCH) -> dict[str, float]:
    """Largest of |dx|, |dy| per group; raises PlacementError when any group's exceeds tol_pitch."""
    worst = {g: max(abs(dx), abs(dy)) for g, (dx, dy) in centroid_offsets(grid).items()}
    bad = {g: v for g, v in worst.items() if v > tol_pitch + 1e-12}
    if bad:
        text = ", ".join(f"{g} {v:.3f}" for g, v in sorted(bad.items()))
        raise PlacementError(f"centroid off the array's centre by more than {tol_pitch} pitch: {text}")
    return worst


def choose_grid(counts: dict[str, int], aspect: float = 1.0,
                tol_pitch: float = CENTROID_TARGET_PITCH) -> tuple[int, int]:
    """(rows, cols) of the inner grid whose common_centroid placement meets tol_pitch with the fewest cells once
    the dummy ring is added; among equals, the most nearly square array for cells `aspect` times as wide as
    they are tall, then the fewer rows."""
    check_counts(counts)
    total = sum(counts.values())
    options = []
    for rows in range(1, total + 1):
        cols = -(-total // rows)
        options.append(((rows + 2) * (cols + 2), abs(math.log((cols + 2) * aspect / (rows + 2))), rows, cols))
    for _, _, rows, cols in sorted(options):
        try:
            check_centroids(common_centroid(counts, rows, cols), tol_pitch)
        except PlacementError:
            continue
        return rows, cols
    raise PlacementError(f"no grid places {counts} within {tol_pitch} pitch")


def with_dummy_ring(grid: Grid) -> Grid:
    """The grid inside a complete ring of DUMMY cells, spares turned into dummies."""
    cols = len(grid[0])
    inner = [[DUMMY] + [DUMMY if x == SPARE else x for x in row] + [DUMMY] for row in grid]
    return [[DUMMY] * (cols + 2)] + inner + [[DUMMY] * (cols + 2)]


def ring_is_complete(grid: Grid) -> bool:
    """True when every cell of the outermost ring is a dummy."""
    if not grid or not grid[0]:
        return False
    rows, cols = len(grid), len(grid[0])
    edge = [grid[0][c] for c in range(cols)] + [grid[rows - 1][c] for c in range(cols)]
    edge += [grid[r][0] for r in range(rows)] + [grid[r][cols - 1] for r in range(rows)]
    return all(x == DUMMY for x in edge)
