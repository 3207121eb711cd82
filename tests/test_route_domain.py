import pytest

from knetra.drivers import driver_fit, route_domain
from knetra.drivers.route_domain import DomainError
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.line.response import Load

CORNERS = [corner_by_name(LIMITS, name) for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
TYP = CORNERS[0]
JUST = 1e-6  # a step past a limit, relative: well past its 1e-9 slack


def _line(corner, layer="Metal3", length_um=1000.0, ohm_per_um=None, ff_per_um=None, via_ohm=None, receiver_f=2e-15, c_pin_f=0.0):
    lim = route_domain.limits(corner).lines[layer]
    ohm_per_um = lim.ohm_per_um[1] if ohm_per_um is None else ohm_per_um
    ff_per_um = lim.ff_per_um[0] if ff_per_um is None else ff_per_um
    return Load("trial line", c_pin_f=c_pin_f, r_series_ohm=lim.via_stack_ohm if via_ohm is None else via_ohm,
                r_line_ohm=ohm_per_um * length_um, c_line_f=ff_per_um * length_um * 1e-15, segments=10, c_far_f=receiver_f,
                layer=layer, length_um=length_um)


def _lumped(f):
    return Load("trial lumped", c_pin_f=f)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_lumped_loads_just_inside_and_just_outside_each_end(corner):
    low, top = route_domain.limits(corner).lumped_f
    assert route_domain.refusal(_lumped(low), corner) is None
    assert route_domain.refusal(_lumped(top), corner) is None
    assert "lumped" in route_domain.refusal(_lumped(low * (1 - JUST)), corner)
    assert "outside 1 to" in route_domain.refusal(_lumped(top * (1 + JUST)), corner)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_a_via_stack_into_1_pf_is_accepted_and_just_more_resistance_refused(corner):
    most = route_domain.limits(corner).series_ohm_most
    assert most == pytest.approx(38.2)  # TopMetal1's stack, the largest of the route layers
    accepted = Load("series via stack into 1 pF", r_series_ohm=most, c_far_f=1e-12)
    assert route_domain.check(accepted, corner) is accepted
    refused = Load("series just over into 1 pF", r_series_ohm=most * (1 + JUST), c_far_f=1e-12)
    with pytest.raises(DomainError, match=r"'series just over into 1 pF'.*over the route layers' largest via stack, 38.2 ohm"):
        route_domain.check(refused, corner)
    assert "series 1 kohm into 1 pF" in route_domain.refusal(route_domain.parse("series 1 kohm into 1 pF", corner), corner)


@pytest.mark.parametrize("layer", ["Metal3", "TopMetal1"])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_line_limits_just_inside_and_just_outside(corner, layer):
    lim = route_domain.limits(corner).lines[layer]
    (r_low, r_high), (c_low, c_high) = lim.ohm_per_um, lim.ff_per_um
    inside = [dict(length_um=route_domain.SHORTEST_UM), dict(length_um=route_domain.LONGEST_UM),
              dict(ohm_per_um=r_low), dict(ohm_per_um=r_high), dict(ff_per_um=c_low), dict(ff_per_um=c_high),
              dict(receiver_f=route_domain.RECEIVERS_F), dict(via_ohm=lim.via_stack_ohm)]
    for values in inside:
        assert route_domain.refusal(_line(corner, layer, **values), corner) is None, values
    outside = [(dict(length_um=route_domain.SHORTEST_UM * (1 - JUST)), "um outside 50 to 2000 um"),
               (dict(length_um=route_domain.LONGEST_UM * (1 + JUST)), "um outside 50 to 2000 um"),
               (dict(ohm_per_um=r_low * (1 - JUST)), "ohm/um outside"), (dict(ohm_per_um=r_high * (1 + JUST)), "ohm/um outside"),
               (dict(ff_per_um=c_low * (1 - JUST)), "inner C_g at minimum spacing"),
               (dict(ff_per_um=c_high * (1 + JUST)), "inner C_g at minimum spacing"),
               (dict(receiver_f=route_domain.RECEIVERS_F * (1 + JUST)), "receivers over"),
               (dict(c_pin_f=route_domain.RECEIVERS_F * (1 + JUST)), "receivers over"),
               (dict(via_ohm=lim.via_stack_ohm * (1 + JUST)), f"over {layer}'s via stack")]
    for values, words in outside:
        found = route_domain.refusal(_line(corner, layer, **values), corner)
        assert found is not None and "'trial line'" in found and words in found, (values, found)


def test_a_line_on_another_layer_is_refused_naming_it():
    line = Load("trial line", r_line_ohm=100.0, c_line_f=10e-15, segments=10, c_far_f=2e-15, layer="Metal2", length_um=200.0)
    assert "a line on Metal2" in route_domain.refusal(line, TYP)


def test_the_in_phase_line_at_minimum_spacing_is_the_domains_lower_end():
    line = route_domain.parse("line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g, receiver 2 fF", TYP)
    assert line.c_line_f * 1e15 / line.length_um == pytest.approx(route_domain.limits(TYP).lines["Metal3"].ff_per_um[0])
    assert route_domain.refusal(line, TYP) is None
    # inner C_g of Metal3 at W 0.2 um, S 0.21 um, typ: 0.0048 fF/um (reports/layers.md)
    assert line.c_line_f * 1e15 / line.length_um == pytest.approx(0.00484, rel=0.01)


def test_parse_reads_each_form_by_hand():
    lumped = route_domain.parse("lumped 30 fF", TYP)
    assert lumped.lumped and lumped.c_pin_f == pytest.approx(30e-15)
    series = route_domain.parse("series 1 kohm into 1 pF", TYP)
    assert (series.r_series_ohm, series.c_far_f) == (pytest.approx(1000.0), pytest.approx(1e-12))
    # Metal3 W 0.2 um S 0.21 um at typ: 0.44 ohm/um, inner C_g 0.0048 + 2 x C_c 0.2284 fF/um, via stack 18 ohm
    line = route_domain.parse("line Metal3 W 0.2 um S 0.21 um, 300 um, inner C_g + 2 C_c, receiver 2 fF", TYP)
    assert line.r_line_ohm == pytest.approx(0.44 * 300, rel=1e-3) and line.r_series_ohm == pytest.approx(18.0)
    assert line.c_line_f == pytest.approx((0.00484 + 2 * 0.2284) * 300e-15, rel=2e-3)
    assert (line.c_far_f, line.layer, line.length_um, line.segments) == (pytest.approx(2e-15), "Metal3", 300.0, 10)


@pytest.mark.parametrize("text", ["lumped 30", "lumped thirty fF", "series 1 kohm into 1 nF", "line Metal3 300 um",
                                  "line Metal3 W 0.2 um S 0.21 um, 300 um, inner C_g + 5 C_c, receiver 2 fF",
                                  "line Metal3 W 0.2 um S 0.21 um, 300 um, middle C_g, receiver 2 fF", "", " lumped 30 fF"])
def test_a_garbled_load_description_fails(text):
    with pytest.raises(DomainError, match="not a load description"):
        route_domain.parse(text, TYP)


def test_an_edge_line_with_more_than_two_couplings_and_an_unknown_layer_fail():
    with pytest.raises(DomainError, match="one neighbour"):
        route_domain.parse("line Metal3 W 0.2 um S 0.21 um, 300 um, edge C_g + 3 C_c, receiver 2 fF", TYP)
    with pytest.raises(DomainError, match="Metal2 is not a route layer"):
        route_domain.parse("line Metal2 W 0.2 um S 0.21 um, 300 um, edge C_g, receiver 2 fF", TYP)


def test_a_design_set_holding_series_900_ohm_into_450_ff_stops_the_fit_naming_it(monkeypatch):
    monkeypatch.setattr(driver_fit, "DESIGN_RC", driver_fit.DESIGN_RC + ["series 900 ohm into 450 fF"])
    with pytest.raises(DomainError, match="'series 900 ohm into 450 fF' at typ_1p20V_25C: series 900 ohm"):
        driver_fit.design_rc(TYP)
    with pytest.raises(DomainError, match="series 900 ohm into 450 fF"):
        driver_fit.design_points("sg13g2_dfrbp_1", TYP, "CLK")


def test_a_held_out_load_listed_outside_that_lies_inside_fails(monkeypatch):
    monkeypatch.setattr(driver_fit, "HELDOUT_OUTSIDE", ["series 30 ohm into 1 pF"])
    with pytest.raises(DomainError, match="listed as outside the route domain"):
        driver_fit.heldout_loads(TYP)


def test_the_loader_refuses_a_load_outside_by_name_and_serves_one_inside():
    section = {"edges": {"rise": {"r_driver_ohm": 1e3, "c_driver_f": 1e-15,
                                  "tables": {"CLK": {"index_1_ns": [0.02, 2.5], "index_2_pf": [0.001, 2.0],
                                                     "t0_ns": [[0.1, 0.2], [0.3, 0.4]], "tau_ns": [[0.01, 0.02], [0.03, 0.04]]}}}}}
    series = route_domain.parse("series 1 kohm into 1 pF", TYP)
    with pytest.raises(DomainError, match="refuses load 'series 1 kohm into 1 pF'"):
        driver_fit.model_for(section, "rise", "CLK", series, TYP)
    r_d, c_d, _ = driver_fit.model_for(section, "rise", "CLK", route_domain.parse("lumped 30 fF", TYP), TYP)
    assert (r_d, c_d) == (1e3, 1e-15)
