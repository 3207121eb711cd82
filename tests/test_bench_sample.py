import re
import tomllib
from pathlib import Path

import pytest

from knetra import cli
from knetra.bench import heldout, receiver
from knetra.bench.environment import BenchError
from knetra.drivers import driver_fit

PS = 1e-12
KINDS = ("driver", "csm")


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
    every = names(driver_fit.heldout_points())
    assert names(heldout.chosen_points(kind, "ci")) == [name for name in every if name in heldout.CI_SAMPLE[kind]]
    assert names(heldout.chosen_points(kind, "all")) == every
    assert len(every) == 20


@pytest.mark.parametrize("kind", KINDS)
def test_the_sample_is_a_subset_of_the_held_out_points_named_once(kind):
    sample = heldout.CI_SAMPLE[kind]
    assert set(sample) <= set(names(driver_fit.heldout_points()))
    assert len(set(sample)) == len(sample)


def test_the_sample_holds_the_domain_corners_at_both_transitions():
    corners = {"lumped 2 fF": "lightest lumped", "lumped 2100 fF": "heaviest lumped",
               "line 2000 um, 0.44 ohm/um, 0.46 fF/um": "longest and heaviest line", "line 150 um, 0.44 ohm/um, 0.3 fF/um": "shortest line",
               "line 1500 um, 0.011 ohm/um, 0.1 fF/um": "TopMetal1 line"}
    loads = driver_fit.heldout_loads()
    lumped = [load.c_pin_f for load in loads if load.lumped]
    assert [load.name for load in loads if load.lumped and load.c_pin_f in (min(lumped), max(lumped))] == ["lumped 2 fF", "lumped 2100 fF"]
    by_name = {point.name: point for point in driver_fit.heldout_points()}
    expected = {f"h{i}_{k}" for i in (0, 1) for k in (0, 4, 6, 8, 9)}
    assert {by_name[name].load.name for name in expected} == set(corners)
    assert {by_name[name].transition_s for name in expected} == {50 * PS, 600 * PS}
    assert set(heldout.DOMAIN_CORNERS) == expected
    for kind in KINDS:
        assert expected <= set(heldout.CI_SAMPLE[kind])


def test_the_sample_holds_the_points_that_catch_the_faults():
    by_name = {point.name: point for point in driver_fit.heldout_points()}
    # rd_swapped_dfrbp_1, worst at series 1 kohm into 1 pF, 50 ps
    assert "h0_5" in heldout.CI_SAMPLE["driver"]
    assert (by_name["h0_5"].load.name, by_name["h0_5"].transition_s) == ("series 1 kohm into 1 pF", 50 * PS)
    # c_out_times_10_dfrbp_1, worst at lumped 2 fF, 50 ps
    assert "h0_0" in heldout.CI_SAMPLE["csm"]
    assert (by_name["h0_0"].load.name, by_name["h0_0"].transition_s) == ("lumped 2 fF", 50 * PS)


@pytest.mark.parametrize("value", ["full", "CI", "", "h0_0"])
def test_an_unknown_setting_fails_naming_it(value):
    with pytest.raises(BenchError, match=f"bench sample {value!r}"):
        heldout.chosen_points("driver", value)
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
    points = driver_fit.heldout_points()
    with pytest.raises(BenchError, match="h2_0 not a held-out point"):
        heldout.pick(points, "ci", ("h0_0", "h2_0"))
    with pytest.raises(BenchError, match="h0_0 named twice"):
        heldout.pick(points, "ci", ("h0_0", "h0_0"))
    monkeypatch.setitem(heldout.CI_SAMPLE, "driver", heldout.CI_SAMPLE["driver"] + ("h0_10",))
    assert cli.main(["bench-driver", "--cell", "sg13g2_dfrbp_1", "--sample", "ci"]) != 0
    assert "h0_10 not a held-out point" in capsys.readouterr().err


def test_the_note_says_which_sample_and_how_many_of_how_many():
    every = driver_fit.heldout_points()
    chosen = heldout.chosen_points("driver", "ci")
    assert heldout.note("ci", chosen, len(every)) == (f"# sample ci: {len(chosen)} of 20 held-out points "
                                                      f"({' '.join(names(chosen))})")
    assert heldout.note("all", every, len(every)) == "# sample all: 20 of 20 held-out points"
