import json
import math
from pathlib import Path

import pytest

from knetra.bench import receiver as bench
from knetra.bench.environment import BenchError
from knetra.characterise.bench import CellBench
from knetra.drivers import models, receiver
from knetra.drivers.models import ModelError
from knetra.kit.cells import CellFunction, Latch, cell_function
from knetra.kit.corners import LIMITS, corner_by_name, header_lines
from knetra.liberty.reader import read
from knetra.line.response import delay_and_slew, single_pole
from knetra.spice.runner import RunError, parse_log

PS, FF = 1e-12, 1e-15
CELL = "sg13g2_dfrbp_1"
LATCHES = ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")
CELLS = (CELL, "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1") + LATCHES
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
PINS = {
    "sg13g2_dfrbp_1": {"CLK", "D", "RESET_B"},
    "sg13g2_dfrbp_2": {"CLK", "D", "RESET_B"},
    "sg13g2_sdfbbp_1": {"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"},
    "sg13g2_dlhq_1": {"D", "GATE"},
    "sg13g2_dllrq_1": {"D", "GATE_N", "RESET_B"},
    "sg13g2_slgcp_1": {"CLK", "GATE", "SCE"},
}


# the fit

def test_a_step_through_20_kohm_into_5_ff_by_hand():
    # 20 kohm x 5 fF x ln 2 = 100 ps x 0.6931 = 69.31 ps
    assert receiver.predicted_delay_s(5 * FF, 20e3, 0.0) / PS == pytest.approx(69.31, abs=0.01)


def test_the_ramp_delay_is_the_line_models_own_response():
    t0, tau = 1e-9, receiver.SOURCE_SLEW_S / 0.6
    half, _ = delay_and_slew(single_pole(20e3 * 5 * FF), t0, tau)
    assert receiver.predicted_delay_s(5 * FF, 20e3, receiver.SOURCE_SLEW_S) == pytest.approx(half - t0 - tau / 2, rel=1e-6)


def test_the_regression_recovers_a_known_c_l():
    delays = [receiver.predicted_delay_s(5 * FF, ohm, receiver.SOURCE_SLEW_S) for ohm in receiver.RESISTORS_OHM]
    found = receiver.fit_c_l(receiver.RESISTORS_OHM, delays)
    assert found.c_l_ff == pytest.approx(5.0, rel=1e-6)
    assert found.worst_residual_pct < 1e-4


def test_the_residuals_show_a_planted_misfit():
    # the 40 kohm point 3% slow: C_L moves up a little and that point keeps the largest misfit, model fast
    delays = [receiver.predicted_delay_s(5 * FF, ohm, receiver.SOURCE_SLEW_S) for ohm in receiver.RESISTORS_OHM]
    delays[-1] *= 1.03
    found = receiver.fit_c_l(receiver.RESISTORS_OHM, delays)
    assert 5.0 < found.c_l_ff < 5.15
    assert found.worst_residual_pct == pytest.approx(abs(found.residual_pct[-1]))
    assert found.residual_pct[-1] < 0


def test_a_fit_on_one_point_or_a_negative_delay_fails():
    with pytest.raises(receiver.ReceiverError, match="two or more"):
        receiver.fit_c_l([20e3], [69e-12])
    with pytest.raises(receiver.ReceiverError, match="not positive"):
        receiver.fit_c_l([10e3, 20e3], [30e-12, -1e-12])


# the states of the latches' decks
# Each row: the pin's edge, then every other input's level at that edge. The latch starts open with
# data_in at 0 (its state 0); the enable closes, each data_in pin moves with the latch closed, the enable
# opens with data_in still 0, the clear asserts and releases with the state already 0. Every output holds 0
# throughout: Q is the state, GCLK = CLK * int_GATE with int_GATE = 0.
STATES = {
    "sg13g2_dlhq_1": [  # open while GATE is high
        ("fall_GATE", {"D": 0}),
        ("rise_D", {"GATE": 0}),
        ("fall_D", {"GATE": 0}),
        ("rise_GATE", {"D": 0}),
    ],
    "sg13g2_dllrq_1": [  # open while GATE_N is low; RESET_B clears while low
        ("rise_GATE_N", {"D": 0, "RESET_B": 1}),
        ("rise_D", {"GATE_N": 1, "RESET_B": 1}),
        ("fall_D", {"GATE_N": 1, "RESET_B": 1}),
        ("fall_GATE_N", {"D": 0, "RESET_B": 1}),
        ("fall_RESET_B", {"D": 0, "GATE_N": 0}),
        ("rise_RESET_B", {"D": 0, "GATE_N": 0}),
    ],
    "sg13g2_slgcp_1": [  # latch open while CLK is low; data_in GATE + SCE
        ("rise_CLK", {"GATE": 0, "SCE": 0}),
        ("rise_GATE", {"CLK": 1, "SCE": 0}),
        ("fall_GATE", {"CLK": 1, "SCE": 0}),
        ("rise_SCE", {"CLK": 1, "GATE": 0}),
        ("fall_SCE", {"CLK": 1, "GATE": 0}),
        ("fall_CLK", {"GATE": 0, "SCE": 0}),
    ],
}
HELD = {"sg13g2_dlhq_1": {"Q": 0}, "sg13g2_dllrq_1": {"Q": 0}, "sg13g2_slgcp_1": {"GCLK": 0}}


