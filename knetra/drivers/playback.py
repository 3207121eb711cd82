from __future__ import annotations

import math
import re

from ..line.sources import CurrentTable

# Keep table2D's ENO order at 2 and the table's levels uniform: table2D hands ENO its offsets in seconds and
# volts rather than in table steps, and only the linear stencil of order 2 gives a slope that does not depend
# on them. Order 2 on uneven levels with reltol 1e-6 ran away to 7e5 V on a coupled pair at fast_1p32V_m40C;
# order 3 crashed ngspice on a two-column table.
ORDER = 2
_NAME = re.compile(r"[a-z][a-z0-9_]*")
_NODE = re.compile(r"\w+")
_FILE = re.compile(r"[\w.-]+")


class PlaybackError(Exception):
    pass


def _num(value: float) -> str:
    if not math.isfinite(value):
        raise PlaybackError(f"value {value} is not finite")
    return f"{value:.16e}"


def table2d_text(table: CurrentTable, title: str) -> str:
    if "\n" in title or "\r" in title:
        raise PlaybackError(f"table title {title!r} spans more than one line")
    lines = [f"* {title}",
             "* x time from the related pin's 50% point (s), y pin voltage (V), current into the pin (A)",
             str(len(table.times_s)), str(len(table.levels_v)),
             " ".join(_num(t) for t in table.times_s), " ".join(_num(v) for v in table.levels_v)]
    lines += [" ".join(_num(i) for i in row) for row in table.current_a]
    return "\n".join(lines) + "\n"


def source_cards(name: str, pin: str, table_file: str, event_s: float, table: CurrentTable) -> list[str]:
    if not _NAME.fullmatch(name):
        raise PlaybackError(f"driver name {name!r}: lower-case letters, digits and _ only, a letter first")
    if not _NODE.fullmatch(pin):
        raise PlaybackError(f"driver {name}: pin {pin!r} is not a node name")
    if not _FILE.fullmatch(table_file):
        raise PlaybackError(f"driver {name}: table file {table_file!r} is not a plain file name")
    if not math.isfinite(event_s):
        raise PlaybackError(f"driver {name}: event at {event_s} s")
    starts_s = event_s + table.times_s[0]
    if starts_s < 0:
        raise PlaybackError(f"driver {name}: the table starts {-starts_s * 1e12:.4g} ps before the run, so the "
                            f"operating point would not take the holding current")

    # the time input, clamped to the table
    # Clamp here rather than lean on table2D's own handling of an input past its edge, which differs between
    # ngspice releases; a corner at every table time puts an ngspice breakpoint on each column.
    points = [(0.0, table.times_s[0])] + [(event_s + t, t) for t in table.times_s if event_s + t > 0]
    pwl = " ".join(f"{_num(at)} {_num(value)}" for at, value in points)
    time_node = f"{name}_time"
    return [f"v{name}_time {time_node} 0 pwl({pwl})",
            f"a{name} %vd({time_node} 0) %vd({pin} 0) %id(0 {pin}) {name}_table",
            f'.model {name}_table table2d (offset=0 gain=1 order={ORDER} file="{table_file}")']


def _span(span_v: tuple[float, float]) -> tuple[float, float]:
    low, high = span_v
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise PlaybackError(f"voltage span {low} to {high} V")
    return low, high


def _names(prefix: str) -> tuple[str, str]:
    return f"{prefix}_max_v", f"{prefix}_min_v"


def span_measures(prefix: str, pin: str, span_v: tuple[float, float]) -> tuple[list[str], list[str]]:
    _span(span_v)
    if not _NAME.fullmatch(prefix) or not _NODE.fullmatch(pin):
        raise PlaybackError(f"span measures {prefix!r} on pin {pin!r}: not plain names")
    high, low = _names(prefix)
    return [f"meas tran {high} max v({pin})", f"meas tran {low} min v({pin})",
            f'echo "{high} = $&{high}"', f'echo "{low} = $&{low}"'], [high, low]


def check_span(values: dict[str, float], prefix: str, span_v: tuple[float, float], route: str) -> tuple[float, float]:
    """(min, max) of the pin voltage, or PlaybackError naming the route when the pin left the table's span:
    there table2D holds its edge current instead of extrapolating, so the playback is not a result."""
    low, high = _span(span_v)
    found = {}
    for name in _names(prefix):
        if name not in values:
            raise PlaybackError(f"route {route}: no value for {name}")
        if not math.isfinite(values[name]):
            raise PlaybackError(f"route {route}: {name} = {values[name]} is not finite")
        found[name] = values[name]
    top, bottom = found[f"{prefix}_max_v"], found[f"{prefix}_min_v"]
    if top > high:
        raise PlaybackError(f"route {route}: {prefix} pin reached {top:.6g} V, above the table's span {low:.6g} to {high:.6g} V")
    if bottom < low:
        raise PlaybackError(f"route {route}: {prefix} pin reached {bottom:.6g} V, below the table's span {low:.6g} to {high:.6g} V")
    return bottom, top
