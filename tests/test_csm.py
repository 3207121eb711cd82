import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from knetra.drivers import csm, domain, driver
from knetra.line.response import Load
from knetra.line.sources import CurrentTable, SourceError, TableSource, TransitionTables, time_shift

PS = 1e-12
CORNER, CELL = "typ_1p20V_25C", "sg13g2_dfrbp_1"


def table_of(times, levels, function):
    return CurrentTable(tuple(times), tuple(levels), tuple(tuple(function(t, v) for t in times) for v in levels))


def test_a_pin_held_at_half_vdd_before_a_rising_edge_sinks_current_and_sources_after_it():
    # the table deck's own run at typ: i(vhold) is the current the cell delivers into its pin
    model = csm.load(CORNER, CELL)
    vdd = 1.2
    rise = model.tables("CLK", "rise").tables[0]
    fall = model.tables("CLK", "fall").tables[0]
    assert rise.at(-1.0, vdd / 2)[0] < -50e-6  # the pull-down holds the low output: current out of the pin
    assert rise.at(1.0, vdd / 2)[0] > 50e-6  # after the edge the pull-up drives it
    assert fall.at(-1.0, vdd / 2)[0] > 50e-6 and fall.at(1.0, vdd / 2)[0] < -50e-6
    assert abs(rise.at(-1.0, 0.0)[0]) < 1e-6 and abs(rise.at(1.0, vdd)[0]) < 1e-6  # no current at the rail it holds


def test_the_table_deck_holds_the_output_and_writes_its_current_with_the_time():
    launch = csm.launches(CELL)[0]
    lines, files = csm.table_body(launch, [20 * PS, 200 * PS], (0.0, 0.6, 1.2), 1.2)
    text = "\n".join(lines)
    assert "vhold Q 0 dc {level}" in text
    assert text.count("wrdata ") == len(files) == 6 and "wrdata i_20000fs_0.txt i(vhold)" in text


def test_the_current_source_launches_every_arc_of_q():
    assert [launch.arc for launch in csm.launches(CELL)] == ["CLK rising_edge", "RESET_B clear"]
    assert [launch.arc for launch in csm.launches("sg13g2_sdfbbp_1")] == ["CLK rising_edge", "RESET_B clear", "SET_B preset"]


def test_table_interpolates_off_the_grid_in_both_axes_and_in_the_last_interval():
    # corners all differ: I = 1 + 2 t/ps + 3 V + t V / ps at the grid points, bilinear between them
    times, levels = (0.0, 10 * PS, 30 * PS), (0.0, 0.5, 1.5)
    table = table_of(times, levels, lambda t, v: (1 + 2 * t / PS + 3 * v + t * v / PS) * 1e-6)
    for t, v in ((5 * PS, 0.25), (22 * PS, 1.1)):  # an inner cell, and the last interval of both axes
        expected = (1 + 2 * t / PS + 3 * v + t * v / PS) * 1e-6
        assert table.at(t, v)[0] == pytest.approx(expected, rel=1e-12)
        assert table.at(t, v)[1] == pytest.approx((3 + t / PS) * 1e-6, rel=1e-12)
    # held in time outside the table, extrapolated linearly in voltage from the edge interval
    assert table.at(-50 * PS, 0.25)[0] == pytest.approx(table.at(0.0, 0.25)[0])
    assert table.at(90 * PS, 0.25)[0] == pytest.approx(table.at(30 * PS, 0.25)[0])
    assert table.at(22 * PS, 2.0)[0] == pytest.approx(((1 + 44 + 3 * 2.0 + 44)) * 1e-6, rel=1e-12)
    assert table.at(22 * PS, -0.5)[0] == pytest.approx((1 + 44 - 1.5 - 11) * 1e-6, rel=1e-12)


