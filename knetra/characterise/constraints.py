"""Constraint tables of a cell (setup, hold, recovery, removal on related_pin_transition x
constrained_pin_transition; min_pulse_width on the pin's own transition): searches at grid points, the
largest over the side states; refinement where a grid-cell centre misses; and the proof of a table between
its points against direct searches at every grid-cell centre and at one point off the grid inside the last
interval of each axis. The bound is the arcs' own, max(5% of the search's value, 2 ps) (grid.bound_s).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kit.cells import constraint_arcs
from ..spice.runner import RunError
from . import flop, grid

NS = 1e-9
REFINE_MARGIN = 1.0  # a grid cell is split where its centre misses the bound itself
OFF_GRID = (0.3, 0.7)  # the proof's point off the grid: this far into the last interval of index_1, index_2


@dataclass(frozen=True)
class Spec:
    """One constraint table: the `edge`_constraint of `pin`'s timing group of `timing_type`."""

    pin: str
    related_pin: str
    timing_type: str
    edge: str

    @property
    def kind(self) -> str:
        return self.timing_type.split("_")[0]

    @property
    def pulse(self) -> bool:
        return self.timing_type == "min_pulse_width"

    @property
    def key(self) -> str:
        return f"{self.pin}:{self.timing_type}:{self.edge}"

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    @property
    def group(self) -> str:
        """The name that `characterise(only=...)` selects this table's family by."""
        return f"pulse:{self.edge}:{self.pin}" if self.pulse else f"{self.kind}:{self.edge}"


def specs(function) -> list[Spec]:
    return [Spec(arc.pin, arc.related_pin, arc.timing_type, edge)
            for arc in constraint_arcs(function) for edge in arc.constraint_edges]


def start_index(grids, spec: Spec) -> tuple[list[float], list[float] | None]:
    """The index values (ns) a table starts from, or has in the committed library: its own entry in
    grids.constraint_tables, else constraint_ns on each axis."""
    own = grids.constraint_tables.get(spec.key)
    if own:
        return list(own[0]), (None if spec.pulse else list(own[1]))
    return list(grids.constraint_ns), (None if spec.pulse else list(grids.constraint_ns))


def points_of(index_1, index_2) -> list[tuple]:
    if index_2 is None:
        return [(x,) for x in index_1]
    return [(x, y) for x in index_1 for y in index_2]


def centre_points(index_1, index_2) -> list[tuple[str, tuple]]:
    """('centre i,j', point) of every grid cell; a pulse table's intervals by their middles."""
    if index_2 is None:
        return [(f"centre {i}", (round((a + b) / 2, 6),)) for i, (a, b) in enumerate(zip(index_1, index_1[1:]))]
    return [(f"centre {i},{j}", (round(x, 6), round(y, 6))) for i, j, x, y in grid.centres(index_1, index_2)]


def off_grid_point(index_1, index_2) -> tuple[str, tuple]:
    """A point off the grid on every axis, inside the last interval of each, away from its centre."""
    def inside(index, fraction):
        return round(index[-2] + fraction * (index[-1] - index[-2]), 6)
    if index_2 is None:
        return "last interval", (inside(index_1, OFF_GRID[0]),)
    return "last interval", (inside(index_1, OFF_GRID[0]), inside(index_2, OFF_GRID[1]))


def proof_points(index_1, index_2) -> list[tuple[str, tuple]]:
    return centre_points(index_1, index_2) + [off_grid_point(index_1, index_2)]


def interpolate(index_1, index_2, values, point) -> float:
    if index_2 is None:
        return grid.interpolate_1d(index_1, values, point[0])
    return grid.interpolate(index_1, index_2, values, point[0], point[1])


def over_bound(interpolated_ns: float, searched_ns: float) -> float:
    """|table - search| over the bound of the search's value."""
    return abs(interpolated_ns - searched_ns) * NS / grid.bound_s(searched_ns * NS)


@dataclass
class PointError:
    where: str
    point: tuple
    interpolated_ns: float
    searched_ns: float

    @property
    def ratio(self) -> float:
        return over_bound(self.interpolated_ns, self.searched_ns)


def worst(errors: list[PointError]) -> PointError:
    """The point with the largest error over its bound (the first of equals)."""
    if not errors:
        raise RunError("no proof point was searched")
    return max(errors, key=lambda error: error.ratio)


@dataclass
class TableResult:
    spec: Spec
    index_1: list[float]
    index_2: list[float] | None
    values: list  # ns, values[i][j] (or values[i] for a pulse width)
    rounds: int
    errors: list[PointError] = field(default_factory=list)
    transients: int = 0  # of this table's distinct decks: grid points, centres, proof point
    resolution_ps: float = 0.0  # the widest final bracket over the table's own points

    @property
    def worst(self) -> PointError:
        return worst(self.errors)

    @property
    def passed(self) -> bool:
        return self.worst.ratio <= 1.0


