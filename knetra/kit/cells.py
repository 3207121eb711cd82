"""Each cell's function, and the timing arcs and constraint edges derived from it (design review DR-2).

The function is stated here in Liberty's own terms (an `ff` group's `clocked_on`, `next_state`, `clear`,
`preset`; a `latch` group's `enable`, `data_in`, `clear`; each output's `function` or `state_function`);
every timing type, sense and edge below is derived from it, never assigned by the cell's kind. A test
holds the derived table of each cell.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field


class FunctionError(Exception):
    """A cell function that this module cannot read."""


@dataclass(frozen=True)
class FlipFlop:
    """An `ff (iq, iqn)` group."""

    iq: str
    iqn: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None  # iq while clear and preset are both active (L, H, N, T, X)
    clear_preset_var2: str | None = None  # iqn likewise


@dataclass(frozen=True)
class Latch:
    """A `latch (iq, iqn)` group: open while `enable` is true, when iq follows `data_in`."""

    iq: str
    iqn: str | None
    enable: str
    data_in: str
    clear: str | None = None
    preset: str | None = None


@dataclass(frozen=True)
class ClockGate:
    """An integrated clock gate (`clock_gating_integrated_cell`): its latch is the cell's `latch`, written as
    a `statetable` on an internal pin named as the latch's iq; the clock, enable and test pins' roles."""

    kind: str  # latch_posedge_precontrol, ...
    enable_pin: str
    test_pin: str | None = None


@dataclass(frozen=True)
class CellFunction:
    name: str
    inputs: tuple[str, ...]
    outputs: dict[str, str]  # output pin -> function of the state (iq, iqn) and inputs
    ff: FlipFlop | None = None
    latch: Latch | None = None
    clock_gate: ClockGate | None = None
    clock: str = field(init=False)

    def __post_init__(self):
        if (self.ff is None) == (self.latch is None):
            raise FunctionError(f"{self.name}: a cell here has one ff or one latch group")
        if self.clock_gate and not self.latch:
            raise FunctionError(f"{self.name}: a clock gate's state is a latch")
        object.__setattr__(self, "clock", literal(self.ff.clocked_on if self.ff else self.latch.enable)[0])

    @property
    def state(self) -> FlipFlop | Latch:
        return self.ff or self.latch


@dataclass(frozen=True)
class DelayArc:
    """A timing group of an output pin: related_pin, timing_type, timing_sense and the output edges it has."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    output_edges: tuple[str, ...]  # "rise", "fall": which of cell_rise/cell_fall (and transitions) it has
    input_edge: str  # the related pin's edge that launches it


@dataclass(frozen=True)
class ConstraintArc:
    """A constraint timing group on an input pin: which tables (rise_constraint, fall_constraint) it has."""

    pin: str
    related_pin: str
    timing_type: str
    constraint_edges: tuple[str, ...]  # edges of the constrained pin: "rise" -> rise_constraint


def literal(expression: str) -> tuple[str, bool]:
    """(pin, active level) of a one-pin expression such as 'CLK', '!RESET_B' or 'RESET_B''."""
    text = expression.strip()
    found = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)\s*(')?", text)
    if not found:
        raise FunctionError(f"cannot read {expression!r}: only a single pin, optionally inverted, is read here")
    inverted = bool(found[1]) != bool(found[3])
    return found[2], not inverted


def evaluate(expression: str, levels: dict[str, int]) -> int:
    """A Liberty function (!, ', *, &, +, |, parentheses, a space as AND between names) at the given levels."""
    text = re.sub(r"([A-Za-z_]\w*)\s*'", r"!\1", expression)
    text = re.sub(r"([A-Za-z_]\w*|\))\s+(?=[A-Za-z_(!])", r"\1 * ", text.strip())
    text = (text.replace("*", " and ").replace("&", " and ").replace("+", " or ").replace("|", " or ")
            .replace("!", " not "))
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"and", "or", "not"}
    missing = names - set(levels)
    if missing:
        raise ValueError(f"no level for {', '.join(sorted(missing))} in {expression!r}")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))
    except SyntaxError:
        raise FunctionError(f"cannot read {expression!r}") from None


