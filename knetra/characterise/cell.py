"""Characterises one `ff` or `latch` cell at one corner into a Library: NLDM tables of every delay arc
(with grid refinement), constraint tables, pin capacitances. Every figure comes from this project's
ngspice runs.

Run plan (stated before any run, see plan()): the halving test of the time step; one deck per NLDM grid
point and per grid-cell centre and side state (the slowest kept), a flip-flop's at each loading of its two
outputs (loadings); one search deck per constraint grid point and side state; one pin-charge deck per input pin.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from types import SimpleNamespace

from ..kit.cells import CellFunction, constraint_arcs, delay_arcs
from ..kit.corners import Corner
from ..kit.lef import cell_area_um2
from ..liberty.model import Cell, Library, Pin, Table, Timing, test_cell_of
from ..spice.runner import Deck, RunError, run_decks
from . import constraints, flop, grid, latch, timestep
from .bench import CellBench, Netlist

NS, PF = 1e-9, 1e-12
# Starting grids (ns, pF): input transition x output load for NLDM, 4 x 4 for constraints.
SLEW_NS = [0.02, 0.08, 0.2, 0.45, 0.9, 1.6, 2.5]
LOAD_PF = [0.001, 0.008, 0.025, 0.055, 0.1, 0.18, 0.3]
CONSTRAINT_NS = [0.02, 0.3, 1.0, 2.5]


@dataclass
class Grids:
    """The index values (ns, pF) of each arc family's tables."""

    clock_slew_ns: list[float] = field(default_factory=lambda: list(SLEW_NS))
    clock_load_pf: list[float] = field(default_factory=lambda: list(LOAD_PF))
    clear_slew_ns: list[float] = field(default_factory=lambda: list(SLEW_NS))
    clear_load_pf: list[float] = field(default_factory=lambda: list(LOAD_PF))
    constraint_ns: list[float] = field(default_factory=lambda: list(CONSTRAINT_NS))
    # a constraint table refined off constraint_ns: "pin:timing_type:edge" -> [index_1, index_2] ([index_1] for a pulse width)
    constraint_tables: dict[str, list[list[float]]] = field(default_factory=dict)
    # a committed constraint table's values (ns), from which CI's sample starts each search: "pin:timing_type:edge" -> values
    committed_constraints: dict[str, list] = field(default_factory=dict)
    # the lead-up that set each of those values, shaped as the values: "pin:timing_type:edge" -> names
    committed_lead_ups: dict[str, list] = field(default_factory=dict)
    preset_slew_ns: list[float] = field(default_factory=lambda: list(SLEW_NS))
    preset_load_pf: list[float] = field(default_factory=lambda: list(LOAD_PF))
    data_slew_ns: list[float] = field(default_factory=lambda: list(SLEW_NS))  # a latch's data pins through the open latch
    data_load_pf: list[float] = field(default_factory=lambda: list(LOAD_PF))


@dataclass
class Plan:
    """What runs, as counts of transient analyses."""

    timestep_runs: int
    clock_runs: int
    clear_runs: int
    constraint_runs: int
    pulse_runs: int
    charge_runs: int
    data_runs: int = 0  # a latch's data pins through the open latch

    @property
    def total(self) -> int:
        return (self.timestep_runs + self.clock_runs + self.clear_runs + self.constraint_runs + self.pulse_runs
                + self.charge_runs + self.data_runs)


