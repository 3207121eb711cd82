from __future__ import annotations

import hashlib
import json
import math
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np

from ..characterise import flop
from ..characterise.bench import CellBench, extracted_netlist
from ..kit.cells import cell_function
from ..kit.corners import LIMITS, Corner, corner_by_name, header_lines
from ..line import network
from ..line.sources import CurrentTable, SourceError, TableSource, TransitionTables
from ..spice.runner import Deck, jobs, run_decks
from . import domain, driver, driver_fit, models, pair
from .domain import Miss, Range
from .setting import BenchSetting

# pin levels in VDD: 0, 1/2 and 1 exact, denser between 0.3 and 0.7 VDD where the output transistors leave saturation
LEVELS_VDD = (-0.5, -0.2, 0.0, 0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5)
# the measured levels refined by a monotone cubic onto a uniform grid of this share of VDD, which holds every
# level: uniform, so that table2D's slope (for Newton) is the table's own (sources.CurrentTable.refined)
LEVEL_STEP_VDD = 0.05
TABLE_TRANSITIONS_NS = (0.02, 0.08, 0.45, 2.5)  # in every cell's and corner's index_1, spanning it about evenly in log
CSM_ROUNDS = 3  # rounds that add a table mid-way between two where the time shift misses there, a count
TMAX_S = 2e-12  # the table decks' largest time step
BEFORE_S = 100e-12  # kept before the related pin's 50% point
GRID_S = 0.25e-12  # the uniform grid the raw currents are resampled on before the dense-where-moving pick
KEEP_SHARE = 2e-3  # a time point is dropped where the line between its neighbours stays within this share of the table's largest current
SETTLED_SHARE = 1e-3  # the table ends once every level stays within this share of its settled current
WINDOW_BASE_S = 1.5e-9
TABLES_BYTES_LIMIT = 200_000  # committed while a cell and corner stays under this size
C_OUT_MAX_F = 30e-15
C_OUT_EVALUATIONS = 100  # lmfit's max_nfev, a count


class CsmError(Exception):
    pass


def levels_v(corner: Corner) -> tuple[float, ...]:
    return tuple(share * corner.vdd_v for share in LEVELS_VDD)


def table_window_s(transition_s: float) -> float:
    return WINDOW_BASE_S + transition_s / 0.6


def launches(cell: str, side: int = 0) -> list[driver.Launch]:
    """Every delay arc of the route-driving output, as the Thevenin fit launches them."""
    return driver_fit.launches(cell, side)


def data_file(transition_s: float, level: int) -> str:
    return f"i_{round(transition_s * 1e15)}fs_{level}.txt"


def table_body(launch: driver.Launch, transitions: list[float], levels: tuple[float, ...], vdd_v: float,
               first: int = 0) -> tuple[list[str], list[str]]:
    """(deck lines, data files) of one arc: per transition and level one transient with the output held by
    vhold, its current written with the time; `levels` are the table's levels from index `first` on."""
    lines = [".param slew=20p window=2n level=0",
             f"* {launch.arc}: {launch.related_pin}'s first edge at t1 = 0.8 ns + its ramp, then at t1 + k windows, "
             f"k = {', '.join(f'{k:g}' for k in launch.toggles)}"]
    lines += [f"v{pin.lower()} {pin} 0 pwl({driver._pwl(launch, pin, level, vdd_v)})" for pin, level in launch.start]
    # ngspice's branch current flows into the source's positive node: i(vhold) is what the cell delivers
    lines += [f"* {launch.output} held at a DC level; i(vhold) is the current the cell delivers into it",
              f"vhold {launch.output} 0 dc {{level}}", "", ".control", "set noaskquit", "set wr_singlescale",
              "option numdgt=9"]
    files = []
    for transition in transitions:
        window = table_window_s(transition)
        t1 = 0.8e-9 + transition / 0.6
        stop = t1 + (max(launch.toggles) + 1) * window
        for at, level in enumerate(levels, first):
            name = data_file(transition, at)
            lines += [f"* related-pin transition {transition * 1e12:.6g} ps, {launch.output} at {level:.6g} V",
                      f"alterparam slew = {driver._num(transition)}", f"alterparam window = {driver._num(window)}",
                      f"alterparam level = {driver._num(level)}", "reset",
                      f"tran {driver._num(TMAX_S)} {driver._num(stop)} 0 {driver._num(TMAX_S)}", f"wrdata {name} i(vhold)"]
            files.append(name)
    return lines + ["quit", ".endc"], files


LEVELS_PER_DECK = 5  # a table deck's levels: each (arc, transition) runs in decks of at most this many (a count)


def level_parts(count: int) -> list[range]:
    """The level indices 0 .. count - 1 in order, cut into runs of LEVELS_PER_DECK (the last one shorter)."""
    if count < 1:
        raise CsmError("no level to run")
    return [range(at, min(at + LEVELS_PER_DECK, count)) for at in range(0, count, LEVELS_PER_DECK)]


