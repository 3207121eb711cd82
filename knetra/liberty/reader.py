"""Reads back a library that knetra.liberty.writer wrote (for CI's rebuilt sample); a file that is
missing, garbled or holds groups the writer never writes is an error naming the file."""
from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty

from .model import FF, Cell, Latch, Library, Pin, Table, TestCell, TestPin, Timing, test_cell_of


class LibertyError(Exception):
    pass


def _floats(text, path) -> list[float]:
    words = [word for word in re.split(r"[,\s]+", str(text).strip().strip('"')) if word]
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LibertyError(f"{path}: a figure is not a number in {str(text)[:60]!r}") from None


def _attr(group, name, default=None):
    value = group.get(name, default)
    if value is None:
        return default
    return str(value).strip('"')


def _table(group, path) -> Table:
    if group.get("index_1") is None or group.get("values") is None:
        raise LibertyError(f"{path}: table {group.group_name} lacks index_1 or values")
    index_1 = _floats(group["index_1"][0] if isinstance(group["index_1"], list) else group["index_1"], path)
    index_2 = None
    if group.get("index_2") is not None:
        index_2 = _floats(group["index_2"][0] if isinstance(group["index_2"], list) else group["index_2"], path)
    raw = group["values"]
    rows = [_floats(row, path) for row in (raw if isinstance(raw, list) else [raw])]
    if index_2 is None:
        values = rows[0]
        if len(values) != len(index_1):
            raise LibertyError(f"{path}: table of {len(values)} values on {len(index_1)} indices")
    else:
        values = rows
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise LibertyError(f"{path}: table shape does not match its indices")
    return Table(str(group.args[0]), index_1, values, index_2)


def _state(group, path) -> tuple:
    """(ff, latch, clock gate) of a cell group: an ff or a latch group read as written; a statetable only as
    the writer writes it for the clock gate whose function knetra/kit/cells.py states, else an error."""
    name = str(group.args[0])
    ffs, latches, tables = group.get_groups("ff"), group.get_groups("latch"), group.get_groups("statetable")
    if len(ffs) + len(latches) + len(tables) != 1:
        raise LibertyError(f"{path}: cell {name} has not exactly one ff, latch or statetable group")
    if ffs:
        return _ff(ffs[0]), None, None
    if latches:
        f = latches[0]
        latch = Latch(str(f.args[0]), str(f.args[1]) if len(f.args) > 1 else None, _attr(f, "enable"), _attr(f, "data_in"),
                      _attr(f, "clear"), _attr(f, "preset"))
        return None, latch, None
    from ..kit.cells import FunctionError, cell_function
    from .writer import statetable
    try:
        function = cell_function(name)
    except FunctionError as error:
        raise LibertyError(f"{path}: cell {name} has a statetable and {error}") from None
    if not function.clock_gate:
        raise LibertyError(f"{path}: cell {name} has a statetable but its function is no clock gate")
    names, rows = statetable(function.latch)
    table = tables[0]
    written = [re.sub(r"\s+", " ", row).strip() for row in re.sub(r"\\\s*\n", " ", _attr(table, "table", "")).split(",")]
    if [str(arg).strip('"') for arg in table.args] != [" ".join(names), function.latch.iq] or written != rows:
        raise LibertyError(f"{path}: cell {name}'s statetable is not the one of its function ({' '.join(names)}: {', '.join(rows)})")
    kind = _attr(group, "clock_gating_integrated_cell")
    if kind != function.clock_gate.kind:
        raise LibertyError(f"{path}: cell {name} is clock_gating_integrated_cell {kind!r}, its function {function.clock_gate.kind!r}")
    return None, function.latch, function.clock_gate


def _ff(f) -> FF:
    return FF(str(f.args[0]), str(f.args[1]), _attr(f, "clocked_on"), _attr(f, "next_state"), _attr(f, "clear"),
              _attr(f, "preset"), _attr(f, "clear_preset_var1"), _attr(f, "clear_preset_var2"))


def _test_cell(group, path) -> TestCell | None:
    """A cell's test_cell group, which must be the one of its function (knetra/liberty/model.py test_cell_of)."""
    name = str(group.args[0])
    found = group.get_groups("test_cell")
    if not found:
        return None
    ffs = found[0].get_groups("ff") if len(found) == 1 else []
    if len(ffs) != 1:
        raise LibertyError(f"{path}: cell {name} has not exactly one test_cell with one ff group")
    pins = [TestPin(str(p.args[0]), _attr(p, "direction"), _attr(p, "function"), _attr(p, "signal_type"))
            for p in found[0].get_groups("pin")]
    test = TestCell(_ff(ffs[0]), pins)
    from ..kit.cells import FunctionError, cell_function
    try:
        expected = test_cell_of(cell_function(name))
    except FunctionError as error:
        raise LibertyError(f"{path}: cell {name} has a test_cell and {error}") from None
    if test != expected:
        raise LibertyError(f"{path}: cell {name}'s test_cell is not the one of its function")
    return test


def read(path: Path) -> Library:
    if not path.is_file():
        raise LibertyError(f"{path}: not found")
    text = path.read_text()
    try:
        top = parse_liberty(text)
    except Exception as error:  # the parser raises several kinds
        raise LibertyError(f"{path}: cannot parse: {error}") from None
    comment, process = [], ""
    found = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    if found:
        comment = [line.strip().removeprefix("*").strip() for line in found[1].strip().splitlines()]
        comment = [line for line in comment if line]
        if comment and comment[0].startswith("device section: mos_"):
            process = comment.pop(0).removeprefix("device section: mos_")
    conditions = top.get_groups("operating_conditions")
    if not conditions:
        raise LibertyError(f"{path}: no operating_conditions")
    oc = conditions[0]
    cells = []
    for group in top.get_groups("cell"):
        ff, latch, gate = _state(group, path)
        pins = []
        for p in group.get_groups("pin"):
            pin = Pin(str(p.args[0]), _attr(p, "direction"), _attr(p, "function"), _attr(p, "clock") == "true",
                      state_function=_attr(p, "state_function"), internal_node=_attr(p, "internal_node"))
            roles = [role for role in ("clock", "enable", "test", "out") if _attr(p, f"clock_gate_{role}_pin") == "true"]
            pin.clock_gate_role = roles[0] if roles else None
            for key, attr in (("capacitance", "capacitance_pf"), ("rise_capacitance", "rise_capacitance_pf"),
                              ("fall_capacitance", "fall_capacitance_pf"), ("max_capacitance", "max_capacitance_pf"),
                              ("max_transition", "max_transition_ns")):
                if p.get(key) is not None:
                    setattr(pin, attr, float(p.get(key)))
            for t in p.get_groups("timing"):
                timing = Timing(_attr(t, "related_pin"), _attr(t, "timing_type"), _attr(t, "timing_sense"))
                for sub in t.groups:
                    timing.tables[sub.group_name] = _table(sub, path)
                pin.timings.append(timing)
            pins.append(pin)
        if group.get("area") is None:
            raise LibertyError(f"{path}: cell {group.args[0]} has no area")
        cells.append(Cell(str(group.args[0]), float(group["area"]), ff, pins, latch=latch, clock_gate=gate,
                          test_cell=_test_cell(group, path)))
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return Library(str(top.args[0]), str(oc.args[0]), process, float(oc["voltage"]), float(oc["temperature"]), cells, comment)
