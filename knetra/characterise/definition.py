from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from ..kit.cells import evaluate
from ..spice import measures
from ..spice.runner import Deck, RunError
from ..spice.stimuli import ramp_s
from . import flop
from .bench import CellBench

SAFE_MARGIN_S = 3e-12  # the safe run's gap is the tabulated value plus this
UNSAFE_FRACTION = 0.2  # the unsafe run's gap is this fraction of |value| on the unsafe side
HISTORIES = flop.HISTORIES
NS = 1e-9


@dataclass
class Check:
    cell: str
    corner: str
    pin: str
    related_pin: str
    timing_type: str
    edge: str  # the table: 'rise' (rise_constraint) or 'fall' (fall_constraint)
    related_slew_ns: float
    constrained_slew_ns: float | None  # None for min_pulse_width
    value_ns: float
    safe_gap_ns: float
    unsafe_gap_ns: float
    reference_delay_ns: float  # nan for removal, where no output switches
    safe_stores: bool
    unsafe_stores: bool
    side: str  # side state as text
    folders: tuple[str, ...] = ()  # run folders of the far, safe and unsafe transients
    history: str = "search"  # the lead-up to the race

    @property
    def passed(self) -> bool:
        return self.safe_stores and not self.unsafe_stores


@dataclass
class Race:
    """One transient's sources, the related edge's 50% point and ramp, and what the outputs must do:
    `outputs` holds (pin, level) pairs, which switch to their level or, for removal (`stand`), hold it."""

    src: flop.Sources
    launch_s: float
    related_ramp_s: float
    outputs: list[tuple[str, int]]
    stand: bool
    end_s: float
    describe: str


def at_rail(level: int, volts: float, vdd_v: float) -> bool:
    """Within 10% of the swing of the rail of `level`."""
    return volts >= 0.9 * vdd_v if level else volts <= 0.1 * vdd_v


def switched(level: int, deadline_v: float, end_v: float, vdd_v: float) -> bool:
    """The output is past 50% towards `level` at the deadline and within 10% of that rail at the end."""
    past = deadline_v > 0.5 * vdd_v if level else deadline_v < 0.5 * vdd_v
    return past and at_rail(level, end_v, vdd_v)


def stood(level: int, extreme_v: float, vdd_v: float) -> bool:
    """The output stayed within 10% of the rail of `level`: `extreme_v` is its minimum over the window for
    level 1, its maximum for level 0."""
    return at_rail(level, extreme_v, vdd_v)


def measured(result: dict, name: str) -> float:
    """A measure of a run's result; a missing or non-finite one is an error naming the run folder."""
    value = result.get("values", {}).get(name)
    if value is None or not math.isfinite(value):
        raise RunError(f"{result.get('folder', '(no folder)')}: no finite value of {name}")
    return value


def _tag(pin: str) -> str:
    return pin.lower()


