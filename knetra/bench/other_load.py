"""A flip-flop's clock-to-output tables against any load on its other output: CLK to Q and CLK to Q_N simulated
in the sign-off's netlist at CLK transitions and loads between the grid's points, with the other output open
and at its max_capacitance, against the committed Liberty's bilinear value at 5% or 2 ps."""
from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise import flop, grid
from ..characterise.bench import CellBench
from ..kit.cells import cell_function
from ..kit.corners import KitError
from ..liberty.model import Cell
from ..liberty.reader import LibertyError, read
from ..spice.runner import RunError, run_decks
from .environment import BenchError, from_environment, print_figures

PS, NS, PF = 1e-12, 1e-9, 1e-12
TRANSITIONS_NS = (0.035, 0.1)  # between the grid's 0.02, 0.08 and 0.2 ns
LOADS_PF = (0.03, 0.05, 0.077)  # between the grid's 0.025, 0.055 and 0.1 pF
OTHER = ("open", "max_capacitance")
# a quarter of the characterisation's 16 ps: against 1 ps it moved no figure of sg13g2_dfrbp_2 at typ_1p20V_25C
# (CLK 0.035 ns, Q at 50 fF, Q_N open and at 0.3 pF) by over 0.1 ps
TMAX_S = 4e-12
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass(frozen=True)
class Point:
    """One comparison: `pin`'s `table` at (transition, load) with the other output `other`."""

    pin: str
    table: str
    transition_ns: float
    load_pf: float
    other: str

    @property
    def name(self) -> str:
        return f"CLK to {self.pin} {self.table} at {self.transition_ns:g} ns, {self.load_pf * 1e3:g} fF, other output {self.other}"


def bound_s(ngspice_s: float) -> float:
    return grid.bound_s(ngspice_s)


