"""A flip-flop's delay tables against any load on its other output: the loadings of a delay point and the middle
of their figures (knetra/characterise/cell.py), the run plan that counts them, and the sign-off's bench
bench-other-load (knetra/bench/other_load.py)."""
from pathlib import Path

import pytest

from knetra.bench import other_load
from knetra.bench.environment import BenchError
from knetra.characterise import cell, flop
from knetra.characterise.bench import CellBench, extracted_netlist
from knetra.kit.cells import cell_function
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.liberty.model import Cell, Pin, Table, Timing
from knetra.liberty.reader import LibertyError
from knetra.spice.runner import RunError, run_decks

PS, PF = 1e-12, 1e-12
P = flop.Pins("CLK", True, "D", "RESET_B", False, "Q", "Q_N", "D", ("D",))
MAX = 0.3 * PF
LOAD = 0.05 * PF


# loadings of one point

def test_each_output_at_the_load_with_the_other_open_and_at_its_max_capacitance():
    assert cell.loadings(LOAD, MAX) == [(LOAD, None), (LOAD, MAX), (None, LOAD), (MAX, LOAD)]


def test_at_the_max_capacitance_one_loading_serves_both_outputs():
    assert cell.loadings(MAX, MAX) == [(MAX, None), (MAX, MAX), (None, MAX)]


# the middle of the two ends, by hand: sg13g2_dfrbp_2 at typ_1p20V_25C, CLK 0.035 ns, Q at 50 fF, Q rising
# 286.85 ps with Q_N open and 268.21 ps with Q_N at 0.3 pF (the issue's runs): middle 277.53 ps, half 9.32 ps
Q_OPEN = {"cell_rise_Q": 286.85 * PS, "rise_transition_Q": 110.47 * PS, "cell_fall_Q_N": 1.0, "fall_transition_Q_N": 1.0}
Q_MAX = {"cell_rise_Q": 268.21 * PS, "rise_transition_Q": 110.07 * PS, "cell_fall_Q_N": 2.0, "fall_transition_Q_N": 2.0}
QN_OPEN = {"cell_rise_Q": 3.0, "rise_transition_Q": 3.0, "cell_fall_Q_N": 240.02 * PS, "fall_transition_Q_N": 114.12 * PS}
QN_MAX = {"cell_rise_Q": 4.0, "rise_transition_Q": 4.0, "cell_fall_Q_N": 240.60 * PS, "fall_transition_Q_N": 114.28 * PS}


def ends(q_open=Q_OPEN, q_max=Q_MAX, qn_open=QN_OPEN, qn_max=QN_MAX) -> dict:
    return {(LOAD, None): q_open, (LOAD, MAX): q_max, (None, LOAD): qn_open, (MAX, LOAD): qn_max}


def test_the_middle_of_the_ends_by_hand():
    figures, halves = cell.middle_of_ends(P, ends(), LOAD, MAX)
    assert figures["cell_rise_Q"] == pytest.approx(277.53 * PS)
    assert halves["cell_rise_Q"] == pytest.approx(9.32 * PS)
    assert figures["fall_transition_Q_N"] == pytest.approx(114.20 * PS)
    # each output's figures from its own loadings, never the other output's
    assert set(figures) == {"cell_rise_Q", "rise_transition_Q", "cell_fall_Q_N", "fall_transition_Q_N"}
    assert all(value < 1e-9 for value in figures.values())


@pytest.mark.parametrize("swap", [False, True])
def test_the_middle_is_the_same_whichever_end_is_larger(swap):
    q_open, q_max = (Q_MAX, Q_OPEN) if swap else (Q_OPEN, Q_MAX)
    figures, halves = cell.middle_of_ends(P, ends(q_open, q_max), LOAD, MAX)
    assert figures["cell_rise_Q"] == pytest.approx(277.53 * PS)
    assert halves["cell_rise_Q"] == pytest.approx(9.32 * PS)


def test_a_missing_loading_fails():
    found = ends()
    del found[(MAX, LOAD)]
    with pytest.raises(RunError, match="no figures with the outputs loaded"):
        cell.middle_of_ends(P, found, LOAD, MAX)


def test_a_figure_of_neither_output_fails():
    garbled = dict(Q_OPEN, cell_rise_QX=1.0)
    with pytest.raises(RunError, match="cell_rise_QX is not a delay or transition of Q or Q_N"):
        cell.middle_of_ends(P, ends(q_open=garbled), LOAD, MAX)


