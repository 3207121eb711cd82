from __future__ import annotations

import math
import os
from pathlib import Path

from ..characterise.bench import read_netlist
from ..drivers.setting import BenchSetting
from ..kit.corners import LIMITS, KitError, corner_by_name


class BenchError(Exception):
    pass


def from_environment(cell: str, environ=os.environ) -> BenchSetting:
    """The bench's setting from the sign-off's variables; a missing variable or file, or a corner whose
    voltage or temperature differs from the locked specification's, is an error."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
    corner = corner_by_name(LIMITS, environ["SIGNOFF_CORNER"])
    if not (math.isclose(float(environ["SIGNOFF_VDD"]), corner.vdd_v) and math.isclose(float(environ["SIGNOFF_TEMP"]), corner.temp_c)):
        raise BenchError(f"corner {corner.name}: the sign-off gives {environ['SIGNOFF_VDD']} V, {environ['SIGNOFF_TEMP']} C, "
                         f"the specification {corner.vdd_v} V, {corner.temp_c} C")
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"{header}: the sign-off's header not found")
    try:
        netlist = read_netlist(Path(environ["SIGNOFF_NETLIST"]), cell)
    except KitError as error:
        raise BenchError(str(error)) from None
    return BenchSetting(Path(environ["SIGNOFF_DIR"]), corner, header.read_text(), netlist.text, cell, netlist.ports)


def print_figures(figures: dict[str, float]) -> None:
    """Each figure as "name = number"; a figure that is not finite is an error, never printed."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite ({value})")
        print(f"{name} = {value:.6g}", flush=True)