def plan(function: CellFunction, grids: Grids, timestep_tests: int = 1, centres: bool = True) -> Plan:
    """The count of transient runs for these grids: grid points and (when refining) grid-cell centres of
    the NLDM tables; every constraint table's searches (2 end runs + the bisection steps of each point's
    bracket, flop.search_steps) at its grid points and, for a flip-flop when refining, the bracket tests of
    its proof points (every grid-cell centre and the point in the last interval: two transients each, and a
    far run per related_pin_transition); pin charges. A proof point that misses its bracket is searched
    after (from a predicted bracket), and each refinement round adds its points: neither is known before."""
    n = lambda a, b: len(a) * len(b) + centres * (len(a) - 1) * (len(b) - 1)
    if function.latch:
        return _latch_plan(function, grids, timestep_tests, n)
    bench = CellBench(function, PLAN_CORNER, None, 0.0)
    p = flop.pins_of(bench)
    searches, pulses = _constraint_runs(bench, flop, p, grids, proof=centres)
    max_pf = grids.clock_load_pf[-1]
    loaded = lambda a, b: sum(len(loadings(y, max_pf)) for _, y in nldm_points(a, b, centres))
    clears = len(flop.async_sides(p)) * loaded(grids.clear_slew_ns, grids.clear_load_pf)
    if p.preset:
        clears += len(flop.async_sides(p)) * loaded(grids.preset_slew_ns, grids.preset_load_pf)
    return Plan(timestep_runs=timestep_tests + 1, clock_runs=len(flop.clock_sides(p)) * loaded(grids.clock_slew_ns, grids.clock_load_pf),
                clear_runs=clears, constraint_runs=searches, pulse_runs=pulses, charge_runs=len(function.inputs))


def nldm_points(slew_ns: list[float], load_pf: list[float], centres: bool = True) -> list[tuple[float, float]]:
    """(slew, load) of every grid point and, with `centres`, of every grid-cell centre."""
    return [(x, y) for x in slew_ns for y in load_pf] + ([(x, y) for _, _, x, y in grid.centres(slew_ns, load_pf)] if centres else [])


def search_transients(spec: "constraints.Spec", point: tuple, latch_search: bool = False) -> int:
    """Transients of one search deck: the two ends and the bisection steps (a latch's searches: SEARCH_STEPS)."""
    if latch_search:
        return 2 + flop.SEARCH_STEPS
    kind = "min" if spec.pulse else spec.kind
    return 2 + flop.search_steps(*flop.search_bracket(kind, point[0] * NS, point[-1] * NS))


# a plan compares lead-ups by their sources alone, which hold no corner's figure but the supply's
PLAN_CORNER = SimpleNamespace(name="plan", vdd_v=1.0)


def _constraint_runs(bench, decks, p, grids: Grids, proof: bool, only: set[str] | None = None) -> tuple[int, int]:
    """(setup/hold/recovery/removal transients, pulse-width transients) of the constraint tables on their
    grids, with the proof points of each flip-flop table when `proof`; `only` as characterise's. Each side
    state's search runs from the search's own lead-up; every other distinct lead-up runs once at each point,
    with a far run per related_pin_transition. A lead-up that fails there is searched after, and a proof point
    that misses its bracket is searched: neither is known before."""
    totals = [0, 0]
    for spec in constraints.specs(bench.function):
        if only is not None and spec.group not in only:
            continue
        index_1, index_2 = constraints.start_index(grids, spec)
        points = constraints.points_of(index_1, index_2)
        searcher = constraints.Searcher(bench, None, decks, p, spec, 0.0)
        latch_search = decks is not flop
        far = (lambda wanted: 0) if spec.kind == "removal" else (lambda wanted: len({point[0] for point in wanted}))
        count = 0
        for at in range(len(searcher.sides())):
            others = len(searcher.lead_ups(points[0], at)) - 1
            count += sum(search_transients(spec, point, latch_search) for point in points) + others * (len(points) + far(points))
            if proof and not latch_search:
                # a bracket test at each proof point from one lead-up, the safe side alone from each other, and a
                # far run per related_pin_transition of each
                proven = [point for _, point in constraints.proof_points(index_1, index_2)]
                count += (2 + others) * len(proven) + (1 + others) * far(proven)
        totals[spec.pulse] += count
    return totals[0], totals[1]


