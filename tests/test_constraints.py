"""knetra/characterise/constraints.py, constraint_proof.py and constraints_report.py: the proof points, the
worst-over-bound pick, refinement, garbled search output, the proof records and the bisection's resolution.
No ngspice run: searches are stand-ins whose values are a stated function of the point."""

import dataclasses
import json
from pathlib import Path

import pytest

from knetra.characterise import cell, constraint_proof, constraints, constraints_report, flop, grid
from knetra.liberty import writer
from knetra.liberty.model import Table
from knetra.liberty.reader import LibertyError, read
from knetra.spice.runner import RunError

ROOT = Path(__file__).resolve().parents[1]

# A 3 x 3 table whose nine entries all differ (ns); index_1 = related, index_2 = constrained.
INDEX_1 = [0.02, 0.3, 1.0]
INDEX_2 = [0.02, 0.4, 2.0]
VALUES = [[0.10, 0.15, 0.30],
          [0.05, 0.12, 0.26],
          [0.01, 0.09, 0.21]]


def test_the_table_corners_all_differ():
    assert len({v for row in VALUES for v in row}) == 9


def test_the_off_grid_point_lies_inside_the_last_interval_of_both_axes_and_interpolates_by_hand():
    where, (x, y) = constraints.off_grid_point(INDEX_1, INDEX_2)
    # 0.3 + 0.3 x 0.7 = 0.51 on index_1, 0.4 + 0.7 x 1.6 = 1.52 on index_2
    assert where == "last interval" and (x, y) == (0.51, 1.52)
    assert INDEX_1[-2] < x < INDEX_1[-1] and INDEX_2[-2] < y < INDEX_2[-1]
    assert x not in INDEX_1 and y not in INDEX_2
    # corners v(0.3, 0.4) = 0.12, v(1, 0.4) = 0.09, v(0.3, 2) = 0.26, v(1, 2) = 0.21; u = 0.3, v = 0.7
    # 0.7 x 0.3 x 0.12 + 0.3 x 0.3 x 0.09 + 0.7 x 0.7 x 0.26 + 0.3 x 0.7 x 0.21 = 0.0252 + 0.0081 + 0.1274 + 0.0441
    assert constraints.interpolate(INDEX_1, INDEX_2, VALUES, (x, y)) == pytest.approx(0.2048, abs=1e-12)


def test_a_pulse_tables_proof_points_are_its_interval_middles_and_one_point_in_its_last_interval():
    points = constraints.proof_points([0.02, 0.3, 1.0, 2.5], None)
    assert [point for _, point in points] == [(0.16,), (0.65,), (1.75,), (1.45,)]
    # linear in the last interval: 0.3 of the way from 0.4 to 0.9
    assert constraints.interpolate([0.02, 0.3, 1.0, 2.5], None, [0.1, 0.2, 0.4, 0.9], (1.45,)) == pytest.approx(0.55)


def test_the_proof_points_are_every_centre_and_the_last_interval():
    points = constraints.proof_points(INDEX_1, INDEX_2)
    assert [where for where, _ in points] == ["centre 0,0", "centre 0,1", "centre 1,0", "centre 1,1", "last interval"]
    assert points[0][1] == (0.16, 0.21) and points[3][1] == (0.65, 1.2)


@pytest.mark.parametrize(("interpolated_ns", "searched_ns", "expected"), [
    (0.105, 0.100, 1.0),        # 5 ps off a 100 ps search: the bound is 5 ps, exactly at it
    (0.1050001, 0.100, 1.00002),  # just past it
    (0.012, 0.010, 1.0),        # 2 ps off a 10 ps search: the 2 ps floor governs
    (-0.012, -0.010, 1.0),      # a negative value's bound is 5% of its size
])
def test_error_over_the_bound(interpolated_ns, searched_ns, expected):
    assert constraints.over_bound(interpolated_ns, searched_ns) == pytest.approx(expected, rel=1e-4)


