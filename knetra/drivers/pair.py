from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

from ..characterise import flop
from ..characterise.bench import CellBench, Netlist
from ..kit.cells import cell_function
from ..kit.corners import Corner
from ..line import network
from ..line.response import Load
from ..line.sources import CurrentTable, TableSource
from ..pul import copper
from . import driver, driver_fit
from .setting import BenchSetting

if TYPE_CHECKING:
    from .csm import Model

# the coupled lines
LAYER, WIDTH_UM, SPACING_UM, LENGTH_UM = "Metal3", 0.2, 0.21, 1000.0
SEGMENTS = 10
RECEIVER_F = 2e-15
NEIGHBOUR = "sg13g2_dfrbp_1"  # on line b of every cell's pair: unlike drivers but for itself
TRANSITION_S = 50e-12  # the clock's 20-80% transition, a held-out one
# line b's data before E0, E1 and E2; line a's is always (0, 1, 0)
MODES = {"in_phase": (0, 1, 0), "out_of_phase": (1, 0, 1), "quiet_low": (0, 0, 0), "quiet_high": (1, 1, 1)}
VICTIM_DATA = (0, 1, 0)
EVENTS = (("rise", 1), ("fall", 2))  # (victim edge, clock edge k): line a stores 0, 1, 0


class PairError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    r_ohm: float
    c_g_f: float
    c_c_f: float


def line_values(corner: Corner) -> Line:
    p = copper.parameters(LAYER, WIDTH_UM, SPACING_UM, 2, corner)
    return Line(p["r_ohm_per_um"] * LENGTH_UM, p["c_g_ff_per_um"][0] * LENGTH_UM * 1e-15, p["c_c_ff_per_um"] * LENGTH_UM * 1e-15)


def window_s(line: Line) -> float:
    """Time between clock edges: enough for an out-of-phase line to settle (it sees C_g + 2 C_c)."""
    return 1e-9 + 30e-9 / 1e-12 * (line.c_g_f + 2 * line.c_c_f + RECEIVER_F) + 5 * line.r_ohm * (line.c_g_f + 2 * line.c_c_f)


def ladder_cards(line: Line, pins: tuple[str, str] = ("a0", "b0")) -> list[str]:
    """Two lines in SEGMENTS L-sections (R/n, then C_g/n to ground and C_c/n between the lines), the far
    ends a{n} and b{n} with a receiver each."""
    cards = [f"* pair: {LENGTH_UM:g} um of {LAYER} at W {WIDTH_UM} um, S {SPACING_UM} um, {SEGMENTS} sections"]
    for side, pin in zip("ab", pins):
        previous = pin
        for k in range(1, SEGMENTS + 1):
            cards += [f"r{side}{k} {previous} {side}{k} {driver._num(line.r_ohm / SEGMENTS)}",
                      f"cg{side}{k} {side}{k} 0 {driver._num(line.c_g_f / SEGMENTS)}"]
            previous = f"{side}{k}"
        cards.append(f"crx{side} {side}{SEGMENTS} 0 {driver._num(RECEIVER_F)}")
    cards += [f"cc{k} a{k} b{k} {driver._num(line.c_c_f / SEGMENTS)}" for k in range(1, SEGMENTS + 1)]
    return cards


def far(side: str) -> str:
    return f"{side}{SEGMENTS}"


def clock_edge_s(k: int, window: float) -> float:
    """E_k, the k-th of the transient's three clock edges."""
    return 0.8e-9 + TRANSITION_S / 0.6 + k * window


def _pwl(levels_at: list[tuple[float, int]], vdd_v: float, ramp_s: float) -> str:
    words, level = ["0", driver._num(levels_at[0][1] * vdd_v)], levels_at[0][1]
    for at, new in levels_at[1:]:
        if new == level:
            continue
        words += [driver._num(at - ramp_s / 2), driver._num(level * vdd_v), driver._num(at + ramp_s / 2), driver._num(new * vdd_v)]
        level = new
    return " ".join(words)


@dataclass(frozen=True)
class Driver:
    """The cell on one line of the pair: its pins, and the levels of its next_state pins that store 1 and 0
    (its model's clock side state)."""

    cell: str
    pins: flop.Pins
    stores: tuple[dict, dict]


