from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit.corners import Corner
from ..spice.runner import Deck

HEADER_NAME, NETLIST_NAME = "header.spice", "cells.spice"
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"  # as the characterisation decks


@dataclass(frozen=True)
class BenchSetting:
    """What a sign-off bench deck is built from: its run folder, corner, model cards and the cell's netlist."""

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
