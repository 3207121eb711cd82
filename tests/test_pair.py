import re

import pytest

from knetra.bench import driver_csm
from knetra.drivers import csm, domain, pair
from knetra.kit.corners import LIMITS, corner_by_name

TYP = corner_by_name(LIMITS, "typ_1p20V_25C")
LINE = pair.line_values(TYP)


def test_the_ladder_holds_the_line_once_on_each_side():
    line = pair.line_values(TYP)
    # Metal3 at W 0.2 um, S 0.21 um, typ: 0.44 ohm/um, C_g 0.035 fF/um (an edge line), C_c 0.228 fF/um, 1 mm
    assert (line.r_ohm, line.c_g_f * 1e15, line.c_c_f * 1e15) == pytest.approx((440.0, 34.97, 228.36), rel=1e-3)
    cards = pair.ladder_cards(line)
    values = {card.split()[0]: float(card.split()[-1]) for card in cards if not card.startswith("*")}
    assert sum(v for k, v in values.items() if k.startswith("ra")) == pytest.approx(line.r_ohm)
    assert sum(v for k, v in values.items() if k.startswith("cga")) == pytest.approx(line.c_g_f)
    assert sum(v for k, v in values.items() if re.fullmatch(r"cc\d+", k)) == pytest.approx(line.c_c_f)
    assert values["crxa"] == values["crxb"] == pair.RECEIVER_F
    circuit = pair.pair_circuit(line, 2.5e-15, 3e-15, "pair")
    # total capacitance to ground of line a: C_out + C_g + receiver (the coupling adds none to ground)
    a = [circuit.index(f"a{k}") for k in range(pair.SEGMENTS + 1)]
    b = [circuit.index(f"b{k}") for k in range(pair.SEGMENTS + 1)]
    assert circuit.c_f[a][:, a].sum() + circuit.c_f[a][:, b].sum() == pytest.approx(2.5e-15 + line.c_g_f + pair.RECEIVER_F)


def test_each_mode_sets_the_neighbours_data_and_the_victim_stores_0_1_0():
    window = 2e-9
    victim = neighbour = pair.driver_of("sg13g2_dfrbp_1")
    for mode, levels in pair.MODES.items():
        cards = pair.stimulus_cards(mode, window, 1.2, victim, neighbour)
        data_a = next(card for card in cards if card.startswith("vda "))
        data_b = next(card for card in cards if card.startswith("vdb "))
        assert data_a.startswith("vda D_a 0 pwl(0 0 ") and data_a.count(" 1.2 ") == 2
        assert re.match(rf"vdb D_b 0 pwl\(0 {levels[0] * 1.2:.9g}[ )]", data_b)
        assert data_b.count(" ") == 4 + 4 * sum(a != b for a, b in zip(levels, levels[1:]))
    with pytest.raises(pair.PairError):
        pair.stimulus_cards("sideways", window, 1.2, victim, neighbour)


def test_an_unlike_neighbour_gets_its_own_data_pins_and_its_preset_held_off():
    # sg13g2_sdfbbp_1 in its side state 2 (SCE = 0: D stores, SCD = 1) beside sg13g2_dfrbp_1, out of phase
    scan = pair.driver_of("sg13g2_sdfbbp_1", 2)
    cards = pair.stimulus_cards("out_of_phase", 2e-9, 1.2, scan, pair.driver_of("sg13g2_dfrbp_1"))
    names = [card.split()[0] for card in cards]
    assert names == ["vclk", "vreset_b", "vscea", "vscda", "vda", "vset_ba", "vdb"]
    assert cards[names.index("vscea")] == "vscea SCE_a 0 pwl(0 0)" and cards[names.index("vscda")] == "vscda SCD_a 0 pwl(0 1.2)"
    assert cards[names.index("vset_ba")] == "vset_ba SET_B_a 0 1.2"
    assert pair.pin_names(("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"), scan, "a") == {
        "Q": "a0", "Q_N": "Q_N_a", "D": "D_a", "SCD": "SCD_a", "SCE": "SCE_a", "SET_B": "SET_B_a"}


