"""knetra/characterise/report.py: the rows of reports/cells.md from libraries and summaries committed in a
git repository made by the test, the files that cannot give a row, and the cold-cache row."""
import json
import re
import subprocess

import pytest

from knetra.characterise import report
from knetra.characterise.cell import Grids
from knetra.kit.cells import cell_function
from knetra.kit.corners import Corner
from knetra.liberty import writer
from knetra.liberty.model import Cell, Library, Pin, Table, Timing

CELL = "sg13g2_dfrbp_1"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LIBRARY = f"lib/{CORNER.name}/{CELL}.lib"
SUMMARY = f"lib/{CORNER.name}/{CELL}.summary.json"
CLOCK_SLEW_NS, CLEAR_SLEW_NS, LOAD_PF = [0.02, 0.9, 2.5], [0.02, 2.5], [0.001, 0.3]
HEADER = "Maximum time step 16 ps by the halving test; 3143 transient runs (3000 by the run plan for these grids)."


def git(root, *args) -> str:
    done = subprocess.run(["git", "-c", "user.name=knetra", "-c", "user.email=knetra@example.invalid", *args],
                          cwd=root, capture_output=True, text=True, check=True)
    return done.stdout.strip()


def write_library(root, header=(HEADER,)):
    delay = lambda index_1: Table("delay_template", index_1, [[0.1, 0.4]] * len(index_1), LOAD_PF)
    q = Pin("Q", "output", "IQ", timings=[Timing("CLK", "rising_edge", "non_unate", {"cell_rise": delay(CLOCK_SLEW_NS)}),
                                         Timing("RESET_B", "clear", "positive_unate", {"cell_fall": delay(CLEAR_SLEW_NS)})])
    pins = [Pin("CLK", "input", clock=True), Pin("D", "input"), Pin("RESET_B", "input"), q]
    cell = Cell(CELL, 25.4, cell_function(CELL).ff, pins)
    writer.write(Library(f"{CELL}_{CORNER.name}", CORNER.name, "tt", 1.2, 25.0, [cell], list(header)), root / LIBRARY)


def write_summary(root, text=None, **values):
    grids = Grids(clock_slew_ns=CLOCK_SLEW_NS, clock_load_pf=LOAD_PF, clear_slew_ns=CLEAR_SLEW_NS, clear_load_pf=LOAD_PF)
    summary = dict({"tmax_s": 16e-12, "transients": 3143, "grids": grids.__dict__, "wall_s": 843.1,
                    "cpu_s_ngspice": 2287.96, "runs_without_cpu_record": 0}, **values)
    (root / SUMMARY).write_text(json.dumps(summary) if text is None else text)


def commit(root, *paths):
    git(root, "add", *paths)
    git(root, "commit", "-q", "-m", f"add {' '.join(paths)}")
    return git(root, "log", "-1", "--format=%h")


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    write_library(tmp_path)
    return tmp_path


def rows(root) -> list[str]:
    return [line for line in report.report([CELL], [CORNER], root=root).splitlines() if line.startswith(f"| {CELL} ")]


# rows

def test_a_committed_summary_gives_its_row(repo):
    write_summary(repo)
    library = commit(repo, LIBRARY, SUMMARY)
    assert rows(repo) == [f"| {CELL} | {CORNER.name} | {library} | 16 | 3 x 2 | - | 2 x 2 | - | 3143 | 843 | 2288 | - | - |"]


def test_a_constraints_only_summary_names_the_commit_its_other_groups_came_from(repo):
    write_summary(repo, carried_from={"library": str(LIBRARY), "commit": "8dcd38c"})
    commit(repo, LIBRARY, SUMMARY)
    assert rows(repo)[0].split(" | ")[8] == "3143 (constraint tables; the rest carried from 8dcd38c)"


@pytest.mark.parametrize("carried", [{"library": "lib/x.lib"}, "8dcd38c"])
def test_a_carried_from_without_its_commit_fails(repo, carried):
    write_summary(repo, carried_from=carried)
    commit(repo, LIBRARY, SUMMARY)
    with pytest.raises(ValueError, match=re.escape(SUMMARY) + ": carried_from .* names no commit"):
        rows(repo)


def test_a_library_without_summary_gives_its_header_and_tables(repo):
    library = commit(repo, LIBRARY)
    assert rows(repo) == [f"| {CELL} | {CORNER.name} | {library} | 16 | 3 x 2 | - | 2 x 2 | - | 3143 "
                          "| not committed | not committed | - | - |"]


