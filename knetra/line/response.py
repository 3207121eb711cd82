"""Closed-form responses of a linear transfer H(s) given by its poles and residues,
H(s) = direct + sum_i r_i / (s - p_i), to a unit step and to a ramp source; the 50% point and the
20-80% slew over the whole settled waveform; and the exact poles and residues of an RC network driven by
a voltage source, node by node.

A ramp starts at t0 and reaches 1 at t0 + tau (tau = 0 is a step). With R(t) the response to a unit ramp
starting at 0 (the integral of the step response), the ramp response is (R(t - t0) - R(t - t0 - tau)) / tau.
Times in seconds. Poles must be simple; two poles closer than POLE_SEPARATION are an error, not a guess.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

POLE_SEPARATION = 1e-9  # relative: closer poles are taken as repeated, which this form does not hold
SETTLED = 1e-6  # a waveform has settled once every exponential has fallen below this share
SAMPLES_PER_DECADE = 60  # time points that bracket the crossings, per decade of time; brentq refines each
MAX_SAMPLES = 200_000  # a count: more points than this to settle is an error


class ResponseError(Exception):
    pass


@dataclass(frozen=True)
class Transfer:
    poles: np.ndarray  # rad/s, real parts negative
    residues: np.ndarray
    direct: float = 0.0

    def __post_init__(self):
        poles, residues = np.asarray(self.poles, dtype=complex), np.asarray(self.residues, dtype=complex)
        if poles.shape != residues.shape or poles.ndim != 1 or not len(poles):
            raise ResponseError("a transfer needs as many residues as poles, one or more")
        if not (np.all(np.isfinite(poles)) and np.all(np.isfinite(residues)) and np.isfinite(self.direct)):
            raise ResponseError("a pole or residue is not finite")
        if np.any(poles.real >= 0):
            raise ResponseError(f"a pole with a non-negative real part: {poles[poles.real >= 0][0]:.4g}")
        gaps = np.abs(poles[:, None] - poles[None, :])
        np.fill_diagonal(gaps, np.inf)
        if np.any(gaps < POLE_SEPARATION * np.abs(poles)[:, None]):
            raise ResponseError("two poles coincide: repeated poles are not held by this form")
        if not np.any(poles.imag) and not np.any(residues.imag):  # an RC network: real arithmetic is faster
            poles, residues = poles.real.copy(), residues.real.copy()
        object.__setattr__(self, "poles", poles)
        object.__setattr__(self, "residues", residues)

    @property
    def dc(self) -> float:
        return float((self.direct - np.sum(self.residues / self.poles)).real)

    def step(self, t) -> np.ndarray:
        """Response to a unit step at 0: H(0) + sum (r_i / p_i) exp(p_i t), and 0 before it."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        value = self.dc + (np.exp(np.outer(np.maximum(t, 0), self.poles)) @ (self.residues / self.poles)).real
        return np.where(t >= 0, value, 0.0)

    def unit_ramp(self, t) -> np.ndarray:
        """Response to a unit-slope ramp starting at 0: H(0) t + sum (r_i / p_i^2) (exp(p_i t) - 1)."""
        t = np.maximum(np.atleast_1d(np.asarray(t, dtype=float)), 0)
        return self.dc * t + ((np.exp(np.outer(t, self.poles)) - 1) @ (self.residues / self.poles ** 2)).real

    def ramp(self, t, t0: float, tau: float) -> np.ndarray:
        """Response to a source that rises from 0 at t0 to 1 at t0 + tau (a step at t0 when tau is 0)."""
        if tau < 0 or not np.isfinite(tau) or not np.isfinite(t0):
            raise ResponseError(f"a ramp needs a finite t0 and tau >= 0 (tau {tau:.4g})")
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if tau == 0:
            return self.step(t - t0)
        return (self.unit_ramp(t - t0) - self.unit_ramp(t - t0 - tau)) / tau

    @property
    def slowest_s(self) -> float:
        return float(1 / np.min(-self.poles.real))

    @property
    def fastest_s(self) -> float:
        return float(1 / np.max(-self.poles.real))


def single_pole(time_constant_s: float) -> Transfer:
    """1 / (1 + s T)."""
    return Transfer(np.array([-1 / time_constant_s]), np.array([1 / time_constant_s]))


