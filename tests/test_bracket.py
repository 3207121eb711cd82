"""The bracket test of a constraint table's proof and the searches from a predicted bracket
(knetra/characterise/constraints.py, flop.trials_deck, knetra/decks/trials.sp.j2). The first part runs no
ngspice: a stand-in cell stores wherever the gap is at least its threshold. The second runs sg13g2_dfrbp_1
at typ_1p20V_25C at one grid point of each timing type of the committed library."""

from pathlib import Path

import pytest

from knetra.characterise import cell as cellchar
from knetra.characterise import constraint_proof, constraints, flop
from knetra.liberty.reader import read
from knetra.spice.runner import RunError

from patched import run_patched

ROOT = Path(__file__).resolve().parents[1]
NS, PS = 1e-9, 1e-12
LATTICE = (-1.2e-9, 1.2e-9, 16)
PATCH = ROOT / "tests" / "faults" / "bracket_sides_swapped.patch"


def test_the_bracket_bound_is_the_bound_at_its_smallest_over_the_bracket():
    # 100 ps: b = 0.05 x 100 / 1.05 = 4.7619 ps; the value 100 - b = 95.238 ps has the bound 5% x 95.238 = b
    b = constraints.bracket_bound_s(0.100)
    assert b == pytest.approx(4.7619e-12, rel=1e-4)
    assert 0.05 * (100 * PS - b) == pytest.approx(b, rel=1e-9)
    # 10 ps and -10 ps: the 2 ps floor; -300 ps: 5% of 300 / 1.05 = 14.286 ps
    assert constraints.bracket_bound_s(0.010) == constraints.bracket_bound_s(-0.010) == 2 * PS
    assert constraints.bracket_bound_s(-0.300) == pytest.approx(14.2857e-12, rel=1e-4)


def _result(safe_ok, unsafe_ok, folder="build/runs/b"):
    return {"values": {"safe_ok": safe_ok, "unsafe_ok": unsafe_ok, "transients_run": 2.0}, "folder": folder, "label": "bracket",
            "key": folder, "transients": 2}


@pytest.mark.parametrize(("sides", "outcome"), [
    ([(1, 0)], "pass"),
    ([(0, 0)], "miss"),                  # fails on the safe side: the value lies beyond the bound, late
    ([(1, 1)], "miss"),                  # meets it on the unsafe side: the value lies beyond the bound, early
    ([(0, 1)], "reversed"),
    ([(1, 1), (1, 0)], "pass"),          # the table takes the largest side: one side failing unsafe is enough
    ([(1, 0), (1, 1)], "pass"),
    ([(1, 0), (0, 0)], "miss"),          # every side must meet the definition on the safe side
    ([(0, 0), (1, 0)], "miss"),
    ([(1, 0), (0, 1)], "reversed"),
    ([(0, 1), (1, 0)], "reversed"),
])
def test_a_bracket_outcome_over_the_side_states_in_either_order(sides, outcome):
    assert constraints.bracket_outcome([_result(float(s), float(u)) for s, u in sides]) == outcome


def test_a_garbled_or_missing_bracket_outcome_fails():
    with pytest.raises(RunError, match="build/runs/b: the bracket test wrote no 0 or 1 for unsafe_ok"):
        constraints.bracket_outcome([{"values": {"safe_ok": 1.0}, "folder": "build/runs/b", "label": "bracket"}])
    with pytest.raises(RunError, match="safe_ok"):
        constraints.bracket_outcome([_result(0.5, 0.0)])
    with pytest.raises(RunError, match="no side state"):
        constraints.bracket_outcome([])


