from __future__ import annotations

import copy
import hashlib
import json
import os
import resource
import subprocess
import time
from pathlib import Path

from ..kit.cells import cell_function
from ..kit.corners import LIMITS, corner_by_name
from ..liberty import writer
from ..liberty.reader import read
from ..spice.runner import jobs
from . import cell as cellchar
from . import constraints, flop, grid
from .bench import extracted_netlist
from .sample import grids_of


def seeds_of(cell) -> dict[str, dict]:
    """{table key: {point: value (ns)}} of every constraint table of a read Liberty cell."""
    from . import constraint_proof
    return {spec.key: constraints.committed_points(spec.key, table.index_1, table.index_2, table.values)
            for spec, table in constraint_proof.committed_tables(cell)}


DELAY_FAMILIES = ("clock", "clear", "preset")


def loading_line(max_load_pf: float) -> str:
    """The header's statement of a flip-flop's output loads in its delay and transition tables."""
    return (f"Each output's delay and transition tables hold the middle of its figures with the other output open and at "
            f"its max_capacitance ({max_load_pf:g} pF), so that they hold for any load on the other output between the two.")


def characterise_cell(cell: str, corner_name: str, netlist_path: str | None = None, out: str | None = None,
                      constraints_only: bool = False, seed: str | None = None, delays_only: bool = False) -> tuple[Path, dict]:
    """One cell at one corner into its whole Liberty and the summary beside it. `seed`: a committed library
    whose constraint values start the searches at its grid points (a search from a start finds the lattice
    point that a full search finds, so no value moves). `constraints_only`: the constraint tables alone are
    characterised; every other group is carried over from the library at `out` as it stands. `delays_only`: the
    delay and transition tables alone, on the starting grids and refined; the constraint and capacitance groups,
    with their records in the summary beside the library, are carried over."""
    function, corner = cell_function(cell), corner_by_name(LIMITS, corner_name)
    netlist = extracted_netlist(cell, netlist_path)
    path = Path(out or f"lib/{corner.name}/{cell}.lib")
    if constraints_only and delays_only:
        raise cellchar.RunError("--constraints-only and --delays-only: one of them")
    carrying = constraints_only or delays_only
    if carrying and not function.ff:
        raise cellchar.RunError(f"{cell}: --constraints-only and --delays-only take a flip-flop, whose constraint tables are "
                                "refined and proven and recorded in the summary beside its library")
    carried = read(path) if carrying else None
    from .constraint_proof import summary_of
    carried_summary = _summary(summary_of(path)) if delays_only else None
    grids = cellchar.Grids()
    only = None
    if constraints_only:
        committed = grids_of(carried.cells[0])
        grids.clock_slew_ns, grids.clock_load_pf = committed.clock_slew_ns, committed.clock_load_pf
        only = {spec.group for spec in constraints.specs(function)}
    elif delays_only:
        only = set(DELAY_FAMILIES)
    seeds = seeds_of(read(Path(seed)).cells[0]) if seed else None
    stated = cellchar.plan(function, cellchar.Grids())
    part = "; constraint tables alone" if constraints_only else "; delay and transition tables alone" if delays_only else ""
    count = (stated.timestep_runs + stated.constraint_runs + stated.pulse_runs if constraints_only
             else stated.timestep_runs + stated.clock_runs + stated.clear_runs if delays_only else stated.total)
    print(f"{cell} {corner.name}: {count} transient runs on the starting grids "
          f"(before refinement; each refinement round adds its new points and centres)"
          + part + (f"; searches started from {seed}" if seed else ""), flush=True)
    started = time.process_time(), time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    library, summary = cellchar.characterise(function, corner, netlist, grids, only=only, seeds=seeds)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary["cpu_s_ngspice_run_here"] = (children.ru_utime + children.ru_stime) - (started[2].ru_utime + started[2].ru_stime)
    digest = hashlib.sha256(netlist.text.encode()).hexdigest()[:16]
    command = (f"knetra characterise --cell {cell} --corner {corner.name}" + (" --constraints-only" if constraints_only else "")
               + (" --delays-only" if delays_only else "") + (f" --seed {seed}" if seed else ""))
    carried_lines = []
    if constraints_only:
        library = _carry(carried, library, path, _is_constraint)
        summary["carried_from"] = {"library": str(path), "commit": _commit_of(path)}
        summary["grids"] = dict(grids_of(library.cells[0]).__dict__, constraint_tables=summary["grids"]["constraint_tables"],
                                committed_constraints={}, committed_lead_ups={})
        runs = (f"{summary['transients']} transient runs (the constraint tables alone, with the time-step test; "
                f"{stated.constraint_runs + stated.pulse_runs} by their run plan on the starting grids, before refinement)")
        carried_lines = [f"Delay, transition and capacitance groups carried over as they stood in {path} at commit "
                         f"{summary['carried_from']['commit']}, not simulated by this command."] + [
            f"Carried: {line}" for line in _lines_on(carried.comment, function, delays=True)]
    elif delays_only:
        library = _carry(carried, library, path, lambda pin, timing: pin.direction == "output")
        # the run that made the constraint groups: the carried library's own, or the one it carried them from
        again = carried_summary.get("simulated") == "delay tables"
        made = carried_summary["carried_from"] if again else carried_summary
        summary["carried_from"] = {"library": str(path), "commit": made["commit"] if again else _commit_of(path),
                                   "groups": "constraint and capacitance", "command": made.get("command"),
                                   "transients": made["transients"]}
        summary["simulated"] = "delay tables"
        summary["grids"] = dict(grids_of(library.cells[0]).__dict__, constraint_tables=carried_summary["grids"].get("constraint_tables", {}),
                                committed_constraints={}, committed_lead_ups={})
        summary["constraint_proofs"] = carried_summary["constraint_proofs"]
        summary["constraint_lead_ups"] = carried_summary["constraint_lead_ups"]
        runs = (f"{summary['transients']} transient runs (the delay and transition tables alone, with the time-step test; "
                f"{count} by their run plan on the starting grids, before refinement)")
        made_by = f" (made by `{made['command']}`)" if made.get("command") else ""
        carried_lines = [f"Constraint and capacitance groups carried over as they stood in {path} at commit "
                         f"{summary['carried_from']['commit']}{made_by}, not simulated by this command; their lines of that "
                         "library's header follow."] + [
            f"Carried: {line}" for line in _lines_on(carried.comment, function, delays=False)]
    else:
        final = cellchar.plan(function, cellchar.Grids(**summary["grids"]), len(summary["timestep_history"]))
        runs = f"{summary['transients']} transient runs ({final.total} by the run plan for these grids)"
    constraint_lines = ([f"Constraint searches bisect to a bracket of {flop.RESOLUTION_S * 1e12:g} ps or narrower (at least {flop.SEARCH_STEPS} steps); "
                         "each setup and hold value is the largest over the side states and the distinct lead-ups to the race (the search's, "
                         "clocked, settled), the lead-up that set each point in the summary beside this file; each constraint table is "
                         "refined where a grid-cell centre or its last-interval point misses 5% or 2 ps (at most "
                         f"{grid.MAX_ROUNDS} rounds), proven at every centre and at one point in the last interval, and left out where it misses."]
                        if function.ff and not delays_only else [])
    library.comment = [
        f"{cell} at {corner.name} ({corner.section}, {corner.vdd_v:g} V, {corner.temp_c:g} C).",
        f"Generated by `{command}` (knetra/characterise/cell.py,",
        "knetra/liberty/writer.py) from Knetra's own ngspice runs; do not edit: rerun the command.",
        f"Netlist: build/extracted/{cell}.spice from `signoff extract` (sha256 {digest}...).",
        f"Maximum time step {summary['tmax_s'] * 1e12:.4g} ps by the halving test; {runs}.",
        "Delay at 50%, slew 20-80%; constraints by bisection, the stored value reaching 50% within 1.10 x its delay.",
    ] + ([loading_line(grids.clock_load_pf[-1])] if function.ff and not constraints_only else []) + carried_lines + constraint_lines + (
        [f"Searches started from the values of {seed} at commit {_commit_of(Path(seed))}, which moves no "
         "value: a search from a start finds the lattice point that a full search finds."] if seed else []) + [
        f"Grid: {line}" for line in summary["log"]]
    writer.write(library, path)
    summary_path = summary_of(path)
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary["cpu_s_main"], summary["wall_s"] = time.process_time() - started[0], time.time() - started[1]
    summary["cores"], summary["jobs"] = len(os.sched_getaffinity(0)), jobs()
    summary["command"] = command
    # the proof points of each table stand in its proof record (knetra constraint-proof); here its outcome alone
    summary["constraint_proofs"] = [{key: value for key, value in record.items() if key != "points"}
                                    for record in summary["constraint_proofs"]]
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    return path, summary