def table_decks(cell: str, corner: Corner, launch: driver.Launch, transition_s: float) -> list[Deck]:
    """The table decks of one arc at one transition, one a part of level_parts()."""
    bench = CellBench(cell_function(cell), corner, extracted_netlist(cell), TMAX_S)
    levels = levels_v(corner)
    cut = level_parts(len(levels))
    decks = []
    for number, part in enumerate(cut, 1):
        mine = tuple(levels[at] for at in part)
        body, files = table_body(launch, [transition_s], mine, corner.vdd_v, part.start)
        deck = bench.deck("lines.sp.j2", [], f"{cell} {launch.output} current tables, {launch.arc}, at {corner.name}, "
                          f"part {number} of {len(cut)}", transients=len(mine),
                          title=f"current tables of {cell} {launch.output}, {launch.arc}: the output held at levels "
                          f"{part.start} to {part.stop - 1} of {len(levels)} at {transition_s * 1e12:.6g} ps of "
                          f"{launch.related_pin}",
                          notes=[f"{launch.output} held by vhold, any other output open; times from {launch.related_pin}'s 50% point"],
                          body=body)
        deck.outputs = tuple(files)
        decks.append(deck)
    return decks


def read_data(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(times, values) of a wrdata file of one vector; a missing, short or garbled file is an error."""
    if not path.is_file():
        raise CsmError(f"{path}: the table deck wrote no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CsmError(f"{path}: line {number} is not two numbers: {line.strip()[:60]}") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise CsmError(f"{path}: line {number} is not two finite numbers: {line.strip()[:60]}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 10 or np.any(np.diff(data[:, 0]) < 0):
        raise CsmError(f"{path}: {len(data)} rows, or times that fall")
    return data[:, 0], data[:, 1]


def compress(grid_s: np.ndarray, current: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Keep the time points that a line between kept neighbours cannot replace within KEEP_SHARE of the
    largest current, over every level at once: dense only while a current moves. Then cut the table where
    every level has settled (SETTLED_SHARE of the largest current)."""
    scale = float(np.max(np.abs(current)))
    if scale == 0:
        raise CsmError("every current of the table is zero")
    moved = np.max(np.abs(current - current[:, -1:]), axis=0) > SETTLED_SHARE * scale
    last = int(np.nonzero(moved)[0][-1]) + 1 if np.any(moved) else 1
    last = min(last + 1, len(grid_s) - 1)
    grid_s, current = grid_s[: last + 1], current[:, : last + 1]
    keep, start = [0], 0
    while start < len(grid_s) - 1:
        end = start + 1
        while end + 1 < len(grid_s):
            span = slice(start, end + 2)
            u = (grid_s[span] - grid_s[start]) / (grid_s[end + 1] - grid_s[start])
            line = current[:, start:start + 1] * (1 - u) + current[:, end + 1:end + 2] * u
            if np.max(np.abs(line - current[:, span])) > KEEP_SHARE * scale:
                break
            end += 1
        keep.append(end)
        start = end
    return grid_s[keep], current[:, keep]


def table_from_runs(folders: list[Path], launch: driver.Launch, edge: str, transition_s: float, levels: tuple[float, ...],
                    holding_share: float = 0.01) -> CurrentTable:
    """The table of one output edge at one transition, from the decks' data files (`folders[i]` holds level
    i's): times from the related pin's 50% point of the launching toggle. The current at the table's first
    time must still be the holding current, else the table starts too late (an error)."""
    if len(folders) != len(levels):
        raise CsmError(f"{launch.arc} {edge} at {transition_s * 1e12:g} ps: {len(folders)} run folders for {len(levels)} levels")
    window = table_window_s(transition_s)
    event = 0.8e-9 + transition_s / 0.6 + launch.event(edge) * window
    start = -max(BEFORE_S, transition_s / 1.2 + 20e-12)
    stop = window - transition_s / 1.2 - 50e-12
    grid = np.arange(start, stop, GRID_S)
    rows, before = [], []
    for at, folder in enumerate(folders):
        times, current = read_data(folder / data_file(transition_s, at))
        if times[-1] < event + grid[-1]:
            raise CsmError(f"{folder / data_file(transition_s, at)}: ends at {times[-1]:.4g} s, before the table's {event + grid[-1]:.4g} s")
        rows.append(np.interp(event + grid, times, current))
        before.append(np.interp(event + start - 50e-12, times, current))
    current = np.array(rows)
    scale = float(np.max(np.abs(current)))
    if np.max(np.abs(current[:, 0] - np.array(before))) > holding_share * scale:
        raise CsmError(f"{launch.arc} {edge} at {transition_s * 1e12:g} ps: the current already moves at the table's first "
                       f"time, {start * 1e12:.4g} ps")
    kept_times, kept = compress(grid, current)
    return CurrentTable(tuple(float(t) for t in kept_times), tuple(levels), tuple(tuple(float(i) for i in row) for row in kept))


def tables_path(corner: str, cell: str, root: Path = models.MODELS) -> Path:
    return root / corner / f"{cell}.csm.json"


def table_json(table: CurrentTable) -> dict:
    """Times in ps to 0.01 ps, currents in uA to four significant digits."""
    return {"times_ps": [round(t * 1e12, 2) for t in table.times_s],
            "current_ua": [[float(f"{i * 1e6:.4g}") for i in row] for row in table.current_a]}


def table_of(data: dict, levels: tuple[float, ...], where: str) -> CurrentTable:
    try:
        return CurrentTable(tuple(t * 1e-12 for t in data["times_ps"]), levels,
                            tuple(tuple(i * 1e-6 for i in row) for row in data["current_ua"]))
    except (KeyError, TypeError, SourceError) as error:
        raise CsmError(f"{where}: {error}") from None


def write_tables(corner: str, cell: str, content: dict, root: Path = models.MODELS) -> tuple[Path, str, int]:
    """Write the tables file whole and atomically; (path, sha256 of its text, bytes)."""
    path = tables_path(corner, cell, root)
    body = json.dumps(content, separators=(",", ":"), sort_keys=True) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".tmp") as handle:
        handle.write(body)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, path)
    return path, hashlib.sha256(body.encode()).hexdigest(), len(body.encode())