def _levels_text(levels: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def _launching_level(p: flop.Pins, timing_type: str) -> int:
    """The clock level after the related edge that timing_type names; it must be the storing edge."""
    if timing_type.endswith("_rising"):
        level = 1
    elif timing_type.endswith("_falling"):
        level = 0
    else:
        raise ValueError(f"timing_type {timing_type} names no related edge")
    if bool(level) != p.clock_active:
        raise ValueError(f"{timing_type}: {p.clock} stores on its {'rising' if p.clock_active else 'falling'} edge")
    return level


def _race(bench: CellBench, timing_type: str, edge: str, pin: str, related_slew_s: float,
          constrained_slew_s: float | None, load_f: float, side: dict | None, gap_s: float, history: str = "search") -> Race:
    if history not in HISTORIES:
        raise ValueError(f"history {history!r}: one of {', '.join(HISTORIES)}")
    p, vdd = flop.pins_of(bench), bench.vdd_v
    kind = timing_type.split("_")[0]
    if history == "settled" and kind not in ("setup", "hold"):
        raise ValueError(f"{timing_type}: a settled lead-up is built for setup and hold only")
    if kind == "min":
        return _pulse(p, vdd, edge, pin, related_slew_s, load_f, side, gap_s, history)
    settle = flop.settle_s(load_f)
    prefix = 0.8e-9 + settle
    hi = flop.search_bracket(kind, related_slew_s, constrained_slew_s)[1]
    r_rel, r_con = ramp_s(related_slew_s), ramp_s(constrained_slew_s)
    launch = prefix + settle + hi + r_rel + r_con
    end = launch + hi + flop.settle_s(load_f, max(related_slew_s, constrained_slew_s))
    launching = _launching_level(p, timing_type)
    # setup and recovery: the constrained edge leads the related edge by the gap; hold and removal: it trails it
    moving_s = launch - gap_s if kind in ("setup", "recovery") else launch + gap_s
    if kind in ("setup", "hold"):
        if pin not in p.data_pins:
            raise ValueError(f"{pin} is not a pin of next_state {p.next_state}")
        side = dict(side or {})
        first, last = (0, 1) if edge == "rise" else (1, 0)
        others = [name for name in p.data_pins if name != pin]
        missing = [name for name in others if name not in side]
        if missing:
            raise ValueError(f"side state {side} lacks {', '.join(missing)}")
        levels = {name: first if name == pin else side[name] for name in p.data_pins}
        value_before = evaluate(p.next_state, levels)
        value_after = evaluate(p.next_state, dict(levels, **{pin: last}))
        if value_before == value_after:
            raise ValueError(f"{pin} {edge} does not change next_state at {_levels_text(side)}: no race")
        stored = value_after if kind == "setup" else value_before
        src = flop.lead_up(p, vdd, history, levels, stored, launching, settle, prefix)
        src.edge(pin, moving_s, last, constrained_slew_s)
        src.edge(p.clock, launch, launching, related_slew_s)
        outputs, stand = [(p.q, stored)], False
        describe = (f"{pin} {edge}s {abs(gap_s) * 1e12:.6g} ps {'before' if moving_s < launch else 'after'} {p.clock}; "
                    f"{p.q} must store {stored}")
    elif kind in ("recovery", "removal"):
        if pin not in flop.async_pins(p):
            raise ValueError(f"{pin} is not an asynchronous pin of {bench.netlist.cell}")
        release = p.off(pin)
        if edge != ("rise" if release else "fall"):
            raise ValueError(f"{pin} releases on its {'rising' if release else 'falling'} edge: no {edge}_constraint")
        forced = p.forced(pin)
        src = flop.Sources(vdd, **flop._start(p, flop.store_levels(p, 1 - forced), 1 - launching, asserted=pin))
        src.edge(pin, moving_s, release, constrained_slew_s)
        src.edge(p.clock, launch, launching, related_slew_s)
        when = f"{abs(gap_s) * 1e12:.6g} ps {'before' if moving_s < launch else 'after'} {p.clock}"
        if kind == "recovery":
            outputs, stand = [(p.q, 1 - forced)], False
            describe = f"{pin} releases {when}; {p.q} must store {1 - forced}"
        else:
            outputs, stand = [(p.q, forced), (p.qn, 1 - forced)], True
            describe = f"{pin} releases {when}; {p.q} and {p.qn} must stand at {forced} and {1 - forced}"
    else:
        raise ValueError(f"no definition check for timing_type {timing_type}")
    return Race(src, launch, r_rel, outputs, stand, end, describe)


def _pulse(p: flop.Pins, vdd: float, edge: str, pin: str, slew_s: float, load_f: float, side: dict, width_s: float,
           history: str = "search") -> Race:
    r = ramp_s(slew_s)
    hi = flop.search_bracket("min", slew_s, slew_s)[1]
    active, idle = (1, 0) if p.clock_active else (0, 1)
    settle = flop.settle_s(load_f)
    prefix = 0.8e-9 + settle
    launch = prefix + settle + hi + r
    end = launch + hi + flop.settle_s(load_f, slew_s)
    level = 1 if edge == "rise" else 0  # the pin's level during the pulse
    if width_s <= r:
        raise ValueError(f"a {width_s * 1e12:.4g} ps pulse of {pin} is no wider than its {r * 1e12:.4g} ps ramp")
    if pin == p.clock:
        stored = side["stored"]
        from_clear = level == active and stored == 1 and history == "search"
        src = flop.Sources(vdd, **flop._start(p, flop.store_levels(p, 1 if from_clear else 1 - stored), idle))
        src.edge(p.clear, 0.3e-9, p.off(p.clear))
        if level == active:
            # the pulse's first edge stores, after the clear or a quick pulse has left the other value
            if not from_clear:
                src.edge(p.clock, 0.8e-9, active)
                src.edge(p.clock, 0.8e-9 + settle / 2, idle)
                flop._set(src, flop.store_levels(p, stored), prefix)
            src.edge(p.clock, launch, active, slew_s)
            src.edge(p.clock, launch + width_s, idle, slew_s)
        else:
            # the clock rests at its storing level, holding the other value, leaves it and stores on return
            src.edge(p.clock, 0.8e-9, active)
            flop._set(src, flop.store_levels(p, stored), prefix)
            src.edge(p.clock, launch - width_s, idle, slew_s)
            src.edge(p.clock, launch, active, slew_s)
        outputs = [(p.q, stored)]
        describe = f"{p.clock} {'high' if level else 'low'} pulse {width_s * 1e12:.6g} ps; {p.q} must store {stored}"
    elif pin in flop.async_pins(p):
        if level != p.on(pin):
            raise ValueError(f"{pin} is active {'high' if p.on(pin) else 'low'}: no {edge}_constraint pulse")
        forced = p.forced(pin)
        clock_level, data_level = side["side"]
        levels = data_level if isinstance(data_level, dict) else {p.data: data_level}
        src = flop.Sources(vdd, **flop._start(p, flop.store_levels(p, 1 - forced), idle))
        src.edge(p.clear, 0.3e-9, p.off(p.clear))
        src.edge(p.clock, 0.8e-9, active)
        if clock_level != active:
            src.edge(p.clock, 0.8e-9 + settle / 2, idle)
        flop._set(src, levels, prefix)
        src.edge(pin, launch, p.on(pin), slew_s)
        src.edge(pin, launch + width_s, p.off(pin), slew_s)
        outputs = [(p.q, forced)]
        state = f"{p.clock}={clock_level} {_levels_text(levels)}"
        describe = f"{pin} asserted for {width_s * 1e12:.6g} ps at {state}; {p.q} must go to {forced}"
    else:
        raise ValueError(f"no min_pulse_width check for pin {pin}")
    return Race(src, launch, r, outputs, False, end, describe)


def _side_text(p: flop.Pins, side: dict | None) -> str:
    if not side:
        return ""
    if "stored" in side:
        return f"storing {side['stored']}"
    if "side" in side:
        clock_level, data_level = side["side"]
        levels = data_level if isinstance(data_level, dict) else {p.data: data_level}
        return f"{p.clock}={clock_level} {_levels_text(levels)}"
    return _levels_text(side)


def _deck(bench: CellBench, timing_type: str, edge: str, pin: str, role: str, race: Race, load_f: float,
          deadline_s: float | None, label: str) -> Deck:
    vdd, after = bench.vdd_v, race.launch_s - race.related_ramp_s / 2
    names, lines = [], []
    for out, level in race.outputs:
        tag = _tag(out)
        if race.stand:
            name = f"{'low' if level else 'high'}_{tag}"
            lines.append(f".meas tran {name} {'min' if level else 'max'} v({out}) from={after:.9g} to={race.end_s:.9g}")
            names.append(name)
            continue
        if deadline_s is None:
            name = f"reference_delay_{tag}"
            lines.append(measures.delay(name, race.launch_s, out, "rise" if level else "fall", vdd, after))
        else:
            name = f"at_deadline_{tag}"
            lines.append(f".meas tran {name} find v({out}) at={deadline_s:.9g}")
        names.append(name)
        lines.append(f".meas tran at_end_{tag} find v({out}) at={race.end_s:.9g}")
        names.append(f"at_end_{tag}")
    notes = [race.describe, f"load {load_f * 1e15:.6g} fF on each output"]
    if deadline_s is not None:
        notes.append(f"deadline {deadline_s * 1e12:.6g} ps: the related edge's 50% point + {flop.PUSHOUT:.2f} x the far run's delay")
    p = flop.pins_of(bench)
    return bench.deck("transient.sp.j2", names, f"{label} {role}", title=f"definition check of {timing_type} {edge}_constraint of {pin}, {role} run",
                      notes=notes, sources=race.src.cards(), loads=[(p.q, load_f), (p.qn, load_f)],
                      tstop_s=race.end_s + 1e-12, measures=lines)


def _stores(result: dict, race: Race, vdd_v: float) -> bool:
    if race.stand:
        return all(stood(level, measured(result, f"{'low' if level else 'high'}_{_tag(out)}"), vdd_v) for out, level in race.outputs)
    return all(switched(level, measured(result, f"at_deadline_{_tag(out)}"), measured(result, f"at_end_{_tag(out)}"), vdd_v)
               for out, level in race.outputs)


def check(bench: CellBench, run: Callable[[list[Deck]], list[dict]], timing_type: str, edge: str, pin: str,
          related_slew_s: float, constrained_slew_s: float | None, value_s: float, light_load_f: float,
          side: dict | None = None, history: str = "search") -> Check:
    """A tabulated constraint checked by three plain transients: far from the race (the easy end of the
    search bracket), where the output at stake gives its reference delay; at the value + 3 ps, where the
    cell must store; 20% of |value| on the unsafe side (a pulse 0.8 x as wide), where it must not.
    Storing is judged in Python from the output's voltage at the deadline (the related edge's 50% point +
    PUSHOUT x the reference delay) and at the end, or for removal from its extremes after the related edge."""
    if not bench.function.ff:
        raise ValueError(f"{bench.function.name} is not a flip-flop: no definition check")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}: the table is 'rise' (rise_constraint) or 'fall' (fall_constraint)")
    p, vdd = flop.pins_of(bench), bench.vdd_v
    kind = timing_type.split("_")[0]
    if kind == "min":
        hi = flop.search_bracket("min", related_slew_s, related_slew_s)[1]
        related_pin, unsafe_s = pin, (1 - UNSAFE_FRACTION) * value_s
    else:
        if constrained_slew_s is None:
            raise ValueError(f"{timing_type} needs a constrained_pin_transition")
        hi = flop.search_bracket(kind, related_slew_s, constrained_slew_s)[1]
        related_pin, unsafe_s = p.clock, value_s - UNSAFE_FRACTION * abs(value_s)
    safe_s = value_s + SAFE_MARGIN_S
    if safe_s > hi:
        raise ValueError(f"{timing_type} {edge}_constraint {value_s * 1e12:.4g} ps: the safe gap lies past the easy end "
                         f"of the search bracket, {hi * 1e12:.4g} ps")
    race = lambda gap_s: _race(bench, timing_type, edge, pin, related_slew_s, constrained_slew_s, light_load_f, side, gap_s, history)
    label = (f"{bench.netlist.cell} {pin} {timing_type} {edge}_constraint definition check related {related_slew_s:.4g}"
             + (f" constrained {constrained_slew_s:.4g}" if constrained_slew_s is not None else "")
             + (f" {_side_text(p, side)}" if side else "") + ("" if history == "search" else f" {history} lead-up"))

    far = race(hi)
    (far_result,) = run([_deck(bench, timing_type, edge, pin, "far", far, light_load_f, None, label)])
    folder = far_result.get("folder", "(no folder)")
    if far.stand:
        reference_s, deadline_s = math.nan, None
        if not _stores(far_result, far, vdd):
            raise RunError(f"{folder}: the outputs do not stand far from the race ({label})")
    else:
        out, level = far.outputs[0]
        reference_s = measured(far_result, f"reference_delay_{_tag(out)}")
        if not reference_s > 0 or not at_rail(level, measured(far_result, f"at_end_{_tag(out)}"), vdd):
            raise RunError(f"{folder}: {out} does not store far from the race ({label})")
        deadline_s = far.launch_s + flop.PUSHOUT * reference_s

    safe, unsafe = race(safe_s), race(unsafe_s)
    safe_result, unsafe_result = run([_deck(bench, timing_type, edge, pin, "safe", safe, light_load_f, deadline_s, label),
                                      _deck(bench, timing_type, edge, pin, "unsafe", unsafe, light_load_f, deadline_s, label)])
    return Check(bench.netlist.cell, bench.corner.name, pin, related_pin, timing_type, edge, related_slew_s / NS,
                 None if constrained_slew_s is None else constrained_slew_s / NS, value_s / NS, safe_s / NS, unsafe_s / NS,
                 reference_s / NS, _stores(safe_result, safe, vdd), _stores(unsafe_result, unsafe, vdd),
                 _side_text(p, side),
                 tuple(result.get("folder", "") for result in (far_result, safe_result, unsafe_result)), history)
