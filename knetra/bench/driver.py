"""The driver bench of the sign-off: at its corner, the transistor netlist drives the held-out points of its
sample (knetra/bench/heldout.py) on every arc of the model; the committed driver model gives the points inside
the route domain twice, in closed form and played back in ngspice (a PWL ramp at the (t0, tau) that Knetra
read at its C_eff, R_D, C_D, the load). Per quantity (driver-pin arrival, far-end arrival, far-end slew) and
edge, the worst error over max(5% of ngspice, 2 ps) of each form over the arcs is printed, and the larger of
the two as the judged figure. The points outside the domain must each be refused by the model's loader, by
name (outside_unrefused counts those that are not); the closed form's errors there are printed beside, as the
form's measured limit, never judged."""
from __future__ import annotations

from ..drivers import driver, driver_fit, models, route_domain
from ..spice.runner import run_decks
from . import heldout
from .environment import BenchError, from_environment, print_figures

QUANTITIES = {"pin_arrival": "pin_delay_s", "far_arrival": "far_delay_s", "far_slew": "far_slew_s"}


def judge(rows: dict, edges) -> tuple[dict, list[str]]:
    """Figures and the worst point of each class; rows[(form, quantity, edge)] holds (name, model s,
    ngspice s) over every arc and point."""
    figures, notes = {}, []
    for quantity in QUANTITIES:
        for edge in edges:
            worst_of_forms = []
            for form in ("closed_form", "playback"):
                worst, label, count = driver.worst_over_bound(rows[(form, quantity, edge)])
                figures[f"{form}_{quantity}_{edge}_worst_over_bound"] = worst
                notes.append(f"# {form} {quantity} {edge}: worst {worst:.3f} of the bound at {label}, {count} points")
                worst_of_forms.append(worst)
            figures[f"{quantity}_{edge}_worst_over_bound"] = max(worst_of_forms)
    return figures, notes


def closed_form(section: dict, points, launch, edges, corner) -> tuple[dict, dict]:
    """(values by the decks' names, per point and edge (R_D, C_D, t0, tau) for the playback) of one arc, each
    point's model taken through the loader's domain check."""
    values, ramps = {}, {}
    for point in points:
        ramps[point.name] = {}
        for edge in edges:
            r_d, c_d, table = driver_fit.model_for(section, edge, launch.related_pin, point.load, corner)
            model = driver.predict(r_d, c_d, table, point.transition_s, point.load)
            ramps[point.name][edge] = (r_d, c_d, model.t0_s, model.tau_s)
            values.update({f"{point.name}_{edge}_pin_delay_s": model.pin_delay_s, f"{point.name}_{edge}_pin_slew_s": model.pin_slew_s,
                           f"{point.name}_{edge}_far_delay_s": model.far_delay_s, f"{point.name}_{edge}_far_slew_s": model.far_slew_s})
    return values, ramps


def refused(section: dict, points, launch, edges, corner) -> list[str]:
    """The points outside the domain that the loader does not refuse by the load's name."""
    missed = []
    for point in points:
        for edge in edges:
            try:
                driver_fit.model_for(section, edge, launch.related_pin, point.load, corner)
            except route_domain.DomainError as error:
                if point.load.name in str(error):
                    continue
            missed.append(f"{launch.related_pin} {edge}: {point.name} ({point.load.name})")
    return missed


def main(cell: str, sample: str) -> int:
    heldout.check_sample("driver", sample)
    setting = from_environment(cell)
    corner = setting.corner
    chosen = heldout.chosen_points("driver", sample, corner)
    points, outside = driver_fit.in_domain(chosen, corner)
    section = models.section(corner.name, cell, "driver")
    print(heldout.note(sample, chosen, len(driver_fit.heldout_points(corner))) + f", {len(outside)} of them outside the route domain")
    edges = tuple(edge for edge in ("rise", "fall") if edge in section["edges"])
    if not points or not edges or not outside:
        raise BenchError(f"no held-out point inside or outside the route domain, or no edge of the model at {corner.name}: "
                         "nothing to judge")
    for edge, missed in section.get("left_out", {}).items():
        print(f"# {edge} edge left out of the model at {corner.name}: " + "; ".join(
            f"{quantity} {found['worst_over_bound']:.3f} of the bound at {found['point']}" for quantity, found in missed.items()))
    decks, plan, unrefused = [], [], []
    every = points + outside
    for launch in driver_fit.launches(cell, driver_fit.side_of(section)):
        arc_edges = tuple(edge for edge in launch.edges if edge in edges)
        if not arc_edges:
            continue
        closed, ramps = closed_form(section, points, launch, arc_edges, corner)
        unrefused += refused(section, outside, launch, arc_edges, corner)
        beside = {}
        for point in outside:
            for edge in arc_edges:
                r_d, c_d, table = driver_fit.edge_model(section, edge, launch.related_pin)
                model = driver.predict(r_d, c_d, table, point.transition_s, point.load)
                beside.update({f"{point.name}_{edge}_{key}": getattr(model, key) for key in QUANTITIES.values()})
        body, names = driver.cell_body(every, launch, corner.vdd_v, driver_fit.TMAX_S)
        decks.append(setting.deck(f"{cell} {launch.output} on the held-out loads, {launch.arc}", body, names,
                                  f"{cell} driver bench {launch.arc} {corner.name}", len(every)))
        body, names = driver.playback_body([(point, ramps[point.name]) for point in points], corner.vdd_v, driver_fit.TMAX_S)
        decks.append(setting.deck(f"{cell} {launch.output} driver model played back, {launch.arc}", body, names,
                                  f"{cell} driver playback {launch.arc} {corner.name}", len(arc_edges) * len(points), cell=False))
        plan.append((launch, arc_edges, closed, beside))
    results = run_decks(decks)
    rows = {(form, quantity, edge): [] for form in ("closed_form", "playback", "outside") for quantity in QUANTITIES for edge in edges}
    for at, (launch, arc_edges, closed, beside) in enumerate(plan):
        reference, playback = results[2 * at]["values"], results[2 * at + 1]["values"]
        for edge in arc_edges:
            for quantity, key in QUANTITIES.items():
                for point in every:
                    name = f"{point.name}_{edge}_{key}"
                    label = f"{launch.related_pin}: {point.name} ({point.load.name}, {point.transition_s * 1e12:g} ps)"
                    if point in outside:
                        rows[("outside", quantity, edge)].append((label, beside[name], reference[name]))
                        continue
                    rows[("closed_form", quantity, edge)].append((label, closed[name], reference[name]))
                    rows[("playback", quantity, edge)].append((label, playback[name], reference[name]))
    figures, notes = judge(rows, edges)
    for quantity in QUANTITIES:
        for edge in edges:
            worst, label, count = driver.worst_over_bound(rows[("outside", quantity, edge)])
            figures[f"outside_{quantity}_{edge}_worst_over_bound"] = worst
            notes.append(f"# outside the route domain, not judged: closed form {quantity} {edge}: {worst:.3f} of the bound "
                         f"at {label}, {count} points")
    figures["points"] = float(len(rows[("closed_form", "pin_arrival", edges[0])]))
    figures["outside_points"] = float(len(rows[("outside", "pin_arrival", edges[0])]))
    figures["outside_unrefused"] = float(len(unrefused))
    for line in unrefused:
        notes.append(f"# not refused by the loader: {line}")
    for line in notes:
        print(line)
    print_figures(figures)
    return 0
