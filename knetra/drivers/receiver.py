from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass

import lmfit
import numpy as np

from ..characterise import flop, latch, timestep
from ..characterise.bench import CellBench, Netlist, extracted_netlist
from ..kit.cells import cell_function, evaluate, levels_making
from ..kit.corners import LIMITS, Corner, corner_by_name
from ..line.response import single_pole_crossing
from ..spice import measures
from ..spice.runner import Deck, RunError, run_decks
from ..spice.stimuli import Edge, pwl, ramp_s
from . import models

PS, FF = 1e-12, 1e-15
RESISTORS_OHM = (3e3, 6e3, 12e3, 25e3, 40e3)  # the bench's 20 kohm is left out: it is the held-out point
SOURCE_SLEW_S = 1e-12  # 20-80% of the ideal source ramp
CLEAR_RELEASE_S = 0.3e-9
FIRST_EDGE_S = 2.0e-9
EDGE_SPACING_S = 2.0e-9  # 8 time constants of the slowest pin behind 40 kohm
OUTPUT_LOAD_F = 1e-15
QUIET_SHARE = 0.1  # an output that moves more than this share of VDD from its rail has switched
TIMESTEP_START_S = 2e-12
MAX_FIT_EVALUATIONS = 200  # a count of model evaluations, not a time
TEMPLATE = "receiver.sp.j2"


class ReceiverError(Exception):
    pass


@dataclass(frozen=True)
class PinEdge:
    pin: str
    edge: str  # the pin's own edge, rise or fall
    at_s: float  # 50% point of the source ramp

    @property
    def name(self) -> str:
        return f"{self.edge}_{self.pin}"


@dataclass(frozen=True)
class Sequence:
    start: dict[str, int]
    edges: dict[str, list[Edge]]
    events: tuple[PinEdge, ...]
    tstop_s: float
    held: dict[str, int]  # output -> the level it holds throughout
    states: str

    def cards(self, vdd_v: float) -> list[dict]:
        return [{"pin": pin, "pwl": pwl(self.start[pin], self.edges[pin], vdd_v)} for pin in self.start]


def parts(bench: CellBench) -> tuple[str, ...]:
    """The receiver sequences of a cell: one, and a second for a flip-flop's preset, which can only move
    without switching an output while the output already holds the preset value."""
    if bench.function.ff and flop.pins_of(bench).preset:
        return ("main", "preset")
    return ("main",)


def sequence(bench: CellBench, slew_s: float = SOURCE_SLEW_S, part: str = "main") -> Sequence:
    """The cell's receiver sequence, from its `ff` or `latch` function."""
    cell = bench.function.name
    if part not in parts(bench):
        raise ReceiverError(f"{cell}: no receiver sequence {part!r}")
    if bench.function.ff:
        if part == "preset":
            return preset_sequence(flop.pins_of(bench), cell, slew_s)
        return flop_sequence(flop.pins_of(bench), cell, slew_s)
    try:
        p = latch.pins_of(bench)
    except ValueError as error:
        raise ReceiverError(str(error)) from None
    return latch_sequence(p, cell, slew_s)


def _place(steps: list[tuple[str, int]], edges: dict[str, list[Edge]], slew_s: float) -> tuple[tuple[PinEdge, ...], float]:
    """(events, stop time): the steps' edges appended to `edges`, EDGE_SPACING_S apart from FIRST_EDGE_S."""
    events, at = [], FIRST_EDGE_S
    for pin, level in steps:
        edges[pin].append(Edge(at, level, slew_s))
        events.append(PinEdge(pin, "rise" if level else "fall", at))
        at += EDGE_SPACING_S
    return tuple(events), at