def _errors(ratios_first_second):
    # two points whose interpolated values miss a 100 ps search by 5 ps x ratio
    return [constraints.PointError(f"p{i}", (0.1 * i, 0.2), 0.1 + 0.005 * r, 0.1) for i, r in enumerate(ratios_first_second)]


@pytest.mark.parametrize("ratios", [(0.4, 1.3), (1.3, 0.4)])
def test_the_worst_point_is_the_larger_over_bound_in_either_order(ratios):
    errors = _errors(ratios)
    assert constraints.worst(errors).ratio == pytest.approx(1.3)
    assert constraints.worst(errors).where == f"p{ratios.index(1.3)}"


def test_a_table_just_past_the_bound_fails_and_one_just_inside_passes():
    at = constraints.TableResult(constraints.Spec("D", "CLK", "setup_rising", "rise"), INDEX_1, INDEX_2, VALUES, 0, _errors((0.9999, 0.2)))
    past = constraints.TableResult(constraints.Spec("D", "CLK", "setup_rising", "rise"), INDEX_1, INDEX_2, VALUES, 0, _errors((0.2, 1.0001)))
    assert at.passed and not past.passed


def test_no_proof_point_is_an_error():
    with pytest.raises(RunError, match="no proof point"):
        constraints.worst([])


def _result(values, folder="build/runs/x", label="search"):
    return {"values": values, "folder": folder, "label": label, "key": folder, "transients": 16}


def test_a_garbled_or_missing_search_output_fails():
    good = {"hi_ok": 1.0, "lo_ok": 0.0, "reference_delay_s": 1.6e-10, "constraint_s": 1.2e-10, "failing_s": 1.19e-10}
    assert constraints.constraint_values([_result(good)], "setup") == [pytest.approx(0.12)]
    missing = dict(good)
    del missing["constraint_s"]
    with pytest.raises(RunError, match="build/runs/x: the search wrote no constraint_s"):
        constraints.constraint_values([_result(missing)], "setup")
    with pytest.raises(RunError, match="fails at the easy end"):
        constraints.constraint_values([_result(dict(good, hi_ok=0.0))], "setup")
    with pytest.raises(RunError, match="still works at the hard end"):
        constraints.constraint_values([_result(dict(good, lo_ok=1.0))], "hold")
    assert constraints.constraint_values([_result(dict(good, lo_ok=1.0))], "min")  # a pulse's hard end is its ramp


class FakeSearcher(constraints.Searcher):
    """Searches whose value is f(point) ns; a bracket test passes where f lies within the bracket's bound of
    the interpolated value (unsafe side excluded, safe side included, as the cell's threshold would), and
    `reversed_at` points come out reversed. Counts the points searched and bracketed."""

    def __init__(self, f, pulse=False, reversed_at=()):
        spec = constraints.Spec("CLK", "CLK", "min_pulse_width", "rise") if pulse else constraints.Spec("D", "CLK", "setup_rising", "rise")
        self.spec, self.f, self.asked, self.bracketed, self.started = spec, f, [], [], {}
        self.found, self.keys, self.reference, self.outcomes = {}, {}, {}, {}
        self.set_by, self.by_lead_up, self.lead_up_notes = {}, {}, {}
        self.reversed_at = set(reversed_at)

    def sides(self):
        return [{}]

    def applicable(self):
        return ("search",)

    def lattice(self, point):
        return -1e-9, 1e-9, 16

    def values(self, points, starts=None, setters=None):
        for point in points:
            if point not in self.found:
                self.asked.append(point)
                if starts and point in starts:
                    self.started[point] = starts[point]
                self.found[point], self.set_by[point] = self.f(point), ("search", 0)
        return {point: self.found[point] for point in points}

    def brackets(self, interpolated, setters=None):
        for point, value in interpolated.items():
            if point in self.outcomes:
                continue
            self.bracketed.append(point)
            b = constraints.bracket_bound_s(value) / 1e-9
            within = value - b < self.f(point) <= value + b
            self.outcomes[point] = "reversed" if point in self.reversed_at else ("pass" if within else "miss")
        return {point: self.outcomes[point] for point in interpolated}

    def transients(self):
        return 16 * len(self.asked) + 2 * len(self.bracketed)

    def transients_by_lead_up(self):
        return {"search": self.transients()}


