"""reports/constraints.md from the proof records of `knetra constraint-proof`."""
from __future__ import annotations

from pathlib import Path

from .constraint_proof import CELLS, CORNERS, ProofError, load_record

TYPES = ["setup", "hold", "recovery", "removal", "min_pulse_width"]
PROVEN = "Constraint searches bisect to a bracket of"  # the comment line of a library characterised under the proof


def _type(timing_type: str) -> str:
    return "min_pulse_width" if timing_type == "min_pulse_width" else timing_type.split("_")[0]


def _point(point_ns) -> str:
    return "(" + ", ".join(f"{x:g}" for x in point_ns) + ") ns"


def _judged(point: dict) -> str:
    """A proof point as the report gives it: its error over the bound, or the bracket test's word."""
    if point.get("over_bound") is not None:
        return f"{point['over_bound']:.3f}"
    if point.get("bracket") == "pass":
        return "within by bracket"
    raise ProofError(f"proof point {point['where']} {point['point_ns']} was neither searched nor within the bound by bracket")


def rows_by_type(record: dict) -> list[dict]:
    """Per timing type of a record: the worst searched table point over the bound (None where every point
    passed its bracket test), the points within the bound by bracket and searched, the point in the last
    interval, the most rounds, the transients (the proof's as run; a search at every proof point by the run
    plan; the tables' grid points by the run plan) and the widest final bracket of a table point."""
    rows = []
    for kind in TYPES:
        tables = [t for t in record["tables"] if _type(t["timing_type"]) == kind]
        if not tables:
            continue
        if any(not t.get("points") for t in tables):
            raise ProofError(f"{record['cell']} {record['corner']} {kind}: a table without proof points")
        searched = [t for t in tables if t.get("worst_over_bound") is not None]
        worst = max(searched, key=lambda t: t["worst_over_bound"]) if searched else None
        last = [point for t in tables for point in t["points"] if point["where"] == "last interval"]
        if not last:
            raise ProofError(f"{record['cell']} {record['corner']} {kind}: no proof point in the last interval")
        ratios = [point["over_bound"] for point in last if point.get("over_bound") is not None]
        last_text = f"{max(ratios):.3f}" if ratios else _judged(last[0])
        for point in last:
            _judged(point)
        rows.append({"kind": kind, "worst": worst, "last_interval": last_text, "rounds": max(t["rounds"] for t in tables),
                     "tables": len(tables), "points": sum(len(t["points"]) for t in tables),
                     "bracket_passed": sum(point.get("bracket") == "pass" for t in tables for point in t["points"]),
                     "searched": sum(point.get("searched_ns") is not None for t in tables for point in t["points"]),
                     "passed": all(t["passed"] for t in tables),
                     "proof_transients": sum(t["transients"] for t in tables),
                     "search_transients": sum(t["search_transients_by_plan"] for t in tables),
                     "grid_transients": sum(t["table_transients_by_plan"] for t in tables),
                     "resolution_ps": max(t["resolution_ps"] for t in tables),
                     "by_lead_up": _by_lead_up(record, kind, tables)})
    return rows


def _by_lead_up(record: dict, kind: str, tables: list[dict]) -> dict[str, int]:
    """The proof's transients of a timing type's tables by lead-up; a table without them is an error."""
    found: dict[str, int] = {}
    for table in tables:
        counts = table.get("transients_by_lead_up")
        if not isinstance(counts, dict) or not counts:
            raise ProofError(f"{record['cell']} {record['corner']} {table['key']}: no transients by lead-up in its proof record")
        for history, count in counts.items():
            found[history] = found.get(history, 0) + count
    return found


def _lead_up_text(row: dict) -> str:
    order = ["search", "clocked", "settled"]
    return ", ".join(f"{history} {row['by_lead_up'][history] / row['points']:.1f}"
                     for history in sorted(row["by_lead_up"], key=lambda h: order.index(h) if h in order else len(order)))