def test_a_table_that_is_garbled_fails():
    with pytest.raises(SourceError, match="rise"):
        CurrentTable((0.0, 0.0), (0.0, 1.0), ((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(SourceError, match="not finite"):
        CurrentTable((0.0, 1.0), (0.0, 1.0), ((0.0, math.nan), (0.0, 0.0)))
    with pytest.raises(SourceError, match="holds"):
        CurrentTable((0.0, 1.0), (0.0, 1.0), ((0.0, 1.0),))


def ramp(start_ps, rise_ps, peak_a):
    return lambda t, v: peak_a * min(max((t / PS - start_ps) / rise_ps, 0.0), 1.0) - v * 1e-5


def test_time_shift_between_two_transitions_puts_the_edge_at_the_blend_of_both():
    times = tuple(k * 5 * PS for k in range(41))
    a = table_of(times, (0.0, 1.2), ramp(40, 20, 1e-4))  # half its change at 50 ps
    b = table_of(times, (0.0, 1.2), ramp(100, 20, 1e-4))  # at 110 ps
    shifted = time_shift(a, b, 0.25, 0.0)
    assert shifted.reference_s(0.0) == pytest.approx(65 * PS, rel=1e-9)
    assert shifted.at(65 * PS, 0.0)[0] == pytest.approx(0.5e-4, rel=1e-9)
    both = TransitionTables((20 * PS, 100 * PS), (a, b), 0.0)
    assert both.at(40 * PS).reference_s(0.0) == pytest.approx(65 * PS, rel=1e-9)
    assert both.at(20 * PS) is a and both.at(100 * PS) is b
    with pytest.raises(SourceError, match="outside"):
        both.at(101 * PS, "a route")


def current_source(cell=CELL, corner=CORNER):
    return json.loads(Path(f"models/{corner}/{cell}.json").read_text())["current_source"]


def test_every_interval_of_the_tables_was_checked_mid_way_on_every_lumped_load():
    section = current_source()
    for arc, transitions in section["table_transitions_ns"].items():
        checked = {tuple(record["interval_ns"]) for record in section["time_shift_checks"] if record["arc"] == arc}
        left = {tuple(record["interval_ns"]) for record in section["time_shift_checks"]
                if record["arc"] == arc and record["outcome"] == "left out"}
        for a, b in zip(transitions, transitions[1:]):
            assert (a, b) in checked or any(lo <= a and b <= hi for lo, hi in left), (arc, a, b)
        for record in section["time_shift_checks"]:
            if record["arc"] == arc:
                assert record["transition_ns"] == csm.midway_ns(*record["interval_ns"])
                assert all(found["points"] == 24 for found in record["edges"].values())  # 12 lumped loads, delay and slew
    assert max(record["round"] for record in section["time_shift_checks"]) <= csm.CSM_ROUNDS + 1


def test_the_model_refuses_a_point_inside_what_its_file_leaves_out_naming_the_range():
    ranged = domain.Range("CLK", "fall", 0.9, None, 30.0, "design loads", 2.9, "CLK: lumped 1 fF, 1600 ps")
    model = csm.Model("sg13g2_dfrbp_1", CORNER, "Q", 2.5e-15, {}, 0, (ranged,))
    light, heavy = Load("lumped 1 fF", c_pin_f=1e-15), Load("lumped 30 fF", c_pin_f=30e-15)
    with pytest.raises(csm.CsmError, match="above 0.9 ns to the last on loads under 30 fF"):
        model.table_for("CLK", "fall", 1.6e-9, light, "a route")
    assert model.refusal("CLK", "fall", 1.6e-9, heavy) is None
    assert model.refusal("CLK", "fall", 0.9e-9, light) is None
    assert model.refusal("CLK", "rise", 1.6e-9, light) is None
    assert model.refusal("CLK", "fall", 2.5e-9, light) is ranged


def test_a_model_file_without_its_left_out_ranges_fails_to_load(tmp_path):
    shutil.copytree(Path("models") / CORNER, tmp_path / CORNER)
    path = tmp_path / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["current_source"]["left_out_ranges"]
    path.write_text(json.dumps(data))
    with pytest.raises(csm.CsmError, match="left_out_ranges"):
        csm.load(CORNER, CELL, tmp_path)


def test_c_out_is_recovered_from_synthetic_data():
    # a saturating driver: I = 200 uA x (1 - V / 1.2) after an edge at 0; "measured" figures made with C_out = 3 fF
    times = (-100 * PS, 0.0, 1 * PS, 400 * PS)
    levels = tuple(np.linspace(-0.6, 1.8, 9))
    table = table_of(times, levels, lambda t, v: (200e-6 * (1 - v / 1.2) if t > 0 else -v * 1e-4))
    tables = {"rise": TransitionTables((20 * PS, 40 * PS), (table, table), 0.0)}
    points = []
    for k, c in enumerate((2e-15, 10e-15, 50e-15)):
        load = Load(f"lumped {c * 1e15:g} fF", c_pin_f=c)
        made = csm.predict(table, 3e-15, load, 1.2, "rise", load.name)
        points.append((driver.Point(f"l0_{k}", 20 * PS, load), "rise", made.pin_delay_s, made.pin_slew_s))
    found = csm.fit_c_out(tables, points, 1.2)
    assert found["c_out_f"] == pytest.approx(3e-15, rel=1e-3)
    assert found["fit_worst_over_bound"] < 1e-2


def test_a_missing_or_garbled_deck_output_fails(tmp_path):
    with pytest.raises(csm.CsmError, match="wrote no such file"):
        csm.read_data(tmp_path / "i_20000fs_0.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-12 nan\n")
    with pytest.raises(csm.CsmError, match="line 2"):
        csm.read_data(path)
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(csm.CsmError, match="line 2"):
        csm.read_data(path)
    path.write_text("".join(f"{k}e-12 {k}\n" for k in range(5)))
    with pytest.raises(csm.CsmError, match="5 rows"):
        csm.read_data(path)


def test_compress_keeps_points_only_where_the_current_moves():
    grid = np.arange(0, 400, 0.25) * PS
    current = np.array([[1e-4 * min(max((t / PS - 100) / 30, 0), 1) for t in grid]])
    kept_times, kept = csm.compress(grid, current)
    inner = [(t / PS) for t in kept_times if 100 <= t / PS <= 130]
    assert len(kept_times) <= 8 and inner  # the corners of the ramp, not the flats
    assert np.max(np.abs(np.interp(grid[grid <= kept_times[-1]], kept_times, kept[0]) - current[0][grid <= kept_times[-1]])) <= \
        csm.KEEP_SHARE * 1e-4 + 1e-18
    with pytest.raises(csm.CsmError, match="zero"):
        csm.compress(grid, current * 0)


def test_tables_whose_digest_differs_from_the_model_file_fail(tmp_path):
    for name in (f"{CELL}.json", f"{CELL}.csm.json"):
        (tmp_path / CORNER).mkdir(exist_ok=True)
        (tmp_path / CORNER / name).write_text(Path(f"models/{CORNER}/{name}").read_text())
    csm.load(CORNER, CELL, tmp_path)
    path = tmp_path / CORNER / f"{CELL}.csm.json"
    path.write_text(path.read_text().replace('"times_ps":[', '"times_ps":[-999,', 1))
    with pytest.raises(csm.CsmError, match="digest"):
        csm.load(CORNER, CELL, tmp_path)
    with pytest.raises(csm.CsmError, match="garbled"):
        csm.parse_tables({"levels_v": [0, 1], "arcs": {"x": {"related_pin": "CLK"}}}, "a file")


def test_the_committed_tables_stay_under_the_size_that_is_committed():
    section = json.loads(Path(f"models/{CORNER}/{CELL}.json").read_text())["current_source"]
    assert section["tables_bytes"] < csm.TABLES_BYTES_LIMIT and section["committed"]
    assert section["levels"] == 13 and section["span_v"] == pytest.approx([-0.6, 1.8])


def test_a_table_source_settles_into_the_pieces_of_its_last_column():
    table = table_of((0.0, 10 * PS), (0.0, 0.6, 1.2), lambda t, v: (2e-4 - 1e-4 * v) if t > 0 else -1e-4 * v)
    source = TableSource("pin", table, 5 * PS)
    i0, g, lo, hi = source.settled_piece(0.9)
    assert (lo, hi) == (0.6, math.inf) and i0 + g * 0.9 == pytest.approx(2e-4 - 0.9e-4)
    assert source.current(4 * PS, 0.6)[0] == pytest.approx(-0.6e-4)
    assert source.current(20 * PS, 0.6)[0] == pytest.approx(2e-4 - 0.6e-4)


def test_the_planted_c_out_slip_moves_a_light_load_past_the_bound(tmp_path):
    """tests/faults/c_out_times_10_dfrbp_1.patch applied to a copy of the committed model files: the tables
    still load (their digest is unchanged) and the solver's pin arrival on the held-out 2 fF load moves past
    the bound, which the bench's pin_arrival_rise row judges."""
    import shutil
    import subprocess
    patch = Path("tests/faults/c_out_times_10_dfrbp_1.patch")
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree("models", tmp_path / "models")
    done = subprocess.run(["patch", "-p1", "-i", str(patch.resolve())], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    clean, slipped = csm.load(CORNER, CELL), csm.load(CORNER, CELL, tmp_path / "models")
    assert slipped.c_out_f == pytest.approx(10 * clean.c_out_f)
    load = Load("lumped 2 fF", c_pin_f=2e-15)
    table = clean.tables("CLK", "rise").at(50 * PS)
    before = csm.predict(table, clean.c_out_f, load, 1.2, "rise", load.name).pin_delay_s
    after = csm.predict(table, slipped.c_out_f, load, 1.2, "rise", load.name).pin_delay_s
    assert abs(after - before) / driver.bound_s(before) > 2


def test_refining_in_voltage_keeps_the_measured_points_a_line_and_the_sense():
    times = (0.0, 10 * PS)
    linear = table_of(times, (0.0, 0.3, 1.2), lambda t, v: 1e-4 - 1e-4 * v)
    refined = linear.refined(0.15)
    assert len(refined.levels_v) == 9 and refined.levels_v[5] == pytest.approx(0.75)
    assert refined.at(5 * PS, 0.77)[0] == pytest.approx(1e-4 - 0.77e-4, rel=1e-12)  # a line stays a line
    # a saturating characteristic: flat, then falling to 0 at 1.2 V; the refined one stays monotone and keeps the points
    levels = (0.0, 0.3, 0.6, 0.9, 1.2)
    knee = table_of(times, levels, lambda t, v: 2e-4 * min(1.0, (1.2 - v) / 0.6))
    fine = knee.refined(0.1)
    column = [row[0] for row in fine.current_a]
    assert all(a >= b for a, b in zip(column, column[1:]))
    assert [fine.at(0.0, v)[0] for v in levels] == pytest.approx([knee.at(0.0, v)[0] for v in levels], rel=1e-12)
    with pytest.raises(SourceError, match="steps of 0"):
        knee.refined(0)
    with pytest.raises(SourceError, match="not all on a grid"):
        knee.refined(0.25)  # 0.3 and 0.9 fall between its points


def test_an_arc_and_edge_just_past_the_bound_is_left_out_and_one_at_it_is_kept():
    def found(worst):
        return {"worst_over_bound": worst, "point": "a load", "points": 20}
    heldout = {"CLK rising_edge": {"rise": {"pin_arrival": found(1.0), "far_slew": found(0.4)},
                                   "fall": {"pin_arrival": found(0.9), "far_slew": found(1.001)}},
               "RESET_B clear": {"fall": {"pin_arrival": found(1.2)}}}
    assert csm.misses(heldout) == {"CLK rising_edge": {"fall": {"far_slew": found(1.001)}},
                                   "RESET_B clear": {"fall": {"pin_arrival": found(1.2)}}}
    assert csm.misses({"CLK rising_edge": {"rise": {"pin_arrival": found(0.99)}}}) == {}


def test_the_committed_pair_checks_leave_out_only_what_missed():
    for cell in (CELL, "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"):
        for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
            section = json.loads(Path(f"models/{corner}/{cell}.json").read_text())["current_source"]
            over = {(mode, edge) for mode, edges in section["pair_check"].items() for edge, f in edges.items() if f["worst_over_bound"] > 1}
            assert over == {(mode, edge) for mode, edges in section["pair_left_out"].items() for edge in edges}
            assert len([edge for edges in section["pair_check"].values() for edge in edges]) == 8
