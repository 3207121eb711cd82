"""Decks of an `ff` cell with an asynchronous clear (and optionally a preset): clock-to-output, clear and
preset arcs, constraint searches, pin charge.

Pin names and levels come from the cell's function (the ff's clocked_on, next_state, clear and preset);
the sequences below put the cell in a known state from power-up (clear asserted at time 0, preset
inactive) and then make the edge or race under test. The pins of next_state are set to levels that make
next_state the value wanted; where several sets of levels do (a scan mux), each is a side state and the
caller keeps the slowest. Loads: a delay deck loads Q and Q_N each with its own capacitance or leaves it
open; the constraint searches and the pin charges load both outputs alike.
"""
from __future__ import annotations

import math
import re

from dataclasses import dataclass

from ..kit.cells import evaluate, levels_making, literal, racing_levels, storing_pairs
from ..spice import measures
from ..spice.stimuli import Edge, pwl, ramp_s
from .bench import CellBench

QUICK_SLEW_S = 50e-12  # lead-up edges and the pin-charge edges
SETTLE_S_PER_F = 30e-9 / 1e-12  # settle window grows 30 ns per pF of load
SETTLE_BASE_S = 1.0e-9
PUSHOUT = 1.10  # a constraint holds while the output's 50% point is at most 10% later than far from the race
SEARCH_STEPS = 14  # least bisection steps of a constraint search (a count, not a time)
RESOLUTION_S = 0.5e-12  # a search's bracket halves until its width is at most this (a quarter of the 2 ps bound)


def settle_s(load_f: float, slew_s: float = 0.0) -> float:
    """Time given to the outputs to settle after an edge of this slew into this load."""
    return SETTLE_BASE_S + ramp_s(slew_s) + SETTLE_S_PER_F * load_f


@dataclass(frozen=True)
class Pins:
    clock: str
    clock_active: bool  # True: rising edge stores
    data: str  # the first pin of next_state
    clear: str
    clear_active: bool  # level that clears (False: active low)
    q: str  # output whose function is the ff's iq
    qn: str  # output whose function is iqn
    next_state: str = ""
    data_pins: tuple[str, ...] = ()  # every pin of next_state, in the order they first appear
    preset: str | None = None
    preset_active: bool = False

    def forced(self, pin: str) -> int:
        """The value an asynchronous pin forces on iq: 0 for the clear, 1 for the preset."""
        return 0 if pin == self.clear else 1

    def on(self, pin: str) -> int:
        return int(self.clear_active if pin == self.clear else self.preset_active)

    def off(self, pin: str) -> int:
        return 1 - self.on(pin)


