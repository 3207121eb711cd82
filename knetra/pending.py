"""Check the project's pending list, `signoff/pending`.

The pending list holds what is unmet or not built, one row a line: `KEY REASON`, the key without
spaces, the reason at least three words. Blank lines and lines starting with `#` are skipped.
Keys are signoff's own, `NAME:CHECK` or `NAME:CHECK:ITEM` (`*` allowed in NAME and ITEM), or the
project's `brief:...` keys (Knetra: architecture, section 11).

An accuracy row never stands on the list (Knetra: architecture, section 11; signoff's help on
kind models: a missed delay, slew or median cannot be pending, the part is left out instead).
A row fails:

- garbled: no reason, a reason under three words, a key without a colon, an empty key field, or a
  character outside `[A-Za-z0-9_.:*/~+-]` in the key;
- accuracy, signoff's: a key naming the project's sign-off (`knetra`, a `knetra-VARIANT`, or a NAME
  pattern such as `*` that matches `knetra`) whose CHECK is `arcs`, `reference` or `spec`, or starts
  with `bench`; CHECK is read as a pattern too, so `knetra:*` fails. A `knetra:liberty` row
  stands only for a left-out part, so its ITEM must end in `/present`
  (`knetra:liberty:sg13g2_dfrbp_2/typ_1p20V_25C/present` passes, `knetra:liberty` alone fails).
  A key that starts with one of these check names, without NAME, is read the same way;
- accuracy, the project's: a `brief:` key naming an accuracy gate (Knetra: architecture,
  section 10): one holding `:gate:` or ending in `:gate`, `:median` (kit median), `:unseen`
  (unseen points) or `:paths` (timed paths). One exception: exactly `brief:step5:paths` is
  allowed. It is the section 11 row for the whole-path output and its gate, which are not built;
  it names a part not yet made, not a figure that missed. A `brief:` key holding `*` fails: a
  brief row names one thing, and a pattern could cover a gate;
- duplicate: a key that an earlier row of the same file already holds.
"""

from __future__ import annotations

import fnmatch
import hashlib
import json
import re
import sys
from pathlib import Path

from .drivers import domain

SIGNOFF_NAME = "knetra"
BRIEF_NAME = "brief"

# signoff checks whose items are accuracy figures (kind models): never pending.
ACCURACY_CHECKS = ("arcs", "reference", "spec")
BENCH_PREFIX = "bench"
LIBERTY_CHECK = "liberty"
LIBERTY_PRESENT_SUFFIX = "/present"

# brief keys naming an accuracy gate of Knetra: architecture, section 10.
BRIEF_GATE_PART = ":gate:"
BRIEF_GATE_SUFFIXES = (":median", ":unseen", ":paths")
BRIEF_ALLOWED = frozenset({"brief:step5:paths"})

KEY_CHARS = re.compile(r"[A-Za-z0-9_.:*/~+\-]+")
MIN_REASON_WORDS = 3


def _names_signoff(name: str) -> bool:
    """True when a key's NAME field covers the project's sign-off configuration."""
    return (
        name == SIGNOFF_NAME
        or name.startswith(SIGNOFF_NAME + "-")
        or fnmatch.fnmatchcase(SIGNOFF_NAME, name)
    )


def _check_covers(check_pattern: str, check: str) -> bool:
    return fnmatch.fnmatchcase(check, check_pattern)


def _covers_bench(check_pattern: str) -> bool:
    return check_pattern.startswith(BENCH_PREFIX) or _check_covers(check_pattern, BENCH_PREFIX)


def _signoff_accuracy(check: str, item: str | None) -> str | None:
    """Why a signoff row (CHECK, ITEM) is an accuracy row, or None."""
    for accuracy_check in ACCURACY_CHECKS:
        if _check_covers(check, accuracy_check):
            return f"covers signoff's `{accuracy_check}` check, an accuracy check"
    if _covers_bench(check):
        return "covers a bench, an accuracy row"
    if _check_covers(check, LIBERTY_CHECK):
        if item is None or not item.endswith(LIBERTY_PRESENT_SUFFIX):
            return (
                f"a liberty row must name a left-out part (ITEM ending in"
                f" `{LIBERTY_PRESENT_SUFFIX}`); any other item may be a missed figure"
            )
    return None