class Searcher:
    """The search decks of one table at its points, every side state of each; a point's value is the
    largest over the side states (the table's rule). `decks` is flop or latch."""

    def __init__(self, bench, counter, decks, p, spec: Spec, light_load_f: float):
        self.bench, self.counter, self.decks, self.p, self.spec, self.light_load_f = bench, counter, decks, p, spec, light_load_f
        self.found: dict[tuple, float] = {}
        self.keys: dict[tuple, list[str]] = {}

    def sides(self) -> list[dict]:
        if self.spec.pulse:
            return self.decks.pulse_sides(self.bench, self.spec.pin, self.spec.edge)
        if self.spec.kind in ("setup", "hold"):
            return self.decks.race_sides(self.p, self.spec.pin)
        return [{}]

    def deck(self, point, side):
        s = self.spec
        if s.pulse:
            return self.decks.pulse(self.bench, s.pin, s.edge, point[0] * NS, self.light_load_f, **side)[0]
        return self.decks.search(self.bench, s.timing_type, s.edge, point[0] * NS, point[1] * NS, self.light_load_f,
                                 pin=s.pin, side=side)[0]

    def values(self, points: list[tuple]) -> dict[tuple, float]:
        todo = [point for point in dict.fromkeys(points) if point not in self.found]
        sides = self.sides()
        if todo:
            results = self.counter.run([self.deck(point, side) for point in todo for side in sides])
            found = constraint_values(results, self.spec.kind)
            for at, point in enumerate(todo):
                self.found[point] = max(found[at * len(sides):(at + 1) * len(sides)])
                self.keys[point] = [result["key"] for result in results[at * len(sides):(at + 1) * len(sides)]]
        return {point: self.found[point] for point in points}

    def transients(self) -> int:
        return sum(self.counter.seen[key] for keys in self.keys.values() for key in keys)

    def resolution_ps(self, points) -> float:
        kind = "min" if self.spec.pulse else self.spec.kind
        return max(flop.resolution_s(*flop.search_bracket(kind, point[0] * NS, point[-1] * NS)) for point in points) / 1e-12


def constraint_values(results: list[dict], kind: str) -> list[float]:
    """Each search's value (ns); a search whose easy end fails, or whose hard end still works (pulse widths
    aside, whose hard end is the pulse's own ramp), is an error naming its run folder."""
    values = []
    for result in results:
        v = result["values"]
        for name in flop.SEARCH_NAMES:
            if name not in v:
                raise RunError(f"{result['folder']}: the search wrote no {name} ({result['label']})")
        if v["hi_ok"] < 0.5:
            raise RunError(f"{result['folder']}: the cell fails at the easy end of the search ({result['label']})")
        if v["lo_ok"] > 0.5 and kind != "min":
            raise RunError(f"{result['folder']}: the cell still works at the hard end of the search ({result['label']})")
        values.append(v["constraint_s"] / NS)
    return values


def _grid_values(index_1, index_2, found) -> list:
    if index_2 is None:
        return [found[(x,)] for x in index_1]
    return [[found[(x, y)] for y in index_2] for x in index_1]


def _centre_misses(index_1, index_2, values, found, margin) -> list:
    """Grid cells (i or (i, j)) whose centre misses margin x the bound, worst first."""
    misses = []
    for at, (where, point) in enumerate(centre_points(index_1, index_2)):
        ratio = over_bound(interpolate(index_1, index_2, values, point), found[point])
        if ratio > margin:
            cell = at if index_2 is None else divmod(at, len(index_2) - 1)
            misses.append((ratio, cell))
    return [cell for _, cell in sorted(misses, key=lambda miss: -miss[0])]


def build(searcher: Searcher, index_1, index_2, refine: bool, log: list[str], prove: bool = True,
          margin: float = REFINE_MARGIN, max_rounds: int = grid.MAX_ROUNDS) -> TableResult:
    """The table on its grid; when refining, grid cells whose centre misses margin x the bound are split,
    at most max_rounds rounds; when proving, the final table against searches at its proof points."""
    rounds, name = 0, f"{searcher.spec.pin} {searcher.spec.timing_type} {searcher.spec.table}"
    while True:
        found = searcher.values(points_of(index_1, index_2))
        values = _grid_values(index_1, index_2, found)
        if not refine:
            break
        found = searcher.values([point for _, point in centre_points(index_1, index_2)])
        cells = _centre_misses(index_1, index_2, values, found, margin)
        if not cells or rounds == max_rounds:
            if cells:
                log.append(f"{name}: after {rounds} refinement rounds, centres still over {margin:g} x the bound: {len(cells)}")
            break
        rounds += 1
        if index_2 is None:
            index_1 = grid.split_1d(index_1, cells)
        else:
            index_1, index_2 = grid.split(index_1, index_2, cells)
        log.append(f"{name}: refinement round {rounds}, centres over {margin:g} x the bound: {len(cells)}; grid now "
                   + (f"{len(index_1)}" if index_2 is None else f"{len(index_1)} x {len(index_2)}"))
    result = TableResult(searcher.spec, list(index_1), None if index_2 is None else list(index_2), values, rounds,
                         resolution_ps=searcher.resolution_ps(points_of(index_1, index_2)))
    if prove:
        result.errors = proof(searcher, result.index_1, result.index_2, values)
    result.transients = searcher.transients()
    return result


def proof(searcher: Searcher, index_1, index_2, values) -> list[PointError]:
    """The table's interpolation against a direct search at each proof point."""
    points = proof_points(index_1, index_2)
    found = searcher.values([point for _, point in points])
    return [PointError(where, point, interpolate(index_1, index_2, values, point), found[point]) for where, point in points]
