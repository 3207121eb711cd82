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
REFINE_MARGIN = 1.0  # a grid cell is split where its centre or last-interval point misses the bound itself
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
    lead_ups: dict = field(default_factory=dict)  # Searcher.lead_up_record of the table's grid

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
    """The search decks of one table at its points, every side state and every distinct lead-up of each; a
    point's value is the largest over them (the table's rule). `decks` is flop or latch."""

    def __init__(self, bench, counter, decks, p, spec: Spec, light_load_f: float):
        self.bench, self.counter, self.decks, self.p, self.spec, self.light_load_f = bench, counter, decks, p, spec, light_load_f
        self.found: dict[tuple, float] = {}
        self.set_by: dict[tuple, tuple[str, int]] = {}  # point -> (lead-up, side index) whose value is the point's
        self.by_lead_up: dict[tuple, dict] = {}  # point -> {(side index, lead-up): value (ns), or "stores" at the value}
        self.keys: dict[tuple, list[str]] = {}  # (lead-up, what, ...) -> run keys
        self.reference: dict[tuple, float] = {}  # (related, side index, lead-up) -> far-from-race delay (s)
        self.outcomes: dict[tuple, str] = {}
        self.lead_up_notes: dict[tuple[int, str], str] = {}  # (side index, lead-up) -> why it is not run

    def sides(self) -> list[dict]:
        if self.spec.pulse:
            return self.decks.pulse_sides(self.bench, self.spec.pin, self.spec.edge)
        if self.spec.kind in ("setup", "hold"):
            return self.decks.race_sides(self.p, self.spec.pin)
        return [{}]

    def applicable(self) -> tuple[str, ...]:
        """The lead-ups this table takes: setup and hold all three, a clock pulse width the search's and the
        clocked one, recovery, removal and the clear's and preset's pulse widths their own alone (the pin
        asserted from time 0); a latch's searches the search's alone."""
        histories = getattr(self.decks, "HISTORIES", None)
        if histories is None:
            return ("search",)
        if self.spec.kind in ("setup", "hold"):
            return tuple(histories)
        if self.spec.pulse and self.spec.pin == self.p.clock:
            return ("search", "clocked")
        return ("search",)

    def lead_ups(self, point, at: int) -> list[str]:
        """The distinct lead-ups of side state `at`, the search's first: one whose sources are those of an
        earlier one is the same race and runs once; one that the cell cannot make is noted, never run."""
        histories = self.applicable()
        if histories == ("search",):
            return ["search"]
        side, seen, distinct = self.sides()[at], {}, []
        for history in histories:
            try:
                cards = self.cards(point, side, history)
            except self.decks.Unreachable as error:
                self.lead_up_notes[(at, history)] = f"not reachable: {error}"
                continue
            text = repr(cards)
            if text in seen:
                self.lead_up_notes[(at, history)] = f"the same sources as the {seen[text]} lead-up"
                continue
            seen[text] = history
            distinct.append(history)
        if not distinct or distinct[0] != "search":
            raise RunError(f"{self.spec.key}: the search's own lead-up is not among the distinct ones at side {at}")
        return distinct

    def cards(self, point, side, history):
        s = self.spec
        if s.pulse:
            return self.decks.lead_up_cards(self.bench, s.timing_type, s.edge, point[0] * NS, None, self.light_load_f, s.pin,
                                            side, history)
        return self.decks.lead_up_cards(self.bench, s.timing_type, s.edge, point[0] * NS, point[1] * NS, self.light_load_f, s.pin,
                                        side, history)

    def deck(self, point, side, trials: dict | None = None, history: str = "search"):
        s = self.spec
        extra = {} if trials is None else {"trials": trials}  # a latch's searches run whole, with no trials
        if history != "search":
            extra["history"] = history
        if s.pulse:
            return self.decks.pulse(self.bench, s.pin, s.edge, point[0] * NS, self.light_load_f, **extra, **side)[0]
        return self.decks.search(self.bench, s.timing_type, s.edge, point[0] * NS, point[1] * NS, self.light_load_f,
                                 pin=s.pin, side=side, **extra)[0]

    def lattice(self, point) -> tuple[float, float, int]:
        return self.decks.lattice("min" if self.spec.pulse else self.spec.kind, point[0] * NS, point[-1] * NS)

    def primary(self, point, at: int, setters: dict | None) -> str:
        """The lead-up a point's search runs from: the one that set its committed value where `setters` names
        one that side `at` has, else the search's own."""
        wanted = (setters or {}).get(point, "search")
        return wanted if wanted in self.lead_ups(point, at) else "search"

    def values(self, points: list[tuple], starts: dict[tuple, tuple[int, int]] | None = None,
               setters: dict[tuple, str] | None = None) -> dict[tuple, float]:
        """Each point's value (ns), the largest over the side states and their distinct lead-ups. Each side
        state is searched from one lead-up (the search's own, or where `setters` names the lead-up that set a
        committed value, that one): a full search, or where `starts` gives a point's predicted bracket (lattice
        indices, predicted_start), a search from it that finds the same lattice point as the full search.
        Every other distinct lead-up then runs once at the point's value, and is searched from there only where
        the cell fails to store."""
        todo = [point for point in dict.fromkeys(points) if point not in self.found]
        if not todo:
            return {point: self.found[point] for point in points}
        starts, sides = starts or {}, self.sides()
        plan = [(point, at, self.primary(point, at, setters)) for point in todo for at in range(len(sides))]
        references = self.references([(point, at, history) for point, at, history in plan if point in starts])
        decks = []
        for point, at, history in plan:
            if point in starts:
                decks.append(self.deck(point, sides[at], {"mode": "predicted", "start": starts[point],
                                                          "reference_delay_s": references[(point[0], at, history)]}, history))
            else:
                decks.append(self.deck(point, sides[at], history=history))
        results = self.counter.run(decks)
        best: dict[tuple, tuple[float, str, int]] = {}
        for (point, at, history), value, result in _paired(plan, constraint_values(_counted(plan, results), self.spec.kind), results):
            self._take(best, point, at, history, value, result, "search")
        others = [(point, at, history) for point, at, primary in plan for history in self.lead_ups(point, at) if history != primary]
        if others:
            references = self.references(others)
            decks = [self.deck(point, sides[at], {"mode": "check", "safe_s": on_lattice(best[point][0], *self.lattice(point)),
                                                  "reference_delay_s": references[(point[0], at, history)]}, history)
                     for point, at, history in others]
            failed = []
            for (point, at, history), result in _paired(others, _counted(others, self.counter.run(decks))):
                self.keys[(history, "check", point, at)] = [result["key"]]
                if check_outcome(result):
                    self.by_lead_up.setdefault(point, {})[(at, history)] = "stores"
                else:
                    failed.append((point, at, history))
            if failed:
                decks = [self.deck(point, sides[at], {"mode": "predicted", "start": above_start(best[point][0], *self.lattice(point)),
                                                      "reference_delay_s": references[(point[0], at, history)]}, history)
                         for point, at, history in failed]
                results = self.counter.run(decks)
                for (point, at, history), value, result in _paired(failed, constraint_values(_counted(failed, results), self.spec.kind), results):
                    self._take(best, point, at, history, value, result, "search")
        for point in todo:
            value, history, at = best[point]
            self.found[point], self.set_by[point] = value, (history, at)
        return {point: self.found[point] for point in points}

    def as_full_search(self, point, value_ns: float) -> float:
        """A search from a start that reached the hard end (a pulse as narrow as its own ramp) gives that end;
        the full search, whose bisection keeps the hard end failing, gives the lattice point above it, which is
        kept."""
        lo, hi, steps = self.lattice(point)
        if round(flop.lattice_index(value_ns * NS, lo, hi, steps)) > 0:
            return value_ns
        return (lo + (hi - lo) / 2 ** steps) / NS

    def _take(self, best, point, at, history, value, result, what):
        value = self.as_full_search(point, value)
        self.keys[(history, what, point, at)] = [result["key"]]
        self.by_lead_up.setdefault(point, {})[(at, history)] = value
        if point not in best or value > best[point][0]:
            best[point] = (value, history, at)

    def references(self, wanted: list[tuple]) -> dict[tuple, float]:
        """The far-from-race reference delay (s) by (related_pin_transition, side index, lead-up) of each
        (point, side index, lead-up): one far run of each, at the least constrained_pin_transition among the
        points that share it. Removal judges outputs that stand, so it needs none (0)."""
        if self.spec.kind == "removal":
            return {(point[0], at, history): 0.0 for point, at, history in wanted}
        shared = {}
        for point, at, history in sorted(wanted, key=lambda item: (item[0][0], item[0][-1])):
            shared.setdefault((point[0], at, history), point)
        todo = [key for key in shared if key not in self.reference]
        if todo:
            sides = self.sides()
            results = self.counter.run([self.deck(shared[key], sides[key[1]], {"mode": "far"}, key[2]) for key in todo])
            for (related, at, history), result in _paired(todo, _counted(todo, results)):
                v = result["values"]
                for name in ("hi_ok", "reference_delay_s"):
                    if name not in v:
                        raise RunError(f"{result['folder']}: the far run wrote no {name} ({result['label']})")
                if v["hi_ok"] < 0.5:
                    raise RunError(f"{result['folder']}: the cell fails far from the race ({result['label']})")
                if not v["reference_delay_s"] > 0:
                    raise RunError(f"{result['folder']}: the far run's reference delay is {v['reference_delay_s']} s ({result['label']})")
                self.reference[(related, at, history)] = v["reference_delay_s"]
                self.keys[(history, "far", related, at)] = [result["key"]]
        return {(point[0], at, history): self.reference[(point[0], at, history)] for point, at, history in wanted}

    def adopt(self, record: dict, index_1, index_2):
        """Take the lead-ups that set a committed table's grid points from its record (lead_up_record), for a
        proof of that table; a record of another grid, or naming an unknown lead-up, is an error."""
        if record.get("key") != self.spec.key:
            raise RunError(f"{self.spec.key}: the lead-up record is of {record.get('key')!r}")
        if record.get("index_1") != list(index_1) or record.get("index_2") != (None if index_2 is None else list(index_2)):
            raise RunError(f"{self.spec.key}: the lead-up record is of another grid than the table's")
        for point, history in committed_points(self.spec.key, index_1, index_2, record.get("set_by") or []).items():
            if history not in self.applicable():
                raise RunError(f"{self.spec.key}: the lead-up record names {history!r} at {point} ns, not one of "
                               f"{', '.join(self.applicable())}")
            self.set_by[point] = (history, 0)

    def setter_near(self, point, index_1, index_2) -> str:
        """The lead-up that set the grid point nearest `point` (the lower of two equally near), for a bracket test
        between grid points; the search's own where that grid point was not searched here."""
        def nearest(index, x):
            return min(index, key=lambda v: (abs(v - x), v))
        grid_point = (nearest(index_1, point[0]),) if index_2 is None else (nearest(index_1, point[0]), nearest(index_2, point[1]))
        return self.set_by.get(grid_point, ("search", 0))[0]

    def brackets(self, interpolated: dict[tuple, float], setters: dict[tuple, str] | None = None) -> dict[tuple, str]:
        """The bracket test of each point's interpolated value (ns): pass, miss or reversed (bracket_outcome),
        from the lead-up `setters` names for it (the search's own by default); every other distinct lead-up
        runs its safe side alone, and a failure there is a miss."""
        todo = [point for point in interpolated if point not in self.outcomes]
        sides = self.sides()
        if todo:
            plan = {point: [(at, history == self.primary(point, at, setters), history) for at in range(len(sides))
                            for history in self.lead_ups(point, at)] for point in todo}
            references = self.references([(point, at, history) for point in todo for at, _, history in plan[point]])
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
                for at, first, history in plan[point]:
                    reference = references[(point[0], at, history)]
                    trials = ({"mode": "bracket", "safe_s": safe_s, "unsafe_s": unsafe_s, "reference_delay_s": reference} if first
                              else {"mode": "check", "safe_s": safe_s, "reference_delay_s": reference})
                    decks.append(self.deck(point, sides[at], trials, history))
            results = iter(self.counter.run(decks))
            for point in todo:
                lo, hi, _ = self.lattice(point)
                if bracket_gaps(interpolated[point], lo, hi)[0] is None:
                    self.outcomes[point] = "miss"  # the bound lies wholly outside the search's bracket
                    continue
                runs, checks = [], []
                for at, first, history in plan[point]:
                    result = next(results)
                    self.keys[(history, "bracket" if first else "check", point, at)] = [result["key"]]
                    (runs if first else checks).append(result)
                outcome = bracket_outcome(runs)
                if outcome == "pass" and not all(check_outcome(result) for result in checks):
                    outcome = "miss"
                self.outcomes[point] = outcome
        return {point: self.outcomes[point] for point in interpolated}

    def transients(self) -> int:
        """Of every distinct deck this table ran (searches, checks, far runs, bracket tests), cached or not."""
        return sum(self.counter.seen[key] for key in {key for keys in self.keys.values() for key in keys})

    def transients_by_lead_up(self) -> dict[str, int]:
        """Transients of the distinct decks of each lead-up, cached or not."""
        found: dict[str, set] = {}
        for tag, keys in self.keys.items():
            found.setdefault(tag[0], set()).update(keys)
        return {history: sum(self.counter.seen[key] for key in keys) for history, keys in found.items()}

    def resolution_ps(self, points) -> float:
        kind = "min" if self.spec.pulse else self.spec.kind
        return max(flop.resolution_s(*flop.search_bracket(kind, point[0] * NS, point[-1] * NS)) for point in points) / 1e-12

    def lead_up_record(self, index_1, index_2) -> dict:
        """Which lead-up set each grid point (index_1 by index_2, or index_1 alone), the lead-ups this table took
        on each side state and why any was not run."""
        points = points_of(index_1, index_2)
        missing = [point for point in points if point not in self.set_by]
        if missing:
            raise RunError(f"{self.spec.key}: no lead-up set grid point {missing[0]} ns")
        names = [self.set_by[point][0] for point in points]
        set_by = names if index_2 is None else [names[i * len(index_2):(i + 1) * len(index_2)] for i in range(len(index_1))]
        sides = self.sides()
        return {"key": self.spec.key, "index_1": list(index_1), "index_2": None if index_2 is None else list(index_2),
                "set_by": set_by, "lead_ups": list(self.applicable()),
                "not_run": [{"side": at, "lead_up": history, "why": why} for (at, history), why in sorted(self.lead_up_notes.items())
                            if at < len(sides)],
                "transients_by_lead_up": self.transients_by_lead_up()}


