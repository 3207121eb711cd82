"""A flip-flop's delay tables against any load on its other output: a delay deck's output loads and the
sign-off's bench bench-other-load (knetra/bench/other_load.py)."""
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