def _summary(path: Path) -> dict:
    """The summary beside a library, whose constraint records a run carries over; a missing or garbled one is an error."""
    if not path.is_file():
        raise cellchar.RunError(f"{path}: no summary beside the library, so its constraint records could not be carried")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise cellchar.RunError(f"{path}: not JSON: {error}") from None
    missing = [key for key in ("transients", "grids", "constraint_proofs", "constraint_lead_ups") if not isinstance(found, dict) or key not in found]
    if missing:
        raise cellchar.RunError(f"{path}: no {', '.join(missing)}")
    return found


def _lines_on(comment: list[str], function, delays: bool) -> list[str]:
    """The lines of a carried library's header on its delay groups (`delays`) or on its constraint groups: the
    loading statement and the delay families' grid lines, or the constraint searches' statement, the searches'
    start, the constraint tables' grid lines and the tables left out after the library was written."""
    specs = [f"{spec.pin} {spec.timing_type} " for spec in constraints.specs(function)]
    kept = []
    for line in comment:
        line = line.removeprefix("Carried: ")
        grid_line = line.removeprefix("Grid: ")
        if delays:
            wanted = line.startswith("Each output's delay and transition tables") or (
                line.startswith("Grid: ") and grid_line.startswith(tuple(f"{family} " for family in DELAY_FAMILIES)))
        else:
            wanted = line.startswith(("Constraint searches bisect", "Searches started from", "Left out after this library was written")) or (
                line.startswith("Grid: ") and grid_line.startswith(tuple(specs)))
        if wanted:
            kept.append(line)
    return kept


