"""Writes a whole Liberty library (header included) from a Library of Knetra's own measurements.

A clock gate's latch is written as a `statetable` on an internal pin named as the latch's iq, its output
with `state_function`, as OpenSTA, Yosys and the sign-off read it; the table comes from the latch's
enable and data_in, never from a file.

Thresholds: delay at 50% of the swing, slew 20% to 80% (slew_derate_from_library 1). NLDM tables on
index_1 = input_net_transition (ns) x index_2 = total_output_net_capacitance (pF); constraints on
index_1 = related_pin_transition x index_2 = constrained_pin_transition (ns); min_pulse_width on
constrained_pin_transition alone.
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import itertools

from ..kit.cells import Latch, evaluate, literal, pins_in
from .model import Cell, Library, Pin, Table, TestCell, Timing

TEMPLATES = {
    "delay_template": ("input_net_transition", "total_output_net_capacitance"),
    "constraint_template": ("related_pin_transition", "constrained_pin_transition"),
    "pulse_template": ("constrained_pin_transition",),
}
TABLE_ORDER = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_constraint", "fall_constraint"]


def _num(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(_num(v) for v in values)


def _table(name: str, table: Table, pad: str) -> list[str]:
    lines = [f"{pad}{name} ({table.template}) {{", f'{pad}  index_1 ("{_row(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'{pad}  index_2 ("{_row(table.index_2)}");')
        rows = [f'"{_row(row)}"' for row in table.values]
        lines.append(f"{pad}  values ( \\")
        lines += [f"{pad}    {row}{', ' if at < len(rows) - 1 else ''}\\" for at, row in enumerate(rows)]
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{_row(table.values)}");')
    lines.append(f"{pad}}}")
    return lines


def _timing(timing: Timing, pad: str) -> list[str]:
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{timing.related_pin}";', f"{pad}  timing_type : {timing.timing_type};"]
    if timing.timing_sense:
        lines.append(f"{pad}  timing_sense : {timing.timing_sense};")
    for name in TABLE_ORDER:
        if name in timing.tables:
            lines += _table(name, timing.tables[name], pad + "  ")
    lines.append(f"{pad}}}")
    return lines


def _pin(pin: Pin, pad: str) -> list[str]:
    lines = [f"{pad}pin ({pin.name}) {{", f"{pad}  direction : {pin.direction};"]
    if pin.internal_node:
        return lines + [f'{pad}  internal_node : "{pin.internal_node}";', f"{pad}}}"]
    if pin.clock:
        lines.append(f"{pad}  clock : true;")
    if pin.clock_gate_role:
        lines.append(f"{pad}  clock_gate_{pin.clock_gate_role}_pin : true;")
    if pin.function:
        lines.append(f'{pad}  function : "{pin.function}";')
    if pin.state_function:
        lines.append(f'{pad}  state_function : "{pin.state_function}";')
    lines.append(f'{pad}  related_power_pin : "VDD";')
    lines.append(f'{pad}  related_ground_pin : "VSS";')
    for key, value in (("capacitance", pin.capacitance_pf), ("rise_capacitance", pin.rise_capacitance_pf),
                       ("fall_capacitance", pin.fall_capacitance_pf), ("max_capacitance", pin.max_capacitance_pf),
                       ("max_transition", pin.max_transition_ns)):
        if value is not None:
            lines.append(f"{pad}  {key} : {_num(value)};")
    for timing in pin.timings:
        lines += _timing(timing, pad + "  ")
    lines.append(f"{pad}}}")
    return lines


def statetable(latch: Latch) -> tuple[list[str], list[str]]:
    """(input names, rows) of a latch's statetable: the enable pin first, then the data_in pins; a row per
    level of data_in while open ("L L H : - : H"), one row holding the state while closed ("H - - : - : N")."""
    enable, active = literal(latch.enable)
    data = [pin for pin in pins_in(latch.data_in) if pin != enable]
    level = lambda bit: "H" if bit else "L"
    rows = []
    for bits in itertools.product((0, 1), repeat=len(data)):
        value = evaluate(latch.data_in, dict(zip(data, bits)))
        rows.append(" ".join([level(active)] + [level(bit) for bit in bits]) + f" : - : {level(value)}")
    rows.append(" ".join([level(not active)] + ["-"] * len(data)) + " : - : N")
    return [enable] + data, rows


def _cell(cell: Cell, pad: str) -> list[str]:
    lines = [f"{pad}cell ({cell.name}) {{", f"{pad}  area : {_num(cell.area_um2)};",
             f"{pad}  pg_pin (VDD) {{", f"{pad}    voltage_name : VDD;", f"{pad}    pg_type : primary_power;", f"{pad}  }}",
             f"{pad}  pg_pin (VSS) {{", f"{pad}    voltage_name : VSS;", f"{pad}    pg_type : primary_ground;", f"{pad}  }}"]
    ff, latch = cell.ff, cell.latch
    if ff:
        lines += _ff(ff, pad + "  ")
    elif cell.clock_gate:
        names, rows = statetable(latch)
        lines += [f'{pad}  clock_gating_integrated_cell : "{cell.clock_gate.kind}";',
                  f'{pad}  statetable ("{" ".join(names)}", "{latch.iq}") {{', f'{pad}    table : "{rows[0]}, \\']
        lines += [f"{pad}             {row}{', ' if at < len(rows) - 1 else ''}\\" for at, row in enumerate(rows[1:], 1)]
        lines[-1] = lines[-1].removesuffix("\\") + '";'
        lines.append(f"{pad}  }}")
    elif latch:
        lines += [f'{pad}  latch ({latch.iq},{latch.iqn}) {{', f'{pad}    enable : "{latch.enable}";', f'{pad}    data_in : "{latch.data_in}";']
        if latch.clear:
            lines.append(f'{pad}    clear : "{latch.clear}";')
        if latch.preset:
            lines.append(f'{pad}    preset : "{latch.preset}";')
        lines.append(f"{pad}  }}")
    else:
        raise ValueError(f"cell {cell.name} has neither an ff nor a latch")
    for pin in cell.pins:
        lines += _pin(pin, pad + "  ")
    if cell.test_cell:
        lines += _test_cell(cell.test_cell, pad + "  ")
    lines.append(f"{pad}}}")
    return lines


def _ff(ff, pad: str) -> list[str]:
    lines = [f'{pad}ff ({ff.iq},{ff.iqn}) {{', f'{pad}  clocked_on : "{ff.clocked_on}";', f'{pad}  next_state : "{ff.next_state}";']
    if ff.clear:
        lines.append(f'{pad}  clear : "{ff.clear}";')
    if ff.preset:
        lines.append(f'{pad}  preset : "{ff.preset}";')
    if ff.clear_preset_var1:
        lines.append(f'{pad}  clear_preset_var1 : {ff.clear_preset_var1};')
    if ff.clear_preset_var2:
        lines.append(f'{pad}  clear_preset_var2 : {ff.clear_preset_var2};')
    return lines + [f"{pad}}}"]


def _test_cell(test: TestCell, pad: str) -> list[str]:
    lines = [f"{pad}test_cell () {{", *_ff(test.ff, pad + "  ")]
    for pin in test.pins:
        lines += [f"{pad}  pin ({pin.name}) {{", f"{pad}    direction : {pin.direction};"]
        if pin.function:
            lines.append(f'{pad}    function : "{pin.function}";')
        if pin.signal_type:
            lines.append(f"{pad}    signal_type : {pin.signal_type};")
        lines.append(f"{pad}  }}")
    return lines + [f"{pad}}}"]


def text(library: Library) -> str:
    lines = ["/*", f" * device section: mos_{library.process}"] + [f" * {line}" for line in library.comment] + [" */",
             f"library ({library.name}) {{",
             '  delay_model : table_lookup;', '  technology (cmos);',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1pW";', '  capacitive_load_unit (1, pf);',
             '  input_threshold_pct_rise : 50;', '  input_threshold_pct_fall : 50;',
             '  output_threshold_pct_rise : 50;', '  output_threshold_pct_fall : 50;',
             '  slew_lower_threshold_pct_rise : 20;', '  slew_lower_threshold_pct_fall : 20;',
             '  slew_upper_threshold_pct_rise : 80;', '  slew_upper_threshold_pct_fall : 80;',
             '  slew_derate_from_library : 1;',
             '  nom_process : 1;', f'  nom_voltage : {_num(library.vdd_v)};', f'  nom_temperature : {_num(library.temp_c)};',
             f'  voltage_map (VDD, {_num(library.vdd_v)});', '  voltage_map (VSS, 0);',
             f'  operating_conditions ({library.corner}) {{', '    process : 1;', f'    voltage : {_num(library.vdd_v)};',
             f'    temperature : {_num(library.temp_c)};', '  }', f'  default_operating_conditions : {library.corner};',
             '  default_max_transition : 2.5;', '  default_fanout_load : 1;', '  default_input_pin_cap : 0;',
             '  default_output_pin_cap : 0;', '  default_inout_pin_cap : 0;', '  default_cell_leakage_power : 0;',
             '  default_leakage_power_density : 0;']
    for name, variables in TEMPLATES.items():
        lines.append(f"  lu_table_template ({name}) {{")
        lines += [f"    variable_{at} : {variable};" for at, variable in enumerate(variables, 1)]
        lines.append("  }")
    for cell in library.cells:
        lines += _cell(cell, "  ")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(library: Library, path: Path) -> None:
    """Write atomically: a half-written library never stands at `path`."""
    body = text(library)  # formatted before any file is opened
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".tmp") as handle:
        handle.write(body)
    os.chmod(handle.name, 0o644)  # a temporary file is private; a library is read by every user
    os.replace(handle.name, path)
