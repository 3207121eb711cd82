from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..kit.corners import LIMITS, corner_by_name
from . import driver, driver_fit, models

SIGNOFF = Path("build/signoff/knetra/spec")
_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class ReportError(Exception):
    pass


def bench_figures(bench: str, corner: str, root: Path = SIGNOFF) -> tuple[dict[str, float], list[str]]:
    """The figures ("name = number") and the notes ("# ...") a bench printed at a corner; a missing log or a
    line that is neither is an error."""
    path = root / bench / corner / "command.log"
    if not path.is_file():
        raise ReportError(f"{path}: no log of bench {bench} at {corner} (run `signoff run signoff/knetra.toml`)")
    figures, notes = {}, []
    for line in path.read_text().splitlines():
        found = _FIGURE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise ReportError(f"{path}: {line!r} is not a number") from None
        elif line.startswith("#"):
            notes.append(line.lstrip("# ").strip())
    if not figures:
        raise ReportError(f"{path}: no figure")
    return figures, notes


def ceff_rounds(section: dict, corner: Corner) -> dict[str, tuple[int, int]]:
    """Least and most C_eff rounds over the held-out points inside the route domain and the arcs, per edge of
    the model."""
    found = {}
    for edge, values in section["edges"].items():
        rounds = []
        for related_pin in values["tables"]:
            r_d, c_d, table = driver_fit.edge_model(section, edge, related_pin)
            rounds += [driver.predict(r_d, c_d, table, p.transition_s, p.load).rounds for p in driver_fit.in_domain(driver_fit.heldout_points(corner), corner)[0]]
        found[edge] = (min(rounds), max(rounds))
    return found


FIT_KEYS = ("fit", "fit_worst_over_bound", "fit_rms_over_bound", "fit_binding_load", "fit_evaluations", "fit_failed_trials")
DOMAIN_KEYS = ("lumped_ff", "series_ohm_most", "length_um", "receivers_ff", "lines")
LINE_KEYS = ("widths_um", "ohm_per_um", "ff_per_um", "via_stack_ohm")
OUTSIDE_KEYS = ("loads", "refusal", "measured")


def driver_section(corner: str, cell: str, models_root: Path = models.MODELS) -> dict:
    """The driver section of a model file, with the keys of the route domain and the minimax fit that the
    report reads; a section written before them is an error naming the file and the key."""
    section = models.section(corner, cell, "driver", models_root)
    path = models.path_of(corner, cell, models_root)

    def need(mapping: dict, keys, where: str) -> None:
        for key in keys:
            if key not in mapping:
                raise ReportError(f"{path}: no {where}{key} in the driver section (written before the route domain and the "
                                  f"minimax fit; rerun `knetra fit-driver --cell {cell} --corner {corner}`)")

    need(section, ("edges", "left_out", "domain", "outside_domain"), "")
    for edge, values in section["edges"].items():
        need(values, FIT_KEYS, f"edges/{edge}/")
        if values["fit"] != "minimax":
            raise ReportError(f"{path}: the {edge} edge was fitted by {values['fit']!r}, not minimax")
    need(section["domain"], DOMAIN_KEYS, "domain/")
    for layer, line in section["domain"]["lines"].items():
        need(line, LINE_KEYS, f"domain/lines/{layer}/")
    need(section["outside_domain"], OUTSIDE_KEYS, "outside_domain/")
    for edge, quantities in section["outside_domain"]["measured"].items():
        for quantity, found in quantities.items():
            need(found, ("worst_over_bound", "point"), f"outside_domain/measured/{edge}/{quantity}/")
    return section


