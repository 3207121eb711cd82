import hashlib
import json
from pathlib import Path

import pytest

from knetra import pending
from knetra.drivers import domain
from knetra.line.response import Load

RANGE = {"related_pin": "CLK", "edge": "fall", "above_ns": 0.9, "below_ns": None, "load_ff_below": 30.0,
         "check": "design loads", "worst_over_bound": 2.9, "point": "CLK: lumped 1 fF, 1600 ps far_slew"}


def _miss(over: float, transition_ns: float = 1.6, load_ff: float = 1.0, edge: str = "fall") -> dict:
    return {"check": "design loads", "related_pin": "CLK", "edge": edge, "transition_ns": transition_ns, "load_ff": load_ff,
            "over_bound": over, "point": f"CLK: lumped {load_ff:g} fF, {transition_ns * 1000:g} ps far_slew"}


def _write(root: Path, misses: list[dict], ranges: list[dict], left_out_edges=(), pair=None, thevenin=None) -> Path:
    folder = root / "typ_1p20V_25C"
    folder.mkdir(parents=True, exist_ok=True)
    tables = folder / "sg13g2_dfrbp_1.csm.json"
    tables.write_text('{"arcs": {}}\n')
    section = {"tables_file": tables.name, "tables_sha256": hashlib.sha256(tables.read_bytes()).hexdigest(),
               "misses": misses, "left_out_ranges": ranges, "left_out_edges": list(left_out_edges),
               "pair_check": pair or {}, "pair_left_out": {}}
    data = {"cell": "sg13g2_dfrbp_1", "current_source": section}
    if thevenin is not None:
        data["driver"] = thevenin
    path = folder / "sg13g2_dfrbp_1.json"
    path.write_text(json.dumps(data))
    return path


def test_a_miss_that_no_range_holds_fails_and_the_same_miss_left_out_passes(tmp_path):
    _write(tmp_path / "a", [_miss(2.9)], [])
    assert len(pending.model_problems(tmp_path / "a")) == 1
    _write(tmp_path / "b", [_miss(2.9)], [RANGE])
    assert pending.model_problems(tmp_path / "b") == []
    _write(tmp_path / "c", [_miss(2.9)], [], left_out_edges=[{"related_pin": "CLK", "edge": "fall"}])
    assert pending.model_problems(tmp_path / "c") == []


def test_a_miss_just_past_the_bound_fails_and_one_just_inside_passes(tmp_path):
    _write(tmp_path / "a", [_miss(1.001)], [])
    assert len(pending.model_problems(tmp_path / "a")) == 1
    _write(tmp_path / "b", [_miss(0.999)], [])
    assert pending.model_problems(tmp_path / "b") == []


def test_a_range_holds_only_its_edge_its_transitions_and_its_loads(tmp_path):
    for miss in (_miss(2.0, edge="rise"), _miss(2.0, transition_ns=0.9), _miss(2.0, load_ff=30.0), _miss(2.0, transition_ns=0.45)):
        _write(tmp_path / "x", [miss], [RANGE])
        assert len(pending.model_problems(tmp_path / "x")) == 1, miss
    _write(tmp_path / "y", [_miss(2.0, transition_ns=2.5, load_ff=29.9)], [RANGE])
    assert pending.model_problems(tmp_path / "y") == []


SERIES = "series 1 kohm into 1 pF"
REFUSAL = f"load '{SERIES}' at typ_1p20V_25C: series 1000 ohm ahead of its capacitance, over the route layers' largest via stack, 38.2 ohm"


def _thevenin(heldout: dict, left_out: dict, measured=None, refusal=REFUSAL) -> dict:
    return {"heldout_check": heldout, "left_out": left_out, "domain": {"series_ohm_most": 38.2},
            "outside_domain": {"loads": [SERIES], "refusal": [refusal], "measured": measured or {}}}


def test_a_thevenin_miss_on_a_kept_edge_fails_and_on_a_left_out_edge_passes(tmp_path):
    found = {"pin_arrival": {"worst_over_bound": 1.2, "point": "CLK: line Metal3 W 0.2 um S 0.21 um, 2000 um, 50 ps"}}
    _write(tmp_path / "a", [], [], thevenin=_thevenin({"fall": found}, {}))
    assert len(pending.model_problems(tmp_path / "a")) == 1
    _write(tmp_path / "b", [], [], thevenin=_thevenin({"fall": found}, {"fall": found}))
    assert pending.model_problems(tmp_path / "b") == []