def levels_at(seq: receiver.Sequence, at_s: float) -> dict[str, int]:
    """Every input's level just before the edge at at_s."""
    found = {}
    for pin, level in seq.start.items():
        for edge in seq.edges[pin]:
            if edge.at_s < at_s:
                level = edge.level
        found[pin] = level
    return found


def state_table(function: CellFunction) -> list[tuple[str, dict[str, int]]]:
    seq = receiver.sequence(CellBench(function, corner_by_name(LIMITS, "typ_1p20V_25C"), None, 1e-12))
    return [(event.name, {pin: level for pin, level in levels_at(seq, event.at_s).items() if pin != event.pin})
            for event in seq.events]


@pytest.mark.parametrize("cell", LATCHES)
def test_each_latch_pins_state_from_the_function(cell):
    assert state_table(cell_function(cell)) == STATES[cell]


@pytest.mark.parametrize("cell", LATCHES)
def test_every_latch_output_holds_its_level(cell):
    seq = receiver.sequence(CellBench(cell_function(cell), corner_by_name(LIMITS, "typ_1p20V_25C"), None, 1e-12))
    assert seq.held == HELD[cell]
    assert {event.pin for event in seq.events} == PINS[cell]


def test_an_inverting_data_in_moves_its_pin_down_first():
    # data_in = !D holds 0 with D at 1: D falls and rises with the latch closed
    function = CellFunction(name="an_inverting_latch", inputs=("D", "GATE"), outputs={"Q": "IQ"},
                            latch=Latch(iq="IQ", iqn="IQN", enable="GATE", data_in="!D"))
    assert state_table(function) == [("fall_GATE", {"D": 1}), ("fall_D", {"GATE": 0}), ("rise_D", {"GATE": 0}),
                                     ("rise_GATE", {"D": 1})]


def test_a_latch_with_a_preset_has_no_sequence():
    function = CellFunction(name="a_latch_with_a_preset", inputs=("D", "GATE", "SET_B"), outputs={"Q": "IQ"},
                            latch=Latch(iq="IQ", iqn="IQN", enable="GATE", data_in="D", preset="!SET_B"))
    with pytest.raises(receiver.ReceiverError, match="preset"):
        receiver.sequence(CellBench(function, corner_by_name(LIMITS, "typ_1p20V_25C"), None, 1e-12))


@pytest.mark.parametrize("cell", CELLS)
def test_an_output_off_its_rail_fails_the_fit_and_the_bench(cell, tmp_path):
    seq = receiver.sequence(CellBench(cell_function(cell), corner_by_name(LIMITS, "typ_1p20V_25C"), None, 1e-12))
    vdd_v, pin = 1.2, next(iter(seq.held))
    margins = {f"margin_{out}_r0": vdd_v for out in seq.held}
    receiver.check_quiet(seq, margins, vdd_v, "_r0", "build/runs/0123")
    with pytest.raises(RunError, match=f"output {pin} switched"):
        receiver.check_quiet(seq, dict(margins, **{f"margin_{pin}_r0": 0.85 * vdd_v}), vdd_v, "_r0", "build/runs/0123")
    quiet = {(f"trough_{out}" if level else f"peak_{out}"): level * vdd_v for out, level in seq.held.items()}
    assert bench.switched(seq, quiet, vdd_v) == []
    off = 0.85 * vdd_v if seq.held[pin] else 0.15 * vdd_v
    moved = dict(quiet, **{(f"trough_{pin}" if seq.held[pin] else f"peak_{pin}"): off})
    assert bench.switched(seq, moved, vdd_v) and pin in bench.switched(seq, moved, vdd_v)[0]


