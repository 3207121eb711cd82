import json
import math
import re
from pathlib import Path

import pytest

from knetra.characterise import cell, definition, flop, timestep
from knetra.characterise.bench import CellBench, Netlist, extracted_netlist
from knetra.kit.cells import cell_function
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.liberty.reader import read
from knetra.spice.runner import RunError, run_decks

from patched import run_patched

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "constrained_edge_swapped.patch"
CELL, CORNER = "sg13g2_dfrbp_1", "typ_1p20V_25C"
NS, PF = 1e-9, 1e-12
LIB = ROOT / "lib" / CORNER / f"{CELL}.lib"


def light_load_f() -> float:
    return cell.Grids().clock_load_pf[0] * PF


def committed(pin: str, timing_type: str, table: str) -> tuple[float, float | None, float]:
    """(related_pin_transition ns, constrained_pin_transition ns or None, value ns) at the table's first entry."""
    (timing,) = [t for t in read(LIB).cells[0].pin(pin).timings if t.timing_type == timing_type]
    if table not in timing.tables:
        pytest.xfail(f"{pin} {timing_type} {table} is left out of {LIB.name} at {CORNER} (signoff/pending)")
    found = timing.tables[table]
    if found.index_2 is None:
        return found.index_1[0], None, found.values[0]
    return found.index_1[0], found.index_2[0], found.values[0][0]


@pytest.fixture(scope="module")
def bench():
    corner, function, netlist = corner_by_name(LIMITS, CORNER), cell_function(CELL), extracted_netlist(CELL)
    grids = cell.Grids()
    step_s, _ = timestep.choose(lambda step: flop.clock_to_output(CellBench(function, corner, netlist, step),
                                                                   grids.clock_slew_ns[0] * NS, grids.clock_load_pf[0] * PF)[0])
    return CellBench(function, corner, netlist, step_s)


# decision logic

def test_an_output_just_past_50_pct_at_the_deadline_stores_and_one_just_short_does_not():
    vdd = 1.2
    assert definition.switched(1, 0.601, 1.2, vdd)
    assert not definition.switched(1, 0.599, 1.2, vdd)
    assert definition.switched(0, 0.599, 0.0, vdd)
    assert not definition.switched(0, 0.601, 0.0, vdd)


def test_an_output_off_its_rail_at_the_end_does_not_store():
    assert definition.switched(1, 0.7, 1.08, 1.2)
    assert not definition.switched(1, 0.7, 1.07, 1.2)
    assert not definition.switched(0, 0.5, 0.13, 1.2)
    assert definition.stood(0, 0.12, 1.2) and not definition.stood(0, 0.13, 1.2)
    assert definition.stood(1, 1.08, 1.2) and not definition.stood(1, 1.07, 1.2)


def test_a_missing_or_unfinished_measure_raises_naming_the_run_folder():
    with pytest.raises(RunError, match="build/runs/abc: no finite value of at_deadline_q"):
        definition.measured({"folder": "build/runs/abc", "values": {"at_end_q": 1.2}}, "at_deadline_q")
    with pytest.raises(RunError, match="build/runs/abc"):
        definition.measured({"folder": "build/runs/abc", "values": {"at_deadline_q": math.nan}}, "at_deadline_q")


def test_a_passed_check_needs_the_safe_run_to_store_and_the_unsafe_run_not_to():
    base = dict(cell=CELL, corner=CORNER, pin="D", related_pin="CLK", timing_type="setup_rising", edge="rise",
                related_slew_ns=0.02, constrained_slew_ns=0.02, value_ns=0.16, safe_gap_ns=0.163, unsafe_gap_ns=0.128,
                reference_delay_ns=0.16, side="")
    assert definition.Check(**base, safe_stores=True, unsafe_stores=False).passed
    assert not definition.Check(**base, safe_stores=True, unsafe_stores=True).passed
    assert not definition.Check(**base, safe_stores=False, unsafe_stores=False).passed


def test_a_latch_has_no_definition_check():
    latch_bench = CellBench(cell_function("sg13g2_dlhq_1"), None, None, 0.0)
    with pytest.raises(ValueError, match="not a flip-flop"):
        definition.check(latch_bench, run_decks, "setup_falling", "rise", "D", 20e-12, 20e-12, 0.1e-9, 1e-15, {})


# the decks, with a stand-in for ngspice

