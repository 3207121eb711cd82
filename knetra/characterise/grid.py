"""NLDM grids: bilinear interpolation as OpenSTA does it, and refinement where the error between grid
points exceeds the bound.

The bound of a figure is max(5% of the simulated value, 2 ps) (the specification's arc bound); a cell of
the grid is split (a point halfway along each axis is added) where the bilinear value at its centre is
further from the simulated centre than DESIGN_MARGIN times that bound, so that sign-off's own runs, which
differ slightly from ours, still fall inside the bound.
"""
from __future__ import annotations

import bisect

BOUND_PCT = 5.0
BOUND_S = 2e-12
DESIGN_MARGIN = 0.5
MAX_ROUNDS = 3  # refinement rounds, a count


class GridError(Exception):
    pass


def bound_s(value_s: float) -> float:
    return max(BOUND_PCT / 100 * abs(value_s), BOUND_S)


def interpolate(index_1: list[float], index_2: list[float], values, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolation beyond the last interval) of values[i][j] at (x, y)."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise GridError("interpolation needs at least two points on each axis")
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise GridError("index values must increase")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def centres(index_1: list[float], index_2: list[float]) -> list[tuple[int, int, float, float]]:
    """(i, j, x, y) of the centre of every grid cell: halfway along both axes."""
    return [(i, j, (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def misses(index_1, index_2, tables: dict[str, list[list[float]]], at_centre: dict[tuple[int, int], dict[str, float]],
           margin: float = DESIGN_MARGIN) -> list[tuple[int, int, str, float, float]]:
    """Grid cells whose centre misses: (i, j, table name, interpolated s, simulated s), worst first."""
    found = []
    for i, j, x, y in centres(index_1, index_2):
        for name, values in tables.items():
            simulated = at_centre[(i, j)][name]
            guessed = interpolate(index_1, index_2, values, x, y)
            if abs(guessed - simulated) > margin * bound_s(simulated):
                found.append((i, j, name, guessed, simulated))
    return sorted(found, key=lambda miss: -abs(miss[3] - miss[4]) / bound_s(miss[4]))


def split(index_1: list[float], index_2: list[float], cells: list[tuple[int, int]]) -> tuple[list[float], list[float]]:
    """The grid with a point added halfway along each axis of each cell named."""
    add_1 = {round((index_1[i] + index_1[i + 1]) / 2, 6) for i, _ in cells}
    add_2 = {round((index_2[j] + index_2[j + 1]) / 2, 6) for _, j in cells}
    return sorted(set(index_1) | add_1), sorted(set(index_2) | add_2)


def interpolate_1d(index_1: list[float], values: list[float], x: float) -> float:
    """Linear interpolation (extrapolation beyond the end intervals) of values[i] at x."""
    if len(index_1) < 2:
        raise GridError("interpolation needs at least two points")
    if any(b <= a for a, b in zip(index_1, index_1[1:])):
        raise GridError("index values must increase")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    return (1 - u) * values[i] + u * values[i + 1]


def split_1d(index_1: list[float], cells: list[int]) -> list[float]:
    """The axis with a point added halfway along each interval named."""
    return sorted(set(index_1) | {round((index_1[i] + index_1[i + 1]) / 2, 6) for i in cells})


def rounds_of(index: list[float], start: list[float]) -> int:
    """How many rounds of split() made `index` from `start`: a point added in round r is halfway between two
    neighbours of the axis after round r - 1. An index that no such rounds make is an error."""
    wanted = {round(x, 6) for x in index}
    have, rounds = {round(x, 6) for x in start}, 0
    if not have <= wanted:
        raise GridError(f"index {index} lacks starting points of {start}")
    while have != wanted:
        axis = sorted(have)
        new = {round((a + b) / 2, 6) for a, b in zip(axis, axis[1:])} & wanted
        if not new:
            raise GridError(f"index {index} is not a refinement of {start}: {sorted(wanted - have)} are not halfway points")
        have |= new
        rounds += 1
    return rounds
