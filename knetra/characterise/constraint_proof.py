"""`knetra constraint-proof`: a committed library's constraint tables between their points, by bracket
tests and searches where they miss (constraints.proof), and each timing type's definition checked once by a second simulation
(definition.check); the records that reports/constraints.md is written from.
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

from ..kit.cells import cell_function
from ..kit.corners import LIMITS, corner_by_name
from ..liberty import writer
from ..liberty.reader import read
from . import cell as cellchar
from . import constraints, definition, flop, grid, timestep
from ..spice.stimuli import ramp_s
from .bench import CellBench, extracted_netlist
from ..spice.runner import RunError

NS = 1e-9
CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
CI_SAMPLE = ("sg13g2_dfrbp_1", "typ_1p20V_25C", ["D:setup", "D:hold", "RESET_B:recovery", "RESET_B:removal"])
KINDS = ("setup", "hold", "recovery", "removal", "min")


class ProofError(Exception):
    pass


def committed_tables(library_cell) -> list[tuple[constraints.Spec, object]]:
    """(spec, Table) of every constraint table in a Liberty cell, in the file's order."""
    found = []
    for pin in library_cell.pins:
        for timing in pin.timings:
            if not (timing.timing_type.startswith(KINDS[:4]) or timing.timing_type == "min_pulse_width"):
                continue
            for name, table in timing.tables.items():
                if not name.endswith("_constraint"):
                    raise ProofError(f"{library_cell.name} pin {pin.name} {timing.timing_type}: unexpected table {name}")
                found.append((constraints.Spec(pin.name, timing.related_pin, timing.timing_type, name.split("_")[0]), table))
    return found


def selected(spec: constraints.Spec, tables: list[str] | None) -> bool:
    """`tables` names PIN:KIND pairs (KIND: setup, hold, recovery, removal, min_pulse_width); None is all."""
    if tables is None:
        return True
    kind = "min_pulse_width" if spec.pulse else spec.kind
    return f"{spec.pin}:{kind}" in tables


def table_value(table, point: tuple) -> float:
    """A table's entry at a grid point (ns); a point off its grid is an error."""
    try:
        i = table.index_1.index(point[0])
        return table.values[i] if table.index_2 is None else table.values[i][table.index_2.index(point[1])]
    except ValueError as error:
        raise ProofError(f"{point} ns is not a grid point of the table") from error


def definition_point(tables: list, admissible=lambda point: True) -> tuple:
    """The grid point (ns) of a timing type's definition check, among the points that every table holds and
    `admissible` accepts: where its two tables (rise and fall) differ most, so that a swapped edge shows;
    with one table, where its value is largest in size, so that a swapped sense shows. The first of equals."""
    if not tables or len(tables) > 2:
        raise ProofError(f"a definition check takes one or two tables, not {len(tables)}")
    common = [point for point in constraints.points_of(tables[0].index_1, tables[0].index_2)
              if all(point[0] in t.index_1 and (t.index_2 is None or point[1] in t.index_2) for t in tables) and admissible(point)]
    if not common:
        raise ProofError("the tables of a definition check share no grid point where it can run")
    if len(tables) == 2:
        return max(common, key=lambda point: abs(table_value(tables[0], point) - table_value(tables[1], point)))
    return max(common, key=lambda point: abs(table_value(tables[0], point)))


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty.strip() else "")


def bench_at(cell: str, corner_name: str) -> tuple[CellBench, float]:
    """The cell's bench at the time step characterise chose (the same halving test, so the same decks)."""
    function, corner = cell_function(cell), corner_by_name(LIMITS, corner_name)
    netlist = extracted_netlist(cell)
    tmax_s, _ = timestep.choose(lambda step: flop.clock_to_output(
        CellBench(function, corner, netlist, step), cellchar.SLEW_NS[0] * NS, cellchar.LOAD_PF[0] * 1e-12)[0])
    return CellBench(function, corner, netlist, tmax_s), tmax_s