def _edges_50(deck_text: str, pin: str) -> list[tuple[float, int]]:
    """(50% time, level after) of each edge of a pin's PWL source."""
    words = re.search(rf"^v{pin.lower()} {pin} 0 pwl\((.*)\)$", deck_text, re.M)[1].split()
    points = [(float(t), float(v)) for t, v in zip(words[0::2], words[1::2])]
    return [((t0 + t1) / 2, int(v1 > v0)) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


class Recorder:
    """Takes the place of the runner: keeps the decks and answers each with the values given for its run."""

    def __init__(self, values: dict[str, dict]):
        self.values, self.decks = values, []

    def run(self, decks):
        self.decks += decks
        return [{"folder": f"build/runs/{deck.label.split()[-1]}", "values": self.values[deck.label.split()[-1]]} for deck in decks]


@pytest.fixture
def paper_bench():
    netlist = Netlist(CELL, f".subckt {CELL} Q Q_N CLK D RESET_B VDD VSS\n.ends\n", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"))
    return CellBench(cell_function(CELL), corner_by_name(LIMITS, CORNER), netlist, 16e-12)


def test_the_setup_rise_decks_move_d_rising_the_gap_before_the_clock_and_read_q_at_the_pushed_out_deadline(paper_bench):
    recorder = Recorder({"far": {"reference_delay_q": 160e-12, "at_end_q": 1.2},
                         "safe": {"at_deadline_q": 0.65, "at_end_q": 1.2}, "unsafe": {"at_deadline_q": 0.1, "at_end_q": 1.2}})
    found = definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {})
    assert found.passed and found.reference_delay_ns == pytest.approx(0.16)
    far, safe, unsafe = recorder.decks
    hi = flop.search_bracket("setup", 20e-12, 20e-12)[1]
    for deck, gap_s in ((far, hi), (safe, 153e-12), (unsafe, 120e-12)):
        (launch, level), = [edge for edge in _edges_50(deck.text, "CLK") if edge[0] > 2e-9]
        d_rise, d_level = _edges_50(deck.text, "D")[-1]
        assert level == 1 and d_level == 1
        assert launch - d_rise == pytest.approx(gap_s, abs=1e-15)
    deadline = float(re.search(r"at_deadline_q find v\(Q\) at=(\S+)", safe.text)[1])
    assert deadline == pytest.approx(launch + flop.PUSHOUT * 160e-12, abs=1e-15)
    assert " when " not in safe.text + unsafe.text


def test_a_settled_lead_up_holds_the_race_levels_from_the_start_and_only_releases_the_clear(paper_bench):
    recorder = Recorder({"far": {"reference_delay_q": 160e-12, "at_end_q": 1.2},
                         "safe": {"at_deadline_q": 0.65, "at_end_q": 1.2}, "unsafe": {"at_deadline_q": 0.1, "at_end_q": 1.2}})
    found = definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {},
                             history="settled")
    assert found.passed
    for deck in recorder.decks:
        assert re.search(r"^vd D 0 pwl\(0 0 ", deck.text, re.M) and len(_edges_50(deck.text, "D")) == 1
        assert [level for _, level in _edges_50(deck.text, "CLK")] == [1]
        assert _edges_50(deck.text, "RESET_B") == [(pytest.approx(0.3e-9, abs=1e-12), 1)]
    # the search's lead-up stores 1 with D high first and sets D low before the race
    recorder.decks.clear()
    definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {})
    assert len(_edges_50(recorder.decks[0].text, "D")) == 2


def test_a_settled_lead_up_is_refused_where_it_cannot_leave_q_at_the_other_value(paper_bench):
    recorder = Recorder({})
    # hold rise stores 0: Q must start at 1, which only a preset leaves, and sg13g2_dfrbp_1 has none
    with pytest.raises(flop.Unreachable, match="needs a preset"):
        definition.check(paper_bench, recorder.run, "hold_rising", "rise", "D", 20e-12, 20e-12, -50e-12, 1e-15, {}, history="settled")
    with pytest.raises(ValueError, match="setup and hold only"):
        definition.check(paper_bench, recorder.run, "recovery_rising", "rise", "RESET_B", 20e-12, 20e-12, 50e-12, 1e-15, None,
                         history="settled")
    with pytest.raises(ValueError, match="history 'steady'"):
        definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {}, history="steady")
    assert recorder.decks == []


