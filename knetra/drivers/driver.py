from __future__ import annotations

import bisect
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize

from ..line.response import Load, ResponseError, delay_and_slew, driver_network, single_pole_crossing
from ..spice.runner import jobs

LN4 = math.log(4)
CEFF_TOLERANCE = 1e-3  # relative move of C_eff that ends the rounds
CEFF_ROUNDS = 12  # a count
BOUND_PCT, BOUND_S = 5.0, 2e-12
SHARE_MIN = 0.3  # R_D at least this share of its cap
C_D_MAX_F = 50e-15


class DriverError(Exception):
    pass


def bound_s(value_s: float) -> float:
    return max(BOUND_PCT / 100 * abs(value_s), BOUND_S)


def worst_over_bound(points: list[tuple[str, float, float]]) -> tuple[float, str, int]:
    """(worst |model - ngspice| / max(5% of ngspice, 2 ps), its point's name, count) over (name, model s,
    ngspice s) points; no point is an error, never a pass."""
    if not points:
        raise DriverError("no point to judge")
    worst, name = -1.0, ""
    for label, model, reference in points:
        if not (math.isfinite(model) and math.isfinite(reference)):
            raise DriverError(f"point {label}: a figure is not finite ({model}, {reference})")
        ratio = abs(model - reference) / bound_s(reference)
        if ratio > worst:
            worst, name = ratio, label
    return worst, name, len(points)


def single_pole_delay_slew(a: float) -> tuple[float, float]:
    """(50% point, 20-80% slew) in time constants of a single pole driven by a ramp of a time constants."""
    return single_pole_crossing(0.5, a), single_pole_crossing(0.8, a) - single_pole_crossing(0.2, a)


def solve_ramp(delay_s: float, slew_s: float, time_constant_s: float, where: str = "") -> tuple[float, float]:
    """(t0, tau) such that the ramp through 1 / (1 + s T) has its 50% point at delay_s and its 20-80% slew
    slew_s. No ramp can be faster than a step: a slew under T ln 4 (R_D above its cap) is an error."""
    if not (delay_s > 0 and slew_s > 0 and time_constant_s > 0):
        raise DriverError(f"{where}: delay {delay_s:.4g} s, slew {slew_s:.4g} s and T {time_constant_s:.4g} s must be positive")
    ratio = slew_s / time_constant_s
    if ratio < LN4 * (1 - 1e-12):
        raise DriverError(f"{where}: R_D above its cap: the slew {slew_s * 1e12:.4g} ps is under ln 4 x R_D (C_D + C) "
                          f"= {LN4 * time_constant_s * 1e12:.4g} ps, so tau would be negative")
    if ratio <= LN4:
        a = 0.0
    else:
        high = ratio / 0.6 + 10
        a = brentq(lambda x: single_pole_delay_slew(x)[1] - ratio, 0.0, high, xtol=1e-14, rtol=1e-12)
    return delay_s - single_pole_delay_slew(a)[0] * time_constant_s, a * time_constant_s


@dataclass
class Table:
    """t0 and tau (s) on index_1 = related-pin transition (s) x index_2 = load (F), values[i][j]. t0 counts
    from the related pin's 50% point; the source ramps from 0 to the full swing in tau (from the full swing
    to 0 for a falling output)."""

    index_1: list[float]
    index_2: list[float]
    t0: list[list[float]]
    tau: list[list[float]]

    def at(self, transition_s: float, load_f: float, where: str = "") -> tuple[float, float]:
        """Bilinear between the grid points; a point outside the grid is an error naming `where`."""
        for value, index, what in ((transition_s, self.index_1, "related-pin transition"), (load_f, self.index_2, "load")):
            if not (index[0] * (1 - 1e-9) <= value <= index[-1] * (1 + 1e-9)):
                raise DriverError(f"{where}: {what} {value:.4g} outside the fit's range {index[0]:.4g} to {index[-1]:.4g}")
        return interpolate(self.index_1, self.index_2, self.t0, transition_s, load_f), interpolate(
            self.index_1, self.index_2, self.tau, transition_s, load_f)


def interpolate(index_1, index_2, values, x, y) -> float:
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def r_cap_ohm(c_driver_f: float, transitions_s: list[float], loads_f: list[float], slews_s: list[list[float]]) -> float:
    """The largest R_D at which tau >= 0 at every table point: min over points of slew / (ln 4 (C_k + C_D))."""
    return min(slews_s[i][k] / (LN4 * (loads_f[k] + c_driver_f)) for i in range(len(transitions_s)) for k in range(len(loads_f)))