@dataclass(frozen=True)
class Waveform:
    """A response sampled from t0 to its settling, with its crossings found between samples."""

    transfer: Transfer
    t0: float
    tau: float
    times: np.ndarray
    values: np.ndarray

    def value(self, t) -> np.ndarray:
        return self.transfer.ramp(t, self.t0, self.tau)

    def crossings(self, level: float, edge: str) -> list[float]:
        """Every time the waveform passes `level` in the sense of `edge`, in order."""
        above = self.values >= level if edge == "rise" else self.values <= level
        found = []
        for at in np.nonzero(~above[:-1] & above[1:])[0]:
            a, b = self.times[at], self.times[at + 1]
            found.append(brentq(lambda t: float(self.value(t)[0]) - level, a, b, xtol=1e-18, rtol=1e-12))
        return found

    def crossing(self, level: float, edge: str, which: str = "last") -> float:
        found = self.crossings(level, edge)
        if not found:
            raise ResponseError(f"the waveform never {'rises' if edge == 'rise' else 'falls'} through {level:.4g}")
        return found[-1] if which == "last" else found[0]

    def dip_after(self, t: float, edge: str) -> float:
        """The lowest value (highest, for a falling edge) after time t: the deepest dip after a crossing."""
        later = self.values[self.times >= t]
        return float(later.min() if edge == "rise" else later.max())


def waveform(transfer: Transfer, t0: float, tau: float) -> Waveform:
    """The ramp response sampled on a log-spaced grid from t0 until every exponential has settled, with
    the ramp's own end among the samples."""
    fast, slow = transfer.fastest_s, transfer.slowest_s
    span = tau + slow * np.log(1 / SETTLED)
    decades = np.log10(span / (fast * 1e-3))
    count = int(SAMPLES_PER_DECADE * decades) + 2
    if count > MAX_SAMPLES:
        raise ResponseError(f"{count} samples to settle exceed {MAX_SAMPLES}")
    offsets = np.concatenate([[0.0], np.geomspace(fast * 1e-3, span, count), [tau]])
    times = t0 + np.unique(offsets)
    return Waveform(transfer, t0, tau, times, transfer.ramp(times, t0, tau))


def delay_and_slew(transfer: Transfer, t0: float, tau: float, which: str = "last") -> tuple[float, float]:
    """(time of the 50% point, 20-80% slew) of the response to a ramp source; a falling source gives the
    mirror of the same waveform, so the same figures. `which` picks the last crossing (a max) or the first
    (a min); the slew takes the last 20% crossing before that 50% point and the last 80% crossing after it
    (for a min, the first of each)."""
    wave = waveform(transfer, t0, tau)
    final = transfer.dc
    half = wave.crossing(0.5 * final, "rise", which)
    low = [t for t in wave.crossings(0.2 * final, "rise") if t <= half]
    high = [t for t in wave.crossings(0.8 * final, "rise") if t >= half]
    if not low or not high:
        raise ResponseError("no 20% or 80% crossing around the 50% point")
    return half, (high[0] if which == "first" else high[-1]) - (low[-1] if which == "last" else low[0])


@dataclass(frozen=True)
class Network:
    """An RC network to ground driven by an ideal voltage source at node 0 ("source"): node names,
    capacitance of each node to ground (F), resistors (node a, node b, ohm)."""

    nodes: tuple[str, ...]  # the first is the source
    caps_f: dict[str, float]
    resistors: tuple[tuple[str, str, float], ...]

    def transfers(self) -> dict[str, Transfer]:
        """The transfer from the source to every other node, exact (a generalised symmetric eigenproblem
        G v = lambda C v, whose eigenvectors give the residues)."""
        inner = [node for node in self.nodes[1:]]
        index = {node: at for at, node in enumerate(inner)}
        n = len(inner)
        g, c, b = np.zeros((n, n)), np.zeros((n, n)), np.zeros(n)
        for a, z, ohm in self.resistors:
            if not (ohm > 0 and np.isfinite(ohm)):
                raise ResponseError(f"resistor {a}-{z} of {ohm} ohm")
            conductance = 1 / ohm
            for one, other in ((a, z), (z, a)):
                if one == self.nodes[0]:
                    continue
                if one not in index:
                    raise ResponseError(f"resistor {a}-{z} names an unknown node {one}")
                g[index[one], index[one]] += conductance
                if other == self.nodes[0]:
                    b[index[one]] += conductance
                else:
                    g[index[one], index[other]] -= conductance
        for node in inner:
            cap = self.caps_f.get(node, 0.0)
            if not (cap > 0 and np.isfinite(cap)):
                raise ResponseError(f"node {node} needs a capacitance to ground above 0 (has {cap})")
            c[index[node], index[node]] = cap
        eigenvalues, vectors = scipy.linalg.eigh(g, c)  # vectors are C-orthonormal
        weights = vectors.T @ b
        return {node: Transfer(-eigenvalues, vectors[index[node]] * weights) for node in inner}