class StandIn:
    """A counter whose runs give each deck's figures from a table, by the deck's loads and side state."""

    def __init__(self, figures):
        self.figures, self.decks = figures, []

    def run(self, decks):
        self.decks += decks
        return [{"values": self.figures[deck]} for deck in decks]


def test_both_ends_keep_the_slowest_state_at_each_end_then_the_middle():
    # two side states: the slower is state 1 with Q_N open, state 0 with Q_N at max; each end its own slowest
    by_state = {(LOAD, None): [dict(Q_OPEN, cell_rise_Q=270 * PS), Q_OPEN], (LOAD, MAX): [Q_MAX, dict(Q_MAX, cell_rise_Q=260 * PS)],
                (None, LOAD): [QN_OPEN, QN_OPEN], (MAX, LOAD): [QN_MAX, QN_MAX]}
    counter = StandIn({(loads, side): by_state[loads][side] for loads in by_state for side in (0, 1)})
    spread = {}
    [figures] = cell._both_ends(counter, P, lambda slew_s, loads, side: (loads, side), [(0.035, 0.05)], range(2), MAX, spread)
    assert figures["cell_rise_Q"] == pytest.approx(277.53 * PS)
    assert len(counter.decks) == 8
    ratio, half, x, y = spread["cell_rise_Q"]
    # judged at the lesser end's bound: 9.32 ps over 5% of 268.21 ps
    assert half == pytest.approx(9.32 * PS) and ratio == pytest.approx(9.32 / (0.05 * 268.21)) and (x, y) == (0.035, 0.05)


def test_the_log_names_the_widest_half_difference():
    lines = cell.spread_lines("clock CLK", {"cell_rise_Q": (0.67, 9.32 * PS, 0.035, 0.05), "cell_fall_Q": (0.4, 5 * PS, 0.02, 0.1)}, MAX)
    assert lines == ["clock CLK: each output's figures the middle of those with the other output open and at 0.3 pF; half their "
                     "difference at most 0.67 x the bound (cell_rise_Q, 9.32 ps at 0.035 ns, 0.05 pF)"]


# an arc whose two ends cannot both be met is left out whole

from knetra.kit.cells import DelayArc  # noqa: E402

ARCS = [DelayArc("Q", "SET_B", "preset", "negative_unate", ("rise",), "fall"),
        DelayArc("Q_N", "SET_B", "clear", "positive_unate", ("fall",), "fall"),
        DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), "rise")]


@pytest.mark.parametrize("ratio, left", [(1.001, True), (0.999, False)])
def test_an_arc_is_left_out_just_past_twice_the_bound_apart(ratio, left):
    missed = cell.beyond_the_bound({"rise_transition_Q": (ratio, 3 * PS, 2.5, 0.001), "cell_fall_Q_N": (0.2, 1 * PS, 0.02, 0.001)})
    log = []
    found = cell.left_out_arcs(ARCS, "SET_B", missed, "preset SET_B", MAX, log)
    assert [(arc["pin"], arc["timing_type"], arc["table"]) for arc in found] == ([("Q", "preset", "rise_transition")] if left else [])
    assert len(log) == int(left)
    if left:
        assert log[0] == ("preset SET_B: the preset arc to Q left out: its rise_transition with the other output open and at 0.3 pF "
                          f"differs by 6 ps at 2.5 ns, 0.001 pF, so the middle lies {ratio:.3g} x the bound from either end")


@pytest.mark.parametrize("order", [0, 1])
def test_a_left_out_arc_names_its_worst_table_in_either_order(order):
    items = [("rise_transition_Q", (1.5, 3 * PS, 2.5, 0.001)), ("cell_rise_Q", (1.2, 9 * PS, 1.6, 0.001))]
    found = cell.left_out_arcs(ARCS, "SET_B", dict(items if order == 0 else items[::-1]), "preset SET_B", MAX, [])
    assert [(arc["table"], arc["over_bound"]) for arc in found] == [("rise_transition", 1.5)]