@dataclass(frozen=True)
class Model:
    """A cell output's current-source driver at one corner: per arc (by related pin) and output edge, the
    tables over the related-pin transition, and C_out."""

    cell: str
    corner: str
    output: str
    c_out_f: float
    arcs: dict  # related pin -> {edge: TransitionTables}
    side: int = 0  # the clock side state of the launches (driver_fit.launches)

    def tables(self, related_pin: str, edge: str) -> TransitionTables:
        if not self.has(related_pin, edge):
            raise CsmError(f"{self.cell} at {self.corner}: no current table of the {edge} edge from {related_pin}")
        return self.arcs[related_pin][edge]

    ranges: tuple = ()  # domain.Range: what the model file leaves out

    def has(self, related_pin: str, edge: str) -> bool:
        return related_pin in self.arcs and edge in self.arcs[related_pin]

    def refusal(self, related_pin: str, edge: str, transition_s: float, load) -> Range | None:
        """The left-out range that holds this transition and load, or None where the model claims them."""
        return next((r for r in self.ranges if r.holds(related_pin, edge, transition_s / 1e-9, domain.load_ff(load))), None)

    def table_for(self, related_pin: str, edge: str, transition_s: float, load, where: str = "") -> CurrentTable:
        """The table at a transition for a load that the model claims; a point inside a left-out range is refused."""
        found = self.refusal(related_pin, edge, transition_s, load)
        if found is not None:
            raise CsmError(f"{where}: {self.cell} at {self.corner} leaves out {found.text()}")
        return self.tables(related_pin, edge).at(transition_s, where)


def parse_tables(data: dict, where: str) -> tuple[tuple[float, ...], dict]:
    """(levels, {related pin: {edge: TransitionTables}}) of a tables file's content; anything missing or
    garbled is an error naming `where`."""
    try:
        levels = tuple(float(v) for v in data["levels_v"])
        arcs = {}
        for arc in data["arcs"].values():
            edges = {}
            for edge, found in arc["edges"].items():
                step = LEVEL_STEP_VDD * float(data["vdd_v"])
                tables = tuple(table_of(t, levels, f"{where}: {arc['related_pin']} {edge}").refined(step) for t in found["tables"])
                transitions = tuple(t * 1e-9 for t in found["transitions_ns"])
                if len(tables) != len(transitions) or len(tables) < 2 or list(transitions) != sorted(set(transitions)):
                    raise CsmError(f"{where}: {arc['related_pin']} {edge}: {len(tables)} tables at transitions {transitions}")
                edges[edge] = TransitionTables(transitions, tables, float(found["start_level_v"]))
            arcs[arc["related_pin"]] = edges
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CsmError(f"{where}: garbled current tables ({error!r})") from None
    return levels, arcs


def load(corner: str, cell: str, root: Path = models.MODELS) -> Model:
    """The committed model: C_out from the model file's current_source section, the tables from their file,
    whose digest must equal the one the section names."""
    section = models.section(corner, cell, "current_source", root)
    path = tables_path(corner, cell, root)
    if not path.is_file():
        raise CsmError(f"{path}: no current tables (run `knetra fit-csm --cell {cell} --corner {corner}`)")
    text = path.read_text()
    if hashlib.sha256(text.encode()).hexdigest() != section.get("tables_sha256"):
        raise CsmError(f"{path}: its digest differs from the one in {models.path_of(corner, cell, root)} (rebuild both)")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CsmError(f"{path}: not JSON: {error}") from None
    _, arcs = parse_tables(data, str(path))
    c_out = section.get("c_out_f")
    if not (isinstance(c_out, (int, float)) and math.isfinite(c_out) and c_out >= 0):
        raise CsmError(f"{models.path_of(corner, cell, root)}: C_out {c_out!r}")
    where = models.path_of(corner, cell, root)
    if not isinstance(section.get("left_out_ranges"), list):
        raise CsmError(f"{where}: no left_out_ranges in its current_source section (rebuild it with knetra fit-csm)")
    try:
        ranges = tuple(domain.range_of(item, str(where)) for item in section["left_out_ranges"])
    except domain.DomainError as error:
        raise CsmError(str(error)) from None
    return Model(cell, corner, section["output"], float(c_out), arcs, driver_fit.side_of(section), ranges)


