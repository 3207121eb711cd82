"""Sources that drive the pins of a linear network (knetra/line/network.py): the current-source driver's
table I(t, V) of the current an output delivers into its pin (architecture, section 5, "Current-source
driver"), and the paper's ramp behind R_D.

A table's times count from the related pin's 50% point. Outside the table the current is held at its edge
value in time (before the first time the holding current, after the last the settled characteristic) and
extrapolated linearly in voltage from the edge interval; the network fails a route whose pin leaves the
voltage span. Between two tabulated related-pin transitions a table is interpolated by time shift. In
voltage a measured table is refined by a monotone cubic (PCHIP) onto a uniform grid before use, so that the
knee where an output transistor leaves saturation is not cut by a chord.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

HALF = 0.5  # the share of the settled change that marks a table's reference time


class SourceError(Exception):
    pass


@dataclass(frozen=True)
class CurrentTable:
    """current_a[level][time]: the current (A) that the output delivers into its pin held at levels_v[level],
    at times_s[time] from the related pin's 50% point."""

    times_s: tuple[float, ...]
    levels_v: tuple[float, ...]
    current_a: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        times, levels, current = np.asarray(self.times_s, float), np.asarray(self.levels_v, float), np.asarray(self.current_a, float)
        if times.ndim != 1 or len(times) < 2 or levels.ndim != 1 or len(levels) < 2:
            raise SourceError("a current table needs two or more times and two or more levels")
        if current.shape != (len(levels), len(times)):
            raise SourceError(f"a current table of {len(levels)} levels x {len(times)} times holds {current.shape}")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels)) and np.all(np.isfinite(current))):
            raise SourceError("a current table holds a value that is not finite")
        if np.any(np.diff(times) <= 0) or np.any(np.diff(levels) <= 0):
            raise SourceError("a current table's times and levels must rise")
        object.__setattr__(self, "_times", times)
        object.__setattr__(self, "_levels", levels)
        object.__setattr__(self, "_current", current)

    @property
    def span_v(self) -> tuple[float, float]:
        return self.levels_v[0], self.levels_v[-1]

    def column(self, t_s: float) -> np.ndarray:
        """The current at every level at time t_s, the time clamped into the table."""
        times = self._times
        if t_s <= times[0]:
            return self._current[:, 0]
        if t_s >= times[-1]:
            return self._current[:, -1]
        k = bisect.bisect_right(self.times_s, t_s) - 1
        u = (t_s - times[k]) / (times[k + 1] - times[k])
        return (1 - u) * self._current[:, k] + u * self._current[:, k + 1]

    def piece(self, column: np.ndarray, v: float) -> tuple[float, float, int]:
        """(current, dI/dV, interval) of a column at v: linear between levels, extrapolated from the edge
        interval outside them."""
        j = min(max(bisect.bisect_right(self.levels_v, v) - 1, 0), len(self.levels_v) - 2)
        slope = (column[j + 1] - column[j]) / (self._levels[j + 1] - self._levels[j])
        return float(column[j] + slope * (v - self._levels[j])), float(slope), j

    def at(self, t_s: float, v: float) -> tuple[float, float]:
        current, slope, _ = self.piece(self.column(t_s), v)
        return current, slope

    def refined(self, step_v: float) -> "CurrentTable":
        """The table on a uniform grid of step_v that holds every measured level, each time's currents
        interpolated by a monotone cubic through the measured levels (the measured points unchanged)."""
        levels = self._levels
        count = (levels[-1] - levels[0]) / step_v if step_v > 0 else math.nan
        if not (math.isfinite(count) and count >= 1):
            raise SourceError(f"refining a table of span {levels[0]:.4g} to {levels[-1]:.4g} V on steps of {step_v} V")
        fine = levels[0] + step_v * np.arange(round(count) + 1)
        at = np.round((levels - levels[0]) / step_v).astype(int)
        if abs(fine[-1] - levels[-1]) > 1e-9 or np.any(np.abs(fine[at] - levels) > 1e-9):
            raise SourceError(f"the measured levels are not all on a grid of {step_v:.4g} V")
        current = PchipInterpolator(levels, self._current, axis=0)(fine)
        current[at] = self._current
        fine[at] = levels
        return CurrentTable(self.times_s, tuple(float(v) for v in fine), tuple(tuple(float(i) for i in row) for row in current))

    def reference_s(self, level_v: float) -> float:
        """The first time at which the current at level_v has made half of its change from the first time to
        the last: the anchor of the time-shift interpolation."""
        current = np.array([self.piece(self._current[:, k], level_v)[0] for k in range(len(self.times_s))])
        change = current[-1] - current[0]
        if change == 0:
            raise SourceError(f"the current at {level_v:.4g} V never moves: no reference time")
        share = (current - current[0]) / change
        k = int(np.argmax(share >= HALF))
        if k == 0:
            return self.times_s[0]
        u = (HALF - share[k - 1]) / (share[k] - share[k - 1])
        return float(self._times[k - 1] + u * (self._times[k] - self._times[k - 1]))


