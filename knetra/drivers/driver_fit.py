from __future__ import annotations

import json
import math
from pathlib import Path

from ..characterise import flop, latch
from ..characterise.bench import CellBench, extracted_netlist
from ..kit.cells import cell_function, delay_arcs
from ..kit.corners import LIMITS, Corner, corner_by_name
from ..line.response import Load
from ..liberty.reader import read
from ..spice.runner import run_decks
from . import driver, models, route_domain

TMAX_S = 16e-12  # the characterisation's time step (its halving test)

# lumped design loads (fF) below the corner's top, which design_lumped adds
DESIGN_LUMPED_FF = [1, 3, 10, 30, 70, 150, 300, 500, 800, 1200, 1800]
# RC design loads, each built through the route domain's check at every corner: a via stack into a lumped
# load, and lines of both layers from short to long, from the in-phase C_g to C_g + 4 C_c
DESIGN_RC = ["series 30 ohm into 600 fF",
             "line Metal3 W 0.4 um S 0.21 um, 100 um, edge C_g + 1 C_c, receiver 5 fF",
             "line Metal3 W 0.2 um S 0.21 um, 300 um, inner C_g + 2 C_c, receiver 2 fF",
             "line Metal3 W 0.2 um S 0.21 um, 1200 um, inner C_g, receiver 2 fF",
             "line Metal3 W 0.2 um S 0.21 um, 1500 um, inner C_g + 4 C_c, receiver 10 fF",
             "line TopMetal1 W 1.64 um S 1.64 um, 1000 um, edge C_g + 1 C_c, receiver 2 fF"]
# held-out loads, disjoint from the design ones: lumped between them; the domain's corners (the longest and
# heaviest line, the in-phase line at minimum spacing, the shortest line, TopMetal1, the largest via stack
# into a heavy load) and a line between the design ones
HELDOUT_LUMPED_FF = [2, 20, 220, 1000, 2100]
HELDOUT_RC = ["line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g + 4 C_c, receiver 20 fF",
              "line Metal3 W 0.2 um S 0.21 um, 2000 um, inner C_g, receiver 2 fF",
              "line Metal3 W 0.2 um S 0.21 um, 50 um, edge C_g, receiver 2 fF",
              "line TopMetal1 W 1.64 um S 1.64 um, 2000 um, inner C_g + 2 C_c, receiver 2 fF",
              "line Metal3 W 0.3 um S 0.21 um, 600 um, edge C_g + 2 C_c, receiver 5 fF",
              "series 38 ohm into 1500 fF"]
# held-out loads outside the domain, a lumped resistance ahead of the whole load: the Thevenin model refuses
# them and the current-source driver is judged on them
HELDOUT_OUTSIDE = ["series 1 kohm into 1 pF"]
HELDOUT_TRANSITIONS_S = [50e-12, 600e-12]  # between the Liberty's clock transitions


def design_lumped(corner: Corner) -> list[Load]:
    top, _ = route_domain.design_top_f(corner)
    return route_domain.built([f"lumped {ff:g} fF" for ff in DESIGN_LUMPED_FF], corner) + [
        route_domain.check(Load(f"lumped {top * 1e15:.1f} fF (top)", c_pin_f=top), corner)]


def design_rc(corner: Corner) -> list[Load]:
    return route_domain.built(DESIGN_RC, corner)


def heldout_loads(corner: Corner) -> list[Load]:
    """The held-out loads, those inside the domain first (each checked), then those outside it (each checked
    to lie outside)."""
    return (route_domain.built([f"lumped {ff:g} fF" for ff in HELDOUT_LUMPED_FF] + HELDOUT_RC, corner)
            + route_domain.outside(HELDOUT_OUTSIDE, corner))