def start_level(edge: str, vdd_v: float) -> float:
    return 0.0 if edge == "rise" else vdd_v


def midway_ns(a_ns: float, b_ns: float) -> float:
    return round((a_ns + b_ns) / 2, 6)


class TableRuns:
    """The table decks of a cell's arcs at a corner, run on the pool and cached by content, and the stored
    form of each table (rounded as the file keeps it, refined in voltage)."""

    def __init__(self, cell: str, corner: Corner, arcs: list[driver.Launch]):
        self.cell, self.corner, self.arcs = cell, corner, arcs
        self.levels = levels_v(corner)
        self.results: dict[tuple[str, float], list[dict]] = {}

    def run(self, wanted: list[tuple[driver.Launch, float]]):
        todo = [(launch, t) for launch, t in dict.fromkeys(wanted) if (launch.arc, t) not in self.results]
        built = [table_decks(self.cell, self.corner, launch, t * 1e-9) for launch, t in todo]
        results = iter(run_decks([deck for decks in built for deck in decks]))
        for (launch, t), decks in zip(todo, built):
            self.results[(launch.arc, t)] = [next(results) for _ in decks]

    def raw(self, launch: driver.Launch, edge: str, transition_ns: float) -> CurrentTable:
        found = self.results[(launch.arc, transition_ns)]
        folders = [Path(result["folder"]) for result, part in zip(found, level_parts(len(self.levels))) for _ in part]
        return table_from_runs(folders, launch, edge, transition_ns * 1e-9, self.levels)

    def stored(self, launch: driver.Launch, edge: str, transition_ns: float) -> CurrentTable:
        return table_of(table_json(self.raw(launch, edge, transition_ns)), self.levels,
                        f"{launch.arc} {edge} {transition_ns:g} ns").refined(LEVEL_STEP_VDD * self.corner.vdd_v)


def time_shift_rows(runs: TableRuns, launch: driver.Launch, edge: str, a_ns: float, b_ns: float, m_ns: float,
                    loads: list) -> list[tuple[str, float, float, float]]:
    """(label, load fF, model s, reference s) of the pin's delay and slew on each load at m_ns: the tables at
    a_ns and b_ns shifted there, against the table run at m_ns itself."""
    vdd, start = runs.corner.vdd_v, start_level(edge, runs.corner.vdd_v)
    shifted = TransitionTables((a_ns * 1e-9, b_ns * 1e-9), (runs.stored(launch, edge, a_ns), runs.stored(launch, edge, b_ns)),
                               start).at(m_ns * 1e-9)
    direct = runs.stored(launch, edge, m_ns)
    rows, cases = [], []
    for load in loads:
        name = f"{load.name}, {edge}, {m_ns:g} ns"
        cases += [(shifted, CHECK_C_OUT_F, load, vdd, edge, name), (direct, CHECK_C_OUT_F, load, vdd, edge, name)]
    figures = predict_all(cases)
    for at, load in enumerate(loads):
        model, run = figures[2 * at], figures[2 * at + 1]
        rows += [(f"{load.name} delay", domain.load_ff(load), model.pin_delay_s, run.pin_delay_s),
                 (f"{load.name} slew", domain.load_ff(load), model.pin_slew_s, run.pin_slew_s)]
    return rows


def over_bound(model_s: float, reference_s: float) -> float:
    return abs(model_s - reference_s) / driver.bound_s(reference_s)


