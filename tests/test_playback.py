import math
import re

import numpy as np
import pytest

from knetra.drivers.playback import PlaybackError, check_span, source_cards, span_measures, table2d_text
from knetra.line.sources import CurrentTable, SourceError
from knetra.spice.runner import Deck, run_deck

PS, FF = 1e-12, 1e-15
R_OHM, C_F = 10e3, 10 * FF
RC_S = R_OHM * C_F
EVENT_S = 1e-9


@pytest.fixture(autouse=True)
def in_tmp(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


def parse_table2d(text: str) -> tuple[list[float], list[float], list[list[float]]]:
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert all(line.strip() for line in lines), "a blank line in the data part"
    ix, iy = int(lines[0]), int(lines[1])
    times, levels = [float(word) for word in lines[2].split()], [float(word) for word in lines[3].split()]
    rows = [[float(word) for word in line.split()] for line in lines[4:]]
    assert (len(times), len(levels), len(rows)) == (ix, iy, iy) and all(len(row) == ix for row in rows)
    return times, levels, rows


def source_table(before_v: float, after_v: float, levels_v, last_s: float = 1e-9) -> CurrentTable:
    """(V_s - V) / R: V_s = before_v up to the event, after_v from it, a 1 ps step centred on it."""
    times = (-0.5 * PS, 0.5 * PS, last_s)
    rows = tuple(tuple((source - level) / R_OHM for source in (before_v, after_v, after_v)) for level in levels_v)
    return CurrentTable(times, tuple(float(level) for level in levels_v), rows)


def play(tmp_path, table: CurrentTable, c_f: float, stop_s: float, measures: list[str], names: list[str],
         event_s: float = EVENT_S, uic: bool = False) -> dict:
    span_lines, span_names = span_measures("drv", "pin", table.span_v)
    deck = "\n".join(["* a current table played back into a capacitor",
                      *source_cards("drv", "pin", "drv.tbl", event_s, table),
                      f"cpin pin 0 {c_f:.6e}", ".control",
                      f"tran {stop_s / 2000:.6e} {stop_s:.6e}{' uic' if uic else ''}",
                      *measures, *span_lines, "quit", ".endc", ".end", ""])
    netlists = {"drv.tbl": table2d_text(table, "drv")}
    return run_deck(Deck(deck, netlists, names + span_names, label="playback"), tmp_path / "runs")


def echo(name: str, measure: str) -> list[str]:
    return [f"meas tran {name} {measure}", f'echo "{name} = $&{name}"']


def test_the_file_gives_back_every_number():
    times, levels = (-3.25e-12, 1.5e-11, 2.75e-9), (-0.6, 0.05, 0.7, 1.8)
    current = tuple(tuple(-1.234567890123e-5 * (1 + k) + 1e-7 * j + 3.3e-9 * j * k for k in range(3)) for j in range(4))
    table = CurrentTable(times, levels, current)
    text = table2d_text(table, "dfrbp_1 CLK Q rise")
    assert len({current[0][0], current[0][-1], current[-1][0], current[-1][-1]}) == 4
    assert len({value for row in current for value in row}) == 12
    assert text.startswith("* dfrbp_1 CLK Q rise\n")
    assert max(len(word) for word in text.split()) < 81
    assert parse_table2d(text) == (list(times), list(levels), [list(row) for row in current])


@pytest.mark.parametrize("times, levels, value", [((0.0, 1e-12, 1e-12), (0.0, 1.2), 1e-5),
                                                  ((0.0, 2e-12, 1e-12), (0.0, 1.2), 1e-5),
                                                  ((0.0, 1e-12, 2e-12), (0.0, math.nan), 1e-5),
                                                  ((0.0, 1e-12, 2e-12), (0.0, 1.2), math.nan)])
def test_a_garbled_table_writes_no_file(tmp_path, times, levels, value):
    path = tmp_path / "drv.tbl"
    with pytest.raises(SourceError):
        path.write_text(table2d_text(CurrentTable(times, levels, ((value,) * 3,) * 2), "drv"))
    assert not path.exists()


def test_a_title_of_two_lines_fails():
    with pytest.raises(PlaybackError, match="more than one line"):
        table2d_text(source_table(0.0, 1.2, (0.0, 1.2)), "drv\n3")


def test_the_time_input_is_held_at_the_table_edges():
    table = source_table(0.0, 1.2, (0.0, 1.2), last_s=50 * PS)
    card = source_cards("drv", "pin", "drv.tbl", EVENT_S, table)[0]
    words = [float(word) for word in re.search(r"pwl\((.*)\)", card)[1].split()]
    at, value = words[0::2], words[1::2]
    assert at == [0.0] + [EVENT_S + t for t in table.times_s]
    assert value == [table.times_s[0]] + list(table.times_s)  # held at the first time before and the last after


def test_a_table_that_starts_just_before_the_run_fails():
    table = source_table(0.0, 1.2, (0.0, 1.2))
    assert source_cards("drv", "pin", "drv.tbl", 0.5 * PS, table)[0].startswith("vdrv_time drv_time 0 pwl(0.0")
    with pytest.raises(PlaybackError, match="drv: the table starts"):
        source_cards("drv", "pin", "drv.tbl", 0.5 * PS * (1 - 1e-6), table)


def test_two_drivers_share_no_name():
    table = source_table(0.0, 1.2, (0.0, 1.2))

    def names(cards):  # the source and its node, the table2D instance, the model
        return {cards[0].split()[0], cards[0].split()[1], cards[1].split()[0], cards[2].split()[1]}

    one, two = names(source_cards("drv_a", "a", "a.tbl", EVENT_S, table)), names(source_cards("drv_b", "b", "b.tbl", EVENT_S, table))
    assert one.isdisjoint(two) and len(one) == 4


@pytest.mark.parametrize("name", ["Drv", "drv a", "1drv", ""])
def test_a_name_that_could_clash_or_break_the_card_fails(name):
    with pytest.raises(PlaybackError, match="driver name"):
        source_cards(name, "pin", "drv.tbl", EVENT_S, source_table(0.0, 1.2, (0.0, 1.2)))


SPAN_V = (-0.6, 1.8)


@pytest.mark.parametrize("low, high", [(-0.6, 1.8), (-0.6 + 1e-9, 1.8 - 1e-9)])
def test_a_pin_on_or_just_inside_the_span_passes(low, high):
    assert check_span({"drv_max_v": high, "drv_min_v": low}, "drv", SPAN_V, "bus3") == (low, high)


@pytest.mark.parametrize("low, high, extreme", [(-0.6, 1.8 + 1e-9, "1.8 V, above"), (-0.6 - 1e-9, 1.8, "-0.6 V, below")])
def test_a_pin_just_past_the_span_fails_naming_the_route_and_extreme(low, high, extreme):
    with pytest.raises(PlaybackError, match=f"route bus3: drv pin reached {extreme} the table's span -0.6 to 1.8 V"):
        check_span({"drv_max_v": high, "drv_min_v": low}, "drv", SPAN_V, "bus3")


@pytest.mark.parametrize("values", [{"drv_max_v": 1.2}, {"drv_min_v": 0.0}, {"drv_max_v": math.nan, "drv_min_v": 0.0},
                                    {"drv_max_v": 1.2, "drv_min_v": -math.inf}])
def test_a_missing_or_non_finite_extreme_fails(values):
    with pytest.raises(PlaybackError, match="route bus3: .*drv_m(ax|in)_v"):
        check_span(values, "drv", SPAN_V, "bus3")


def test_the_measures_echo_the_names_they_return():
    lines, names = span_measures("drv", "pin", SPAN_V)
    assert names == ["drv_max_v", "drv_min_v"]
    assert lines == ["meas tran drv_max_v max v(pin)", "meas tran drv_min_v min v(pin)",
                     'echo "drv_max_v = $&drv_max_v"', 'echo "drv_min_v = $&drv_min_v"']


@pytest.mark.ngspice
def test_a_constant_current_charges_the_pin_at_i_over_c(tmp_path):
    # 10 uA into 100 fF: 0.1 V/ns, from 0 V (uic: no DC path)
    table = CurrentTable((0.0, 1e-9), (-0.6, 1.8), ((10e-6, 10e-6), (10e-6, 10e-6)))
    measures = echo("v_2ns", "find v(pin) at=2n") + echo("v_8ns", "find v(pin) at=8n")
    found = play(tmp_path, table, 100 * FF, 9e-9, measures, ["v_2ns", "v_8ns"], event_s=0.0, uic=True)["values"]
    assert found["v_2ns"] == pytest.approx(0.2, rel=0.01) and found["v_8ns"] == pytest.approx(0.8, rel=0.01)


@pytest.mark.ngspice
def test_a_source_behind_r_crosses_half_at_ln2_rc(tmp_path):
    table = source_table(0.0, 1.2, np.linspace(-0.6, 1.8, 13))
    measures = echo("delay_s", f"trig at={EVENT_S:.6e} targ v(pin) val=0.6 rise=1")
    found = play(tmp_path, table, C_F, EVENT_S + 1e-9, measures, ["delay_s"])["values"]
    assert found["delay_s"] == pytest.approx(math.log(2) * RC_S, rel=0.005)
    check_span(found, "drv", table.span_v, "rc")


@pytest.mark.ngspice
def test_before_the_table_the_pin_holds_the_holding_operating_point(tmp_path):
    # the run starts 1 ns (10 RC) before the table's first time; the holding current is (0.3 V - V) / R
    table = source_table(0.3, 1.2, np.linspace(-0.6, 1.8, 13))
    measures = (echo("hold_max_v", f"max v(pin) from=0 to={EVENT_S - PS:.6e}")
                + echo("hold_min_v", f"min v(pin) from=0 to={EVENT_S - PS:.6e}"))
    found = play(tmp_path, table, C_F, EVENT_S + 0.2e-9, measures, ["hold_max_v", "hold_min_v"])["values"]
    assert found["hold_min_v"] == pytest.approx(0.3, abs=1e-4) and found["hold_max_v"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.ngspice
def test_past_the_table_the_pin_settles_on_the_last_characteristic(tmp_path):
    # the table ends 50 ps (0.5 RC) after the event, the pin near 39%; 99% comes at ln 100 RC
    table = source_table(0.0, 1.2, np.linspace(-0.6, 1.8, 13), last_s=50 * PS)
    measures = (echo("settle_s", f"trig at={EVENT_S:.6e} targ v(pin) val={0.99 * 1.2} rise=1")
                + echo("end_v", f"find v(pin) at={EVENT_S + 1e-9:.6e}"))
    found = play(tmp_path, table, C_F, EVENT_S + 1e-9, measures, ["settle_s", "end_v"])["values"]
    assert found["settle_s"] == pytest.approx(math.log(100) * RC_S, rel=0.01)
    assert found["end_v"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("before_v, after_v, span_v, edge", [(0.0, 1.2, (-0.6, 1.0), "above"),
                                                             (1.2, -0.3, (-0.2, 1.8), "below"),
                                                             (0.0, 1.2, (-0.6, 1.25), ""),
                                                             (1.2, -0.3, (-0.35, 1.8), "")])
def test_a_pin_driven_past_a_voltage_edge_fails_naming_the_route(tmp_path, before_v, after_v, span_v, edge):
    # every span holds 0 V: the operating point starts there, and past the span table2D gives no conductance
    table = source_table(before_v, after_v, np.linspace(*span_v, 13))
    found = play(tmp_path, table, C_F, EVENT_S + 1e-9, [], [])["values"]
    if not edge:
        low, high = check_span(found, "drv", table.span_v, "bus3")
        assert min(before_v, after_v) - 1e-3 < low and high < max(before_v, after_v) + 1e-3
        return
    with pytest.raises(PlaybackError, match=f"route bus3: drv pin reached .* V, {edge} the table's span"):
        check_span(found, "drv", table.span_v, "bus3")
    # past its span table2D holds the edge current, so the pin runs on past the level it would settle at
    if edge == "above":
        assert found["drv_max_v"] > after_v + 0.1
    else:
        assert found["drv_min_v"] < after_v - 0.1