def launches(cell: str, side: int = 0) -> list[driver.Launch]:
    """How the transistor decks launch each delay arc of the output that drives a route, from the cell's
    function: a flip-flop's clock edge in the side state `side` of flop.clock_sides (Q; the other output
    open), its clear and its preset; a latch's opening edge, each data pin through the open latch and its
    clear asserting then releasing while open (Q); a clock gate's CLK with the latch holding 1 (GCLK)."""
    function = cell_function(cell)
    bench = CellBench(function, None, None, 0.0)
    arcs = {(arc.related_pin, arc.pin): arc.timing_type for arc in delay_arcs(function)}
    if function.ff:
        p = flop.pins_of(bench)
        sides = flop.clock_sides(p)
        if not 0 <= side < len(sides):
            raise driver.DriverError(f"{cell}: no clock side state {side} (it has {len(sides)})")
        ones, zeros = sides[side]
        idle, active = (0, 1) if p.clock_active else (1, 0)
        start = {p.clear: p.on(p.clear), **({p.preset: p.off(p.preset)} if p.preset else {}), **ones, p.clock: idle}
        found = [driver.Launch(f"{p.clock} {arcs[(p.clock, p.q)]}", p.clock, p.q, tuple(start.items()),
                               ((p.clear, 0.3e-9, p.off(p.clear)),),
                               tuple((pin, 1.5, level) for pin, level in zeros.items() if level != ones[pin]))]
        # the asynchronous arcs: a value stored by a quick clock edge at t1, then the pin asserted a window later
        for pin, stored, edge in ((p.clear, ones, "fall"), (p.preset, zeros, "rise")):
            if not pin or (pin, p.q) not in arcs:
                continue
            levels = {p.clear: p.off(p.clear), **({p.preset: p.off(p.preset)} if p.preset else {}), **stored, p.clock: idle}
            found.append(driver.Launch(f"{pin} {arcs[(pin, p.q)]}", pin, p.q, tuple(levels.items()),
                                       windowed=((p.clock, 0, active),), toggles=(1,), events=((edge, 1),)))
        return found
    p = latch.pins_of(bench)
    (output,) = p.outputs
    inactive = {p.clear: 1 - p.clear_active} if p.clear else {}
    if p.gate:
        ones = latch.enable_sides(p)[0]
        return [driver.Launch(f"{p.enable} {arcs[(p.enable, output)]}", p.enable, output,
                              tuple({**inactive, **ones, p.enable: p.open_level}.items()), toggles=(0, 1),
                              events=(("rise", 0), ("fall", 1)))]
    ones, zeros = latch.store_sides(p)[0]
    found = [driver.Launch(f"{p.enable} {arcs[(p.enable, output)]}", p.enable, output,
                           tuple({**inactive, **zeros, p.enable: p.open_level}.items()),
                           ((p.enable, 0.3e-9, p.closed_level),) + tuple((pin, 0.6e-9, level) for pin, level in ones.items()
                                                                       if level != zeros[pin]),
                           tuple((pin, 1.5, level) for pin, level in zeros.items() if level != ones[pin]))]
    for pin in p.data_pins:
        if (pin, output) not in arcs:
            continue
        low = dict(latch.data_sides(p, pin)[0], **{pin: 0})
        rises = p.output(output, p.open_level, dict(low, **{pin: 1}), p.stored(dict(low, **{pin: 1})))
        found.append(driver.Launch(f"{pin} {arcs[(pin, output)]}", pin, output, tuple({**inactive, **low, p.enable: p.open_level}.items()),
                                   toggles=(0, 1), events=(("rise", 0), ("fall", 1)) if rises else (("fall", 0), ("rise", 1))))
    if p.clear:
        ones = latch.data_levels(p, 1)[0]
        found.append(driver.Launch(f"{p.clear} clear, preset on release", p.clear, output,
                                   tuple({p.clear: 1 - p.clear_active, **ones, p.enable: p.open_level}.items()),
                                   toggles=(0, 1), events=(("fall", 0), ("rise", 1))))
    return found


def liberty_arcs(lib_cell, output: str) -> list[str]:
    """The delay arcs of an output in a Liberty cell, named as the launches name them ("CLK rising_edge")."""
    return [f"{timing.related_pin} {timing.timing_type}" for timing in lib_cell.pin(output).timings
            if "cell_rise" in timing.tables or "cell_fall" in timing.tables]


def left_out_arcs(lib_path: Path, output: str) -> set[str]:
    """The delay arcs of an output that the summary beside a library records as left out of it (knetra
    characterise), named as liberty_arcs names them; none where no summary stands beside it."""
    summary = lib_path.with_suffix(".summary.json")
    if not summary.is_file():
        return set()
    try:
        found = json.loads(summary.read_text()).get("left_out_arcs", [])
    except json.JSONDecodeError as error:
        raise driver.DriverError(f"{summary}: not JSON: {error}") from None
    return {f"{arc['related_pin']} {arc['timing_type']}" for arc in found if arc["pin"] == output}