# receiver fit per corner: halving tests of the time step from 2 ps, each test two decks (the step and its
# half) of one transient per resistor (3, 6, 12, 25, 40 kohm); the fit reuses the accepted step's deck:
#   one test (2 ps accepted):    (1 + 1) decks x 5 transients = 10
#   two tests (1 ps accepted):   (2 + 1) decks x 5 transients = 15
#   three tests (0.5 ps accepted): (3 + 1) decks x 5 transients = 20
RECEIVER_RUNS = {
    "sg13g2_dfrbp_1": {"typ_1p20V_25C": 10, "slow_1p08V_125C": 10, "fast_1p32V_m40C": 10},
    "sg13g2_dlhq_1": {"typ_1p20V_25C": 15, "slow_1p08V_125C": 15, "fast_1p32V_m40C": 20},
    "sg13g2_dllrq_1": {"typ_1p20V_25C": 15, "slow_1p08V_125C": 10, "fast_1p32V_m40C": 20},
    "sg13g2_slgcp_1": {"typ_1p20V_25C": 15, "slow_1p08V_125C": 15, "fast_1p32V_m40C": 10},
    "sg13g2_dfrbp_2": {"typ_1p20V_25C": 10, "slow_1p08V_125C": 15, "fast_1p32V_m40C": 20},
    # the preset's own sequence adds one deck of 5 transients at the accepted step
    "sg13g2_sdfbbp_1": {"typ_1p20V_25C": 20, "slow_1p08V_125C": 20, "fast_1p32V_m40C": 15},
}
SEQUENCES = {"sg13g2_sdfbbp_1": 2}


def test_the_run_count_per_corner():
    assert len(receiver.RESISTORS_OHM) == 5
    assert [receiver.run_count(tests) for tests in (1, 2, 3)] == [10, 15, 20]
    assert receiver.run_count(1, sequences=2) == 15


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_each_committed_model_states_its_runs(cell, corner):
    section = models.section(corner, cell, "receiver")
    assert section["generator"] == f"knetra fit-receiver --cell {cell} --corner {corner}"
    sequences = SEQUENCES.get(cell, 1)
    assert section["transients"] == receiver.run_count(len(section["timestep_history"]), sequences=sequences) == RECEIVER_RUNS[cell][corner]
    assert sum(run["fit"] for run in section["runs"]) == sequences
    assert all(len(run["key"]) == 64 for run in section["runs"])
    assert set(section["pins"]) == PINS[cell]
    for edges in section["pins"].values():
        assert set(edges) == {"rise", "fall"}
        for edge in edges.values():
            assert len(edge["delay_ps"]) == len(edge["residual_pct"]) == len(receiver.RESISTORS_OHM)


# second simulation: Liberty's charge over swing
# At typ the fitted C_L (mean of rise and fall) over the Liberty's `capacitance` (charge over the whole
# swing, knetra/characterise/flop.py pin_charge) is 0.68 for CLK (2.26 / 3.32 fF), 0.66 for D
# (1.37 / 2.05 fF) and 0.99 for RESET_B (5.65 / 5.71 fF). The two differ by definition: C_L holds the
# charge drawn up to the pin's 50% point, and CLK and D draw about two thirds of their swing's charge after
# it, as the gates behind them switch (a fixed capacitance would draw half). A probe run behind 40 kohm
# gave charge to the 50% point over half the swing of 2.31 and 2.34 fF for CLK, 1.37 and 1.43 fF for D
# (rise, fall), against 3.32 and 2.06 fF over the whole swing.
# The latches at typ, C_L (mean of rise and fall) over `capacitance` of lib/typ_1p20V_25C/<cell>.lib:
#   sg13g2_dlhq_1   D 1.824 / 2.684 fF = 0.68, GATE 2.014 / 2.906 fF = 0.69
#   sg13g2_dllrq_1  D 1.767 / 2.531 fF = 0.70, GATE_N 2.013 / 2.919 fF = 0.69, RESET_B 2.304 / 2.377 fF = 0.97
#   sg13g2_slgcp_1  CLK 3.804 / 4.660 fF = 0.82, GATE 1.750 / 2.686 fF = 0.65, SCE 1.706 / 2.295 fF = 0.74
# The data and enable pins draw part of their charge after the 50% point as the flip-flop's do; the clears
# and the clock gate's CLK, which drive fewer gates that switch, come closer to 1. The bound 0.6 to 1.2
# holds every pin and fails each one at twice or half its C_L.
RATIO_LOW, RATIO_HIGH = 0.6, 1.2


def liberty_ratios(cell_name: str) -> dict[str, float]:
    corner = "typ_1p20V_25C"
    cell = read(Path(f"lib/{corner}/{cell_name}.lib")).cells[0]
    section = models.section(corner, cell_name, "receiver")
    ratios = {}
    for pin, edges in section["pins"].items():
        c_l_ff = (edges["rise"]["c_l_ff"] + edges["fall"]["c_l_ff"]) / 2
        ratios[pin] = c_l_ff / (cell.pin(pin).capacitance_pf * 1e3)
    return ratios