def refine_transitions(runs: TableRuns, loads: list) -> tuple[dict[str, list[float]], list[dict], list[Miss], list[Range]]:
    """Each arc's table transitions (ns), refined: every interval is checked mid-way (the time shift of its two
    tables against the table run there, on the lumped design loads); where an edge misses, the mid-way run
    becomes a table and both halves are checked in the next round, for CSM_ROUNDS rounds. An interval that
    still misses in the round after the last is left out (a domain.Range per edge, on the loads up to the
    next design load above the heaviest that missed). Returns (transitions by arc, the check records, the
    misses, the ranges)."""
    grid = {launch.arc: list(TABLE_TRANSITIONS_NS) for launch in runs.arcs}
    runs.run([(launch, t) for launch in runs.arcs for t in TABLE_TRANSITIONS_NS])
    intervals = {launch.arc: list(zip(TABLE_TRANSITIONS_NS, TABLE_TRANSITIONS_NS[1:])) for launch in runs.arcs}
    loads_ff = sorted(domain.load_ff(load) for load in loads)
    records, found, ranges = [], [], []
    for round_number in range(1, CSM_ROUNDS + 2):
        checks = [(launch, a, b, midway_ns(a, b)) for launch in runs.arcs for a, b in intervals[launch.arc]]
        if not checks:
            break
        runs.run([(launch, m) for launch, _, _, m in checks])
        intervals = {launch.arc: [] for launch in runs.arcs}
        for launch, a, b, m in checks:
            record = {"round": round_number, "arc": launch.arc, "related_pin": launch.related_pin, "interval_ns": [a, b],
                      "transition_ns": m, "edges": {}}
            missed = {}
            for edge in launch.edges:
                rows = time_shift_rows(runs, launch, edge, a, b, m, loads)
                worst, point, count = driver.worst_over_bound([(label, model, reference) for label, _, model, reference in rows])
                record["edges"][edge] = {"worst_over_bound": worst, "point": point, "points": count}
                over = [Miss("time shift", launch.related_pin, edge, m, c_ff, over_bound(model, reference), label)
                        for label, c_ff, model, reference in rows if over_bound(model, reference) > 1]
                if over:
                    missed[edge] = over
            if missed and round_number <= CSM_ROUNDS:
                grid[launch.arc].append(m)
                intervals[launch.arc] += [(a, m), (m, b)]
                record["outcome"] = "table added"
            elif missed:
                record["outcome"] = "left out"
                for edge, over in missed.items():
                    found += over
                    ranges.append(domain.enclosing("time shift", launch.related_pin, edge, over, [a, b], loads_ff))
            else:
                record["outcome"] = "passes"
            records.append(record)
    return {arc: sorted(values) for arc, values in grid.items()}, records, found, ranges


def build_tables(runs: TableRuns, grid: dict[str, list[float]]) -> dict:
    """The tables file's content: each arc's edges at its refined transitions."""
    corner = runs.corner
    content = {"cell": runs.cell, "corner": corner.name, "output": runs.arcs[0].output, "vdd_v": corner.vdd_v,
               "levels_v": list(runs.levels),
               "comment": f"Generated by `knetra fit-csm --cell {runs.cell} --corner {corner.name}` (knetra/drivers/csm.py) "
                          "from Knetra's own ngspice runs; do not edit.", "arcs": {}}
    for launch in runs.arcs:
        edges = {}
        for edge in launch.edges:
            edges[edge] = {"start_level_v": start_level(edge, corner.vdd_v), "transitions_ns": list(grid[launch.arc]),
                           "tables": [table_json(runs.raw(launch, edge, t)) for t in grid[launch.arc]]}
        content["arcs"][launch.arc] = {"related_pin": launch.related_pin, "edges": edges}
    return content


def load_circuit(load, c_out_f: float, name: str):
    """(circuit, far node) of a load on the pin: C_out and the load's own capacitance at the pin, then series R
    into C, or a line in its sections (behind its via stack) with its far capacitance."""
    nodes, resistors, capacitors = ["pin"], [], [("pin", "0", c_out_f + load.c_pin_f)]
    if load.r_series_ohm > 0 and load.r_line_ohm == 0:
        nodes.append("far")
        resistors.append(("pin", "far", load.r_series_ohm))
        capacitors.append(("far", "0", load.c_far_f))
        return network.build(name, nodes, resistors, capacitors), "far"
    previous = "pin"
    for at in range(load.segments if load.r_line_ohm > 0 else 0):
        node = f"n{at + 1}"
        nodes.append(node)
        resistors.append((previous, node, load.r_line_ohm / load.segments + (load.r_series_ohm if at == 0 else 0.0)))
        capacitors.append((node, "0", load.c_line_f / load.segments))
        previous = node
    if previous != "pin":
        capacitors.append((previous, "0", load.c_far_f))
    return network.build(name, nodes, resistors, capacitors), previous


@dataclass(frozen=True)
class Figures:
    pin_delay_s: float
    pin_slew_s: float
    far_delay_s: float
    far_slew_s: float


def predict(table: CurrentTable, c_out_f: float, load, vdd_v: float, edge: str, name: str) -> Figures:
    """The pin's and the far end's 50% point (from the related pin's 50% point) and 20-80% slew, last crossings."""
    circuit, far = load_circuit(load, c_out_f, name)
    solution = network.solve(circuit, [TableSource("pin", table, 0.0)])
    pin = solution.delay_and_slew("pin", edge, vdd_v, 0.0)
    far_figures = solution.delay_and_slew(far, edge, vdd_v, 0.0) if far != "pin" else pin
    return Figures(pin[0], pin[1], far_figures[0], far_figures[1])


def _predict_case(case: tuple) -> Figures:
    return predict(*case)


