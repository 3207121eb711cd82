import re
import tomllib
from pathlib import Path

import pytest

from knetra import cli
from knetra.bench import heldout, receiver
from knetra.bench.environment import BenchError
from knetra.drivers import driver_fit, route_domain
from knetra.kit.corners import LIMITS, corner_by_name

PS = 1e-12
KINDS = ("driver", "csm")
TYP = corner_by_name(LIMITS, "typ_1p20V_25C")
CORNERS = [corner_by_name(LIMITS, name) for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]


def names(points):
    return [point.name for point in points]


def test_the_sign_off_passes_ci_to_every_bench_by_default():
    config = tomllib.loads(Path("signoff/knetra.toml").read_text())
    assert config["vars"]["bench_sample"] == "ci"
    commands = [bench["command"] for bench in config["bench"] if re.search(r"knetra bench-(driver|csm|receiver)\b", bench["command"])]
    assert len(commands) == 15
    assert all(command.endswith(" --sample $bench_sample") for command in commands)


def test_make_reference_lifts_the_sample():
    text = Path("Makefile").read_text()
    recipe = text.split("\nreference: $(VENV)/.installed extract\n", 1)[1].split("\n\n", 1)[0]
    assert recipe.splitlines()[0] == "\tsignoff run signoff/knetra.toml -D bench_sample=all"


@pytest.mark.parametrize("kind", KINDS)
def test_ci_is_the_committed_list_and_all_is_every_held_out_point(kind):
    every = names(driver_fit.heldout_points(TYP))
    assert names(heldout.chosen_points(kind, "ci", TYP)) == [name for name in every if name in heldout.CI_SAMPLE[kind]]
    assert names(heldout.chosen_points(kind, "all", TYP)) == every
    assert len(every) == 24


@pytest.mark.parametrize("kind", KINDS)
def test_the_sample_is_a_subset_of_the_held_out_points_named_once(kind):
    sample = heldout.CI_SAMPLE[kind]
    assert set(sample) <= set(names(driver_fit.heldout_points(TYP)))
    assert len(set(sample)) == len(sample)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_sample_holds_the_domain_corners_at_both_transitions(corner):
    corners = {"lumped 2 fF": "lightest lumped", "lumped 2100 fF": "heaviest lumped",
               "line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g + 4 C_c, receiver 20 fF": "longest and heaviest line",
               "line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g, receiver 2 fF": "in-phase line at minimum spacing",
               "line Metal3 W 0.2 um S 0.21 um, 50 um, edge C_g, receiver 2 fF": "shortest line",
               "line TopMetal1 W 1.64 um S 1.64 um, 2000 um, inner C_g + 2 C_c, receiver 2 fF": "TopMetal1 line"}
    loads = driver_fit.heldout_loads(corner)
    lumped = [load.c_pin_f for load in loads if load.lumped]
    assert [load.name for load in loads if load.lumped and load.c_pin_f in (min(lumped), max(lumped))] == ["lumped 2 fF", "lumped 2100 fF"]
    lines = [load for load in loads if load.r_line_ohm > 0]
    by_load = {load.name: load for load in lines}
    longest = max(load.length_um for load in lines)
    heaviest = max(lines, key=lambda load: load.c_line_f / load.length_um)
    lightest = min(lines, key=lambda load: load.c_line_f / load.length_um)
    assert heaviest.length_um == longest and corners[heaviest.name] == "longest and heaviest line"
    assert corners[lightest.name] == "in-phase line at minimum spacing" and lightest.length_um == longest
    # the domain's own ends: C per um at its least and most within 2% of them
    limits = route_domain.limits(corner).lines["Metal3"]
    assert lightest.c_line_f * 1e15 / lightest.length_um == pytest.approx(limits.ff_per_um[0], rel=1e-6)
    assert heaviest.c_line_f * 1e15 / heaviest.length_um > 0.98 * limits.ff_per_um[1]
    assert min(load.length_um for load in lines) == route_domain.SHORTEST_UM
    assert by_load["line TopMetal1 W 1.64 um S 1.64 um, 2000 um, inner C_g + 2 C_c, receiver 2 fF"].layer == "TopMetal1"
    by_name = {point.name: point for point in driver_fit.heldout_points(corner)}
    expected = {f"h{i}_{k}" for i in (0, 1) for k in (0, 4, 5, 6, 7, 8)}
    assert {by_name[name].load.name for name in expected} == set(corners)
    assert {by_name[name].transition_s for name in expected} == {50 * PS, 600 * PS}
    assert set(heldout.DOMAIN_CORNERS) == expected
    for kind in KINDS:
        assert expected <= set(heldout.CI_SAMPLE[kind])


