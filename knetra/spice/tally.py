"""What the runs of one stage cost: the run folders whose results.json is newer than a stamp file."""
from __future__ import annotations

import json
from pathlib import Path

from .runner import RUNS, RunError


def tally(stamp: Path, runs: Path = RUNS) -> dict[str, float]:
    """Fresh runs, the transients they ran and their ngspice CPU seconds, over the run folders written
    after `stamp` was touched. A deck that prints how many transients it ran (transients_run) counts
    those; a garbled results.json or one without its count or CPU time is an error naming its folder."""
    if not stamp.is_file():
        raise RunError(f"{stamp}: no stamp file to count runs from")
    since = stamp.stat().st_mtime_ns
    found = {"runs": 0, "transients": 0, "cpu_s": 0.0}
    for results in sorted(runs.glob("*/results.json")) if runs.is_dir() else []:
        if results.stat().st_mtime_ns <= since:
            continue
        try:
            data = json.loads(results.read_text())
            ran = data["values"].get("transients_run", data["transients"])
            cpu_s = float(data["cpu_s"])
        except (OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
            raise RunError(f"{results.parent}: results.json gives no transient count or CPU time ({error})") from None
        found["runs"] += 1
        found["transients"] += int(ran)
        found["cpu_s"] += cpu_s
    return found