def driver_of(cell: str, side: int = 0) -> Driver:
    p = flop.pins_of(CellBench(cell_function(cell), None, None, 0.0))
    return Driver(cell, p, flop.clock_sides(p)[side])


def stimulus_cards(mode: str, window: float, vdd_v: float, victim: Driver, neighbour: Driver) -> list[str]:
    """Sources: the shared clear asserted until 0.3 ns; the shared clock's edges at E0, E1, E2 (and back
    halfway between); each line's next_state pins set a quarter window before each storing edge to the
    levels that store its value, and its preset, if any, inactive."""
    if mode not in MODES:
        raise PairError(f"unknown mode {mode!r}")
    p = victim.pins
    if (neighbour.pins.clock, neighbour.pins.clear, neighbour.pins.clock_active, neighbour.pins.clear_active) != (
            p.clock, p.clear, p.clock_active, p.clear_active):
        raise PairError(f"{victim.cell} and {neighbour.cell} do not share a clock and a clear")
    quick = driver.QUICK_SLEW_S / 0.6
    active, idle = (1, 0) if p.clock_active else (0, 1)
    clock_at = [(0.0, idle)]
    for k in range(3):
        clock_at += [(clock_edge_s(k, window), active), (clock_edge_s(k, window) + window / 2, idle)]
    clock_words = ["0", driver._num(idle * vdd_v)]
    for at, level in clock_at[1:]:
        before = 1 - level
        clock_words += [driver._num(at - TRANSITION_S / 1.2), driver._num(before * vdd_v), driver._num(at + TRANSITION_S / 1.2),
                        driver._num(level * vdd_v)]
    cards = [f"v{p.clock.lower()} {p.clock} 0 pwl({' '.join(clock_words)})",
             f"v{p.clear.lower()} {p.clear} 0 pwl({_pwl([(0.0, p.on(p.clear)), (0.3e-9, p.off(p.clear))], vdd_v, quick)})"]
    for side, line_driver, values in (("a", victim, VICTIM_DATA), ("b", neighbour, MODES[mode])):
        ones, zeros = line_driver.stores
        for pin in line_driver.pins.data_pins:
            level = lambda value: (ones if value else zeros)[pin]
            changes = [(0.0, level(values[0]))] + [(clock_edge_s(k, window) - window / 4, level(values[k])) for k in (1, 2)]
            cards.append(f"v{pin.lower()}{side} {pin}_{side} 0 pwl({_pwl(changes, vdd_v, quick)})")
        preset = line_driver.pins.preset
        if preset:
            cards.append(f"v{preset.lower()}{side} {preset}_{side} 0 {driver._num(line_driver.pins.off(preset) * vdd_v)}")
    return cards


def measure_cards(prefix: str, vdd_v: float, window: float, nodes: dict[str, str]) -> tuple[list[str], list[str]]:
    """Two transients: the first stops before E2 and measures the victim's rise at E1 (last crossings), the
    second runs to E2 + one window and measures its fall at E2 (last crossings)."""
    lines, names = [], []
    for edge, k in EVENTS:
        stop = clock_edge_s(2, window) - window / 4 if edge == "rise" else clock_edge_s(2, window) + window
        lines += ["reset", f"tran 16p {driver._num(stop)} 0 16p"]
        for where, node in nodes.items():
            more = driver._measure_lines(f"{prefix}_{edge}_{where}", node, edge, vdd_v, clock_edge_s(k, window), f"{edge}=last")
            lines, names = lines + more[0], names + more[1]
    return lines, names


def pin_names(ports: tuple[str, ...], line_driver: Driver, side: str) -> dict[str, str]:
    """An instance's port map: clock, clear and supplies shared; its output on the line's pin; every other
    port its own node."""
    p = line_driver.pins
    nodes = {p.q: f"{side}0"}
    nodes.update({port: f"{port}_{side}" for port in ports if port not in (p.clock, p.clear, p.q, "VDD", "VSS")})
    return nodes


def holding(table: CurrentTable) -> CurrentTable:
    """The table's holding current alone (its first time), as a table that never moves."""
    column = [row[0] for row in table.current_a]
    return CurrentTable((table.times_s[0], table.times_s[0] + 1e-12), table.levels_v, tuple((i, i) for i in column))


