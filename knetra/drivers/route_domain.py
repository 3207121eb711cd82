from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from ..kit import layers
from ..kit.corners import Corner
from ..line.response import Load
from ..pul import copper
from .driver import DriverError

# route geometry: the layers a route may use, each from its minimum width to the widest a route set takes (um)
WIDTHS_UM = {"Metal3": (0.2, 0.5), "TopMetal1": (1.64, 3.28)}
SHORTEST_UM, LONGEST_UM = 50.0, 2000.0
RECEIVERS_F = 20e-15  # the receivers a route's load adds, far end and branch points: an allowance above four D pins
LUMPED_LEAST_F = 1e-15
MOST_COUPLING = 4  # C_g + 4 C_c: an inner wire with both neighbours switching against it
TOP_MARGIN = 1.25
SEGMENTS = 10  # L-sections of a line load, as the decks draw it
SLACK = 1e-9  # relative: a value computed twice from the same geometry sits on its limit


class DomainError(DriverError):
    pass


@dataclass(frozen=True)
class LineLimits:
    layer: str
    ohm_per_um: tuple[float, float]  # widest to minimum width
    ff_per_um: tuple[float, float]  # inner C_g at minimum width and spacing to inner C_g + 4 C_c at the widest
    via_stack_ohm: float


@dataclass(frozen=True)
class Limits:
    corner: str
    lumped_f: tuple[float, float]
    top_note: str
    series_ohm_most: float  # the largest via stack of the route layers
    lines: dict  # layer -> LineLimits


def min_spacing_um(layer: str) -> float:
    return layers.itf_conductor(layer)["smin_um"].value


@functools.lru_cache(maxsize=None)
def _parameters(layer: str, width_um: float, spacing_um: float, corner: Corner) -> dict:
    return copper.parameters(layer, width_um, spacing_um, 3, corner)


def design_top_f(corner: Corner) -> tuple[float, str]:
    """(top lumped load, how it was found): 1.25 x the longest route x (C_g + 4 C_c) of Metal3 at its
    minimum width and spacing (an edge line's C_g), plus the receivers' allowance."""
    low, _ = WIDTHS_UM["Metal3"]
    p = _parameters("Metal3", low, min_spacing_um("Metal3"), corner)
    c_g, c_c = max(p["c_g_ff_per_um"]), p["c_c_ff_per_um"]
    top = TOP_MARGIN * LONGEST_UM * (c_g + MOST_COUPLING * c_c) * 1e-15 + RECEIVERS_F
    return top, (f"{TOP_MARGIN} x {LONGEST_UM:g} um x ({c_g:.4g} + 4 x {c_c:.4g}) fF/um (Metal3, W {low:g} um, "
                 f"S {min_spacing_um('Metal3'):g} um, {corner.name}, knetra/pul/copper.py) + {RECEIVERS_F * 1e15:g} fF of "
                 f"receivers = {top * 1e15:.1f} fF")


@functools.lru_cache(maxsize=None)
def limits(corner: Corner) -> Limits:
    lines = {}
    for layer, (narrow, wide) in WIDTHS_UM.items():
        spacing = min_spacing_um(layer)
        least, most = _parameters(layer, narrow, spacing, corner), _parameters(layer, wide, spacing, corner)
        lines[layer] = LineLimits(layer, (most["r_ohm_per_um"], least["r_ohm_per_um"]),
                                  (least["c_g_ff_per_um"][1], most["c_g_ff_per_um"][1] + MOST_COUPLING * most["c_c_ff_per_um"]),
                                  least["via_stack_ohm"])
    top, note = design_top_f(corner)
    return Limits(corner.name, (LUMPED_LEAST_F, top), note, max(line.via_stack_ohm for line in lines.values()), lines)


def record(corner: Corner) -> dict:
    """The domain's limits at a corner, as a model file keeps them."""
    lim = limits(corner)
    return {"lumped_ff": [lim.lumped_f[0] * 1e15, round(lim.lumped_f[1] * 1e15, 3)], "top": lim.top_note,
            "series_ohm_most": lim.series_ohm_most, "length_um": [SHORTEST_UM, LONGEST_UM], "receivers_ff": RECEIVERS_F * 1e15,
            "lines": {layer: {"widths_um": list(WIDTHS_UM[layer]), "ohm_per_um": [round(v, 6) for v in line.ohm_per_um],
                              "ff_per_um": [round(v, 6) for v in line.ff_per_um], "via_stack_ohm": line.via_stack_ohm}
                      for layer, line in lim.lines.items()}}


def _inside(value: float, low: float, high: float) -> bool:
    return low * (1 - SLACK) <= value <= high * (1 + SLACK)