def worst_over_bound(points: dict[Point, tuple[float, float]], kind: str) -> tuple[float, Point]:
    """(worst |Liberty - ngspice| / max(5% of ngspice, 2 ps), its point) over the points whose table is a delay
    (`kind` "delay") or a transition; no such point is an error."""
    chosen = {point: pair for point, pair in points.items() if point.table.startswith("cell_") == (kind == "delay")}
    if not chosen:
        raise BenchError(f"the bench compared no {kind} point")
    ratios = {point: abs(liberty - ngspice) / bound_s(ngspice) for point, (liberty, ngspice) in chosen.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def liberty_value_s(cell: Cell, pin: str, related_pin: str, table: str, transition_ns: float, load_pf: float) -> float:
    """The Liberty's bilinear value of `pin`'s `table` of its arc from `related_pin`, in seconds; a missing arc
    or table is an error."""
    timings = [timing for timing in cell.pin(pin).timings if timing.related_pin == related_pin and table in timing.tables]
    if len(timings) != 1:
        raise BenchError(f"{cell.name}: {len(timings)} timing groups of {pin} related {related_pin} with {table}, where one is needed")
    found = timings[0].tables[table]
    if found.index_2 is None:
        raise BenchError(f"{cell.name}: {pin} {table} has no load axis")
    return grid.interpolate(found.index_1, found.index_2, found.values, transition_ns, load_pf) * NS


def library_cell(corner: str, cell: str, root: Path = Path(".")) -> Cell:
    path = root / "lib" / corner / f"{cell}.lib"
    if not path.is_file():
        raise BenchError(f"{path}: no committed library of {cell} at {corner}")
    library = read(path)
    if [c.name for c in library.cells] != [cell] or library.corner != corner:
        raise BenchError(f"{path}: holds {', '.join(c.name for c in library.cells)} at {library.corner}, not {cell} at {corner}")
    return library.cells[0]


def loads_of(p: flop.Pins, measured: str, load_f: float, other: str, max_f: dict[str, float]) -> tuple:
    """(Q's, Q_N's) capacitance with `measured` at load_f and the other output open or at its max_capacitance."""
    if other not in OTHER:
        raise BenchError(f"other output {other!r}: one of {', '.join(OTHER)}")
    unmeasured = p.qn if measured == p.q else p.q
    other_f = None if other == "open" else max_f[unmeasured]
    return (load_f, other_f) if measured == p.q else (other_f, load_f)


def deck(setting, p: flop.Pins, transition_ns: float, loads: tuple, side: int):
    """One transient of the clock-to-output sequence (flop.clock_sequence) in the sign-off's netlist."""
    cards = [(pin, load) for pin, load in zip((p.q, p.qn), loads) if load is not None]
    seq = flop.clock_sequence(p, setting.corner.vdd_v, transition_ns * NS, max(load for _, load in cards), side)
    open_pins = [pin for pin, load in zip((p.q, p.qn), loads) if load is None]
    body = ["* inputs: straight ramps, event time = 50% of the ramp, full ramp = 20-80% slew / 0.6"]
    body += [f"v{card['pin'].lower()} {card['pin']} 0 pwl({card['pwl']})" for card in seq.sources.cards()]
    body += ["", "* output loads" + (f"; {', '.join(open_pins)} open" if open_pins else "")]
    body += [f"c{pin.lower()} {pin} 0 {load:.9g}" for pin, load in cards]
    body += ["", ".option autostop", f".tran {TMAX_S:.9g} {seq.tstop_s:.9g} 0 {TMAX_S:.9g}"] + seq.measures
    label = (f"{setting.cell} other-load bench, CLK {transition_ns:g} ns, "
             + ", ".join(f"{pin} {'open' if load is None else f'{load / PF * 1e3:g} fF'}" for pin, load in zip((p.q, p.qn), loads))
             + f", side {side}")
    return setting.deck(f"{setting.cell} CLK to {p.q} and {p.qn}, corner {setting.corner.name}", body, seq.names, label)


def plan(p: flop.Pins, max_f: dict[str, float]) -> list[tuple[str, float, float, str, tuple]]:
    """(measured output, transition ns, load pF, other, loads) of every transient group, in a fixed order."""
    return [(measured, x, y, other, loads_of(p, measured, y * PF, other, max_f))
            for measured in (p.q, p.qn) for x in TRANSITIONS_NS for y in LOADS_PF for other in OTHER]


def run(cell: str, environ=None, root: Path = Path(".")) -> dict[str, float]:
    setting = from_environment(cell, os.environ if environ is None else environ)
    function = cell_function(cell)
    if not function.ff:
        raise BenchError(f"{cell} is not a flip-flop: it has one output")
    # the library first: a missing or garbled library fails before any simulation
    lib = library_cell(setting.corner.name, cell, root)
    p = flop.pins_of(CellBench(function, setting.corner, None, TMAX_S))
    max_f = {}
    for pin in (p.q, p.qn):
        max_pf = lib.pin(pin).max_capacitance_pf
        if max_pf is None or not max_pf > 0:
            raise BenchError(f"{cell} at {setting.corner.name}: {pin} has no max_capacitance")
        max_f[pin] = max_pf * PF
    sides = range(len(flop.clock_sides(p)))
    groups = plan(p, max_f)
    expected = {(measured, x, y, other, table): liberty_value_s(lib, measured, p.clock, table, x, y)
                for measured, x, y, other, _ in groups for table in TABLES}
    results = run_decks([deck(setting, p, x, loads, side) for _, x, _, _, loads in groups for side in sides])
    points, folders = {}, []
    for at, (measured, x, y, other, _) in enumerate(groups):
        states = results[at * len(sides):(at + 1) * len(sides)]
        folders += [result["folder"] for result in states]
        for table in TABLES:
            # the slowest side state, as the Liberty holds it
            ngspice = max(result["values"][f"{table}_{measured}"] for result in states)
            points[Point(measured, table, x, y, other)] = (expected[(measured, x, y, other, table)], ngspice)
    for point, (liberty, ngspice) in points.items():
        print(f"# {point.name}: Liberty {liberty / PS:.4g} ps, ngspice {ngspice / PS:.4g} ps, bound {bound_s(ngspice) / PS:.3g} ps, "
              f"{abs(liberty - ngspice) / bound_s(ngspice):.3f} of it")
    figures = {}
    for kind in ("delay", "transition"):
        worst, point = worst_over_bound(points, kind)
        print(f"# worst {kind}: {point.name}, {worst:.3f} of the bound")
        figures[f"{kind}_worst_over_bound"] = worst
    print(f"# runs: {len(results)} transients ({len(sides)} side state{'s' if len(sides) > 1 else ''} a point, the slowest kept), "
          f"folders under {Path(folders[0]).parent}")
    figures["points"] = float(len(points))
    print_figures(figures)
    return figures


def main(cell: str, environ=None, root: Path = Path(".")) -> int:
    try:
        run(cell, environ, root)
    except (BenchError, KitError, LibertyError, RunError, grid.GridError) as error:
        print(f"knetra bench-other-load: error: {error}", file=sys.stderr)
        return 1
    return 0