def time_shift(table_a: CurrentTable, table_b: CurrentTable, weight: float, level_v: float) -> CurrentTable:
    """The table between two tabulated transitions, at `weight` from a (0) to b (1): each table shifted in time
    so that its reference time (at level_v, the output's starting level) falls on the blend of the two, and
    the currents blended with the same weights, on the union of both shifted time grids."""
    if not 0 <= weight <= 1:
        raise SourceError(f"time-shift weight {weight} outside 0 to 1")
    if table_a.levels_v != table_b.levels_v:
        raise SourceError("time-shift interpolation needs the same levels in both tables")
    ref_a, ref_b = table_a.reference_s(level_v), table_b.reference_s(level_v)
    ref = (1 - weight) * ref_a + weight * ref_b
    shift_a, shift_b = ref - ref_a, ref - ref_b
    times = np.union1d(np.asarray(table_a.times_s) + shift_a, np.asarray(table_b.times_s) + shift_b)
    current = np.array([(1 - weight) * table_a.column(t - shift_a) + weight * table_b.column(t - shift_b) for t in times]).T
    return CurrentTable(tuple(float(t) for t in times), table_a.levels_v, tuple(tuple(float(i) for i in row) for row in current))


@dataclass(frozen=True)
class TransitionTables:
    """One arc's output edge: a table at each tabulated related-pin transition (s, rising), and the level
    that the output starts from (the anchor of the time shift)."""

    transitions_s: tuple[float, ...]
    tables: tuple[CurrentTable, ...]
    start_level_v: float

    def at(self, transition_s: float, where: str = "") -> CurrentTable:
        transitions = self.transitions_s
        if not (transitions[0] * (1 - 1e-9) <= transition_s <= transitions[-1] * (1 + 1e-9)):
            raise SourceError(f"{where}: related-pin transition {transition_s * 1e12:.4g} ps outside the tables' "
                              f"{transitions[0] * 1e12:.4g} to {transitions[-1] * 1e12:.4g} ps")
        for value, table in zip(transitions, self.tables):
            if math.isclose(value, transition_s, rel_tol=1e-9):
                return table
        k = min(bisect.bisect_right(transitions, transition_s) - 1, len(transitions) - 2)
        weight = (transition_s - transitions[k]) / (transitions[k + 1] - transitions[k])
        return time_shift(self.tables[k], self.tables[k + 1], weight, self.start_level_v)


@dataclass(frozen=True)
class TableSource:
    """A current-source driver on a pin: the table's times count from event_s, the related pin's 50% point
    in the network's time."""

    node: str
    table: CurrentTable
    event_s: float = 0.0

    @property
    def starts_s(self) -> float:
        return self.event_s + self.table.times_s[0]

    @property
    def moving_until_s(self) -> float:
        return self.event_s + self.table.times_s[-1]

    @property
    def span_v(self) -> tuple[float, float]:
        return self.table.span_v

    def current(self, t_s: float, v: float) -> tuple[float, float]:
        return self.table.at(t_s - self.event_s, v)

    def settled_piece(self, v: float) -> tuple[float, float, float, float]:
        """(i0, g, lo, hi): after moving_until_s the current is i0 + g V for lo <= V <= hi (a level interval;
        the edge intervals reach to infinity, the linear extrapolation)."""
        column = self.table.column(math.inf)
        _, slope, j = self.table.piece(column, v)
        levels = self.table.levels_v
        lo = -math.inf if j == 0 else levels[j]
        hi = math.inf if j == len(levels) - 2 else levels[j + 1]
        return float(column[j] - slope * levels[j]), slope, lo, hi


@dataclass(frozen=True)
class RampSource:
    """The paper's driver: a source ramping from v_from to v_to between t0_s and t0_s + tau_s behind r_ohm,
    delivering (V_s(t) - V) / R into the pin. Its span is unbounded."""

    node: str
    r_ohm: float
    v_from: float
    v_to: float
    t0_s: float
    tau_s: float

    def __post_init__(self):
        if not (self.r_ohm > 0 and self.tau_s >= 0 and math.isfinite(self.t0_s)):
            raise SourceError(f"ramp source on {self.node}: R {self.r_ohm} ohm, tau {self.tau_s} s")

    @property
    def starts_s(self) -> float:
        return self.t0_s

    @property
    def moving_until_s(self) -> float:
        return self.t0_s + self.tau_s

    span_v = (-math.inf, math.inf)

    def voltage(self, t_s: float) -> float:
        if t_s <= self.t0_s:
            return self.v_from
        if t_s >= self.t0_s + self.tau_s:
            return self.v_to
        return self.v_from + (self.v_to - self.v_from) * (t_s - self.t0_s) / self.tau_s

    def current(self, t_s: float, v: float) -> tuple[float, float]:
        return (self.voltage(t_s) - v) / self.r_ohm, -1 / self.r_ohm

    def settled_piece(self, v: float) -> tuple[float, float, float, float]:
        return self.v_to / self.r_ohm, -1 / self.r_ohm, -math.inf, math.inf
