"""The ngspice runner: one run folder per deck, keyed on the content of everything the run reads.

A run folder is build/runs/<sha256>/ holding deck.sp, the netlists it includes (by relative name),
.spiceinit, ngspice.log and, written last and atomically, results.json. The key is the digest of the
rendered deck, each netlist's text, the .spiceinit text, the digests of the kit's model and OSDI files
and `ngspice --version`; no path enters it, so a copy of the project in another folder hits the same
entries. A folder is a hit only when results.json holds the same key and no file in the folder is newer.

Failures are exceptions naming the run folder, never a default value: a non-zero exit, an `Error` line,
a failed `meas`, a value that is missing or not finite.
"""
from __future__ import annotations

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
    if not results.is_file():
        return None
    newest = max(path.stat().st_mtime_ns for path in folder.iterdir())
    if results.stat().st_mtime_ns < newest:
        return None
    try:
        data = json.loads(results.read_text())
    except (json.JSONDecodeError, OSError):
        return None
    if data.get("key") != key or sorted(data.get("values", {})) != sorted(expect):
        return None
    if any(not (folder / name).is_file() for name in data.get("outputs", [])):
        return None
    return data


def run_deck(deck: Deck, runs: Path = RUNS) -> dict:
    """Run one deck (or take it from the cache); returns {"key", "folder", "values", "transients"}."""
    spiceinit = spiceinit_text()
    key = deck_key(deck, spiceinit)
    folder = runs / key
    hit = _hit(folder, key, deck.expect)
    if hit is not None and sorted(hit.get("outputs", [])) != sorted(deck.outputs):
        hit = None
    if hit is not None:
        hit["folder"], hit["cached"] = str(folder), True
        return hit
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(spiceinit)
    for name, text in deck.netlists.items():
        (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    env["SPICE_USERINIT_DIR"] = str(folder.resolve())
    with open(folder / "ngspice.log", "w") as log:
        child = subprocess.Popen([NGSPICE, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if child.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise RunError(f"{folder}: ngspice exited with {child.returncode}: {tail}")
    values = parse_log(text, deck.expect, folder)
    missing = [name for name in deck.outputs if not (folder / name).is_file()]
    if missing:
        raise RunError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    data = {"key": key, "label": deck.label, "values": values, "transients": deck.transients,
            "cpu_s": usage.ru_utime + usage.ru_stime, "outputs": list(deck.outputs)}
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
    os.replace(handle.name, folder / "results.json")
    data["folder"], data["cached"] = str(folder), False
    return data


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