def _counted(wanted: list, results: list[dict]) -> list[dict]:
    """The runs of a batch, one a deck; a batch that came back short or long is an error."""
    if len(results) != len(wanted):
        raise RunError(f"{len(wanted)} decks ran and {len(results)} results came back")
    return results


def _paired(wanted: list, *columns):
    return zip(wanted, *columns, strict=True)


def check_outcome(result: dict) -> bool:
    """A lead-up run once at a gap: True where the cell meets the definition; a garbled or missing outcome is
    an error naming its run folder."""
    v = result["values"]
    if "safe_ok" not in v or v["safe_ok"] not in (0.0, 1.0):
        raise RunError(f"{result['folder']}: the check wrote no 0 or 1 for safe_ok ({result['label']})")
    return v["safe_ok"] > 0.5


def on_lattice(value_ns: float, lo_s: float, hi_s: float, steps: int) -> float:
    """A searched value (ns, as ngspice printed it, to six digits) as the lattice point it is (s)."""
    k = min(max(round(flop.lattice_index(value_ns * NS, lo_s, hi_s, steps)), 0), 2 ** steps)
    return lo_s + k * (hi_s - lo_s) / 2 ** steps


def above_start(value_ns: float, lo_s: float, hi_s: float, steps: int) -> tuple[int, int]:
    """The lattice interval just above a value at which a lead-up failed: its lower end is the value's own
    lattice point, so that a search from it moves up."""
    k = round(flop.lattice_index(value_ns * NS, lo_s, hi_s, steps))
    k = min(max(k, 0), 2 ** steps - 1)
    return (k, k + 1)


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