def test_a_settled_lead_up_storing_0_is_built_through_the_preset_where_the_cell_has_one():
    # sg13g2_sdfbbp_1 SCE setup rise at SCD=0 D=1 stores 0: SET_B asserted from time 0 leaves Q at 1
    ports = ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS")
    netlist = Netlist("sg13g2_sdfbbp_1", f".subckt sg13g2_sdfbbp_1 {' '.join(ports)}\n.ends\n", ports)
    scan = CellBench(cell_function("sg13g2_sdfbbp_1"), corner_by_name(LIMITS, CORNER), netlist, 16e-12)
    recorder = Recorder({"far": {"reference_delay_q": 160e-12, "at_end_q": 0.0},
                         "safe": {"at_deadline_q": 0.55, "at_end_q": 0.0}, "unsafe": {"at_deadline_q": 1.1, "at_end_q": 1.2}})
    found = definition.check(scan, recorder.run, "setup_rising", "rise", "SCE", 20e-12, 20e-12, 150e-12, 1e-15, {"SCD": 0, "D": 1},
                             history="settled")
    assert found.passed and found.history == "settled"
    for deck in recorder.decks:
        assert re.search(r"^vset_b SET_B 0 pwl\(0 0 ", deck.text, re.M)
        assert _edges_50(deck.text, "SET_B") == [(pytest.approx(0.3e-9, abs=1e-12), 1)]
        assert _edges_50(deck.text, "RESET_B") == [] and [level for _, level in _edges_50(deck.text, "CLK")] == [1]


def test_a_safe_run_without_its_deadline_measure_raises(paper_bench):
    recorder = Recorder({"far": {"reference_delay_q": 160e-12, "at_end_q": 1.2},
                         "safe": {"at_end_q": 1.2}, "unsafe": {"at_deadline_q": 0.1, "at_end_q": 1.2}})
    with pytest.raises(RunError, match="build/runs/safe: no finite value of at_deadline_q"):
        definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {})


def test_a_far_run_that_does_not_store_raises_naming_its_folder(paper_bench):
    recorder = Recorder({"far": {"reference_delay_q": 160e-12, "at_end_q": 0.9}})
    with pytest.raises(RunError, match="build/runs/far: Q does not store far from the race"):
        definition.check(paper_bench, recorder.run, "setup_rising", "rise", "D", 20e-12, 20e-12, 150e-12, 1e-15, {})


# the committed tables, by ngspice

CASES = [
    ("D", "setup_rising", "rise_constraint", {}),
    ("D", "setup_rising", "fall_constraint", {}),
    ("D", "hold_rising", "rise_constraint", {}),
    ("D", "hold_rising", "fall_constraint", {}),
    ("RESET_B", "recovery_rising", "rise_constraint", None),
    ("RESET_B", "removal_rising", "rise_constraint", None),
    ("CLK", "min_pulse_width", "rise_constraint", {"stored": 1}),
    ("CLK", "min_pulse_width", "fall_constraint", {"stored": 1}),
]


