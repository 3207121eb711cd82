"""The ngspice runner (knetra/spice/runner.py): failures name the run folder, and the content-keyed cache.

The decks are a PWL step into R = 1 kohm, C = 1 pF (a few ns of transient, well under a second each).
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knetra.kit.corners import spiceinit_text
from knetra.spice import runner
from knetra.spice.runner import Deck, RunError, deck_key, jobs, parse_log, run_deck, run_decks

RC_DECK = """* step into R = 1k, C = 1p
va a 0 pwl 0 0 1n 0 1.001n 1
r1 a b 1k
c1 b 0 1p
.tran 1p 5n
.meas tran d trig at=1n targ v(b) val=0.5 rise=1
.end
"""


def rc_deck(text: str = RC_DECK, expect=("d",), netlists=None) -> Deck:
    return Deck(text=text, netlists=dict(netlists or {}), expect=list(expect), label="rc")


@pytest.fixture(autouse=True)
def in_tmp(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


# --- failures: each a RunError whose message names the run folder -------------------------------

@pytest.mark.ngspice
def test_a_deck_ngspice_rejects_exits_non_zero_and_names_the_folder(tmp_path):
    # r1 has no value: ngspice stops reading the circuit and exits with 1
    deck = rc_deck("* r without a value\nva a 0 1\nr1 a b\n.tran 1p 5n\n.end\n")
    with pytest.raises(RunError, match="exited with") as raised:
        run_deck(deck, tmp_path / "runs")
    assert str(tmp_path / "runs" / "failed" / deck_key(deck, spiceinit_text())) in str(raised.value)


@pytest.mark.ngspice
def test_a_non_zero_exit_of_a_stub_ngspice_names_the_folder(tmp_path, monkeypatch):
    runner.ngspice_version()  # the key takes the real `ngspice --version`; the run itself calls the stub
    stub = tmp_path / "ngspice-stub"
    stub.write_text("#!/bin/sh\necho 'stub run'\nexit 3\n")
    stub.chmod(0o755)
    monkeypatch.setattr(runner, "NGSPICE", str(stub))
    deck = rc_deck()
    with pytest.raises(RunError, match="exited with 3") as raised:
        run_deck(deck, tmp_path / "runs")
    assert str(tmp_path / "runs" / "failed" / deck_key(deck, spiceinit_text())) in str(raised.value)


@pytest.mark.ngspice
def test_an_error_line_in_the_log_names_the_folder_and_line(tmp_path):
    deck = rc_deck(RC_DECK.replace(".end\n", ".control\nrun\nlet y = nosuchvec\n.endc\n.end\n"))
    with pytest.raises(RunError, match=r"ngspice.log line \d+: Error") as raised:
        run_deck(deck, tmp_path / "runs")
    assert str(tmp_path / "runs" / "failed" / deck_key(deck, spiceinit_text())) in str(raised.value)


@pytest.mark.ngspice
def test_a_measure_whose_target_never_crosses_fails(tmp_path):
    deck = rc_deck(RC_DECK.replace("val=0.5", "val=2"))  # v(b) never reaches 2 V
    with pytest.raises(RunError, match="ngspice.log line") as raised:
        run_deck(deck, tmp_path / "runs")
    assert str(tmp_path / "runs" / "failed" / deck_key(deck, spiceinit_text())) in str(raised.value)


@pytest.mark.ngspice
def test_a_missing_expected_value_names_it_and_the_folder(tmp_path):
    deck = rc_deck(expect=("d", "d_missing"))
    with pytest.raises(RunError, match="no value for d_missing") as raised:
        run_deck(deck, tmp_path / "runs")
    assert str(tmp_path / "runs" / "failed" / deck_key(deck, spiceinit_text())) in str(raised.value)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_non_finite_value_fails(value):
    with pytest.raises(RunError, match="run-folder-x: value of x is not finite"):
        parse_log(f"x = {value}\n", ["x"], Path("run-folder-x"))


def test_parse_log_reads_values_case_blind_and_rejects_a_word():
    log = "Circuit: rc\nD_PS              =  6.936423e-10\n"
    assert parse_log(log, ["d_ps"], Path("f")) == {"d_ps": 6.936423e-10}
    with pytest.raises(RunError, match="f: .*not a number"):
        parse_log("d = failed\n", ["d"], Path("f"))


# --- the cache ---------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_a_deck_run_twice_hits_the_second_time(tmp_path):
    first = run_deck(rc_deck(), tmp_path / "runs")
    second = run_deck(rc_deck(), tmp_path / "runs")
    assert (first["cached"], second["cached"]) == (False, True)
    assert second["values"] == first["values"]
    assert second["folder"] == first["folder"]
    # the run's own ngspice CPU time is recorded when it runs and comes back with the hit
    assert 0 < first["cpu_s"] < 60 and second["cpu_s"] == first["cpu_s"]


@pytest.mark.ngspice
def test_a_copy_of_the_runs_in_another_project_folder_hits(tmp_path, monkeypatch):
    (tmp_path / "one").mkdir()
    monkeypatch.chdir(tmp_path / "one")
    first = run_deck(rc_deck())  # default build/runs, relative to the project folder
    shutil.copytree(tmp_path / "one" / "build" / "runs", tmp_path / "other" / "build" / "runs")
    monkeypatch.chdir(tmp_path / "other")
    again = run_deck(rc_deck())
    assert again["cached"] is True
    assert again["key"] == first["key"]
    assert again["values"] == first["values"]


@pytest.mark.ngspice
def test_a_file_newer_than_results_json_makes_it_no_hit(tmp_path):
    first = run_deck(rc_deck(), tmp_path / "runs")
    folder = Path(first["folder"])
    later_ns = (folder / "results.json").stat().st_mtime_ns + 5_000_000_000
    os.utime(folder / "deck.sp", ns=(later_ns, later_ns))
    again = run_deck(rc_deck(), tmp_path / "runs")
    assert again["cached"] is False
    assert again["values"] == first["values"]


def test_a_changed_netlist_text_gives_another_key():
    spiceinit = spiceinit_text()
    one = rc_deck(netlists={"cell.sp": ".subckt c a b\nr1 a b 1k\n.ends\n"})
    two = rc_deck(netlists={"cell.sp": ".subckt c a b\nr1 a b 2k\n.ends\n"})
    assert deck_key(one, spiceinit) != deck_key(two, spiceinit)


def test_a_changed_deck_gives_another_key():
    spiceinit = spiceinit_text()
    at_25_c = rc_deck(RC_DECK.replace(".tran", ".temp 25\n.tran"))
    at_125_c = rc_deck(RC_DECK.replace(".tran", ".temp 125\n.tran"))
    assert deck_key(at_25_c, spiceinit) != deck_key(at_125_c, spiceinit)


def test_expect_and_label_do_not_enter_the_key():
    spiceinit = spiceinit_text()
    plain = rc_deck()
    other = Deck(text=RC_DECK, netlists={}, expect=["d", "e"], label="another label")
    assert deck_key(plain, spiceinit) == deck_key(other, spiceinit)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A PDK_ROOT with one model file, one OSDI file and a .spiceinit; the digest cache cleared around the test."""
    ngspice = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (ngspice / "models" / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.param sg13g2_lv_nmos_vth0=0.3\n.ENDL mos_tt\n")
    (ngspice / "osdi" / "x.osdi").write_bytes(b"\x7fELF fake osdi")
    (ngspice / ".spiceinit").write_text("* fake kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    runner.model_digest.cache_clear()
    yield ngspice
    runner.model_digest.cache_clear()


@pytest.mark.parametrize("changed", ["models/cornerMOSlv.lib", "osdi/x.osdi"])
def test_a_changed_model_file_gives_another_key(fake_kit, changed):
    spiceinit = spiceinit_text()
    digest_before, key_before = runner.model_digest(), deck_key(rc_deck(), spiceinit)
    path = fake_kit / changed
    data = bytearray(path.read_bytes())
    data[-2] ^= 0x01  # one byte
    path.write_bytes(bytes(data))
    runner.model_digest.cache_clear()
    assert runner.model_digest() != digest_before
    assert deck_key(rc_deck(), spiceinit) != key_before


# --- the pool ----------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["0", "x", "-1", "2.5"])
def test_knetra_jobs_that_is_not_a_positive_count_fails(monkeypatch, text):
    monkeypatch.setenv("KNETRA_JOBS", text)
    with pytest.raises(RunError, match="KNETRA_JOBS"):
        jobs()


def test_knetra_jobs_gives_the_count_or_the_core_count(monkeypatch):
    monkeypatch.setenv("KNETRA_JOBS", "2")
    assert jobs() == 2
    monkeypatch.delenv("KNETRA_JOBS")
    assert jobs() == len(os.sched_getaffinity(0))


@pytest.mark.ngspice
def test_run_decks_keeps_the_decks_order(tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_JOBS", "2")
    decks = [rc_deck(RC_DECK.replace("1k", f"{r_kohm}k")) for r_kohm in (1, 2, 3)]
    delays_s = [result["values"]["d"] for result in run_decks(decks, tmp_path / "runs")]
    assert delays_s == sorted(delays_s)
    assert delays_s[2] / delays_s[0] == pytest.approx(3, rel=0.01)  # delay = R C ln 2


@pytest.mark.ngspice
def test_run_decks_raises_the_failure_after_the_other_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_JOBS", "2")
    bad = rc_deck(RC_DECK.replace("val=0.5", "val=2"))
    with pytest.raises(RunError, match=deck_key(bad, spiceinit_text())):
        run_decks([bad, rc_deck()], tmp_path / "runs")
    assert (tmp_path / "runs" / deck_key(rc_deck(), spiceinit_text()) / "results.json").is_file()


# --- data files a deck writes ----------------------------------------------------------------------

WRDATA_DECK = """* step into R = 1k, C = 1p, v(b) written with its time
va a 0 pwl 0 0 1n 0 1.001n 1
r1 a b 1k
c1 b 0 1p
.control
tran 1p 5n
wrdata {name} v(b)
meas tran d trig at=1n targ v(b) val=0.5 rise=1
echo "d = $&d"
.endc
.end
"""


@pytest.mark.ngspice
def test_a_data_file_the_deck_writes_is_kept_and_a_missing_one_fails(tmp_path):
    deck = Deck(WRDATA_DECK.format(name="vb.txt"), {}, ["d"], "rc", outputs=("vb.txt",))
    first = run_deck(deck, tmp_path / "runs")
    assert (Path(first["folder"]) / "vb.txt").is_file() and first["outputs"] == ["vb.txt"]
    assert run_deck(deck, tmp_path / "runs")["cached"] is True
    (Path(first["folder"]) / "vb.txt").unlink()  # a hit needs its data files
    assert run_deck(deck, tmp_path / "runs")["cached"] is False
    wrong = Deck(WRDATA_DECK.format(name="other.txt"), {}, ["d"], "rc", outputs=("vb.txt",))
    with pytest.raises(RunError, match="wrote no vb.txt"):
        run_deck(wrong, tmp_path / "runs")


# --- run folders per run, with a stand-in for ngspice ---------------------------------------------

# Each run waits until KNETRA_TEST_RUNS runs have started (a bounded count of polls), so that the runs
# of one test overlap, and then fails if its folder no longer holds its deck.
STAND_IN = """#!/bin/sh
touch "$KNETRA_TEST_GATE/$$"
polls=0
while [ "$(ls "$KNETRA_TEST_GATE" | wc -l)" -lt "$KNETRA_TEST_RUNS" ] && [ "$polls" -lt 1000 ]; do
  sleep 0.01
  polls=$((polls + 1))
done
cat deck.sp > /dev/null || exit 4
echo "d = 6.931472e-10"
exit "$KNETRA_TEST_EXIT"
"""
STAND_IN_SPICEINIT = "* stand-in kit\n"

ONE_RUN = """
import json, sys
from pathlib import Path
from knetra.spice import runner
runner.NGSPICE = sys.argv[1]
runner.model_digest, runner.ngspice_version = lambda: "kit", lambda: "stand-in"
runner.spiceinit_text = lambda: sys.argv[3]
result = runner.run_deck(runner.Deck(sys.argv[4], {}, ["d"], "rc"), Path(sys.argv[2]))
print(json.dumps([result["folder"], result["values"]]))
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """ngspice, the kit's digest, `ngspice --version` and .spiceinit replaced; returns the stand-in's path."""
    stub = tmp_path / "ngspice-stand-in"
    stub.write_text(STAND_IN)
    stub.chmod(0o755)
    (tmp_path / "gate").mkdir()
    monkeypatch.setattr(runner, "NGSPICE", str(stub))
    monkeypatch.setattr(runner, "model_digest", lambda: "kit")
    monkeypatch.setattr(runner, "ngspice_version", lambda: "stand-in")
    monkeypatch.setattr(runner, "spiceinit_text", lambda: STAND_IN_SPICEINIT)
    monkeypatch.setenv("KNETRA_TEST_GATE", str(tmp_path / "gate"))
    monkeypatch.setenv("KNETRA_TEST_RUNS", "1")
    monkeypatch.setenv("KNETRA_TEST_EXIT", "0")
    return stub


def key_folders(runs: Path) -> list[Path]:
    return sorted(path for path in runs.iterdir() if path.name not in ("partial", "stale", "failed"))


def test_one_deck_twice_in_a_pool_gives_one_key_folder(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_JOBS", "2")
    monkeypatch.setenv("KNETRA_TEST_RUNS", "2")
    runs = tmp_path / "runs"
    first, second = run_decks([rc_deck(), rc_deck()], runs)
    assert first["values"] == second["values"] == {"d": 6.931472e-10}
    assert first["folder"] == second["folder"]
    assert sorted([first["cached"], second["cached"]]) == [False, True]  # the loser took the winner's folder
    assert key_folders(runs) == [runs / deck_key(rc_deck(), STAND_IN_SPICEINIT)]
    assert list((runs / "partial").iterdir()) == []
    assert len(list((tmp_path / "gate").iterdir())) == 2  # both runs reached ngspice


def test_two_processes_running_one_deck_share_one_key_folder(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_TEST_RUNS", "2")
    runs = tmp_path / "runs"
    command = [sys.executable, "-c", ONE_RUN, str(stand_in), str(runs), STAND_IN_SPICEINIT, RC_DECK]
    children = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    done = [child.communicate() for child in children]
    assert [child.returncode for child in children] == [0, 0], [stderr for _, stderr in done]
    (folder_one, values_one), (folder_two, values_two) = [json.loads(stdout) for stdout, _ in done]
    assert values_one == values_two == {"d": 6.931472e-10}
    assert key_folders(runs) == [Path(folder_one)] == [Path(folder_two)]
    assert len(list((tmp_path / "gate").iterdir())) == 2  # both runs reached ngspice


def test_a_half_written_key_folder_is_renamed_aside_before_it_is_removed(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_JOBS", "2")
    monkeypatch.setenv("KNETRA_TEST_RUNS", "2")
    runs = tmp_path / "runs"
    folder = runs / deck_key(rc_deck(), STAND_IN_SPICEINIT)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(RC_DECK)  # no results.json: a run killed midway
    removed, rmtree = [], shutil.rmtree

    def recorded_rmtree(path, *args, **kwargs):
        removed.append((Path(path), sorted(str(file.relative_to(path)) for file in Path(path).rglob("*"))))
        rmtree(path, *args, **kwargs)

    monkeypatch.setattr(runner.shutil, "rmtree", recorded_rmtree)
    first, second = run_decks([rc_deck(), rc_deck()], runs)
    assert first["values"] == second["values"] and first["folder"] == second["folder"] == str(folder)
    assert len(list((tmp_path / "gate").iterdir())) == 2  # both runs reached ngspice
    assert key_folders(runs) == [folder]
    assert json.loads((folder / "results.json").read_text())["key"] == folder.name
    # removed only under stale/ (the half-written folder whole) and partial/ (the loser's own run)
    assert all(path.parent in (runs / "stale", runs / "partial") for path, _ in removed)
    assert (runs / "stale") in [path.parent for path, files in removed if files == [folder.name, f"{folder.name}/deck.sp"]]


def test_a_garbled_results_json_runs_the_deck_again(stand_in, tmp_path):
    runs, deck = tmp_path / "runs", rc_deck()
    folder = runs / deck_key(deck, STAND_IN_SPICEINIT)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(RC_DECK)
    (folder / "results.json").write_text('{"key": "' + folder.name + '", "val')
    again = run_deck(deck, runs)
    assert again["cached"] is False and again["folder"] == str(folder)
    assert json.loads((folder / "results.json").read_text())["values"] == {"d": 6.931472e-10}
    assert run_deck(deck, runs)["cached"] is True


def test_a_failed_run_keeps_its_folder_under_failed(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("KNETRA_TEST_EXIT", "3")
    runs, deck = tmp_path / "runs", rc_deck()
    failed = runs / "failed" / deck_key(deck, STAND_IN_SPICEINIT)
    for _ in range(2):  # the second failure replaces the first one's folder
        with pytest.raises(RunError, match="exited with 3") as raised:
            run_deck(deck, runs)
        assert str(raised.value).startswith(f"{failed}: ")
        assert (failed / "deck.sp").read_text() == RC_DECK and (failed / "ngspice.log").is_file()
    assert key_folders(runs) == [] and list((runs / "partial").iterdir()) == []


def test_a_lost_rename_to_an_incomplete_folder_names_both_folders(stand_in, tmp_path, monkeypatch):
    runs, deck = tmp_path / "runs", rc_deck()
    folder = runs / deck_key(deck, STAND_IN_SPICEINIT)
    rename = os.rename

    def lose(source, target):
        if Path(target) == folder and not folder.exists():  # another worker's half-written folder comes first
            folder.mkdir()
            (folder / "deck.sp").write_text(RC_DECK)
        rename(source, target)

    monkeypatch.setattr(runner.os, "rename", lose)
    with pytest.raises(RunError, match="not complete") as raised:
        run_deck(deck, runs)
    (made,) = (runs / "partial").iterdir()
    assert str(folder) in str(raised.value) and str(made) in str(raised.value)
    assert (made / "results.json").is_file()
