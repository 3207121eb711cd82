"""knetra/line/response.py: closed-form step and ramp responses against hand calculations, the exact
poles and residues of an RC network, and the errors of a transfer or load that the form does not hold."""
import math

import numpy as np
import pytest

from knetra.line import response
from knetra.line.response import Load, ResponseError, Transfer

PS = 1e-12


def test_single_pole_step_crosses_50_pct_at_ln2_rc_and_slews_ln4_rc():
    # 10 kohm x 10 fF = 100 ps: 50% at 69.31 ps, 20-80% in 138.63 ps
    t50, slew = response.delay_and_slew(response.single_pole(10e3 * 10e-15), 0.0, 0.0)
    assert t50 / PS == pytest.approx(69.3147, rel=1e-5)
    assert slew / PS == pytest.approx(138.629, rel=1e-5)


def test_single_pole_ramp_response_at_the_ramp_end():
    # a ramp of one time constant: y(tau) = (a - 1 + exp(-a)) / a with a = 1, that is exp(-1) = 0.367879
    transfer = response.single_pole(100 * PS)
    assert transfer.ramp(130 * PS, 30 * PS, 100 * PS)[0] == pytest.approx(math.exp(-1), rel=1e-9)
    assert transfer.ramp(29 * PS, 30 * PS, 100 * PS)[0] == 0.0  # nothing before t0
    # after the ramp: 1 - (e^a - 1) e^-x / a at x = 2, a = 1
    assert transfer.ramp(230 * PS, 30 * PS, 100 * PS)[0] == pytest.approx(1 - (math.e - 1) * math.exp(-2), rel=1e-9)


@pytest.mark.parametrize("a", [0.0, 0.3, 2.0, 40.0])
def test_single_pole_crossing_matches_the_sampled_waveform(a):
    t_const = 50 * PS
    t50, slew = response.delay_and_slew(response.single_pole(t_const), 0.0, a * t_const)
    assert t50 / t_const == pytest.approx(response.single_pole_crossing(0.5, a), rel=1e-7)
    assert slew / t_const == pytest.approx(response.single_pole_crossing(0.8, a) - response.single_pole_crossing(0.2, a), rel=1e-7)


def test_series_r_into_c_has_the_elmore_delay_of_a_hand_calculation():
    # source - 1 kohm - pin (5 fF) - 2 kohm - far (100 fF): Elmore at far = 1k (105f) + 2k (100f) = 305 ps,
    # at the pin 1k x 105f = 105 ps; Elmore delay = sum of r_i / p_i^2 over the transfer's poles
    network, far = response.driver_network(1e3, 5e-15, Load("series", r_series_ohm=2e3, c_far_f=100e-15))
    transfers = network.transfers()
    assert far == "far" and set(transfers) == {"pin", "far"}
    for node, elmore in (("far", 305 * PS), ("pin", 105 * PS)):
        t = transfers[node]
        assert t.dc == pytest.approx(1.0, rel=1e-12)
        assert float(np.sum(t.residues / t.poles ** 2).real) == pytest.approx(elmore, rel=1e-9)


def test_a_line_of_ten_sections_totals_its_capacitance():
    load = Load("line", r_line_ohm=880, c_line_f=920e-15, segments=10, c_far_f=2e-15)
    network, far = response.driver_network(1e3, 3e-15, load)
    assert far == "n10" and sum(network.caps_f.values()) == pytest.approx(925e-15, rel=1e-12)
    assert len(network.transfers()) == 11


@pytest.mark.parametrize(("poles", "residues", "match"), [
    ([1e9], [1e9], "non-negative"), ([-1e9, -1e9], [1e9, 1e9], "coincide"), ([-1e9], [math.nan], "not finite"),
    ([-1e9, -2e9], [1e9], "as many")])
def test_a_transfer_the_form_does_not_hold_raises(poles, residues, match):
    with pytest.raises(ResponseError, match=match):
        Transfer(np.array(poles), np.array(residues))


@pytest.mark.parametrize("kwargs", [dict(c_pin_f=-1e-15), dict(r_series_ohm=100, c_far_f=0.0),
                                    dict(r_line_ohm=100, c_line_f=0.0), dict(c_pin_f=1e-15, c_far_f=1e-15),
                                    dict(r_series_ohm=100, c_line_f=1e-15, c_far_f=1e-15)])
def test_a_garbled_load_raises(kwargs):
    with pytest.raises(ResponseError, match="nokit_load"):
        Load("nokit_load", **kwargs)


def test_a_via_stack_ahead_of_a_line_joins_its_first_section():
    line = Load("line", r_series_ohm=18.0, r_line_ohm=400.0, c_line_f=100e-15, segments=10, c_far_f=2e-15)
    network, far = response.driver_network(1e3, 5e-15, line)
    assert far == "n10"
    resistors = {(a, b): r for a, b, r in network.resistors}
    assert resistors[("pin", "n1")] == pytest.approx(18.0 + 40.0) and resistors[("n1", "n2")] == pytest.approx(40.0)
    assert sum(network.caps_f.values()) == pytest.approx(5e-15 + 100e-15 + 2e-15)


def test_a_ramp_with_negative_tau_raises():
    with pytest.raises(ResponseError):
        response.single_pole(PS).ramp(1 * PS, 0.0, -1 * PS)


def test_first_and_last_crossing_of_a_waveform_that_crosses_twice():
    # H = -1/(s+1) + 4/(s+2): the step response 1 + e^-t - 2 e^-2t starts at 0, overshoots above 1 and
    # settles at 1, so it passes 1.05 once rising and once falling
    transfer = Transfer(np.array([-1.0, -2.0]), np.array([-1.0, 4.0]))
    wave = response.waveform(transfer, 0.0, 0.0)
    rising, falling = wave.crossings(1.05, "rise"), wave.crossings(1.05, "fall")
    assert len(rising) == 1 and len(falling) == 1 and rising[0] < falling[0]
    for t in rising + falling:
        assert 1 + math.exp(-t) - 2 * math.exp(-2 * t) == pytest.approx(1.05, abs=1e-9)
