"""reports/cells.md: per cell and corner, the grids, the time step, the transient runs and the time the
characterisation took, from the committed library lib/<corner>/<cell>.lib and the summary committed beside
it (lib/<corner>/<cell>.summary.json) where there is one, with the commit of each library; and sign-off's
arcs and kit median (from build/signoff/knetra/report.json, when a sign-off run has left one)."""
from __future__ import annotations

import json
import re
import subprocess
from collections import Counter
from pathlib import Path

from ..kit.cells import cell_function
from ..kit.corners import Corner
from ..liberty.reader import read
from .sample import grids_of

HEADER_RUNS = re.compile(r"Maximum time step (\S+) ps by the halving test; (\d+) transient runs \(.*\)\.")


def _signoff(path: Path) -> dict:
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    arcs = Counter()
    for item in data.get("checks", {}).get("arcs", {}).get("items", []):
        cell, corner = item["name"].split("/")[:2]
        arcs[(cell, corner, item["status"])] += 1
    return {"arcs": arcs, "figures": data.get("figures", {}), "verdict": data.get("verdict", "")}


def cold_section(summary_path: Path, cell: str, corner: str, cores: int, run: str) -> list[str]:
    """The cost of one characterisation on an empty run cache, from the summary that `knetra characterise`
    wrote there; a missing summary or one that found runs in its cache is an error."""
    if not summary_path.is_file():
        raise ValueError(f"{summary_path}: no summary of the cold-cache run")
    s = json.loads(summary_path.read_text())
    if s.get("runs_without_cpu_record", 1) != 0:
        raise ValueError(f"{summary_path}: some runs have no CPU record, so the CPU figure is incomplete")
    if s.get("cached_runs", 0):
        raise ValueError(f"{summary_path}: {s['cached_runs']} runs came from the cache, which was not empty")
    return ["", "Cold-cache cost (every run simulated, none from the cache), added by `knetra cells-report --cold CELL CORNER",
            "SUMMARY CORES RUN` from the summary that run wrote:", "",
            "| cell | corner | transient runs | ngspice CPU s | wall s | cores | run |", "|---|---|---|---|---|---|---|",
            f"| {cell} | {corner} | {s['transients']} | {s['cpu_s_ngspice']:.0f} | {s['wall_s']:.0f} | {cores} | {run} |"]


def _git(root: Path, path: Path, *args: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ValueError(f"{path}: git is not installed, so the commit of the library cannot be named") from None


def library_commit(root: Path, library: Path, summary: Path) -> str:
    """The commit that last changed the library, 'with uncommitted changes' where the library or its summary
    differs from the commit; an untracked library, or none in a git repository, is an error."""
    tracked = _git(root, library, "ls-files", "--error-unmatch", "--", str(library))
    if tracked.returncode:
        raise ValueError(f"{library}: not tracked by git, so no commit names it ({tracked.stderr.strip().splitlines()[0]})")
    commit = _git(root, library, "log", "-1", "--format=%h", "--", str(library)).stdout.strip()
    if not commit:
        raise ValueError(f"{library}: added to git but never committed")
    changed = _git(root, library, "status", "--porcelain", "--", str(library), str(summary))
    if changed.returncode:
        raise ValueError(f"{library}: git status failed ({changed.stderr.strip().splitlines()[0]})")
    return f"{commit} with uncommitted changes" if changed.stdout.strip() else commit


def header_runs(path: Path, comment: list[str]) -> tuple[str, int]:
    """The time step (ps, as the header writes it) and the transient runs from the library's header."""
    found = [match for match in map(HEADER_RUNS.fullmatch, comment) if match]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} header lines 'Maximum time step N ps by the halving test; "
                         "N transient runs (...)', where one is needed")
    step_ps, transients = found[0].groups()
    try:
        float(step_ps)
    except ValueError:
        raise ValueError(f"{path}: time step {step_ps!r} in its header is not a number") from None
    return step_ps, int(transients)


def families(cell: str) -> list[str]:
    """The grid families the report shows for the cell, each a prefix of Grids' *_slew_ns and *_load_pf."""
    function = cell_function(cell)
    return (["clock"] + (["data"] if function.latch and not function.clock_gate else [])
            + (["clear"] if function.state.clear else []) + (["preset"] if function.state.preset else []))