def test_a_bilinear_table_needs_no_refinement_and_passes_its_proof():
    searcher = FakeSearcher(lambda p: 0.1 + 0.2 * p[0] + 0.3 * p[1] + 0.05 * p[0] * p[1])
    log = []
    result = constraints.build(searcher, [0.02, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5], True, log)
    assert result.rounds == 0 and log == [] and result.passed
    # every proof point within the bound by bracket: no search, no error figure
    assert result.worst is None
    assert len(searcher.asked) == 16 and len(searcher.bracketed) == 9 + 1


def test_a_curved_table_is_split_where_its_centre_misses():
    # value = 0.1 + 0.5 sqrt(x) ns: bilinear on (0.02, 0.3) misses the centre 0.16 by
    # 0.5 (sqrt(0.16) - (sqrt(0.02) + sqrt(0.3)) / 2) = 0.5 (0.4 - 0.34457) = 27.7 ps, over 5% of 0.3 ns = 15 ps
    searcher = FakeSearcher(lambda p: 0.1 + 0.5 * p[0] ** 0.5)
    log = []
    result = constraints.build(searcher, [0.02, 0.3, 1.0, 2.5], [0.02, 2.5], True, log)
    assert result.rounds >= 1 and 0.16 in result.index_1
    assert 1.26 in result.index_2  # the split adds the other axis's middle too
    assert "refinement round 1" in log[0]


def test_refinement_stops_after_its_rounds_and_the_table_then_fails_its_proof():
    # a step at 0.2 ns that no bilinear grid follows
    searcher = FakeSearcher(lambda p: 0.1 if p[0] < 0.2 else 0.3)
    log = []
    result = constraints.build(searcher, [0.02, 0.3, 1.0, 2.5], [0.02, 2.5], True, log, max_rounds=2)
    assert result.rounds == 2 and "after 2 refinement rounds" in log[-1]
    assert not result.passed


def test_a_pulse_table_refines_on_its_one_axis():
    searcher = FakeSearcher(lambda p: 0.05 + 0.4 * p[0] ** 0.5, pulse=True)
    result = constraints.build(searcher, [0.02, 0.3, 1.0, 2.5], None, True, [])
    assert result.index_2 is None and 0.16 in result.index_1 and result.rounds >= 1


@pytest.mark.parametrize(("index", "start", "rounds"), [
    ([0.02, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5], 0),
    ([0.02, 0.16, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5], 1),
    ([0.02, 0.09, 0.16, 0.3, 1.0, 1.75, 2.5], [0.02, 0.3, 1.0, 2.5], 2),
])
def test_rounds_of_an_index(index, start, rounds):
    assert grid.rounds_of(index, start) == rounds


def test_an_index_that_is_no_refinement_is_an_error():
    with pytest.raises(grid.GridError, match="not a refinement"):
        grid.rounds_of([0.02, 0.2, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5])
    with pytest.raises(grid.GridError, match="lacks starting points"):
        grid.rounds_of([0.02, 0.3, 2.5], [0.02, 0.3, 1.0, 2.5])


def _table(values, index_2=(0.02, 0.3)):
    return Table("constraint_template", [0.02, 0.3], values, list(index_2))


@pytest.mark.parametrize("order", [0, 1])
def test_the_definition_point_is_where_rise_and_fall_differ_most_in_either_order(order):
    rise = _table([[0.10, 0.20], [0.05, 0.12]])
    fall = _table([[0.11, 0.14], [0.05, 0.13]])  # differ by 10, 60, 0, 10 ps: the most at (0, 1)
    tables = [rise, fall] if order == 0 else [fall, rise]
    assert constraint_proof.definition_point(tables) == (0.02, 0.3)


@pytest.mark.parametrize("values, expected", [([[0.10, -0.30], [0.05, 0.12]], (0.02, 0.3)), ([[-0.30, 0.10], [0.05, 0.12]], (0.02, 0.02))])
def test_one_tables_definition_point_is_its_largest_value_in_size(values, expected):
    assert constraint_proof.definition_point([_table(values)]) == expected