def test_each_mode_picks_the_neighbours_table():
    model = csm.load("typ_1p20V_25C", "sg13g2_dfrbp_1")
    rise, fall = (model.tables("CLK", edge).at(pair.TRANSITION_S) for edge in ("rise", "fall"))
    assert pair.pair_tables(model, model, "in_phase", "rise", LINE)[1] == rise
    assert pair.pair_tables(model, model, "out_of_phase", "rise", LINE)[1] == fall
    assert pair.pair_tables(model, model, "out_of_phase", "fall", LINE)[1] == rise
    low = pair.pair_tables(model, model, "quiet_low", "fall", LINE)[1]
    high = pair.pair_tables(model, model, "quiet_high", "rise", LINE)[1]
    # held low: the rising table before its edge, no current at 0 V and a pull-down at VDD/2; held high the mirror
    assert abs(low.at(5e-9, 0.0)[0]) < 1e-6 and low.at(5e-9, 0.6)[0] < -50e-6
    assert abs(high.at(5e-9, 1.2)[0]) < 1e-6 and high.at(5e-9, 0.6)[0] > 50e-6


def test_the_papers_decoupled_line_takes_c_g_plus_1_minus_k_c_c():
    line = pair.Line(440.0, 35e-15, 228e-15)
    section = {"edges": {}}
    assert driver_csm.thevenin_pair(section, line, "CLK", "in_phase", "rise", TYP) is None
    assert driver_csm.K_OF_MODE == {"in_phase": 1, "out_of_phase": -1, "quiet_low": 0, "quiet_high": 0}


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_the_papers_decoupled_pair_lines_lie_inside_the_route_domain_in_every_mode(corner):
    from knetra.drivers import models
    at = corner_by_name(LIMITS, corner)
    section = models.section(corner, "sg13g2_dfrbp_1", "driver")
    line = pair.line_values(at)
    for mode in driver_csm.K_OF_MODE:
        for edge in ("rise", "fall"):
            assert driver_csm.thevenin_pair(section, line, "CLK", mode, edge, at)["far_delay_s"] > 0


def test_the_papers_decoupled_pair_line_past_the_domain_is_refused(monkeypatch):
    from knetra.drivers import models, route_domain
    section = models.section("typ_1p20V_25C", "sg13g2_dfrbp_1", "driver")
    monkeypatch.setattr(pair, "LENGTH_UM", 2100.0)
    long = pair.line_values(TYP)
    with pytest.raises(route_domain.DomainError, match="decoupled pair line, in_phase.*2100 um outside 50 to 2000 um"):
        driver_csm.thevenin_pair(section, long, "CLK", "in_phase", "rise", TYP)


def test_the_pair_line_counts_as_its_ground_and_coupling_capacitance_and_receiver():
    # C_g 34.97 fF + C_c 228.36 fF + the receiver's 2 fF, each by hand from the ladder test above
    assert domain.load_ff(pair.line_load(LINE)) == pytest.approx(34.97 + 228.36 + 2.0, rel=1e-3)


def _ranged(edge: str, load_ff_below: float) -> csm.Model:
    model = csm.load("typ_1p20V_25C", "sg13g2_dfrbp_1")
    ranged = domain.Range("CLK", edge, 0.02, 0.08, load_ff_below, "design loads", 1.7, "CLK: lumped 1 fF, 50 ps")
    return csm.Model(model.cell, model.corner, model.output, model.c_out_f, model.arcs, model.side, (ranged,))


def test_the_pair_refuses_a_table_that_its_model_file_leaves_out_at_the_pair_load():
    pair_ff = domain.load_ff(pair.line_load(LINE))
    left = _ranged("rise", pair_ff * 1.001)
    with pytest.raises(csm.CsmError, match="leaves out CLK rise"):
        pair.pair_tables(left, left, "quiet_low", "rise", LINE)
    kept = _ranged("rise", pair_ff * 0.999)
    assert pair.pair_tables(kept, kept, "quiet_low", "rise", LINE)[0] == kept.tables("CLK", "rise").at(pair.TRANSITION_S)


def test_the_pair_refuses_the_neighbours_left_out_edge_too():
    left = _ranged("fall", 1000.0)
    pair.pair_tables(left, left, "in_phase", "rise", LINE)
    with pytest.raises(csm.CsmError, match="leaves out CLK fall"):
        pair.pair_tables(left, left, "out_of_phase", "rise", LINE)
    with pytest.raises(csm.CsmError, match="leaves out CLK fall"):
        pair.pair_tables(left, left, "quiet_high", "rise", LINE)
