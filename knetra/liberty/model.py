"""The Liberty content Knetra writes, in Liberty's own names and units (ns, pF, V)."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kit.cells import CellFunction, ClockGate, Latch, scan_mux  # the latch group (enable, data_in, clear), a clock gate's roles
from ..kit.cells import FlipFlop as FF  # the ff group: clocked_on, next_state, clear, preset


@dataclass
class Table:
    """An lu_table: index_1 and (for two-axis tables) index_2, values[i][j] at (index_1[i], index_2[j])."""

    template: str
    index_1: list[float]
    values: list[list[float]] | list[float]
    index_2: list[float] | None = None

    def shape(self) -> tuple[int, ...]:
        return (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table] = field(default_factory=dict)  # cell_rise, rise_transition, rise_constraint, ...

    def key(self) -> tuple:
        return (self.related_pin, self.timing_type)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    capacitance_pf: float | None = None
    rise_capacitance_pf: float | None = None
    fall_capacitance_pf: float | None = None
    max_capacitance_pf: float | None = None
    max_transition_ns: float | None = None
    timings: list[Timing] = field(default_factory=list)
    state_function: str | None = None  # an output of a statetable cell
    clock_gate_role: str | None = None  # clock, enable, test or out: clock_gate_<role>_pin
    internal_node: str | None = None  # an internal pin: the statetable's node


@dataclass
class Cell:
    name: str
    area_um2: float
    ff: FF | None
    pins: list[Pin]
    latch: Latch | None = None
    clock_gate: ClockGate | None = None  # the latch is then written as a statetable on its iq
    test_cell: TestCell | None = None

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"cell {self.name} has no pin {name}")


@dataclass
class TestPin:
    name: str
    direction: str
    function: str | None = None
    signal_type: str | None = None  # test_scan_in, test_scan_enable, test_scan_out, test_scan_out_inverted


@dataclass
class TestCell:
    """A scan cell's `test_cell` group: its non-scan function (the ff with the scan mux's data pin as
    next_state) and each pin with its signal_type."""

    ff: FF
    pins: list[TestPin]


@dataclass
class Library:
    name: str
    corner: str
    process: str
    vdd_v: float
    temp_c: float
    cells: list[Cell]
    comment: list[str] = field(default_factory=list)  # header lines: generator, runs, what was rebuilt


def test_cell_of(function: CellFunction) -> TestCell | None:
    """The test_cell of a flip-flop whose next_state is a scan mux; None for any other cell."""
    mux = scan_mux(function.ff.next_state) if function.ff else None
    if mux is None:
        return None
    ff = function.ff
    plain = FF(ff.iq, ff.iqn, ff.clocked_on, mux.data, ff.clear, ff.preset, ff.clear_preset_var1, ff.clear_preset_var2)
    types = {mux.enable: "test_scan_enable", mux.scan_in: "test_scan_in"}
    pins = [TestPin(pin, "input", signal_type=types.get(pin)) for pin in function.inputs]
    outputs = {ff.iq: "test_scan_out", ff.iqn: "test_scan_out_inverted"}
    pins += [TestPin(pin, "output", state, outputs.get(state)) for pin, state in function.outputs.items()]
    return TestCell(plain, pins)
