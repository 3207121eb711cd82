from dataclasses import dataclass

import pytest

from knetra.drivers import csm, driver
from knetra.line.response import Load

REFERENCE_S = 100e-12  # its bound is 5 ps


@dataclass(frozen=True)
class FakeLaunch:
    arc: str
    related_pin: str
    edges: tuple[str, ...]


class FakeRuns:
    """Stands in for csm.TableRuns: records which transitions were asked for and runs nothing."""

    def __init__(self, arcs):
        self.arcs = arcs
        self.asked: list[tuple[str, float]] = []

    def run(self, wanted):
        self.asked += [(launch.arc, t) for launch, t in wanted]


LOADS = [Load("lumped 1 fF", c_pin_f=1e-15), Load("lumped 10 fF", c_pin_f=10e-15),
         Load("lumped 30 fF", c_pin_f=30e-15)]


def _rows(ratios: dict):
    """A time_shift_rows stand-in: ratios[(arc, edge)] is a function of (a, b, m) that gives the times-the-bound
    of each load's delay, in the order of LOADS (a number stands for every load)."""

    def rows(runs, launch, edge, a_ns, b_ns, m_ns, loads):
        ratio = ratios.get((launch.arc, edge), lambda a, b, m: 0.5)(a_ns, b_ns, m_ns)
        per_load = ratio if isinstance(ratio, (list, tuple)) else [ratio] * len(loads)
        out = []
        for load, r in zip(loads, per_load):
            c_ff = load.total_f * 1e15
            out += [(f"{load.name} delay", c_ff, REFERENCE_S + r * 5e-12, REFERENCE_S),
                    (f"{load.name} slew", c_ff, REFERENCE_S, REFERENCE_S)]
        return out

    return rows


def _refine(monkeypatch, ratios, arcs=None):
    arcs = arcs or [FakeLaunch("CLK rising_edge", "CLK", ("rise", "fall"))]
    monkeypatch.setattr(csm, "time_shift_rows", _rows(ratios))
    runs = FakeRuns(arcs)
    return (runs,) + csm.refine_transitions(runs, LOADS)


def test_every_interval_passing_adds_no_table(monkeypatch):
    runs, grid, records, misses, ranges = _refine(monkeypatch, {})
    assert grid == {"CLK rising_edge": list(csm.TABLE_TRANSITIONS_NS)}
    assert [r["transition_ns"] for r in records] == [0.05, 0.265, 1.475]
    assert {r["outcome"] for r in records} == {"passes"} and not misses and not ranges


def test_a_check_just_past_the_bound_adds_a_table_and_one_just_under_does_not(monkeypatch):
    last = lambda a, b, m: 1.001 if (a, b) == (0.45, 2.5) else 0.5  # noqa: E731
    _, grid, records, _, ranges = _refine(monkeypatch, {("CLK rising_edge", "fall"): last})
    assert grid["CLK rising_edge"] == [0.02, 0.08, 0.45, 1.475, 2.5]
    assert [r["outcome"] for r in records if r["round"] == 1] == ["passes", "passes", "table added"]
    assert [r["interval_ns"] for r in records if r["round"] == 2] == [[0.45, 1.475], [1.475, 2.5]]
    assert not ranges

    under = lambda a, b, m: 0.999 if (a, b) == (0.45, 2.5) else 0.5  # noqa: E731
    _, grid, records, _, _ = _refine(monkeypatch, {("CLK rising_edge", "fall"): under})
    assert grid["CLK rising_edge"] == list(csm.TABLE_TRANSITIONS_NS)
    assert all(r["round"] == 1 and r["outcome"] == "passes" for r in records)


