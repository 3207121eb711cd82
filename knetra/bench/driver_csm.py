from __future__ import annotations

import math
import time

from ..characterise.bench import Netlist, extracted_netlist
from ..drivers import csm, driver, driver_fit, models, pair, playback
from ..drivers.pair import clock_pin, pair_reference_body, pair_solve, pair_tables
from ..line.response import Load
from ..line.sources import CurrentTable
from ..spice.runner import run_decks
from . import heldout
from .environment import from_environment, print_figures

QUANTITIES = {"pin_arrival": "pin_delay_s", "far_arrival": "far_delay_s", "far_slew": "far_slew_s"}
FORMS = ("solver", "playback")
K_OF_MODE = {"in_phase": 1, "out_of_phase": -1, "quiet_low": 0, "quiet_high": 0}


def playback_load_body(points, table: CurrentTable, c_out_f: float, edge: str, vdd_v: float, table_file: str,
                       span_v) -> tuple[list[str], list[str]]:
    """One table (one arc, edge and transition) played back into each load in turn: table2D with its clamped
    time input, C_out, the load; last crossings, and the pin's extremes against the span."""
    event = 0.2e-9 - table.times_s[0]
    lines = [".param cpin=1f rser=1m rseg=1m cseg=0 cfar=0",
             *playback.source_cards("drv", "pin", table_file, event, table), f"cout pin 0 {driver._num(c_out_f)}",
             *driver.load_cards("pin"), "", ".control", "set noaskquit"]
    names = []
    for point in points:
        lines += [f"* {point.name}: {point.load.name}"]
        lines += [f"alterparam {key} = {driver._num(value)}" for key, value in driver.load_values(point.load).items()]
        stop = event + table.times_s[-1] + driver.window_s(point)
        lines += ["reset", f"tran {driver._num(driver_fit.TMAX_S)} {driver._num(stop)} 0 {driver._num(driver_fit.TMAX_S)}"]
        for where, node in (("pin", "pin"), ("far", driver.far_node(point.load, "pin"))):
            more = driver._measure_lines(f"{point.name}_{edge}_{where}", node, edge, vdd_v, event, f"{edge}=last")
            lines, names = lines + more[0], names + more[1]
        more = playback.span_measures(f"{point.name}_{edge}_span", "pin", span_v)
        lines, names = lines + more[0], names + more[1]
    return lines + ["quit", ".endc"], names


def pair_playback_body(model: csm.Model, neighbour: csm.Model, line: pair.Line, mode: str, edge: str, vdd_v: float,
                       prefix: str) -> tuple[list[str], list[str], dict[str, str]]:
    victim, other = pair_tables(model, neighbour, mode, edge, line)
    event = 0.2e-9 - min(victim.times_s[0], other.times_s[0])
    files = {"victim.tab": playback.table2d_text(victim, f"victim {edge}"),
             "neighbour.tab": playback.table2d_text(other, f"neighbour, {mode}")}
    lines = [*playback.source_cards("va", "a0", "victim.tab", event, victim),
             *playback.source_cards("vb", "b0", "neighbour.tab", event, other),
             f"couta a0 0 {driver._num(model.c_out_f)}", f"coutb b0 0 {driver._num(neighbour.c_out_f)}", *pair.ladder_cards(line),
             "", ".control", "set noaskquit"]
    stop = event + max(victim.times_s[-1], other.times_s[-1]) + pair.window_s(line)
    lines += [f"tran {driver._num(driver_fit.TMAX_S)} {driver._num(stop)} 0 {driver._num(driver_fit.TMAX_S)}"]
    names = []
    for where, node in (("pin", "a0"), ("far", pair.far("a"))):
        more = driver._measure_lines(f"{prefix}_{where}", node, edge, vdd_v, event, f"{edge}=last")
        lines, names = lines + more[0], names + more[1]
    for pin in ("a0", "b0"):
        more = playback.span_measures(f"{prefix}_{pin}_span", pin, victim.span_v)
        lines, names = lines + more[0], names + more[1]
    return lines + ["quit", ".endc"], names, files


