"""The waveforms of a route: its lines and receivers as a linear RC network, stepped in time with the sources
of knetra/line/sources.py at its pins (architecture, section 5, "Current-source driver")."""
from __future__ import annotations

import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
from scipy.optimize import brentq, minimize_scalar

from .sources import RampSource, TableSource

GROUND = "0"
H_FINE_S = 1e-12
NEWTON_ITERATIONS = 20  # a count, per operating point or fine step
NEWTON_TOLERANCE_V = 1e-9  # a full Newton step under this ends the iterations
HALVINGS = 20  # a count, per Newton iteration
FINE_STEPS = 100_000  # a count
COARSE_STEPS = 2_000  # a count
SETTLE_V = 1e-5  # every node this close to its final value, for good, ends the run
LEAD_STEPS = 10  # fine steps before the earliest source starts
SUBSAMPLES = 16  # exact samples kept in each coarse step
PIECE_SLACK_V = 1e-9  # a pin leaves its settled piece only this far past the piece's edge
LANDING = 1e-6  # a step that would stop within this share of h short of a breakpoint lands on it
SINGULAR = 1e12  # condition number of the operating point's Jacobian taken as singular


class NetworkError(Exception):
    pass


def in_ps(t_s: float) -> str:
    return f"{t_s * 1e12:.6g} ps"


@dataclass(frozen=True)
class Circuit:
    """A linear network to ground (implied): conductance g_s (S) and capacitance c_f (F), n x n over
    `nodes`. `name` is the route or case that every error names."""

    name: str
    nodes: tuple[str, ...]
    g_s: np.ndarray
    c_f: np.ndarray

    def __post_init__(self):
        n = len(self.nodes)
        if not n or len(set(self.nodes)) != n or GROUND in self.nodes:
            raise NetworkError(f"{self.name}: nodes must be one or more, distinct and not ground ({GROUND})")
        g, c = np.array(self.g_s, dtype=float), np.array(self.c_f, dtype=float)
        for label, matrix in (("G", g), ("C", c)):
            if matrix.shape != (n, n):
                raise NetworkError(f"{self.name}: {label} is {matrix.shape} for {n} nodes")
            if not np.all(np.isfinite(matrix)):
                raise NetworkError(f"{self.name}: {label} holds a value that is not finite")
            if not np.allclose(matrix, matrix.T, rtol=1e-12, atol=0):
                raise NetworkError(f"{self.name}: {label} is not symmetric")
        bare = [node for node, cap in zip(self.nodes, np.diag(c)) if not cap > 0]
        if bare:
            raise NetworkError(f"{self.name}: no capacitance at node {', '.join(bare)}")
        # scaled to a unit diagonal, C is positive definite when no Cholesky pivot comes near 0
        scale = 1 / np.sqrt(np.diag(c))
        scaled = c * np.outer(scale, scale)
        try:
            pivot = np.min(np.diag(scipy.linalg.cholesky(scaled, lower=True, check_finite=False)))
        except np.linalg.LinAlgError:
            pivot = 0.0
        if pivot ** 2 < 1e-12:
            weak = np.abs(np.linalg.eigh(scaled)[1][:, 0])
            floating = [node for node, w in zip(self.nodes, weak) if w > 0.1 * weak.max()]
            raise NetworkError(f"{self.name}: C is not positive definite: no capacitance to ground from "
                               f"{', '.join(floating)}")
        object.__setattr__(self, "g_s", g)
        object.__setattr__(self, "c_f", c)
        object.__setattr__(self, "_index", {node: at for at, node in enumerate(self.nodes)})

    def index(self, node: str) -> int:
        if node not in self._index:
            raise NetworkError(f"{self.name}: unknown node {node}")
        return self._index[node]


