import math

import pytest

from knetra.line import network, response
from knetra.line.network import NetworkError
from knetra.line.response import Load, single_pole_crossing
from knetra.line.sources import CurrentTable, RampSource, TableSource

PS, FF = 1e-12, 1e-15
VDD = 1.2
LEVELS = (-0.6, 0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)  # -0.5 to 1.5 VDD


def output(edge, i_sat_a=1e-3, event_s=0.0, node="pin0"):
    # a synthetic output stage: the on device i_sat tanh(headroom / 0.4 V), the holding device 300 ohm,
    # handing over in 150 ps
    def rising(share, v):
        return share * i_sat_a * math.tanh((VDD - v) / 0.4) - (1 - share) * v / 300

    shares = (0.0, 0.3, 0.8, 1.0)
    current = tuple(tuple(rising(s, v) if edge == "rise" else -rising(s, VDD - v) for s in shares) for v in LEVELS)
    return TableSource(node, CurrentTable((0.0, 50 * PS, 100 * PS, 150 * PS), LEVELS, current), event_s)


def lines(name, count=1, segments=10, r_ohm=800.0, cg_f=200 * FF, cc_f=0.0, pin_f=5 * FF, far_f=5 * FF):
    # line k: pin{k} - n{k}_1 ... n{k}_{segments}; line k > 0 coupled to line 0 segment by segment
    nodes, resistors, capacitors = [], [], []
    for k in range(count):
        chain = [f"pin{k}"] + [f"n{k}_{s}" for s in range(1, segments + 1)]
        nodes += chain
        resistors += [(a, b, r_ohm / segments) for a, b in zip(chain, chain[1:])]
        capacitors += [(chain[0], "0", pin_f), (chain[-1], "0", far_f)] + [(n, "0", cg_f / segments) for n in chain[1:]]
        capacitors += [(f"n0_{s}", chain[s], cc_f / segments) for s in range(1, segments + 1) if k]
    return network.build(name, nodes, resistors, capacitors)


def measures(run, edge):
    return [value for node in ("pin0", "n0_10") for value in run.delay_and_slew(node, edge, VDD, 0.0)]


def test_a_constant_current_into_c_is_a_straight_ramp():
    # 10 uA into 100 fF: 0.1 V/ns, through the fine phase (to 1 ns) and the exact one after it
    table = CurrentTable((0.0, 1e-9), (-10.0, 10.0), ((10e-6, 10e-6), (10e-6, 10e-6)))
    circuit = network.build("current_into_c", ["pin"], [], [("pin", "0", 100 * FF)])
    run = network.solve(circuit, [TableSource("pin", table)], initial_v={"pin": 0.0}, stop_s=2e-9)
    assert not run.settled and run.fine_steps > 1000 and run.coarse_steps > 0
    for t in (0.3e-9, 1e-9, 1.7e-9, 2e-9):
        assert run.voltage("pin", t) == pytest.approx(1e8 * (t - run.times_s[0]), rel=1e-9)


def test_a_table_stepping_to_v_minus_v_over_r_crosses_half_at_ln2_rc():
    # (1 V - V) / 1 kohm from 1 fs after the event into 100 fF: 50% at 69.31 ps, 20-80% in 138.63 ps
    levels = (-1.0, 2.0)
    table = CurrentTable((0.0, 1e-15), levels, tuple((-v / 1e3, (1 - v) / 1e3) for v in levels))
    circuit = network.build("step_into_rc", ["pin"], [], [("pin", "0", 100 * FF)])
    delay, slew = network.solve(circuit, [TableSource("pin", table)]).delay_and_slew("pin", "rise", 1.0, 0.0)
    assert delay / PS == pytest.approx(69.3147, rel=1e-3) and slew / PS == pytest.approx(138.629, rel=1e-3)