def solve_table(r_driver_ohm: float, c_driver_f: float, transitions_s: list[float], loads_f: list[float],
                delays_s: list[list[float]], slews_s: list[list[float]], edge: str = "") -> Table:
    """(t0, tau) at every (transition, lumped load) point from the cell's own delay and slew there."""
    t0 = [[0.0] * len(loads_f) for _ in transitions_s]
    tau = [[0.0] * len(loads_f) for _ in transitions_s]
    for i, transition in enumerate(transitions_s):
        for k, load in enumerate(loads_f):
            where = f"{edge} edge, transition {transition * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
            t0[i][k], tau[i][k] = solve_ramp(delays_s[i][k], slews_s[i][k], r_driver_ohm * (c_driver_f + load), where)
    return Table(list(transitions_s), list(loads_f), t0, tau)


@dataclass
class Prediction:
    pin_delay_s: float
    pin_slew_s: float
    far_delay_s: float
    far_slew_s: float
    c_eff_f: float
    rounds: int
    t0_s: float
    tau_s: float


def predict(r_driver_ohm: float, c_driver_f: float, table: Table, transition_s: float, load: Load,
            rounds: int = CEFF_ROUNDS) -> Prediction:
    """The driver pin's and the far end's 50% point (from the related pin's 50% point) and 20-80% slew.

    C_eff starts at the load's total capacitance. A round reads (t0, tau) at C_eff and applies the rule:
    the charge delivered beyond C_D up to the pin's 50% point, over half the swing (the response is of a
    unit swing). The next C_eff is the rule's value after the first round, then the secant step on
    (rule - C_eff), which settles in a few rounds where plain substitution creeps (a large series R, where
    the rule's slope nears 1). Rounds end when C_eff moves by under 0.1%."""
    network, far = driver_network(r_driver_ohm, c_driver_f, load)
    transfers = network.transfers()

    def rule(c_eff):
        t0, tau = table.at(transition_s, c_eff, load.name)
        pin_t50, _ = delay_and_slew(transfers["pin"], t0, tau)
        charge = sum(network.caps_f[node] * float(transfers[node].ramp(pin_t50, t0, tau)[0]) for node in transfers)
        found = (charge - c_driver_f * 0.5) / 0.5
        if not found > 0:
            raise DriverError(f"load {load.name}: C_eff {found:.4g} F is not positive")
        return found

    before, c_eff = None, load.total_f
    moved = math.inf
    for count in range(1, rounds + 1):
        value = rule(c_eff)
        moved = abs(value - c_eff) / c_eff
        if moved < CEFF_TOLERANCE:
            t0, tau = table.at(transition_s, value, load.name)
            pin = delay_and_slew(transfers["pin"], t0, tau)
            far_figures = delay_and_slew(transfers[far], t0, tau) if far != "pin" else pin
            return Prediction(pin[0], pin[1], far_figures[0], far_figures[1], value, count, t0, tau)
        step = value
        if before is not None and (value - c_eff) != before[1]:
            secant = c_eff - (value - c_eff) * (c_eff - before[0]) / ((value - c_eff) - before[1])
            step = secant if secant > 0 else value
        before, c_eff = (c_eff, value - c_eff), step
    raise DriverError(f"load {load.name}: C_eff has not settled within {rounds} rounds (last {c_eff * 1e15:.4g} fF, "
                      f"moved {moved * 100:.3g}%)")


@dataclass
class EdgeData:
    """What the fit decks measured for one output edge."""

    edge: str
    transitions_s: list[float]  # the lumped table's index_1
    loads_f: list[float]  # lumped design loads, the table's index_2
    delays_s: list[list[float]]  # [transition][load], the pin's 50% point
    slews_s: list[list[float]]
    rc_points: list[tuple[float, Load, dict]]  # (transition, load, {"pin_delay_s", "far_delay_s", "far_slew_s"})