def test_the_sample_holds_the_points_that_catch_the_faults_and_the_series_r_loads():
    by_name = {point.name: point for point in driver_fit.heldout_points(TYP)}
    # the series-R load outside the route domain: refused by the driver bench, judged by the current-source one
    assert (by_name["h0_11"].load.name, by_name["h0_11"].transition_s) == ("series 1 kohm into 1 pF", 50 * PS)
    assert "h0_11" in heldout.CI_SAMPLE["driver"] and {"h0_11", "h1_11"} <= set(heldout.CI_SAMPLE["csm"])
    # rd_swapped_dfrbp_1, worst at the longest and heaviest line, 50 ps
    assert "h0_5" in heldout.CI_SAMPLE["driver"]
    assert by_name["h0_5"].load.name == "line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g + 4 C_c, receiver 20 fF"
    # c_out_times_10_dfrbp_1, worst at lumped 2 fF, 50 ps
    assert "h0_0" in heldout.CI_SAMPLE["csm"]
    assert (by_name["h0_0"].load.name, by_name["h0_0"].transition_s) == ("lumped 2 fF", 50 * PS)


@pytest.mark.parametrize("value", ["full", "CI", "", "h0_0"])
def test_an_unknown_setting_fails_naming_it(value):
    with pytest.raises(BenchError, match=f"bench sample {value!r}"):
        heldout.chosen_points("driver", value, TYP)
    with pytest.raises(BenchError, match=f"bench sample {value!r}"):
        heldout.checked(value)


@pytest.mark.parametrize("command", ["bench-driver", "bench-csm", "bench-receiver"])
def test_each_bench_fails_on_an_unknown_setting_before_it_simulates(command, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main([command, "--cell", "sg13g2_dfrbp_1", "--sample", "every"]) != 0
    assert "bench sample 'every'" in capsys.readouterr().err


def test_the_receiver_bench_fails_on_an_unknown_setting():
    assert receiver.main("sg13g2_dfrbp_1", "every", environ={}) == 1


def test_a_bench_without_a_setting_fails():
    with pytest.raises(SystemExit) as stopped:
        cli.main(["bench-driver", "--cell", "sg13g2_dfrbp_1"])
    assert stopped.value.code != 0


def test_a_sample_name_that_is_not_a_held_out_point_fails_naming_it(monkeypatch, capsys):
    points = driver_fit.heldout_points(TYP)
    with pytest.raises(BenchError, match="h2_0 not a held-out point"):
        heldout.pick(points, "ci", ("h0_0", "h2_0"))
    with pytest.raises(BenchError, match="h0_0 named twice"):
        heldout.pick(points, "ci", ("h0_0", "h0_0"))
    monkeypatch.setitem(heldout.CI_SAMPLE, "driver", heldout.CI_SAMPLE["driver"] + ("h0_12",))
    assert cli.main(["bench-driver", "--cell", "sg13g2_dfrbp_1", "--sample", "ci"]) != 0
    assert "h0_12 not a held-out point" in capsys.readouterr().err


def test_the_note_says_which_sample_and_how_many_of_how_many():
    every = driver_fit.heldout_points(TYP)
    chosen = heldout.chosen_points("driver", "ci", TYP)
    assert heldout.note("ci", chosen, len(every)) == (f"# sample ci: {len(chosen)} of 24 held-out points "
                                                      f"({' '.join(names(chosen))})")
    assert heldout.note("all", every, len(every)) == "# sample all: 24 of 24 held-out points"
