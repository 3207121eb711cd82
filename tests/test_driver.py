import math

import pytest

from knetra.drivers import driver, driver_fit
from knetra.drivers.driver import DriverError, Table
from knetra.line import response
from knetra.line.response import Load

PS, FF = 1e-12, 1e-15


def test_the_ramp_solve_recovers_a_known_pair():
    # synthetic cell: T = 1 kohm x 100 fF = 100 ps behind a ramp with t0 = 30 ps, tau = 150 ps
    t_const, t0, tau = 100 * PS, 30 * PS, 150 * PS
    delay, slew = response.delay_and_slew(response.single_pole(t_const), t0, tau)
    found = driver.solve_ramp(delay, slew, t_const)
    assert found[0] / PS == pytest.approx(30.0, abs=1e-6) and found[1] / PS == pytest.approx(150.0, abs=1e-6)


def test_a_step_is_the_fastest_ramp():
    # at slew = T ln 4 exactly the ramp is a step: tau = 0, t0 = delay - T ln 2
    found = driver.solve_ramp(100 * PS, math.log(4) * 50 * PS, 50 * PS)
    assert found[1] == 0.0 and found[0] / PS == pytest.approx(100 - 50 * math.log(2), rel=1e-12)


def grid():
    # two transitions x three loads of a synthetic cell: delay and slew grow with both
    transitions, loads = [20 * PS, 200 * PS], [1 * FF, 100 * FF, 1000 * FF]
    delays = [[150 * PS, 260 * PS, 1200 * PS], [190 * PS, 300 * PS, 1250 * PS]]
    slews = [[5 * PS, 300 * PS, 2600 * PS], [8 * PS, 320 * PS, 2650 * PS]]
    return transitions, loads, delays, slews


def test_r_d_at_its_cap_solves_and_just_past_it_fails_naming_the_edge_and_load():
    transitions, loads, delays, slews = grid()
    c_d = 2 * FF
    cap = driver.r_cap_ohm(c_d, transitions, loads, slews)
    # the binding point: 5 ps / (ln 4 x 3 fF) = 1202 ohm at 20 ps and 1 fF
    assert cap == pytest.approx(5 * PS / (math.log(4) * 3 * FF), rel=1e-12)
    table = driver.solve_table(cap, c_d, transitions, loads, delays, slews, "rise")
    assert min(min(row) for row in table.tau) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(DriverError, match=r"rise edge, transition 20 ps, load 1 fF: R_D above its cap"):
        driver.solve_table(cap * 1.001, c_d, transitions, loads, delays, slews, "rise")


def test_c_eff_of_a_lumped_load_is_that_load():
    transitions, loads, delays, slews = grid()
    r_d = 0.9 * driver.r_cap_ohm(2 * FF, transitions, loads, slews)
    table = driver.solve_table(r_d, 2 * FF, transitions, loads, delays, slews, "rise")
    found = driver.predict(r_d, 2 * FF, table, 50 * PS, Load("lumped 300 fF", c_pin_f=300 * FF))
    assert found.c_eff_f == pytest.approx(300 * FF, rel=1e-9) and found.far_delay_s == found.pin_delay_s


def step_table():
    """tau = 0 and t0 = 0 everywhere: a step source, whatever the load."""
    return Table([10 * PS, 1000 * PS], [1 * FF, 1000 * FF], [[0.0, 0.0], [0.0, 0.0]], [[0.0, 0.0], [0.0, 0.0]])


def test_c_eff_of_series_r_into_c_against_a_hand_calculation():
    # step source, R_D = 1 kohm, C_D negligible, 250 ohm into 100 fF: the pin is the divider
    # (R_w + R_D v_c) / (R_D + R_w), at 50% when v_c = 0.5 - 0.5 R_w / R_D = 0.375, so C_eff = C v_c / 0.5 = 75 fF
    found = driver.predict(1000, 1e-19, step_table(), 50 * PS, Load("series 250 ohm into 100 fF", r_series_ohm=250, c_far_f=100 * FF))
    assert found.c_eff_f / FF == pytest.approx(75.0, rel=2e-3)