def _latch_plan(function: CellFunction, grids: Grids, timestep_tests: int, n) -> Plan:
    """As plan(), for a latch: the enable family (every side state), each data pin that reaches an output
    (every side state), the clear family; the closing-edge searches, the pulse widths, the pin charges."""
    bench = CellBench(function, None, None, 0.0)
    p = latch.pins_of(bench)
    arcs = delay_arcs(function)
    data_pins = sorted({arc.related_pin for arc in arcs if arc.timing_type == "combinational" and arc.related_pin != p.enable})
    data = sum(len(latch.data_sides(p, pin)) for pin in data_pins) * n(grids.data_slew_ns, grids.data_load_pf)
    clears = len(latch.clear_sides(p)) * n(grids.clear_slew_ns, grids.clear_load_pf) if p.clear else 0
    searches, pulses = _constraint_runs(bench, latch, p, grids, proof=False)
    return Plan(timestep_runs=timestep_tests + 1,
                clock_runs=len(latch.enable_sides(p)) * n(grids.clock_slew_ns, grids.clock_load_pf), data_runs=data,
                clear_runs=clears, constraint_runs=searches, pulse_runs=pulses, charge_runs=len(function.inputs))


class Counter:
    """Runs decks and counts the transients of each distinct deck, cached or not."""

    def __init__(self):
        self.seen: dict[str, int] = {}
        self.cpu_s: dict[str, float | None] = {}
        self.cached: set[str] = set()

    def run(self, decks: list[Deck]) -> list[dict]:
        results = run_decks(decks)
        for result in results:
            # a deck whose trials depend on what it finds prints how many it ran
            ran = result["values"].get("transients_run")
            if ran is not None and not (ran == int(ran) and 0 < ran <= result["transients"]):
                raise RunError(f"{result['folder']}: transients_run = {ran}, not a count from 1 to the deck's {result['transients']}")
            self.seen[result["key"]] = result["transients"] if ran is None else int(ran)
            self.cpu_s[result["key"]] = result.get("cpu_s")
            if result.get("cached"):
                self.cached.add(result["key"])
        return results

    @property
    def cpu(self) -> tuple[float, int]:
        """(ngspice CPU seconds of the distinct runs that recorded it, count of runs without a record)."""
        known = [value for value in self.cpu_s.values() if value is not None]
        return sum(known), len(self.cpu_s) - len(known)

    @property
    def transients(self) -> int:
        return sum(self.seen.values())


def slowest_state(states: list[dict[str, float]]) -> dict[str, float]:
    """For each delay (cell_<edge>_<pin>) and each transition the largest over the side states: a delay
    without `when` is that of its slowest side state, and a transition must lie within the states' range.
    Taking the largest of each keeps the tables continuous where the slowest state changes from one grid
    point to the next (the slowest state's own transition would jump there). A figure that only some states
    measure (a latch's clear release, only where the latch is open) is the largest over those."""
    if not states:
        raise RunError("no side state was simulated")
    names = dict.fromkeys(name for state in states for name in state)
    return {name: max(state[name] for state in states if name in state) for name in names}


# a flip-flop's delay and transition at each point hold for any load on its other output, from open to the
# other output's max_capacitance: each output is simulated with the other at both ends and the table takes
# the middle, so that it lies within half their difference of either (the two outputs share internal nodes,
# and a lightly loaded Q_N of sg13g2_dfrbp_2 holds Q back by 6.5%)
FIGURE = re.compile(r"(?:cell_(?:rise|fall)|(?:rise|fall)_transition)_(\w+)")


def loadings(load: float, max_load: float) -> list[tuple[float | None, float | None]]:
    """The output loads (Q's, Q_N's) of one delay point of a flip-flop: each output at `load` with the other open
    and with the other at `max_load`, its max_capacitance, in this order; at `load` = `max_load` one loading
    serves both outputs."""
    return list(dict.fromkeys([(load, None), (load, max_load), (None, load), (max_load, load)]))