def test_a_row_names_the_commit_of_its_library(repo):
    library = commit(repo, LIBRARY)
    write_summary(repo)
    head = commit(repo, SUMMARY)
    assert head != library and rows(repo)[0].split(" | ")[2] == library
    (repo / LIBRARY).write_text((repo / LIBRARY).read_text() + "\n")
    assert rows(repo)[0].split(" | ")[2] == f"{library} with uncommitted changes"


def test_the_opening_names_the_command_and_a_missing_signoff_report(repo):
    commit(repo, LIBRARY)
    text = report.report([CELL], [CORNER], root=repo)
    assert "`knetra cells-report`" in text and "none found at build/signoff/knetra/report.json" in text
    assert "build/characterise" not in text


# files that cannot give a row

def test_a_missing_library_fails(repo):
    commit(repo, LIBRARY)
    with pytest.raises(ValueError, match=f"lib/slow_1p08V_125C/{CELL}.lib: no library"):
        report.report([CELL], [CORNER, Corner("slow_1p08V_125C", "ss", 1.08, 125.0)], root=repo)


def test_an_untracked_library_fails(repo):
    with pytest.raises(ValueError, match=f"{LIBRARY}: not tracked by git"):
        rows(repo)


@pytest.mark.parametrize("text", ["{not json", json.dumps({"transients": 3143, "grids": {}})])
def test_a_garbled_summary_fails(repo, text):
    write_summary(repo, text)
    commit(repo, LIBRARY, SUMMARY)
    with pytest.raises(ValueError, match=re.escape(SUMMARY) + ": (not JSON|no tmax_s)"):
        rows(repo)


@pytest.mark.parametrize("values", [{"grids": dict(Grids().__dict__, clear_slew_ns=CLEAR_SLEW_NS, clear_load_pf=LOAD_PF)},
                                    {"transients": 2516}])
def test_a_summary_of_another_library_fails(repo, values):
    write_summary(repo, **values)
    commit(repo, LIBRARY, SUMMARY)
    with pytest.raises(ValueError, match=f"{re.escape(SUMMARY)}: .* {re.escape(LIBRARY)} .*not of this library"):
        rows(repo)


def test_a_header_without_its_runs_fails(repo):
    write_library(repo, header=("Maximum time step 16 ps by the halving test.",))
    commit(repo, LIBRARY)
    with pytest.raises(ValueError, match=f"{LIBRARY}: 0 header lines"):
        rows(repo)


# cold-cache row

def summary(tmp_path, **values):
    path = tmp_path / "sg13g2_dfrbp_1.json"
    path.write_text(json.dumps(dict({"transients": 3143, "cpu_s_ngspice": 2287.96, "wall_s": 843.1, "runs_without_cpu_record": 0}, **values)))
    return path


def test_the_cold_row_names_the_run(tmp_path):
    lines = report.cold_section(summary(tmp_path), "sg13g2_dfrbp_1", "typ_1p20V_25C", 8, "a clone at commit x")
    assert lines[-1] == "| sg13g2_dfrbp_1 | typ_1p20V_25C | 3143 | 2288 | 843 | 8 | a clone at commit x |"


def test_a_summary_with_unrecorded_runs_or_none_fails(tmp_path):
    with pytest.raises(ValueError, match="incomplete"):
        report.cold_section(summary(tmp_path, runs_without_cpu_record=3), "sg13g2_dfrbp_1", "typ_1p20V_25C", 8, "r")
    with pytest.raises(ValueError, match="not empty"):
        report.cold_section(summary(tmp_path, cached_runs=1), "sg13g2_dfrbp_1", "typ_1p20V_25C", 8, "r")
    with pytest.raises(ValueError, match="no summary"):
        report.cold_section(tmp_path / "nothing.json", "sg13g2_dfrbp_1", "typ_1p20V_25C", 8, "r")


def test_a_delays_only_summary_names_the_commit_its_constraint_tables_came_from(repo):
    write_summary(repo, carried_from={"library": str(LIBRARY), "commit": "0623c8c", "groups": "constraint and capacitance",
                                      "command": "knetra characterise --constraints-only", "transients": 5587},
                  simulated="delay tables")
    commit(repo, LIBRARY, SUMMARY)
    assert rows(repo)[0].split(" | ")[8] == "3143 (delay tables; the rest carried from 0623c8c)"


def test_a_summary_that_simulated_something_else_fails(repo):
    write_summary(repo, carried_from={"library": str(LIBRARY), "commit": "0623c8c"}, simulated="pin charges")
    commit(repo, LIBRARY, SUMMARY)
    with pytest.raises(ValueError, match="simulated 'pin charges'"):
        rows(repo)