def arc_mismatch(cell: str, arcs: list[str], lib_path: Path) -> list[str]:
    """Where a flip-flop's model arcs and its Liberty's delay arcs of the same output differ: each arc in one
    only, named with the side it is missing from; an arc that the library's summary records as left out of
    it may stand in the model alone."""
    output = launches(cell)[0].output
    written = liberty_arcs(read(lib_path).cells[0], output)
    left = left_out_arcs(lib_path, output)
    return ([f"{arc}: in {lib_path}, not in the model" for arc in written if arc not in arcs]
            + [f"{arc}: in the model, not in {lib_path}" for arc in arcs if arc not in written and arc not in left])


PROBE_LOAD_F = 30e-15


def slowest_side(cell: str, corner: Corner) -> tuple[int, dict]:
    """(index into flop.clock_sides, the probe's delays): the clock side state whose rise plus fall delay is
    the largest at one point (lumped 30 fF at the middle transition of the Liberty's index_1), as the Liberty
    keeps the slowest side state. A cell with one side state needs no run."""
    function = cell_function(cell)
    if not function.ff:
        return 0, {}
    sides = flop.clock_sides(flop.pins_of(CellBench(function, None, None, 0.0)))
    if len(sides) == 1:
        return 0, {}
    bench = CellBench(function, corner, extracted_netlist(cell), TMAX_S)
    transitions = transitions_s(cell, corner, flop.pins_of(bench).clock)
    point = driver.Point("p0", transitions[len(transitions) // 2], Load(f"lumped {PROBE_LOAD_F * 1e15:g} fF", c_pin_f=PROBE_LOAD_F))
    decks = []
    for side in range(len(sides)):
        launch = launches(cell, side)[0]
        body, names = driver.cell_body([point], launch, corner.vdd_v, TMAX_S)
        decks.append(bench.deck("lines.sp.j2", names, f"{cell} clock side state {side} at {corner.name}", transients=1,
                                title=f"clock side state {side} of {cell}: {dict(launch.start)}", notes=[], body=body))
    found = {}
    for side, result in enumerate(run_decks(decks)):
        found[side] = {edge: result["values"][f"p0_{edge}_pin_delay_s"] for edge in ("rise", "fall")}
    return slowest(found), found


def slowest(delays: dict[int, dict[str, float]]) -> int:
    """The side state whose rise plus fall delay is the largest (the first of equal ones); none is an error."""
    if not delays:
        raise driver.DriverError("no side state to choose from")
    return max(delays, key=lambda side: (delays[side]["rise"] + delays[side]["fall"], -side))


def side_note(cell: str, side: int, probe: dict) -> dict:
    """What a model file records of its clock side state: the index, the levels and the probe's delays."""
    function = cell_function(cell)
    if not function.ff:
        return {"index": 0}
    ones, zeros = flop.clock_sides(flop.pins_of(CellBench(function, None, None, 0.0)))[side]
    return {"index": side, "stores_1": ones, "stores_0": zeros,
            "probe_delay_ps": {str(k): {edge: round(v * 1e12, 3) for edge, v in found.items()} for k, found in probe.items()}}


def side_of(section: dict) -> int:
    """The clock side state a model was fitted in (0 for a model written before it was recorded)."""
    return int(section.get("clock_side", {}).get("index", 0))


def transitions_s(cell: str, corner: Corner, related_pin: str) -> list[float]:
    """The Liberty's index_1 of the delay tables of this related pin, at this corner."""
    lib = read(Path("lib") / corner.name / f"{cell}.lib").cells[0]
    for pin in lib.pins:
        for timing in pin.timings:
            if timing.related_pin == related_pin and ("cell_rise" in timing.tables or "cell_fall" in timing.tables):
                table = timing.tables.get("cell_rise") or timing.tables["cell_fall"]
                return [value * 1e-9 for value in table.index_1]
    raise driver.DriverError(f"lib/{corner.name}/{cell}.lib: no delay table related to {related_pin}")


def design_points(cell: str, corner: Corner, related_pin: str) -> list[driver.Point]:
    transitions = transitions_s(cell, corner, related_pin)
    points = [driver.Point(f"l{i}_{k}", t, load) for i, t in enumerate(transitions) for k, load in enumerate(design_lumped(corner))]
    chosen = [transitions[0], transitions[len(transitions) // 2], transitions[-1]]
    points += [driver.Point(f"r{i}_{k}", t, load) for i, t in enumerate(chosen) for k, load in enumerate(design_rc(corner))]
    return points


def heldout_points(corner: Corner) -> list[driver.Point]:
    """h<i>_<k>: transition i of HELDOUT_TRANSITIONS_S, load k of heldout_loads (the same names at every corner)."""
    return [driver.Point(f"h{i}_{k}", t, load) for i, t in enumerate(HELDOUT_TRANSITIONS_S)
            for k, load in enumerate(heldout_loads(corner))]


def heldout_names() -> list[str]:
    """The names of heldout_points, at any corner, without building the loads."""
    count = len(HELDOUT_LUMPED_FF) + len(HELDOUT_RC) + len(HELDOUT_OUTSIDE)
    return [f"h{i}_{k}" for i in range(len(HELDOUT_TRANSITIONS_S)) for k in range(count)]


def in_domain(points: list[driver.Point], corner: Corner) -> tuple[list[driver.Point], list[driver.Point]]:
    """(the points whose load the route domain holds, the others)."""
    inside = [point for point in points if route_domain.refusal(point.load, corner) is None]
    return inside, [point for point in points if point not in inside]


POINTS_PER_DECK = 12  # each arc's points go, in their order, into decks of at most this many transients (a count)


def parts(points: list[driver.Point]) -> list[list[driver.Point]]:
    """The points in their order, cut into runs of POINTS_PER_DECK (the last one shorter)."""
    if not points:
        raise driver.DriverError("no point to run")
    return [points[at:at + POINTS_PER_DECK] for at in range(0, len(points), POINTS_PER_DECK)]


def point_decks(bench: CellBench, launch: driver.Launch, points: list[driver.Point], corner: Corner, label: str,
                title: str, notes: list[str]) -> list:
    """The transistor runs of one arc on `points`, one deck a part of parts()."""
    cut = parts(points)
    decks = []
    for number, part in enumerate(cut, 1):
        body, names = driver.cell_body(part, launch, corner.vdd_v, TMAX_S)
        decks.append(bench.deck("lines.sp.j2", names, f"{label}, part {number} of {len(cut)}", transients=len(part),
                                title=f"{title}, points {part[0].name} to {part[-1].name} ({number} of {len(cut)})",
                                notes=notes, body=body))
    return decks


def merged(results: list[dict], where: str) -> dict:
    """One arc's runs as one: {"keys": each deck's run key, "values": every figure, "transients": their sum};
    a figure that two decks both give is an error."""
    values: dict[str, float] = {}
    for result in results:
        twice = sorted(values.keys() & result["values"].keys())
        if twice:
            raise driver.DriverError(f"{where}: {twice[0]} is given by two decks")
        values.update(result["values"])
    return {"keys": [result["key"] for result in results], "values": values,
            "transients": sum(result["transients"] for result in results)}


def run_arcs(decks_by_arc: list[list], wheres: list[str]) -> list[dict]:
    """Every deck of every arc on the pool at once; merged() per arc, in the arcs' order."""
    results = iter(run_decks([deck for decks in decks_by_arc for deck in decks]))
    return [merged([next(results) for _ in decks], where) for decks, where in zip(decks_by_arc, wheres)]


def fit_decks(cell: str, corner: Corner, launch: driver.Launch) -> tuple[list, list[driver.Point]]:
    bench = CellBench(cell_function(cell), corner, extracted_netlist(cell), TMAX_S)
    points = design_points(cell, corner, launch.related_pin)
    decks = point_decks(bench, launch, points, corner, f"{cell} {launch.output} driver fit, {launch.arc}, at {corner.name}",
                        f"driver fit of {cell} {launch.output}, {launch.arc}: design loads at the transitions of "
                        f"{launch.related_pin}", [f"{launch.output} drives each load, any other output open; delays from "
                                                  f"{launch.related_pin}'s 50% point"])
    return decks, points


def heldout_decks(cell: str, corner: Corner, launch: driver.Launch) -> list:
    bench = CellBench(cell_function(cell), corner, extracted_netlist(cell), TMAX_S)
    return point_decks(bench, launch, heldout_points(corner), corner,
                       f"{cell} {launch.output} held-out loads, {launch.arc}, at {corner.name}",
                       f"held-out loads of the driver model of {cell} {launch.output}, {launch.arc}", [])


def design_runs(cell: str, corner: Corner, arcs: list[driver.Launch]) -> list[tuple[list[driver.Point], dict]]:
    """(design points, merged runs) of each arc."""
    built = [fit_decks(cell, corner, launch) for launch in arcs]
    results = run_arcs([decks for decks, _ in built], [f"{cell} {launch.arc} design loads at {corner.name}" for launch in arcs])
    return [(points, result) for (_, points), result in zip(built, results)]


def heldout_runs(cell: str, corner: Corner, arcs: list[driver.Launch]) -> list[dict]:
    """The merged runs of each arc on the held-out points (cached by content: the current-source fit runs the
    same decks)."""
    return run_arcs([heldout_decks(cell, corner, launch) for launch in arcs],
                    [f"{cell} {launch.arc} held-out loads at {corner.name}" for launch in arcs])


def edge_data(points: list[driver.Point], values: dict, edge: str, corner: Corner) -> driver.EdgeData:
    """The measures of one output edge, by point; a figure the deck did not give is an error naming it."""
    def value(point, key):
        name = f"{point.name}_{edge}_{key}"
        if name not in values:
            raise driver.DriverError(f"{corner.name}: the fit deck gave no {name} ({point.load.name})")
        return values[name]

    lumped = [p for p in points if p.load.lumped]
    transitions = sorted({p.transition_s for p in lumped})
    loads = sorted({p.load.c_pin_f for p in lumped})
    at = {(p.transition_s, p.load.c_pin_f): p for p in lumped}
    if len(at) != len(transitions) * len(loads):
        raise driver.DriverError(f"{corner.name}: the lumped design points do not fill a grid")
    delays = [[value(at[(t, c)], "pin_delay_s") for c in loads] for t in transitions]
    slews = [[value(at[(t, c)], "pin_slew_s") for c in loads] for t in transitions]
    rc = [(p.transition_s, p.load, {key: value(p, key) for key in ("pin_delay_s", "far_delay_s", "far_slew_s")})
          for p in points if not p.load.lumped]
    return driver.EdgeData(edge, transitions, loads, delays, slews, rc)


def table_json(table: driver.Table) -> dict:
    return {"index_1_ns": [t * 1e9 for t in table.index_1], "index_2_pf": [c * 1e12 for c in table.index_2],
            "t0_ns": [[v * 1e9 for v in row] for row in table.t0], "tau_ns": [[v * 1e9 for v in row] for row in table.tau]}


def table_of(section: dict) -> driver.Table:
    return driver.Table([t * 1e-9 for t in section["index_1_ns"]], [c * 1e-12 for c in section["index_2_pf"]],
                        [[v * 1e-9 for v in row] for row in section["t0_ns"]], [[v * 1e-9 for v in row] for row in section["tau_ns"]])


def fit(cell: str, corner_name: str) -> dict:
    """The driver of the cell's route-driving output: every arc's fit decks run on the pool at once; per output
    edge one R_D and C_D over every arc that launches it, and each arc's (t0, tau) table."""
    corner = corner_by_name(LIMITS, corner_name)
    side, probe = slowest_side(cell, corner)
    arcs = launches(cell, side)
    runs = design_runs(cell, corner, arcs)
    found = driver.fit_edges({edge: {launch.related_pin: edge_data(points, result["values"], edge, corner)
                                     for launch, (points, result) in zip(arcs, runs) if edge in launch.edges}
                              for edge in ("rise", "fall")})
    edges = {}
    for edge in ("rise", "fall"):
        tables = found[edge].pop("tables")
        edges[edge] = dict(found[edge], tables={pin: table_json(table) for pin, table in tables.items()})
    _, top_note = route_domain.design_top_f(corner)
    return {"output": arcs[0].output, "arcs": [launch.arc for launch in arcs], "edges": edges, "design_top": top_note,
            "clock_side": side_note(cell, side, probe),
            "fit_runs": [key for _, result in runs for key in result["keys"]],
            "transients": sum(result["transients"] for _, result in runs),
            "design_loads": [load.name for load in design_lumped(corner)] + [load.name for load in design_rc(corner)],
            "heldout_loads": [load.name for load in heldout_loads(corner)],
            "segments": driver.SEGMENTS, "ceff_rounds_limit": driver.CEFF_ROUNDS}


QUANTITIES = {"pin_arrival": "pin_delay_s", "far_arrival": "far_delay_s", "far_slew": "far_slew_s"}


def heldout_check(cell: str, corner: Corner, section: dict) -> tuple[dict[str, dict], dict[str, dict]]:
    """Per edge and quantity, the worst error over the bound of the closed form against the transistor netlist
    over every arc, with its point: on the held-out points inside the route domain (the test that decides
    which edges the model file keeps), and on those outside it (measured beside, never a use of the model).
    The sign-off's driver bench repeats both on its own runs, with the playback beside them."""
    points, arcs = heldout_points(corner), launches(cell, side_of(section))
    inside, outside = in_domain(points, corner)
    references = heldout_runs(cell, corner, arcs)
    found = ({}, {})
    for edge in ("rise", "fall"):
        rows = ({quantity: [] for quantity in QUANTITIES}, {quantity: [] for quantity in QUANTITIES})
        for launch, reference in zip(arcs, references):
            if edge not in launch.edges:
                continue
            r_d, c_d, table = edge_model(section, edge, launch.related_pin)
            for group, chosen in enumerate((inside, outside)):
                for point in chosen:
                    model = driver.predict(r_d, c_d, table, point.transition_s, point.load)
                    label = f"{launch.related_pin}: {point.load.name}, {point.transition_s * 1e12:g} ps"
                    for quantity, attribute in QUANTITIES.items():
                        rows[group][quantity].append((label, getattr(model, attribute),
                                                      reference["values"][f"{point.name}_{edge}_{attribute}"]))
        for group in (0, 1):
            if any(rows[group].values()):
                found[group][edge] = {quantity: dict(zip(("worst_over_bound", "point", "points"), driver.worst_over_bound(values)))
                                      for quantity, values in rows[group].items()}
    return found


def write(cell: str, corner_name: str, root: Path = models.MODELS) -> tuple[str, dict]:
    """Fit, judge each edge on the held-out loads inside the route domain, and keep in the model file only the
    edges that pass; an edge that misses is left out and named in the section's `left_out` with its measured
    error. The errors on the held-out loads outside the domain are recorded as the form's limit there."""
    corner = corner_by_name(LIMITS, corner_name)
    section = fit(cell, corner_name)
    check, outside = heldout_check(cell, corner, section)
    section["heldout_check"] = check
    section["outside_domain"] = {"loads": [load.name for load in route_domain.outside(HELDOUT_OUTSIDE, corner)],
                                 "refusal": [route_domain.refusal(load, corner) for load in route_domain.outside(HELDOUT_OUTSIDE, corner)],
                                 "measured": outside}
    section["domain"] = route_domain.record(corner)
    section["left_out"] = {}
    for edge, quantities in check.items():
        if max(q["worst_over_bound"] for q in quantities.values()) > 1:
            section["left_out"][edge] = {name: q for name, q in quantities.items() if q["worst_over_bound"] > 1}
            del section["edges"][edge]
    path = models.write_section(corner_name, cell, "driver", section,
                                f"knetra fit-driver --cell {cell} --corner {corner_name} (knetra/drivers/driver_fit.py)", root)
    return str(path), section


def model_for(section: dict, edge: str, related_pin: str, load: Load, corner: Corner) -> tuple[float, float, driver.Table]:
    """(R_D, C_D, table) of one output edge for a load inside the route domain; a load outside it is refused,
    naming the load and the limit."""
    found = route_domain.refusal(load, corner)
    if found is not None:
        raise route_domain.DomainError(f"the Thevenin driver refuses {found}")
    return edge_model(section, edge, related_pin)


def edge_model(section: dict, edge: str, related_pin: str) -> tuple[float, float, driver.Table]:
    """(R_D, C_D, the (t0, tau) table of the arc from `related_pin`) of one output edge."""
    if edge not in section["edges"]:
        raise driver.DriverError(f"the model has no {edge} edge" + (" (left out: it missed on the held-out loads)"
                                                                    if edge in section.get("left_out", {}) else ""))
    e = section["edges"][edge]
    if not all(math.isfinite(e[key]) for key in ("r_driver_ohm", "c_driver_f")):
        raise driver.DriverError(f"{edge} edge: R_D or C_D is not finite")
    if related_pin not in e["tables"]:
        raise driver.DriverError(f"{edge} edge: no table of the arc from {related_pin}")
    return e["r_driver_ohm"], e["c_driver_f"], table_of(e["tables"][related_pin])