@pytest.mark.parametrize("tau_ps", [0.0, 30.0, 250.0])
def test_a_ramp_behind_r_into_c_matches_the_single_pole(tau_ps):
    # 1 kohm x 100 fF = 100 ps behind a ramp from 50 ps; a second, unconnected pin ramping to 600 ps keeps
    # the fine phase on over the whole edge, where a step must jump at its breakpoint
    circuit = network.build("ramp_into_rc", ["pin", "other"], [], [("pin", "0", 100 * FF), ("other", "0", 100 * FF)])
    sources = [RampSource("pin", 1e3, 0.0, 1.0, 50 * PS, tau_ps * PS),
               RampSource("other", 1e3, 0.0, 1.0, 0.0, 600 * PS)]
    run = network.solve(circuit, sources)
    delay, slew = run.delay_and_slew("pin", "rise", 1.0, 50 * PS)
    a = tau_ps / 100
    assert delay / (100 * PS) == pytest.approx(single_pole_crossing(0.5, a), rel=5e-4)
    assert slew / (100 * PS) == pytest.approx(single_pole_crossing(0.8, a) - single_pole_crossing(0.2, a), rel=5e-4)


@pytest.mark.parametrize("tau_ps", [0.0, 100.0])
def test_an_rc_line_matches_the_exact_transfer(tau_ps):
    reference, far = response.driver_network(400.0, 3 * FF, Load("line", r_line_ohm=800.0, c_line_f=300 * FF,
                                                                  segments=10, c_far_f=5 * FF))
    circuit = network.build("line_10", reference.nodes[1:], [r for r in reference.resistors if r[0] != "source"],
                            [(node, "0", cap) for node, cap in reference.caps_f.items()])
    run = network.solve(circuit, [RampSource("pin", 400.0, 0.0, 1.0, 20 * PS, tau_ps * PS)])
    expected = response.delay_and_slew(reference.transfers()[far], 20 * PS, tau_ps * PS)
    assert run.delay_and_slew(far, "rise", 1.0, 0.0) == pytest.approx(expected, rel=1e-3)
    low, high = run.extreme(far)
    assert low == pytest.approx(0.0, abs=1e-12) and 1 - network.SETTLE_V <= high <= 1 + 1e-12