def _brief_accuracy(key: str) -> str | None:
    """Why a `brief:` key names an accuracy gate, or None."""
    if key in BRIEF_ALLOWED:
        return None
    if "*" in key:
        return "a brief row names one thing; a wildcard could cover an accuracy gate"
    if BRIEF_GATE_PART in key or key.endswith(BRIEF_GATE_PART[:-1]):
        return "names an accuracy gate"
    for suffix in BRIEF_GATE_SUFFIXES:
        if key.endswith(suffix):
            return f"names an accuracy gate (`{suffix}`)"
    return None


def _garbled(key: str, reason: str) -> str | None:
    if not reason:
        return "no reason"
    if len(reason.split()) < MIN_REASON_WORDS:
        return f"reason under {MIN_REASON_WORDS} words"
    if not KEY_CHARS.fullmatch(key):
        bad = sorted({c for c in key if not KEY_CHARS.fullmatch(c)})
        return f"key holds characters outside [A-Za-z0-9_.:*/~+-]: {''.join(bad)!r}"
    if ":" not in key:
        return "key without a colon"
    if any(field == "" for field in key.split(":")):
        return "key with an empty field"
    return None


def _accuracy(key: str) -> str | None:
    fields = key.split(":", 2)
    name = fields[0]
    if name == BRIEF_NAME:
        return _brief_accuracy(key)
    if _names_signoff(name):
        return _signoff_accuracy(fields[1], fields[2] if len(fields) > 2 else None)
    if name in ACCURACY_CHECKS or name.startswith(BENCH_PREFIX) or name == LIBERTY_CHECK:
        # A key without NAME that starts with a check name: read as that check's row.
        return _signoff_accuracy(name, key.split(":", 1)[1])
    return None