@pytest.mark.parametrize("cell", CELLS)
def test_c_l_agrees_with_the_liberty_capacitance_within_its_bound(cell):
    ratios = liberty_ratios(cell)
    assert set(ratios) == PINS[cell]
    for pin, ratio in ratios.items():
        assert RATIO_LOW <= ratio <= RATIO_HIGH, f"{pin}: C_L / capacitance = {ratio:.3f}"


@pytest.mark.parametrize("cell", CELLS)
def test_the_bound_catches_a_factor_of_two(cell):
    for pin, ratio in liberty_ratios(cell).items():
        assert not RATIO_LOW <= 2 * ratio <= RATIO_HIGH, pin
        assert not RATIO_LOW <= ratio / 2 <= RATIO_HIGH, pin


# the bench's figure

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_bound_takes_the_worst_ratio_in_either_order(order):
    # a: 4 ps off 104 ps, bound 5.2 ps: 0.769; b: 3 ps off 13 ps, bound 2 ps (the floor): 1.5
    points = dict(list({"a": (100 * PS, 104 * PS), "b": (10 * PS, 13 * PS)}.items())[::order])
    worst, name = bench.worst_over_bound(points)
    assert (round(worst, 3), name) == (1.5, "b")


def test_worst_over_bound_just_past_one():
    # 5.1 ps off 100 ps, bound 5 ps: 1.02; 2.01 ps off 20 ps, bound 2 ps: 1.005
    assert bench.worst_over_bound({"p": (105.1 * PS, 100 * PS)})[0] == pytest.approx(1.02)
    assert bench.worst_over_bound({"p": (17.99 * PS, 20 * PS)})[0] == pytest.approx(1.005)
    assert bench.worst_over_bound({"p": (104.9 * PS, 100 * PS)})[0] < 1


def test_a_bench_of_no_point_fails():
    with pytest.raises(BenchError, match="no point"):
        bench.worst_over_bound({})


def signoff_environment(tmp_path, corner_name="typ_1p20V_25C", cell=CELL) -> dict[str, str]:
    """The variables that the sign-off sets for a command bench, with a header of the same cards."""
    corner = corner_by_name(LIMITS, corner_name)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *header_lines(corner), ".option seed=1",
                                 f".temp {corner.temp_c:g}", f".param vdd={corner.vdd_v:g}", ""]))
    netlist = Path(f"build/extracted/{cell}.spice")
    assert netlist.is_file(), f"{netlist}: make it with `make {netlist}`"
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner.name, "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist.resolve()), "SIGNOFF_VDD": f"{corner.vdd_v:g}", "SIGNOFF_TEMP": f"{corner.temp_c:g}"}


@pytest.mark.parametrize("cell", CELLS)
def test_a_missing_model_file_fails_the_bench_before_any_run(cell, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "MODELS", tmp_path / "models")
    monkeypatch.setattr(bench, "run_decks", lambda decks: pytest.fail("the bench simulated without a model"))
    assert bench.main(cell, "ci", signoff_environment(tmp_path, cell=cell)) != 0
    assert "no model file" in capsys.readouterr().err


@pytest.mark.parametrize("cell", CELLS)
def test_a_failed_simulation_fails_the_bench(cell, tmp_path, monkeypatch, capsys):
    def failing(decks):
        raise RunError("build/runs/0123: ngspice printed no value for delay_rise_D")
    monkeypatch.setattr(bench, "run_decks", failing)
    assert bench.main(cell, "ci", signoff_environment(tmp_path, cell=cell)) != 0
    assert "build/runs/0123: ngspice printed no value for delay_rise_D" in capsys.readouterr().err


def test_the_bench_resistor_is_held_out_of_the_fit():
    assert bench.RESISTOR_OHM not in receiver.RESISTORS_OHM
    assert min(receiver.RESISTORS_OHM) < bench.RESISTOR_OHM < max(receiver.RESISTORS_OHM)


@pytest.mark.parametrize(("cell", "pin"), [(CELL, "D"), ("sg13g2_dlhq_1", "GATE"), ("sg13g2_dllrq_1", "RESET_B"),
                                          ("sg13g2_slgcp_1", "SCE")])
def test_a_model_file_without_a_pin_fails_the_bench(cell, pin, tmp_path, monkeypatch):
    section = models.section("typ_1p20V_25C", cell, "receiver")
    del section["pins"][pin]["fall"]
    models.write_section("typ_1p20V_25C", cell, "receiver", section, "a test", tmp_path)
    monkeypatch.setattr(bench, "MODELS", tmp_path)
    with pytest.raises(ModelError, match=f"{pin} fall"):
        bench.run(cell, "ci", signoff_environment(tmp_path, cell=cell))