def pins_of(bench: CellBench) -> Pins:
    function, ff = bench.function, bench.function.ff
    clock, clock_active = literal(ff.clocked_on)
    clear, clear_active = literal(ff.clear)
    data_pins = tuple(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", ff.next_state)))
    preset, preset_active = literal(ff.preset) if ff.preset else (None, False)
    q = next(pin for pin, f in function.outputs.items() if f == ff.iq)
    qn = next(pin for pin, f in function.outputs.items() if f == ff.iqn)
    return Pins(clock, clock_active, data_pins[0], clear, clear_active, q, qn, ff.next_state, data_pins, preset, preset_active)


def assignments(p: Pins, value: int | None = None, fixed: dict[str, int] | None = None) -> list[dict[str, int]]:
    """Levels of the next_state pins (with `fixed` ones held) that make next_state `value`, in a fixed order:
    the first pin's level varies slowest, 1 before 0."""
    return levels_making(p.next_state, p.data_pins, value, fixed)


def store_levels(p: Pins, value: int) -> dict[str, int]:
    """The first levels that make next_state `value` (D = value for a plain D flip-flop)."""
    return assignments(p, value)[0]


def clock_sides(p: Pins) -> list[tuple[dict, dict]]:
    """(levels storing 1, levels storing 0) pairs for the clock-to-output decks: every way to store 1, each
    with the way to store 0 that flips the fewest pins (the first such pin in order)."""
    return storing_pairs(p.next_state, p.data_pins)


def race_sides(p: Pins, pin: str) -> list[dict[str, int]]:
    """Levels of the other next_state pins at which a change of `pin` changes the value stored."""
    return racing_levels(p.next_state, p.data_pins, pin)


def async_pins(p: Pins) -> list[str]:
    return [p.clear] + ([p.preset] if p.preset else [])


def _start(p: Pins, data: dict[str, int], clock: int, asserted: str | None = None) -> dict[str, int]:
    """Source levels at time 0: the clear asserted (or `asserted`), other asynchronous pins inactive."""
    asserted = asserted or p.clear
    start = {p.clear: p.on(p.clear) if asserted == p.clear else p.off(p.clear)}
    if p.preset:
        start[p.preset] = p.on(p.preset) if asserted == p.preset else p.off(p.preset)
    start.update(data)
    start[p.clock] = clock
    return start


def _set(src: "Sources", levels: dict[str, int], at_s: float):
    for pin, level in levels.items():
        if src.level(pin) != level:
            src.edge(pin, at_s, level)


def _text(levels: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


class Sources:
    """PWL sources built edge by edge, levels as logic values of the pin (1 = the pin at VDD)."""

    def __init__(self, vdd_v: float, **start: int):
        self.vdd_v, self.start, self.edges = vdd_v, dict(start), {pin: [] for pin in start}

    def level(self, pin: str) -> int:
        return self.edges[pin][-1].level if self.edges[pin] else self.start[pin]

    def edge(self, pin: str, at_s, level: int, slew_s: float = QUICK_SLEW_S):
        self.edges[pin].append(Edge(at_s, level, slew_s))

    def cards(self) -> list[dict]:
        return [{"pin": pin, "pwl": pwl(self.start[pin], self.edges[pin], self.vdd_v)} for pin in self.start]


def _off(p: Pins) -> int:
    return 0 if p.clear_active else 1


def _on(p: Pins) -> int:
    return 1 if p.clear_active else 0


def output_loads(p: Pins, loads) -> tuple[list[tuple[str, float]], float, str, str]:
    """A delay deck's output loads: `loads` is one capacitance on both outputs, or (Q's, Q_N's), None
    leaving that output open. Returns the load cards, the heaviest load (for the settle window), the deck's
    note and its label's words."""
    if not isinstance(loads, tuple):
        return [(p.q, loads), (p.qn, loads)], loads, f"load {loads * 1e15:.6g} fF on each output", f"load {loads:.4g}"
    if len(loads) != 2 or all(load is None for load in loads):
        raise ValueError(f"output loads {loads!r}: (Q's, Q_N's) with at least one capacitance")
    pairs = list(zip((p.q, p.qn), loads))
    cards = [(pin, load) for pin, load in pairs if load is not None]
    note = ", ".join(f"{pin} open" if load is None else f"load {load * 1e15:.6g} fF on {pin}" for pin, load in pairs)
    label = " ".join(f"{pin} {'open' if load is None else f'{load:.4g}'}" for pin, load in pairs)
    return cards, max(load for _, load in cards), note, f"load {label}"


@dataclass(frozen=True)
class ClockSequence:
    """The sources, measures and end of a clock-to-output transient (clock_sequence)."""

    sources: Sources
    measures: list[str]
    names: list[str]
    tstop_s: float


def clock_sequence(p: Pins, vdd: float, slew_s: float, heaviest_f: float, side: int = 0) -> ClockSequence:
    """CLK to Q and Q_N: the first active clock edge stores 1 (Q rises, Q_N falls), the second stores 0 (Q falls,
    Q_N rises), both at the slew under test, each edge given the settle window of the heaviest output load.
    `side` picks the pair of next_state levels (clock_sides) where there are several."""
    ones, zeros = clock_sides(p)[side]
    window = settle_s(heaviest_f, slew_s)
    src = Sources(vdd, **_start(p, ones, 0 if p.clock_active else 1))
    src.edge(p.clear, 0.3e-9, _off(p))
    first = 0.8e-9 + ramp_s(slew_s)
    active, idle = (1, 0) if p.clock_active else (0, 1)
    src.edge(p.clock, first, active, slew_s)
    src.edge(p.clock, first + window, idle, slew_s)
    _set(src, zeros, first + 1.5 * window)
    second = first + 2 * window
    src.edge(p.clock, second, active, slew_s)
    half = ramp_s(slew_s) / 2
    meas, names = [], []
    for event, q_edge in ((first, "rise"), (second, "fall")):
        qn_edge = "fall" if q_edge == "rise" else "rise"
        for pin, edge in ((p.q, q_edge), (p.qn, qn_edge)):
            delay, slew = f"cell_{edge}_{pin}", f"{edge}_transition_{pin}"
            meas += [measures.delay(delay, event, pin, edge, vdd, event - half), measures.slew(slew, pin, edge, vdd, event - half)]
            names += [delay, slew]
    return ClockSequence(src, meas, names, second + window)


def clock_to_output(bench: CellBench, slew_s: float, loads, side: int = 0) -> tuple:
    """CLK to Q and Q_N at one (input transition, load) point (clock_sequence). `loads`: one capacitance on both
    outputs, or (Q's, Q_N's) with None for an open output (output_loads)."""
    p = pins_of(bench)
    ones, zeros = clock_sides(p)[side]
    cards, heaviest_f, load_note, load_label = output_loads(p, loads)
    seq = clock_sequence(p, bench.vdd_v, slew_s, heaviest_f, side)
    several = len(p.data_pins) > 1
    deck = bench.deck("transient.sp.j2", seq.names, f"{bench.netlist.cell} {p.clock}->outputs slew {slew_s:.4g} {load_label}"
                      + (f" storing 1 at {_text(ones)}, 0 at {_text(zeros)}" if several else ""),
                      title=f"{p.clock} to {p.q} and {p.qn}, active clock edges", notes=[
                          f"input transition {slew_s * 1e12:.6g} ps, {load_note}"]
                      + ([f"side state: storing 1 at {_text(ones)}, storing 0 at {_text(zeros)}"] if several else []),
                      sources=seq.sources.cards(), loads=cards, tstop_s=seq.tstop_s, measures=seq.measures)
    return deck, seq.names


def clear_to_output(bench: CellBench, slew_s: float, loads, clock_level: int, data_level, pin: str | None = None) -> tuple:
    """An asynchronous pin (the clear unless `pin` names the preset) asserting at the slew under test while
    Q holds the other value, with the clock and the next_state pins held at the side state given
    (data_level: the level of the only next_state pin, or a dict of levels): the clear makes Q fall (timing_type
    clear) and Q_N rise (preset); the preset the reverse. `loads` as clock_to_output's."""
    p, vdd = pins_of(bench), bench.vdd_v
    pin = pin or p.clear
    forced = p.forced(pin)
    levels = data_level if isinstance(data_level, dict) else {p.data: data_level}
    cards, heaviest_f, load_note, load_label = output_loads(p, loads)
    window = settle_s(heaviest_f, QUICK_SLEW_S)
    active, idle = (1, 0) if p.clock_active else (0, 1)
    src = Sources(vdd, **_start(p, store_levels(p, 1 - forced), idle))
    src.edge(p.clear, 0.3e-9, _off(p))
    src.edge(p.clock, 0.8e-9, active)
    if clock_level != active:
        src.edge(p.clock, 0.8e-9 + window, idle)
    _set(src, levels, 0.8e-9 + 1.5 * window)
    event = 0.8e-9 + 2 * window + ramp_s(slew_s)
    src.edge(pin, event, p.on(pin), slew_s)
    half = ramp_s(slew_s) / 2
    q_edge, qn_edge = ("fall", "rise") if forced == 0 else ("rise", "fall")
    names = [f"cell_{q_edge}_{p.q}", f"{q_edge}_transition_{p.q}", f"cell_{qn_edge}_{p.qn}", f"{qn_edge}_transition_{p.qn}"]
    meas = [measures.delay(names[0], event, p.q, q_edge, vdd, event - half), measures.slew(names[1], p.q, q_edge, vdd, event - half),
            measures.delay(names[2], event, p.qn, qn_edge, vdd, event - half), measures.slew(names[3], p.qn, qn_edge, vdd, event - half)]
    state = f"{p.clock}={clock_level} {_text(levels)}"
    title = f"{pin} asserting: {p.q} cleared, {p.qn} set" if forced == 0 else f"{pin} asserting: {p.q} set, {p.qn} cleared"
    deck = bench.deck("transient.sp.j2", names, f"{bench.netlist.cell} {pin}->outputs slew {slew_s:.4g} {load_label} {state}",
                      title=title, notes=[
                          f"input transition {slew_s * 1e12:.6g} ps, {load_note}",
                          f"side state {state}"],
                      sources=src.cards(), loads=cards,
                      tstop_s=event + settle_s(heaviest_f, slew_s), measures=meas)
    return deck, names


def async_sides(p: Pins) -> list[tuple[int, dict]]:
    """(clock level, next_state levels) side states of the clear and preset arcs: every combination."""
    return [(clock, levels) for clock in (0, 1) for levels in reversed(assignments(p))]


# --- constraint searches -------------------------------------------------------------------------

def search_bracket(kind: str, related_slew_s: float, constrained_slew_s: float) -> tuple[float, float]:
    """(lo, hi) of a search's gap: the hard end and the easy end, where the cell must work. Setup, hold,
    recovery and removal: +/- (0.5 ns + both full ramps); a pulse width ("min"): from the pulse's own ramp
    to 0.5 ns + three ramps."""
    if kind == "min":
        r = ramp_s(related_slew_s)
        return r, 0.5e-9 + 3 * r
    span = 0.5e-9 + ramp_s(related_slew_s) + ramp_s(constrained_slew_s)
    return -span, span


def search_steps(lo_s: float, hi_s: float) -> int:
    """Bisection steps of a search on [lo_s, hi_s]: at least SEARCH_STEPS, and as many as take the
    bracket to RESOLUTION_S or less. The value found (the last passing gap) is within the final
    bracket's width of the least passing gap."""
    if not hi_s > lo_s:
        raise ValueError(f"an empty search bracket [{lo_s:.4g}, {hi_s:.4g}] s")
    return max(SEARCH_STEPS, math.ceil(math.log2((hi_s - lo_s) / RESOLUTION_S) - 1e-9))


def resolution_s(lo_s: float, hi_s: float) -> float:
    """The width of a search's final bracket: how far its value may lie from the least passing gap."""
    return (hi_s - lo_s) / 2 ** search_steps(lo_s, hi_s)


SEARCH_NAMES = ["hi_ok", "lo_ok", "reference_delay_s", "constraint_s", "failing_s"]


def _switch_lines(pin: str, level: int, vdd: float, end_s: float) -> list[str]:
    """The output passes 50% towards `level` by the deadline and ends past 90% (or under 10%)."""
    half, tag = vdd / 2, pin.lower()
    if level:
        return [f"meas tran at_{tag} find v({pin}) at=$&deadline", f"if at_{tag} < {half:.9g}", "let ok = 0", "end",
                f"meas tran end_{tag} find v({pin}) at={end_s:.9g}", f"if end_{tag} < {0.9 * vdd:.9g}", "let ok = 0", "end"]
    return [f"meas tran at_{tag} find v({pin}) at=$&deadline", f"if at_{tag} > {half:.9g}", "let ok = 0", "end",
            f"meas tran end_{tag} find v({pin}) at={end_s:.9g}", f"if end_{tag} > {0.1 * vdd:.9g}", "let ok = 0", "end"]


def _stand_lines(pin: str, level: int, vdd: float, from_s: float, end_s: float) -> list[str]:
    """The output stays within 10% of the swing of its rail from `from_s` to the end."""
    tag = pin.lower()
    if level:
        return [f"meas tran low_{tag} min v({pin}) from={from_s:.9g} to={end_s:.9g}", f"if low_{tag} < {0.9 * vdd:.9g}", "let ok = 0", "end"]
    return [f"meas tran high_{tag} max v({pin}) from={from_s:.9g} to={end_s:.9g}", f"if high_{tag} > {0.1 * vdd:.9g}", "let ok = 0", "end"]


# Lead-ups to a race: "search", the clear released with next_state at 1 and a quick storing clock pulse only
# where Q must start at 1; "clocked", a quick clock pulse always stores the other value first; "settled", the
# race's levels held from time 0 and Q left at the other value by the clear (storing 1) or the preset (storing 0).
HISTORIES = ("search", "clocked", "settled")


class Unreachable(ValueError):
    """A lead-up that the cell cannot make, such as a settled lead-up storing 0 in a cell with no preset."""


def lead_up(p: Pins, vdd: float, history: str, levels: dict[str, int], stored: int, launching: int, settle: float,
            prefix: float) -> Sources:
    """Sources of a setup or hold race up to the race's levels, which stand from `prefix` on; Q holds 1 - stored."""
    if history not in HISTORIES:
        raise ValueError(f"lead-up {history!r}: one of {', '.join(HISTORIES)}")
    idle = 1 - launching
    if history == "settled":
        if stored == 1:
            src = Sources(vdd, **_start(p, levels, idle))
            src.edge(p.clear, 0.3e-9, p.off(p.clear))
        elif p.preset:
            src = Sources(vdd, **_start(p, levels, idle, asserted=p.preset))
            src.edge(p.preset, 0.3e-9, p.off(p.preset))
        else:
            raise Unreachable(f"a settled lead-up storing 0 needs a preset to leave Q at 1, and the cell has none")
        return src
    pulsed = history == "clocked" or stored == 0
    src = Sources(vdd, **_start(p, store_levels(p, 1 - stored if history == "clocked" else 1), idle))
    src.edge(p.clear, 0.3e-9, p.off(p.clear))
    if pulsed:
        src.edge(p.clock, 0.8e-9, launching)
        src.edge(p.clock, 0.8e-9 + settle / 2, idle)
    _set(src, levels, prefix)
    return src


def search(bench: CellBench, timing_type: str, edge: str, related_slew_s: float, constrained_slew_s: float,
           light_load_f: float, pin: str | None = None, side: dict | None = None, trials: dict | None = None,
           history: str = "search") -> tuple:
    """One constraint value at one (related_pin_transition, constrained_pin_transition) point, by bisection
    of the gap between the launching (related) edge and the constrained edge inside one deck.

    The constraint is the least gap at which the cell stores the value at stake with its output's 50%
    point no more than 10% later than far from the race (PUSHOUT), and ends within 10% of the rail; for
    removal, the least gap at which both outputs stand within 10% of their rails. min_pulse_width: the
    related and constrained transitions are the pin's own; the gap is the pulse width between 50% points.
    `pin`: the constrained pin (default: the first next_state pin for setup and hold, the clear for recovery
    and removal); `side`: the levels of the other next_state pins; `trials`: the same race as plain trials
    instead of the full search (trials_deck); `history`: the lead-up (HISTORIES), which recovery and removal
    have one of, their pin asserted and the levels held from time 0."""
    src, launch_s, lo, hi, end_s, reference, criterion, pin, side = _search_race(
        bench, timing_type, edge, related_slew_s, constrained_slew_s, light_load_f, pin, side, history)
    return _search_deck(bench, timing_type, edge, related_slew_s, constrained_slew_s, light_load_f, src, launch_s, lo, hi,
                        end_s, reference, criterion, pin=pin, state=_text(side), trials=trials, history=history)


def lead_up_cards(bench: CellBench, timing_type: str, edge: str, related_slew_s: float, constrained_slew_s: float,
                  light_load_f: float, pin: str, side: dict, history: str) -> list[dict]:
    """The sources of a search deck from a lead-up: two lead-ups with the same sources are one race."""
    if timing_type == "min_pulse_width":
        return _pulse_race(bench, pin, edge, related_slew_s, light_load_f, history=history, **side)[0].cards()
    return _search_race(bench, timing_type, edge, related_slew_s, constrained_slew_s, light_load_f, pin, side, history)[0].cards()


def _search_race(bench, timing_type, edge, related_slew_s, constrained_slew_s, light_load_f, pin, side, history):
    p, vdd = pins_of(bench), bench.vdd_v
    kind = timing_type.split("_")[0]
    pin = pin or (p.data if kind in ("setup", "hold") else p.clear)
    side = dict(side or {})
    r_rel, r_con = ramp_s(related_slew_s), ramp_s(constrained_slew_s)
    lo, hi = search_bracket(kind, related_slew_s, constrained_slew_s)
    span = hi
    active, idle = (1, 0) if p.clock_active else (0, 1)
    prefix = 0.8e-9 + settle_s(light_load_f)  # after clear release and a storing clock edge
    launch = prefix + settle_s(light_load_f) + span + r_rel + r_con
    reference = None
    if history not in HISTORIES:
        raise ValueError(f"lead-up {history!r}: one of {', '.join(HISTORIES)}")
    if kind in ("setup", "hold"):
        # value stored by the launching edge: setup stores next_state after the constrained edge, hold before it
        before, after = (0, 1) if edge == "rise" else (1, 0)
        stored = evaluate(p.next_state, dict(side, **{pin: after if kind == "setup" else before}))
        if evaluate(p.next_state, dict(side, **{pin: before})) == evaluate(p.next_state, dict(side, **{pin: after})):
            raise ValueError(f"{pin} does not change next_state at {_text(side)}: no race")
        race = {name: (before if name == pin else side[name]) for name in p.data_pins}
        src = lead_up(p, vdd, history, race, stored, active, settle_s(light_load_f), prefix)
        moving = f"{launch:.9g}-gap" if kind == "setup" else f"{launch:.9g}+gap"
        src.edge(pin, moving, after, constrained_slew_s)
        src.edge(p.clock, launch, active, related_slew_s)
        outs = [(p.q, stored, True), (p.qn, 1 - stored, True)]
        launch_s = launch
    elif kind in ("recovery", "removal"):
        # next_state holds the value the pin does not force; the pin releases at launch -/+ gap
        if history != "search":
            raise ValueError(f"{timing_type}: one lead-up, the pin asserted from time 0, not {history!r}")
        forced = p.forced(pin)
        src = Sources(vdd, **_start(p, store_levels(p, 1 - forced), idle, asserted=pin))
        moving = f"{launch:.9g}-gap" if kind == "recovery" else f"{launch:.9g}+gap"
        src.edge(pin, moving, p.off(pin), constrained_slew_s)
        src.edge(p.clock, launch, active, related_slew_s)
        outs = ([(p.q, 1 - forced, True), (p.qn, forced, True)] if kind == "recovery"
                else [(p.q, forced, False), (p.qn, 1 - forced, False)])
        launch_s = launch
    else:
        raise ValueError(f"no search for timing_type {timing_type}")
    end_s = launch + span + settle_s(light_load_f, max(related_slew_s, constrained_slew_s))
    if any(switch for _, _, switch in outs):
        out, level, _ = next(out for out in outs if out[2])
        reference = {"pin": out, "volts": vdd / 2, "edge": "rise" if level else "fall", "after_s": launch_s - r_rel / 2}
    criterion = []
    for out, level, switch in outs:
        criterion += _switch_lines(out, level, vdd, end_s) if switch else _stand_lines(out, level, vdd, launch_s - r_rel / 2, end_s)
    return src, launch_s, lo, hi, end_s, reference, criterion, pin, side


def pulse(bench: CellBench, pin: str, edge: str, slew_s: float, light_load_f: float, stored: int = 1,
          side: tuple = (0, 1), trials: dict | None = None, history: str = "search") -> tuple:
    """min_pulse_width of `pin`: edge "rise" is the high pulse (rise_constraint), "fall" the low pulse.

    Clock pulse, storing `stored` (Q starts at the other level): a pulse that starts with the storing edge
    stores at its first edge and ends after the gap; one that ends with the storing edge rests at the
    storing level, leaves it for the gap and stores at its return. Clear pulse: Q = 1 with the clock and
    data pins at `side` = (clock level, data level), the clear asserts for the gap. Pass: the output at
    stake reaches 50% within PUSHOUT of its delay with a long pulse and ends within 10% of its rail.
    `history` "clocked": a clock pulse whose first edge stores 1 finds Q at 0 stored by a quick clock pulse,
    not left by the clear; every other pulse has that lead-up already, and the clear's and preset's one."""
    src, launch, lo, hi, end_s, reference, criterion, state = _pulse_race(bench, pin, edge, slew_s, light_load_f, stored, side,
                                                                           history)
    return _search_deck(bench, "min_pulse_width", edge, slew_s, slew_s, light_load_f, src, launch, lo, hi, end_s,
                        reference, criterion, pin=pin, state=state, trials=trials, history=history)


def _pulse_race(bench, pin, edge, slew_s, light_load_f, stored=1, side=(0, 1), history="search"):
    if history not in ("search", "clocked"):
        raise ValueError(f"a pulse width's lead-up is 'search' or 'clocked', not {history!r}")
    p, vdd = pins_of(bench), bench.vdd_v
    r = ramp_s(slew_s)
    lo, hi = search_bracket("min", slew_s, slew_s)
    active, idle = (1, 0) if p.clock_active else (0, 1)
    settle = settle_s(light_load_f)
    prefix = 0.8e-9 + settle
    launch = prefix + settle + hi + r
    # next_state from time 0: 1, or for a preset pulse 0, so that the first clock edge stores it with time to spare
    start = store_levels(p, 0 if pin in async_pins(p) and p.forced(pin) else 1)
    src = Sources(vdd, **_start(p, start, idle))
    src.edge(p.clear, 0.3e-9, _off(p))
    if pin == p.clock:
        if (edge == "rise") == p.clock_active:  # the pulse's first edge is the storing one
            if not stored:  # store a 1 first, then next_state = 0
                src.edge(p.clock, 0.8e-9, active)
                src.edge(p.clock, 0.8e-9 + settle / 2, idle)
                _set(src, store_levels(p, 0), prefix)
            elif history == "clocked":  # store a 0 first, then next_state = 1
                src = Sources(vdd, **_start(p, store_levels(p, 0), idle))
                src.edge(p.clear, 0.3e-9, _off(p))
                src.edge(p.clock, 0.8e-9, active)
                src.edge(p.clock, 0.8e-9 + settle / 2, idle)
                _set(src, store_levels(p, 1), prefix)
            src.edge(p.clock, launch, active, slew_s)
            src.edge(p.clock, f"{launch:.9g}+gap", idle, slew_s)
        else:  # the clock rests at its storing level (storing the other value), leaves it and stores on return
            if stored:
                _set(src, store_levels(p, 0), 0.6e-9)
            src.edge(p.clock, prefix, active)
            _set(src, store_levels(p, stored), prefix + settle / 2)
            src.edge(p.clock, f"{launch:.9g}-gap", idle, slew_s)
            src.edge(p.clock, launch, active, slew_s)
        outs = [(p.q, stored), (p.qn, 1 - stored)]
    elif pin in async_pins(p):
        forced = p.forced(pin)
        clock_level, data_level = side
        levels = data_level if isinstance(data_level, dict) else {p.data: data_level}
        src.edge(p.clock, 0.8e-9, active)  # stores 1 for a clear pulse, 0 for a preset pulse
        if clock_level != active:
            src.edge(p.clock, 0.8e-9 + settle / 2, idle)
        _set(src, levels, prefix)
        src.edge(pin, launch, p.on(pin), slew_s)
        src.edge(pin, f"{launch:.9g}+gap", p.off(pin), slew_s)
        outs = [(p.q, forced), (p.qn, 1 - forced)]
    else:
        raise ValueError(f"no min_pulse_width search for pin {pin}")
    end_s = launch + hi + settle_s(light_load_f, slew_s)
    reference = {"pin": outs[0][0], "volts": vdd / 2, "edge": "rise" if outs[0][1] else "fall", "after_s": launch - r / 2}
    criterion = []
    for out, level in outs:
        criterion += _switch_lines(out, level, vdd, end_s)
    state = (f"storing {stored}" if pin == p.clock else
             f"{p.clock}={side[0]} " + (_text(side[1]) if isinstance(side[1], dict) else f"{p.data}={side[1]}"))
    return src, launch, lo, hi, end_s, reference, criterion, state


def pulse_sides(bench: CellBench, pin: str, edge: str = "") -> list[dict]:
    """The side states a pulse width is searched in, the same for either edge; the table takes the widest."""
    p = pins_of(bench)
    if pin == p.clock:
        return [{"stored": 1}, {"stored": 0}]
    if len(p.data_pins) == 1:
        return [{"side": (c, d)} for c in (0, 1) for d in (0, 1)]
    return [{"side": (c, levels)} for c, levels in async_sides(p)]


LEAD_UP_NOTES = {"clocked": "lead-up: a quick clock pulse stores the other value first",
                 "settled": "lead-up: the race's levels held from time 0, Q at the other value by the clear or the preset"}


def _search_deck(bench, timing_type, edge, related_slew_s, constrained_slew_s, load_f, src, launch_s, lo, hi, end_s,
                 reference, criterion, pin=None, state="", trials=None, history="search"):
    p = pins_of(bench)
    label = (f"{bench.netlist.cell} {pin} {timing_type} {edge}_constraint related {related_slew_s:.4g} "
             f"constrained {constrained_slew_s:.4g}" + (f" {state}" if state else "")
             + ("" if history == "search" else f" {history} lead-up"))
    lead = [] if history == "search" else [LEAD_UP_NOTES[history]]
    steps = search_steps(lo, hi)
    if trials is not None:
        return trials_deck(bench, trials, timing_type, edge, related_slew_s, constrained_slew_s, load_f, src, launch_s, lo, hi,
                           end_s, reference, criterion, steps, pin, state, label, lead)
    deck = bench.deck("search.sp.j2", SEARCH_NAMES, label, transients=2 + steps,
                      title=f"{timing_type} {edge}_constraint of {pin} (related {p.clock if pin != p.clear or timing_type != 'min_pulse_width' else pin})",
                      notes=([f"side state: {state}"] if state else []) + lead + [f"related_pin_transition {related_slew_s * 1e12:.6g} ps, constrained_pin_transition "
                             f"{constrained_slew_s * 1e12:.6g} ps, load {load_f * 1e15:.6g} fF on each output",
                             f"pass: the stored value reaches 50% within {PUSHOUT:.2f} x its far-from-race delay and ends "
                             "within 10% of its rail; outputs that must stand stay within 10% of their rails"],
                      sources=src.cards(), loads=[(p.q, load_f), (p.qn, load_f)], launch_s=launch_s, lo_s=lo, hi_s=hi,
                      tstop_s=end_s + 1e-12, reference=reference, pushout=PUSHOUT, criterion=criterion, steps=steps,
                      anchor_sign=0)
    return deck, SEARCH_NAMES


# --- pin charge -------------------------------------------------------------------------------

def pin_charge(bench: CellBench, pin: str) -> tuple:
    """Charge drawn from the pin's source over a rising and a falling edge at QUICK_SLEW_S, in states where
    no output switches (clock: storing the value already held; next_state pins: clock idle; clear: Q already
    0; preset: Q already 1). Capacitance = |charge| / VDD."""
    p, vdd = pins_of(bench), bench.vdd_v
    active, idle = (1, 0) if p.clock_active else (0, 1)
    # next_state pins at 0 from time 0; for the preset's charge at 1, so that the clock stores Q = 1 first
    src = Sources(vdd, **_start(p, store_levels(p, 1) if pin == p.preset else {name: 0 for name in p.data_pins}, idle))
    src.edge(p.clear, 0.3e-9, _off(p))
    if pin == p.clock:
        order = [(active, 1), (idle, 0)] if active else [(idle, 1), (active, 0)]
    elif pin in p.data_pins:
        order = [(1, 1), (0, 0)]
    elif pin == p.clear:
        order = [(_on(p), _on(p)), (_off(p), _off(p))]
    elif pin == p.preset:  # store a 1 first, so that the preset finds Q = 1
        src.edge(p.clock, 0.8e-9, active)
        src.edge(p.clock, 1.3e-9, idle)
        order = [(p.on(pin), 0), (p.off(pin), 0)]
    else:
        raise ValueError(f"{pin} is not an input of {bench.netlist.cell}")
    return charge_deck(bench, pin, src, [level for level, _ in order], [p.q, p.qn])


def charge_deck(bench: CellBench, pin: str, src: Sources, levels: list[int], outputs: list[str], t: float = 2.0e-9) -> tuple:
    """The pin's edges to `levels`, 2 ns apart from t, each with its charge measured over the edge and 1.2 ns
    after it; every output carries 1 fF."""
    windows = []
    for level in levels:
        src.edge(pin, t, level)
        windows.append(("rise" if level else "fall", t))
        t += 2.0e-9
    r = ramp_s(QUICK_SLEW_S)
    names, meas = [], []
    for edge, at in windows:
        name = f"charge_{edge}_{pin}"
        names.append(name)
        meas.append(measures.charge(name, f"v{pin.lower()}", at - r / 2 - 20e-12, at + 1.2e-9))
    deck = bench.deck("transient.sp.j2", names, f"{bench.netlist.cell} {pin} charge",
                      title=f"charge over swing of {pin}, no output switching", notes=[
                          f"edges at {QUICK_SLEW_S * 1e12:.6g} ps slew; capacitance = |charge| / VDD"],
                      sources=src.cards(), loads=[(out, 1e-15) for out in outputs], tstop_s=t, measures=meas)
    return deck, names


# --- trials on the search's lattice: the far run, a bracket test, a search from a predicted bracket ---

def kind_of(timing_type: str) -> str:
    return timing_type.split("_")[0]


TRIAL_NAMES = {"far": ["hi_ok", "reference_delay_s"], "bracket": ["safe_ok", "unsafe_ok"], "check": ["safe_ok"],
               "predicted": ["lo_ok", "constraint_s", "failing_s", "widened"]}


def lattice(kind: str, related_slew_s: float, constrained_slew_s: float) -> tuple[float, float, int]:
    """(lo, hi, steps) of the full search at a point: its values lie on lo + i (hi - lo) / 2^steps."""
    lo, hi = search_bracket(kind, related_slew_s, constrained_slew_s)
    return lo, hi, search_steps(lo, hi)


def lattice_index(value_s: float, lo_s: float, hi_s: float, steps: int) -> float:
    """A gap's place on the search's lattice, in intervals from the hard end."""
    return (value_s - lo_s) / ((hi_s - lo_s) / 2 ** steps)


def trials_deck(bench, trials, timing_type, edge, related_slew_s, constrained_slew_s, load_f, src, launch_s, lo, hi, end_s,
                reference, criterion, steps, pin, state, label, lead=()):
    """The race as plain trials (knetra/decks/trials.sp.j2). `trials["mode"]`: "far" (the easy end: hi_ok and the
    reference delay), "bracket" (the gaps `safe_s` and `unsafe_s`, judged against `reference_delay_s`), "check"
    (the gap `safe_s` alone: another lead-up run once at a value that one lead-up found) or
    "predicted" (a search on the full search's lattice from the points `start`, widened to the bracket's end
    when they do not straddle the value, so that it finds the value that the full search finds)."""
    mode = trials["mode"]
    if mode not in TRIAL_NAMES:
        raise ValueError(f"trials mode {mode!r}: one of {', '.join(TRIAL_NAMES)}")
    values = {"reference_delay_s": trials.get("reference_delay_s", 0.0), "safe_s": trials.get("safe_s", hi),
              "unsafe_s": trials.get("unsafe_s", lo), "start": trials.get("start", (0, 2 ** steps))}
    if mode == "bracket" and values["unsafe_s"] is None and kind_of(timing_type) != "min":
        raise ValueError(f"{label}: only a pulse width's bracket may leave out its unsafe side")
    if mode == "check" and not lo <= values["safe_s"] <= hi:
        raise ValueError(f"{label}: a check at {values['safe_s']:.4g} s outside the search's {lo:.4g} to {hi:.4g} s")
    if mode == "bracket" and not lo <= (lo if values["unsafe_s"] is None else values["unsafe_s"]) < values["safe_s"] <= hi:
        raise ValueError(f"{label}: a bracket {values['unsafe_s']:.4g} to {values['safe_s']:.4g} s outside the search's "
                         f"{lo:.4g} to {hi:.4g} s")
    if mode == "predicted":
        ia, ib = values["start"]
        if not (isinstance(ia, int) and isinstance(ib, int) and 0 <= ia < ib <= 2 ** steps):
            raise ValueError(f"{label}: a predicted bracket {values['start']} off the lattice of {2 ** steps} intervals")
    p = pins_of(bench)
    # the most transients the deck can run: a bracket two, a far run one, a predicted search its two ends, a
    # run each time its bracket doubles (at most steps + 1 times) and the bisection of the widest bracket
    most = {"far": 1, "check": 1, "bracket": 1 if values["unsafe_s"] is None else 2, "predicted": 2 + 2 * (steps + 1)}[mode]
    notes = ([f"side state: {state}"] if state else []) + list(lead) + [
        f"related_pin_transition {related_slew_s * 1e12:.6g} ps, constrained_pin_transition {constrained_slew_s * 1e12:.6g} ps, "
        f"load {load_f * 1e15:.6g} fF on each output",
        f"pass: the stored value reaches 50% within {PUSHOUT:.2f} x its far-from-race delay and ends within 10% of its rail; "
        "outputs that must stand stay within 10% of their rails"]
    return bench.deck("trials.sp.j2", TRIAL_NAMES[mode] + ["transients_run"], f"{label} {mode}", transients=most,
                      title=f"{timing_type} {edge}_constraint of {pin}, {mode} trials", notes=notes, sources=src.cards(),
                      loads=[(p.q, load_f), (p.qn, load_f)], launch_s=launch_s, lo_s=lo, hi_s=hi, tstop_s=end_s + 1e-12,
                      reference=reference, pushout=PUSHOUT, criterion=criterion, steps=steps, mode=mode, **values), TRIAL_NAMES[mode]