def read_summary(file: Path, path: Path, cell: str) -> dict:
    try:
        s = json.loads(file.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    missing = [key for key in ("tmax_s", "transients", "grids") if not isinstance(s, dict) or key not in s]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if not isinstance(s["tmax_s"], (int, float)) or not isinstance(s["transients"], int):
        raise ValueError(f"{path}: tmax_s {s['tmax_s']!r} or transients {s['transients']!r} is not a number")
    axes = [f"{family}_{axis}" for family in families(cell) for axis in ("slew_ns", "load_pf")]
    if not isinstance(s["grids"], dict) or any(axis not in s["grids"] for axis in axes):
        raise ValueError(f"{path}: grids lack some of {', '.join(axes)}")
    return s


def row_figures(root: Path, cell: str, corner: str, library_path: Path, summary_path: Path) -> dict:
    """The grids (as index lists), time step, transient runs, wall s and ngspice CPU s of one row; a summary
    that does not belong to its library is an error naming both."""
    library = read(root / library_path)
    if [c.name for c in library.cells] != [cell] or library.corner != corner:
        raise ValueError(f"{library_path}: holds {', '.join(c.name for c in library.cells)} at {library.corner}, "
                         f"not {cell} at {corner}")
    committed = grids_of(library.cells[0]).__dict__
    step_ps, transients = header_runs(library_path, library.comment)
    figures = {"grids": committed, "step_ps": step_ps, "transients": transients,
               "wall_s": "not committed", "cpu_s": "not committed"}
    if not (root / summary_path).is_file():
        return figures
    s = read_summary(root / summary_path, summary_path, cell)
    # compare at the writer's six significant digits: the library holds the summary's grids as written
    rounded = lambda values: [f"{float(v):.6g}" for v in values]
    for axis in [f"{family}_{axis}" for family in families(cell) for axis in ("slew_ns", "load_pf")]:
        if rounded(s["grids"][axis]) != rounded(committed[axis]):
            raise ValueError(f"{summary_path}: {axis} {s['grids'][axis]} is not that of {library_path} "
                             f"{committed[axis]}: the summary is not of this library")
    if f"{s['tmax_s'] * 1e12:.4g}" != step_ps or s["transients"] != transients:
        raise ValueError(f"{summary_path}: time step {s['tmax_s'] * 1e12:.4g} ps and {s['transients']} transient runs, "
                         f"where the header of {library_path} says {step_ps} ps and {transients}: the summary is not of this library")
    cpu = s.get("cpu_s_ngspice")
    carried = s.get("carried_from")
    if carried is not None and not (isinstance(carried, dict) and isinstance(carried.get("commit"), str)):
        raise ValueError(f"{summary_path}: carried_from {carried!r} names no commit")
    simulated = s.get("simulated", "constraint tables")
    if simulated not in ("constraint tables", "delay tables"):
        raise ValueError(f"{summary_path}: simulated {simulated!r} is neither 'constraint tables' nor 'delay tables'")
    runs = s["transients"] if carried is None else f"{s['transients']} ({simulated}; the rest carried from {carried['commit']})"
    figures.update(grids=s["grids"], step_ps=f"{s['tmax_s'] * 1e12:.4g}", transients=runs,
                   wall_s="not recorded" if s.get("wall_s") is None else f"{s['wall_s']:.0f}",
                   cpu_s="not recorded" if cpu is None or s.get("runs_without_cpu_record", 0) else f"{cpu:.0f}")
    return figures


def report(cells: list[str], corners: list[Corner], signoff_report: Path = Path("build/signoff/knetra/report.json"),
           cold: list[str] | None = None, root: Path = Path(".")) -> str:
    signoff = _signoff(root / signoff_report)
    lines = ["# Characterised cells",
             "",
             "Generated by `knetra cells-report` (knetra/characterise/report.py) from the repository: each cell's library",
             "lib/<corner>/<cell>.lib, named in its row by the commit that last changed it (`git log -1 -- <library>`), and the",
             "summary that `knetra characterise --cell CELL --corner CORNER` wrote beside it (lib/<corner>/<cell>.summary.json)",
             "where one is committed; 'with uncommitted changes' where the library or its summary differs from that commit.",
             "Sign-off's columns are from the last `signoff run signoff/knetra.toml`",
             f"({signoff_report if signoff else f'none found at {signoff_report}: sign-off columns empty'}).",
             "Where no summary is committed (libraries characterised before summaries were), the grids are read from the",
             "library's tables, the time step and the transient runs from its header, and the wall and ngspice CPU times",
             "are 'not committed'. Where a flip-flop's constraint tables alone were characterised again (`knetra characterise",
             "--constraints-only`), or its delay and transition tables alone (`--delays-only`), its figures are those of that",
             "run, and the row names the commit its other groups were carried from.",
             "Wall time is that of the characterising command, with other characterisations sometimes running beside it;",
             "where that command found most runs in the cache (a wall time of seconds), it says little of the work.",
             "CPU time is the sum over every distinct ngspice run of the characterisation of that run's own CPU",
             "time (recorded in its run folder when it ran, so a cache hit counts what it cost then); 'not recorded'",
             "where some runs were made before the runner recorded it.",
             "",
             "The clock grid is that of a flip-flop's clock arcs, a latch's opening edge or the clock gate's CLK to GCLK;",
             "the data grid that of a latch's D through the open latch.",
             "",
             "| cell | corner | library commit | time step ps | clock grid | data grid | clear grid | preset grid | transient runs "
             "| wall s | ngspice CPU s | sign-off arcs passed | kit median % (corner) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in corners:
            library_path = Path("lib") / corner.name / f"{cell}.lib"
            summary_path = library_path.with_suffix(".summary.json")
            if not (root / library_path).is_file():
                raise ValueError(f"{library_path}: no library of {cell} at {corner.name}")
            commit = library_commit(root, library_path, summary_path)
            f = row_figures(root, cell, corner.name, library_path, summary_path)
            g, shown = f["grids"], families(cell)
            size = lambda family: f"{len(g[f'{family}_slew_ns'])} x {len(g[f'{family}_load_pf'])}" if family in shown else "-"
            arcs = signoff.get("arcs", Counter())
            passed, failed = arcs[(cell, corner.name, "pass")], arcs[(cell, corner.name, "fail")]
            median = signoff.get("figures", {}).get(f"kit_median_error_{corner.name}_extracted_pct")
            lines.append(f"| {cell} | {corner.name} | {commit} | {f['step_ps']} | {size('clock')} | {size('data')} | "
                         f"{size('clear')} | {size('preset')} | {f['transients']} | {f['wall_s']} | {f['cpu_s']} | "
                         f"{f'{passed} of {passed + failed}' if passed + failed else '-'} | {'-' if median is None else f'{median:.2f}'} |")
    return "\n".join(lines + (cold or [])) + "\n"
