import pytest

from knetra.drivers import driver, driver_fit
from knetra.drivers.driver import DriverError
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.line.response import Load
from test_minimax import FF, _edge_data

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def _points(count):
    return [driver.Point(f"l{i}_0", 20e-12, Load(f"lumped {i + 1} fF", c_pin_f=(i + 1) * FF)) for i in range(count)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("related_pin", ["CLK", "RESET_B"])
def test_the_parts_keep_every_design_and_held_out_point_once_in_order(corner, related_pin):
    at = corner_by_name(LIMITS, corner)
    for points in (driver_fit.design_points("sg13g2_dfrbp_1", at, related_pin), driver_fit.heldout_points(at)):
        cut = driver_fit.parts(points)
        assert [p for part in cut for p in part] == points
        assert len({p.name for p in points}) == len(points)
        assert all(0 < len(part) <= driver_fit.POINTS_PER_DECK for part in cut)
        assert len(cut) > 1


@pytest.mark.parametrize("count, sizes", [(driver_fit.POINTS_PER_DECK, [driver_fit.POINTS_PER_DECK]),
                                          (driver_fit.POINTS_PER_DECK + 1, [driver_fit.POINTS_PER_DECK, 1]),
                                          (1, [1])])
def test_a_part_holds_at_most_its_count_and_one_past_it_makes_another(count, sizes):
    assert [len(part) for part in driver_fit.parts(_points(count))] == sizes


def test_no_point_is_an_error():
    with pytest.raises(DriverError, match="no point"):
        driver_fit.parts([])


def test_the_merged_runs_hold_every_figure_and_key_in_order():
    a = {"key": "k1", "values": {"l0_0_rise_pin_delay_s": 1e-11}, "transients": 12}
    b = {"key": "k2", "values": {"l1_0_rise_pin_delay_s": 2e-11}, "transients": 3}
    found = driver_fit.merged([a, b], "here")
    assert found == {"keys": ["k1", "k2"], "values": {"l0_0_rise_pin_delay_s": 1e-11, "l1_0_rise_pin_delay_s": 2e-11},
                     "transients": 15}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_figure_two_decks_give_fails_naming_it_in_either_order(order):
    runs = [{"key": "k1", "values": {"l0_0_rise_pin_delay_s": 1e-11}, "transients": 1},
            {"key": "k2", "values": {"l0_0_rise_pin_delay_s": 3e-11, "l1_0_rise_pin_delay_s": 2e-11}, "transients": 1}]
    with pytest.raises(DriverError, match="here: l0_0_rise_pin_delay_s is given by two decks"):
        driver_fit.merged([runs[i] for i in order], "here")


def test_a_run_without_values_fails():
    with pytest.raises(KeyError):
        driver_fit.merged([{"key": "k1", "transients": 1}], "here")


def test_the_fit_on_a_pool_is_the_fit_in_one_process():
    rise = _edge_data(500.0, 12 * FF)
    fall = driver.EdgeData("fall", *(_edge_data(800.0, 4 * FF).__dict__[key] for key in
                                     ("transitions_s", "loads_f", "delays_s", "slews_s", "rc_points")))
    pooled = driver.fit_edges({"rise": {"CLK": rise}, "fall": {"CLK": fall}}, workers=3)
    for edge, data in (("rise", rise), ("fall", fall)):
        alone = driver.fit_edge({"CLK": data}, workers=1)
        assert {k: v for k, v in pooled[edge].items() if k != "tables"} == {k: v for k, v in alone.items() if k != "tables"}
    assert pooled["rise"]["r_driver_ohm"] != pooled["fall"]["r_driver_ohm"]


def test_an_edge_without_an_arc_fails():
    with pytest.raises(DriverError, match="no arc"):
        driver.fit_edge({})


def test_the_level_parts_keep_every_level_once_in_order():
    from knetra.drivers import csm
    cut = csm.level_parts(len(csm.LEVELS_VDD))
    assert [at for part in cut for at in part] == list(range(len(csm.LEVELS_VDD)))
    assert all(0 < len(part) <= csm.LEVELS_PER_DECK for part in cut) and len(cut) > 1


@pytest.mark.parametrize("count, sizes", [(5, [5]), (6, [5, 1]), (1, [1])])
def test_a_level_part_holds_at_most_its_count_and_one_past_it_makes_another(count, sizes):
    from knetra.drivers import csm
    assert csm.LEVELS_PER_DECK == 5
    assert [len(part) for part in csm.level_parts(count)] == sizes


def test_no_level_is_an_error():
    from knetra.drivers import csm
    with pytest.raises(csm.CsmError, match="no level"):
        csm.level_parts(0)


def test_a_part_deck_names_its_files_by_the_table_level():
    from knetra.drivers import csm
    launch = csm.launches("sg13g2_dfrbp_1")[0]
    _, files = csm.table_body(launch, [20e-12], (0.6, 0.72), 1.2, first=5)
    assert files == [csm.data_file(20e-12, 5), csm.data_file(20e-12, 6)]


def _write_levels(folders, transition_s, levels, event_s):
    """wrdata files of a current that holds, then steps after event_s, by level (each level's value differs)."""
    import numpy as np
    from knetra.drivers import csm
    times = np.linspace(0.0, event_s + csm.table_window_s(transition_s), 4000)
    for at, (folder, level) in enumerate(zip(folders, levels)):
        folder.mkdir(parents=True, exist_ok=True)
        current = np.where(times < event_s + 5e-12, -1e-5 * (1 + level), 4e-5 * (1 + at) * (1 - np.exp(-(times - event_s) / 30e-12)))
        (folder / csm.data_file(transition_s, at)).write_text("\n".join(f"{t:.9e} {i:.9e}" for t, i in zip(times, current)))


def test_a_table_from_part_folders_is_the_table_from_one_folder(tmp_path):
    from knetra.drivers import csm
    launch = csm.launches("sg13g2_dfrbp_1")[0]
    levels, transition = (0.0, 0.4, 0.8, 1.2, 1.5, 1.8, 2.0), 20e-12
    event = 0.8e-9 + transition / 0.6 + launch.event("rise") * csm.table_window_s(transition)
    one = [tmp_path / "one"] * len(levels)
    split = [tmp_path / f"part{part_number}" for part_number, part in enumerate(csm.level_parts(len(levels))) for _ in part]
    _write_levels(one, transition, levels, event)
    _write_levels(split, transition, levels, event)
    whole = csm.table_from_runs(one, launch, "rise", transition, levels)
    parts = csm.table_from_runs(split, launch, "rise", transition, levels)
    assert parts == whole and len(set(split)) == 2
    with pytest.raises(csm.CsmError, match="6 run folders for 7 levels"):
        csm.table_from_runs(split[:-1], launch, "rise", transition, levels)
    (split[-1] / csm.data_file(transition, len(levels) - 1)).unlink()
    with pytest.raises(csm.CsmError, match="wrote no such file"):
        csm.table_from_runs(split, launch, "rise", transition, levels)


def test_the_current_source_figures_on_a_pool_are_those_of_one_process_in_order():
    from knetra.drivers import csm
    model = csm.load("typ_1p20V_25C", "sg13g2_dfrbp_1")
    table = model.tables("CLK", "rise").tables[0]
    loads = [Load("lumped 300 fF", c_pin_f=300 * FF), Load("lumped 3 fF", c_pin_f=3 * FF), Load("lumped 30 fF", c_pin_f=30 * FF)]
    cases = [(table, model.c_out_f, load, 1.2, "rise", load.name) for load in loads]
    pooled = csm.predict_all(cases)
    assert pooled == [csm.predict(*case) for case in cases]
    assert pooled[0].pin_delay_s > pooled[2].pin_delay_s > pooled[1].pin_delay_s


def test_a_failing_figure_on_the_pool_fails():
    from knetra.drivers import csm
    model = csm.load("typ_1p20V_25C", "sg13g2_dfrbp_1")
    table = model.tables("CLK", "rise").tables[0]
    cases = [(table, model.c_out_f, Load("lumped 3 fF", c_pin_f=3 * FF), 1.2, "rise", "good"),
             (table, model.c_out_f, Load("lumped 3 fF", c_pin_f=3 * FF), 1.2, "sideways", "garbled edge")]
    from knetra.line.network import NetworkError
    with pytest.raises(NetworkError, match="garbled edge: edge 'sideways' is neither rise nor fall"):
        csm.predict_all(cases)