def middle_of_ends(p, ends: dict[tuple, dict[str, float]], load: float, max_load: float) -> tuple[dict[str, float], dict[str, float]]:
    """Each output's figures at `load`: the middle of its figures with the other output open and at `max_load`
    (`ends`: the figures of each loading of loadings()). Returns the figures and half their difference, by name.
    A loading missing or a figure of neither output is an error."""
    ends_of = {p.q: ((load, None), (load, max_load)), p.qn: ((None, load), (max_load, load))}
    missing = [loading for pair in ends_of.values() for loading in pair if loading not in ends]
    if missing:
        raise RunError(f"no figures with the outputs loaded {missing[0]}")
    figures, halves = {}, {}
    for name in ends[(load, None)]:
        found = FIGURE.fullmatch(name)
        if not found or found[1] not in ends_of:
            raise RunError(f"figure {name} is not a delay or transition of {p.q} or {p.qn}")
        open_end, max_end = (ends[loading][name] for loading in ends_of[found[1]])
        figures[name], halves[name] = (open_end + max_end) / 2, abs(open_end - max_end) / 2
    return figures, halves


def _both_ends(counter, p, make, pairs, sides, max_f, spread) -> list[dict[str, float]]:
    """The figures of a flip-flop's delay points: every side state at every loading of each point, the slowest
    state kept at each loading (slowest_state), each output's figure the middle of its two ends. `make(slew_s,
    loads, side)` gives a deck; `spread` keeps, by figure name, the widest half difference against the bound of
    the lesser end, (ratio, half difference s, slew ns, load pF)."""
    todo = [((x, y), loading, side) for x, y in pairs for loading in loadings(y * PF, max_f) for side in sides]
    results = counter.run([make(x * NS, loading, side) for (x, _), loading, side in todo])
    states: dict[tuple, dict[tuple, list]] = {}
    for (pair, loading, _), result in zip(todo, results):
        states.setdefault(pair, {}).setdefault(loading, []).append(result["values"])
    out = []
    for x, y in pairs:
        ends = {loading: slowest_state(found) for loading, found in states[(x, y)].items()}
        figures, halves = middle_of_ends(p, ends, y * PF, max_f)
        for name, half in halves.items():
            # judged at the nearer end's bound, the smaller of the two (the lesser end: the middle less half)
            ratio = half / grid.bound_s(figures[name] - half)
            if ratio > spread.get(name, (-1.0,))[0]:
                spread[name] = (ratio, half, x, y)
        out.append(figures)
    return out


def spread_lines(family: str, spread: dict, max_f: float) -> list[str]:
    """The log's line on how far the other output's load moves a family's figures."""
    if not spread:
        return []
    name = max(spread, key=lambda key: spread[key][0])
    ratio, half, x, y = spread[name]
    return [f"{family}: each output's figures the middle of those with the other output open and at {max_f / PF:g} pF; "
            f"half their difference at most {ratio:.3g} x the bound ({name}, {half * 1e12:.4g} ps at {x:g} ns, {y:g} pF)"]


def beyond_the_bound(spread: dict) -> dict:
    """The figures whose two ends lie more than twice the bound apart at some point, so that no value holds
    both: {name: (half difference over the bound, half difference s, slew ns, load pF)}."""
    return {name: found for name, found in spread.items() if found[0] > 1}