def test_a_definition_point_of_tables_on_different_grids_takes_their_common_points():
    rise = _table([[0.1, 0.5], [0.1, 0.2]], (0.02, 0.4))
    fall = _table([[0.1, 0.2], [0.3, 0.2]])  # (0.02, 0.4) is not on fall's grid; (0.3, 0.02) differs by 200 ps
    assert constraint_proof.definition_point([rise, fall]) == (0.3, 0.02)


def test_a_definition_point_skips_the_points_it_cannot_run_at_and_fails_when_none_is_left():
    table = _table([[0.10, -0.30], [0.05, 0.12]])
    assert constraint_proof.definition_point([table], lambda point: point != (0.02, 0.3)) == (0.3, 0.3)
    with pytest.raises(constraint_proof.ProofError, match="share no grid point"):
        constraint_proof.definition_point([table], lambda point: False)


def _record(worst, passed_checks=True):
    table = {"key": "D:setup_rising:rise", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "table": "rise_constraint", "index_1": INDEX_1, "index_2": INDEX_2, "rounds": 1, "transients": 160,
             "resolution_ps": 0.47, "table_transients_by_plan": 256, "search_transients_by_plan": 328, "worst_over_bound": worst,
             "bracket_passed": 0, "searched": 2,
             "points": [{"where": "centre 0,0", "point_ns": [0.16, 0.21], "interpolated_ns": 0.1, "bracket": "", "searched_ns": 0.1, "over_bound": 0.0},
                        {"where": "last interval", "point_ns": [0.51, 1.52], "interpolated_ns": 0.1, "bracket": "", "searched_ns": 0.1,
                         "over_bound": worst}],
             "worst_where": "last interval", "worst_point_ns": [0.51, 1.52], "passed": worst <= 1.0,
             "transients_by_lead_up": {"search": 100, "clocked": 40, "settled": 20}}
    check = {"key": "D:setup_rising:rise", "timing_type": "setup_rising", "table": "rise_constraint", "point_ns": [0.02, 0.02],
             "value_ns": 0.164, "passed": passed_checks, "sides": [{"side": "", "safe_gap_ns": 0.167, "unsafe_gap_ns": 0.131,
                                                                   "reference_delay_ns": 0.159, "safe_stores": True, "unsafe_stores": not passed_checks}]}
    return {"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C", "library": "lib/x.lib", "commit": "abc1234", "tmax_ps": 16,
            "command": "knetra constraint-proof", "tables": [table], "absent": [], "definition_checks": [check],
            "transients": 160, "cached_runs": 0}


def test_a_record_just_past_the_bound_or_with_a_failed_definition_fails():
    assert constraint_proof.failures(_record(1.0)) == []
    assert "1 x the bound" in constraint_proof.failures(_record(1.0001))[0]
    assert "definition check fails" in constraint_proof.failures(_record(0.5, passed_checks=False))[0]


def test_a_record_without_its_proof_points_fails():
    record = _record(0.5)
    record["tables"][0]["points"] = []
    with pytest.raises(constraint_proof.ProofError, match="no proof point"):
        constraint_proof.failures(record)
    failed = _record(1.5)
    del failed["tables"][0]["worst_over_bound"]
    with pytest.raises(constraint_proof.ProofError, match="no searched point"):
        constraint_proof.failures(failed)