def test_a_thevenin_miss_outside_the_domain_is_a_limit_only_where_the_file_records_its_refusal(tmp_path):
    outside = {"fall": {"far_slew": {"worst_over_bound": 4.0, "point": f"CLK: {SERIES}, 50 ps"}}}
    _write(tmp_path / "a", [], [], thevenin=_thevenin({}, {}, outside))
    assert pending.model_problems(tmp_path / "a") == []
    _write(tmp_path / "b", [], [], thevenin=_thevenin({}, {}, outside, refusal=None))
    assert "records no refusal" in pending.model_problems(tmp_path / "b")[0]
    unlisted = {"fall": {"far_slew": {"worst_over_bound": 4.0, "point": "CLK: series 500 ohm into 1 pF, 50 ps"}}}
    _write(tmp_path / "c", [], [], thevenin=_thevenin({}, {}, unlisted))
    assert "does not list as outside" in pending.model_problems(tmp_path / "c")[0]
    bare = _thevenin({}, {})
    del bare["outside_domain"]
    _write(tmp_path / "d", [], [], thevenin=bare)
    assert "no route domain" in pending.model_problems(tmp_path / "d")[0]
    garbled = _thevenin({}, {})
    garbled["outside_domain"]["refusal"] = []
    _write(tmp_path / "e", [], [], thevenin=garbled)
    assert "garbled" in pending.model_problems(tmp_path / "e")[0]


def test_a_pair_miss_in_a_kept_mode_fails(tmp_path):
    _write(tmp_path / "a", [], [], pair={"out_of_phase": {"fall": {"worst_over_bound": 1.1, "point": "p"}}})
    assert len(pending.model_problems(tmp_path / "a")) == 1


def test_a_missing_or_garbled_model_file_fails(tmp_path):
    assert pending.model_problems(tmp_path / "none")
    path = _write(tmp_path / "a", [], [])
    path.write_text("{not json")
    assert pending.model_problems(tmp_path / "a")
    path = _write(tmp_path / "b", [], [])
    (path.parent / "sg13g2_dfrbp_1.csm.json").unlink()
    assert pending.model_problems(tmp_path / "b")
    path = _write(tmp_path / "c", [{"check": "design loads"}], [])
    assert pending.model_problems(tmp_path / "c")
    data = json.loads(path.read_text())
    del data["current_source"]["misses"]
    path.write_text(json.dumps(data))
    assert pending.model_problems(tmp_path / "c")


def test_the_enclosing_range_reaches_to_the_nearest_checked_points_outside_its_misses():
    misses = [domain.miss_of(_miss(2.0, 1.6, 1.0), "t"), domain.miss_of(_miss(1.5, 2.5, 3.0), "t")]
    found = domain.enclosing("design loads", "CLK", "fall", misses, [0.45, 0.9, 1.25, 1.6, 2.05, 2.5], [1.0, 3.0, 10.0, 30.0])
    assert (found.above_ns, found.below_ns, found.load_ff_below, found.worst_over_bound) == (1.25, None, 10.0, 2.0)
    # in the other order the same range, its worst the larger
    found = domain.enclosing("design loads", "CLK", "fall", misses[::-1], [0.45, 0.9, 1.25, 1.6, 2.05, 2.5], [1.0, 3.0, 10.0, 30.0])
    assert (found.above_ns, found.below_ns, found.load_ff_below, found.worst_over_bound) == (1.25, None, 10.0, 2.0)
    assert found.holds("CLK", "fall", 2.05, 5.0) and not found.holds("CLK", "fall", 1.25, 5.0)
    assert not found.holds("CLK", "fall", 2.05, 10.0) and not found.holds("CLK", "rise", 2.05, 5.0)
    with pytest.raises(domain.DomainError):
        domain.enclosing("design loads", "CLK", "fall", [], [0.45], [1.0])


def test_a_garbled_or_empty_range_fails():
    with pytest.raises(domain.DomainError):
        domain.range_of(dict(RANGE, edge="up"), "t")
    with pytest.raises(domain.DomainError):
        domain.range_of(dict(RANGE, above_ns=2.5, below_ns=0.9), "t")
    with pytest.raises(domain.DomainError):
        domain.range_of({"edge": "fall"}, "t")


def test_a_load_counts_its_whole_capacitance():
    assert domain.load_ff(Load("line", c_pin_f=1e-15, r_line_ohm=100, c_line_f=20e-15, segments=10, c_far_f=2e-15)) == pytest.approx(23.0)