def build(name: str, nodes: Sequence[str], resistors: Sequence[tuple[str, str, float]],
          capacitors: Sequence[tuple[str, str, float]]) -> Circuit:
    """A circuit from resistors (node a, node b or ground "0", ohm) and capacitors (node a, node b or ground,
    F); a capacitor between two nodes is a coupling capacitor."""
    index = {node: at for at, node in enumerate(nodes)}
    n = len(nodes)
    g, c = np.zeros((n, n)), np.zeros((n, n))

    def place(matrix, label, a, b, value):
        ends = []
        for node in (a, b):
            if node != GROUND and node not in index:
                raise NetworkError(f"{name}: {label} {a}-{b} names an unknown node {node}")
            ends.append(None if node == GROUND else index[node])
        if a == b:
            raise NetworkError(f"{name}: {label} {a}-{b} joins a node to itself")
        for one in ends:
            if one is not None:
                matrix[one, one] += value
        if None not in ends:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value

    for a, b, ohm in resistors:
        if not (ohm > 0 and math.isfinite(ohm)):
            raise NetworkError(f"{name}: resistor {a}-{b} of {ohm} ohm")
        place(g, "resistor", a, b, 1 / ohm)
    for a, b, farad in capacitors:
        if not (farad >= 0 and math.isfinite(farad)):
            raise NetworkError(f"{name}: capacitor {a}-{b} of {farad} F")
        place(c, "capacitor", a, b, farad)
    return Circuit(name, tuple(nodes), g, c)


def solve_small(matrix: np.ndarray, rhs: np.ndarray) -> np.ndarray:
    """matrix^-1 rhs, NaN when singular; one or two pins in closed form, where np.linalg.solve would cost more
    than the rest of a fine step."""
    if len(rhs) == 1:
        return rhs / matrix[0, 0] if matrix[0, 0] else np.full(1, math.nan)
    if len(rhs) == 2:
        (a, b), (c, d) = matrix
        determinant = a * d - b * c
        if not determinant:
            return np.full(2, math.nan)
        return np.array([d * rhs[0] - b * rhs[1], a * rhs[1] - c * rhs[0]]) / determinant
    try:
        return np.linalg.solve(matrix, rhs)
    except np.linalg.LinAlgError:
        return np.full(len(rhs), math.nan)


def breakpoints_s(source) -> list[float]:
    if isinstance(source, TableSource):
        return [source.event_s + t for t in source.table.times_s]
    if isinstance(source, RampSource):
        return [source.t0_s, source.t0_s + source.tau_s]
    raise NetworkError(f"a source of type {type(source).__name__} on {source.node} has no breakpoints")


@dataclass(frozen=True)
class Mode:
    """The exact form of the network with every source on one affine piece: C dv/dt = b - G' v, with
    G' Phi = C Phi diag(rates) and Phi' C Phi = 1; x = Phi' C v."""

    rates: np.ndarray  # 1/s
    shapes: np.ndarray  # Phi
    forcing: np.ndarray  # Phi' b

    def advance(self, x0: np.ndarray, tau_s: np.ndarray) -> np.ndarray:
        """Modal state at each tau after x0 (n x len(tau)): x0 exp(-r tau) + forcing (1 - exp(-r tau)) / r."""
        z = -np.outer(self.rates, tau_s)
        with np.errstate(over="ignore", invalid="ignore"):
            share = np.expm1(z) / np.where(z == 0, 1.0, z)
            share[z == 0] = 1.0
            return x0[:, None] * np.exp(z) + self.forcing[:, None] * (tau_s[None, :] * share)


@dataclass(frozen=True)
class Segment:
    start_s: float
    x0: np.ndarray
    mode: Mode

    def value(self, node: int, t_s: float) -> float:
        return float(self.mode.shapes[node] @ self.mode.advance(self.x0, np.array([t_s - self.start_s]))[:, 0])