def pins_in(expression: str) -> tuple[str, ...]:
    """The names in a function, each once, in the order they first appear."""
    return tuple(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", expression)))


def levels_making(expression: str, pins: tuple[str, ...], value: int | None = None,
                  fixed: dict[str, int] | None = None) -> list[dict[str, int]]:
    """Levels of `pins` (with `fixed` ones held) at which `expression` is `value` (any, for None), in a fixed
    order: the first pin varies slowest, 1 before 0."""
    fixed = fixed or {}
    free = [pin for pin in pins if pin not in fixed]
    found = []
    for bits in itertools.product((1, 0), repeat=len(free)):
        levels = dict(fixed, **dict(zip(free, bits)))
        levels = {pin: levels[pin] for pin in pins}
        if value is None or evaluate(expression, levels) == value:
            found.append(levels)
    return found


def racing_levels(expression: str, pins: tuple[str, ...], pin: str) -> list[dict[str, int]]:
    """Levels of the other pins at which a change of `pin` changes `expression`."""
    sides = []
    for levels in levels_making(expression, pins, None, {pin: 0}):
        if evaluate(expression, levels) != evaluate(expression, dict(levels, **{pin: 1})):
            sides.append({k: v for k, v in levels.items() if k != pin})
    return sides


def storing_pairs(expression: str, pins: tuple[str, ...]) -> list[tuple[dict, dict]]:
    """(levels making 1, levels making 0) pairs: every way to make 1, each with the way to make 0 that flips
    the fewest pins (the first such pin in order)."""
    pairs = []
    for ones in levels_making(expression, pins, 1):
        for pin in pins:
            zeros = dict(ones, **{pin: 1 - ones[pin]})
            if evaluate(expression, zeros) == 0:
                pairs.append((ones, zeros))
                break
    return pairs


@dataclass(frozen=True)
class ScanMux:
    """A next_state that selects between two pins: `enable` picks `scan_in` when 1 and `data` when 0."""

    enable: str
    scan_in: str
    data: str


def scan_mux(expression: str) -> ScanMux | None:
    """The scan mux of a next_state, if it is one: a pin E such that the expression equals one pin S at
    E = 1 and another pin D at E = 0, at every level of the others; None for any other expression."""
    pins = pins_in(expression)
    for enable in pins:
        found = {}
        for level in (0, 1):
            others = [pin for pin in pins if pin != enable]
            followed = [pin for pin in others
                        if all(evaluate(expression, dict(zip(others, bits), **{enable: level})) == dict(zip(others, bits))[pin]
                               for bits in itertools.product((0, 1), repeat=len(others)))]
            if len(followed) != 1:
                break
            found[level] = followed[0]
        if len(found) == 2 and found[0] != found[1]:
            return ScanMux(enable, found[1], found[0])
    return None


def unateness(expression: str, pin: str, levels: list[dict[str, int]] | None = None) -> str | None:
    """positive_unate, negative_unate or non_unate of `expression` in `pin` over the given levels of its other
    names (default: every combination); None where `pin` never changes it."""
    others = [name for name in pins_in(expression) if name != pin]
    states = levels if levels is not None else [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]
    rises = falls = False
    for state in states:
        low, high = evaluate(expression, dict(state, **{pin: 0})), evaluate(expression, dict(state, **{pin: 1}))
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    return "positive_unate" if rises else "negative_unate" if falls else None


def delay_arcs(cell: CellFunction) -> list[DelayArc]:
    """The delay arcs of an `ff` or a `latch` cell."""
    return _ff_delay_arcs(cell) if cell.ff else _latch_delay_arcs(cell)


def constraint_arcs(cell: CellFunction) -> list[ConstraintArc]:
    """The constraint arcs of an `ff` or a `latch` cell."""
    return _ff_constraint_arcs(cell) if cell.ff else _latch_constraint_arcs(cell)


def _state_levels(cell: CellFunction, open_: bool) -> list[dict[str, int]]:
    """Every level of the inputs and the state with the latch's enable open (or closed)."""
    latch = cell.latch
    names = [pin for pin in cell.inputs] + [latch.iq] + ([latch.iqn] if latch.iqn else [])
    found = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        levels = dict(zip(cell.inputs, bits[:-1]), **{latch.iq: bits[-1]})
        if latch.iqn:
            levels[latch.iqn] = 1 - bits[-1]
        if evaluate(latch.enable, levels) == int(open_):
            found.append({name: levels[name] for name in names})
    return found


def _async_arcs(cell: CellFunction, state) -> list[DelayArc]:
    arcs = []
    for forced_state, expression in ((0, state.clear), (1, state.preset)):
        if not expression:
            continue
        pin, active = literal(expression)
        asserting = "rise" if active else "fall"
        for out, function in cell.outputs.items():
            if function not in (state.iq, state.iqn):
                continue
            value = forced_state if function == state.iq else 1 - forced_state
            out_edge = "rise" if value else "fall"
            sense = "positive_unate" if out_edge == asserting else "negative_unate"
            arcs.append(DelayArc(out, pin, "preset" if value else "clear", sense, (out_edge,), asserting))
    return arcs


def _latch_delay_arcs(cell: CellFunction) -> list[DelayArc]:
    """A latch's arcs, from its function:

    - an output whose function is the state (iq or iqn) follows the data while the latch is open: a
      `combinational` arc from each data_in pin, with data_in's sense in that pin (inverted for iqn), and an
      arc from the opening edge of the enable (`rising_edge` for an active-high enable, `falling_edge` for an
      active-low one), non_unate;
    - an output whose function also holds input pins (a clock gate's GCLK = CLK * iq) takes a
      `combinational` arc from each of those pins, with its sense over the states where the latch holds
      (closed); data and opening-edge arcs only where, with the latch open, the output still depends on the
      state, which GCLK does not (it is 0 while CLK is low);
    - the clear and preset arcs as an ff's, and, where the output shows the state while open, the release of
      each: the output follows data_in to the value that the pin does not force."""
    latch, arcs = cell.latch, []
    enable, active = literal(latch.enable)
    opening = "rising_edge" if active else "falling_edge"
    for out, function in cell.outputs.items():
        names = pins_in(function)
        if latch.iq not in names and (not latch.iqn or latch.iqn not in names):
            raise FunctionError(f"{cell.name}: output {out} function {function!r} holds neither {latch.iq} nor {latch.iqn}")
        unknown = [name for name in names if name not in cell.inputs and name not in (latch.iq, latch.iqn)]
        if unknown:
            raise FunctionError(f"{cell.name}: output {out} function {function!r} names {', '.join(unknown)}, no input or state")
        for pin in names:
            if pin in cell.inputs:
                sense = unateness(function, pin, _state_levels(cell, open_=False))
                if sense:
                    arcs.append(DelayArc(out, pin, "combinational", sense, ("rise", "fall"), "rise" if sense != "negative_unate" else "fall"))
        open_levels = _state_levels(cell, open_=True)
        state = latch.iq if latch.iq in names else latch.iqn
        if unateness(function, state, open_levels) is None:
            continue  # the output does not show the state while the latch is open
        inverted = state == latch.iqn
        for pin in pins_in(latch.data_in):
            sense = unateness(latch.data_in, pin)
            if inverted and sense in ("positive_unate", "negative_unate"):
                sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
            arcs.append(DelayArc(out, pin, "combinational", sense, ("rise", "fall"), "rise" if sense != "negative_unate" else "fall"))
        arcs.append(DelayArc(out, enable, opening, "non_unate", ("rise", "fall"), "rise" if active else "fall"))
        # releasing a clear (preset) while the latch is open lets the output follow data_in to 1 (0): an arc
        # typed, as every asynchronous arc, by the value it drives
        for forced_state, expression in ((0, latch.clear), (1, latch.preset)):
            if expression:
                pin, level = literal(expression)
                releasing = "fall" if level else "rise"
                value = 1 - forced_state if state == latch.iq else forced_state
                out_edge = "rise" if value else "fall"
                sense = "positive_unate" if out_edge == releasing else "negative_unate"
                arcs.append(DelayArc(out, pin, "preset" if value else "clear", sense, (out_edge,), releasing))
    return arcs + _async_arcs(cell, latch)


def _latch_constraint_arcs(cell: CellFunction) -> list[ConstraintArc]:
    """Setup and hold of the data_in pins, recovery and removal of clear and preset, on the closing edge of
    the enable (`falling` for an active-high enable, `rising` for an active-low one); min_pulse_width of
    the enable's open level, and of its other level too where the enable pin also reaches an output
    combinationally (a clock gate's CLK, whose high pulse is GCLK's); of each asynchronous pin's active level."""
    latch = cell.latch
    enable, active = literal(latch.enable)
    arcs = _storing_edge_arcs(pins_in(latch.data_in), latch, enable, "falling" if active else "rising")
    passes = any(arc.related_pin == enable and arc.timing_type == "combinational" for arc in _latch_delay_arcs(cell))
    arcs.append(ConstraintArc(enable, enable, "min_pulse_width", ("rise", "fall") if passes else ("rise" if active else "fall",)))
    for expression in (latch.clear, latch.preset):
        if expression:
            pin, level = literal(expression)
            arcs.append(ConstraintArc(pin, pin, "min_pulse_width", ("rise" if level else "fall",)))
    return arcs


def _storing_edge_arcs(data_pins, state, related: str, edge: str) -> list[ConstraintArc]:
    """Setup and hold of each data pin, rise and fall, and recovery and removal of each clear and preset on
    its releasing edge, all on the storing edge (`rising` or `falling`) of `related`."""
    arcs = []
    for pin in sorted(data_pins):
        arcs.append(ConstraintArc(pin, related, f"setup_{edge}", ("rise", "fall")))
        arcs.append(ConstraintArc(pin, related, f"hold_{edge}", ("rise", "fall")))
    for expression in (state.clear, state.preset):
        if expression:
            pin, active = literal(expression)
            releasing = "fall" if active else "rise"
            arcs.append(ConstraintArc(pin, related, f"recovery_{edge}", (releasing,)))
            arcs.append(ConstraintArc(pin, related, f"removal_{edge}", (releasing,)))
    return arcs


def _ff_delay_arcs(cell: CellFunction) -> list[DelayArc]:
    """Clock-to-output arcs on the clock's active edge, and the asynchronous clear and preset arcs.

    An asynchronous pin that forces an output to 0 is a `clear` arc of that output, one that forces it to 1 a
    `preset` arc (Liberty types the arc by the value it drives), with the sense given by the asserting edge
    of the pin against the output's edge."""
    ff, arcs = cell.ff, []
    clock, level = literal(ff.clocked_on)
    launch = "rising_edge" if level else "falling_edge"
    for pin, function in cell.outputs.items():
        if function not in (ff.iq, ff.iqn):
            raise FunctionError(f"{cell.name}: output {pin} function {function!r} is not {ff.iq} or {ff.iqn}")
        arcs.append(DelayArc(pin, clock, launch, "non_unate", ("rise", "fall"), "rise" if level else "fall"))
    return arcs + _async_arcs(cell, ff)


def _ff_constraint_arcs(cell: CellFunction) -> list[ConstraintArc]:
    """Setup and hold of next_state pins, recovery and removal of clear and preset pins, on the clock's
    active edge; min_pulse_width of the clock (both levels) and of each asynchronous pin's active level."""
    ff = cell.ff
    clock, level = literal(ff.clocked_on)
    arcs = _storing_edge_arcs(pins_in(ff.next_state), ff, clock, "rising" if level else "falling")
    # min_pulse_width: rise_constraint is the high pulse, fall_constraint the low pulse
    arcs.append(ConstraintArc(clock, clock, "min_pulse_width", ("rise", "fall")))
    for expression in (ff.clear, ff.preset):
        if expression:
            pin, active = literal(expression)
            arcs.append(ConstraintArc(pin, pin, "min_pulse_width", ("rise" if active else "fall",)))
    return arcs


# The cells' functions, in Liberty's terms, as the kit's cell documentation states them.
CELLS: dict[str, CellFunction] = {
    "sg13g2_dfrbp_1": CellFunction(
        name="sg13g2_dfrbp_1",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        ff=FlipFlop(iq="IQ", iqn="IQN", clocked_on="CLK", next_state="D", clear="!RESET_B"),
    ),
    "sg13g2_dfrbp_2": CellFunction(  # the same function as sg13g2_dfrbp_1, with stronger output stages
        name="sg13g2_dfrbp_2",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        ff=FlipFlop(iq="IQ", iqn="IQN", clocked_on="CLK", next_state="D", clear="!RESET_B"),
    ),
    "sg13g2_sdfbbp_1": CellFunction(  # scan flip-flop: SCE selects SCD over D; set and reset, set winning
        name="sg13g2_sdfbbp_1",
        inputs=("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        ff=FlipFlop(iq="IQ", iqn="IQN", clocked_on="CLK", next_state="(SCE*SCD)+(!SCE*D)", clear="!RESET_B",
                    preset="!SET_B", clear_preset_var1="H", clear_preset_var2="L"),
    ),
}


CELLS.update({
    "sg13g2_dlhq_1": CellFunction(  # latch, open while GATE is high
        name="sg13g2_dlhq_1",
        inputs=("D", "GATE"),
        outputs={"Q": "IQ"},
        latch=Latch(iq="IQ", iqn="IQN", enable="GATE", data_in="D"),
    ),
    "sg13g2_dllrq_1": CellFunction(  # latch, open while GATE_N is low, with an active-low clear
        name="sg13g2_dllrq_1",
        inputs=("D", "GATE_N", "RESET_B"),
        outputs={"Q": "IQ"},
        latch=Latch(iq="IQ", iqn="IQN", enable="!GATE_N", data_in="D", clear="!RESET_B"),
    ),
    "sg13g2_slgcp_1": CellFunction(  # clock gate: GATE or SCE latched while CLK is low, GCLK = CLK and the latch
        name="sg13g2_slgcp_1",
        inputs=("CLK", "GATE", "SCE"),
        outputs={"GCLK": "CLK * int_GATE"},
        latch=Latch(iq="int_GATE", iqn=None, enable="!CLK", data_in="GATE + SCE"),
        clock_gate=ClockGate("latch_posedge_precontrol", enable_pin="GATE", test_pin="SCE"),
    ),
})


def cell_function(name: str) -> CellFunction:
    if name not in CELLS:
        raise FunctionError(f"no function is stated for cell {name}; cells with one: {', '.join(CELLS)}")
    return CELLS[name]
