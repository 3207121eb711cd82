"""Writes the model-file faults of signoff/knetra.toml from the committed model files; run it from the
project's root whenever `knetra fit-driver` or `knetra fit-csm` rewrites models/<corner>/sg13g2_dfrbp_1.json:
    .venv/bin/python tests/faults/remake_model_faults.py
"""
import difflib
import json
from pathlib import Path

FAULTS = Path("tests/faults")


def patch(path: Path, header: str, change) -> str:
    before = path.read_text()
    data = json.loads(before)
    change(data)
    after = json.dumps(data, indent=1, sort_keys=True) + "\n"
    diff = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True), f"a/{path}", f"b/{path}", n=3)
    return header + "".join(diff)


def swap_r_and_c(data):
    edges = data["driver"]["edges"]
    for key in ("r_driver_ohm", "c_driver_f"):
        edges["rise"][key], edges["fall"][key] = edges["fall"][key], edges["rise"][key]


def c_out_times_10(data):
    data["current_source"]["c_out_f"] *= 10


RD_SWAPPED = """Deliberate test bug, for the sign-off's [[fault]] entry and never for the product: in the stored driver
model of sg13g2_dfrbp_1 at slow_1p08V_125C, the rise and fall R_D and C_D are swapped after the (t0, tau)
tables were solved, which the tables keep (design review DR-22). Made from the committed model file by
tests/faults/remake_model_faults.py.
"""
C_OUT = """Deliberate test bug, for the sign-off's [[fault]] entry and never for the product: in the stored
current-source driver of sg13g2_dfrbp_1 at typ_1p20V_25C, C_out is ten times the fitted value, as a slip
would make it (one decade off in its unit). Made from the committed model file by tests/faults/remake_model_faults.py.
"""

if __name__ == "__main__":
    (FAULTS / "rd_swapped_dfrbp_1.patch").write_text(patch(Path("models/slow_1p08V_125C/sg13g2_dfrbp_1.json"), RD_SWAPPED, swap_r_and_c))
    (FAULTS / "c_out_times_10_dfrbp_1.patch").write_text(patch(Path("models/typ_1p20V_25C/sg13g2_dfrbp_1.json"), C_OUT, c_out_times_10))