def left_out_arcs(arcs, related_pin: str, missed: dict, family: str, max_f: float, log: list[str]) -> list[dict]:
    """The arcs of related_pin with a table in `missed` (beyond_the_bound): each is left out of the library
    whole, since a timing group without one of its tables is not read cleanly, and logged with its error."""
    found = []
    for arc in arcs:
        if arc.related_pin != related_pin:
            continue
        names = [name for edge in arc.output_edges for name in (f"cell_{edge}_{arc.pin}", f"{edge}_transition_{arc.pin}")
                 if name in missed]
        if not names:
            continue
        name = max(names, key=lambda key: missed[key][0])
        ratio, half, x, y = missed[name]
        table = name.removesuffix(f"_{arc.pin}")
        found.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "table": table,
                      "over_bound": ratio, "half_difference_ps": half * 1e12, "point": [x, y]})
        log.append(f"{family}: the {arc.timing_type} arc to {arc.pin} left out: its {table} with the other output open and at "
                   f"{max_f / PF:g} pF differs by {2 * half * 1e12:.4g} ps at {x:g} ns, {y:g} pF, so the middle lies "
                   f"{ratio:.3g} x the bound from either end")
    return found


def _nldm(bench, counter, make, slew_ns, load_pf, refine, log, family):
    """{(slew_ns, load_pf): {figure: seconds}} on the grid, refined by grid-cell centres when asked."""
    points: dict[tuple[float, float], dict[str, float]] = {}

    def measure(pairs):
        todo = [pair for pair in pairs if pair not in points]
        for pair, values in zip(todo, make(todo)):
            points[pair] = values

    rounds = 0
    while True:
        measure([(x, y) for x in slew_ns for y in load_pf])
        if not refine:  # CI's sample: the committed grid alone
            break
        cells = grid.centres(slew_ns, load_pf)
        measure([(x, y) for _, _, x, y in cells])
        names = list(points[(slew_ns[0], load_pf[0])])
        tables = {name: [[points[(x, y)][name] for y in load_pf] for x in slew_ns] for name in names}
        at_centre = {(i, j): points[(x, y)] for i, j, x, y in cells}
        found = grid.misses([x * NS for x in slew_ns], [y * PF for y in load_pf], tables, at_centre)
        if not found:
            break
        if rounds == grid.MAX_ROUNDS:
            worst = found[0]
            log.append(f"{family}: after {rounds} refinement rounds {len(found)} centre misses remain; worst {worst[2]} "
                       f"interpolates {worst[3] * 1e12:.4g} ps against {worst[4] * 1e12:.4g} ps simulated")
            break
        rounds += 1
        slew_ns, load_pf = grid.split(slew_ns, load_pf, [(i, j) for i, j, *_ in found])
        log.append(f"{family}: refinement round {rounds}: {len(found)} centre misses; grid now {len(slew_ns)} x {len(load_pf)}")
    return slew_ns, load_pf, points


def _table(slew_ns, load_pf, points, name, template="delay_template") -> Table:
    return Table(template, list(slew_ns), [[points[(x, y)][name] / NS for y in load_pf] for x in slew_ns], list(load_pf))


def _add_timings(arcs, related_pin, xs, ys, points, timings, left_out=()):
    """The NLDM timing groups of the arcs launched by related_pin, from the measures at each grid point; the
    arcs `left_out` (left_out_arcs) are not written."""
    gone = {(found["pin"], found["timing_type"]) for found in left_out if found["related_pin"] == related_pin}
    for arc in arcs:
        if arc.related_pin != related_pin or (arc.pin, arc.timing_type) in gone:
            continue
        timing = Timing(arc.related_pin, arc.timing_type, arc.timing_sense)
        for edge in arc.output_edges:
            timing.tables[f"cell_{edge}"] = _table(xs, ys, points, f"cell_{edge}_{arc.pin}")
            timing.tables[f"{edge}_transition"] = _table(xs, ys, points, f"{edge}_transition_{arc.pin}")
        timings[arc.pin].append(timing)