class StandInCell(constraints.Searcher):
    """A cell that stores wherever the gap is at least `threshold(point)` ns, on every side state; its bracket
    tests go through bracket_gaps and bracket_outcome, its searches give the least passing lattice point."""

    def __init__(self, threshold, sides=1):
        self.spec = constraints.Spec("D", "CLK", "setup_rising", "rise")
        self.threshold, self.side_count = threshold, sides
        self.found, self.keys, self.reference, self.outcomes, self.set_by = {}, {}, {}, {}, {}
        self.searched, self.bracketed = [], []

    def sides(self):
        return [{}] * self.side_count

    def lattice(self, point):
        return LATTICE

    def values(self, points, starts=None, setters=None):
        lo, hi, steps = LATTICE
        cell = (hi - lo) / 2 ** steps
        for point in points:
            if point not in self.found:
                self.searched.append(point)
                k = -(-(self.threshold(point) * NS - lo) // cell)
                self.found[point] = (lo + k * cell) / NS
        return {point: self.found[point] for point in points}

    def brackets(self, interpolated, setters=None):
        for point, value in interpolated.items():
            if point in self.outcomes:
                continue
            safe, unsafe = constraints.bracket_gaps(value, *LATTICE[:2])
            self.bracketed.append(point)
            if safe is None:
                self.outcomes[point] = "miss"
                continue
            t = self.threshold(point) * NS
            self.outcomes[point] = constraints.bracket_outcome([_result(float(safe >= t), float(unsafe >= t))] * self.side_count)
        return {point: self.outcomes[point] for point in interpolated}


# a 2 x 2 table whose corners all differ; its one centre (0.16, 0.21) interpolates to 0.145 ns
INDEX_1, INDEX_2, VALUES = [0.02, 0.3], [0.02, 0.4], [[0.10, 0.15], [0.13, 0.20]]


@pytest.mark.parametrize(("fraction", "bracket", "searched_passes"), [
    (0.99, "pass", None), (-0.99, "pass", None),
    # just past on the early side: the search misses too (6.97 ps off 138.0 ps, whose bound is 6.90 ps)
    (-1.01, "miss", False),
    # just past on the late side the bound of the later value is larger (7.60 ps at 152.0 ps): the bracket,
    # drawn at the bound's smallest, misses, and the search then finds the point within it
    (1.01, "miss", True),
])
def test_a_threshold_just_inside_or_just_past_the_bound_on_each_side(fraction, bracket, searched_passes):
    centre = 0.145
    b = constraints.bracket_bound_s(centre) / NS
    assert b == pytest.approx(0.0069048, rel=1e-4)  # 5% of 145 ps / 1.05
    cell = StandInCell(lambda point: centre + fraction * b)
    (judged,) = constraints.judge(cell, INDEX_1, INDEX_2, VALUES, [("centre 0,0", (0.16, 0.21))])
    assert judged.bracket == bracket
    if bracket == "pass":
        assert judged.searched_ns is None and judged.ratio is None and judged.passed and cell.searched == []
    else:
        assert cell.searched == [(0.16, 0.21)] and judged.passed == searched_passes
        assert (judged.ratio <= 1.0) == searched_passes


def test_a_bracket_that_passes_never_hides_a_search_over_the_bound():
    centre = 0.145
    outcomes = {}
    for offset_ps in (-9.0, -7.5, -7.0, -6.5, -6.0, 0.0, 6.0, 6.5, 7.0, 7.5, 9.0):
        threshold = lambda point, offset_ps=offset_ps: centre + offset_ps * 1e-3
        outcome = StandInCell(threshold).brackets({(0.16, 0.21): centre})[(0.16, 0.21)]
        searched = StandInCell(threshold).values([(0.16, 0.21)])[(0.16, 0.21)]
        outcomes[offset_ps] = outcome
        if outcome == "pass":
            # the search's value lies at most one lattice interval (36.6 fs) past the threshold
            assert constraints.over_bound(centre, searched) <= 1.0 + 1e-4
    assert outcomes[0.0] == outcomes[6.5] == outcomes[-6.5] == "pass"
    assert outcomes[9.0] == outcomes[-9.0] == outcomes[7.0] == outcomes[-7.0] == "miss"


def test_a_reversed_outcome_is_searched():
    cell = StandInCell(lambda point: 0.145)
    cell.outcomes[(0.16, 0.21)] = "reversed"
    (judged,) = constraints.judge(cell, INDEX_1, INDEX_2, VALUES, [("centre 0,0", (0.16, 0.21))])
    assert judged.bracket == "reversed" and cell.searched == [(0.16, 0.21)] and judged.ratio is not None


def test_a_point_that_missed_and_was_not_searched_is_an_error():
    unjudged = constraints.PointError("centre 0,0", (0.16, 0.21), 0.145, None, "miss")
    with pytest.raises(RunError, match="missed its bracket and was not searched"):
        constraints.worst([unjudged])


def _wide_table(n):
    index = [0.02 + 0.1 * i for i in range(n)]
    return index, index, [[0.1 + 0.01 * i + 0.02 * j for j in range(n)] for i in range(n)]


def test_the_proof_is_undecided_past_its_count_of_searches():
    # 4 x 4: 9 centres and the last interval; a threshold far from every interpolated value misses everywhere
    index_1, index_2, values = _wide_table(4)
    with pytest.raises(constraints.ProofUndecided, match=f"10 proof points missed .* the {constraints.PROOF_SEARCHES} searches"):
        constraints.proof(StandInCell(lambda point: 0.5), index_1, index_2, values)
    # exactly PROOF_SEARCHES misses are searched and judged: 3 x 3 has 4 centres and the last interval, under the count
    index_1, index_2, values = _wide_table(3)
    misses = constraints.proof(StandInCell(lambda point: 0.5), index_1, index_2, values)
    assert all(not error.passed for error in misses) and len(misses) == 5 <= constraints.PROOF_SEARCHES
    # with --search every point is searched, with no count
    assert all(e.searched_ns is not None for e in constraints.proof(StandInCell(lambda point: 0.5), *_wide_table(4), search_all=True))


def test_a_bound_wholly_outside_the_search_bracket_is_searched():
    assert constraints.bracket_gaps(1.3, *LATTICE[:2]) == (None, None)  # 1.3 ns - b is past hi = 1.2 ns
    assert constraints.bracket_gaps(-1.3, *LATTICE[:2]) == (None, None)
    safe, unsafe = constraints.bracket_gaps(1.19, *LATTICE[:2])  # drawn in to hi, where the cell works
    assert safe == pytest.approx(1.2e-9) and unsafe == pytest.approx(1.19e-9 - constraints.bracket_bound_s(1.19))


@pytest.mark.parametrize(("value_ns", "expected"), [
    # lattice interval 2.4 ns / 65536 = 36.62 fs, so 2 ps is 54.61 intervals; 0 ns is point 32768
    (0.0, (32713, 32823)),
    (-1.2, (0, 55)),          # held at the hard end
    (1.2, (65481, 65536)),    # held at the far end
])
def test_a_predicted_bracket_lies_on_the_search_lattice(value_ns, expected):
    assert constraints.predicted_start(value_ns, 0.002, *LATTICE) == expected


def test_a_predicted_bracket_needs_a_margin():
    with pytest.raises(ValueError, match="margin above 0"):
        constraints.predicted_start(0.1, 0.0, *LATTICE)


def test_a_committed_value_starts_on_its_own_lattice_interval():
    lo, hi, steps = LATTICE
    cell = (hi - lo) / 2 ** steps
    value_ns = (lo + 40000 * cell) / NS
    assert constraints.committed_start(round(value_ns, 6), lo, hi, steps) == (39999, 40000)


def test_a_garbled_or_missing_predicted_search_fails():
    good = {"lo_ok": 0.0, "constraint_s": 1.2e-10, "failing_s": 1.19e-10, "widened": 0.0, "transients_run": 3.0}
    result = {"values": good, "folder": "build/runs/p", "label": "predicted", "key": "p", "transients": 20}
    assert constraints.constraint_values([result], "setup") == [pytest.approx(0.12)]
    for name in ("constraint_s", "lo_ok"):
        broken = dict(result, values={k: v for k, v in good.items() if k != name})
        with pytest.raises(RunError, match=f"build/runs/p: the search wrote no {name}"):
            constraints.constraint_values([broken], "setup")


@pytest.mark.parametrize("ran", [0.0, 21.0, 2.5])
def test_a_deck_that_reports_a_garbled_count_of_its_transients_fails(ran, monkeypatch):
    result = {"values": {"transients_run": ran}, "folder": "build/runs/c", "label": "c", "key": "c", "transients": 20}
    monkeypatch.setattr(cellchar, "run_decks", lambda decks: [result])
    with pytest.raises(RunError, match="build/runs/c: transients_run"):
        cellchar.Counter().run([None])


def test_a_deck_counts_the_transients_it_ran(monkeypatch):
    result = {"values": {"transients_run": 7.0}, "folder": "build/runs/c", "label": "c", "key": "c", "transients": 20}
    monkeypatch.setattr(cellchar, "run_decks", lambda decks: [result])
    counter = cellchar.Counter()
    counter.run([None])
    assert counter.transients == 7


# --- ngspice: sg13g2_dfrbp_1 at typ_1p20V_25C -----------------------------------------------------------

CELL, CORNER = "sg13g2_dfrbp_1", "typ_1p20V_25C"
KINDS = ["D:setup_rising:rise", "D:hold_rising:fall", "RESET_B:recovery_rising:rise", "RESET_B:removal_rising:rise",
         "CLK:min_pulse_width:fall"]


@pytest.fixture(scope="module")
def committed():
    bench, _ = constraint_proof.bench_at(CELL, CORNER)
    library_cell = read(ROOT / "lib" / CORNER / f"{CELL}.lib").cells[0]
    return bench, {spec.key: (spec, table) for spec, table in constraint_proof.committed_tables(library_cell)}


def _point(spec, table):
    return (table.index_1[1],) if spec.pulse else (table.index_1[1], table.index_2[2])


@pytest.mark.ngspice
@pytest.mark.parametrize("key", KINDS)
def test_the_bracket_test_agrees_with_a_search_on_pass_or_miss_for_each_timing_type(committed, key):
    bench, tables = committed
    spec, table = tables[key]
    point = _point(spec, table)
    counter = cellchar.Counter()
    searcher = constraints.Searcher(bench, counter, flop, flop.pins_of(bench), spec, cellchar.LOAD_PF[0] * 1e-12)
    # the search at the point, started from the committed value's interval
    value = constraint_proof.table_value(table, point)
    searched = searcher.values([point], {point: constraints.committed_start(value, *searcher.lattice(point))})[point]
    assert searched == pytest.approx(value, abs=1e-6)
    # a bracket about the searched value passes (error 0); 1.5 bounds off it, on either side, the search misses
    b_ns = constraints.bracket_bound_s(searched) / NS
    off = 1e-6  # each tried value its own point, so that no outcome is cached by point
    tried = {point: searched, (point[0] + off,) + point[1:]: searched + 1.5 * b_ns,
             (point[0] + 2 * off,) + point[1:]: searched - 1.5 * b_ns}
    # from the lead-up that set the value, as a proof draws it
    outcomes = searcher.brackets(tried, {p: searcher.set_by[point][0] for p in tried})
    assert [outcomes[p] for p in tried] == ["pass", "miss", "miss"], outcomes
    assert constraints.over_bound(searched + 1.5 * b_ns, searched) > 1 and constraints.over_bound(searched - 1.5 * b_ns, searched) > 1


@pytest.mark.ngspice
def test_a_predicted_bracket_that_does_not_straddle_the_value_is_widened_never_trusted(committed):
    bench, tables = committed
    spec, table = tables["D:setup_rising:rise"]
    point = _point(spec, table)
    value = constraint_proof.table_value(table, point)
    counter = cellchar.Counter()
    searcher = constraints.Searcher(bench, counter, flop, flop.pins_of(bench), spec, cellchar.LOAD_PF[0] * 1e-12)
    # the table's value is the largest over the lead-ups: search from the one that set it (the summary's record)
    searcher.adopt(constraint_proof.committed_lead_ups(ROOT / "lib" / CORNER / f"{CELL}.lib")[spec.key], table.index_1, table.index_2)
    history = searcher.set_by[point][0]
    reference_s = searcher.references([(point, 0, history)])[(point[0], 0, history)]
    lattice = searcher.lattice(point)
    above = constraints.predicted_start(value + 0.030, 0.002, *lattice)  # wholly above the value
    below = constraints.predicted_start(value - 0.030, 0.002, *lattice)  # wholly below it
    results = counter.run([searcher.deck(point, {}, {"mode": "predicted", "start": start, "reference_delay_s": reference_s}, history)
                           for start in (above, below)])
    for result in results:
        assert result["values"]["widened"] == 1.0
        assert result["values"]["constraint_s"] / NS == pytest.approx(value, abs=1e-6)


FAULT_SCRIPT = """
import json, sys
from pathlib import Path
from knetra.characterise import cell as cellchar, constraint_proof, constraints, flop
from knetra.liberty.reader import read
assert Path(constraints.__file__).resolve().is_relative_to(Path(sys.argv[1]).resolve()), constraints.__file__
bench, _ = constraint_proof.bench_at("sg13g2_dfrbp_1", "typ_1p20V_25C")
cell = read(Path("lib/typ_1p20V_25C/sg13g2_dfrbp_1.lib")).cells[0]
spec, table = {s.key: (s, t) for s, t in constraint_proof.committed_tables(cell)}["D:setup_rising:rise"]
point = (table.index_1[1], table.index_2[2])
searcher = constraints.Searcher(bench, cellchar.Counter(), flop, flop.pins_of(bench), spec, cellchar.LOAD_PF[0] * 1e-12)
print(json.dumps(searcher.brackets({point: constraint_proof.table_value(table, point)})[point]))
"""


@pytest.mark.ngspice
def test_the_safe_and_unsafe_sides_swapped_turn_a_pass_into_a_miss(tmp_path):
    assert run_patched(tmp_path, PATCH, FAULT_SCRIPT) != '"pass"'


@pytest.mark.parametrize(("kind", "related_ns", "constrained_ns"), [("setup", 0.02, 0.02), ("hold", 2.5, 2.5), ("min", 0.09, 0.09)])
def test_a_predicted_search_keeps_the_full_search_resolution(kind, related_ns, constrained_ns):
    lo, hi, steps = flop.lattice(kind, related_ns * NS, constrained_ns * NS)
    # its lattice interval is the full search's final bracket, 0.5 ps or narrower
    assert (hi - lo) / 2 ** steps == pytest.approx(flop.resolution_s(lo, hi)) and flop.resolution_s(lo, hi) <= 0.5 * PS