def domain_report(cells: list[str], corners: list[str], models_root: Path = models.MODELS) -> list[str]:
    """The route domain's paragraph and its limits per corner; the cells of one corner must record the same
    domain."""
    domains = {}
    for corner in corners:
        for cell in cells:
            domain = driver_section(corner, cell, models_root)["domain"]
            first = domains.setdefault(corner, (cell, domain))
            if domain != first[1]:
                raise ReportError(f"{models.path_of(corner, cell, models_root)}: its route domain differs from "
                                  f"{models.path_of(corner, first[0], models_root)}'s (refit one of them)")
    domain = domains[corners[0]][1]
    layers = " and ".join(f"{layer} (W {line['widths_um'][0]:g} to {line['widths_um'][1]:g} um)"
                          for layer, line in domain["lines"].items())
    lines = ["", "The Thevenin model accepts only loads inside the route domain (knetra/drivers/route_domain.py, kept in",
             "each model file as the driver section's `domain`) and refuses any other by name: lumped from "
             f"{domain['lumped_ff'][0]:g} fF to the",
             "corner's top; a series R ahead of the capacitance no larger than the route layers' largest via stack;",
             f"lines of {layers}, {domain['length_um'][0]:g} um",
             f"to {domain['length_um'][1]:g} um long behind their layer's via stack, with R and C per um within the limits below (widest",
             "to narrowest, inner C_g at minimum spacing to inner C_g + 4 C_c at the widest), and receivers up to "
             f"{domain['receivers_ff']:g} fF.",
             "The domain was drawn after the held-out result: the earlier least-squares fits were left out at",
             "typ_1p20V_25C and fast_1p32V_m40C for every cell, each time on the held-out series 1 kohm into 1 pF, and",
             "the domain and the minimax fit came after that result. That load is no longer a test of the Thevenin model",
             "but its measured limit, in each cell's table outside the route domain.", "",
             f"| corner | lumped fF | series R ohm, most | {' | '.join(domain['lines'])} |",
             "|---|---|---|" + "---|" * len(domain["lines"])]
    for corner in corners:
        domain = domains[corner][1]
        limits = [f"{line['ohm_per_um'][0]:.4g} to {line['ohm_per_um'][1]:.4g} ohm/um, {line['ff_per_um'][0]:.4g} to "
                  f"{line['ff_per_um'][1]:.4g} fF/um, via stack {line['via_stack_ohm']:.4g} ohm" for line in domain["lines"].values()]
        lines.append(f"| {corner} | {domain['lumped_ff'][0]:g} to {domain['lumped_ff'][1]:.1f} | {domain['series_ohm_most']:.4g} | "
                     f"{' | '.join(limits)} |")
    return lines


def report(cells: list[str], corners: list[str], root: Path = SIGNOFF, models_root: Path = models.MODELS) -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    lines = ["# Driver and receiver models", "",
             f"Generated by `knetra drivers-report` (knetra/drivers/drivers_report.py) on commit {commit}, from",
             "models/<corner>/<cell>.json (written by `knetra fit-driver` and `knetra fit-receiver`) and the logs of the",
             "benches driver_<cell> and receiver_<cell> of the last `signoff run signoff/knetra.toml`. The C_eff rounds",
             "are the closed form's on the held-out loads inside the route domain, computed here. Simulated: the fit decks",
             "(every design load at every transition of each arc's related pin in the Liberty) and the benches' transistor",
             "runs and playback on the held-out loads; the closed form is only modelled. Every arc of an output edge shares",
             "its R_D and C_D and has its own (t0, tau) table.", "",
             "R_D and C_D are the minimax fit (`fit_edge` in knetra/drivers/driver.py): the pair with the least worst",
             "error over the bound on the RC design loads, R_D a share of its cap. A grid of "
             f"{len(driver.FIT_SHARES)} shares x {len(driver.FIT_C_D_FF)} C_D is",
             f"evaluated whole, then Nelder-Mead runs at most {driver.FIT_REFINE_EVALUATIONS} evaluations from its best. The tables give the",
             "evaluations counted, the failed trials among them (C_eff unsettled, no candidate) and the binding design",
             "load, where the worst falls.",
             *domain_report(cells, corners, models_root)]
    for cell in cells:
        lines += ["", *cell_report(cell, corners, root, models_root)]
        if all("current_source" in models.read(corner, cell, models_root) for corner in corners):
            lines += ["", *csm_report(cell, corners, root, models_root)]
    return "\n".join(lines) + "\n"


