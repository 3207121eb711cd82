from __future__ import annotations

import math
from dataclasses import dataclass


class DomainError(Exception):
    pass


def load_ff(load) -> float:
    return load.total_f * 1e15


@dataclass(frozen=True)
class Range:
    """A part of one arc's output edge that a model file leaves out: related-pin transitions strictly between
    above_ns and below_ns (None: no end on that side) on loads under load_ff_below fF (None: every load)."""

    related_pin: str
    edge: str
    above_ns: float | None
    below_ns: float | None
    load_ff_below: float | None
    check: str
    worst_over_bound: float
    point: str

    def holds(self, related_pin: str, edge: str, transition_ns: float, load_ff_value: float) -> bool:
        return (related_pin == self.related_pin and edge == self.edge
                and (self.above_ns is None or transition_ns > self.above_ns * (1 + 1e-9))
                and (self.below_ns is None or transition_ns < self.below_ns * (1 - 1e-9))
                and (self.load_ff_below is None or load_ff_value < self.load_ff_below * (1 - 1e-9)))

    def text(self) -> str:
        span = (f"transitions {'from the first' if self.above_ns is None else f'above {self.above_ns:g} ns'}"
                f" {'to the last' if self.below_ns is None else f'below {self.below_ns:g} ns'}")
        loads = "every load" if self.load_ff_below is None else f"loads under {self.load_ff_below:g} fF"
        return (f"{self.related_pin} {self.edge}: {span} on {loads} ({self.check}, {self.worst_over_bound:.3f} x the "
                f"bound at {self.point})")

    def json(self) -> dict:
        return {"related_pin": self.related_pin, "edge": self.edge, "above_ns": self.above_ns, "below_ns": self.below_ns,
                "load_ff_below": self.load_ff_below, "check": self.check, "worst_over_bound": self.worst_over_bound,
                "point": self.point}


def range_of(data: dict, where: str) -> Range:
    try:
        found = Range(str(data["related_pin"]), str(data["edge"]), _bound(data["above_ns"]), _bound(data["below_ns"]),
                      _bound(data["load_ff_below"]), str(data["check"]), float(data["worst_over_bound"]), str(data["point"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DomainError(f"{where}: garbled left-out range ({error!r})") from None
    if found.edge not in ("rise", "fall") or not math.isfinite(found.worst_over_bound):
        raise DomainError(f"{where}: garbled left-out range {data}")
    if found.above_ns is not None and found.below_ns is not None and not found.above_ns < found.below_ns:
        raise DomainError(f"{where}: an empty left-out range {data}")
    return found


def _bound(value):
    if value is None:
        return None
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"bound {value}")
    return value


@dataclass(frozen=True)
class Miss:
    """One checked point over the bound: the transition (ns) and load (fF) it was checked at."""

    check: str
    related_pin: str
    edge: str
    transition_ns: float
    load_ff: float
    over_bound: float
    point: str

    def json(self) -> dict:
        return {"check": self.check, "related_pin": self.related_pin, "edge": self.edge, "transition_ns": self.transition_ns,
                "load_ff": self.load_ff, "over_bound": self.over_bound, "point": self.point}


def miss_of(data: dict, where: str) -> Miss:
    try:
        found = Miss(str(data["check"]), str(data["related_pin"]), str(data["edge"]), float(data["transition_ns"]),
                     float(data["load_ff"]), float(data["over_bound"]), str(data["point"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DomainError(f"{where}: garbled miss record ({error!r})") from None
    if not all(math.isfinite(v) for v in (found.transition_ns, found.load_ff, found.over_bound)):
        raise DomainError(f"{where}: garbled miss record {data}")
    return found


def enclosing(check: str, related_pin: str, edge: str, misses: list[Miss], transitions_ns: list[float],
              loads_ff: list[float]) -> Range:
    """The one range that holds every miss of an arc's edge, reaching to the checked transitions and loads
    nearest outside them (or to no end where none is): a point between a miss and its passing neighbour
    was never checked, so it is left out with the miss."""
    if not misses:
        raise DomainError(f"{related_pin} {edge}: no miss to leave out")
    low, high = min(m.transition_ns for m in misses), max(m.transition_ns for m in misses)
    heaviest = max(m.load_ff for m in misses)
    below_t = [t for t in transitions_ns if t < low * (1 - 1e-9)]
    above_t = [t for t in transitions_ns if t > high * (1 + 1e-9)]
    heavier = [c for c in loads_ff if c > heaviest * (1 + 1e-9)]
    worst = max(misses, key=lambda m: m.over_bound)
    return Range(related_pin, edge, max(below_t) if below_t else None, min(above_t) if above_t else None,
                 min(heavier) if heavier else None, check, worst.over_bound, worst.point)


def uncovered(misses: list[Miss], ranges: list[Range], whole: set[tuple[str, str]]) -> list[Miss]:
    """The misses over the bound that no range holds and whose arc's edge (related pin, edge) is not left out whole."""
    return [m for m in misses if m.over_bound > 1 and (m.related_pin, m.edge) not in whole
            and not any(r.holds(m.related_pin, m.edge, m.transition_ns, m.load_ff) for r in ranges)]