def test_the_c_eff_rounds_stop_at_their_limit():
    load = Load("series 250 ohm into 100 fF", r_series_ohm=250, c_far_f=100 * FF)
    assert driver.CEFF_ROUNDS == 12
    # the step table settles in two rounds (the second moves nothing); one round short of that fails
    assert driver.predict(1000, 1e-19, step_table(), 50 * PS, load, rounds=2).rounds == 2
    with pytest.raises(DriverError, match="has not settled within 1 rounds"):
        driver.predict(1000, 1e-19, step_table(), 50 * PS, load, rounds=1)


def corner_table():
    # 3 x 3, every entry different, t0 = 10 i + j + 0.1 (i j) ps; tau = t0 + 100 ps
    index_1, index_2 = [10 * PS, 100 * PS, 400 * PS], [1 * FF, 10 * FF, 50 * FF]
    t0 = [[(10 * i + j + 0.1 * i * j) * PS for j in range(3)] for i in range(3)]
    return Table(index_1, index_2, t0, [[v + 100 * PS for v in row] for row in t0])


@pytest.mark.parametrize(("x", "y"), [(55 * PS, 5.5 * FF), (250 * PS, 30 * FF), (400 * PS, 30 * FF), (250 * PS, 50 * FF)])
def test_the_table_interpolates_off_the_grid_in_both_axes_and_in_the_last_interval(x, y):
    table = corner_table()
    i = 0 if x <= 100 * PS else 1
    j = 0 if y <= 10 * FF else 1
    u = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    v = (y - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    c = table.t0
    hand = (1 - u) * (1 - v) * c[i][j] + u * (1 - v) * c[i + 1][j] + (1 - u) * v * c[i][j + 1] + u * v * c[i + 1][j + 1]
    t0, tau = table.at(x, y)
    assert t0 == pytest.approx(hand, rel=1e-12) and tau == pytest.approx(hand + 100 * PS, rel=1e-12)


@pytest.mark.parametrize(("x", "y"), [(5 * PS, 5 * FF), (500 * PS, 5 * FF), (50 * PS, 0.5 * FF), (50 * PS, 60 * FF)])
def test_a_point_outside_the_table_fails_naming_the_load(x, y):
    with pytest.raises(DriverError, match="nokit_route"):
        corner_table().at(x, y, "nokit_route")


POINTS = [("a", 105 * PS, 100 * PS), ("b", 100 * PS, 100 * PS), ("c", 10 * PS, 13 * PS)]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_worst_over_bound_takes_the_largest_in_either_order(points):
    # a: 5 ps over a 5 ps bound = 1.0; c: 3 ps over the 2 ps floor = 1.5
    worst, name, count = driver.worst_over_bound(points)
    assert (worst, name, count) == (pytest.approx(1.5), "c", 3)


def test_worst_over_bound_just_past_1_and_of_nothing():
    # 98 ps: the bound is 5% of it, 4.9 ps
    assert driver.worst_over_bound([("p", (98 + 4.9 * 1.001) * PS, 98 * PS)])[0] > 1.0
    assert driver.worst_over_bound([("p", (98 + 4.9 * 0.999) * PS, 98 * PS)])[0] <= 1.0
    with pytest.raises(DriverError):
        driver.worst_over_bound([])
    with pytest.raises(DriverError):
        driver.worst_over_bound([("p", math.nan, 98 * PS)])


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_design_and_held_out_loads_are_disjoint_inside_the_domain_and_held_out_lines_are_new(corner):
    from knetra.drivers import route_domain
    from knetra.kit.corners import LIMITS, corner_by_name
    at = corner_by_name(LIMITS, corner)
    design = driver_fit.design_lumped(at) + driver_fit.design_rc(at)
    held = driver_fit.heldout_loads(at)
    assert not {load.name for load in design} & {load.name for load in held}
    assert not {(load.c_pin_f, load.r_series_ohm, load.r_line_ohm, load.c_line_f, load.c_far_f) for load in design} & {
        (load.c_pin_f, load.r_series_ohm, load.r_line_ohm, load.c_line_f, load.c_far_f) for load in held}
    assert all(route_domain.refusal(load, at) is None for load in design)
    inside, outside = held[:-len(driver_fit.HELDOUT_OUTSIDE)], held[-len(driver_fit.HELDOUT_OUTSIDE):]
    assert all(route_domain.refusal(load, at) is None for load in inside)
    assert [load.name for load in outside] == ["series 1 kohm into 1 pF"]
    assert all(route_domain.refusal(load, at) is not None for load in outside)
    design_lines = [load for load in design if load.r_line_ohm > 0]
    held_lines = [load for load in inside if load.r_line_ohm > 0]
    assert {load.length_um for load in held_lines} - {load.length_um for load in design_lines}  # lengths no fit used
    assert max(load.length_um for load in held_lines) > max(load.length_um for load in design_lines)
    assert min(load.length_um for load in held_lines) < min(load.length_um for load in design_lines)
    # the lumped held-out loads lie between design loads, inside the table
    design_ff = set(driver_fit.DESIGN_LUMPED_FF)
    assert all(min(design_ff) < ff < max(design_ff) for ff in driver_fit.HELDOUT_LUMPED_FF[:-1])


def test_a_deck_output_without_a_figure_fails_naming_it():
    points = [driver.Point("l0_0", 20 * PS, Load("lumped 1 fF", c_pin_f=1 * FF))]
    from knetra.kit.corners import Corner
    with pytest.raises(DriverError, match="l0_0_rise_pin_delay_s"):
        driver_fit.edge_data(points, {"l0_0_rise_pin_slew_s": 1e-11}, "rise", Corner("typ_1p20V_25C", "tt", 1.2, 25.0))


def test_the_planted_r_d_swap_reaches_the_bench_model_with_no_fit_exception(tmp_path):
    """tests/faults/rd_swapped_dfrbp_1.patch applied to a copy of the committed model files: the bench's
    closed form runs on every held-out point (the tables are not solved again, so nothing raises) and its
    figures move."""
    import shutil
    import subprocess
    from pathlib import Path
    from knetra.bench import driver as bench
    from knetra.drivers import models
    patch = Path("tests/faults/rd_swapped_dfrbp_1.patch")
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree("models", tmp_path / "models")
    done = subprocess.run(["patch", "-p1", "-i", str(patch.resolve())], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    from knetra.kit.corners import LIMITS, corner_by_name
    slow = corner_by_name(LIMITS, "slow_1p08V_125C")
    points = driver_fit.in_domain(driver_fit.heldout_points(slow), slow)[0]
    launch = driver_fit.launches("sg13g2_dfrbp_1")[0]
    clean = models.section("slow_1p08V_125C", "sg13g2_dfrbp_1", "driver")
    swapped = models.section("slow_1p08V_125C", "sg13g2_dfrbp_1", "driver", tmp_path / "models")
    assert swapped["edges"]["rise"]["r_driver_ohm"] == clean["edges"]["fall"]["r_driver_ohm"]
    before, _ = bench.closed_form(clean, points, launch, ("rise", "fall"), slow)
    after, _ = bench.closed_form(swapped, points, launch, ("rise", "fall"), slow)
    assert set(before) == set(after) and all(math.isfinite(value) for value in after.values())
    assert max(abs(after[name] - before[name]) / driver.bound_s(before[name]) for name in before) > 1


def test_each_arc_is_launched_from_the_cell_function():
    """The launching sequence of every arc whose output drives a route: which pin moves, from which level,
    and which of its edges launches each output edge."""
    table = {cell: [(l.related_pin, l.output, dict(l.start)[l.related_pin], l.toggles, l.events) for l in driver_fit.launches(cell)]
             for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")}
    assert table == {
        # CLK rises (Q rises, D = 1), falls, rises again after D fell (Q falls); RESET_B asserted a window
        # after a clock edge stored 1 (Q falls)
        "sg13g2_dfrbp_1": [("CLK", "Q", 0, (0, 1, 2), (("rise", 0), ("fall", 2))), ("RESET_B", "Q", 1, (1,), (("fall", 1),))],
        "sg13g2_dfrbp_2": [("CLK", "Q", 0, (0, 1, 2), (("rise", 0), ("fall", 2))), ("RESET_B", "Q", 1, (1,), (("fall", 1),))],
        # and SET_B asserted a window after a clock edge stored 0 (Q rises)
        "sg13g2_sdfbbp_1": [("CLK", "Q", 0, (0, 1, 2), (("rise", 0), ("fall", 2))), ("RESET_B", "Q", 1, (1,), (("fall", 1),)),
                            ("SET_B", "Q", 1, (1,), (("rise", 1),))],
        # GATE: open at 0, closed at 0.3 ns, opens with D = 1 (Q rises), closes, opens with D = 0 (Q falls);
        # D through the open latch: Q follows it
        "sg13g2_dlhq_1": [("GATE", "Q", 1, (0, 1, 2), (("rise", 0), ("fall", 2))),
                          ("D", "Q", 0, (0, 1), (("rise", 0), ("fall", 1)))],
        # GATE_N is open low; RESET_B asserting (Q falls) then releasing with D = 1 while open (Q rises)
        "sg13g2_dllrq_1": [("GATE_N", "Q", 0, (0, 1, 2), (("rise", 0), ("fall", 2))),
                           ("D", "Q", 0, (0, 1), (("rise", 0), ("fall", 1))),
                           ("RESET_B", "Q", 1, (0, 1), (("fall", 0), ("rise", 1)))],
        # CLK low with GATE = 1 latches 1: GCLK rises with CLK and falls with it
        "sg13g2_slgcp_1": [("CLK", "GCLK", 0, (0, 1), (("rise", 0), ("fall", 1)))]}
    dlhq_open = driver_fit.launches("sg13g2_dlhq_1")[0]
    assert dlhq_open.fixed == (("GATE", 0.3e-9, 0), ("D", 0.6e-9, 1)) and dlhq_open.windowed == (("D", 1.5, 0),)


def test_the_asynchronous_launches_store_the_opposite_value_first():
    clear, preset = driver_fit.launches("sg13g2_sdfbbp_1")[1:]
    assert clear.windowed == preset.windowed == (("CLK", 0, 1),)
    # clear: next_state 1 (SCE = SCD = 1), SET_B inactive; preset: next_state 0, RESET_B inactive
    assert dict(clear.start) == {"RESET_B": 1, "SET_B": 1, "SCE": 1, "SCD": 1, "D": 1, "CLK": 0}
    assert dict(preset.start) == {"RESET_B": 1, "SET_B": 1, "SCE": 1, "SCD": 0, "D": 1, "CLK": 0}
    with pytest.raises(DriverError, match="side state 4"):
        driver_fit.launches("sg13g2_sdfbbp_1", 4)
    assert len({tuple(driver_fit.launches("sg13g2_sdfbbp_1", side)[0].start) for side in range(4)}) == 4


def test_the_slowest_side_state_is_picked_in_either_order():
    a, b = {"rise": 300e-12, "fall": 250e-12}, {"rise": 280e-12, "fall": 290e-12}
    assert driver_fit.slowest({0: a, 1: b}) == 1 and driver_fit.slowest({0: b, 1: a}) == 0
    assert driver_fit.slowest({0: a, 1: dict(a)}) == 0
    with pytest.raises(DriverError, match="no side state"):
        driver_fit.slowest({})


FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1")


@pytest.mark.parametrize("cell", FLOPS)
def test_the_launches_are_the_liberty_delay_arcs_of_q(cell):
    from pathlib import Path
    from knetra.drivers import models
    arcs = [launch.arc for launch in driver_fit.launches(cell)]
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        lib = Path(f"lib/{corner}/{cell}.lib")
        assert driver_fit.arc_mismatch(cell, arcs, lib) == []
        # the arcs each model file was fitted on: the Thevenin fit's and the current source's
        for section in ("driver", "current_source"):
            assert driver_fit.arc_mismatch(cell, models.section(corner, cell, section)["arcs"], lib) == [], (corner, section)


def three_arcs_library(path, left_out=None):
    """A library of sg13g2_sdfbbp_1 whose Q has the clock, clear and preset arcs, with a summary beside it that
    records `left_out` arcs, where given."""
    import json
    from knetra.kit.cells import cell_function
    from knetra.liberty import writer
    from knetra.liberty.model import Cell, Library, Pin, Table, Timing
    table = Table("delay_template", [0.02, 2.5], [[0.1, 0.2], [0.3, 0.4]], [0.001, 0.3])
    timings = [Timing("CLK", "rising_edge", "non_unate", {"cell_rise": table, "cell_fall": table}),
               Timing("RESET_B", "clear", "positive_unate", {"cell_fall": table}),
               Timing("SET_B", "preset", "negative_unate", {"cell_rise": table})]
    timings = [t for t in timings if not left_out or f"{t.related_pin} {t.timing_type}" not in left_out]
    pins = [Pin(name, "input") for name in ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")]
    pins += [Pin("Q", "output", "IQ", timings=timings), Pin("Q_N", "output", "IQN")]
    cell = Cell("sg13g2_sdfbbp_1", 1.0, cell_function("sg13g2_sdfbbp_1").ff, pins)
    writer.write(Library("sg13g2_sdfbbp_1_typ_1p20V_25C", "typ_1p20V_25C", "tt", 1.2, 25.0, [cell]), path)
    if left_out:
        arcs = [{"pin": "Q", "related_pin": arc.split()[0], "timing_type": arc.split()[1]} for arc in left_out]
        path.with_suffix(".summary.json").write_text(json.dumps({"left_out_arcs": arcs}))


def test_an_arc_the_summary_records_left_out_may_stand_in_the_model_alone(tmp_path):
    arcs = [launch.arc for launch in driver_fit.launches("sg13g2_sdfbbp_1")]
    lib = tmp_path / "sg13g2_sdfbbp_1.lib"
    three_arcs_library(lib, left_out=["SET_B preset"])
    assert driver_fit.arc_mismatch("sg13g2_sdfbbp_1", arcs, lib) == []
    lib.with_suffix(".summary.json").write_text('{"left_out_arcs": []}')
    assert driver_fit.arc_mismatch("sg13g2_sdfbbp_1", arcs, lib) == [f"SET_B preset: in the model, not in {lib}"]
    lib.with_suffix(".summary.json").write_text("{")
    with pytest.raises(DriverError, match="not JSON"):
        driver_fit.arc_mismatch("sg13g2_sdfbbp_1", arcs, lib)


def test_a_planted_missing_arc_fails_the_comparison_with_the_liberty(tmp_path):
    import shutil
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    patch = root / "tests" / "cases" / "patches" / "preset_launch_dropped.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(root / "knetra", tmp_path / "knetra", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # a library whose Q has all three arcs (the committed ones may leave the SET_B arc out, as their summaries say)
    lib = tmp_path / "sg13g2_sdfbbp_1.lib"
    three_arcs_library(lib)
    script = ("import sys; from pathlib import Path; from knetra.drivers import driver_fit as d; "
              "arcs = [l.arc for l in d.launches('sg13g2_sdfbbp_1')]; "
              f"print(d.arc_mismatch('sg13g2_sdfbbp_1', arcs, Path('{lib}')))")
    found = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(tmp_path)})
    assert found.returncode == 0, found.stderr
    assert "SET_B preset: in " in found.stdout and "not in the model" in found.stdout


def test_the_shared_r_d_cap_is_the_least_over_the_arcs_in_either_order():
    # cap = slew / (ln 4 (C + C_D)): 100 ps over 10 fF gives 7.21 kohm, 60 ps over 10 fF 4.33 kohm
    def arc(slew_s):
        return driver.EdgeData("fall", [20e-12], [10e-15], [[200e-12]], [[slew_s]], [])
    slow, fast = arc(100e-12), arc(60e-12)
    expected = 60e-12 / (math.log(4) * 10e-15)
    assert driver.shared_cap({"CLK": slow, "RESET_B": fast}, 0.0) == pytest.approx(expected)
    assert driver.shared_cap({"CLK": fast, "RESET_B": slow}, 0.0) == pytest.approx(expected)
    assert driver.shared_cap({"CLK": slow}, 0.0) == pytest.approx(100e-12 / (math.log(4) * 10e-15))
    with pytest.raises(DriverError, match="no arc"):
        driver.shared_cap({}, 0.0)