def flop_sequence(p: flop.Pins, cell: str, slew_s: float = SOURCE_SLEW_S) -> Sequence:
    """Every receiving pin's rise and fall in turn, in the states of flop.pin_charge, where no output
    switches: the clock stores the value already held, the next_state pins move with the clock idle, the
    clear asserts with Q already at its cleared value; a preset stays inactive (preset_sequence moves it)."""
    active, idle = (1, 0) if p.clock_active else (0, 1)
    held = {pin: 0 for pin in p.data_pins}
    if evaluate(p.next_state, held) != p.forced(p.clear):
        raise ReceiverError(f"{cell}: next_state {p.next_state} at {held} does not store the cleared value")
    start = {p.clear: p.on(p.clear), **({p.preset: p.off(p.preset)} if p.preset else {}), p.clock: idle, **held}
    edges = {pin: [] for pin in start}
    edges[p.clear].append(Edge(CLEAR_RELEASE_S, p.off(p.clear), slew_s))
    steps = [(p.clock, active), (p.clock, idle)]
    for pin in p.data_pins:
        steps += [(pin, 1), (pin, 0)]
    steps += [(p.clear, p.on(p.clear)), (p.clear, p.off(p.clear))]
    events, tstop_s = _place(steps, edges, slew_s)
    cleared = p.forced(p.clear)
    states = (f"no output switches (each stays within {QUIET_SHARE:g} VDD of its rail throughout): "
              f"{p.clock} stores the value already held, next_state pins ({', '.join(p.data_pins)}) move with {p.clock} idle, "
              f"{p.clear} asserts with {p.q} already {cleared}")
    return Sequence(start, edges, events, tstop_s, {p.q: cleared, p.qn: 1 - cleared}, states)


def preset_sequence(p: flop.Pins, cell: str, slew_s: float = SOURCE_SLEW_S) -> Sequence:
    """The preset's rise and fall with the output already at the preset value: the preset asserted from time
    0 until CLEAR_RELEASE_S, the clear inactive, next_state storing the preset value, the clock idle."""
    if not p.preset:
        raise ReceiverError(f"{cell}: no preset pin")
    _, idle = (1, 0) if p.clock_active else (0, 1)
    preset_value = p.forced(p.preset)
    held = levels_making(p.next_state, p.data_pins, preset_value)[0]
    start = {p.preset: p.on(p.preset), p.clear: p.off(p.clear), p.clock: idle, **held}
    edges = {pin: [] for pin in start}
    edges[p.preset].append(Edge(CLEAR_RELEASE_S, p.off(p.preset), slew_s))
    events, tstop_s = _place([(p.preset, p.on(p.preset)), (p.preset, p.off(p.preset))], edges, slew_s)
    states = (f"no output switches (each stays within {QUIET_SHARE:g} VDD of its rail throughout): {p.preset} asserts "
              f"with {p.q} already {preset_value}, {p.clear} inactive, {p.clock} idle")
    return Sequence(start, edges, events, tstop_s, {p.q: preset_value, p.qn: 1 - preset_value}, states)


def latch_steps(p: latch.LatchPins) -> list[tuple[str, int]]:
    """(pin, level) edges in the states of latch.pin_charge: the enable closes with data_in at the state,
    0; each data_in pin moves away from its level and back with the latch closed; the enable opens, so
    opening changes nothing; the clear asserts and releases with the state already 0."""
    zeros = latch.data_levels(p, 0)[0]
    steps = [(p.enable, p.closed_level)]
    for pin in p.data_pins:
        steps += [(pin, 1 - zeros[pin]), (pin, zeros[pin])]
    steps.append((p.enable, p.open_level))
    if p.clear:
        steps += [(p.clear, p.clear_active), (p.clear, 1 - p.clear_active)]
    return steps