def check(path: str | Path) -> list[str]:
    """Problems in the pending list at `path`, each as `FILE:LINE: KEY: what is wrong`."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        return [f"{path}: cannot read the pending list: {error.strerror or error}"]
    problems: list[str] = []
    first_line_of_key: dict[str, int] = {}
    for line_number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        where = f"{path}:{line_number}: {key}"
        garbled = _garbled(key, reason)
        if garbled is not None:
            problems.append(f"{where}: garbled row: {garbled}")
        elif (accuracy := _accuracy(key)) is not None:
            problems.append(f"{where}: accuracy row may not stand on the list: {accuracy}")
        if key in first_line_of_key:
            problems.append(f"{where}: duplicate key (first on line {first_line_of_key[key]})")
        else:
            first_line_of_key[key] = line_number
    return problems


def model_problems(root: str | Path) -> list[str]:
    """Measured misses that stand in a domain a model file still claims: a Thevenin held-out quantity over the
    bound on an edge the file keeps; a current-source miss (time shift, design loads, held-out loads) that no
    left-out range holds on an edge the file keeps; a pair check over the bound in a mode and edge the file
    keeps. A missing, garbled or unreadable model or tables file is a problem too."""
    root = Path(root)
    if not root.is_dir():
        return [f"{root}: no model folder"]
    paths = sorted(path for path in root.glob("*/*.json") if not path.name.endswith(".csm.json"))
    if not paths:
        return [f"{root}: no model file"]
    problems = []
    for path in paths:
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
            if not isinstance(data, dict):
                raise TypeError("not an object")
            if "driver" in data:
                problems += _thevenin_problems(path, data["driver"])
            if "current_source" in data:
                problems += _current_source_problems(path, data["current_source"])
        except (OSError, ValueError, KeyError, TypeError, AttributeError, domain.DomainError) as error:
            problems.append(f"{path}: garbled or unreadable model file ({error!r})")
    return problems


def _over(found: dict) -> float:
    value = found["worst_over_bound"]
    if not isinstance(value, (int, float)) or value != value:
        raise TypeError(f"worst_over_bound {value!r}")
    return float(value)


def _thevenin_problems(path: Path, section: dict) -> list[str]:
    left_out = section["left_out"]
    problems = [f"{path}: driver {edge} {quantity}: {_over(found):.3f} x the bound at {found['point']} stands in the domain the file keeps"
                for edge, quantities in section["heldout_check"].items() if edge not in left_out
                for quantity, found in quantities.items() if _over(found) > 1]
    # a miss measured outside the route domain is the form's limit only where the file records the refusal
    outside = section.get("outside_domain")
    if outside is None or "domain" not in section:
        return problems + [f"{path}: driver records no route domain or no loads outside it (rebuild it with knetra fit-driver)"]
    loads, refusals = outside["loads"], outside["refusal"]
    if not isinstance(loads, list) or not isinstance(refusals, list) or len(loads) != len(refusals):
        raise TypeError("outside_domain: loads and refusals do not pair")
    problems += [f"{path}: driver measured on {load} outside the route domain, but the file records no refusal of it"
                 for load, refusal in zip(loads, refusals) if not (isinstance(refusal, str) and load in refusal)]
    for edge, quantities in outside["measured"].items():
        for quantity, found in quantities.items():
            _over(found)
            if not any(load in found["point"] for load in loads):
                problems.append(f"{path}: driver {edge} {quantity} outside the domain at {found['point']}, a load the file "
                                "does not list as outside")
    return problems


def _current_source_problems(path: Path, section: dict) -> list[str]:
    problems = []
    tables = path.parent / section["tables_file"]
    if not tables.is_file():
        problems.append(f"{path}: its current tables {tables} are missing")
    elif hashlib.sha256(tables.read_bytes()).hexdigest() != section["tables_sha256"]:
        problems.append(f"{path}: the digest of {tables} differs from the one the file names")
    if not isinstance(section.get("misses"), list) or not isinstance(section.get("left_out_ranges"), list):
        return problems + [f"{path}: current_source records no misses or no left-out ranges (rebuild it with knetra fit-csm)"]
    where = str(path)
    ranges = [domain.range_of(item, where) for item in section["left_out_ranges"]]
    whole = {(item["related_pin"], item["edge"]) for item in section["left_out_edges"]}
    misses = [domain.miss_of(item, where) for item in section["misses"]]
    problems += [f"{path}: current_source {m.related_pin} {m.edge} {m.check}: {m.over_bound:.3f} x the bound at {m.point} "
                 f"({m.transition_ns:g} ns, {m.load_ff:g} fF) stands in the domain the file keeps"
                 for m in domain.uncovered(misses, ranges, whole)]
    pair_left_out = section["pair_left_out"]
    problems += [f"{path}: current_source pair {mode}, victim {edge}: {_over(found):.3f} x the bound stands in a mode the file keeps"
                 for mode, edges in section["pair_check"].items() for edge, found in edges.items()
                 if _over(found) > 1 and edge not in pair_left_out.get(mode, {})]
    return problems


def _row_count(path: Path) -> int:
    lines = path.read_text(encoding="utf-8").splitlines()
    return sum(1 for line in lines if line.strip() and not line.strip().startswith("#"))


def main(argv: list[str] | None = None, models: str | Path = "models") -> int:
    """Print the problems of each pending list named (default `signoff/pending`) and of the model files under
    `models`; 1 if any."""
    paths = list(sys.argv[1:] if argv is None else argv) or ["signoff/pending"]
    problems = [problem for path in paths for problem in check(path)] + model_problems(models)
    for problem in problems:
        print(problem)
    if problems:
        print(f"pending: {len(problems)} problem(s) in {', '.join(paths)}")
        return 1
    rows = sum(_row_count(Path(path)) for path in paths)
    print(f"pending: {rows} row(s) in {', '.join(paths)}, no accuracy, garbled or duplicate row; no measured miss in a "
          f"domain that a model file under {models} keeps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