def test_a_left_out_arc_is_not_written_and_the_others_are():
    slews, loads = [0.02, 2.5], [0.001, 0.3]
    names = ["cell_rise_Q", "rise_transition_Q", "cell_fall_Q_N", "fall_transition_Q_N"]
    points = {(x, y): {name: 1e-10 for name in names} for x in slews for y in loads}
    timings = {"Q": [], "Q_N": []}
    gone = [{"pin": "Q", "related_pin": "SET_B", "timing_type": "preset", "table": "rise_transition"}]
    cell._add_timings(ARCS, "SET_B", slews, loads, points, timings, gone)
    assert timings["Q"] == [] and [(t.related_pin, t.timing_type) for t in timings["Q_N"]] == [("SET_B", "clear")]


# the run plan counts the loadings

def test_the_plan_counts_four_loadings_a_point_and_three_at_the_max_capacitance():
    plan = cell.plan(cell_function("sg13g2_dfrbp_2"), cell.Grids())
    # 49 grid points and 36 centres, 4 loadings each but for the 7 points at 0.3 pF with 3: 85 x 4 - 7 = 333;
    # the clear family in 4 side states
    assert (plan.clock_runs, plan.clear_runs) == (333, 4 * 333)
    assert cell.plan(cell_function("sg13g2_dfrbp_2"), cell.Grids(), centres=False).clock_runs == 49 * 4 - 7


# the deck's loads

def test_an_open_output_has_no_load_card_and_the_window_takes_the_heavier_load():
    bench = CellBench(cell_function("sg13g2_dfrbp_2"), corner_by_name(LIMITS, "typ_1p20V_25C"), extracted_netlist("sg13g2_dfrbp_2"), 16e-12)
    deck, names = flop.clock_to_output(bench, 0.035e-9, (LOAD, None))
    assert "cq Q 0 5e-14" in deck.text and "cq_n " not in deck.text and "Q_N open" in deck.text
    light, heavy = (flop.clock_to_output(bench, 0.035e-9, (LOAD, loads))[0].text for loads in (None, MAX))
    assert light.count(".tran") == heavy.count(".tran") == 1
    assert "Q_N 0 3e-13" in heavy and "load 50 fF on Q, load 300 fF on Q_N" in heavy


def test_both_outputs_open_fails():
    bench = CellBench(cell_function("sg13g2_dfrbp_2"), corner_by_name(LIMITS, "typ_1p20V_25C"), extracted_netlist("sg13g2_dfrbp_2"), 16e-12)
    with pytest.raises(ValueError, match="at least one capacitance"):
        flop.clock_to_output(bench, 0.035e-9, (None, None))


# the bench's comparison

def point(table="cell_rise", other="open", pin="Q"):
    return other_load.Point(pin, table, 0.035, 0.05, other)


@pytest.mark.parametrize("order", [0, 1])
def test_the_bench_takes_the_worst_ratio_in_either_order(order):
    points = [(point(other="open"), (270.6 * PS, 286.8 * PS)), (point(other="max_capacitance"), (270.6 * PS, 268.2 * PS))]
    worst, at = other_load.worst_over_bound(dict(points if order == 0 else points[::-1]), "delay")
    assert at.other == "open" and worst == pytest.approx(16.2 / (0.05 * 286.8))


def test_the_bench_just_past_the_bound():
    # (Liberty, ngspice): 5% of the ngspice value
    worst, _ = other_load.worst_over_bound({point(): (105.001 * PS, 100.0 * PS)}, "delay")
    assert 1 < worst < 1.001
    worst, _ = other_load.worst_over_bound({point(): (104.999 * PS, 100.0 * PS)}, "delay")
    assert worst < 1
    # 2 ps governs under 40 ps
    worst, _ = other_load.worst_over_bound({point("rise_transition"): (22.001 * PS, 20.0 * PS)}, "transition")
    assert 1 < worst < 1.001


def test_the_bench_of_no_delay_point_fails():
    with pytest.raises(BenchError, match="no delay point"):
        other_load.worst_over_bound({point("rise_transition"): (1.0, 1.0)}, "delay")


# a table whose corners all differ, none of its cells a plane
INDEX_1, INDEX_2 = [0.02, 0.08, 0.2], [0.025, 0.055, 0.1]
VALUES = [[0.100, 0.130, 0.180], [0.106, 0.137, 0.190], [0.118, 0.150, 0.210]]


def liberty_cell(values=VALUES, tables=("cell_rise",), max_capacitance=0.3) -> Cell:
    timing = Timing("CLK", "rising_edge", "non_unate", {name: Table("delay_template", INDEX_1, values, INDEX_2) for name in tables})
    return Cell("sg13g2_dfrbp_2", 1.0, None, [Pin("Q", "output", "IQ", timings=[timing], max_capacitance_pf=max_capacitance)])