def latch_sequence(p: latch.LatchPins, cell: str, slew_s: float = SOURCE_SLEW_S) -> Sequence:
    """Every receiving pin's rise and fall in turn (latch_steps), from the latch open with data_in at 0.
    Each output's level is found from the function at every step, with the state that the latch holds
    then; a step that would move the state or an output is an error."""
    start = latch._start(p, latch.data_levels(p, 0)[0])
    steps = latch_steps(p)
    moved = {pin for pin, _ in steps}
    if set(p.inputs) - moved:
        raise ReceiverError(f"{cell}: no receiver state for {', '.join(sorted(set(p.inputs) - moved))}")
    levels, state = dict(start), p.stored({pin: start[pin] for pin in p.data_pins})
    if state != 0:
        raise ReceiverError(f"{cell}: data_in {p.data_in} is {state} at {latch._text(start)}, not 0")
    held = {out: evaluate(function, dict(levels, **{p.state: state})) for out, function in p.outputs.items()}
    for pin, level in steps:
        levels[pin] = level
        if p.clear and levels[p.clear] == p.clear_active:
            now = 0
        elif levels[p.enable] == p.open_level:
            now = p.stored({name: levels[name] for name in p.data_pins})
        else:
            now = state
        if now != state:
            raise ReceiverError(f"{cell}: {pin} to {level} moves the state to {now}")
        for out, function in p.outputs.items():
            if evaluate(function, dict(levels, **{p.state: state})) != held[out]:
                raise ReceiverError(f"{cell}: {pin} to {level} moves {out}")
    edges = {pin: [] for pin in start}
    events, tstop_s = _place(steps, edges, slew_s)
    clear = f"; {p.clear} asserts and releases with the state already 0, the latch open" if p.clear else ""
    states = (f"no output switches (each stays within {QUIET_SHARE:g} VDD of its rail throughout: {latch._text(held)}): "
              f"{p.enable} closes ({p.enable}={p.closed_level}) and opens with data_in ({p.data_in}) at the state, 0; "
              f"data_in pins ({', '.join(p.data_pins)}) move with the latch closed{clear}")
    return Sequence(start, edges, events, tstop_s, held, states)


def delay_measures(events, vdd_v: float, slew_s: float, suffix: str = "") -> tuple[list[str], list[str]]:
    """(names, control-block measures): each pin's 50% point after its source's 50% point."""
    names, lines = [], []
    for event in events:
        name = f"delay_{event.name}{suffix}"
        card = measures.delay(name, event.at_s, event.pin, event.edge, vdd_v, event.at_s - ramp_s(slew_s) / 2)
        names.append(name)
        lines.append(card.removeprefix("."))
    return names, lines


def quiet_measures(seq: Sequence, vdd_v: float, suffix: str = "") -> tuple[list[str], list[str]]:
    """(names, control-block lines): each output's least distance from the rail it holds over the pins'
    edges. Every margin stays near VDD, so it passes the halving test as steadily as the delays do."""
    start_s = FIRST_EDGE_S - EDGE_SPACING_S / 2
    names, lines = [], []
    for pin, level in seq.held.items():
        margin = f"margin_{pin}{suffix}"
        names.append(margin)
        if level:
            lines.append(f"meas tran {margin} min v({pin}) from={start_s:.9g} to={seq.tstop_s:.9g}")
            continue
        peak = f"peak_{pin}{suffix}".lower()
        lines += [f"meas tran {peak} max v({pin}) from={start_s:.9g} to={seq.tstop_s:.9g}",
                  f"let {margin.lower()} = {vdd_v:.9g} - {peak}",
                  f'echo "{margin} = $&{margin.lower()}"']
    return names, lines


def check_quiet(seq: Sequence, values: dict[str, float], vdd_v: float, suffix: str, folder: str):
    """Each output held at its level throughout, or the run is not a receiver run."""
    for pin in seq.held:
        margin = values[f"margin_{pin}{suffix}"]
        if margin < (1 - QUIET_SHARE) * vdd_v:
            raise RunError(f"{folder}: output {pin} switched during the receiver edges (it came within "
                           f"{margin:.3g} V of the other rail)")


