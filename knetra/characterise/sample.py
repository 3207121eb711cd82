"""CI's fresh sample: some groups of a committed library re-characterised on its own grids, with no
refinement, and written as a whole library beside it; every other group is carried over from the
committed file. The log says which groups were rebuilt and which carried."""
from __future__ import annotations

import copy
from pathlib import Path

from ..kit.cells import cell_function, literal
from ..kit.corners import LIMITS, corner_by_name
from ..liberty import writer
from ..liberty.model import Cell
from ..liberty.reader import read
from . import cell as cellchar
from . import constraints
from .bench import extracted_netlist
from .constraint_proof import committed_lead_ups

# one delay family (the clock's four tables of Q and Q_N), one setup and one hold table (the smaller hold
# table, fall_constraint), the pin capacitances; each search starts from the committed value's lattice interval
SAMPLE = ["clock", "setup:rise", "hold:fall", "capacitance"]


def grids_of(cell: Cell) -> cellchar.Grids:
    """The index values of a committed cell's tables, by family: the clock's (a flip-flop's clock arcs, a
    latch's opening edge, a clock gate's clock through to its output), a latch's data pins', the clear
    pin's and the preset pin's (by related pin), and the constraints'."""
    grids = cellchar.Grids()
    function = cell_function(cell.name)
    state = function.state
    async_pin = {literal(expression)[0]: family for family, expression in (("clear", state.clear), ("preset", state.preset)) if expression}
    for pin in cell.pins:
        for timing in pin.timings:
            for table in timing.tables.values():
                if timing.timing_type.endswith("_edge") or (timing.timing_type == "combinational" and timing.related_pin == function.clock):
                    grids.clock_slew_ns, grids.clock_load_pf = table.index_1, table.index_2
                elif timing.timing_type == "combinational":
                    grids.data_slew_ns, grids.data_load_pf = table.index_1, table.index_2
                elif timing.timing_type in ("clear", "preset"):
                    family = async_pin[timing.related_pin]
                    setattr(grids, f"{family}_slew_ns", table.index_1)
                    setattr(grids, f"{family}_load_pf", table.index_2)
                elif timing.timing_type.startswith(("setup", "hold", "recovery", "removal")) or timing.timing_type == "min_pulse_width":
                    edge = "rise" if table is timing.tables.get("rise_constraint") else "fall"
                    index = [table.index_1] + ([] if table.index_2 is None else [table.index_2])
                    if index != [grids.constraint_ns] * len(index):
                        grids.constraint_tables[f"{pin.name}:{timing.timing_type}:{edge}"] = index
                    grids.committed_constraints[f"{pin.name}:{timing.timing_type}:{edge}"] = table.values
    return grids


def sample_plan(function, grids: cellchar.Grids, timestep_tests: int = 1) -> int:
    """Transient runs of the sample where every search finds its committed value again: the time-step
    test, the clock-to-output grid points (no centres, no refinement), for each sampled constraint table
    the two ends of the committed value's lattice interval at each grid point and side state (from the lead-up
    that set it), one run of each other distinct lead-up there, and a far run per related_pin_transition, side
    state and distinct lead-up, the pin-charge decks. A search whose interval does not straddle the value
    widens, and its deck prints the runs it added; a lead-up that fails its one run is searched."""
    whole = cellchar.plan(function, grids, timestep_tests, centres=False)
    bench = cellchar.CellBench(function, cellchar.PLAN_CORNER, None, 0.0)
    p = cellchar.flop.pins_of(bench)
    searches = 0
    for spec in constraints.specs(function):
        if spec.group not in SAMPLE:
            continue
        index_1, index_2 = constraints.start_index(grids, spec)
        points = constraints.points_of(index_1, index_2)
        searcher = constraints.Searcher(bench, None, cellchar.flop, p, spec, 0.0)
        for at in range(len(searcher.sides())):
            lead_ups = len(searcher.lead_ups(points[0], at))
            far = 0 if spec.kind == "removal" else len(index_1) * lead_ups
            searches += (2 + lead_ups - 1) * len(points) + far
    return whole.timestep_runs + whole.clock_runs + searches + whole.charge_runs


def rebuild(cell: str, corner_name: str, committed: str | None = None, out: str | None = None) -> Path:
    corner = corner_by_name(LIMITS, corner_name)
    committed = Path(committed or f"lib/{corner.name}/{cell}.lib")
    out = Path(out or f"build/rebuilt/{corner.name}/{cell}.lib")
    library = read(committed)
    old = library.cells[0]
    function = cell_function(old.name)
    netlist = extracted_netlist(old.name)
    grids = grids_of(old)
    lead_ups = committed_lead_ups(committed)
    for key in grids.committed_constraints:
        if key not in lead_ups:
            raise cellchar.RunError(f"{committed}: its summary records no lead-up of {key}")
        grids.committed_lead_ups[key] = lead_ups[key]["set_by"]
    print(f"sample of {old.name} at {corner.name}: {sample_plan(function, grids)} transient runs "
          "(one time-step test; more if the step must be halved)", flush=True)
    fresh, summary = cellchar.characterise(function, corner, netlist, copy.deepcopy(grids), refine=False, only=set(SAMPLE))
    new = fresh.cells[0]
    rebuilt, carried = [], []
    merged = copy.deepcopy(old)
    for pin in merged.pins:
        fresh_pin = new.pin(pin.name)
        if "capacitance" in SAMPLE and pin.direction == "input":
            pin.capacitance_pf, pin.rise_capacitance_pf, pin.fall_capacitance_pf = (
                fresh_pin.capacitance_pf, fresh_pin.rise_capacitance_pf, fresh_pin.fall_capacitance_pf)
            rebuilt.append(f"pin {pin.name} capacitance, rise_capacitance, fall_capacitance")
        for timing in pin.timings:
            match = [t for t in fresh_pin.timings if t.key() == timing.key()]
            for name in list(timing.tables):
                if match and name in match[0].tables:
                    if match[0].tables[name].shape() != timing.tables[name].shape():
                        raise cellchar.RunError(f"{committed}: {pin.name} {timing.timing_type} {name} changed shape")
                    timing.tables[name] = match[0].tables[name]
                    rebuilt.append(f"pin {pin.name} {timing.timing_type} related {timing.related_pin} {name}")
                else:
                    carried.append(f"pin {pin.name} {timing.timing_type} related {timing.related_pin} {name}")
    library.cells = [merged]
    library.comment = [f"CI's fresh sample of {old.name} at {corner.name}: the groups listed below re-characterised by",
                       f"`knetra sample --cell {old.name} --corner {corner.name}` on the committed grids ({summary['transients']} transient runs,",
                       f"time step {summary['tmax_s'] * 1e12:.4g} ps; each constraint search started from the committed value's lattice",
                       "interval, from the lead-up that set it, and widened where its ends did not straddle the value, each other",
                       f"distinct lead-up run once at what it found); the others carried over from {committed}."]
    library.comment += [f"rebuilt: {line}" for line in rebuilt] + [f"carried: {line}" for line in carried]
    writer.write(library, out)
    log = out.with_suffix(".log")
    log.write_text("\n".join(library.comment) + "\n")
    print(f"wrote {out} and {log}: {len(rebuilt)} groups rebuilt, {len(carried)} carried, {summary['transients']} transient runs")
    return out