def test_a_miss_that_stays_adds_a_table_each_round_then_is_left_out_with_its_worst(monkeypatch):
    slow = lambda a, b, m: 1.5 if b == 2.5 else 0.5  # noqa: E731
    runs, grid, records, misses, ranges = _refine(monkeypatch, {("CLK rising_edge", "rise"): slow})
    added = [t for t in grid["CLK rising_edge"] if t not in csm.TABLE_TRANSITIONS_NS]
    assert len(added) == csm.CSM_ROUNDS  # 1.475, 1.9875, 2.24375
    assert max(r["round"] for r in records) == csm.CSM_ROUNDS + 1
    left = [r for r in records if r["outcome"] == "left out"]
    assert len(left) == 1 and left[0]["interval_ns"] == [2.24375, 2.5]
    assert len(ranges) == 1
    r = ranges[0]
    assert (r.related_pin, r.edge, r.above_ns, r.below_ns, r.load_ff_below) == ("CLK", "rise", 2.24375, 2.5, None)
    assert r.worst_over_bound == pytest.approx(1.5)
    assert {m.edge for m in misses} == {"rise"} and len(misses) == 3
    assert ("CLK rising_edge", 2.371875) in runs.asked  # the check after the last round was run


@pytest.mark.parametrize("order", [(1.2, 3.4), (3.4, 1.2)])
def test_the_left_out_range_takes_the_worst_edge_and_the_record_the_worst_load(monkeypatch, order):
    rise, fall = order
    always = lambda value: (lambda a, b, m: value if b == 2.5 else 0.5)  # noqa: E731
    _, _, records, _, ranges = _refine(monkeypatch, {("CLK rising_edge", "rise"): always(rise),
                                                     ("CLK rising_edge", "fall"): always(fall)})
    by_edge = {r.edge: r.worst_over_bound for r in ranges}
    assert by_edge == pytest.approx({"rise": rise, "fall": fall})
    last = [r for r in records if r["outcome"] == "left out"][0]
    assert last["edges"]["rise"]["worst_over_bound"] == pytest.approx(rise)
    assert last["edges"]["fall"]["worst_over_bound"] == pytest.approx(fall)


@pytest.mark.parametrize("per_load, heaviest_ff, bound_ff", [((1.3, 2.2, 0.5), 10.0, 30.0), ((2.2, 1.3, 0.5), 10.0, 30.0),
                                                             ((0.5, 1.3, 2.2), 30.0, None)])
def test_the_left_out_range_reaches_the_next_load_above_the_heaviest_miss(monkeypatch, per_load, heaviest_ff, bound_ff):
    late = lambda a, b, m: per_load if b == 2.5 else 0.5  # noqa: E731
    _, _, records, misses, ranges = _refine(monkeypatch, {("CLK rising_edge", "fall"): late})
    assert max(m.load_ff for m in misses) == pytest.approx(heaviest_ff)
    assert ranges[0].load_ff_below == (pytest.approx(bound_ff) if bound_ff else None)
    assert ranges[0].worst_over_bound == pytest.approx(2.2)
    last = [r for r in records if r["outcome"] == "left out"][0]
    assert last["edges"]["fall"]["worst_over_bound"] == pytest.approx(2.2)
    assert "lumped" in last["edges"]["fall"]["point"] and "delay" in last["edges"]["fall"]["point"]


def test_each_arc_refines_alone(monkeypatch):
    arcs = [FakeLaunch("CLK rising_edge", "CLK", ("rise", "fall")), FakeLaunch("RESET_B clear", "RESET_B", ("fall",))]
    first = lambda a, b, m: 1.1 if (a, b) == (0.02, 0.08) else 0.5  # noqa: E731
    _, grid, _, _, _ = _refine(monkeypatch, {("RESET_B clear", "fall"): first}, arcs)
    assert grid["CLK rising_edge"] == list(csm.TABLE_TRANSITIONS_NS)
    assert grid["RESET_B clear"] == [0.02, 0.05, 0.08, 0.45, 2.5]


def test_a_figure_that_is_not_finite_stops_the_refinement(monkeypatch):
    bad = lambda a, b, m: float("nan")  # noqa: E731
    with pytest.raises(driver.DriverError, match="not finite"):
        _refine(monkeypatch, {("CLK rising_edge", "rise"): bad})


def test_no_load_to_check_is_an_error_and_never_a_pass(monkeypatch):
    monkeypatch.setattr(csm, "time_shift_rows", lambda *args: [])
    with pytest.raises(driver.DriverError, match="no point to judge"):
        csm.refine_transitions(FakeRuns([FakeLaunch("CLK rising_edge", "CLK", ("rise",))]), LOADS)