def fit_deck(bench: CellBench, resistors_ohm=RESISTORS_OHM, slew_s: float = SOURCE_SLEW_S, part: str = "main") -> Deck:
    seq = sequence(bench, slew_s, part)
    names, lines = [], []
    for at, _ in enumerate(resistors_ohm):
        delays = delay_measures(seq.events, bench.vdd_v, slew_s, f"_r{at}")
        quiet = quiet_measures(seq, bench.vdd_v, f"_r{at}")
        names += delays[0] + quiet[0]
        lines.append(delays[1] + quiet[1])
    return bench.deck(TEMPLATE, names, f"{bench.netlist.cell} receiver fit" + ("" if part == "main" else f", {part}"),
                      transients=len(resistors_ohm),
                      title="receiver fit: each input pin's 50% delay behind series resistors, no output switching",
                      notes=[f"source 20-80% slew {slew_s / PS:.6g} ps; resistors "
                             + ", ".join(f"{ohm / 1e3:g}" for ohm in resistors_ohm) + " kohm"],
                      sources=seq.cards(bench.vdd_v), resistors_ohm=list(resistors_ohm),
                      loads=[(pin, OUTPUT_LOAD_F) for pin in seq.held], tstop_s=seq.tstop_s, measures=lines)


def predicted_delay_s(c_l_f: float, r_ohm: float, slew_s: float) -> float:
    """50% delay of 1 / (1 + s R C_L) behind an ideal ramp, from the ramp's own 50% point."""
    time_constant_s, ramp = r_ohm * c_l_f, ramp_s(slew_s)
    return time_constant_s * single_pole_crossing(0.5, ramp / time_constant_s) - ramp / 2


@dataclass(frozen=True)
class Fit:
    c_l_ff: float
    residual_pct: tuple[float, ...]  # (model - measured) / measured per resistor
    evaluations: int

    @property
    def worst_residual_pct(self) -> float:
        return max(abs(value) for value in self.residual_pct)


def fit_c_l(resistors_ohm, delays_s, slew_s: float = SOURCE_SLEW_S, label: str = "") -> Fit:
    """C_L by least squares on the relative misfit of each point, the single-pole ramp response exact."""
    resistors, delays = np.asarray(resistors_ohm, float), np.asarray(delays_s, float)
    if len(resistors) < 2 or resistors.shape != delays.shape:
        raise ReceiverError(f"{label}: a fit needs two or more points, one delay per resistor")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ReceiverError(f"{label}: a delay is not positive and finite: {delays}")
    step_guess_ff = float(np.mean(delays / (resistors * math.log(2)))) / FF

    def misfit(params):
        c_l_f = params["c_l_ff"].value * FF
        return np.array([predicted_delay_s(c_l_f, r, slew_s) for r in resistors]) / delays - 1

    params = lmfit.Parameters()
    params.add("c_l_ff", value=step_guess_ff, min=step_guess_ff / 10, max=step_guess_ff * 10)
    result = lmfit.minimize(misfit, params, method="least_squares", max_nfev=MAX_FIT_EVALUATIONS)
    if not result.success or result.nfev >= MAX_FIT_EVALUATIONS:
        raise ReceiverError(f"{label}: the fit did not converge in {MAX_FIT_EVALUATIONS} evaluations ({result.message})")
    c_l_ff = result.params["c_l_ff"].value
    return Fit(c_l_ff, tuple(float(v) * 100 for v in misfit(result.params)), result.nfev)


def run_count(halving_tests: int = 1, resistors_ohm=RESISTORS_OHM, sequences: int = 1) -> int:
    """Transients per corner: the halving test's decks (halving_tests + 1 distinct steps; the fit reuses
    the accepted one), each holding one transient per resistor, and one deck at the accepted step for each
    further sequence (a preset's)."""
    return (halving_tests + sequences) * len(resistors_ohm)


