"""A copy of the package with a deliberate test bug applied, and a script run against that copy."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_patched(tmp_path: Path, patch: Path, script: str) -> str:
    """The last line that `script` prints, run on a copy of knetra/ with `patch` applied; the patch must say
    in its first words that it is a deliberate test bug."""
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "knetra", tmp_path / "knetra", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # -P keeps the project root (the working folder, for build/ and signoff/) off sys.path, so the copy is imported
    env = dict(os.environ, PYTHONPATH=str(tmp_path), KNETRA_JOBS=os.environ.get("KNETRA_JOBS", "2"), PYTHONDONTWRITEBYTECODE="1")
    found = subprocess.run([sys.executable, "-P", "-c", script, str(tmp_path)], cwd=ROOT, capture_output=True, text=True, env=env)
    assert found.returncode == 0, found.stderr
    return found.stdout.strip().splitlines()[-1]