@dataclass(frozen=True)
class Solution:
    """Samples of every node: each fine step, and SUBSAMPLES exact points in each coarse step.
    newton_worst is the most Newton iterations any solve needed (an operating point or a fine step)."""

    circuit: Circuit
    times_s: np.ndarray
    voltages_v: np.ndarray  # node x time
    settled: bool
    newton_worst: int
    fine_steps: int
    coarse_steps: int
    segments: tuple[Segment, ...] = field(repr=False)
    owner: np.ndarray = field(repr=False)  # the segment of each interval between samples, -1 for a fine step

    def wave(self, node: str) -> np.ndarray:
        return self.voltages_v[self.circuit.index(node)]

    def voltage(self, node: str, t_s: float) -> float:
        """Exact on a coarse step, linear between fine steps."""
        if not self.times_s[0] <= t_s <= self.times_s[-1]:
            raise NetworkError(f"{self.circuit.name}: {in_ps(t_s)} outside the run, {in_ps(self.times_s[0])} to "
                               f"{in_ps(self.times_s[-1])}")
        k = self.circuit.index(node)
        at = min(max(int(np.searchsorted(self.times_s, t_s)) - 1, 0), len(self.times_s) - 2)
        if self.owner[at] >= 0:
            return self.segments[self.owner[at]].value(k, t_s)
        (a, b), (va, vb) = self.times_s[at:at + 2], self.voltages_v[k, at:at + 2]
        return float(va + (vb - va) * (t_s - a) / (b - a))

    def crossings(self, node: str, level_v: float, edge: str) -> list[float]:
        """Every time the node passes level_v in the sense of edge ("rise" or "fall"), in order."""
        if edge not in ("rise", "fall"):
            raise NetworkError(f"{self.circuit.name}: edge {edge!r} is neither rise nor fall")
        k = self.circuit.index(node)
        values = self.voltages_v[k]
        beyond = values >= level_v if edge == "rise" else values <= level_v
        found = []
        for at in np.nonzero(~beyond[:-1] & beyond[1:])[0]:
            (a, b), (va, vb) = self.times_s[at:at + 2], values[at:at + 2]
            t = a + (level_v - va) * (b - a) / (vb - va)
            if self.owner[at] >= 0:
                segment = self.segments[self.owner[at]]
                fa, fb = segment.value(k, a) - level_v, segment.value(k, b) - level_v
                if fa * fb <= 0:
                    t = brentq(lambda s: segment.value(k, s) - level_v, a, b, xtol=1e-21, rtol=1e-14)
            found.append(float(t))
        return found

    def delay_and_slew(self, node: str, edge: str, vdd_v: float, event_s: float,
                       which: str = "last") -> tuple[float, float]:
        """(50% point from event_s, 20-80% slew) by the rule of knetra/line/response.py: `which` picks the last
        50% crossing (a max) or the first (a min); the slew takes the last 20% crossing before that point and
        the last 80% crossing after it (for a min, the first of each). A falling edge crosses 80% VDD first."""
        name = self.circuit.name
        if which not in ("last", "first"):
            raise NetworkError(f"{name}: which {which!r} is neither last nor first")
        if not self.settled:
            raise NetworkError(f"{name}: the run stopped at {in_ps(self.times_s[-1])} before {node} settled")
        first_v, second_v = (0.2 * vdd_v, 0.8 * vdd_v) if edge == "rise" else (0.8 * vdd_v, 0.2 * vdd_v)
        halves = self.crossings(node, 0.5 * vdd_v, edge)
        if not halves:
            raise NetworkError(f"{name}: {node} never {'rises' if edge == 'rise' else 'falls'} through "
                               f"{0.5 * vdd_v:.4g} V")
        half = halves[-1] if which == "last" else halves[0]
        low = [t for t in self.crossings(node, first_v, edge) if t <= half]
        high = [t for t in self.crossings(node, second_v, edge) if t >= half]
        if not low or not high:
            raise NetworkError(f"{name}: {node} has no 20% or 80% crossing around its 50% point")
        return half - event_s, (high[0] if which == "first" else high[-1]) - (low[-1] if which == "last" else low[0])

    def extreme(self, node: str) -> tuple[float, float]:
        """(least, greatest) voltage of the run: the samples, refined with the exact form on the coarse steps
        beside the extreme samples."""
        k = self.circuit.index(node)
        values = self.voltages_v[k]
        result = []
        for sign, at in ((1.0, int(np.argmin(values))), (-1.0, int(np.argmax(values)))):
            best = sign * values[at]
            for interval in (at - 1, at):
                if 0 <= interval < len(self.owner) and self.owner[interval] >= 0:
                    segment = self.segments[self.owner[interval]]
                    a, b = self.times_s[interval], self.times_s[interval + 1]
                    found = minimize_scalar(lambda t: sign * segment.value(k, t), bounds=(a, b), method="bounded",
                                            options={"xatol": 1e-21 + 1e-12 * (b - a)})
                    best = min(best, float(found.fun))
            result.append(float(sign * best))
        return result[0], result[1]