def write(out: str = "reports/constraints.md", records_dir: str = "build/constraint-proof",
          cells: list[str] = CELLS, corners: list[str] = CORNERS, libs_dir: str = "lib") -> Path:
    records, unproven, one_lead_up = [], [], []
    for cell in cells:
        for corner in corners:
            path = Path(records_dir) / corner / f"{cell}.json"
            lib = Path(libs_dir) / corner / f"{cell}.lib"
            if not path.is_file():
                if lib.is_file() and PROVEN not in lib.read_text():
                    unproven.append((cell, corner, str(lib)))
                    continue
                if lib.is_file() and not lib.with_suffix(".summary.json").is_file():
                    one_lead_up.append((cell, corner, str(lib)))
                    continue
                raise ProofError(f"no proof record {path}: run `knetra constraint-proof --cell {cell} --corner {corner}`")
            records.append(load_record(path))
    if not records:
        raise ProofError(f"no proof record under {records_dir}")
    commits = sorted({r["commit"] for r in records})
    methods = sorted({r.get("method", "bracket") for r in records})
    lines = ["# Constraint tables between their grid points", "",
             "Generated by `knetra constraints-report` (knetra/characterise/constraints_report.py) from the records of",
             f"`{records[0]['command']}` and the like (`make constraint-proof`, or `make reference` for searches at every",
             f"point) at commit {', '.join(commits)}; proof by {' and '.join(methods)}; do not edit.", "",
             "Each constraint table of the committed library (lib/CORNER/CELL.lib) is interpolated bilinearly, as OpenSTA does,",
             "at every grid-cell centre and at one point inside the last interval of both axes (0.3 of it on",
             "related_pin_transition, 0.7 on constrained_pin_transition; a min_pulse_width table at the middle of each",
             "interval and 0.3 into its last). A bracket test places the constrained edge the bound to the safe side of",
             "the interpolated value, where every side state must meet the table's definition, and the bound to the",
             "unsafe side, where at least one must not; the bound is max(2 ps, 5% of the value / 1.05), its smallest",
             "over the bracket, so a point within it by bracket is within the bound of what a search finds. It gives no",
             "error figure. A point whose bracket test misses or is reversed is searched with the table's own search deck",
             "(the same definition, side states and lattice as a full search, started from a predicted bracket), at most",
             "8 a table, past which the proof is undecided; `--search` searches every point. Error over the bound:",
             "|table - search| / max(5% of the search, 2 ps), the worst searched point of the timing type's tables; the",
             "last grid cell is split where that point misses, as any grid cell where its centre does. Transients: the proof's as run (cached runs",
             "counted), beside what a search at every proof point takes by the run plan, and the tables' grid points by",
             "the run plan (not re-run by the proof). Setup and hold take three lead-ups to the race (the search's own,",
             "clocked and settled), a clock pulse width two (the search's own and clocked), recovery, removal and the",
             "clear's and preset's pulse widths their own alone; lead-ups with the same sources run once, and one the cell",
             "cannot make is named in the proof record. The bracket test runs from the lead-up that set the nearest grid",
             "point, the safe side alone from each other distinct lead-up; the last column gives the proof's transients a",
             "point by lead-up.", "",
             "| cell | corner | timing_type | tables | points: within by bracket, searched | worst over bound (searched) | at (table, point) "
             "| last interval | passed | rounds | transients: proof (a search at every point) + grid | transients a point: proof (search) "
             "| resolution | proof transients a point by lead-up |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for row in rows_by_type(record):
            worst = row["worst"]
            where = (f"{worst['pin']} {worst['table']}, {worst['worst_where']} {_point(worst['worst_point_ns'])}"
                     if worst else "none searched")
            figure = f"{worst['worst_over_bound']:.3f}" if worst else "-"
            lines.append(f"| {record['cell']} | {record['corner']} | {row['kind']} | {row['tables']} "
                         f"| {row['points']}: {row['bracket_passed']}, {row['searched']} "
                         f"| {figure} | {where} "
                         f"| {row['last_interval']} | {'yes' if row['passed'] else 'no'} | {row['rounds']} "
                         f"| {row['proof_transients']} ({row['search_transients']}) + {row['grid_transients']} "
                         f"| {row['proof_transients'] / row['points']:.1f} ({row['search_transients'] / row['points']:.1f}) "
                         f"| {row['resolution_ps']:.3f} ps | {_lead_up_text(row)} |")
    lines += ["", "Resolution: the widest final bracket of a search at a table point (the value found is the last passing",
              "gap, within that width of the least passing one); the bisection runs until the bracket is 0.5 ps or",
              "narrower, at least 14 steps.", ""]
    absent = [(r["cell"], r["corner"], key) for r in records for key in r["absent"]]
    lines += ["## Tables left out", ""]
    if absent:
        lines += ["Each is on signoff/pending by name with its measured error: left out by its proof "
                  "(`knetra characterise` or `knetra constraint-proof --leave-out`) or by another check "
                  "(`knetra constraint-leave-out`, the library's header naming the miss).", "",
                  "| cell | corner | table |", "|---|---|---|"]
        lines += [f"| {cell} | {corner} | {key} |" for cell, corner, key in absent]
    else:
        lines += ["None: every constraint table of the three flip-flops is in its library."]
    lines += ["", "## Definitions checked by a second simulation", "",
              "One grid point per timing type (the first pin's tables of that type, where its rise and fall tables differ",
              "most, or where a single table is largest in size), every side state from each of its distinct lead-ups (the",
              "runs column counts side states times lead-ups): plain transients with the constrained",
              "edge 3 ps on the safe side of the tabulated value must store the value at stake within 1.10 x its",
              "far-from-race delay (removal: the outputs stand within 10% of their rails), and with it 20% on the unsafe",
              "side at least one side state must not (knetra/characterise/definition.py).", "",
              "| cell | corner | table | point | value | runs | safe stores | unsafe stores | passed |",
              "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for check in record["definition_checks"]:
            sides = check["sides"]
            lines.append(f"| {record['cell']} | {record['corner']} | {check['key']} | {_point(check['point_ns'])} "
                         f"| {check['value_ns'] * 1e3:.4g} ps | {len(sides)} | {sum(s['safe_stores'] for s in sides)} of {len(sides)} "
                         f"| {sum(s['unsafe_stores'] for s in sides)} of {len(sides)} | {'yes' if check['passed'] else 'no'} |")
    lines += ["", "## Not proven", ""]
    if unproven:
        lines += ["Libraries written before the proof (4 x 4 tables, searched with 14 bisection steps, up to 1.08 ps wide",
                  "at 2.5 ns on both axes), not characterised again yet; each stands on signoff/pending:", ""]
        lines += [f"- {cell} at {corner} ({lib})" for cell, corner, lib in unproven]
        lines += [""]
    if one_lead_up:
        lines += ["Libraries searched and proven from one lead-up to the race, with no summary beside them that names the",
                  "lead-up that set each point, not characterised again over every lead-up yet; each stands on signoff/pending:", ""]
        lines += [f"- {cell} at {corner} ({lib})" for cell, corner, lib in one_lead_up]
        lines += [""]
    lines += ["The latches' and the clock gate's constraint tables (sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1) are not",
              "refined or proven (signoff/pending).", ""]
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