def test_in_phase_coupled_lines_equal_one_line_with_its_ground_capacitance():
    # k = +1: the coupling capacitance never charges
    def ramp(node):
        return RampSource(node, 400.0, 0.0, VDD, 0.0, 80 * PS)

    pair = network.solve(lines("pair_in_phase", count=2, cc_f=150 * FF), [ramp("pin0"), ramp("pin1")])
    alone = network.solve(lines("line_alone"), [ramp("pin0")])
    assert pair.delay_and_slew("n0_10", "rise", VDD, 0.0)[0] == pytest.approx(
        alone.delay_and_slew("n0_10", "rise", VDD, 0.0)[0], rel=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_exact_propagation_matches_fine_steps_all_the_way(edge):
    exact, fine = (network.solve(lines("line_10"), [output(edge)], exact=flag) for flag in (True, False))
    assert exact.coarse_steps > 0 and fine.coarse_steps == 0 and fine.fine_steps > 5 * exact.fine_steps
    assert measures(exact, edge) == pytest.approx(measures(fine, edge), rel=5e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_halving_the_fine_step_moves_no_measure_by_0p2_pct(edge):
    coarse, finer = (network.solve(lines("line_10"), [output(edge)], h_fine_s=h) for h in (1 * PS, 0.5 * PS))
    assert finer.fine_steps > 1.9 * coarse.fine_steps
    assert measures(coarse, edge) == pytest.approx(measures(finer, edge), rel=2e-3)


def test_newton_fails_one_iteration_below_the_worst_step_and_passes_at_it():
    circuit, sources = lines("newton_line"), [output("fall")]
    worst = network.solve(circuit, sources).newton_worst
    assert worst >= 2
    network.solve(circuit, sources, newton_limit=worst)
    with pytest.raises(NetworkError, match="newton_line: .* did not converge in .* Newton iterations .*pin0"):
        network.solve(circuit, sources, newton_limit=worst - 1)


@pytest.mark.parametrize("limit", ["fine_step_limit", "coarse_step_limit"])
def test_a_phase_fails_one_step_past_its_limit(limit):
    circuit, sources = lines("steps_line"), [output("rise")]
    run = network.solve(circuit, sources)
    used = run.fine_steps if limit == "fine_step_limit" else run.coarse_steps
    network.solve(circuit, sources, **{limit: used})
    with pytest.raises(NetworkError, match=f"steps_line: more than {used - 1} "):
        network.solve(circuit, sources, **{limit: used - 1})


@pytest.mark.parametrize(("current_a", "voltage"), [(1e-3, r"1\.\d+"), (-1e-3, r"-\d")])
def test_a_pin_leaving_its_span_fails_naming_the_route(current_a, voltage):
    # the holding current 0 keeps the pin at 0 V, the table's low edge; then 1 mA into 10 kohm heads for 10 V,
    # -1 mA for -10 V, out of the table's 0 to 1 V
    table = CurrentTable((0.0, 20 * PS), (0.0, 1.0), ((0.0, current_a), (0.0, current_a)))
    circuit = network.build("pushed_route", ["pin"], [("pin", "0", 1e4)], [("pin", "0", 100 * FF)])
    with pytest.raises(NetworkError, match=f"pushed_route: pin pin at {voltage}.* V at .* outside its span 0 to 1 V"):
        network.solve(circuit, [TableSource("pin", table)])


@pytest.mark.parametrize(("edge", "other", "i_sat_a", "offset_ps", "counts"), [
    ("rise", "fall", 0.3e-3, 500, (2, 2, 1)), ("fall", "rise", 0.5e-3, 700, (1, 1, 2)),
    ("rise", "fall", 0.5e-3, 200, (1, 2, 1))])
def test_first_and_last_crossings_of_a_victim_that_recrosses(edge, other, i_sat_a, offset_ps, counts):
    # a weak victim's far end pulled back by a strong neighbour switching the other way: after its 50% point
    # back through 50%, after its 80% point back through 80% only, or before its 50% point back through 20%
    pair = lines("recrossing_pair", count=2, segments=5, r_ohm=300.0, cg_f=60 * FF, cc_f=120 * FF)
    run = network.solve(pair, [output(edge, i_sat_a), output(other, 3e-3, offset_ps * PS, node="pin1")])
    halves = run.crossings("n0_5", 0.5 * VDD, edge)
    low, high = (run.crossings("n0_5", share * VDD, edge) for share in ((0.2, 0.8) if edge == "rise" else (0.8, 0.2)))
    assert (len(halves), len(low), len(high)) == counts
    first, last = (run.delay_and_slew("n0_5", edge, VDD, 0.0, which) for which in ("first", "last"))
    assert (first[0] < last[0]) == (len(halves) == 2) and first[1] != last[1]
    for (delay, slew), half, pick in ((first, halves[0], 0), (last, halves[-1], -1)):
        before, after = [t for t in low if t <= half], [t for t in high if t >= half]
        assert delay == half and slew == after[pick] - before[pick]


def test_a_waveform_that_never_crosses_fails():
    run = network.solve(lines("quiet_line"), [output("rise")])
    with pytest.raises(NetworkError, match="quiet_line: n0_10 never falls through 0.6 V"):
        run.delay_and_slew("n0_10", "fall", VDD, 0.0)


GROUNDED = [("a", "0", FF), ("b", "0", FF)]


@pytest.mark.parametrize(("resistors", "capacitors", "match"), [
    ([("a", "b", -5.0)], GROUNDED, "resistor a-b of -5.0 ohm"),
    ([("a", "b", math.nan)], GROUNDED, "resistor a-b of nan ohm"),
    ([("a", "c", 5.0)], GROUNDED, "resistor a-c names an unknown node c"),
    ([("a", "b", 5.0)], [("a", "0", math.nan), ("b", "0", FF)], "capacitor a-0 of nan F"),
    ([("a", "b", 5.0)], [("a", "0", FF)], "no capacitance at node b"),
    ([("a", "b", 5.0)], [("a", "b", FF)], "C is not positive definite: no capacitance to ground from a, b")])
def test_a_garbled_circuit_fails_naming_it(resistors, capacitors, match):
    with pytest.raises(NetworkError, match=f"garbled_route: {match}"):
        network.build("garbled_route", ["a", "b"], resistors, capacitors)


@pytest.mark.parametrize(("sources", "match"), [
    ([], "no source"), ([output("rise", node="pin9")], "unknown node pin9")])
def test_a_missing_or_misplaced_source_fails_naming_the_route(sources, match):
    with pytest.raises(NetworkError, match=f"line_10: {match}"):
        network.solve(lines("line_10"), sources)