def characterise(function: CellFunction, corner: Corner, netlist: Netlist, grids: Grids | None = None,
                 refine: bool = True, only: set[str] | None = None, log: list[str] | None = None,
                 tmax_s: float | None = None, seeds: dict[str, dict] | None = None) -> tuple[Library, dict]:
    """The cell at one corner. `only` limits the work to some groups (CI's sample): 'clock', 'clear',
    'setup:rise', 'hold:rise', ..., 'capacitance'. `seeds`: {table key: {point: value (ns)}} of a committed
    library, from which a flip-flop's constraint searches at those points start. Returns the library and a
    summary (step, counts)."""
    grids, log, counter = grids or Grids(), log if log is not None else [], Counter()
    want = lambda group: only is None or group in only
    history = []
    if tmax_s is None:
        def test_deck(step):
            make = flop.clock_to_output if function.ff else latch.enable_to_output
            return make(CellBench(function, corner, netlist, step), grids.clock_slew_ns[0] * NS, grids.clock_load_pf[0] * PF)[0]
        tmax_s, history = timestep.choose(test_deck)
        for step, change in history:
            counter.seen[f"timestep {step}"] = 1
        counter.seen[f"timestep {history[-1][0] / 2}"] = 1
        log.append("time step: " + ", ".join(f"{s * 1e12:.4g} ps moves {c * 100:.3g}% on halving" for s, c in history)
                   + f"; {tmax_s * 1e12:.4g} ps used")
    bench = CellBench(function, corner, netlist, tmax_s)
    arcs = delay_arcs(function)
    timings: dict[str, list[Timing]] = {pin: [] for pin in function.outputs}
    timings.update({pin: [] for pin in function.inputs})
    if function.latch:
        caps, clock = _latch_tables(bench, counter, grids, arcs, timings, want, refine, log), function.clock
        return _library(function, corner, grids, timings, caps, clock, counter, tmax_s, history, log)
    p = flop.pins_of(bench)
    max_f = grids.clock_load_pf[-1] * PF  # every output's max_capacitance
    dropped = []

    if want("clock"):
        spread = {}

        def make_clock(pairs):
            make = lambda slew_s, loads, side: flop.clock_to_output(bench, slew_s, loads, side)[0]
            return _both_ends(counter, p, make, pairs, range(len(flop.clock_sides(p))), max_f, spread)
        xs, ys, points = _nldm(bench, counter, make_clock, grids.clock_slew_ns, grids.clock_load_pf, refine, log, f"clock {p.clock}")
        grids.clock_slew_ns, grids.clock_load_pf = xs, ys
        log += spread_lines(f"clock {p.clock}", spread, max_f)
        dropped += left_out_arcs(arcs, p.clock, beyond_the_bound(spread), f"clock {p.clock}", max_f, log)
        _add_timings(arcs, p.clock, xs, ys, points, timings, dropped)

    for family in ("clear", "preset"):
        pin = getattr(p, family)
        if not pin or not want(family):
            continue
        sides = flop.async_sides(p)  # (clock level, next_state levels), every combination
        spread = {}

        def make_async(pairs, pin=pin, sides=sides, spread=spread):
            make = lambda slew_s, loads, side: flop.clear_to_output(bench, slew_s, loads, *sides[side], pin=pin)[0]
            return _both_ends(counter, p, make, pairs, range(len(sides)), max_f, spread)
        xs, ys, points = _nldm(bench, counter, make_async, getattr(grids, f"{family}_slew_ns"), getattr(grids, f"{family}_load_pf"),
                               refine, log, f"{family} {pin}")
        setattr(grids, f"{family}_slew_ns", xs)
        setattr(grids, f"{family}_load_pf", ys)
        log += spread_lines(f"{family} {pin}", spread, max_f)
        dropped += left_out_arcs(arcs, pin, beyond_the_bound(spread), f"{family} {pin}", max_f, log)
        _add_timings(arcs, pin, xs, ys, points, timings, dropped)

    proofs = []
    _constraints(bench, counter, grids, timings, want, flop, p, refine, log, proofs, seeds or {})
    caps = _capacitances(bench, counter, flop, want)
    library, summary = _library(function, corner, grids, timings, caps, p.clock, counter, tmax_s, history, log)
    summary["constraint_proofs"] = [proof_record(result) for result in proofs]
    summary["constraint_lead_ups"] = {result.spec.key: result.lead_ups for result in proofs}
    summary["left_out_arcs"] = dropped
    return library, summary