class Run:
    """One solve: the circuit's matrices, the sources on their pins, the samples so far and the counts."""

    def __init__(self, circuit, sources, h_fine_s, settle_v, newton_limit, fine_step_limit, coarse_step_limit,
                 stop_s):
        self.circuit, self.name = circuit, circuit.name
        self.sources = tuple(sources)
        if not self.sources:
            raise NetworkError(f"{self.name}: no source drives the network")
        if not (h_fine_s > 0 and math.isfinite(h_fine_s)) or not settle_v > 0:
            raise NetworkError(f"{self.name}: fine step {h_fine_s} s and settle tolerance {settle_v} V must be above 0")
        self.h, self.settle_v, self.newton_limit = h_fine_s, settle_v, newton_limit
        self.fine_step_limit, self.coarse_step_limit, self.stop_s = fine_step_limit, coarse_step_limit, stop_s
        self.g, self.c = circuit.g_s, circuit.c_f
        n = len(circuit.nodes)
        self.pins = tuple(dict.fromkeys(source.node for source in self.sources))
        self.pin_nodes = np.array([circuit.index(pin) for pin in self.pins])
        self.source_pin = [self.pins.index(source.node) for source in self.sources]
        self.source_nodes = [int(self.pin_nodes[k]) for k in self.source_pin]
        self.inject = np.zeros((n, len(self.pins)))
        self.inject[self.pin_nodes, np.arange(len(self.pins))] = 1.0
        self.cache, self.rests = {}, {}
        self.reduce = np.linalg.inv(scipy.linalg.cholesky(self.c, lower=True))  # L^-1, C = L L'
        self.unit = np.eye(len(self.pins))
        self.newton_worst = self.fine_steps = self.coarse_steps = 0
        self.times, self.samples, self.owner, self.segments = [], [], [], []

    def currents(self, t_s: float, pin_v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        current, slope = np.zeros(len(self.pins)), np.zeros(len(self.pins))
        for source, k in zip(self.sources, self.source_pin):
            i, g = source.current(t_s, pin_v[k])
            if not (math.isfinite(i) and math.isfinite(g)):
                raise NetworkError(f"{self.name}: the current of pin {source.node} at {in_ps(t_s)} is not finite")
            current[k] += i
            slope[k] += g
        return current, slope

    def check(self, t_s: float, v: np.ndarray):
        if not math.isfinite(v.sum()):
            raise NetworkError(f"{self.name}: a node voltage at {in_ps(t_s)} is not finite")
        for source, node in zip(self.sources, self.source_nodes):
            lo, hi = source.span_v
            if not lo <= v[node] <= hi:
                raise NetworkError(f"{self.name}: pin {source.node} at {v[node]:.6g} V at {in_ps(t_s)}, outside its "
                                   f"span {lo:.4g} to {hi:.4g} V")

    def record(self, t_s: float, v: np.ndarray, owner: int = -1):
        self.check(t_s, v)
        if self.times:
            self.owner.append(owner)
        self.times.append(t_s)
        self.samples.append(v)

    def newton(self, what: str, t_s: float, x: np.ndarray, evaluate, nodes: np.ndarray):
        """Damped Newton on evaluate(x) -> (residual, jacobian, currents, slopes): a step that does not lower
        the largest residual is halved, up to HALVINGS times. Returns (x, currents and slopes at the last point
        evaluated, the last step); converged once a full step is under NEWTON_TOLERANCE_V."""
        residual, jacobian, current, slope = evaluate(x)
        for iteration in range(1, self.newton_limit + 1):
            step = solve_small(jacobian, -residual)
            if not math.isfinite(step.sum()):
                raise NetworkError(f"{self.name}: {what} at {in_ps(t_s)}: a singular Jacobian")
            if abs(step).max() <= NEWTON_TOLERANCE_V:
                self.newton_worst = max(self.newton_worst, iteration)
                return x + step, current, slope, step
            size = abs(residual).max()
            for _ in range(HALVINGS):
                result = evaluate(x + step)
                if abs(result[0]).max() < size:
                    break
                step = step / 2
            x = x + step
            residual, jacobian, current, slope = result
        worst = self.circuit.nodes[int(nodes[int(np.argmax(np.abs(step)))])]
        raise NetworkError(f"{self.name}: {what} at {in_ps(t_s)} did not converge in {self.newton_limit} Newton "
                           f"iterations (pin {worst})")

    def operating_point(self, t_s: float, v: np.ndarray) -> np.ndarray:
        """G v = the sources' currents at t_s, capacitors open."""

        def evaluate(x):
            current, slope = self.currents(t_s, x[self.pin_nodes])
            jacobian = self.g.copy()
            jacobian[self.pin_nodes, self.pin_nodes] -= slope
            residual = self.g @ x
            residual[self.pin_nodes] -= current
            return residual, jacobian, current, slope

        jacobian = evaluate(v)[1]
        if np.linalg.cond(jacobian) > SINGULAR:
            weak = np.abs(np.linalg.svd(jacobian)[2][-1])
            floating = [node for node, w in zip(self.circuit.nodes, weak) if w > 0.1 * weak.max()]
            raise NetworkError(f"{self.name}: no operating point at {in_ps(t_s)}: no DC path to ground from "
                               f"{', '.join(floating)}")
        return self.newton("the operating point", t_s, v, evaluate, np.arange(len(v)))[0]

    def matrices(self, h_s: float):
        """(A^-1 (C/h - G/2), A^-1 restricted to the pin columns / 2, its pin rows) for A = C/h + G/2."""
        if h_s not in self.cache:
            # The inverse is taken from the LU factors rather than with lu_solve over n columns: with a
            # multi-threaded OpenBLAS, scipy's multi-column solve of a matrix this small takes milliseconds.
            lu, pivots = scipy.linalg.lu_factor(self.c / h_s + self.g / 2, check_finite=False)
            inverse, info = scipy.linalg.lapack.dgetri(lu, pivots)
            if info:
                raise NetworkError(f"{self.name}: C/h + G/2 is singular at a step of {in_ps(h_s)}")
            columns = inverse[:, self.pin_nodes] / 2
            self.cache[h_s] = (inverse @ (self.c / h_s - self.g / 2), columns, columns[self.pin_nodes])
        return self.cache[h_s]

    def fine_step(self, t1_s: float, h_s: float, v: np.ndarray, current0: np.ndarray):
        propagate, columns, pin_columns = self.matrices(h_s)
        w = propagate @ v + columns @ current0
        w_pin = w[self.pin_nodes]
        unit = self.unit

        def evaluate(pin_v):
            current, slope = self.currents(t1_s, pin_v)
            return pin_v - w_pin - pin_columns @ current, unit - pin_columns * slope, current, slope

        _, current, slope, step = self.newton("a fine step", t1_s, w_pin + pin_columns @ current0, evaluate,
                                              self.pin_nodes)
        current = current + slope * step
        return w + columns @ current, current

    def fine(self, t_s: float, v: np.ndarray, until_s: float, settling: bool = False):
        """Trapezoidal steps to until_s, landing on every breakpoint; settling, on until the network is at rest.
        Returns (time, state, settled)."""
        marks = sorted({b for source in self.sources for b in breakpoints_s(source) if t_s < b <= until_s})
        at = 0
        current = self.currents(np.nextafter(t_s, math.inf), v[self.pin_nodes])[0]
        while True:
            if t_s >= until_s and (not settling or self.at_rest(v)):
                return t_s, v, settling
            h = self.h
            if at < len(marks) and t_s + h * (1 + LANDING) >= marks[at]:
                h, t1 = marks[at] - t_s, marks[at]
                at += 1
            else:
                t1 = t_s + h
            if self.stop_s is not None and t1 >= self.stop_s:
                h, t1 = self.stop_s - t_s, self.stop_s
            self.fine_steps += 1
            if self.fine_steps > self.fine_step_limit:
                raise NetworkError(f"{self.name}: more than {self.fine_step_limit} fine steps at {in_ps(t_s)}")
            v, current = self.fine_step(t1, h, v, current)
            t_s = t1
            self.record(t_s, v)
            if self.stop_s is not None and t_s >= self.stop_s:
                return t_s, v, False
            if at and marks[at - 1] == t_s:
                # a step source jumps at its breakpoint: the next step starts from its current on the right
                current = self.currents(np.nextafter(t_s, math.inf), v[self.pin_nodes])[0]

    def affine(self, pieces) -> tuple[np.ndarray, np.ndarray]:
        """(G', b): the network with every source on its piece, C dv/dt = b - G' v."""
        g, b = self.g.copy(), np.zeros(len(self.circuit.nodes))
        for (i0, slope, _, _), node in zip(pieces, self.source_nodes):
            g[node, node] -= slope
            b[node] += i0
        return g, b

    def at_rest(self, v: np.ndarray) -> bool:
        """Every node within the settle tolerance of the equilibrium of the sources' settled pieces at their
        pins, that equilibrium stable (G' positive definite) and inside the pieces to the same tolerance (a
        driver's final level is often a table level, the edge of two pieces)."""
        pieces = tuple(source.settled_piece(v[node]) for source, node in zip(self.sources, self.source_nodes))
        if pieces not in self.rests:
            g, b = self.affine(pieces)
            try:
                self.rests[pieces] = scipy.linalg.cho_solve(scipy.linalg.cho_factor(g), b)
            except np.linalg.LinAlgError:
                self.rests[pieces] = None
        rest = self.rests[pieces]
        return (rest is not None and abs(v - rest).max() <= self.settle_v
                and all(lo - self.settle_v <= rest[node] <= hi + self.settle_v
                        for (_, _, lo, hi), node in zip(pieces, self.source_nodes)))

    def mode(self, pieces) -> Mode:
        # A piece whose current rises with V (a negative resistance) can make G' indefinite. The exact form
        # needs only C positive definite, so it still holds (a growing mode) and is followed until the pin leaves
        # its piece or its span; such a piece never settles.
        g, b = self.affine(pieces)
        # G' v = r C v as a standard problem in L^-1 G' L^-T: scipy's generalised eigh, like a multi-column
        # solve, takes milliseconds at this size with a multi-threaded OpenBLAS
        reduced = self.reduce @ g @ self.reduce.T
        rates, vectors = scipy.linalg.eigh((reduced + reduced.T) / 2, check_finite=False)
        shapes = self.reduce.T @ vectors
        return Mode(rates, shapes, shapes.T @ b)

    def coarse(self, t_s: float, v: np.ndarray) -> bool:
        """Exact propagation on each source's settled piece in doubling steps until settled. Returns settled."""
        pieces = [source.settled_piece(v[node]) for source, node in zip(self.sources, self.source_nodes)]
        mode = self.mode(pieces)
        x = mode.shapes.T @ (self.c @ v)
        span = self.h
        fractions = np.arange(1, SUBSAMPLES + 1) / SUBSAMPLES
        while True:
            if self.stop_s is not None and t_s >= self.stop_s:
                return False
            self.coarse_steps += 1
            if self.coarse_steps > self.coarse_step_limit:
                raise NetworkError(f"{self.name}: more than {self.coarse_step_limit} coarse steps at {in_ps(t_s)}")
            length = span if self.stop_s is None else min(span, self.stop_s - t_s)
            tau = length * fractions
            states = mode.advance(x, tau)
            with np.errstate(invalid="ignore", over="ignore"):
                voltages = mode.shapes @ states
            # the first sample past a piece's edge, and the source whose pin reaches it first
            leave = None
            for k, ((_, _, lo, hi), node) in enumerate(zip(pieces, self.source_nodes)):
                out = (voltages[node] > hi + PIECE_SLACK_V) | (voltages[node] < lo - PIECE_SLACK_V)
                if out.any():
                    j = int(np.argmax(out))
                    edge_v = hi + PIECE_SLACK_V if voltages[node, j] > hi else lo - PIECE_SLACK_V
                    a = tau[j - 1] if j else 0.0
                    row = mode.shapes[node]
                    past = lambda s: float(row @ mode.advance(x, np.array([s]))[:, 0]) - edge_v
                    # a pin that entered this piece a rounding error past its far edge leaves it at once
                    if (past(a) >= 0) == (past(tau[j]) >= 0):
                        cross = a
                    else:
                        cross = brentq(past, a, tau[j], xtol=1e-22, rtol=1e-15)
                    if leave is None or cross < leave[0]:
                        leave = (cross, k, edge_v > hi)
            if leave is not None:
                cross, k, upward = leave
                keep = tau < cross
                tau = np.append(tau[keep], cross)
                states = np.column_stack([states[:, keep], mode.advance(x, np.array([cross]))])
                voltages = mode.shapes @ states
            if tau[-1] > 0:
                segment = len(self.segments)
                self.segments.append(Segment(t_s, x, mode))
                for offset, column in zip(tau, voltages.T):
                    if offset > 0:
                        self.record(t_s + offset, column, segment)
                t_s, x, v = t_s + tau[-1], states[:, -1], voltages[:, -1]
            if leave is not None:
                lo, hi = pieces[k][2:]
                pieces[k] = self.sources[k].settled_piece(np.nextafter(hi, math.inf) if upward
                                                          else np.nextafter(lo, -math.inf))
                mode = self.mode(pieces)
                x = mode.shapes.T @ (self.c @ v)
                continue
            # every mode decaying, and the sum of their magnitudes under the tolerance at every node: settled
            if np.all(mode.rates > 0):
                distance = np.abs(mode.shapes) @ np.abs(x - mode.forcing / mode.rates)
                if np.max(distance) <= self.settle_v:
                    return True
            span *= 2


def solve(circuit: Circuit, sources: Sequence, h_fine_s: float = H_FINE_S, settle_v: float = SETTLE_V,
          newton_limit: int = NEWTON_ITERATIONS, fine_step_limit: int = FINE_STEPS,
          coarse_step_limit: int = COARSE_STEPS, exact: bool = True, initial_v: Mapping[str, float] | None = None,
          stop_s: float | None = None) -> Solution:
    """The network's waveforms from LEAD_STEPS fine steps before the earliest source starts until every node
    has settled: trapezoidal steps of h_fine_s, landing on every breakpoint, while a source's current moves;
    then exact propagation with each source on the affine piece of its settled characteristic at its pin,
    in doubling steps, re-pieced where a pin reaches a piece's edge. The start is the operating point, or
    initial_v (every node) when given; stop_s ends the run there, unsettled. exact=False steps finely all the
    way, until every node is within settle_v of the equilibrium of the sources' settled pieces."""
    run = Run(circuit, sources, h_fine_s, settle_v, newton_limit, fine_step_limit, coarse_step_limit, stop_s)
    start = min(source.starts_s for source in run.sources) - LEAD_STEPS * h_fine_s
    moving_until = max(source.moving_until_s for source in run.sources)
    if not (math.isfinite(start) and math.isfinite(moving_until)):
        raise NetworkError(f"{circuit.name}: a source's times are not finite")
    if stop_s is not None and not stop_s > start:
        raise NetworkError(f"{circuit.name}: stop at {in_ps(stop_s)} is not after the start at {in_ps(start)}")

    # start
    if initial_v is None:
        v = run.operating_point(start, np.zeros(len(circuit.nodes)))
    else:
        unknown = sorted(set(initial_v) - set(circuit.nodes))
        missing = [node for node in circuit.nodes if node not in initial_v]
        if unknown or missing:
            raise NetworkError(f"{circuit.name}: initial voltages name unknown nodes {unknown} and miss {missing}")
        v = np.array([float(initial_v[node]) for node in circuit.nodes])
    run.record(start, v)

    # fine, then exact
    t, v, settled = run.fine(start, v, moving_until)
    if stop_s is None or t < stop_s:
        if exact:
            settled = run.coarse(t, v)
        else:
            t, v, settled = run.fine(t, v, moving_until, settling=True)
    return Solution(circuit, np.array(run.times), np.array(run.samples).T, settled, run.newton_worst,
                    run.fine_steps, run.coarse_steps, tuple(run.segments), np.array(run.owner, dtype=int))
