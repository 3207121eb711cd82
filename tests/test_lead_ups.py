"""Lead-ups to a constraint race (flop.lead_up, constraints.Searcher, sample.sample_plan, constraint_proof).
No ngspice run: decks are rendered on a stand-in netlist and answered by a stand-in that stores wherever the
gap is at least the threshold of the deck's lead-up and side state."""

import hashlib
import json
import math
import re
from pathlib import Path

import pytest

from knetra.characterise import cell as cellchar
from knetra.characterise import constraint_proof, constraints, flop, sample
from knetra.characterise.bench import CellBench, Netlist
from knetra.kit.cells import cell_function
from knetra.kit.corners import LIMITS, corner_by_name
from knetra.liberty.reader import read
from knetra.spice.runner import RunError

from test_constraints import FakeSearcher

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PORTS = {"sg13g2_dfrbp_1": ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
         "sg13g2_sdfbbp_1": ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS")}
LIGHT_LOAD_F = cellchar.Grids().clock_load_pf[0] * 1e-12
SETUP_RISE = constraints.Spec("D", "CLK", "setup_rising", "rise")
SETUP_FALL = constraints.Spec("D", "CLK", "setup_rising", "fall")
HOLD_FALL = constraints.Spec("D", "CLK", "hold_rising", "fall")
RECOVERY = constraints.Spec("RESET_B", "CLK", "recovery_rising", "rise")
POINT = (0.02, 0.02)
SAMPLE_LIB = ROOT / "tests" / "cases" / "liberty" / "sg13g2_dfrbp_1_sample.lib"
SAME = "the same sources as the search lead-up"
NO_PRESET = "not reachable: a settled lead-up storing 0 needs a preset to leave Q at 1, and the cell has none"


def paper_bench(name):
    netlist = Netlist(name, f".subckt {name} {' '.join(PORTS[name])}\n.ends\n", PORTS[name])
    return CellBench(cell_function(name), corner_by_name(LIMITS, "typ_1p20V_25C"), netlist, 16e-12)


def plan_bench(name):
    return CellBench(cell_function(name), cellchar.PLAN_CORNER, None, 0.0)


def searcher(bench, spec, counter=None):
    return constraints.Searcher(bench, counter, flop, flop.pins_of(bench), spec, LIGHT_LOAD_F)


def _number(text, name, last=False):
    found = re.findall(rf"^let {name} = ([-+.0-9eE]+)$", text, re.M)
    return float(found[-1] if last else found[0])


class StandIn:
    """Takes the place of ngspice: the cell stores wherever the gap is at least `threshold(lead-up, label)` ns.
    Without a threshold, a search from a predicted bracket finds the top of that bracket (a committed value
    found again) and every check stores. `garbled` replaces the figures of every check; `printed` rounds a
    search's figures to the 6 significant digits that ngspice's echo prints."""

    def __init__(self, threshold=None, garbled=None, printed=False):
        self.threshold, self.garbled, self.printed, self.runs = threshold, garbled, printed, []

    def __call__(self, decks):
        return [self.answer(deck) for deck in decks]

    def answer(self, deck):
        label, text = deck.label, deck.text
        history = next((name for name in ("clocked", "settled") if f" {name} lead-up" in label), "search")
        mode = label.split()[-1] if label.split()[-1] in flop.TRIAL_NAMES else "search"
        self.runs.append((history, mode))
        lo, hi = _number(text, "lo"), _number(text, "hi")
        cell = (hi - lo) / 2 ** flop.search_steps(lo, hi)
        top = None if self.threshold is None else lo + math.ceil((self.threshold(history, label) * NS - lo) / cell - 1e-6) * cell
        if mode == "search":
            values = {"hi_ok": 1.0, "lo_ok": 0.0, "reference_delay_s": 160e-12, "constraint_s": top, "failing_s": top - cell}
        elif mode == "far":
            values = {"hi_ok": 1.0, "reference_delay_s": 160e-12, "transients_run": 1.0}
        elif mode == "check":
            values = self.garbled if self.garbled is not None else {
                "safe_ok": float(top is None or _number(text, "g", last=True) >= top - cell / 2), "transients_run": 1.0}
        elif mode == "predicted":
            ia, ib = int(_number(text, "ia", last=True)), int(_number(text, "ib", last=True))
            found = lo + ib * cell if top is None else top
            widened = not lo + ia * cell < found <= lo + ib * cell + cell / 2
            values = {"lo_ok": 0.0, "constraint_s": found, "failing_s": found - cell, "widened": float(widened),
                      "transients_run": 8.0 if widened else 2.0}
        else:
            raise AssertionError(f"no stand-in answer for {mode}")
        if self.printed and mode == "search":
            values = {name: float(f"{value:.5e}") for name, value in values.items()}
        key = hashlib.sha1(text.encode()).hexdigest()[:12]
        return {"values": values, "folder": f"build/runs/{key}", "label": label, "key": key, "transients": deck.transients}


@pytest.fixture
def stand_in(monkeypatch):
    def install(threshold=None, garbled=None, printed=False):
        found = StandIn(threshold, garbled, printed)
        monkeypatch.setattr(cellchar, "run_decks", found)
        return found
    return install


# the largest value over lead-ups and side states

# a search's value is the least lattice point at or past the cell's threshold: 69.2 fs apart at (0.02, 0.02) ns
INTERVAL_AT_POINT_NS = (lambda lo, hi, steps: (hi - lo) / 2 ** steps / NS)(*flop.lattice("setup", 20e-12, 20e-12))


@pytest.mark.parametrize(("search_ns", "clocked_ns", "set_by"), [
    (0.150, 0.120, "search"), (0.120, 0.150, "clocked"),
    (0.120, 0.1201, "clocked"),  # the clocked lead-up's value just past the search's, on the next lattice point
    (0.120, 0.120, "search"),    # equal: the search's own stands
])
def test_the_larger_of_two_lead_ups_values_is_kept_and_set_by_names_it(stand_in, search_ns, clocked_ns, set_by):
    thresholds = {"search": search_ns, "clocked": clocked_ns, "settled": 0.100}
    runs = stand_in(lambda history, label: thresholds[history]).runs
    s = searcher(paper_bench("sg13g2_dfrbp_1"), SETUP_RISE, cellchar.Counter())
    assert 0 <= s.values([POINT])[POINT] - max(search_ns, clocked_ns) < INTERVAL_AT_POINT_NS
    assert s.set_by[POINT] == (set_by, 0)
    # the clocked lead-up runs once at the search's value, and is searched only where it fails there
    assert s.by_lead_up[POINT][(0, "settled")] == "stores"
    assert s.by_lead_up[POINT][(0, "clocked")] == ("stores" if set_by == "search" else s.found[POINT])
    assert [run for run in runs if run[1] == "predicted"] == ([] if set_by == "search" else [("clocked", "predicted")])


@pytest.mark.parametrize(("clocked_at_scd_0_ns", "set_by"), [
    (0.140, ("search", 0)), (0.170, ("clocked", 1)), (0.1501, ("clocked", 1)), (0.150, ("search", 0)),
])
def test_the_largest_over_two_side_states_and_their_lead_ups_is_kept_in_either_order(stand_in, clocked_at_scd_0_ns, set_by):
    # sg13g2_sdfbbp_1 D setup rise: side 0 is SCE=0 SCD=1, side 1 SCE=0 SCD=0
    thresholds = {("search", 0): 0.150, ("clocked", 0): 0.110, ("search", 1): 0.130, ("clocked", 1): clocked_at_scd_0_ns}
    stand_in(lambda history, label: thresholds.get((history, 0 if "SCD=1" in label else 1), 0.100))
    s = searcher(paper_bench("sg13g2_sdfbbp_1"), SETUP_RISE, cellchar.Counter())
    assert 0 <= s.values([POINT])[POINT] - max(0.150, clocked_at_scd_0_ns) < INTERVAL_AT_POINT_NS
    assert s.set_by[POINT] == set_by


# a garbled or missing outcome of a lead-up's run

@pytest.mark.parametrize("values", [{"safe_ok": 0.5}, {"safe_ok": math.nan}, {}])
def test_a_garbled_or_missing_check_outcome_fails(values):
    result = {"values": dict(values, transients_run=1.0), "folder": "build/runs/c", "label": "check"}
    with pytest.raises(RunError, match=r"build/runs/c: the check wrote no 0 or 1 for safe_ok"):
        constraints.check_outcome(result)
    assert constraints.check_outcome(dict(result, values={"safe_ok": 1.0}))
    assert not constraints.check_outcome(dict(result, values={"safe_ok": 0.0}))


@pytest.mark.parametrize("garbled", [{"safe_ok": 0.5, "transients_run": 1.0}, {"transients_run": 1.0}])
def test_a_garbled_check_fails_the_searchers_values(stand_in, garbled):
    stand_in(lambda history, label: 0.120, garbled)
    s = searcher(paper_bench("sg13g2_dfrbp_1"), SETUP_RISE, cellchar.Counter())
    with pytest.raises(RunError, match=r"build/runs/\w+: the check wrote no 0 or 1 for safe_ok .*clocked lead-up check"):
        s.values([POINT])


class Dropping(cellchar.Counter):
    """A runner that returns no result for the checks of the other lead-ups."""

    def run(self, decks):
        return super().run([deck for deck in decks if not deck.label.endswith(" check")])


def test_a_check_that_comes_back_with_no_result_fails(stand_in):
    stand_in(lambda history, label: {"search": 0.120, "clocked": 0.150}.get(history, 0.100))
    s = searcher(paper_bench("sg13g2_dfrbp_1"), SETUP_RISE, Dropping())
    with pytest.raises(RunError):
        s.values([POINT])


def test_a_value_at_the_easy_end_of_the_bracket_is_checked_from_the_other_lead_ups(stand_in):
    hi_ns = flop.search_bracket("setup", 20e-12, 20e-12)[1] / NS  # 0.5666... ns, printed 5.66667E-10
    stand_in(lambda history, label: hi_ns if history == "search" else 0.100, printed=True)
    s = searcher(paper_bench("sg13g2_dfrbp_1"), SETUP_RISE, cellchar.Counter())
    assert s.values([POINT])[POINT] == pytest.approx(hi_ns, abs=1e-4)


# distinct lead-ups by their sources

def test_a_race_storing_0_in_a_cell_without_preset_has_the_search_lead_up_alone(stand_in):
    runs = stand_in(lambda history, label: 0.120).runs
    s = searcher(paper_bench("sg13g2_dfrbp_1"), SETUP_FALL, cellchar.Counter())
    assert s.applicable() == ("search", "clocked", "settled")
    assert s.lead_ups(POINT, 0) == ["search"]
    assert s.lead_up_notes == {(0, "clocked"): SAME, (0, "settled"): NO_PRESET}
    s.values([POINT])
    assert runs == [("search", "search")]


def test_a_setup_race_storing_1_with_d_low_has_three_distinct_lead_ups():
    s = searcher(plan_bench("sg13g2_dfrbp_1"), SETUP_RISE)
    assert s.lead_ups(POINT, 0) == ["search", "clocked", "settled"] and s.lead_up_notes == {}


def test_a_decks_title_alone_does_not_make_two_lead_ups_distinct():
    bench = paper_bench("sg13g2_dfrbp_1")
    decks = [flop.search(bench, "setup_rising", "fall", 20e-12, 20e-12, LIGHT_LOAD_F, pin="D", side={}, history=history)[0]
             for history in ("search", "clocked")]
    assert decks[0].label != decks[1].label and decks[0].text != decks[1].text
    cards = [flop.lead_up_cards(bench, "setup_rising", "fall", 20e-12, 20e-12, LIGHT_LOAD_F, "D", {}, history)
             for history in ("search", "clocked")]
    assert cards[0] == cards[1]
    assert searcher(bench, SETUP_FALL).lead_ups(POINT, 0) == ["search"]


def test_a_settled_lead_up_storing_0_is_reached_through_the_preset():
    # sg13g2_sdfbbp_1 SCE setup rise at SCD=0 D=1 stores 0: the preset leaves Q at 1
    bench = plan_bench("sg13g2_sdfbbp_1")
    s = searcher(bench, constraints.Spec("SCE", "CLK", "setup_rising", "rise"))
    at = s.sides().index({"SCD": 0, "D": 1})
    assert s.lead_ups(POINT, at) == ["search", "settled"] and s.lead_up_notes == {(at, "clocked"): SAME}
    p = flop.pins_of(bench)
    src = flop.lead_up(p, bench.vdd_v, "settled", {"SCE": 0, "SCD": 0, "D": 1}, 0, 1, 1e-9, 2e-9)
    assert (src.start["SET_B"], src.start["RESET_B"]) == (0, 1)
    assert [(edge.at_s, edge.level) for edge in src.edges["SET_B"]] == [(0.3e-9, 1)]
    assert src.edges["RESET_B"] == src.edges["CLK"] == src.edges["SCE"] == []


# CI's sample with its lead-ups

def test_the_sample_plan_holds_with_the_lead_ups_and_a_stand_in_run_matches_it(stand_in):
    grids = sample.grids_of(read(SAMPLE_LIB).cells[0])
    # D setup rise_constraint, 8 x 8, stores 1 with D low in the race: 3 distinct lead-ups, so 2 interval ends and
    # 2 checks a point and 3 far runs per related_pin_transition, 4 x 64 + 3 x 8 = 280. D hold fall_constraint,
    # 12 x 10, stores next_state before D falls, 1, with D high in the race as the search's lead-up holds it from
    # time 0: the settled lead-up is the search's, 2 distinct, 3 x 120 + 2 x 12 = 384.
    constraint_runs = 280 + 384
    # the clock's 13 x 8 points at 4 loadings of the two outputs, the 13 at 0.3 pF at 3
    assert sample.sample_plan(cell_function("sg13g2_dfrbp_1"), grids) == 2 + 4 * 13 * 8 - 13 + constraint_runs + 3
    counter, bench = cellchar.Counter(), paper_bench("sg13g2_dfrbp_1")
    # every search finds its committed value again and every check stores; the settled lead-up named for the
    # hold table's first row has the search's sources there, so that row is searched from the search's own
    stand_in()
    for spec, setter, found in ((SETUP_RISE, "clocked", "clocked"), (HOLD_FALL, "settled", "search")):
        index_1, index_2 = constraints.start_index(grids, spec)
        committed = grids.committed_constraints[spec.key]
        set_by = [[setter if i == 0 else "search" for _ in index_2] for i in range(len(index_1))]
        result = constraints.build(searcher(bench, spec, counter), index_1, index_2, False, [], prove=False,
                                   committed=committed, committed_set_by=set_by)
        assert result.values == [[pytest.approx(v, abs=1e-4) for v in row] for row in committed]
        assert result.lead_ups["set_by"][0] == [found] * len(index_2)
    assert counter.transients == constraint_runs


# a committed table's lead-up record and the summary that holds it

def _record(**changes):
    return dict({"key": SETUP_RISE.key, "index_1": [0.02, 0.3], "index_2": [0.02, 0.3],
                 "set_by": [["search", "clocked"], ["settled", "search"]]}, **changes)


def test_a_lead_up_record_is_adopted_point_by_point():
    s = searcher(plan_bench("sg13g2_dfrbp_1"), SETUP_RISE)
    s.adopt(_record(), [0.02, 0.3], [0.02, 0.3])
    assert s.set_by == {(0.02, 0.02): ("search", 0), (0.02, 0.3): ("clocked", 0), (0.3, 0.02): ("settled", 0), (0.3, 0.3): ("search", 0)}


@pytest.mark.parametrize(("spec", "record", "message"), [
    (SETUP_RISE, _record(key=SETUP_FALL.key), "the lead-up record is of 'D:setup_rising:fall'"),
    (SETUP_RISE, _record(index_1=[0.02, 0.16]), "of another grid"),
    (SETUP_RISE, _record(set_by=[["search", "steady"], ["search", "search"]]), "names 'steady'"),
    (SETUP_RISE, _record(set_by=[["search", "search"]]), "not 2 x 2"),
    (RECOVERY, _record(key=RECOVERY.key, set_by=[["search", "clocked"], ["search", "search"]]), "names 'clocked' .* not one of search$"),
])
def test_a_lead_up_record_of_another_table_grid_or_lead_up_fails(spec, record, message):
    with pytest.raises(RunError, match=message):
        searcher(plan_bench("sg13g2_dfrbp_1"), spec).adopt(record, [0.02, 0.3], [0.02, 0.3])


@pytest.mark.parametrize(("text", "message"), [
    (None, "no readable summary"), ("{not json", "no readable summary"), (json.dumps({"transients": 3143}), "no constraint_lead_ups"),
    (json.dumps({"constraint_lead_ups": {SETUP_RISE.key: ["search"]}}), "no constraint_lead_ups"),
])
def test_a_missing_or_garbled_summary_or_one_without_lead_ups_fails(tmp_path, text, message):
    library = tmp_path / "sg13g2_dfrbp_1.lib"
    if text is not None:
        (tmp_path / "sg13g2_dfrbp_1.summary.json").write_text(text)
    with pytest.raises(constraint_proof.ProofError, match=f"sg13g2_dfrbp_1.summary.json: {message}"):
        constraint_proof.committed_lead_ups(library)


def test_a_summary_gives_each_tables_lead_up_record(tmp_path):
    (tmp_path / "sg13g2_dfrbp_1.summary.json").write_text(json.dumps({"constraint_lead_ups": {SETUP_RISE.key: _record()}}))
    assert constraint_proof.committed_lead_ups(tmp_path / "sg13g2_dfrbp_1.lib") == {SETUP_RISE.key: _record()}


# where a lead-up that failed at a value is searched from

LATTICE = (-1.2e-9, 1.2e-9, 16)
INTERVAL_NS = 2.4 / 2 ** 16


@pytest.mark.parametrize(("lattice_point", "expected"), [
    (40000, (40000, 40001)), (40000.4, (40000, 40001)), (40000.6, (40001, 40002)),  # the value's own point, rounded
    (0, (0, 1)), (-3, (0, 1)),                                                       # at and past the hard end
    (65535, (65535, 65536)), (65536, (65535, 65536)), (65539, (65535, 65536)),      # clipped at the top
])
def test_a_failed_lead_up_is_searched_from_the_interval_above_the_values_lattice_point(lattice_point, expected):
    assert constraints.above_start(-1.2 + lattice_point * INTERVAL_NS, *LATTICE) == expected


# refinement by the point in the last interval

def test_a_table_whose_centres_pass_and_whose_last_interval_point_misses_is_split_in_its_last_grid_cell():
    # bilinear, but 200 ps more about the point in the last interval, (1.45, 2.05) ns, which no centre reaches
    def f(point):
        x, y = point
        return 0.1 + 0.2 * x + 0.3 * y + (0.2 if 1.3 < x < 1.6 and 1.9 < y < 2.2 else 0.0)
    index = [0.02, 0.3, 1.0, 2.5]
    values = [[f((x, y)) for y in index] for x in index]
    centres = {point: constraints.interpolate(index, index, values, point) for _, point in constraints.centre_points(index, index)}
    assert set(FakeSearcher(f).brackets(centres).values()) == {"pass"}  # by centres alone the table stayed as it was
    log = []
    result = constraints.build(FakeSearcher(f), index, index, True, log, max_rounds=1)
    assert result.rounds == 1 and result.index_1 == result.index_2 == [0.02, 0.3, 1.0, 1.75, 2.5]
    assert "refinement round 1, grid cells whose centre or last-interval point is over 1 x the bound: 1" in log[0]


# the trials deck of a check

def test_a_check_deck_runs_one_transient_at_its_gap_and_refuses_a_gap_outside_the_search_bracket():
    bench = paper_bench("sg13g2_dfrbp_1")
    lo, hi = flop.search_bracket("setup", 20e-12, 20e-12)

    def check(safe_s):
        return flop.search(bench, "setup_rising", "rise", 20e-12, 20e-12, LIGHT_LOAD_F, pin="D", side={},
                           trials={"mode": "check", "safe_s": safe_s, "reference_delay_s": 160e-12}, history="clocked")[0]

    deck = check(150e-12)
    assert deck.transients == 1 and deck.expect == ["safe_ok", "transients_run"]
    assert len([line for line in deck.text.splitlines() if line.startswith("tran ")]) == 1
    assert _number(deck.text, "g", last=True) == pytest.approx(150e-12) and _number(deck.text, "ref", last=True) == pytest.approx(160e-12)
    assert 'echo "unsafe_ok' not in deck.text and "* lead-up: a quick clock pulse stores the other value first" in deck.text
    for safe_s in (lo, hi):  # each end of the bracket is inside it
        assert _number(check(safe_s).text, "g", last=True) == pytest.approx(safe_s)
    for safe_s in (lo - 1e-15, hi + 1e-15):
        with pytest.raises(ValueError, match="outside the search's"):
            check(safe_s)


# a searched value back on its lattice

def test_a_printed_value_at_either_end_of_the_bracket_is_that_end_of_the_lattice():
    lo, hi, steps = flop.lattice("setup", 20e-12, 20e-12)
    assert constraints.on_lattice(float(f"{hi / NS:.6g}"), lo, hi, steps) == hi
    assert constraints.on_lattice(float(f"{lo / NS:.6g}"), lo, hi, steps) == lo
    assert constraints.on_lattice(hi / NS * 1.001, lo, hi, steps) == hi  # clipped, never past the easy end


@pytest.mark.parametrize("steps_above_lo, expected_steps", [(0, 1), (1, 1), (2, 2)])
def test_a_pulse_search_that_reached_its_hard_end_gives_the_full_search_value_above_it(steps_above_lo, expected_steps):
    s = searcher(plan_bench("sg13g2_dfrbp_1"), constraints.Spec("CLK", "CLK", "min_pulse_width", "rise"))
    lo, hi, steps = s.lattice((0.3,))
    cell = (hi - lo) / 2 ** steps
    printed = float(f"{(lo + steps_above_lo * cell) / NS:.6g}")
    assert s.as_full_search((0.3,), printed) == pytest.approx((lo + expected_steps * cell) / NS, abs=1e-6)  # six printed digits
