from __future__ import annotations

import json
import math
import os
import tempfile
from pathlib import Path

MODELS = Path("models")


class ModelError(Exception):
    pass


def path_of(corner: str, cell: str, root: Path = MODELS) -> Path:
    return root / corner / f"{cell}.json"


def read(corner: str, cell: str, root: Path = MODELS) -> dict:
    path = path_of(corner, cell, root)
    if not path.is_file():
        raise ModelError(f"{path}: no model file (run the fits of {cell} at {corner})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    if data.get("cell") != cell or data.get("corner") != corner:
        raise ModelError(f"{path}: holds {data.get('cell')} at {data.get('corner')}, not {cell} at {corner}")
    return data


def section(corner: str, cell: str, name: str, root: Path = MODELS) -> dict:
    data = read(corner, cell, root)
    if name not in data:
        raise ModelError(f"{path_of(corner, cell, root)}: no {name} section")
    return data[name]


def write_section(corner: str, cell: str, name: str, content: dict, generator: str, root: Path = MODELS) -> Path:
    """Replace one section, never merging into it; the others stay as they were and the file is written whole
    and atomically. `generator` is the command that made it."""
    path = path_of(corner, cell, root)
    data = read(corner, cell, root) if path.is_file() else {"cell": cell, "corner": corner}
    data["comment"] = (f"Generated: each section by the command named in it, from Knetra's own ngspice runs; "
                       "do not edit, rerun the command.")
    data[name] = dict(content, generator=generator)
    body = json.dumps(data, indent=1, sort_keys=True) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".tmp") as handle:
        handle.write(body)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, path)
    return path


def differences(committed, built, rel: float = 0.01, where: str = "") -> list[str]:
    """Where a freshly built model file differs from the committed one: a number further than `rel` of the
    committed value (and more than 1e-21 apart, the floor of a figure in seconds or farads), any other value
    unequal, a key or an item present in one only. Run keys and generators are compared as text too."""
    found = []
    if isinstance(committed, dict) and isinstance(built, dict):
        for key in sorted(set(committed) | set(built)):
            if key not in built or key not in committed:
                found.append(f"{where}/{key}: only in the {'committed' if key in committed else 'built'} file")
            elif key not in ("cpu_s",):  # the time a run took is no figure of the model
                found += differences(committed[key], built[key], rel, f"{where}/{key}")
    elif isinstance(committed, list) and isinstance(built, list):
        if len(committed) != len(built):
            found.append(f"{where}: {len(committed)} items committed, {len(built)} built")
        else:
            for at, (a, b) in enumerate(zip(committed, built)):
                found += differences(a, b, rel, f"{where}[{at}]")
    elif isinstance(committed, (int, float)) and isinstance(built, (int, float)) and not isinstance(committed, bool):
        if not (math.isfinite(committed) and math.isfinite(built)) or (
                abs(built - committed) > rel * abs(committed) and abs(built - committed) > 1e-21):
            found.append(f"{where}: committed {committed:.6g}, built {built:.6g}")
    elif committed != built:
        found.append(f"{where}: committed {committed!r}, built {built!r}")
    return found


def compare_files(committed: Path, built: Path, rel: float = 0.01, sections: list[str] | None = None) -> list[str]:
    """differences() of two model files; with `sections`, of those sections and the cell and corner only (a
    named section missing from either file is a difference)."""
    for path in (committed, built):
        if not path.is_file():
            raise ModelError(f"{path}: no model file")
    try:
        a, b = json.loads(committed.read_text()), json.loads(built.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{committed} or {built}: not JSON: {error}") from None
    if sections:
        keep = {"cell", "corner", *sections}
        missing = [f"/{name}: in neither file" for name in sections if name not in a and name not in b]
        return missing + differences({k: v for k, v in a.items() if k in keep}, {k: v for k, v in b.items() if k in keep}, rel)
    return differences(a, b, rel)
