"""knetra/spice/tally.py: the fresh runs of a CI stage, counted from their results.json."""

import json
import os

import pytest

from knetra.spice.runner import RunError
from knetra.spice.tally import tally


def _run(runs, name, transients, cpu_s, values=None, at_ns=None):
    folder = runs / name
    folder.mkdir(parents=True)
    results = folder / "results.json"
    results.write_text(json.dumps({"transients": transients, "cpu_s": cpu_s, "values": values or {}}))
    if at_ns is not None:
        os.utime(results, ns=(at_ns, at_ns))
    return results


def test_only_runs_after_the_stamp_count_and_a_printed_count_wins(tmp_path):
    runs, stamp = tmp_path / "runs", tmp_path / "stamp"
    stamp.write_text("")
    at = stamp.stat().st_mtime_ns
    os.utime(stamp, ns=(at, at))
    _run(runs, "old", 16, 9.0, at_ns=at - 1_000_000)       # before the stage: a cache entry, not counted
    _run(runs, "search", 16, 3.5, at_ns=at + 1_000_000)
    _run(runs, "predicted", 20, 0.5, {"transients_run": 2.0}, at_ns=at + 2_000_000)
    assert tally(stamp, runs) == {"runs": 2, "transients": 18, "cpu_s": pytest.approx(4.0)}


def test_no_fresh_run_is_zero_and_a_missing_stamp_fails(tmp_path):
    stamp = tmp_path / "stamp"
    with pytest.raises(RunError, match="no stamp file"):
        tally(stamp, tmp_path / "runs")
    stamp.write_text("")
    assert tally(stamp, tmp_path / "runs") == {"runs": 0, "transients": 0, "cpu_s": 0.0}


@pytest.mark.parametrize("text", ["{not json", json.dumps({"transients": 4, "values": {}}), json.dumps({"cpu_s": 1.0, "values": {}})])
def test_a_garbled_results_file_fails(tmp_path, text):
    stamp = tmp_path / "stamp"
    stamp.write_text("")
    at = stamp.stat().st_mtime_ns
    results = _run(tmp_path / "runs", "bad", 1, 1.0, at_ns=at + 1_000_000)
    results.write_text(text)
    os.utime(results, ns=(at + 1_000_000, at + 1_000_000))
    with pytest.raises(RunError, match="bad: results.json gives no transient count or CPU time"):
        tally(stamp, tmp_path / "runs")