@pytest.mark.parametrize("cell", LATCHES)
def test_a_garbled_c_l_fails_the_bench(cell, tmp_path, monkeypatch):
    section = models.section("typ_1p20V_25C", cell, "receiver")
    pin = sorted(section["pins"])[0]
    section["pins"][pin]["rise"]["c_l_ff"] = "1.8e-1l"
    models.write_section("typ_1p20V_25C", cell, "receiver", section, "a test", tmp_path)
    monkeypatch.setattr(bench, "MODELS", tmp_path)
    monkeypatch.setattr(bench, "run_decks", lambda decks: pytest.fail("the bench simulated on a garbled model"))
    with pytest.raises(ModelError, match=f"no receiver C_L of {pin} rise"):
        bench.run(cell, "ci", signoff_environment(tmp_path, cell=cell))


def bench_names(tmp_path, cell=CELL) -> list[str]:
    from knetra.bench.environment import from_environment
    return bench.deck(from_environment(cell, signoff_environment(tmp_path, cell=cell)))[0].expect


@pytest.mark.parametrize("cell", CELLS)
def test_a_garbled_deck_output_fails(cell, tmp_path):
    names = bench_names(tmp_path, cell)
    log = "\n".join(f"{name} = 1.5e-11" for name in names)
    assert parse_log(log, names, tmp_path) == {name: 1.5e-11 for name in names}
    with pytest.raises(RunError, match="not a number"):
        parse_log(log.replace("= 1.5e-11", "= 1.5e-1l", 1), names, tmp_path)
    with pytest.raises(RunError, match=f"no value for {names[-1]}"):
        parse_log(log.rsplit("\n", 1)[0], names, tmp_path)
    with pytest.raises(RunError, match="failed"):
        parse_log(log + f"\nmeas tran {names[0]} targ v(D) val=0.6 failed!", names, tmp_path)


def test_a_bench_on_a_missing_netlist_fails(tmp_path, capsys):
    environ = dict(signoff_environment(tmp_path, cell="sg13g2_dlhq_1"), SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert bench.main("sg13g2_dlhq_1", "ci", environ) != 0
    assert "extracted netlist not found" in capsys.readouterr().err


@pytest.mark.ngspice
@pytest.mark.parametrize(("cell", "points"), [(CELL, 6), ("sg13g2_dlhq_1", 4), ("sg13g2_dllrq_1", 6), ("sg13g2_slgcp_1", 6)])
def test_the_bench_passes_at_typ_on_the_committed_model(cell, points, tmp_path, capsys):
    figures = bench.run(cell, "ci", signoff_environment(tmp_path, cell=cell))
    assert figures["receiver_points"] == points
    assert 0 < figures["receiver_worst_over_bound"] <= 1
    assert "# worst point: " in capsys.readouterr().out


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_c_l_off_by_1000_fails_the_bench(cell, tmp_path, monkeypatch):
    section = models.section("typ_1p20V_25C", cell, "receiver")
    for edges in section["pins"].values():
        for edge in edges.values():
            edge["c_l_ff"] *= 1000
    models.write_section("typ_1p20V_25C", cell, "receiver", section, "a test", tmp_path)
    monkeypatch.setattr(bench, "MODELS", tmp_path)
    assert bench.run(cell, "ci", signoff_environment(tmp_path, cell=cell))["receiver_worst_over_bound"] > 100


def test_the_preset_moves_in_its_own_sequence_with_q_already_high():
    from knetra.characterise.bench import CellBench
    bench = CellBench(cell_function("sg13g2_sdfbbp_1"), None, None, 0.0)
    assert receiver.parts(bench) == ("main", "preset")
    main, preset = receiver.sequence(bench), receiver.sequence(bench, part="preset")
    assert "SET_B" not in {event.pin for event in main.events} and main.start["SET_B"] == 1 and main.held["Q"] == 0
    assert [event.name for event in preset.events] == ["fall_SET_B", "rise_SET_B"] and preset.held == {"Q": 1, "Q_N": 0}
    assert preset.start["RESET_B"] == 1 and preset.start["SET_B"] == 0
    assert receiver.parts(CellBench(cell_function("sg13g2_dfrbp_1"), None, None, 0.0)) == ("main",)
    with pytest.raises(receiver.ReceiverError, match="no receiver sequence"):
        receiver.sequence(CellBench(cell_function("sg13g2_dfrbp_1"), None, None, 0.0), part="preset")
