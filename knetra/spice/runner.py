"""The ngspice runner: one run folder per deck, keyed on the content of everything the run reads.

The key is the digest of the rendered deck, each netlist's text, the .spiceinit text, the digests of the
kit's model and OSDI files and `ngspice --version`; no path enters it, so a copy of the project in another
folder hits the same entries. A key folder build/runs/<key>/ holds deck.sp, the netlists it includes (by
relative name), .spiceinit, ngspice.log and, written last and atomically, results.json; it is a hit only when
results.json holds the same key and no file in the folder is newer.

Each run is made in a fresh folder of its own under build/runs/partial/ and renamed to its key folder once
results.json is written, so workers (threads or processes) that run one deck at once never share a folder.
A key folder is never written or removed in place: one that is no hit is first renamed under stale/ and
removed there. A run that loses the rename to another worker takes the winner's folder, or fails naming both
folders when the winner's is not complete. A run killed midway leaves its folder under partial/.

Failures are exceptions naming the run folder, never a default value: a non-zero exit, an `Error` line,
a failed `meas`, a value that is missing or not finite, a data file not written. The last failed run of a
key keeps its folder as build/runs/failed/<key>/, which the message names.
"""
from __future__ import annotations

import errno
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..kit.corners import KIT, pdk_root, spiceinit_text

NGSPICE = "ngspice"
RUNS = Path("build/runs")
TRIES = 6  # rounds of hit test, setting aside and renaming in, for workers that race on one key


class RunError(Exception):
    """An ngspice run failed; the message names its run folder."""


@dataclass
class Deck:
    """A rendered deck, the netlists it includes (file name -> text) and the names whose values it must print."""

    text: str
    netlists: dict[str, str]
    expect: list[str]
    label: str = ""
    transients: int = 1  # how many transient analyses the deck runs (for the run count)
    extra: dict = field(default_factory=dict)  # what the caller wants back beside the values (not keyed)
    outputs: tuple[str, ...] = ()  # data files the deck writes (wrdata) into its run folder


@functools.cache
def ngspice_version() -> str:
    try:
        done = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RunError(f"{NGSPICE} not found on PATH") from None
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise RunError(f"`{NGSPICE} --version` failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    return "\n".join(line for line in done.stdout.splitlines() if "ngspice" in line.lower() or "compiled" in line.lower())


@functools.cache
def model_digest() -> str:
    """Digest of the kit's ngspice model and OSDI files (names relative to the kit, and contents)."""
    kit = pdk_root() / KIT / "libs.tech" / "ngspice"
    digest = hashlib.sha256()
    files = sorted(list((kit / "models").glob("*.lib")) + list((kit / "osdi").glob("*.osdi")))
    if not files:
        raise RunError(f"{kit}: no model or OSDI files")
    for path in files:
        digest.update(str(path.relative_to(kit)).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def deck_key(deck: Deck, spiceinit: str) -> str:
    digest = hashlib.sha256()
    for part in (deck.text, spiceinit, model_digest(), ngspice_version()):
        digest.update(hashlib.sha256(part.encode()).digest())
    for name in sorted(deck.netlists):
        digest.update(name.encode())
        digest.update(hashlib.sha256(deck.netlists[name].encode()).digest())
    return digest.hexdigest()


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|is not a valid .* line", re.I)
_FAILED = re.compile(r"meas\w*\b.*\bfailed|measure\b.*\bfailed|failed!", re.I)


def parse_log(log: str, expect: list[str], folder: Path) -> dict[str, float]:
    """The `name = value` lines that the deck printed; an error line, a failed measure or a missing or
    non-finite expected value raises RunError naming the folder."""
    values: dict[str, float] = {}
    for number, line in enumerate(log.splitlines(), 1):
        if _FAILED.search(line) or _ERROR.search(line):
            raise RunError(f"{folder}: ngspice.log line {number}: {line.strip()}")
        found = _VALUE.match(line)
        if found and found[1].lower() in {name.lower() for name in expect}:
            try:
                values[found[1].lower()] = float(found[2])
            except ValueError:
                raise RunError(f"{folder}: ngspice.log line {number}: value of {found[1]} is not a number: {found[2]}") from None
    results = {}
    for name in expect:
        if name.lower() not in values:
            raise RunError(f"{folder}: ngspice printed no value for {name}")
        if not math.isfinite(values[name.lower()]):
            raise RunError(f"{folder}: value of {name} is not finite")
        results[name] = values[name.lower()]
    return results


def _hit(folder: Path, key: str, expect: list[str]) -> dict | None:
    results = folder / "results.json"
    try:
        if not results.is_file():
            return None
        newest = max(path.stat().st_mtime_ns for path in folder.iterdir())
        if results.stat().st_mtime_ns < newest:
            return None
        data = json.loads(results.read_text())
    except (json.JSONDecodeError, OSError):  # garbled, or renamed away by another worker meanwhile
        return None
    if not isinstance(data, dict) or data.get("key") != key or sorted(data.get("values", {})) != sorted(expect):
        return None
    if any(not (folder / name).is_file() for name in data.get("outputs", [])):
        return None
    return data


def _cached(folder: Path, key: str, deck: Deck) -> dict | None:
    hit = _hit(folder, key, deck.expect)
    if hit is None or sorted(hit.get("outputs", [])) != sorted(deck.outputs):
        return None
    hit["folder"], hit["cached"] = str(folder), True
    return hit


def _fresh(parent: Path, key: str) -> Path:
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key[:16]}-", dir=parent))
    folder.chmod(0o755)  # mkdtemp makes it 0700; give it the mode of the other build folders
    return folder


def _set_aside(folder: Path, runs: Path) -> Path | None:
    """Rename a folder to stale/<fresh>/<name>; None when another worker moved it first."""
    aside = _fresh(runs / "stale", folder.name)
    try:
        os.rename(folder, aside / folder.name)
    except FileNotFoundError:
        aside.rmdir()
        return None
    return aside / folder.name


def _rename_in(made: Path, folder: Path) -> bool:
    """Rename a finished run folder to its key folder; False when the key folder exists already."""
    try:
        os.rename(made, folder)
    except OSError as error:
        if error.errno in (errno.ENOTEMPTY, errno.EEXIST):
            return False
        raise
    return True


def _keep_failed(made: Path, runs: Path, failed: Path) -> None:
    failed.parent.mkdir(parents=True, exist_ok=True)
    for _ in range(TRIES):
        if failed.exists():
            aside = _set_aside(failed, runs)
            if aside is not None:
                shutil.rmtree(aside.parent)
        if _rename_in(made, failed):
            return
    raise RunError(f"other failed runs of the key took it {TRIES} times")


def _run(deck: Deck, spiceinit: str, key: str, runs: Path) -> tuple[Path, dict]:
    """Run a deck in a fresh folder under partial/; a failed run's folder goes to failed/<key>."""
    made = _fresh(runs / "partial", key)
    failed = runs / "failed" / key
    try:
        (made / "deck.sp").write_text(deck.text)
        (made / ".spiceinit").write_text(spiceinit)
        for name, text in deck.netlists.items():
            (made / name).write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=str(made.resolve()))
        env["SPICE_USERINIT_DIR"] = str(made.resolve())
        with open(made / "ngspice.log", "w") as log:
            child = subprocess.Popen([NGSPICE, "-b", "deck.sp"], cwd=made, stdout=log, stderr=subprocess.STDOUT, env=env)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        text = (made / "ngspice.log").read_text(errors="replace")
        # the messages name failed/<key>, where the folder is moved before the error is raised
        try:
            if child.returncode != 0:
                tail = " | ".join(text.strip().splitlines()[-3:])
                raise RunError(f"{failed}: ngspice exited with {child.returncode}: {tail}")
            values = parse_log(text, deck.expect, failed)
            missing = [name for name in deck.outputs if not (made / name).is_file()]
            if missing:
                raise RunError(f"{failed}: ngspice wrote no {', '.join(missing)}")
            if (made / "deck.sp").read_text() != deck.text:
                raise RunError(f"{failed}: deck.sp no longer holds the deck's text")
        except RunError as failure:
            try:
                _keep_failed(made, runs, failed)
            except (OSError, RunError) as error:
                raise RunError(f"{made}: the failed run was not moved to {failed} ({error}); {failure}") from None
            raise
        data = {"key": key, "label": deck.label, "values": values, "transients": deck.transients,
                "cpu_s": usage.ru_utime + usage.ru_stime, "outputs": list(deck.outputs)}
        with tempfile.NamedTemporaryFile("w", dir=made, delete=False, suffix=".tmp") as handle:
            json.dump(data, handle, indent=1, sort_keys=True)
        os.replace(handle.name, made / "results.json")
    except OSError as error:
        raise RunError(f"{made}: {error}") from None
    return made, data