def _cell_misses(judged: list[PointError], index_1, index_2) -> list:
    """Grid cells (i or (i, j)) whose centre, or for the last cell the point in the last interval, misses the
    bound once searched, worst first (the first of equals); a point that passed its bracket test is within it."""
    misses, last = {}, len(index_1) - 2 if index_2 is None else (len(index_1) - 2, len(index_2) - 2)
    for at, error in enumerate(judged):
        if error.passed:
            continue
        if error.where == "last interval":
            cell = last
        else:
            cell = at if index_2 is None else divmod(at, len(index_2) - 1)
        misses[cell] = max(misses.get(cell, 0.0), error.ratio)
    return [cell for cell, _ in sorted(misses.items(), key=lambda miss: -miss[1])]


def predicted_starts(searcher: Searcher, points, index_1, index_2, values) -> dict[tuple, tuple[int, int]]:
    """Each point's predicted bracket: the table's interpolation there +/- PREDICTION_BOUNDS of its bound."""
    starts = {}
    for point in points:
        value = interpolate(index_1, index_2, values, point)
        starts[point] = predicted_start(value, PREDICTION_BOUNDS * grid.bound_s(value * NS) / NS, *searcher.lattice(point))
    return starts


def committed_points(name: str, index_1, index_2, table) -> dict[tuple, object]:
    """A committed table's entries (values, or the lead-ups that set them) by grid point; a table of another
    shape is an error."""
    points = points_of(index_1, index_2)
    if index_2 is not None and (len(table) != len(index_1) or any(len(row) != len(index_2) for row in table)):
        raise RunError(f"{name}: the committed table is not {len(index_1)} x {len(index_2)}")
    flat = table if index_2 is None else [v for row in table for v in row]
    if len(flat) != len(points):
        raise RunError(f"{name}: the committed table has {len(flat)} entries for {len(points)} grid points")
    return dict(zip(points, flat))