def proof_record(result) -> dict:
    """A constraint table's refinement and proof as JSON."""
    record = {"key": result.spec.key, "pin": result.spec.pin, "related_pin": result.spec.related_pin,
              "timing_type": result.spec.timing_type, "table": result.spec.table, "index_1": result.index_1,
              "index_2": result.index_2, "rounds": result.rounds, "transients": result.transients,
              "resolution_ps": result.resolution_ps,
              "points": [{"where": e.where, "point_ns": list(e.point), "interpolated_ns": e.interpolated_ns,
                          "bracket": e.bracket, "searched_ns": e.searched_ns, "over_bound": e.ratio} for e in result.errors]}
    if result.errors:
        worst = result.worst
        record.update(passed=result.passed, bracket_passed=sum(e.bracket == "pass" for e in result.errors),
                      searched=sum(e.searched_ns is not None for e in result.errors))
        if worst is not None:
            record.update(worst_over_bound=worst.ratio, worst_where=worst.where, worst_point_ns=list(worst.point))
    return record


def _library(function, corner, grids, timings, caps, clock, counter, tmax_s, history, log) -> tuple[Library, dict]:
    pins = []
    gate = function.clock_gate
    roles = {function.clock: "clock"} if gate else {}
    if gate:
        roles.update({gate.enable_pin: "enable"} | ({gate.test_pin: "test"} if gate.test_pin else {}))
    for pin in function.inputs:
        rise, fall = caps.get(pin, (None, None))
        pins.append(Pin(pin, "input", None, pin == clock, None if rise is None else (rise + fall) / 2, rise, fall,
                        max_transition_ns=grids.clock_slew_ns[-1], timings=timings[pin], clock_gate_role=roles.get(pin)))
    for pin, fn in function.outputs.items():
        if gate:
            pins.append(Pin(pin, "output", None, False, max_capacitance_pf=grids.clock_load_pf[-1], timings=timings[pin],
                            state_function=fn, clock_gate_role="out"))
        else:
            pins.append(Pin(pin, "output", fn, False, max_capacitance_pf=grids.clock_load_pf[-1], timings=timings[pin]))
    if gate:
        pins.insert(0, Pin(function.latch.iq, "internal", internal_node=function.latch.iq))
    cell = Cell(function.name, cell_area_um2(function.name), function.ff, pins, latch=function.latch, clock_gate=gate,
                test_cell=test_cell_of(function))
    library = Library(f"{function.name}_{corner.name}", corner.name, corner.process, corner.vdd_v, corner.temp_c, [cell])
    cpu_s, untimed = counter.cpu
    summary = {"tmax_s": tmax_s, "timestep_history": history, "transients": counter.transients,
               "cpu_s_ngspice": cpu_s, "runs_without_cpu_record": untimed, "cached_runs": len(counter.cached),
               "grids": grids.__dict__, "log": log}
    return library, summary


