"""What a `[[bench]]` command of the sign-off is given at each corner: its run folder $SIGNOFF_DIR, the
corner's model cards $SIGNOFF_HEADER and the bench cell's extracted netlist $SIGNOFF_NETLIST, both included
as they are in every deck; and how it prints its figures ("name = number", which the sign-off reads)."""
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from ..characterise.bench import read_netlist
from ..kit.corners import LIMITS, Corner, KitError, corner_by_name
from ..spice.runner import Deck

HEADER_NAME, NETLIST_NAME = "header.spice", "cells.spice"
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"  # as the characterisation decks


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class BenchSetting:
    folder: Path
    corner: Corner
    header: str
    netlist_text: str
    cell: str
    ports: tuple[str, ...]

    def deck(self, title: str, body: list[str], expect: list[str], label: str, transients: int = 1, cell: bool = True,
             instances: dict[str, dict[str, str]] | None = None, files: dict[str, str] | None = None,
             others: dict[str, tuple] | None = None) -> Deck:
        """A plain deck: the sign-off's header and netlist included as they are, the cell as xdut, supplies,
        then `body` (sources, loads, analyses, measures). Without `cell`, the header alone (a model's
        playback). `instances` places the cell more than once instead of xdut: name -> {port: node}, a port
        not named keeps its own name as its node; `others` places other cells: name -> (Netlist, {port:
        node}), each netlist included from its own file. `files` are written beside the deck (tables)."""
        lines = [f"* Knetra bench: {title}", f".include {HEADER_NAME}", OPTIONS]
        netlists = {HEADER_NAME: self.header, **(files or {})}
        if cell:
            placed = instances or {"xdut": {}}
            lines += [f".include {NETLIST_NAME}"]
            lines += [f"{name} {' '.join(nodes.get(port, port) for port in self.ports)} {self.cell}" for name, nodes in placed.items()]
            for name, (netlist, nodes) in (others or {}).items():
                if netlist.cell != self.cell:
                    netlists[f"{netlist.cell}.spice"] = netlist.text
                    lines.append(f".include {netlist.cell}.spice")
                lines.append(f"{name} {' '.join(nodes.get(port, port) for port in netlist.ports)} {netlist.cell}")
            lines += [f"vvdd VDD 0 {self.corner.vdd_v:.9g}", "vvss VSS 0 0"]
            netlists[NETLIST_NAME] = self.netlist_text
        lines += [""] + body + [".end", ""]
        return Deck("\n".join(lines), netlists, expect, label, transients)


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
