"""Constraint tables of a cell (setup, hold, recovery, removal on related_pin_transition x
constrained_pin_transition; min_pulse_width on the pin's own transition): searches at grid points, the
largest over the side states; refinement where a grid-cell centre misses; and the proof of a table between
its points at every grid-cell centre and at one point off the grid inside the last interval of each axis, by
a bracket test and, where it misses, a search from a predicted bracket. The bound is the arcs' own, max(5% of
the search's value, 2 ps) (grid.bound_s).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..kit.cells import constraint_arcs
from ..spice.runner import RunError
from . import flop, grid

NS = 1e-9
REFINE_MARGIN = 1.0  # a grid cell is split where its centre misses the bound itself
PREDICTION_BOUNDS = 2.0  # a predicted bracket reaches this many bounds to either side of the interpolated value
PROOF_SEARCHES = 8  # searches a table's proof may add after failed bracket tests; past them it is undecided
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
    """A proof point: searched (its error measured), or judged by a bracket test alone (`searched_ns` None,
    `bracket` "pass": the value lies within the bound, which gives no figure)."""

    where: str
    point: tuple
    interpolated_ns: float
    searched_ns: float | None
    bracket: str = ""  # "", or the bracket test's outcome: pass, miss, reversed

    @property
    def ratio(self) -> float | None:
        return None if self.searched_ns is None else over_bound(self.interpolated_ns, self.searched_ns)

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0 if self.searched_ns is not None else self.bracket == "pass"


def worst(errors: list[PointError]) -> PointError | None:
    """The searched point with the largest error over its bound (the first of equals); None where every
    point passed its bracket test. A point that neither passed its bracket nor was searched is an error."""
    if not errors:
        raise RunError("no proof point was searched")
    unjudged = [error for error in errors if error.searched_ns is None and error.bracket != "pass"]
    if unjudged:
        raise RunError(f"proof point {unjudged[0].where} {unjudged[0].point} ns missed its bracket and was not searched")
    searched = [error for error in errors if error.searched_ns is not None]
    return max(searched, key=lambda error: error.ratio) if searched else None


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
    def worst(self) -> PointError | None:
        return worst(self.errors)

    @property
    def passed(self) -> bool:
        worst(self.errors)
        return all(error.passed for error in self.errors)


class ProofUndecided(RunError):
    """More proof points missed their bracket test than the proof may search."""


class Searcher:
    """The search decks of one table at its points, every side state of each; a point's value is the
    largest over the side states (the table's rule). `decks` is flop or latch."""

    def __init__(self, bench, counter, decks, p, spec: Spec, light_load_f: float):
        self.bench, self.counter, self.decks, self.p, self.spec, self.light_load_f = bench, counter, decks, p, spec, light_load_f
        self.found: dict[tuple, float] = {}
        self.keys: dict[tuple, list[str]] = {}
        self.reference: dict[tuple, float] = {}
        self.outcomes: dict[tuple, str] = {}

    def sides(self) -> list[dict]:
        if self.spec.pulse:
            return self.decks.pulse_sides(self.bench, self.spec.pin, self.spec.edge)
        if self.spec.kind in ("setup", "hold"):
            return self.decks.race_sides(self.p, self.spec.pin)
        return [{}]

    def deck(self, point, side, trials: dict | None = None):
        s = self.spec
        extra = {} if trials is None else {"trials": trials}  # a latch's searches run whole, with no trials
        if s.pulse:
            return self.decks.pulse(self.bench, s.pin, s.edge, point[0] * NS, self.light_load_f, **extra, **side)[0]
        return self.decks.search(self.bench, s.timing_type, s.edge, point[0] * NS, point[1] * NS, self.light_load_f,
                                 pin=s.pin, side=side, **extra)[0]

    def lattice(self, point) -> tuple[float, float, int]:
        return self.decks.lattice("min" if self.spec.pulse else self.spec.kind, point[0] * NS, point[-1] * NS)

    def values(self, points: list[tuple], starts: dict[tuple, tuple[int, int]] | None = None) -> dict[tuple, float]:
        """Each point's value (ns), the largest over the side states: a full search, or where `starts` gives
        a point's predicted bracket (lattice indices, predicted_start), a search from it that finds the same
        lattice point as the full search."""
        todo = [point for point in dict.fromkeys(points) if point not in self.found]
        sides = self.sides()
        if todo:
            starts = starts or {}
            references = self.references([point for point in todo if point in starts])
            decks = []
            for point in todo:
                for at, side in enumerate(sides):
                    if point in starts:
                        decks.append(self.deck(point, side, {"mode": "predicted", "start": starts[point],
                                                             "reference_delay_s": references[(point[0], at)]}))
                    else:
                        decks.append(self.deck(point, side))
            results = self.counter.run(decks)
            found = constraint_values(results, self.spec.kind)
            for at, point in enumerate(todo):
                self.found[point] = max(found[at * len(sides):(at + 1) * len(sides)])
                self.keys[point] = [result["key"] for result in results[at * len(sides):(at + 1) * len(sides)]]
        return {point: self.found[point] for point in points}

    def references(self, points: list[tuple]) -> dict[tuple, float]:
        """The far-from-race reference delay (s) by (related_pin_transition, side index): one far run of each,
        at the least constrained_pin_transition among the points that share it. Removal judges outputs that
        stand, so it needs none (0)."""
        sides = self.sides()
        if self.spec.kind == "removal":
            return {(point[0], at): 0.0 for point in points for at in range(len(sides))}
        shared = {}
        for point in sorted(points, key=lambda point: (point[0], point[-1])):
            shared.setdefault(point[0], point)
        wanted = [(related, at) for related in shared for at in range(len(sides)) if (related, at) not in self.reference]
        if wanted:
            results = self.counter.run([self.deck(shared[related], sides[at], {"mode": "far"}) for related, at in wanted])
            for (related, at), result in zip(wanted, results):
                v = result["values"]
                for name in ("hi_ok", "reference_delay_s"):
                    if name not in v:
                        raise RunError(f"{result['folder']}: the far run wrote no {name} ({result['label']})")
                if v["hi_ok"] < 0.5:
                    raise RunError(f"{result['folder']}: the cell fails far from the race ({result['label']})")
                if not v["reference_delay_s"] > 0:
                    raise RunError(f"{result['folder']}: the far run's reference delay is {v['reference_delay_s']} s ({result['label']})")
                self.reference[(related, at)] = v["reference_delay_s"]
                self.keys[("far", related, at)] = [result["key"]]
        return {(point[0], at): self.reference[(point[0], at)] for point in points for at in range(len(sides))}

    def brackets(self, interpolated: dict[tuple, float]) -> dict[tuple, str]:
        """The bracket test of each point's interpolated value (ns): pass, miss or reversed (bracket_outcome)."""
        todo = [point for point in interpolated if point not in self.outcomes]
        sides = self.sides()
        if todo:
            references = self.references(todo)
            decks = []
            for point in todo:
                lo, hi, _ = self.lattice(point)
                safe_s, unsafe_s = bracket_gaps(interpolated[point], lo, hi)
                if safe_s is None:
                    continue
                if self.spec.pulse and unsafe_s <= lo:
                    # a pulse's search never finds a width at or below its own ramp, the hard end: the unsafe
                    # side holds there by construction, and only the safe side is run
                    unsafe_s = None
                decks += [self.deck(point, side, {"mode": "bracket", "safe_s": safe_s, "unsafe_s": unsafe_s,
                                                  "reference_delay_s": references[(point[0], at)]})
                          for at, side in enumerate(sides)]
            results = iter(self.counter.run(decks))
            for point in todo:
                lo, hi, _ = self.lattice(point)
                if bracket_gaps(interpolated[point], lo, hi)[0] is None:
                    self.outcomes[point] = "miss"  # the bound lies wholly outside the search's bracket
                    continue
                runs = [next(results) for _ in sides]
                self.outcomes[point] = bracket_outcome(runs)
                self.keys[("bracket", point)] = [result["key"] for result in runs]
        return {point: self.outcomes[point] for point in interpolated}

    def transients(self) -> int:
        """Of every deck this table ran (searches, far runs, bracket tests), cached or not."""
        return sum(self.counter.seen[key] for keys in self.keys.values() for key in keys)

    def resolution_ps(self, points) -> float:
        kind = "min" if self.spec.pulse else self.spec.kind
        return max(flop.resolution_s(*flop.search_bracket(kind, point[0] * NS, point[-1] * NS)) for point in points) / 1e-12


def bracket_bound_s(interpolated_ns: float) -> float:
    """The bound at its smallest over the bracket it sets (s): every value within b of the interpolated one
    has a bound of at least b, so b = max(2 ps, 5% of (|v| - b)), that is max(2 ps, 0.05 |v| / 1.05). A bracket
    that passes thus never hides a point that a search would find over its own bound."""
    share = grid.BOUND_PCT / 100
    return max(grid.BOUND_S, share * abs(interpolated_ns * NS) / (1 + share))


def bracket_gaps(interpolated_ns: float, lo_s: float, hi_s: float) -> tuple[float | None, float | None]:
    """(safe, unsafe) gaps (s) of a bracket test: the bound to either side of the interpolated value, drawn in
    to the search's own bracket, where the cell works at hi and not at lo; (None, None) where the bound
    lies wholly outside it, and the point must be searched."""
    b = bracket_bound_s(interpolated_ns)
    safe, unsafe = min(interpolated_ns * NS + b, hi_s), max(interpolated_ns * NS - b, lo_s)
    return (safe, unsafe) if unsafe < safe else (None, None)


def bracket_outcome(results: list[dict]) -> str:
    """A point's bracket test over its side states (the table takes the largest value): pass where every
    side meets the definition on the safe side and at least one fails it on the unsafe side; reversed
    where a side fails on the safe side and meets it on the unsafe one; miss otherwise. A garbled or
    missing outcome is an error naming its run folder."""
    outcomes = []
    for result in results:
        v = result["values"]
        for name in ("safe_ok", "unsafe_ok"):
            if name not in v or v[name] not in (0.0, 1.0):
                raise RunError(f"{result['folder']}: the bracket test wrote no 0 or 1 for {name} ({result['label']})")
        outcomes.append((v["safe_ok"] > 0.5, v["unsafe_ok"] > 0.5))
    if not outcomes:
        raise RunError("a bracket test of no side state")
    if any(not safe and unsafe for safe, unsafe in outcomes):
        return "reversed"
    return "pass" if all(safe for safe, _ in outcomes) and not all(unsafe for _, unsafe in outcomes) else "miss"


def predicted_start(value_ns: float, margin_ns: float, lo_s: float, hi_s: float, steps: int) -> tuple[int, int]:
    """Lattice indices of a search's predicted bracket: value +/- margin, outward to lattice points, at
    least one interval wide, inside the lattice."""
    if not margin_ns > 0:
        raise ValueError(f"a predicted bracket needs a margin above 0, not {margin_ns} ns")
    top = 2 ** steps
    a = math.floor(flop.lattice_index((value_ns - margin_ns) * NS, lo_s, hi_s, steps))
    b = math.ceil(flop.lattice_index((value_ns + margin_ns) * NS, lo_s, hi_s, steps))
    a, b = min(max(a, 0), top - 1), max(min(b, top), 1)
    return (a, b) if a < b else (b - 1, b)


def committed_start(value_ns: float, lo_s: float, hi_s: float, steps: int) -> tuple[int, int]:
    """The lattice interval whose top is a value a full search found (a table's committed entry): a search
    from it runs its two ends, and where they straddle the value it is found again as it was."""
    k = round(flop.lattice_index(value_ns * NS, lo_s, hi_s, steps))
    k = min(max(k, 1), 2 ** steps)
    return (k - 1, k)


def constraint_values(results: list[dict], kind: str) -> list[float]:
    """Each search's value (ns); a search whose easy end fails, or whose hard end still works (pulse widths
    aside, whose hard end is the pulse's own ramp), is an error naming its run folder. A search from a
    predicted bracket ("widened" among its figures) took its easy end from the far run, checked there."""
    values = []
    for result in results:
        v = result["values"]
        names = ["lo_ok", "constraint_s", "failing_s"] if "widened" in v else flop.SEARCH_NAMES
        for name in names:
            if name not in v:
                raise RunError(f"{result['folder']}: the search wrote no {name} ({result['label']})")
        if "widened" not in v and v["hi_ok"] < 0.5:
            raise RunError(f"{result['folder']}: the cell fails at the easy end of the search ({result['label']})")
        if v["lo_ok"] > 0.5 and kind != "min":
            raise RunError(f"{result['folder']}: the cell still works at the hard end of the search ({result['label']})")
        values.append(v["constraint_s"] / NS)
    return values


def _grid_values(index_1, index_2, found) -> list:
    if index_2 is None:
        return [found[(x,)] for x in index_1]
    return [[found[(x, y)] for y in index_2] for x in index_1]


def _centre_misses(judged: list[PointError], index_2) -> list:
    """Grid cells (i or (i, j)) whose centre, searched after its bracket test missed, misses the bound,
    worst first; a centre that passed its bracket test is within it."""
    misses = []
    for at, error in enumerate(judged):
        if not error.passed:
            cell = at if index_2 is None else divmod(at, len(index_2) - 1)
            misses.append((error.ratio, cell))
    return [cell for _, cell in sorted(misses, key=lambda miss: -miss[0])]


def predicted_starts(searcher: Searcher, points, index_1, index_2, values) -> dict[tuple, tuple[int, int]]:
    """Each point's predicted bracket: the table's interpolation there +/- PREDICTION_BOUNDS of its bound."""
    starts = {}
    for point in points:
        value = interpolate(index_1, index_2, values, point)
        starts[point] = predicted_start(value, PREDICTION_BOUNDS * grid.bound_s(value * NS) / NS, *searcher.lattice(point))
    return starts


def build(searcher: Searcher, index_1, index_2, refine: bool, log: list[str], prove: bool = True,
          max_rounds: int = grid.MAX_ROUNDS, committed=None) -> TableResult:
    """The table on its grid; when refining, grid cells whose centre misses the bound (judge) are split, at
    most max_rounds rounds, each new grid point searched from the bracket that the grid before predicts;
    when proving, the final table at its proof points. `committed`: the values of a committed table on this
    grid, from which each point's search starts (CI's sample)."""
    rounds, name = 0, f"{searcher.spec.pin} {searcher.spec.timing_type} {searcher.spec.table}"
    points = points_of(index_1, index_2)
    starts = {}
    if committed is not None:
        flat = committed if index_2 is None else [v for row in committed for v in row]
        if len(flat) != len(points):
            raise RunError(f"{name}: the committed table has {len(flat)} entries for {len(points)} grid points")
        starts = {point: committed_start(value, *searcher.lattice(point)) for point, value in zip(points, flat)}
    while True:
        found = searcher.values(points_of(index_1, index_2), starts)
        values = _grid_values(index_1, index_2, found)
        if not refine:
            break
        judged = judge(searcher, index_1, index_2, values, centre_points(index_1, index_2), search_all=False)
        cells = _centre_misses(judged, index_2)
        if not cells or rounds == max_rounds:
            if cells:
                log.append(f"{name}: after {rounds} refinement rounds, centres still over {REFINE_MARGIN:g} x the bound: {len(cells)}")
            break
        rounds += 1
        old = (index_1, index_2, values)
        if index_2 is None:
            index_1 = grid.split_1d(index_1, cells)
        else:
            index_1, index_2 = grid.split(index_1, index_2, cells)
        new = [point for point in points_of(index_1, index_2) if point not in searcher.found]
        starts = predicted_starts(searcher, new, *old)
        log.append(f"{name}: refinement round {rounds}, centres over {REFINE_MARGIN:g} x the bound: {len(cells)}; grid now "
                   + (f"{len(index_1)}" if index_2 is None else f"{len(index_1)} x {len(index_2)}"))
    result = TableResult(searcher.spec, list(index_1), None if index_2 is None else list(index_2), values, rounds,
                         resolution_ps=searcher.resolution_ps(points_of(index_1, index_2)))
    if prove:
        # the centres were judged in the last round; their searches stand, so no count is set here
        result.errors = proof(searcher, result.index_1, result.index_2, values, max_searches=None)
    result.transients = searcher.transients()
    return result


def judge(searcher: Searcher, index_1, index_2, values, points: list[tuple[str, tuple]], search_all: bool = False,
          max_searches: int | None = None) -> list[PointError]:
    """The table's interpolation at each (where, point): a bracket test, and a search from a predicted
    bracket where it misses or is reversed (for the error and for refinement); with search_all, a search
    everywhere. Past max_searches searches the proof is undecided, an error."""
    interpolated = {point: interpolate(index_1, index_2, values, point) for _, point in points}
    outcomes = {} if search_all else searcher.brackets(interpolated)
    searched = [point for _, point in points if search_all or outcomes[point] != "pass"]
    searched = list(dict.fromkeys(searched))
    if max_searches is not None and len(searched) > max_searches:
        raise ProofUndecided(f"{searcher.spec.pin} {searcher.spec.timing_type} {searcher.spec.table}: {len(searched)} proof "
                             f"points missed their bracket test, past the {max_searches} searches a proof may add: undecided")
    found = searcher.values(searched, predicted_starts(searcher, searched, index_1, index_2, values))
    return [PointError(where, point, interpolated[point], found.get(point), outcomes.get(point, ""))
            for where, point in points]


def proof(searcher: Searcher, index_1, index_2, values, search_all: bool = False,
          max_searches: int | None = PROOF_SEARCHES) -> list[PointError]:
    """The table's interpolation at each proof point, judged by judge()."""
    return judge(searcher, index_1, index_2, values, proof_points(index_1, index_2), search_all,
                 None if search_all else max_searches)