def cell_report(cell: str, corners: list[str], root: Path = SIGNOFF, models_root: Path = models.MODELS) -> list[str]:
    short = cell.removeprefix("sg13g2_")
    lines = [f"## {cell}", "", f"Arcs: {', '.join(driver_section(corners[0], cell, models_root)['arcs'])}.", "",
             "| corner | edge | R_D ohm | cap ohm | share of cap | C_D fF | fit worst / bound | fit rms / bound | "
             "binding design load | evaluations (failed) | C_eff rounds |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    benches, left_out, outside = {}, [], []
    for corner in corners:
        section = driver_section(corner, cell, models_root)
        rounds = ceff_rounds(section, corner_by_name(LIMITS, corner))
        for edge in ("rise", "fall"):
            if edge not in section["edges"]:
                lines.append(f"| {corner} | {edge} | left out | | | | | | | | |")
                left_out += [(corner, edge, quantity, found) for quantity, found in section["left_out"][edge].items()]
                continue
            e = section["edges"][edge]
            lines.append(f"| {corner} | {edge} | {e['r_driver_ohm']:.1f} | {e['r_cap_ohm']:.1f} | {e['share_of_cap']:.3f} | "
                         f"{e['c_driver_f'] * 1e15:.3f} | {e['fit_worst_over_bound']:.3f} | {e['fit_rms_over_bound']:.3f} | "
                         f"{e['fit_binding_load']} | {e['fit_evaluations']} ({e['fit_failed_trials']}) | "
                         f"{rounds[edge][0]} to {rounds[edge][1]} |")
        measured = section["outside_domain"]["measured"]
        outside += [(corner, edge, quantity, measured[edge][quantity]) for edge in ("rise", "fall") if edge in measured
                    for quantity in driver_fit.QUANTITIES if quantity in measured[edge]]
        driver_bench = bench_figures(f"driver_{short}", corner, root) if section["edges"] else None
        benches[corner] = (driver_bench, bench_figures(f"receiver_{short}", corner, root), section["edges"],
                           section["outside_domain"]["refusal"])
    if left_out:
        lines += ["", "Left out of the model files: each edge and corner whose closed form missed on a held-out load inside",
                  "the route domain in `knetra fit-driver`'s own check (the transistor netlist on the held-out loads), with",
                  "the measured error:", "",
                  "| corner | edge | quantity | worst / bound | at |", "|---|---|---|---|---|"]
        lines += [f"| {corner} | {edge} | {quantity.replace('_', ' ')} | {found['worst_over_bound']:.3f} | {found['point']} |"
                  for corner, edge, quantity, found in left_out]
    lines += ["", "Held-out points of the sign-off's bench inside the route domain, worst error over max(5% of ngspice,",
              "2 ps); at most 1 passes. Closed form and ngspice playback of the model, each against the transistor netlist:", "",
              "| corner | quantity | edge | closed form | playback | points |", "|---|---|---|---|---|---|"]
    for corner in corners:
        driver_bench, _, edges, _ = benches[corner]
        if driver_bench is None:
            continue
        figures = driver_bench[0]
        for quantity in ("pin_arrival", "far_arrival", "far_slew"):
            for edge in edges:
                lines.append(f"| {corner} | {quantity.replace('_', ' ')} | {edge} | "
                             f"{figures[f'closed_form_{quantity}_{edge}_worst_over_bound']:.3f} | "
                             f"{figures[f'playback_{quantity}_{edge}_worst_over_bound']:.3f} | {figures['points']:.0f} |")
    if outside:
        lines += ["", "Outside the route domain, measured and refused, not judged: the closed form against the transistor",
                  "netlist on the held-out loads outside the domain in `knetra fit-driver`'s check, every edge whether kept",
                  "or left out. The loader refuses these loads; the figures are the form's limit under resistive shielding:", "",
                  "| corner | edge | quantity | worst / bound | at |", "|---|---|---|---|---|"]
        lines += [f"| {corner} | {edge} | {quantity.replace('_', ' ')} | {found['worst_over_bound']:.3f} | {found['point']} |"
                  for corner, edge, quantity, found in outside]
        lines += ["", "Refused, and the driver bench's outside_unrefused (the out-of-domain points the loader did not refuse by",
                  "name; 0 is every one refused):", ""]
        for corner in corners:
            driver_bench, _, _, refusal = benches[corner]
            figures = driver_bench[0] if driver_bench else {}
            bench = (f"; driver_{short}: outside_unrefused = {figures['outside_unrefused']:.0f}"
                     + (f" of {figures['outside_points']:.0f} points" if "outside_points" in figures else "")
                     if "outside_unrefused" in figures else "")
            lines.append(f"- {corner}: {'; '.join(refusal)}{bench}")
    lines += ["", "Worst points:", ""]
    for corner in corners:
        driver_bench, receiver_bench, _, _ = benches[corner]
        receiver_worst = [note for note in receiver_bench[1] if note.startswith("worst point")]
        judged = [note for note in (driver_bench[1] if driver_bench else []) if note.startswith(("closed_form", "playback"))]
        lines += [f"- {corner}: {note}" for note in judged + receiver_worst]
    lines += ["", "Receivers: C_L per pin and edge (fF), and the bench through 20 kohm (worst over the bound):", "",
              "| corner | pin | C_L rise | C_L fall | bench worst / bound |", "|---|---|---|---|---|"]
    for corner in corners:
        section = models.section(corner, cell, "receiver", models_root)
        _, (figures, _), _, _ = benches[corner]
        for pin, edges in section["pins"].items():
            lines.append(f"| {corner} | {pin} | {edges['rise']['c_l_ff']:.4g} | {edges['fall']['c_l_ff']:.4g} | "
                         f"{figures['receiver_worst_over_bound']:.3f} |")
    return lines


def csm_report(cell: str, corners: list[str], root: Path = SIGNOFF, models_root: Path = models.MODELS) -> list[str]:
    """The current-source driver beside the Thevenin model: C_out and its fit, the time-shift check, and the
    bench driver_csm_<cell> (held-out loads and the coupled pair, solver and table2D playback), with the
    Thevenin bench's figures and the paper's decoupled pair lines on the same rows."""
    short = cell.removeprefix("sg13g2_")
    lines = [f"### {cell}: current-source driver beside the Thevenin model", "",
             f"Tables of `knetra fit-csm` (models/<corner>/{cell}.csm.json, summary in the model file's current_source",
             "section): the output held at 13 levels from -0.5 to 1.5 VDD at 4 starting transitions of the related pin, per",
             "arc and edge, with a table added mid-way between two where the time shift misses there (at most 3 rounds);",
             "C_out fitted on the lumped design loads of the Thevenin fit that the model keeps. What still misses is left",
             f"out of the model file as a range of transitions and loads, listed below the table. The bench driver_csm_{short} runs",
             "the held-out loads of every arc and the coupled pair (1 mm Metal3, W 0.2 um, S 0.21 um, clock 50 ps);",
             "the Thevenin columns are the driver bench's on the same held-out loads and the paper's decoupled line",
             "(k = +1, -1, 0) on the pair, where the Thevenin model has the edge.", "",
             "| corner | C_out fF | fit worst / bound | tables added | time shift, worst / bound of the last checks (against the run there) | design loads kept, worst / bound | table transients | tables bytes |",
             "|---|---|---|---|---|---|---|---|"]
    ranges = []
    for corner in corners:
        section = models.section(corner, cell, "current_source", models_root)
        last = max(record["round"] for record in section["time_shift_checks"])
        shift = max(found["worst_over_bound"] for record in section["time_shift_checks"] if record["round"] == last
                    for found in record["edges"].values())
        added = sum(record["outcome"] == "table added" for record in section["time_shift_checks"])
        kept = [found["worst_over_bound"] for edges in section["design_check"].values() for quantities in edges.values()
                for found in quantities.values()]
        lines.append(f"| {corner} | {section['c_out_f'] * 1e15:.3f} | {section['fit_worst_over_bound']:.3f} | {added} | {shift:.3f} | "
                     f"{max(kept):.3f} | {section['transients']} | {section['tables_bytes']} |")
        ranges += [(corner, found) for found in section["left_out_ranges"]]
    if ranges:
        lines += ["", "Left out of the model files (the loader refuses a point inside; the benches do not judge it):", "",
                  "| corner | related pin | edge | transitions ns | loads | check | worst / bound | at |", "|---|---|---|---|---|---|---|---|"]
        for corner, found in ranges:
            lines.append(f"| {corner} | {found['related_pin']} | {found['edge']} | "
                         f"{'' if found['above_ns'] is None else '> ' + format(found['above_ns'], 'g')} "
                         f"{'' if found['below_ns'] is None else '< ' + format(found['below_ns'], 'g')} | "
                         f"{'every load' if found['load_ff_below'] is None else 'under ' + format(found['load_ff_below'], 'g') + ' fF'} | "
                         f"{found['check']} | {found['worst_over_bound']:.3f} | {found['point']} |")
    lines += ["", "Held-out loads and pair, worst error over max(5% of ngspice, 2 ps) per quantity and edge; at most 1 passes:", "",
              "| corner | quantity | edge | current source, solver | current source, playback | Thevenin, closed form | Thevenin, playback |",
              "|---|---|---|---|---|---|---|"]
    speed = []
    for corner in corners:
        figures, notes = bench_figures(f"driver_csm_{short}", corner, root)
        thevenin = models.section(corner, cell, "driver", models_root)
        thevenin_figures = bench_figures(f"driver_{short}", corner, root)[0] if thevenin["edges"] else {}
        for quantity in ("pin_arrival", "far_arrival", "far_slew"):
            for edge in ("rise", "fall"):
                if edge in thevenin["edges"]:
                    closed = f"{thevenin_figures[f'closed_form_{quantity}_{edge}_worst_over_bound']:.3f}"
                    played = f"{thevenin_figures[f'playback_{quantity}_{edge}_worst_over_bound']:.3f}"
                else:
                    worst = thevenin.get("left_out", {}).get(edge, {}).get(quantity)
                    closed = f"left out ({worst['worst_over_bound']:.3f} in fit-driver's check)" if worst else "left out"
                    played = "not played"
                lines.append(f"| {corner} | {quantity.replace('_', ' ')} | {edge} | {figures[f'solver_{quantity}_{edge}_worst_over_bound']:.3f} | "
                             f"{figures[f'playback_{quantity}_{edge}_worst_over_bound']:.3f} | {closed} | {played} |")
        speed.append(f"| {corner} | {figures['solver_ms_per_case']:.1f} | {figures['ngspice_cpu_s_per_case']:.2f} | "
                     f"{figures['ngspice_cpu_s_per_case'] / (figures['solver_ms_per_case'] * 1e-3):.0f} |")
    lines += ["", f"The coupled pair (the other line driven by sg13g2_dfrbp_1), worst error over the bound over pin arrival,",
              "far arrival and far slew, victim rising and falling. The Thevenin model is the paper's decoupled line with",
              "C_eff; where a model misses (above 1) it is not used for that mode and stands on signoff/pending by name:", "",
              "| corner | mode | current source, solver | Thevenin, decoupled line |", "|---|---|---|---|"]
    for corner in corners:
        figures, _ = bench_figures(f"driver_csm_{short}", corner, root)
        left = models.section(corner, cell, "current_source", models_root).get("pair_left_out", {})
        for mode in ("in_phase", "out_of_phase", "quiet_low", "quiet_high"):
            thevenin = figures.get(f"pair_{mode}_thevenin_worst_over_bound")
            solver = figures.get(f"pair_{mode}_solver_worst_over_bound")
            shown = f"{solver:.3f}" if solver is not None else "not judged"
            if mode in left:
                shown += "; left out: " + ", ".join(f"victim {edge} {found['worst_over_bound']:.3f} in fit-csm's pair check"
                                                    for edge, found in left[mode].items())
            lines.append(f"| {corner} | {mode.replace('_', ' ')} | {shown} | "
                         f"{f'{thevenin:.3f}' if thevenin is not None else 'no model at this corner'} |")
    lines += ["", "Speed (a benchmark, not judged): CPU time of Knetra's solver per case against the transistor run's CPU",
              "time per case in the same bench (its decks' CPU over their transients):", "",
              "| corner | solver ms per case | ngspice s per case | ratio |", "|---|---|---|---|", *speed]
    return lines