def run_deck(deck: Deck, runs: Path = RUNS) -> dict:
    """Run one deck (or take it from the cache); returns {"key", "label", "values", "transients", "cpu_s",
    "outputs", "folder", "cached"}, the folder being the key folder."""
    spiceinit = spiceinit_text()
    key = deck_key(deck, spiceinit)
    folder = runs / key
    made = None
    try:
        for _ in range(TRIES):
            hit = _cached(folder, key, deck)
            if hit is not None:
                if made is not None:
                    shutil.rmtree(made)
                return hit
            if made is not None and folder.exists():
                raise RunError(f"{folder}: another worker's run took the key folder but it is not complete; "
                               f"this run's folder is {made}")
            if made is None and folder.exists():
                aside = _set_aside(folder, runs)
                if aside is not None:
                    # put a complete folder back: another worker renamed it in after this one's hit test
                    if _cached(aside, key, deck) is not None:
                        _rename_in(aside, folder)
                    shutil.rmtree(aside.parent)
                continue
            if made is None:
                made, data = _run(deck, spiceinit, key, runs)
            if _rename_in(made, folder):
                data["folder"], data["cached"] = str(folder), False
                return data
    except OSError as error:
        raise RunError(f"{folder}: {error} (this run's folder {made or 'not made'})") from None
    raise RunError(f"{folder}: no complete key folder after {TRIES} tries (this run's folder {made or 'not made'})")


def jobs() -> int:
    """Worker count: KNETRA_JOBS, default the count of cores this process may run on."""
    text = os.environ.get("KNETRA_JOBS", "")
    if not text:
        return len(os.sched_getaffinity(0)) or 1
    if not text.isdigit() or int(text) < 1:
        raise RunError(f"KNETRA_JOBS={text!r} is not a positive count")
    return int(text)


def run_decks(decks: list[Deck], runs: Path = RUNS) -> list[dict]:
    """Run decks on a pool of KNETRA_JOBS workers (one ngspice thread each), results in the decks' order.
    The first failure is raised once every started run has ended."""
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(run_deck, deck, runs) for deck in decks]
        results, error = [], None
        for future in futures:
            try:
                results.append(future.result())
            except RunError as found:
                error = error or found
                results.append(None)
    if error:
        raise error
    return results