def residuals(r_driver_ohm: float, c_driver_f: float, arcs: dict[str, EdgeData]) -> tuple[list[tuple[str, float]], dict[str, Table]]:
    """(label, signed error over the bound) of every quantity at every RC design point of every arc of one
    output edge, and each arc's table."""
    tables, found = {}, []
    for arc, data in arcs.items():
        table = solve_table(r_driver_ohm, c_driver_f, data.transitions_s, data.loads_f, data.delays_s, data.slews_s,
                            f"{data.edge} edge of {arc}")
        tables[arc] = table
        for transition, load, measured in data.rc_points:
            model = predict(r_driver_ohm, c_driver_f, table, transition, load)
            for name, value in (("pin_delay_s", model.pin_delay_s), ("far_delay_s", model.far_delay_s), ("far_slew_s", model.far_slew_s)):
                found.append((f"{arc}: {load.name}, {transition * 1e12:g} ps, {name}", (value - measured[name]) / bound_s(measured[name])))
    return found, tables


def shared_cap(arcs: dict[str, EdgeData], c_driver_f: float) -> float:
    """The cap on the R_D that every arc of one output edge shares: the least of the arcs' own caps."""
    if not arcs:
        raise DriverError("no arc to share an R_D")
    return min(r_cap_ohm(c_driver_f, data.transitions_s, data.loads_f, data.slews_s) for data in arcs.values())


# minimax: a grid over the share of R_D's cap and C_D, then Nelder-Mead from the grid's best
FIT_SHARES = tuple(round(0.30 + 0.05 * i, 2) for i in range(15))  # 0.30 to 1.00
FIT_C_D_LEAST_FF = 0.1  # a pin without capacitance has no network: C_D starts above 0
FIT_C_D_FF = (FIT_C_D_LEAST_FF, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0)
FIT_REFINE_EVALUATIONS = 80  # Nelder-Mead's evaluations after the grid, a count


@dataclass(frozen=True)
class Candidate:
    share: float
    c_driver_ff: float
    worst: float  # the worst |error| over the bound on the design loads
    rms: float
    binding: str  # the design point that gives the worst


def better(a: Candidate | None, b: Candidate | None) -> Candidate | None:
    """The candidate with the lower worst (then the lower RMS; then the first); None loses to any."""
    if a is None or b is None:
        return a if b is None else b
    return b if (b.worst, b.rms) < (a.worst, a.rms) else a


def trial(arcs: dict[str, EdgeData], share: float, c_driver_ff: float) -> tuple[Candidate | None, str | None]:
    """One (share of the cap, C_D) trial of the minimax fit, clamped into the bounds: (its candidate, None), or
    (None, why its closed form failed: C_eff unsettled or a response that cannot be read)."""
    share, c_driver_ff = min(max(share, SHARE_MIN), 1.0), min(max(c_driver_ff, FIT_C_D_LEAST_FF), C_D_MAX_F * 1e15)
    c_d = c_driver_ff * 1e-15
    try:
        errors, _ = residuals(share * shared_cap(arcs, c_d), c_d, arcs)
    except (DriverError, ResponseError) as error:
        return None, f"share {share:.4g}, C_D {c_driver_ff:.4g} fF: {error}"
    if not errors:
        raise DriverError("no RC design point to fit on")
    label, worst = max(((label, abs(value)) for label, value in errors), key=lambda item: item[1])
    return Candidate(share, c_driver_ff, worst, float(np.sqrt(np.mean([value ** 2 for _, value in errors]))), label), None