def prove_cell(cell: str, corner_name: str, library: str | None = None, tables: list[str] | None = None,
               check_definitions: bool = True, search_all: bool = False) -> dict:
    """The committed tables at their proof points: a bracket test at each (two transients a point and side
    state, with a far run per related-pin transition for the reference delay), a search where it misses
    (at most constraints.PROOF_SEARCHES a table, past which the proof is undecided); with search_all, a
    search at every point, for the error figures."""
    path = Path(library or f"lib/{corner_name}/{cell}.lib")
    if not path.is_file():
        raise ProofError(f"no library {path}")
    library_cell = read(path).cells[0]
    if library_cell.name != cell:
        raise ProofError(f"{path} holds {library_cell.name}, not {cell}")
    function = cell_function(cell)
    if not function.ff:
        raise ProofError(f"{cell} is not a flip-flop: its constraint tables have no proof yet")
    bench, tmax_s = bench_at(cell, corner_name)
    counter, p = cellchar.Counter(), flop.pins_of(bench)
    light_f = cellchar.LOAD_PF[0] * 1e-12
    found = [(spec, table) for spec, table in committed_tables(library_cell) if selected(spec, tables)]
    if tables is not None:
        named = {f"{spec.pin}:{'min_pulse_width' if spec.pulse else spec.kind}" for spec, _ in found}
        if set(tables) - named:
            raise ProofError(f"{path} has no constraint table of {sorted(set(tables) - named)}")
    lead_ups = committed_lead_ups(path)
    records, searchers = [], {}
    for spec, table in found:
        searcher = constraints.Searcher(bench, counter, flop, p, spec, light_f)
        searchers[spec.key] = searcher
        if spec.key not in lead_ups:
            raise ProofError(f"{summary_of(path)} records no lead-up of {spec.key}")
        try:
            searcher.adopt(lead_ups[spec.key], table.index_1, table.index_2)
        except RunError as error:
            raise ProofError(f"{summary_of(path)}: {error}") from error
        errors = constraints.proof(searcher, table.index_1, table.index_2, table.values, search_all=search_all)
        result = constraints.TableResult(spec, table.index_1, table.index_2, table.values,
                                         max(grid.rounds_of(table.index_1, cellchar.CONSTRAINT_NS),
                                             grid.rounds_of(table.index_2, cellchar.CONSTRAINT_NS) if table.index_2 else 0),
                                         errors, searcher.transients(),
                                         searcher.resolution_ps(constraints.points_of(table.index_1, table.index_2)))
        record = cellchar.proof_record(result)
        record["table_transients_by_plan"] = sum(cellchar.search_transients(spec, point)
                                                 for point in constraints.points_of(table.index_1, table.index_2)) * len(searcher.sides())
        # what a full search at every proof point would have run, for the report's before-and-after
        record["search_transients_by_plan"] = sum(cellchar.search_transients(spec, point) for _, point
                                                  in constraints.proof_points(table.index_1, table.index_2)) * len(searcher.sides())
        record["method"] = "search" if search_all else "bracket"
        record["lead_ups"] = list(searcher.applicable())
        record["not_run"] = [{"side": at, "lead_up": history, "why": why} for (at, history), why in sorted(searcher.lead_up_notes.items())]
        record["transients_by_lead_up"] = searcher.transients_by_lead_up()
        records.append(record)
    built = {spec.key for spec, _ in committed_tables(library_cell)}
    absent = [spec.key for spec in constraints.specs(function) if spec.key not in built and selected(spec, tables)]
    checks = []
    if check_definitions:
        checks = _definitions(bench, counter, p, found, light_f)
    return {"cell": cell, "corner": corner_name, "library": str(path), "commit": _commit(), "tmax_ps": tmax_s * 1e12,
            "command": f"knetra constraint-proof --cell {cell} --corner {corner_name}" + (f" --tables {' '.join(tables)}" if tables else "")
                       + (" --search" if search_all else ""),
            "method": "search" if search_all else "bracket",
            "tables": records, "absent": absent, "definition_checks": checks,
            "transients": counter.transients, "cached_runs": len(counter.cached)}


def summary_of(library: Path) -> Path:
    return Path(library).with_suffix(".summary.json")


def committed_lead_ups(library: Path) -> dict[str, dict]:
    """{table key: lead-up record} from the summary committed beside a library; a missing or garbled summary,
    or one without lead-up records, is an error naming it."""
    path = summary_of(library)
    try:
        summary = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ProofError(f"{path}: no readable summary beside {library} ({error})") from error
    found = summary.get("constraint_lead_ups") if isinstance(summary, dict) else None
    if not isinstance(found, dict) or not all(isinstance(record, dict) for record in found.values()):
        raise ProofError(f"{path}: no constraint_lead_ups of the library's tables")
    return found


def _definitions(bench, counter, p, found, light_f) -> list[dict]:
    """One definition check per timing type: the first pin's tables of that type, at definition_point,
    every side state from each of its distinct lead-ups; it passes when every safe run stores and at least
    one unsafe run does not."""
    checks, done = [], set()
    for spec, _ in found:
        kind = "min_pulse_width" if spec.pulse else spec.kind
        if kind in done:
            continue
        done.add(kind)
        group = [(s, t) for s, t in found if s.pin == spec.pin and s.timing_type == spec.timing_type]
        tables = [t for _, t in group]
        # a pulse 20% narrower than the tabulated width must still be wider than its own ramp
        admissible = ((lambda point: all((1 - definition.UNSAFE_FRACTION) * table_value(t, point) * NS
                                         > ramp_s(point[0] * NS) for t in tables)) if spec.pulse else (lambda point: True))
        point = definition_point(tables, admissible)
        for s, table in group:
            value = table_value(table, point)
            searcher = constraints.Searcher(bench, counter, flop, p, s, light_f)
            runs = [definition.check(bench, counter.run, s.timing_type, s.edge, s.pin, point[0] * NS,
                                     None if s.pulse else point[1] * NS, value * NS, light_f, side or None, history)
                    for at, side in enumerate(searcher.sides()) for history in searcher.lead_ups(point, at)]
            checks.append({"key": s.key, "timing_type": s.timing_type, "table": s.table, "point_ns": list(point),
                           "value_ns": value, "passed": all(r.safe_stores for r in runs) and any(not r.unsafe_stores for r in runs),
                           "sides": [{"side": r.side, "lead_up": r.history, "safe_gap_ns": r.safe_gap_ns, "unsafe_gap_ns": r.unsafe_gap_ns,
                                      "reference_delay_ns": r.reference_delay_ns, "safe_stores": r.safe_stores,
                                      "unsafe_stores": r.unsafe_stores} for r in runs]})
    return checks