def driver_network(r_driver_ohm: float, c_driver_f: float, load: "Load") -> tuple[Network, str]:
    """(network, far node): source - R_D - pin (C_D and the load's capacitance at the pin) - the load."""
    nodes, caps, resistors = ["source", "pin"], {"pin": c_driver_f + load.c_pin_f}, [("source", "pin", r_driver_ohm)]
    previous = "pin"
    if load.r_series_ohm > 0 and load.r_line_ohm == 0:
        nodes.append("far")
        caps["far"] = load.c_far_f
        resistors.append(("pin", "far", load.r_series_ohm))
        return Network(tuple(nodes), caps, tuple(resistors)), "far"
    for at in range(load.segments if load.r_line_ohm > 0 else 0):
        node = f"n{at + 1}"
        nodes.append(node)
        caps[node] = load.c_line_f / load.segments
        # a via stack ahead of the line joins the first section's resistor: no capacitance lies between them
        resistors.append((previous, node, load.r_line_ohm / load.segments + (load.r_series_ohm if at == 0 else 0.0)))
        previous = node
    caps[previous] += load.c_far_f
    return Network(tuple(nodes), caps, tuple(resistors)), previous


def single_pole_crossing(level: float, a: float) -> float:
    """Time, in time constants T after the ramp starts, at which 1 / (1 + s T) driven by a ramp of a time
    constants reaches `level` (0 < level < 1): on the ramp, x - 1 + exp(-x) = level a; after it,
    1 - (exp(a) - 1) exp(-x) / a = level."""
    if not 0 < level < 1 or a < 0:
        raise ResponseError(f"no crossing of {level} for a ramp of {a} time constants")
    if a < 1e-9:
        return -np.log(1 - level)
    at_end = (a - 1 + np.exp(-a)) / a
    if level <= at_end:
        return brentq(lambda x: x - 1 + np.exp(-x) - level * a, 0.0, a, xtol=1e-15, rtol=1e-13)
    return float(np.log(np.expm1(a) / (a * (1 - level)))) if a < 700 else a + float(np.log(1 / (a * (1 - level))))


@dataclass(frozen=True)
class Load:
    """A load on a driver pin: a lumped load is c_pin_f alone; series R into C is r_series_ohm and c_far_f;
    a line is r_line_ohm and c_line_f in `segments` L-sections (R/n then C/n) with c_far_f at its end, behind
    r_series_ohm where it has one (its via stack). A line names its layer and length."""

    name: str
    c_pin_f: float = 0.0
    r_series_ohm: float = 0.0
    r_line_ohm: float = 0.0
    c_line_f: float = 0.0
    segments: int = 1
    c_far_f: float = 0.0
    layer: str = ""
    length_um: float = 0.0

    @property
    def total_f(self) -> float:
        return self.c_pin_f + self.c_line_f + self.c_far_f

    @property
    def lumped(self) -> bool:
        return self.r_series_ohm == 0 and self.r_line_ohm == 0

    def __post_init__(self):
        values = (self.c_pin_f, self.r_series_ohm, self.r_line_ohm, self.c_line_f, self.c_far_f)
        if any(not np.isfinite(v) or v < 0 for v in values) or self.segments < 1:
            raise ResponseError(f"load {self.name}: a value is negative or not finite")
        if self.r_series_ohm > 0 and self.r_line_ohm == 0 and (self.c_line_f > 0 or self.c_far_f <= 0):
            raise ResponseError(f"load {self.name}: series R without a line drives one far capacitance")
        if self.r_line_ohm > 0 and self.c_line_f <= 0:
            raise ResponseError(f"load {self.name}: a line needs its capacitance")
        if self.lumped and (self.c_line_f or self.c_far_f):
            raise ResponseError(f"load {self.name}: a lumped load is its capacitance at the pin")