def _commit_of(path: Path) -> str:
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise cellchar.RunError(f"{path}: no commit of it in git, so its carried groups could not be named")
    return done.stdout.strip()


def _is_constraint(pin, timing) -> bool:
    return pin.direction == "input" and (timing.timing_type.startswith(("setup", "hold", "recovery", "removal"))
                                         or timing.timing_type == "min_pulse_width")


def _carry(committed, fresh, path: Path, fresh_group):
    """The committed library with the timing groups that `fresh_group(pin, timing)` picks replaced by the fresh
    library's; a pin the fresh cell lacks is an error."""
    merged = copy.deepcopy(committed)
    new = fresh.cells[0]
    for pin in merged.cells[0].pins:
        if pin.direction not in ("input", "output"):
            continue
        try:
            fresh_pin = new.pin(pin.name)
        except KeyError as error:
            raise cellchar.RunError(f"{path}: the fresh characterisation has no pin {pin.name}") from error
        kept = [t for t in pin.timings if not fresh_group(pin, t)]
        pin.timings = kept + [t for t in fresh_pin.timings if fresh_group(fresh_pin, t)]
    return merged


def run_counts(cell: str) -> list[str]:
    """The run count per corner on the starting grids, and on each committed library's grids."""
    function = cell_function(cell)
    start = cellchar.plan(function, cellchar.Grids())
    lines = [f"{cell}: starting grids: {start.total} transient runs per corner ({start.__dict__})"]
    for lib in sorted(Path("lib").glob(f"*/{cell}.lib")):
        lines.append(f"{lib}: {cellchar.plan(function, grids_of(read(lib).cells[0])).total} transient runs for its grids")
    return lines