def test_a_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(constraint_proof.ProofError, match="unreadable"):
        constraint_proof.load_record(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(constraint_proof.ProofError, match="unreadable"):
        constraint_proof.load_record(tmp_path / "bad.json")
    partial = _record(0.5)
    del partial["definition_checks"]
    (tmp_path / "partial.json").write_text(json.dumps(partial))
    with pytest.raises(constraint_proof.ProofError, match="no definition_checks"):
        constraint_proof.load_record(tmp_path / "partial.json")


def test_the_report_names_the_worst_point_and_fails_on_a_missing_record(tmp_path):
    records = tmp_path / "records"
    (records / "typ_1p20V_25C").mkdir(parents=True)
    (records / "typ_1p20V_25C" / "sg13g2_dfrbp_1.json").write_text(json.dumps(_record(0.8)))
    libs = tmp_path / "lib"
    for corner, comment in (("typ_1p20V_25C", constraints_report.PROVEN), ("slow_1p08V_125C", "an older library")):
        (libs / corner).mkdir(parents=True)
        (libs / corner / "sg13g2_dfrbp_1.lib").write_text(f"/* {comment} */")
    out = constraints_report.write(str(tmp_path / "constraints.md"), str(records), ["sg13g2_dfrbp_1"],
                                   ["typ_1p20V_25C", "slow_1p08V_125C"], str(libs))
    text = out.read_text()
    assert f"- sg13g2_dfrbp_1 at slow_1p08V_125C ({libs}/slow_1p08V_125C/sg13g2_dfrbp_1.lib)" in text
    assert ("| sg13g2_dfrbp_1 | typ_1p20V_25C | setup | 1 | 2: 0, 2 | 0.800 | D rise_constraint, last interval (0.51, 1.52) ns "
            "| 0.800 | yes | 1 | 160 (328) + 256 | 80.0 (164.0) | 0.470 ps | search 50.0, clocked 20.0, settled 10.0 |") in text
    assert "abc1234" in text
    # a library proven from one lead-up, with no summary beside it, is listed as such
    (libs / "slow_1p08V_125C" / "sg13g2_dfrbp_1.lib").write_text(f"/* {constraints_report.PROVEN} */")
    text = constraints_report.write(str(tmp_path / "y.md"), str(records), ["sg13g2_dfrbp_1"],
                                    ["typ_1p20V_25C", "slow_1p08V_125C"], str(libs)).read_text()
    assert "not characterised again over every lead-up yet" in text
    assert f"- sg13g2_dfrbp_1 at slow_1p08V_125C ({libs}/slow_1p08V_125C/sg13g2_dfrbp_1.lib)" in text
    # a library written over every lead-up (its summary beside it) needs its record
    (libs / "slow_1p08V_125C" / "sg13g2_dfrbp_1.summary.json").write_text("{}")
    with pytest.raises(constraint_proof.ProofError, match="no proof record"):
        constraints_report.write(str(tmp_path / "x.md"), str(records), ["sg13g2_dfrbp_1"], ["slow_1p08V_125C"], str(libs))


@pytest.mark.parametrize(("kind", "x_ns", "y_ns", "steps"), [
    ("setup", 1.0, 1.0, 14),    # 7.67 ns wide: 14 steps reach 0.47 ps
    ("setup", 0.02, 2.5, 15),   # 9.40 ns: just past 8.192 ns, one more step
    ("setup", 2.5, 2.5, 16),    # 17.67 ns: past 16.384 ns
    ("min", 2.5, 2.5, 15),      # 8.83 ns
])
def test_the_search_steps_follow_the_bracket(kind, x_ns, y_ns, steps):
    lo, hi = flop.search_bracket(kind, x_ns * 1e-9, y_ns * 1e-9)
    assert flop.search_steps(lo, hi) == steps
    assert flop.resolution_s(lo, hi) <= flop.RESOLUTION_S


def test_a_bracket_just_past_14_steps_takes_15():
    assert flop.search_steps(0.0, 8.192e-9) == 14
    assert flop.search_steps(0.0, 8.193e-9) == 15
    with pytest.raises(ValueError, match="empty search bracket"):
        flop.search_steps(1e-9, 1e-9)


RESOLVED = "Constraint searches bisect to a bracket of 0.5 ps or narrower"
FLIP_FLOP_LIBS = sorted(str(lib.relative_to(ROOT)) for lib in ROOT.glob("lib/*/*.lib") if lib.stem in constraint_proof.CELLS)


@pytest.mark.parametrize("lib", FLIP_FLOP_LIBS)
def test_every_committed_flip_flop_constraint_point_is_resolved_well_below_2_ps(lib):
    """The bisection's resolution at every point of every constraint table of a flip-flop's committed
    library: 0.5 ps or less, a quarter of the 2 ps floor of the bound. A library written before this rule
    (its comment lacks the line) searched with 14 steps, up to 1.08 ps at 2.5 ns on both axes: a listed
    miss until it is characterised again (signoff/pending)."""
    path = ROOT / lib
    if RESOLVED not in path.read_text():
        pytest.xfail(f"{lib} was searched with 14 steps, before the 0.5 ps rule (signoff/pending)")
    widest, seen = 0.0, 0
    for spec, table in constraint_proof.committed_tables(read(path).cells[0]):
        for point in constraints.points_of(table.index_1, table.index_2):
            kind = "min" if spec.pulse else spec.kind
            widest = max(widest, flop.resolution_s(*flop.search_bracket(kind, point[0] * 1e-9, point[-1] * 1e-9)))
            seen += 1
    assert seen > 0 and widest <= 0.5e-12


def test_grids_of_reads_a_refined_constraint_table_by_its_key():
    from knetra.characterise import sample
    from knetra.kit.cells import cell_function
    from knetra.liberty.model import Timing
    lib = read(ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_1.lib").cells[0]
    start = cell.CONSTRAINT_NS
    for each in lib.pins:  # every constraint table back on the starting grid, then one refined in this test
        for t in each.timings:
            for name, table in list(t.tables.items()):
                if name.endswith("_constraint"):
                    t.tables[name] = Table(table.template, list(start), [[0.0] * 4] * 4 if table.index_2 else [0.0] * 4,
                                           list(start) if table.index_2 else None)
    pin = lib.pin("D")
    timing = Timing("CLK", "hold_rising", None)
    timing.tables["fall_constraint"] = Table("constraint_template", [0.02, 0.16, 0.3, 1.0, 2.5], [[0.0] * 4] * 5, [0.02, 0.3, 1.0, 2.5])
    pin.timings = [t for t in pin.timings if t.timing_type != "hold_rising"] + [timing]
    grids = sample.grids_of(lib)
    assert grids.constraint_tables == {"D:hold_rising:fall": [[0.02, 0.16, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5]]}
    start = constraints.start_index(grids, constraints.Spec("D", "CLK", "hold_rising", "fall"))
    assert start == ([0.02, 0.16, 0.3, 1.0, 2.5], [0.02, 0.3, 1.0, 2.5])
    plan = cell.plan(cell_function("sg13g2_dfrbp_1"), grids, centres=False)
    # on the starting grids, 6 tables x 264 = 1584 search runs, and each other distinct lead-up a check at each of
    # the 16 points and a far run at each of the 4 related_pin_transitions: D's setup rise_constraint (storing 1)
    # has the clocked and settled lead-ups, 2 x 20 = 40; D's hold fall_constraint (storing 1, D high from time 0
    # as in the search's) the clocked one, 20: 1644. The hold fall table gains a row at 0.16 ns: 4 more points of
    # 14 steps each (0.16 with 0.02, 0.3, 1: 16 runs) and one with 2.5 ns (17 runs), 3 x 16 + 17 = 65, and its
    # clocked lead-up 4 more checks and a far run at 0.16 ns, 5: 1644 + 65 + 5
    assert plan.constraint_runs == 1644 + 65 + 5


def _bracket_record():
    record = _record(0.5)
    table = record["tables"][0]
    for point in table["points"]:
        point.update(bracket="pass", searched_ns=None, over_bound=None)
    for name in ("worst_over_bound", "worst_where", "worst_point_ns"):
        del table[name]
    table.update(bracket_passed=2, searched=0, passed=True, transients=24, transients_by_lead_up={"clocked": 8, "search": 16})
    return record


def test_a_record_within_the_bound_by_bracket_passes_and_the_report_gives_no_figure(tmp_path):
    record = _bracket_record()
    assert constraint_proof.failures(record) == []
    (tmp_path / "typ_1p20V_25C").mkdir()
    (tmp_path / "typ_1p20V_25C" / "sg13g2_dfrbp_1.json").write_text(json.dumps(record))
    text = constraints_report.write(str(tmp_path / "c.md"), str(tmp_path), ["sg13g2_dfrbp_1"], ["typ_1p20V_25C"],
                                    str(tmp_path / "lib")).read_text()
    assert ("| setup | 1 | 2: 2, 0 | - | none searched | within by bracket | yes | 1 | 24 (328) + 256 | 12.0 (164.0) | 0.470 ps "
            "| search 8.0, clocked 4.0 |") in text
    # a point that neither passed its bracket nor was searched is refused
    record["tables"][0]["points"][1]["bracket"] = "miss"
    (tmp_path / "typ_1p20V_25C" / "sg13g2_dfrbp_1.json").write_text(json.dumps(record))
    with pytest.raises(constraint_proof.ProofError, match="neither searched nor within the bound by bracket"):
        constraints_report.write(str(tmp_path / "c.md"), str(tmp_path), ["sg13g2_dfrbp_1"], ["typ_1p20V_25C"], str(tmp_path / "lib"))


def test_a_record_without_its_transients_by_lead_up_fails_in_the_report(tmp_path):
    record = _record(0.8)
    del record["tables"][0]["transients_by_lead_up"]
    (tmp_path / "typ_1p20V_25C").mkdir()
    (tmp_path / "typ_1p20V_25C" / "sg13g2_dfrbp_1.json").write_text(json.dumps(record))
    with pytest.raises(constraint_proof.ProofError, match="D:setup_rising:rise: no transients by lead-up"):
        constraints_report.write(str(tmp_path / "c.md"), str(tmp_path), ["sg13g2_dfrbp_1"], ["typ_1p20V_25C"], str(tmp_path / "lib"))


def _leave_out_record(library, worst, key="D:hold_rising:rise", cell="sg13g2_dfrbp_2"):
    pin, timing_type, edge = key.split(":")
    record = _record(worst)
    record.update(cell=cell, library=str(library), command="knetra constraint-proof --cell sg13g2_dfrbp_2")
    record["tables"][0].update(key=key, pin=pin, timing_type=timing_type, table=f"{edge}_constraint")
    return record


def _tables_of(path):
    return {spec.key for spec, _ in constraint_proof.committed_tables(read(path).cells[0])}


def test_leave_out_drops_a_table_just_past_the_bound_and_keeps_one_just_inside(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text((ROOT / "lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib").read_text())
    before = _tables_of(library)
    assert "D:hold_rising:rise" in before and "D:hold_rising:fall" in before
    assert constraint_proof.leave_out(_leave_out_record(library, 1.0)) == []
    assert _tables_of(library) == before
    assert constraint_proof.leave_out(_leave_out_record(library, 1.0001)) == ["D:hold_rising:rise"]
    assert _tables_of(library) == before - {"D:hold_rising:rise"}
    text = library.read_text()
    assert "Left out after this library was written: rise_constraint of D (hold_rising, related CLK), its proof missing by 1 x" in text
    assert "--leave-out`, commit abc1234" in text
    # the hold timing group keeps its fall table
    assert "D:hold_rising:fall" in _tables_of(library)


def test_leave_out_drops_an_emptied_timing_group(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text((ROOT / "lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib").read_text())
    assert constraint_proof.leave_out(_leave_out_record(library, 2.0, key="RESET_B:removal_rising:rise")) == ["RESET_B:removal_rising:rise"]
    timings = read(library).cells[0].pin("RESET_B").timings
    assert not [t for t in timings if t.timing_type == "removal_rising"]


def test_leave_out_fails_on_a_table_the_library_lacks_another_cell_or_no_searched_point(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text((ROOT / "lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib").read_text())
    assert constraint_proof.leave_out(_leave_out_record(library, 2.0)) == ["D:hold_rising:rise"]
    with pytest.raises(constraint_proof.ProofError, match="has no rise_constraint of D"):
        constraint_proof.leave_out(_leave_out_record(library, 2.0))
    with pytest.raises(constraint_proof.ProofError, match="has no pin SCD"):
        constraint_proof.leave_out(_leave_out_record(library, 2.0, key="SCD:setup_rising:rise"))
    with pytest.raises(constraint_proof.ProofError, match="not sg13g2_dfrbp_1"):
        constraint_proof.leave_out(_leave_out_record(library, 2.0, cell="sg13g2_dfrbp_1"))
    unsearched = _leave_out_record(library, 2.0)
    del unsearched["tables"][0]["worst_over_bound"]
    with pytest.raises(constraint_proof.ProofError, match="no searched point"):
        constraint_proof.leave_out(unsearched)
    with pytest.raises(LibertyError, match="not found"):
        constraint_proof.leave_out(_leave_out_record(tmp_path / "none.lib", 2.0))
    with pytest.raises(LibertyError):
        constraint_proof.leave_out(_leave_out_record(ROOT / "tests/cases/liberty/garbled.lib", 2.0))


def test_leave_out_named_drops_one_table_with_its_reason_and_keeps_the_other_edge(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text((ROOT / "lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib").read_text())
    before = _tables_of(library)
    reason = "the cell fails at 1.05 x the table from a settled lead-up (signoff run, arcs)"
    assert constraint_proof.leave_out_named("sg13g2_dfrbp_2", "D:hold_rising:fall", reason, library, "knetra constraint-leave-out") == "CLK"
    assert _tables_of(library) == before - {"D:hold_rising:fall"}
    text = library.read_text()
    assert f"Left out after this library was written: fall_constraint of D (hold_rising, related CLK): {reason}" in text
    # a pulse-width table, related to its own pin, and the emptied group goes
    assert constraint_proof.leave_out_named("sg13g2_dfrbp_2", "RESET_B:min_pulse_width:fall", reason, library, "x") == "RESET_B"
    assert not [t for t in read(library).cells[0].pin("RESET_B").timings if t.timing_type == "min_pulse_width"]


def test_leave_out_named_fails_on_a_garbled_key_an_empty_reason_a_missing_table_or_another_cell(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text((ROOT / "lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib").read_text())
    before = library.read_text()
    for key in ("D:hold_rising", "D:hold_rising:up", ":hold_rising:rise", "D:hold_rising:rise:x", "D:recovery_rising:rise",
                "SCD:setup_rising:rise"):
        with pytest.raises(constraint_proof.ProofError, match=f"has no constraint table {key}"):
            constraint_proof.leave_out_named("sg13g2_dfrbp_2", key, "a miss", library, "x")
    with pytest.raises(constraint_proof.ProofError, match="measured miss"):
        constraint_proof.leave_out_named("sg13g2_dfrbp_2", "D:hold_rising:rise", "  ", library, "x")
    with pytest.raises(constraint_proof.ProofError, match="not sg13g2_dfrbp_1"):
        constraint_proof.leave_out_named("sg13g2_dfrbp_1", "D:hold_rising:rise", "a miss", library, "x")
    assert library.read_text() == before
    # a key that two timing groups hold (one pin's setup against two related pins) names neither
    twice = read(library)
    d_pin = twice.cells[0].pin("D")
    (setup,) = [t for t in d_pin.timings if t.timing_type == "setup_rising"]
    d_pin.timings.append(dataclasses.replace(setup, related_pin="RESET_B", tables=dict(setup.tables)))
    writer.write(twice, library)
    with pytest.raises(constraint_proof.ProofError, match="more than one constraint table D:setup_rising:rise"):
        constraint_proof.leave_out_named("sg13g2_dfrbp_2", "D:setup_rising:rise", "a miss", library, "x")
    with pytest.raises(LibertyError, match="not found"):
        constraint_proof.leave_out_named("sg13g2_dfrbp_2", "D:hold_rising:rise", "a miss", tmp_path / "none.lib", "x")
    with pytest.raises(LibertyError):
        constraint_proof.leave_out_named("sg13g2_dfrbp_2", "D:hold_rising:rise", "a miss", ROOT / "tests/cases/liberty/garbled.lib", "x")