def refusal(load: Load, corner: Corner) -> str | None:
    """Why the load lies outside the route domain at this corner (naming the load and the limit), or None."""
    lim = limits(corner)
    low, top = lim.lumped_f
    name = f"load {load.name!r} at {corner.name}"
    total = load.total_f
    if total <= 0:
        return f"{name}: no capacitance"
    if load.lumped:
        if not _inside(load.c_pin_f, low, top):
            return f"{name}: lumped {load.c_pin_f * 1e15:.4g} fF outside {low * 1e15:g} to {top * 1e15:.1f} fF ({lim.top_note})"
        return None
    if load.r_line_ohm == 0:
        if load.r_series_ohm > lim.series_ohm_most * (1 + SLACK):
            return (f"{name}: series {load.r_series_ohm:.4g} ohm ahead of its capacitance, over the route layers' largest "
                    f"via stack, {lim.series_ohm_most:.4g} ohm")
        if not _inside(total, low, top):
            return f"{name}: {total * 1e15:.4g} fF outside {low * 1e15:g} to {top * 1e15:.1f} fF"
        return None
    if load.layer not in lim.lines:
        return f"{name}: a line on {load.layer or 'no layer'}; the route layers are {', '.join(lim.lines)}"
    line = lim.lines[load.layer]
    if not _inside(load.length_um, SHORTEST_UM, LONGEST_UM):
        return f"{name}: {load.length_um:g} um outside {SHORTEST_UM:g} to {LONGEST_UM:g} um"
    ohm_per_um, ff_per_um = load.r_line_ohm / load.length_um, load.c_line_f * 1e15 / load.length_um
    if not _inside(ohm_per_um, *line.ohm_per_um):
        return (f"{name}: {ohm_per_um:.4g} ohm/um outside {line.layer}'s {line.ohm_per_um[0]:.4g} to "
                f"{line.ohm_per_um[1]:.4g} ohm/um (widths {WIDTHS_UM[line.layer][1]:g} to {WIDTHS_UM[line.layer][0]:g} um)")
    if not _inside(ff_per_um, *line.ff_per_um):
        return (f"{name}: {ff_per_um:.4g} fF/um outside {line.layer}'s {line.ff_per_um[0]:.4g} (inner C_g at minimum "
                f"spacing) to {line.ff_per_um[1]:.4g} fF/um (inner C_g + 4 C_c)")
    if load.r_series_ohm > line.via_stack_ohm * (1 + SLACK):
        return f"{name}: {load.r_series_ohm:.4g} ohm ahead of the line, over {line.layer}'s via stack, {line.via_stack_ohm:.4g} ohm"
    if load.c_far_f > RECEIVERS_F * (1 + SLACK) or load.c_pin_f > RECEIVERS_F * (1 + SLACK):
        return f"{name}: receivers over the route sets' {RECEIVERS_F * 1e15:g} fF"
    return None


def check(load: Load, corner: Corner) -> Load:
    found = refusal(load, corner)
    if found is not None:
        raise DomainError(f"outside the route domain: {found}")
    return load


NUMBER = r"(\d+(?:\.\d+)?)"
LUMPED = re.compile(rf"lumped {NUMBER} fF")
SERIES = re.compile(rf"series {NUMBER} (ohm|kohm) into {NUMBER} (fF|pF)")
LINE = re.compile(rf"line (\w+) W {NUMBER} um S {NUMBER} um, {NUMBER} um, (inner|edge) C_g(?: \+ ([1-4]) C_c)?, "
                  rf"receiver {NUMBER} fF")


def parse(text: str, corner: Corner) -> Load:
    """The load that a description names, its values at the corner (a line's from build step 1, with its
    layer's via stack ahead of it); a description of no known form is an error.

        lumped 30 fF
        series 1 kohm into 1 pF
        line Metal3 W 0.2 um S 0.21 um, 1000 um, inner C_g + 4 C_c, receiver 2 fF
    """
    if match := LUMPED.fullmatch(text):
        return Load(text, c_pin_f=float(match[1]) * 1e-15)
    if match := SERIES.fullmatch(text):
        ohm = float(match[1]) * (1e3 if match[2] == "kohm" else 1.0)
        return Load(text, r_series_ohm=ohm, c_far_f=float(match[3]) * (1e-12 if match[4] == "pF" else 1e-15))
    if match := LINE.fullmatch(text):
        layer, width, spacing, length = match[1], float(match[2]), float(match[3]), float(match[4])
        if layer not in WIDTHS_UM:
            raise DomainError(f"load {text!r}: {layer} is not a route layer ({', '.join(WIDTHS_UM)})")
        if match[5] == "edge" and match[6] and int(match[6]) > 2:
            raise DomainError(f"load {text!r}: an edge line has one neighbour, at most C_g + 2 C_c")
        p = _parameters(layer, width, spacing, corner)
        c_g = p["c_g_ff_per_um"][1 if match[5] == "inner" else 0]
        ff_per_um = c_g + int(match[6] or 0) * p["c_c_ff_per_um"]
        return Load(text, r_series_ohm=p["via_stack_ohm"], r_line_ohm=p["r_ohm_per_um"] * length,
                    c_line_f=ff_per_um * length * 1e-15, segments=SEGMENTS, c_far_f=float(match[7]) * 1e-15,
                    layer=layer, length_um=length)
    raise DomainError(f"load {text!r}: not a load description (lumped X fF; series X ohm into Y fF; "
                      "line LAYER W X um S Y um, L um, inner|edge C_g [+ N C_c], receiver Z fF)")


def built(texts: list[str], corner: Corner) -> list[Load]:
    """Loads parsed and checked: one outside the domain stops the caller, naming it."""
    return [check(parse(text, corner), corner) for text in texts]


def outside(texts: list[str], corner: Corner) -> list[Load]:
    """Loads that must lie outside the domain (the held-out series-R loads): one inside is an error."""
    loads = [parse(text, corner) for text in texts]
    inside = [load.name for load in loads if refusal(load, corner) is None]
    if inside:
        raise DomainError(f"{', '.join(inside)}: listed as outside the route domain at {corner.name}, but inside it")
    return loads
