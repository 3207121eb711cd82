import math

import pytest

from knetra.drivers import driver
from knetra.drivers.driver import Candidate
from knetra.line.response import Load

PS, FF = 1e-12, 1e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_lower_worst_wins_in_either_order(order):
    low = Candidate(0.9, 5.0, 0.72, 0.40, "CLK: line, 20 ps, far_slew_s")
    high = Candidate(0.81, 0.0, 1.00, 0.30, "CLK: line, 20 ps, pin_delay_s")
    a, b = ((low, high)[i] for i in order)
    assert driver.better(a, b) is low


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_worsts_go_to_the_lower_rms_in_either_order(order):
    first = Candidate(0.5, 0.0, 0.8, 0.2, "a")
    second = Candidate(0.6, 0.0, 0.8, 0.3, "b")
    a, b = ((first, second)[i] for i in order)
    assert driver.better(a, b) is first


def test_no_candidate_loses_to_any():
    only = Candidate(0.5, 0.0, 3.0, 2.0, "a")
    assert driver.better(None, only) is only and driver.better(only, None) is only and driver.better(None, None) is None


def _edge_data(r_true, c_d_true):
    """Measures made by the model itself at (r_true, c_d_true): lumped delays and slews of a (t0, tau) table
    whose corners all differ, and the closed form on two RC loads."""
    transitions, loads = [20 * PS, 200 * PS, 800 * PS], [2 * FF, 50 * FF, 150 * FF]
    t0 = [[(20 + 0.4 * t / PS + 0.01 * c / FF) * PS for c in loads] for t in transitions]
    tau = [[(90 + 0.3 * t / PS + 0.2 * c / FF) * PS for c in loads] for t in transitions]
    true = driver.Table(transitions, loads, t0, tau)
    delays, slews = [], []
    for i in range(len(transitions)):
        # a lumped load: one pole, T = R (C_D + C), driven by the ramp (t0, tau)
        times = [r_true * (c_d_true + c) for c in loads]
        shapes = [driver.single_pole_delay_slew(tau[i][k] / times[k]) for k in range(len(loads))]
        delays.append([t0[i][k] + shapes[k][0] * times[k] for k in range(len(loads))])
        slews.append([shapes[k][1] * times[k] for k in range(len(loads))])
    rc_loads = [Load("series 30 ohm into 100 fF", r_series_ohm=30.0, c_far_f=100 * FF),
                Load("line 1000 um", r_series_ohm=18.0, r_line_ohm=440.0, c_line_f=120 * FF, segments=10, c_far_f=2 * FF)]
    rc = []
    for t in (transitions[0], transitions[-1]):
        for load in rc_loads:
            p = driver.predict(r_true, c_d_true, true, t, load)
            rc.append((t, load, {"pin_delay_s": p.pin_delay_s, "far_delay_s": p.far_delay_s, "far_slew_s": p.far_slew_s}))
    return driver.EdgeData("rise", transitions, loads, delays, slews, rc)


def test_minimax_finds_the_pair_that_made_the_measures_off_its_grid():
    data = _edge_data(500.0, 12 * FF)
    arcs = {"CLK": data}
    share_true = 500.0 / driver.shared_cap(arcs, 12 * FF)
    assert 0.3 < share_true < 1.0 and not any(math.isclose(share_true, s, abs_tol=0.01) for s in driver.FIT_SHARES)
    found = driver.fit_edge(arcs)
    assert found["fit"] == "minimax" and found["fit_failed_trials"] == 0
    assert found["fit_evaluations"] <= len(driver.FIT_SHARES) * len(driver.FIT_C_D_FF) + driver.FIT_REFINE_EVALUATIONS
    assert found["fit_worst_over_bound"] < 0.05
    assert found["r_driver_ohm"] == pytest.approx(500.0, rel=0.05) and found["c_driver_f"] == pytest.approx(12 * FF, abs=2 * FF)
    assert found["fit_binding_load"].startswith("CLK: ")
    # the reported worst is the design points' own at the chosen pair
    errors, _ = driver.residuals(found["r_driver_ohm"], found["c_driver_f"], arcs)
    assert max(abs(value) for _, value in errors) == pytest.approx(found["fit_worst_over_bound"], rel=1e-6)


def test_no_rc_design_point_is_an_error():
    data = _edge_data(500.0, 12 * FF)
    empty = driver.EdgeData("rise", data.transitions_s, data.loads_f, data.delays_s, data.slews_s, [])
    with pytest.raises(driver.DriverError, match="no RC design point"):
        driver.fit_edge({"CLK": empty})