def _latch_tables(bench, counter, grids, arcs, timings, want, refine, log) -> dict:
    """The NLDM, constraint and capacitance groups of a latch cell; returns the pin capacitances."""
    p = latch.pins_of(bench)

    def sides_of(make, sides):
        def run(pairs):
            decks = [make(x * NS, y * PF, side)[0] for x, y in pairs for side in range(len(sides))]
            results = [r["values"] for r in counter.run(decks)]
            return [slowest_state(results[at * len(sides):(at + 1) * len(sides)]) for at in range(len(pairs))]
        return run

    families = []
    if want("clock"):
        families.append(("clock", p.enable, lambda x, y, side: latch.enable_to_output(bench, x, y, side), latch.enable_sides(p)))
    if want("data"):
        for pin in sorted({arc.related_pin for arc in arcs if arc.timing_type == "combinational" and arc.related_pin != p.enable}):
            families.append(("data", pin, lambda x, y, side, pin=pin: latch.data_to_output(bench, pin, x, y, side),
                             latch.data_sides(p, pin)))
    if want("clear") and p.clear:
        families.append(("clear", p.clear, lambda x, y, side: latch.clear_to_output(bench, x, y, side), latch.clear_sides(p)))
    for family, pin, make, sides in families:
        xs, ys, points = _nldm(bench, counter, sides_of(make, sides), getattr(grids, f"{family}_slew_ns"),
                               getattr(grids, f"{family}_load_pf"), refine, log, f"{family} {pin}")
        setattr(grids, f"{family}_slew_ns", xs)
        setattr(grids, f"{family}_load_pf", ys)
        _add_timings(arcs, pin, xs, ys, points, timings)

    _constraints(bench, counter, grids, timings, want, latch, p)
    return _capacitances(bench, counter, latch, want)


def _constraints(bench, counter, grids, timings, want, decks, p, refine=False, log=None, proofs=None, seeds=None) -> None:
    """The constraint and pulse-width tables of every constraint arc, from the search decks of `decks`
    (knetra/characterise/flop.py or latch.py); each entry the largest over the side states. A flip-flop's
    tables, when refining, are refined and proven (constraints.build); a table whose proof misses the
    bound is left out of the library, its result kept in `proofs` with the others."""
    light_f = grids.clock_load_pf[0] * PF
    prove = refine and decks is flop
    log = log if log is not None else []
    for arc in constraint_arcs(bench.function):
        timing = Timing(arc.related_pin, arc.timing_type, None)
        for edge in arc.constraint_edges:
            spec = constraints.Spec(arc.pin, arc.related_pin, arc.timing_type, edge)
            if not want(spec.group):
                continue
            index_1, index_2 = constraints.start_index(grids, spec)
            searcher = constraints.Searcher(bench, counter, decks, p, spec, light_f)
            sample = not refine and decks is flop
            result = constraints.build(searcher, index_1, index_2, prove, log, prove=prove,
                                       committed=grids.committed_constraints.get(spec.key) if sample else None,
                                       committed_set_by=grids.committed_lead_ups.get(spec.key) if sample else None,
                                       seeds=(seeds or {}).get(spec.key) if decks is flop else None)
            if proofs is not None:
                proofs.append(result)
            if prove and not result.passed:
                worst = result.worst
                log.append(f"{spec.pin} {spec.timing_type} {spec.table} left out: its proof misses, {worst.ratio:.3g} x the bound at "
                           f"{worst.where} {worst.point} ns ({worst.interpolated_ns * 1e3:.4g} ps interpolated, "
                           f"{worst.searched_ns * 1e3:.4g} ps searched)")
                continue
            if result.index_2 is None:
                timing.tables[spec.table] = Table("pulse_template", result.index_1, result.values)
            else:
                timing.tables[spec.table] = Table("constraint_template", result.index_1, result.values, result.index_2)
            if (result.index_1, result.index_2) != (grids.constraint_ns, None if spec.pulse else grids.constraint_ns):
                grids.constraint_tables[spec.key] = [result.index_1] + ([] if spec.pulse else [result.index_2])
        if timing.tables:
            timings[arc.pin].append(timing)


def _capacitances(bench, counter, decks, want) -> dict:
    """(rise, fall) pin capacitance (pF) of every input, charge over swing from `decks`.pin_charge."""
    if not want("capacitance"):
        return {}
    inputs, caps = bench.function.inputs, {}
    for pin, result in zip(inputs, counter.run([decks.pin_charge(bench, pin)[0] for pin in inputs])):
        v = result["values"]
        caps[pin] = (abs(v[f"charge_rise_{pin}"]) / bench.vdd_v / PF, abs(v[f"charge_fall_{pin}"]) / bench.vdd_v / PF)
    return caps