def failures(record: dict) -> list[str]:
    """What fails in a proof record: a table point over the bound, a definition check that fails."""
    found = []
    for table in record["tables"]:
        if "passed" not in table or not table.get("points"):
            raise ProofError(f"{record['cell']} {record['corner']} {table['key']}: no proof point")
        if not table["passed"] and "worst_over_bound" not in table:
            raise ProofError(f"{record['cell']} {record['corner']} {table['key']}: fails with no searched point")
        if not table["passed"]:
            found.append(f"{record['cell']} {record['corner']} {table['key']}: {table['worst_over_bound']:.3g} x the bound at "
                         f"{table['worst_where']} {table['worst_point_ns']} ns")
    for check in record["definition_checks"]:
        if not check["passed"]:
            found.append(f"{record['cell']} {record['corner']} {check['key']}: definition check fails at {check['point_ns']} ns")
    return found


def _drop(library, path: Path, pin_name: str, related_pin: str, timing_type: str, table_name: str):
    """Remove one constraint table from a library read from path, and its timing group where that empties.
    A pin, timing group or table the library lacks is an error."""
    try:
        pin = library.cells[0].pin(pin_name)
    except KeyError as error:
        raise ProofError(f"{path}: {error.args[0]}") from error
    timing = next((t for t in pin.timings if (t.related_pin, t.timing_type) == (related_pin, timing_type)
                   and table_name in t.tables), None)
    if timing is None:
        raise ProofError(f"{path} has no {table_name} of {pin_name} ({timing_type}, related {related_pin})")
    del timing.tables[table_name]
    if not timing.tables:
        pin.timings.remove(timing)


def leave_out(record: dict, path: Path | None = None) -> list[str]:
    """Rewrite the record's library without each table whose proof fails on a searched point, a header line
    naming each with its error and the proof that measured it; the keys left out. A failing table that the
    library does not hold, or a library of another cell, is an error."""
    path = Path(path or record["library"])
    library = read(path)
    if library.cells[0].name != record["cell"]:
        raise ProofError(f"{path} holds {library.cells[0].name}, not {record['cell']}")
    failed = [table for table in record["tables"] if not table["passed"]]
    for table in failed:
        if "worst_over_bound" not in table:
            raise ProofError(f"{record['cell']} {record['corner']} {table['key']}: fails with no searched point")
        _drop(library, path, table["pin"], table["related_pin"], table["timing_type"], table["table"])
        point = ", ".join(f"{v:g}" for v in table["worst_point_ns"])
        library.comment.append(f"Left out after this library was written: {table['table']} of {table['pin']} ({table['timing_type']}, "
                               f"related {table['related_pin']}), its proof missing by {table['worst_over_bound']:.3g} x the bound at "
                               f"{table['worst_where']} ({point}) ns (`{record['command']} --leave-out`, commit {record['commit']}).")
    if failed:
        writer.write(library, path)
    return [table["key"] for table in failed]


def leave_out_named(cell: str, key: str, reason: str, path: Path, command: str) -> str:
    """Rewrite a library without the constraint table of key (PIN:TIMING_TYPE:EDGE, as the proof names it),
    for a miss that a check other than the proof measured, a header line naming the table, the reason and
    the command; the table's related pin. An empty reason, a key that no table of the library has (or
    that two have), or a library of another cell is an error."""
    if not reason.strip():
        raise ProofError(f"{key}: a table is left out only with its measured miss as the reason")
    path = Path(path)
    library = read(path)
    if library.cells[0].name != cell:
        raise ProofError(f"{path} holds {library.cells[0].name}, not {cell}")
    specs = [spec for spec, _ in committed_tables(library.cells[0]) if spec.key == key]
    if len(specs) != 1:
        raise ProofError(f"{path} has {'no' if not specs else 'more than one'} constraint table {key}")
    (spec,) = specs
    _drop(library, path, spec.pin, spec.related_pin, spec.timing_type, spec.table)
    library.comment.append(f"Left out after this library was written: {spec.table} of {spec.pin} ({spec.timing_type}, "
                           f"related {spec.related_pin}): {reason.strip()} (`{command}`, commit {_commit()}).")
    writer.write(library, path)
    return spec.related_pin


def write_record(record: dict, out_dir: str = "build/constraint-proof") -> Path:
    path = Path(out_dir) / record["corner"] / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    return path


def load_record(path: Path) -> dict:
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ProofError(f"{path}: unreadable proof record ({error})") from error
    for name in ("cell", "corner", "commit", "command", "tables", "absent", "definition_checks", "transients"):
        if name not in record:
            raise ProofError(f"{path}: the proof record has no {name}")
    return record