def build(searcher: Searcher, index_1, index_2, refine: bool, log: list[str], prove: bool = True,
          max_rounds: int = grid.MAX_ROUNDS, committed=None, committed_set_by=None, seeds=None) -> TableResult:
    """The table on its grid; when refining, grid cells whose centre or last-interval point misses the bound
    (judge) are split, at most max_rounds rounds, each new grid point searched from the bracket that the grid
    before predicts; when proving, the final table at its proof points. `committed`: the values of a committed
    table on this grid, from which each point's search starts (CI's sample), from the lead-up that
    `committed_set_by` says set it. `seeds`: {point: value (ns)} of a committed table on any grid, from which a
    search at one of those points starts, finding the value that a full search finds."""
    rounds, name = 0, f"{searcher.spec.pin} {searcher.spec.timing_type} {searcher.spec.table}"
    points = points_of(index_1, index_2)
    starts, setters = {}, {}
    if committed is not None:
        starts = {point: committed_start(value, *searcher.lattice(point))
                  for point, value in committed_points(name, index_1, index_2, committed).items()}
        if committed_set_by is not None:
            setters = committed_points(name, index_1, index_2, committed_set_by)
            bad = sorted({history for history in setters.values() if history not in flop.HISTORIES})
            if bad:
                raise RunError(f"{name}: the committed lead-ups name {', '.join(map(repr, bad))}, not one of {', '.join(flop.HISTORIES)}")
    seeds = seeds or {}
    seeded = lambda wanted: {point: committed_start(seeds[point], *searcher.lattice(point)) for point in wanted if point in seeds}
    starts = starts or seeded(points)
    while True:
        found = searcher.values(points_of(index_1, index_2), starts, setters)
        values = _grid_values(index_1, index_2, found)
        if not refine:
            break
        judged = judge(searcher, index_1, index_2, values, proof_points(index_1, index_2), search_all=False)
        cells = _cell_misses(judged, index_1, index_2)
        if not cells or rounds == max_rounds:
            if cells:
                log.append(f"{name}: after {rounds} refinement rounds, grid cells whose centre or last-interval point is still over "
                           f"{REFINE_MARGIN:g} x the bound: {len(cells)}")
            break
        rounds += 1
        old = (index_1, index_2, values)
        if index_2 is None:
            index_1 = grid.split_1d(index_1, cells)
        else:
            index_1, index_2 = grid.split(index_1, index_2, cells)
        new = [point for point in points_of(index_1, index_2) if point not in searcher.found]
        starts = predicted_starts(searcher, new, *old) | seeded(new)
        log.append(f"{name}: refinement round {rounds}, grid cells whose centre or last-interval point is over {REFINE_MARGIN:g} x "
                   f"the bound: {len(cells)}; grid now "
                   + (f"{len(index_1)}" if index_2 is None else f"{len(index_1)} x {len(index_2)}"))
    result = TableResult(searcher.spec, list(index_1), None if index_2 is None else list(index_2), values, rounds,
                         resolution_ps=searcher.resolution_ps(points_of(index_1, index_2)))
    if prove:
        # the centres were judged in the last round; their searches stand, so no count is set here
        result.errors = proof(searcher, result.index_1, result.index_2, values, max_searches=None)
    result.transients = searcher.transients()
    result.lead_ups = searcher.lead_up_record(result.index_1, result.index_2)
    return result