def refine(arcs: dict[str, EdgeData], best: Candidate, grid_count: int, failed: list[str]) -> dict:
    """Nelder-Mead from the grid's best, FIT_REFINE_EVALUATIONS evaluations at most, and the edge's result."""
    seen: dict[tuple[float, float], Candidate | None] = {}
    failed = list(failed)

    def objective(x):
        nonlocal best
        key = (round(float(x[0]), 9), round(float(x[1]), 9))
        if key not in seen and len(seen) >= FIT_REFINE_EVALUATIONS:
            return math.inf  # past the count: not evaluated
        if key not in seen:
            seen[key], failure = trial(arcs, *key)
            if failure:
                failed.append(failure)
            best = better(best, seen[key])
        return math.inf if seen[key] is None else seen[key].worst

    start = np.array([best.share, best.c_driver_ff])
    # the simplex's steps point into the bounds
    simplex = np.array([start, start + [0.05 if best.share < 0.95 else -0.05, 0.0],
                        start + [0.0, 5.0 if best.c_driver_ff < C_D_MAX_F * 1e15 - 5 else -5.0]])
    minimize(objective, start, method="Nelder-Mead", bounds=[(SHARE_MIN, 1.0), (FIT_C_D_LEAST_FF, C_D_MAX_F * 1e15)],
             options={"maxfev": FIT_REFINE_EVALUATIONS, "initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-4})
    c_d = best.c_driver_ff * 1e-15
    r_d = best.share * shared_cap(arcs, c_d)
    _, tables = residuals(r_d, c_d, arcs)
    edge = next(iter(arcs.values())).edge
    return {"edge": edge, "r_driver_ohm": r_d, "r_cap_ohm": shared_cap(arcs, c_d), "share_of_cap": best.share, "c_driver_f": c_d,
            "fit": "minimax", "fit_evaluations": grid_count + len(seen), "fit_failed_trials": len(failed),
            "fit_worst_over_bound": best.worst, "fit_rms_over_bound": best.rms, "fit_binding_load": best.binding,
            "tables": tables}


def fit_edges(by_edge: dict[str, dict[str, EdgeData]], workers: int | None = None) -> dict[str, dict]:
    """R_D and C_D of each output edge (`by_edge`: per edge, every arc that launches it, by related pin): the
    pair that minimises the worst error over the bound on the RC design loads (minimax), R_D = share x its
    cap at the trial C_D, the cap being the least over the edge's arcs, so every trial has every table. The
    grid of FIT_SHARES x FIT_C_D_FF is evaluated whole, then Nelder-Mead runs FIT_REFINE_EVALUATIONS
    evaluations from its best. A trial whose closed form fails is no candidate; it is counted.
    The trials run on a pool of processes (KNETRA_JOBS, or `workers`): every grid trial of every edge, then
    each edge's Nelder-Mead; each edge's fold over its grid keeps the grid's order, so the result is the one
    a single process gives."""
    grid = [(edge, share, c_driver_ff) for edge in by_edge for share in FIT_SHARES for c_driver_ff in FIT_C_D_FF]
    with ProcessPoolExecutor(max_workers=max(1, min(workers or jobs(), len(grid)))) as pool:
        trials = list(pool.map(trial, [by_edge[edge] for edge, _, _ in grid], [s for _, s, _ in grid], [c for _, _, c in grid]))
        best: dict[str, Candidate | None] = {edge: None for edge in by_edge}
        failed: dict[str, list[str]] = {edge: [] for edge in by_edge}
        for (edge, _, _), (candidate, failure) in zip(grid, trials):
            best[edge] = better(best[edge], candidate)
            if failure:
                failed[edge].append(failure)
        for edge, found in best.items():
            if found is None:
                raise DriverError(f"{edge}: no (R_D, C_D) of the grid gives a closed form on every design point: {failed[edge][0]}")
        count = len(FIT_SHARES) * len(FIT_C_D_FF)
        futures = {edge: pool.submit(refine, by_edge[edge], best[edge], count, failed[edge]) for edge in by_edge}
        return {edge: future.result() for edge, future in futures.items()}


def fit_edge(arcs: dict[str, EdgeData], workers: int | None = None) -> dict:
    """fit_edges of one output edge."""
    if not arcs:
        raise DriverError("no arc to share an R_D")
    edge = next(iter(arcs.values())).edge
    return fit_edges({edge: arcs}, workers)[edge]


SEGMENTS = 10  # L-sections of every distributed load, in ngspice and in the closed form alike
QUICK_SLEW_S = 50e-12
TINY_OHM = 1e-3  # a resistor that stands for a wire where a load has none
SETTLE_BASE_S, SETTLE_S_PER_F = 1.0e-9, 30e-9 / 1e-12


@dataclass(frozen=True)
class Point:
    name: str
    transition_s: float
    load: Load


def window_s(point: Point) -> float:
    """Time the output is given to settle after a clock edge: it grows with the load and the line's RC."""
    load = point.load
    rc = (load.r_series_ohm + load.r_line_ohm) * (load.c_line_f + load.c_far_f)
    return SETTLE_BASE_S + point.transition_s / 0.6 + SETTLE_S_PER_F * load.total_f + 5 * rc


def load_values(load: Load) -> dict[str, float]:
    """The fixed load topology's values: cpin at the pin, rser to n0 (series R, or a line's via stack),
    SEGMENTS L-sections (rseg, cseg) to n{SEGMENTS}, cfar there."""
    if load.lumped:
        return {"cpin": load.c_pin_f, "rser": TINY_OHM, "rseg": TINY_OHM, "cseg": 0.0, "cfar": 0.0}
    rser = load.r_series_ohm if load.r_series_ohm > 0 else TINY_OHM
    if load.r_line_ohm == 0:
        return {"cpin": load.c_pin_f, "rser": rser, "rseg": TINY_OHM, "cseg": 0.0, "cfar": load.c_far_f}
    if load.segments != SEGMENTS:
        raise DriverError(f"load {load.name}: {load.segments} segments; the decks draw {SEGMENTS}")
    return {"cpin": load.c_pin_f, "rser": rser, "rseg": load.r_line_ohm / SEGMENTS, "cseg": load.c_line_f / SEGMENTS,
            "cfar": load.c_far_f}


def far_node(load: Load, pin: str) -> str:
    return pin if load.lumped else f"n{SEGMENTS}"


def load_cards(pin: str) -> list[str]:
    lines = ["* load: cpin at the pin, rser to n0, ten L-sections (rseg, cseg), cfar at the far end",
             f"cpin {pin} 0 {{cpin}}", f"rser {pin} n0 {{rser}}"]
    for at in range(1, SEGMENTS + 1):
        lines += [f"rseg{at} n{at - 1} n{at} {{rseg}}", f"cseg{at} n{at} 0 {{cseg}}"]
    return lines + [f"cfar n{SEGMENTS} 0 {{cfar}}"]


def _num(value: float) -> str:
    return f"{value:.9g}"


def _measure_lines(prefix: str, node: str, edge: str, vdd_v: float, event_s: float, crossing: str) -> tuple[list[str], list[str]]:
    """The 50% delay from event_s and the 20-80% slew of `node`, at the crossings `crossing` picks
    ("td=T rise=1": the first after T; "rise=last": the last), each echoed as "name = value"."""
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    delay, slew = f"{prefix}_delay_s", f"{prefix}_slew_s"
    return [f"meas tran {delay} trig at={_num(event_s)} targ v({node}) val={_num(vdd_v / 2)} {crossing}",
            f"meas tran {slew} trig v({node}) val={_num(first * vdd_v)} {crossing} targ v({node}) val={_num(second * vdd_v)} {crossing}",
            f'echo "{delay} = $&{delay}"', f'echo "{slew} = $&{slew}"'], [delay, slew]


@dataclass(frozen=True)
class Launch:
    """How the transistor decks launch one delay arc: every input's level at time 0, quick edges at fixed
    times and at t1 + k windows, the related pin's toggles at t1 + k windows (with the point's transition;
    t1 = 0.8 ns + its ramp), and the toggle (k) that launches each output edge."""

    arc: str  # the timing group, e.g. "CLK rising_edge"
    related_pin: str
    output: str
    start: tuple[tuple[str, int], ...]  # in the order of the deck's sources
    fixed: tuple[tuple[str, float, int], ...] = ()  # (pin, s, level)
    windowed: tuple[tuple[str, float, int], ...] = ()  # (pin, k, level)
    toggles: tuple[float, ...] = (0, 1, 2)
    events: tuple[tuple[str, float], ...] = (("rise", 0), ("fall", 2))  # (output edge, k)

    def event(self, edge: str) -> float:
        return dict(self.events)[edge]

    @property
    def edges(self) -> tuple[str, ...]:
        return tuple(edge for edge, _ in self.events)


def _at(k: float, shift: str) -> str:
    windows = "" if k == 0 else "+window" if k == 1 else f"+{k:g}*window"
    return f"{{0.8n+slew/0.6{windows}{shift}}}"


def _pwl(launch: Launch, pin: str, level: int, vdd_v: float) -> str:
    h = QUICK_SLEW_S / 0.6 / 2
    edges = [(time, new, False) for name, time, new in launch.fixed if name == pin]
    edges += [(k, new, True) for name, k, new in launch.windowed if name == pin]
    words = ["0", _num(level * vdd_v)]
    for at, new, windowed in edges:
        if windowed:
            words += [_at(at, f"-{_num(h)}"), _num(level * vdd_v), _at(at, f"+{_num(h)}"), _num(new * vdd_v)]
        else:
            words += [_num(at - h), _num(level * vdd_v), _num(at + h), _num(new * vdd_v)]
        level = new
    if pin == launch.related_pin:
        if edges and any(windowed for _, _, windowed in edges):
            raise DriverError(f"{launch.arc}: the related pin {pin} has quick edges after t1")
        for k in launch.toggles:
            new = 1 - level
            words += [_at(k, "-slew/1.2"), _num(level * vdd_v), _at(k, "+slew/1.2"), _num(new * vdd_v)]
            level = new
    return " ".join(words)


def cell_body(points: list[Point], launch: Launch, vdd_v: float, tmax_s: float) -> tuple[list[str], list[str]]:
    """(deck lines, names printed) of the transistor runs of one arc: per point, the sequence of `launch`,
    the related pin's edges with the point's transition, the output's 50% point and 20-80% slew at the pin
    and the far end after each launching edge. Every point is one transient in the .control block, its
    values altered; the other outputs are open."""
    lines = [".param slew=20p window=2n cpin=1f rser=1m rseg=1m cseg=0 cfar=0",
             f"* {launch.arc}: {launch.related_pin}'s first edge at t1 = 0.8 ns + its ramp, then at t1 + k windows, "
             f"k = {', '.join(f'{k:g}' for k in launch.toggles)}"]
    lines += [f"v{pin.lower()} {pin} 0 pwl({_pwl(launch, pin, level, vdd_v)})" for pin, level in launch.start]
    lines += [*load_cards(launch.output), "", ".control", "set noaskquit"]
    names = []
    for point in points:
        window = window_s(point)
        t1 = 0.8e-9 + point.transition_s / 0.6
        half_ramp = point.transition_s / 1.2
        lines += [f"* {point.name}: {point.load.name}, related-pin transition {point.transition_s * 1e12:.6g} ps"]
        values = dict(load_values(point.load), slew=point.transition_s, window=window)
        lines += [f"alterparam {key} = {_num(value)}" for key, value in values.items()]
        lines += ["reset", f"tran {_num(tmax_s)} {_num(t1 + (max(launch.toggles) + 1) * window)} 0 {_num(tmax_s)}"]
        for edge, k in launch.events:
            at = t1 + k * window
            for where, node in (("pin", launch.output), ("far", far_node(point.load, launch.output))):
                more = _measure_lines(f"{point.name}_{edge}_{where}", node, edge, vdd_v, at, f"td={_num(at - half_ramp)} {edge}=1")
                lines, names = lines + more[0], names + more[1]
    return lines + ["quit", ".endc"], names


def playback_body(points: list[tuple[Point, dict]], vdd_v: float, tmax_s: float) -> tuple[list[str], list[str]]:
    """(deck lines, names) of the model played back in ngspice: per point and edge a PWL ramp from t0 after
    the related pin's 50% point (the time `ev`, late enough that a negative t0 starts after 0) over tau,
    R_D, C_D and the load. `points` holds each point with {"rise": (r_driver_ohm, c_driver_f, t0_s, tau_s),
    "fall": (...)}."""
    lines = [".param rd=1k cd=1f ev=1n t0=0 tau=1p lo=0 hi=1 cpin=1f rser=1m rseg=1m cseg=0 cfar=0",
             "* the source: lo until ev + t0, hi after ev + t0 + tau (tau at least 1 fs)",
             "vsrc src 0 pwl(0 {lo} {ev+t0} {lo} {ev+t0+max(tau,1e-15)} {hi})",
             "rdrv src pin {rd}", "cdrv pin 0 {cd}", *load_cards("pin"), "", ".control", "set noaskquit"]
    names = []
    for point, models in points:
        for edge in models:
            r_d, c_d, t0, tau = models[edge]
            event = 1e-9 + max(0.0, -t0)
            lo, hi = (0.0, vdd_v) if edge == "rise" else (vdd_v, 0.0)
            values = dict(load_values(point.load), rd=r_d, cd=c_d, ev=event, t0=t0, tau=tau, lo=lo, hi=hi)
            lines += [f"* {point.name} {edge}: {point.load.name}"]
            lines += [f"alterparam {key} = {_num(value)}" for key, value in values.items()]
            settle = event + max(t0, 0) + tau + 12 * r_d * (c_d + point.load.total_f) + 5 * window_s(point)
            lines += ["reset", f"tran {_num(tmax_s)} {_num(settle)} 0 {_num(tmax_s)}"]
            for where, node in (("pin", "pin"), ("far", far_node(point.load, "pin"))):
                more = _measure_lines(f"{point.name}_{edge}_{where}", node, edge, vdd_v, event, f"{edge}=last")
                lines, names = lines + more[0], names + more[1]
    return lines + ["quit", ".endc"], names