@pytest.mark.parametrize("x, y, by_hand", [
    # off the grid in both axes, first intervals: u = 0.25, v = 1/6
    (0.035, 0.03, 0.75 * 5 / 6 * 0.100 + 0.25 * 5 / 6 * 0.106 + 0.75 / 6 * 0.130 + 0.25 / 6 * 0.137),
    # in the last interval of both axes: u = 0.5, v = 0.5
    (0.14, 0.0775, 0.25 * (0.137 + 0.150 + 0.190 + 0.210)),
])
def test_the_liberty_value_is_bilinear_off_the_grid(x, y, by_hand):
    assert other_load.liberty_value_s(liberty_cell(), "Q", "CLK", "cell_rise", x, y) == pytest.approx(by_hand * 1e-9)


def test_a_missing_table_fails_the_bench():
    with pytest.raises(BenchError, match="0 timing groups of Q related CLK with cell_fall"):
        other_load.liberty_value_s(liberty_cell(), "Q", "CLK", "cell_fall", 0.035, 0.05)


def test_a_missing_library_fails_before_any_run(tmp_path):
    with pytest.raises(BenchError, match="no committed library"):
        other_load.library_cell("typ_1p20V_25C", "sg13g2_dfrbp_2", root=tmp_path)


def test_a_garbled_library_fails(tmp_path):
    path = tmp_path / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (x) { cell (sg13g2_dfrbp_2) { pin (Q) { direction : output; ")
    with pytest.raises(LibertyError, match="cannot parse"):
        other_load.library_cell("typ_1p20V_25C", "sg13g2_dfrbp_2", root=tmp_path)


def test_a_garbled_library_fails_the_bench_before_any_run(tmp_path, monkeypatch, capsys):
    from test_receiver import signoff_environment
    path = tmp_path / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (x) {")
    monkeypatch.setattr(other_load, "run_decks", lambda decks: pytest.fail("a run started"))
    (tmp_path / "bench").mkdir()
    environ = signoff_environment(tmp_path / "bench", cell="sg13g2_dfrbp_2")
    assert other_load.main("sg13g2_dfrbp_2", environ, root=tmp_path) == 1
    assert "cannot parse" in capsys.readouterr().err


def test_the_bench_runs_each_output_at_three_loads_with_the_other_open_and_at_its_max_capacitance():
    groups = other_load.plan(P, {"Q": MAX, "Q_N": 0.25 * PF})
    assert len(groups) == 2 * 2 * 3 * 2
    assert ("Q", 0.035, 0.05, "open", (LOAD, None)) in groups
    assert ("Q", 0.035, 0.05, "max_capacitance", (LOAD, 0.25 * PF)) in groups
    assert ("Q_N", 0.1, 0.077, "max_capacitance", (MAX, pytest.approx(0.077 * PF))) in groups
    with pytest.raises(BenchError, match="other output 'half'"):
        other_load.loads_of(P, "Q", LOAD, "half", {"Q": MAX, "Q_N": MAX})


# a second simulation at one point: the bench's deck in the sign-off's setting against the characterisation's
# own deck at the same loads, four figures of Q; a factor of 2 or a swapped edge is far outside 1%

@pytest.mark.ngspice
def test_the_bench_deck_agrees_with_the_characterisation_deck_at_one_point(tmp_path):
    from test_receiver import signoff_environment
    from knetra.bench.environment import from_environment
    cell_name = "sg13g2_dfrbp_2"
    setting = from_environment(cell_name, signoff_environment(tmp_path, cell=cell_name))
    bench = CellBench(cell_function(cell_name), setting.corner, extracted_netlist(cell_name), other_load.TMAX_S)
    p = flop.pins_of(bench)
    ours, theirs = run_decks([other_load.deck(setting, p, 0.035, (LOAD, None), 0), flop.clock_to_output(bench, 0.035e-9, (LOAD, None))[0]])
    for name in ("cell_rise_Q", "rise_transition_Q", "cell_fall_Q", "fall_transition_Q"):
        assert ours["values"][name] == pytest.approx(theirs["values"][name], rel=0.01)
    # Q's rise and fall differ by more than 5%, so a swapped edge would fall far outside the 1% the decks agree to
    assert abs(ours["values"]["cell_rise_Q"] - ours["values"]["cell_fall_Q"]) > 0.05 * ours["values"]["cell_fall_Q"]


def test_the_bench_is_listed_for_the_three_flip_flops_with_its_figures():
    text = Path("signoff/knetra.toml").read_text()
    for cell_name in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"):
        short = cell_name.removeprefix("sg13g2_")
        assert f'command = "env KNETRA_JOBS=1 .venv/bin/knetra bench-other-load --cell {cell_name}"' in text
        for figure in ("delay_worst_over_bound", "transition_worst_over_bound"):
            assert f'figure = "other_load_{short}.{figure}"\nmax = 1' in text
        assert f'figure = "other_load_{short}.points"\nmin = 1' in text


# the delays-only run: what it carries over

from knetra.characterise import run as characterise_run  # noqa: E402

HEADER_LINES = [
    "sg13g2_dfrbp_2 at typ_1p20V_25C (mos_tt, 1.2 V, 25 C).",
    "Maximum time step 16 ps by the halving test; 5587 transient runs (the constraint tables alone, with the time-step test; 2458 by their run plan on the starting grids, before refinement).",
    "Each output's delay and transition tables hold the middle of its figures with the other output open and at its max_capacitance (0.3 pF), so that they hold for any load on the other output between the two.",
    "Constraint searches bisect to a bracket of 0.5 ps or narrower (at least 14 steps); ...",
    "Searches started from the values of lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib at commit a39c023, which moves no value.",
    "Grid: time step: 16 ps moves 0.0753% on halving; 16 ps used",
    "Grid: clock CLK: refinement round 1: 2 centre misses; grid now 13 x 8",
    "Carried: Grid: D setup_rising rise_constraint: refinement round 1, grid cells whose centre is over 1 x the bound: 1; grid now 5 x 5",
    "Grid: RESET_B min_pulse_width fall_constraint: refinement round 1: 1; grid now 5",
    "Left out after this library was written: rise_constraint of D (hold_rising, related CLK): its proof missing",
]


def test_a_delays_only_run_carries_the_constraint_lines_of_the_header():
    kept = characterise_run._lines_on(HEADER_LINES, cell_function("sg13g2_dfrbp_2"), delays=False)
    assert kept == [HEADER_LINES[3], HEADER_LINES[4], HEADER_LINES[7].removeprefix("Carried: "), HEADER_LINES[8], HEADER_LINES[9]]


def test_a_constraints_only_run_carries_the_delay_lines_of_the_header():
    kept = characterise_run._lines_on(HEADER_LINES, cell_function("sg13g2_dfrbp_2"), delays=True)
    assert kept == [HEADER_LINES[2], HEADER_LINES[6]]


@pytest.mark.parametrize("text, message", [(None, "no summary beside the library"), ("{", "not JSON"),
                                           ('{"transients": 1, "grids": {}}', "no constraint_proofs, constraint_lead_ups")])
def test_a_missing_or_garbled_summary_fails_a_delays_only_run(tmp_path, text, message):
    path = tmp_path / "x.summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError, match=message):
        characterise_run._summary(path)


def test_a_delays_only_run_replaces_the_output_timings_alone():
    delay = lambda value: Table("delay_template", INDEX_1, [[value] * 3] * 3, INDEX_2)
    committed_q = Pin("Q", "output", "IQ", timings=[Timing("CLK", "rising_edge", "non_unate", {"cell_rise": delay(0.2)})])
    constraint = Timing("CLK", "setup_rising", None, {"rise_constraint": Table("constraint_template", [0.02, 2.5], [[0.1, 0.2]] * 2, [0.02, 2.5])})
    committed_d = Pin("D", "input", capacitance_pf=0.002, timings=[constraint])
    fresh_q = Pin("Q", "output", "IQ", timings=[Timing("CLK", "rising_edge", "non_unate", {"cell_rise": delay(0.3)})])
    fresh_d = Pin("D", "input", capacitance_pf=None, timings=[])
    wrap = lambda *pins: type("Lib", (), {"cells": [Cell("sg13g2_dfrbp_2", 1.0, None, list(pins))]})()
    merged = characterise_run._carry(wrap(committed_d, committed_q), wrap(fresh_d, fresh_q), Path("x.lib"),
                                     lambda pin, timing: pin.direction == "output")
    d, q = merged.cells[0].pins
    assert d.timings == [constraint] and d.capacitance_pf == 0.002
    assert q.timings[0].tables["cell_rise"].values[0][0] == 0.3