def predict_all(cases: list[tuple]) -> list[Figures]:
    """predict() of each (table, c_out_f, load, vdd_v, edge, name), in order, on a pool of KNETRA_JOBS
    processes; the first failure is raised."""
    if len(cases) < 2:
        return [predict(*case) for case in cases]
    workers = min(jobs(), len(cases))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_predict_case, cases, chunksize=max(1, len(cases) // (4 * workers))))


def c_out_points(points: list[driver.Point], values: dict, transitions_s: list[float]) -> list[tuple[driver.Point, str, float, float]]:
    """(point, edge, delay, slew) of every lumped design point at a table transition."""
    found = []
    for point in points:
        if not point.load.lumped or not any(math.isclose(point.transition_s, t, rel_tol=1e-9) for t in transitions_s):
            continue
        for edge in ("rise", "fall"):
            key = f"{point.name}_{edge}_pin"
            if f"{key}_delay_s" not in values:
                raise CsmError(f"the design deck gave no {key}_delay_s ({point.load.name})")
            found.append((point, edge, values[f"{key}_delay_s"], values[f"{key}_slew_s"]))
    if not found:
        raise CsmError("no lumped design point at a table transition")
    return found


def c_out_residuals(c_out_f: float, tables: dict, points, vdd_v: float) -> np.ndarray:
    """(model - ngspice) / bound of the pin's delay and slew at every point; tables[edge] is TransitionTables."""
    cases = [(tables[edge].at(point.transition_s), c_out_f, point.load, vdd_v, edge,
              f"{point.load.name}, {edge}, {point.transition_s * 1e12:g} ps") for point, edge, _, _ in points]
    found = []
    for (_, _, delay, slew), model in zip(points, predict_all(cases)):
        found += [(model.pin_delay_s - delay) / driver.bound_s(delay), (model.pin_slew_s - slew) / driver.bound_s(slew)]
    return np.array(found)


def fit_c_out(tables: dict, points, vdd_v: float) -> dict:
    """C_out by lmfit (least squares, bounded, a fixed start, max_nfev a count) on the lumped design loads."""
    params = lmfit.Parameters()
    params.add("c_out_ff", value=2.5, min=0.0, max=C_OUT_MAX_F * 1e15)
    result = lmfit.minimize(lambda p: c_out_residuals(p["c_out_ff"].value * 1e-15, tables, points, vdd_v), params,
                            method="least_squares", max_nfev=C_OUT_EVALUATIONS, diff_step=1e-2)
    c_out = result.params["c_out_ff"].value * 1e-15
    errors = c_out_residuals(c_out, tables, points, vdd_v)
    return {"c_out_f": c_out, "fit_points": len(points), "fit_evaluations": result.nfev,
            "fit_worst_over_bound": float(np.max(np.abs(errors))), "fit_rms_over_bound": float(np.sqrt(np.mean(errors ** 2)))}


QUANTITIES = {"pin_arrival": "pin_delay_s", "far_arrival": "far_delay_s", "far_slew": "far_slew_s"}


CHECK_C_OUT_F = 2.5e-15  # the interpolation check compares two tables on one network; any C_out near the fitted one serves


def heldout_references(cell: str, corner: Corner, arcs: list[driver.Launch]) -> list[dict]:
    """The transistor netlist on the Thevenin bench's held-out points, merged per arc (the Thevenin fit's
    held-out check runs the same decks, cached by content)."""
    return driver_fit.heldout_runs(cell, corner, arcs)


def design_check(model: Model, corner: Corner, launch: driver.Launch, points: list[driver.Point], values: dict,
                 check: str) -> tuple[dict, list[Miss], list[str]]:
    """Knetra's solver on the model against the transistor netlist at points of one arc: per edge and quantity
    the worst over the bound with its point, the misses, and the points not judged because the model file
    leaves them out."""
    found, over, skipped = {}, [], []
    for edge in launch.edges:
        if not model.has(launch.related_pin, edge):
            continue
        rows = {quantity: [] for quantity in QUANTITIES}
        judged, cases = [], []
        for point in points:
            label = f"{launch.related_pin}: {point.load.name}, {point.transition_s * 1e12:g} ps"
            if model.refusal(launch.related_pin, edge, point.transition_s, point.load) is not None:
                skipped.append(f"{edge} {label}")
                continue
            table = model.table_for(launch.related_pin, edge, point.transition_s, point.load, label)
            judged.append((point, label))
            cases.append((table, model.c_out_f, point.load, corner.vdd_v, edge, label))
        for (point, label), figures in zip(judged, predict_all(cases)):
            for quantity, key in QUANTITIES.items():
                reference = values[f"{point.name}_{edge}_{key}"]
                rows[quantity].append((label, getattr(figures, key), reference))
                if over_bound(getattr(figures, key), reference) > 1:
                    over.append(Miss(check, launch.related_pin, edge, point.transition_s / 1e-9, domain.load_ff(point.load),
                                     over_bound(getattr(figures, key), reference), f"{label} {quantity}"))
        found[edge] = {quantity: dict(zip(("worst_over_bound", "point", "points"), driver.worst_over_bound(values)))
                       for quantity, values in rows.items() if values}
    return found, over, skipped


def heldout_check(model: Model, corner: Corner, arcs: list[driver.Launch], references: list[dict]) -> tuple[dict, list[Miss], list[str]]:
    """Per arc (by its name), edge and quantity, the worst error over the bound of Knetra's solver against the
    transistor netlist on the held-out points that the model claims, with its point; the misses; the points
    left out."""
    found, over, skipped = {}, [], []
    for launch, reference in zip(arcs, references):
        found[launch.arc], more, left = design_check(model, corner, launch, driver_fit.heldout_points(corner), reference["values"], "held out")
        over += more
        skipped += left
    return found, over, skipped


def misses(heldout: dict) -> dict:
    """The arcs and edges of a held-out check with a quantity over the bound: {arc: {edge: {quantity: found}}}."""
    found = {}
    for arc, edges in heldout.items():
        for edge, quantities in edges.items():
            over = {quantity: q for quantity, q in quantities.items() if q["worst_over_bound"] > 1}
            if over:
                found.setdefault(arc, {})[edge] = over
    return found


def pair_check(cell: str, corner: Corner, model: Model, root: Path) -> dict:
    """The coupled pair (the cell beside pair.NEIGHBOUR, four modes, the victim rising and falling) through
    Knetra's solver against the transistor pair with the kit's model cards, in the sign-off bench's own
    decks: per mode and victim edge the worst quantity over the bound, with its point. The neighbour's model
    is the committed one, or this one for the neighbour itself."""
    netlist = extracted_netlist(cell)
    header = "\n".join([f"* {corner.name}", *header_lines(corner), ".option seed=1", f".temp {corner.temp_c:g}",
                        f".param vdd={corner.vdd_v:g}"]) + "\n"
    setting = BenchSetting(Path("."), corner, header, netlist.text, cell, netlist.ports)
    neighbour = model if cell == pair.NEIGHBOUR else load(corner.name, pair.NEIGHBOUR, root)
    neighbour_netlist = netlist if cell == pair.NEIGHBOUR else extracted_netlist(pair.NEIGHBOUR)
    line = pair.line_values(corner)
    if not all(m.has(pair.clock_pin(m), edge) for m in (model, neighbour) for edge in ("rise", "fall")):
        return {}
    decks = []
    for mode in pair.MODES:
        body, names, instances, others = pair.pair_reference_body(setting, model, neighbour, neighbour_netlist, mode, line)
        decks.append(setting.deck(f"{cell} pair, {mode}", body, names, f"{cell} csm pair check {mode} {corner.name}", 2,
                                  instances=instances, others=others))
    found = {}
    for mode, result in zip(pair.MODES, run_decks(decks)):
        for edge, _ in pair.EVENTS:
            solved = pair.pair_solve(model, neighbour, line, mode, edge, corner.vdd_v)
            rows = [(f"pair {mode}, victim {edge}, {quantity}", solved[key], result["values"][f"p_{mode}_{edge}_{key}"])
                    for quantity, key in QUANTITIES.items()]
            worst, point, count = driver.worst_over_bound(rows)
            found.setdefault(mode, {})[edge] = {"worst_over_bound": worst, "point": point, "points": count,
                                                "run": result["key"]}
    return found


def slow_input_ranges(model: Model, corner: Corner, arcs: list[driver.Launch], design: dict) -> tuple[dict, list[Miss], list[Range]]:
    """The model against the transistor netlist on every design point of every arc (each Liberty transition,
    lumped and RC loads): per arc and edge one range holding every miss, reaching to the nearest passing
    transitions and the next heavier design load. Returns (the check by arc, the misses, the ranges)."""
    found, over, ranges = {}, [], []
    for launch in arcs:
        points, result = design[launch.arc]
        found[launch.arc], more, _ = design_check(model, corner, launch, points, result["values"], "design loads")
        over += more
        transitions_ns = sorted({point.transition_s / 1e-9 for point in points})
        loads_ff = sorted({domain.load_ff(point.load) for point in points})
        for edge in launch.edges:
            mine = [m for m in more if m.edge == edge]
            if mine:
                ranges.append(domain.enclosing("design loads", launch.related_pin, edge, mine, transitions_ns, loads_ff))
    return found, over, ranges


def write(cell: str, corner_name: str, root: Path = models.MODELS) -> tuple[Path, dict]:
    """Build and refine the tables, fit C_out, check the design and held-out loads and the pair, leave out
    what misses, and write the tables file and the model file's current_source section."""
    corner = corner_by_name(LIMITS, corner_name)
    side, probe = driver_fit.slowest_side(cell, corner)
    launch_list = launches(cell, side)
    first = launch_list[0]
    design = {launch.arc: found for launch, found in zip(launch_list, driver_fit.design_runs(cell, corner, launch_list))}
    lumped = [load for load in driver_fit.design_lumped(corner)]
    runs = TableRuns(cell, corner, launch_list)
    grid, shift_records, shift_misses, ranges = refine_transitions(runs, lumped)
    content = build_tables(runs, grid)
    _, arcs = parse_tables(content, "the built tables")
    table_points = c_out_points(design[first.arc][0], design[first.arc][1]["values"], [t * 1e-9 for t in TABLE_TRANSITIONS_NS])
    # C_out on the design points the time shift keeps, then again on those the first design check keeps
    fitted = fit_c_out(arcs[first.related_pin], _claimed(table_points, first.related_pin, ranges), corner.vdd_v)
    model = Model(cell, corner_name, content["output"], fitted["c_out_f"], arcs, side, tuple(ranges))
    _, _, first_ranges = slow_input_ranges(model, corner, launch_list, design)
    fitted = fit_c_out(arcs[first.related_pin], _claimed(table_points, first.related_pin, ranges + first_ranges), corner.vdd_v)
    model = Model(cell, corner_name, content["output"], fitted["c_out_f"], arcs, side, tuple(ranges))
    design_found, design_misses, design_ranges = slow_input_ranges(model, corner, launch_list, design)
    ranges = ranges + design_ranges
    model = Model(cell, corner_name, content["output"], fitted["c_out_f"], arcs, side, tuple(ranges))
    references = heldout_references(cell, corner, launch_list)
    heldout, heldout_misses, heldout_skipped = heldout_check(model, corner, launch_list, references)
    left_out = misses(heldout)
    for arc, edges in left_out.items():
        for edge in edges:
            del content["arcs"][arc]["edges"][edge]
    _, kept = parse_tables(content, "the kept tables")
    pairs = pair_check(cell, corner, Model(cell, corner_name, content["output"], fitted["c_out_f"], kept, side, tuple(ranges)), root)
    pair_left_out = {mode: {edge: found for edge, found in edges.items() if found["worst_over_bound"] > 1}
                     for mode, edges in pairs.items()}
    pair_left_out = {mode: edges for mode, edges in pair_left_out.items() if edges}
    path, digest, size = write_tables(corner_name, cell, content, root)
    levels = content["levels_v"]
    results = [result for found in runs.results.values() for result in found]
    section = dict(fitted, output=content["output"], arcs=[launch.arc for launch in launch_list], span_v=[levels[0], levels[-1]],
                   clock_side=driver_fit.side_note(cell, side, probe),
                   levels=len(levels), table_transitions_ns={arc: values for arc, values in grid.items()}, tables_file=path.name,
                   tables_sha256=digest, tables_bytes=size, committed=size < TABLES_BYTES_LIMIT,
                   table_runs=[result["key"] for result in results], design_runs=[key for a in design for key in design[a][1]["keys"]],
                   heldout_runs=[key for result in references for key in result["keys"]],
                   transients=sum(result["transients"] for result in results),
                   time_shift_checks=shift_records, design_check=design_found, heldout_check=heldout,
                   heldout_not_judged=heldout_skipped,
                   misses=[m.json() for m in shift_misses + design_misses + heldout_misses],
                   left_out_ranges=[r.json() for r in ranges],
                   left_out=left_out, left_out_edges=[{"related_pin": launch.related_pin, "edge": edge} for launch in launch_list
                                                      for edge in left_out.get(launch.arc, {})],
                   pair_check=pairs, pair_left_out=pair_left_out, pair_neighbour=pair.NEIGHBOUR)
    models.write_section(corner_name, cell, "current_source", section,
                         f"knetra fit-csm --cell {cell} --corner {corner_name} (knetra/drivers/csm.py)", root)
    return path, section


def _claimed(points, related_pin: str, ranges: list[Range]) -> list:
    return [p for p in points if not any(r.holds(related_pin, p[1], p[0].transition_s / 1e-9, domain.load_ff(p[0].load)) for r in ranges)]


def plan(cell: str) -> int:
    """Transient runs of the current-source tables per corner before refinement, stated before they run: every
    arc's deck at each starting table transition and its mid-way checks, every level. Each refinement round
    adds two mid-way checks for each table it adds."""
    intervals = len(TABLE_TRANSITIONS_NS) - 1
    return len(LEVELS_VDD) * (len(TABLE_TRANSITIONS_NS) + intervals) * len(launches(cell)) + probe_runs(cell)


def probe_runs(cell: str) -> int:
    """The clock side-state probe's transients (driver_fit.slowest_side): one per side state, where there are
    several."""
    function = cell_function(cell)
    if not function.ff:
        return 0
    sides = len(flop.clock_sides(flop.pins_of(CellBench(function, None, None, 0.0))))
    return sides if sides > 1 else 0