def thevenin_pair(section: dict, line: pair.Line, related_pin: str, mode: str, edge: str, corner) -> dict[str, float] | None:
    """The paper's decoupled line of the mode (C_g + (1 - k) C_c per section, k = +1, -1 or 0), driven by the
    Thevenin model with C_eff, through the loader's route domain check; None where the model has no such edge."""
    if edge not in section.get("edges", {}):
        return None
    k = K_OF_MODE[mode]
    load = Load(f"decoupled pair line, {mode}", r_line_ohm=line.r_ohm, c_line_f=line.c_g_f + (1 - k) * line.c_c_f,
                segments=pair.SEGMENTS, c_far_f=pair.RECEIVER_F, layer=pair.LAYER, length_um=pair.LENGTH_UM)
    r_d, c_d, table = driver_fit.model_for(section, edge, related_pin, load, corner)
    found = driver.predict(r_d, c_d, table, pair.TRANSITION_S, load)
    return {"pin_delay_s": found.pin_delay_s, "far_delay_s": found.far_delay_s, "far_slew_s": found.far_slew_s}


def main(cell: str, sample: str) -> int:
    """The transistor netlist on the sample's held-out points on every arc and on the coupled pair (the cell
    on line a, pair.NEIGHBOUR on line b, in each mode, the victim rising and falling), each case given twice by
    the committed current-source model: through Knetra's solver and played back with XSPICE table2D. Per
    quantity and edge the worst error over max(5% of ngspice, 2 ps) of each form is printed, and the larger of the two is
    the judged figure. What knetra fit-csm left out is printed and not judged; the Thevenin model on the
    pair's decoupled lines (k = +1, -1, 0) is a figure beside, never judged."""
    heldout.check_sample("csm", sample)
    setting = from_environment(cell)
    corner = setting.corner
    points = heldout.chosen_points("csm", sample, corner)
    model = csm.load(corner.name, cell)
    neighbour = model if cell == pair.NEIGHBOUR else csm.load(corner.name, pair.NEIGHBOUR)
    # the neighbour's netlist: the sign-off's own where it is the bench's cell, else signoff extract's
    neighbour_netlist = (Netlist(cell, setting.netlist_text, setting.ports) if cell == pair.NEIGHBOUR
                         else extracted_netlist(pair.NEIGHBOUR))
    arcs = csm.launches(cell, model.side)
    line = pair.line_values(corner)
    vdd = corner.vdd_v
    span = next(iter(next(iter(model.arcs.values())).values())).tables[0].span_v
    kept = {launch.arc: [edge for edge in launch.edges if model.has(launch.related_pin, edge)] for launch in arcs}
    section = models.section(corner.name, cell, "current_source")
    for arc, edges in section.get("left_out", {}).items():
        for edge, quantities in edges.items():
            print(f"# {arc}, {edge} edge left out of the current source at {corner.name}: " + "; ".join(
                f"{quantity} {found['worst_over_bound']:.3f} of the bound at {found['point']}" for quantity, found in quantities.items()))
    # a pair mode and victim edge that missed in fit-csm's own pair check is left out of the model's use there
    pair_left_out = section.get("pair_left_out", {})
    for mode, edges in pair_left_out.items():
        for edge, found in edges.items():
            print(f"# pair {mode}, victim {edge} left out of the current source's use at {corner.name}: "
                  f"{found['worst_over_bound']:.3f} of the bound at {found['point']} in knetra fit-csm's pair check; not judged here")
    for found in model.ranges:
        print(f"# left out of the current source at {corner.name}: {found.text()}; its points are not judged here")
    claimed = {(launch.arc, edge): [point for point in points if model.refusal(launch.related_pin, edge, point.transition_s, point.load) is None]
               for launch in arcs for edge in kept[launch.arc]}
    paired = all(m.has(clock_pin(m), edge) for m in (model, neighbour) for edge in ("rise", "fall"))
    if not paired:
        print(f"# the pair is not played at {corner.name}: a clock edge of {cell} or {pair.NEIGHBOUR} is left out")
    print(heldout.note(sample, points, len(driver_fit.heldout_points(corner))) + (", and every pair case" if paired else ""))

    # decks: transistor references, playback
    decks, plan = [], []
    for launch in arcs:
        body, names = driver.cell_body(points, launch, vdd, driver_fit.TMAX_S)
        decks.append(setting.deck(f"{cell} {launch.output} on the held-out loads, {launch.arc}", body, names,
                                  f"{cell} csm bench {launch.arc} {corner.name}", len(points)))
        plan.append(("reference", launch, None, None))
        for edge in kept[launch.arc]:
            for transition in sorted({point.transition_s for point in claimed[(launch.arc, edge)]}):
                table = model.tables(launch.related_pin, edge).at(transition, f"{launch.arc} {edge}")
                chosen = [point for point in claimed[(launch.arc, edge)] if point.transition_s == transition]
                body, names = playback_load_body(chosen, table, model.c_out_f, edge, vdd, "drv.tab", span)
                decks.append(setting.deck(f"{cell} current source played back, {launch.arc}, {edge}, {transition * 1e12:g} ps", body,
                                          names, f"{cell} csm playback {launch.arc} {edge} {corner.name}", len(chosen), cell=False,
                                          files={"drv.tab": playback.table2d_text(table, f"{cell} {launch.arc} {edge} {transition * 1e12:g} ps")}))
                plan.append(("playback", launch, edge, chosen))
    clock = arcs[0]
    for mode in pair.MODES if paired else ():
        body, names, instances, others = pair_reference_body(setting, model, neighbour, neighbour_netlist, mode, line)
        decks.append(setting.deck(f"{cell} pair, {mode}", body, names, f"{cell} csm pair {mode} {corner.name}", 2,
                                  instances=instances, others=others))
        plan.append(("pair reference", clock, mode, None))
        for edge, _ in pair.EVENTS:
            body, names, files = pair_playback_body(model, neighbour, line, mode, edge, vdd, f"q_{mode}_{edge}")
            decks.append(setting.deck(f"{cell} pair played back, {mode}, victim {edge}", body, names,
                                      f"{cell} csm pair playback {mode} {edge} {corner.name}", 1, cell=False, files=files))
            plan.append(("pair playback", clock, (mode, edge), None))
    results = run_decks(decks)

    # the solver, timed
    rows = {(form, quantity, edge): [] for form in FORMS for quantity in QUANTITIES for edge in ("rise", "fall")}
    solver_s, solver_cases, reference_cpu_s, reference_cases = 0.0, 0, 0.0, 0
    pair_rows, thevenin_rows = {}, {}
    thevenin = models.section(corner.name, cell, "driver") if "driver" in models.read(corner.name, cell) else {}
    # each arc's transistor values, and each pair playback's, by what they belong to
    references = {launch.arc: result["values"] for (kind, launch, _, _), result in zip(plan, results) if kind == "reference"}
    pair_played = {which: result["values"] for (kind, _, which, _), result in zip(plan, results) if kind == "pair playback"}
    for (kind, launch, which, chosen), result in zip(plan, results):
        values = result["values"]
        if kind == "reference":
            reference_cpu_s += result.get("cpu_s", math.nan)
            reference_cases += len(points)
            for edge in kept[launch.arc]:
                for point in claimed[(launch.arc, edge)]:
                    label = f"{launch.related_pin}: {point.name} ({point.load.name}, {point.transition_s * 1e12:g} ps)"
                    table = model.table_for(launch.related_pin, edge, point.transition_s, point.load, label)
                    started = time.process_time()
                    figures = csm.predict(table, model.c_out_f, point.load, vdd, edge, label)
                    solver_s += time.process_time() - started
                    solver_cases += 1
                    for quantity, key in QUANTITIES.items():
                        rows[("solver", quantity, edge)].append((label, getattr(figures, key), values[f"{point.name}_{edge}_{key}"]))
        elif kind == "playback":
            edge = which
            reference = references[launch.arc]
            for point in chosen:
                label = f"{launch.related_pin}: {point.name} ({point.load.name}, {point.transition_s * 1e12:g} ps)"
                playback.check_span(values, f"{point.name}_{edge}_span", span, label)
                for quantity, key in QUANTITIES.items():
                    rows[("playback", quantity, edge)].append((label, values[f"{point.name}_{edge}_{key}"], reference[f"{point.name}_{edge}_{key}"]))
        elif kind == "pair reference":
            mode = which
            reference_cpu_s += result.get("cpu_s", math.nan)
            reference_cases += 2
            for edge, _ in pair.EVENTS:
                measured = {key: values[f"p_{mode}_{edge}_{key}"] for key in ("pin_delay_s", "far_delay_s", "far_slew_s")}
                label = f"pair {mode}, victim {edge}"
                paper = thevenin_pair(thevenin, line, launch.related_pin, mode, edge, corner) if thevenin else None
                if paper:
                    thevenin_rows.setdefault(mode, []).extend((f"{label} {quantity}", paper[key], measured[key]) for quantity, key in QUANTITIES.items())
                if edge in pair_left_out.get(mode, {}):
                    continue
                started = time.process_time()
                solved = pair_solve(model, neighbour, line, mode, edge, vdd)
                solver_s += time.process_time() - started
                solver_cases += 1
                for quantity, key in QUANTITIES.items():
                    rows[("solver", quantity, edge)].append((label, solved[key], measured[key]))
                    pair_rows.setdefault(mode, []).append((f"{label} {quantity}", solved[key], measured[key]))
                played = pair_played[(mode, edge)]
                for pin in ("a0", "b0"):
                    playback.check_span(played, f"q_{mode}_{edge}_{pin}_span", span, label)
                for quantity, key in QUANTITIES.items():
                    rows[("playback", quantity, edge)].append((label, played[f"q_{mode}_{edge}_{key}"], measured[key]))

    # figures
    figures, notes = {}, []
    for quantity in QUANTITIES:
        for edge in ("rise", "fall"):
            worst_of_forms = []
            for form in FORMS:
                worst, label, count = driver.worst_over_bound(rows[(form, quantity, edge)])
                figures[f"{form}_{quantity}_{edge}_worst_over_bound"] = worst
                notes.append(f"# {form} {quantity} {edge}: worst {worst:.3f} of the bound at {label}, {count} points")
                worst_of_forms.append(worst)
            figures[f"{quantity}_{edge}_worst_over_bound"] = max(worst_of_forms)
    for mode, values in pair_rows.items():
        worst, label, _ = driver.worst_over_bound(values)
        figures[f"pair_{mode}_solver_worst_over_bound"] = worst
        notes.append(f"# pair {mode}, current source through the solver: worst {worst:.3f} of the bound at {label}")
    for mode, values in thevenin_rows.items():
        worst, label, _ = driver.worst_over_bound(values)
        figures[f"pair_{mode}_thevenin_worst_over_bound"] = worst
        notes.append(f"# pair {mode}, the paper's Thevenin model on its decoupled line: worst {worst:.3f} of the bound at {label}")
    if not thevenin_rows:
        notes.append(f"# the paper's Thevenin model has no edge at {corner.name} (left out on the held-out loads): not played on the pair")
    figures["points"] = float(len(rows[("solver", "pin_arrival", "rise")]) + len(rows[("solver", "pin_arrival", "fall")]))
    figures["solver_ms_per_case"] = 1e3 * solver_s / solver_cases
    figures["ngspice_cpu_s_per_case"] = reference_cpu_s / reference_cases
    notes.append(f"# speed: Knetra's solver {figures['solver_ms_per_case']:.1f} ms of CPU per case over {solver_cases} cases; "
                 f"the transistor runs {figures['ngspice_cpu_s_per_case']:.2f} s of CPU per case over {reference_cases} cases (a benchmark, not judged)")
    for line_text in notes:
        print(line_text)
    print_figures(figures)
    return 0