@pytest.mark.ngspice
def test_the_bench_steps_as_the_committed_table(bench):
    step_ps = float(re.search(r"Maximum time step (\S+) ps", LIB.read_text())[1])
    assert bench.tmax_s == pytest.approx(step_ps * 1e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("pin, timing_type, table, side", CASES, ids=[f"{c[1]}-{c[2]}" for c in CASES])
def test_the_committed_constraint_meets_its_definition(bench, pin, timing_type, table, side):
    related_ns, constrained_ns, value_ns = committed(pin, timing_type, table)
    assert related_ns == 0.02 and constrained_ns in (0.02, None)
    found = definition.check(bench, run_decks, timing_type, table.split("_")[0], pin, related_ns * NS,
                             None if constrained_ns is None else constrained_ns * NS, value_ns * NS, light_load_f(), side)
    assert found.passed, found


FAULT_SCRIPT = """
import dataclasses, json, sys
from pathlib import Path
from knetra.characterise import cell, definition, flop, timestep
from knetra.characterise.bench import CellBench, extracted_netlist
from knetra.kit.cells import cell_function
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.spice.runner import run_decks
assert Path(flop.__file__).resolve().is_relative_to(Path(sys.argv[1]).resolve()), flop.__file__
corner, function, netlist = corner_by_name(LIMITS, "typ_1p20V_25C"), cell_function("sg13g2_dfrbp_1"), extracted_netlist("sg13g2_dfrbp_1")
grids = cell.Grids()
load_f = grids.clock_load_pf[0] * 1e-12
step_s, _ = timestep.choose(lambda step: flop.clock_to_output(CellBench(function, corner, netlist, step),
                                                               grids.clock_slew_ns[0] * 1e-9, load_f)[0])
bench = CellBench(function, corner, netlist, step_s)
(search,) = run_decks([flop.search(bench, "setup_rising", "rise", 20e-12, 20e-12, load_f, pin="D", side={})[0]])
if search["values"]["hi_ok"] < 0.5 or search["values"]["lo_ok"] > 0.5:
    sys.exit(f"{search['folder']}: the search's bracket ends do not fail and pass as they must")
value_s = search["values"]["constraint_s"]
found = definition.check(bench, run_decks, "setup_rising", "rise", "D", 20e-12, 20e-12, value_s, load_f, {})
print(json.dumps(dict(dataclasses.asdict(found), passed=found.passed, search_folder=search["folder"])))
"""


@pytest.mark.ngspice
def test_a_search_with_the_constrained_edge_swapped_fails_the_check(tmp_path):
    result = json.loads(run_patched(tmp_path, PATCH, FAULT_SCRIPT))
    assert not result["passed"], result


# Design review DR-29: a constraint depends on the lead-up to the race. Each point is checked, 3 ps on the safe
# side of the re-characterised library's value there (the table's largest over the lead-ups), from the lead-up
# that once set a value past it: a clocked lead-up moved sg13g2_sdfbbp_1's D setup about 3.7 ps later at 0.02 ns;
# a settled one needed about 275 ps against 247.7 ps for its SCE setup rise at fast_1p32V_m40C and (0.3, 1) ns,
# and did not store at 5 of 164 side-state checks of the libraries of commit 8dcd38c, all at slow_1p08V_125C.
SCAN = "sg13g2_sdfbbp_1"
LEAD_UP_CASES = [
    ("typ_1p20V_25C", "D", (0.02, 0.02), {"SCE": 0, "SCD": 0}, "clocked"),
    ("typ_1p20V_25C", "D", (0.02, 0.02), {"SCE": 0, "SCD": 1}, "clocked"),
    ("fast_1p32V_m40C", "SCE", (0.3, 1.0), {"SCD": 1, "D": 0}, "settled"),
    ("slow_1p08V_125C", "SCE", (2.5, 2.5), {"SCD": 1, "D": 0}, "settled"),
    ("slow_1p08V_125C", "SCE", (2.5, 0.02), {"SCD": 1, "D": 0}, "settled"),
    ("slow_1p08V_125C", "SCE", (0.02, 2.5), {"SCD": 1, "D": 0}, "settled"),
    ("slow_1p08V_125C", "SCD", (0.02, 2.5), {"SCE": 1, "D": 0}, "settled"),
    ("slow_1p08V_125C", "SCD", (0.02, 0.02), {"SCE": 1, "D": 0}, "settled"),
]


def _scan_value_ns(corner: str, pin: str, point: tuple) -> tuple[float, float]:
    """(value ns, time step s) of sg13g2_sdfbbp_1's setup_rising rise_constraint of `pin` at a grid point; a table
    left out of the library is a listed miss (signoff/pending)."""
    lib = ROOT / "lib" / corner / f"{SCAN}.lib"
    (timing,) = [t for t in read(lib).cells[0].pin(pin).timings if t.timing_type == "setup_rising"]
    if "rise_constraint" not in timing.tables:
        pytest.xfail(f"{pin} setup_rising rise_constraint is left out of {lib.name} at {corner} (signoff/pending)")
    table = timing.tables["rise_constraint"]
    value = table.values[table.index_1.index(point[0])][table.index_2.index(point[1])]
    step_ps = float(re.search(r"Maximum time step (\S+) ps", lib.read_text())[1])
    return value, step_ps * 1e-12


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, pin, point, side, history", LEAD_UP_CASES,
                         ids=[f"{c[0]}-{c[1]}-{c[2][0]:g},{c[2][1]:g}-{'-'.join(f'{k}{v}' for k, v in c[3].items())}-{c[4]}"
                              for c in LEAD_UP_CASES])
def test_sdfbbp_1_setup_meets_its_definition_from_the_lead_up_that_once_moved_it(corner, pin, point, side, history):
    value_ns, step_s = _scan_value_ns(corner, pin, point)
    function, netlist = cell_function(SCAN), extracted_netlist(SCAN)
    scan = CellBench(function, corner_by_name(LIMITS, corner), netlist, step_s)
    found = definition.check(scan, run_decks, "setup_rising", "rise", pin, point[0] * NS, point[1] * NS, value_ns * NS,
                             light_load_f(), side, history=history)
    assert found.safe_stores, found