def characterise(cell: str, corner: Corner, netlist: Netlist) -> dict:
    """The receiver section of the cell's model file at this corner: per input pin and edge the C_L it
    presents to a route, fitted from the pin's 50% delay behind series resistors to the single-pole response
    of the ideal source's ramp."""
    function = cell_function(cell)
    tried: dict[float, Deck] = {}

    def make(step_s):
        tried[step_s] = fit_deck(CellBench(function, corner, netlist, step_s))
        return tried[step_s]

    tmax_s, history = timestep.choose(make, start_s=TIMESTEP_START_S)
    steps = sorted(tried, reverse=True)
    accepted = CellBench(function, corner, netlist, tmax_s)
    more = [fit_deck(accepted, part=part) for part in parts(accepted)[1:]]
    results = run_decks([tried[step] for step in steps] + more)
    fitted = [(results[steps.index(tmax_s)], sequence(accepted))]
    fitted += [(result, sequence(accepted, part=part)) for result, part in zip(results[len(steps):], parts(accepted)[1:])]
    pins: dict[str, dict] = {}
    for fit_result, seq in fitted:
        for at, _ in enumerate(RESISTORS_OHM):
            check_quiet(seq, fit_result["values"], corner.vdd_v, f"_r{at}", fit_result["folder"])
        for event in seq.events:
            delays = [fit_result["values"][f"delay_{event.name}_r{at}"] for at in range(len(RESISTORS_OHM))]
            found = fit_c_l(RESISTORS_OHM, delays, SOURCE_SLEW_S, f"{cell} {corner.name} {event.name} ({fit_result['folder']})")
            pins.setdefault(event.pin, {})[event.edge] = {
                "c_l_ff": round(found.c_l_ff, 6),
                "delay_ps": [round(d / PS, 5) for d in delays],
                "residual_pct": [round(r, 4) for r in found.residual_pct],
                "worst_residual_pct": round(found.worst_residual_pct, 4),
                "fit_evaluations": found.evaluations,
            }
    transients = sum(r["transients"] for r in results)
    planned = run_count(len(history), sequences=len(parts(accepted)))
    if transients != planned:
        raise ReceiverError(f"{cell} {corner.name}: {transients} transients ran, the plan states {planned}")
    return {
        "definition": "c_l_ff: the pin's 50% delay behind series resistor R, from the source's 50% point, fitted by "
                      "least squares to the single-pole response 1 / (1 + s R C_L) of the source's ramp; residual_pct: "
                      "(model - ngspice) / ngspice at each resistor",
        "source_slew_ps": SOURCE_SLEW_S / PS,
        "resistors_kohm": [ohm / 1e3 for ohm in RESISTORS_OHM],
        "states": "; ".join(seq.states for _, seq in fitted),
        "pins": pins,
        "tmax_ps": tmax_s / PS,
        "timestep_history": [[step / PS, change] for step, change in history],
        "transients": transients,
        "netlist_sha256": hashlib.sha256(netlist.text.encode()).hexdigest(),
        "runs": [{"key": r["key"], "label": r["label"], "tmax_ps": step / PS, "fit": step == tmax_s}
                 for r, step in zip(results, steps + [tmax_s] * len(more))],
    }


def load_f(corner: str, cell: str, pin: str, edge: str, root=models.MODELS) -> float:
    """C_L of a pin and edge (F) from the cell's model file; readers of the receiver model take it here."""
    section = models.section(corner, cell, "receiver", root)
    try:
        value = float(section["pins"][pin][edge]["c_l_ff"])
    except (KeyError, TypeError, ValueError):
        raise models.ModelError(f"{models.path_of(corner, cell, root)}: no receiver C_L of {pin} {edge}") from None
    if not (math.isfinite(value) and value > 0):
        raise models.ModelError(f"{models.path_of(corner, cell, root)}: receiver C_L of {pin} {edge} is {value}")
    return value * FF


def fit(cell: str, corner_name: str, netlist_path: str | None = None, root=models.MODELS):
    corner = corner_by_name(LIMITS, corner_name)
    netlist = extracted_netlist(cell, netlist_path)
    print(f"{cell} {corner.name}: receiver fit, {run_count()} transient runs with one halving test "
          f"({len(RESISTORS_OHM)} per extra halving)", flush=True)
    content = characterise(cell, corner, netlist)
    generator = f"knetra fit-receiver --cell {cell} --corner {corner.name}"
    return models.write_section(corner.name, cell, "receiver", content, generator, root), content