def judge(searcher: Searcher, index_1, index_2, values, points: list[tuple[str, tuple]], search_all: bool = False,
          max_searches: int | None = None) -> list[PointError]:
    """The table's interpolation at each (where, point): a bracket test, and a search from a predicted
    bracket where it misses or is reversed (for the error and for refinement); with search_all, a search
    everywhere. Past max_searches searches the proof is undecided, an error."""
    interpolated = {point: interpolate(index_1, index_2, values, point) for _, point in points}
    setters = {point: searcher.setter_near(point, index_1, index_2) for point in interpolated}
    outcomes = {} if search_all else searcher.brackets(interpolated, setters)
    searched = [point for _, point in points if search_all or outcomes[point] != "pass"]
    searched = list(dict.fromkeys(searched))
    if max_searches is not None and len(searched) > max_searches:
        raise ProofUndecided(f"{searcher.spec.pin} {searcher.spec.timing_type} {searcher.spec.table}: {len(searched)} proof "
                             f"points missed their bracket test, past the {max_searches} searches a proof may add: undecided")
    found = searcher.values(searched, predicted_starts(searcher, searched, index_1, index_2, values), setters)
    return [PointError(where, point, interpolated[point], found.get(point), outcomes.get(point, ""))
            for where, point in points]


def proof(searcher: Searcher, index_1, index_2, values, search_all: bool = False,
          max_searches: int | None = PROOF_SEARCHES) -> list[PointError]:
    """The table's interpolation at each proof point, judged by judge()."""
    return judge(searcher, index_1, index_2, values, proof_points(index_1, index_2), search_all,
                 None if search_all else max_searches)
