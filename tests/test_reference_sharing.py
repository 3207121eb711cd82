import pytest

from knetra.characterise import cell as cellchar, constraint_proof, constraints, definition, flop

NS = 1e-9
CELL, CORNER = "sg13g2_sdfbbp_1", "slow_1p08V_125C"
SET_B_RECOVERY = constraints.Spec("SET_B", "CLK", "recovery_rising", "rise")
POINT = (0.02, 2.5)
SEED_NS = 1.033  # the value at POINT that lib/slow_1p08V_125C/sg13g2_sdfbbp_1.lib held before the table was left out


@pytest.fixture(scope="module")
def searchers():
    bench, _ = constraint_proof.bench_at(CELL, CORNER)
    make = lambda: constraints.Searcher(bench, cellchar.Counter(), flop, flop.pins_of(bench), SET_B_RECOVERY,
                                        cellchar.LOAD_PF[0] * 1e-12)
    return bench, make


@pytest.mark.ngspice
def test_the_far_run_of_a_slow_release_depends_on_its_constrained_transition(searchers):
    bench, _ = searchers
    light = cellchar.LOAD_PF[0] * 1e-12
    decks = [flop.search(bench, "recovery_rising", "rise", POINT[0] * NS, constrained * NS, light, pin="SET_B",
                         trials={"mode": "far"})[0] for constrained in (0.02, 2.5)]
    near, far = (result["values"]["reference_delay_s"] for result in cellchar.Counter().run(decks))
    # the shared reference (least constrained transition) is later than the point's own by about 0.7 ps
    assert near - far > 0.5e-12


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="DR-40: a search from a committed start takes the far run of the least "
                   "constrained_pin_transition of its row, whose later deadline confirms 1033 ps where the full search "
                   "finds 1041.6 ps (signoff/pending: brief:review:DR-40)")
def test_a_search_from_a_committed_start_finds_the_full_search_value_on_a_slow_release(searchers):
    bench, make = searchers
    fast = (POINT[0], 0.02)  # the row's least constrained_pin_transition, whose far run the row shares
    full = make().values([fast, POINT])
    seeded = make()
    starts = {fast: constraints.committed_start(full[fast], *seeded.lattice(fast)),
              POINT: constraints.committed_start(SEED_NS, *seeded.lattice(POINT))}
    started = seeded.values([fast, POINT], starts)
    assert started[fast] == pytest.approx(full[fast], abs=1e-6)
    assert started[POINT] == pytest.approx(full[POINT], abs=1e-6)
    found = definition.check(bench, cellchar.Counter().run, "recovery_rising", "rise", "SET_B", POINT[0] * NS,
                             POINT[1] * NS, started[POINT] * NS, cellchar.LOAD_PF[0] * 1e-12)
    assert found.safe_stores