def pair_circuit(line: Line, c_out_a_f: float, c_out_b_f: float, name: str):
    nodes = [f"{side}{k}" for side in "ab" for k in range(SEGMENTS + 1)]
    resistors = [(f"{side}{k - 1}", f"{side}{k}", line.r_ohm / SEGMENTS) for side in "ab" for k in range(1, SEGMENTS + 1)]
    capacitors = [("a0", "0", c_out_a_f), ("b0", "0", c_out_b_f)]
    capacitors += [(f"{side}{k}", "0", line.c_g_f / SEGMENTS) for side in "ab" for k in range(1, SEGMENTS + 1)]
    capacitors += [(f"a{k}", f"b{k}", line.c_c_f / SEGMENTS) for k in range(1, SEGMENTS + 1)]
    capacitors += [(far(side), "0", RECEIVER_F) for side in "ab"]
    return network.build(name, nodes, resistors, capacitors)


def clock_pin(model: Model) -> str:
    return driver_fit.launches(model.cell, model.side)[0].related_pin


def line_load(line: Line) -> Load:
    """The load that each driver of the pair sees, as the model files' ranges count it: the line's ground and
    coupling capacitance (the coupling once, as with a quiet neighbour) and the receiver."""
    return Load("coupled pair line", r_line_ohm=line.r_ohm, c_line_f=line.c_g_f + line.c_c_f, segments=SEGMENTS,
                c_far_f=RECEIVER_F)


def pair_tables(model: Model, neighbour: Model, mode: str, edge: str, line: Line) -> tuple[CurrentTable, CurrentTable]:
    """(victim's table, neighbour's table) at the pair's transition, each cell's clock arc: the neighbour
    switches with the victim, against it, or is held low (a rising table's holding current) or high (a
    falling table's). A table that its model file leaves out at this transition and load is refused."""
    other = "fall" if edge == "rise" else "rise"
    load = line_load(line)

    def table(m: Model, which: str) -> CurrentTable:
        return m.table_for(clock_pin(m), which, TRANSITION_S, load, f"pair {mode}, {m.cell} {which}")

    victim = table(model, edge)
    if mode == "in_phase":
        return victim, table(neighbour, edge)
    if mode == "out_of_phase":
        return victim, table(neighbour, other)
    return victim, holding(table(neighbour, "rise" if mode == "quiet_low" else "fall"))


def pair_solve(model: Model, neighbour: Model, line: Line, mode: str, edge: str, vdd_v: float) -> dict[str, float]:
    victim, other = pair_tables(model, neighbour, mode, edge, line)
    name = f"pair {mode}, victim {edge}"
    solution = network.solve(pair_circuit(line, model.c_out_f, neighbour.c_out_f, name),
                             [TableSource("a0", victim, 0.0), TableSource("b0", other, 0.0)])
    pin = solution.delay_and_slew("a0", edge, vdd_v, 0.0)
    far_figures = solution.delay_and_slew(far("a"), edge, vdd_v, 0.0)
    return {"pin_delay_s": pin[0], "pin_slew_s": pin[1], "far_delay_s": far_figures[0], "far_slew_s": far_figures[1]}


def pair_reference_body(setting: BenchSetting, model: Model, neighbour: Model, neighbour_netlist: Netlist, mode: str,
                        line: Line) -> tuple[list[str], list[str], dict, dict]:
    """The transistor pair: the setting's cell on line a, the neighbour cell on line b, the shared clock and
    clear, each line's next_state pins, the coupled lines."""
    victim, other = driver_of(setting.cell, model.side), driver_of(neighbour.cell, neighbour.side)
    window = window_s(line)
    body = [*stimulus_cards(mode, window, setting.corner.vdd_v, victim, other), *ladder_cards(line), "", ".control",
            "set noaskquit"]
    more, names = measure_cards(f"p_{mode}", setting.corner.vdd_v, window, {"pin": "a0", "far": far("a")})
    instances = {"xa": pin_names(setting.ports, victim, "a")}
    others = {"xb": (neighbour_netlist, pin_names(neighbour_netlist.ports, other, "b"))}
    return body + more + ["quit", ".endc"], names, instances, others
