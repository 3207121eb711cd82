"""Accuracy row of the receiver model: each input pin driven through 20 kohm in the transistor netlist,
where C_L sets the whole delay, against the single-pole prediction from the model file's C_L."""
from __future__ import annotations

import os
import sys

from ..characterise.bench import CellBench
from ..drivers import receiver
from ..drivers.models import MODELS, ModelError
from ..drivers.setting import BenchSetting
from ..kit.cells import cell_function
from ..kit.corners import KitError
from ..line.response import ResponseError
from ..spice.runner import RunError, run_decks
from . import heldout
from .environment import BenchError, from_environment, print_figures

PS = 1e-12
RESISTOR_OHM = 20e3  # not among the fit's resistors
SOURCE_SLEW_S = 1e-12  # 20-80% of the ideal source ramp
# 1 ps even where the fit's 3 kohm points took 0.5 ps: halved or quartered, it moves no delay through
# 20 kohm by 0.1% at any corner
TMAX_S = 1e-12
BOUND_SHARE, BOUND_FLOOR_S = 0.05, 2e-12


def bound_s(ngspice_s: float) -> float:
    return max(BOUND_SHARE * ngspice_s, BOUND_FLOOR_S)


def worst_over_bound(points: dict[str, tuple[float, float]]) -> tuple[float, str]:
    """(worst |model - ngspice| / max(5% of ngspice, 2 ps), its point) over points of (model, ngspice) in
    seconds; no point is an error."""
    if not points:
        raise BenchError("the bench ran no point")
    ratios = {name: abs(model - ngspice) / bound_s(ngspice) for name, (model, ngspice) in points.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def deck(setting: BenchSetting, part: str = "main"):
    """One transient: every receiving pin of the sequence `part` rising and falling behind RESISTOR_OHM, in
    the fit's states."""
    seq = receiver.sequence(CellBench(cell_function(setting.cell), setting.corner, None, TMAX_S), SOURCE_SLEW_S, part)
    body = ["* inputs: ideal ramps (event time = 50% of the ramp), each behind its series resistor"]
    for card in seq.cards(setting.corner.vdd_v):
        pin = card["pin"]
        body += [f"v{pin.lower()} {pin}_source 0 pwl({card['pwl']})",
                 f"r{pin.lower()} {pin}_source {pin} {RESISTOR_OHM:.9g}"]
    body += ["", "* output loads"] + [f"c{pin.lower()} {pin} 0 {receiver.OUTPUT_LOAD_F:.9g}" for pin in seq.held]
    names, lines = receiver.delay_measures(seq.events, setting.corner.vdd_v, SOURCE_SLEW_S)
    start_s = receiver.FIRST_EDGE_S - receiver.EDGE_SPACING_S / 2
    body += ["", f".tran {TMAX_S:.9g} {seq.tstop_s:.9g} 0 {TMAX_S:.9g}"] + ["." + line for line in lines]
    quiet = []
    for pin, level in seq.held.items():
        name, kind = (f"trough_{pin}", "min") if level else (f"peak_{pin}", "max")
        quiet.append(name)
        body.append(f".meas tran {name} {kind} v({pin}) from={start_s:.9g} to={seq.tstop_s:.9g}")
    title = f"receiver C_L of {setting.cell} through {RESISTOR_OHM / 1e3:g} kohm, corner {setting.corner.name}"
    return setting.deck(title, body, names + quiet, f"{setting.cell} receiver bench" + ("" if part == "main" else f", {part}")), seq


def switched(seq: receiver.Sequence, values: dict[str, float], vdd_v: float) -> list[str]:
    """Outputs that left the band of QUIET_SHARE x VDD at the rail they hold."""
    found = []
    for pin, level in seq.held.items():
        if level and values[f"trough_{pin}"] < (1 - receiver.QUIET_SHARE) * vdd_v:
            found.append(f"{pin} fell to {values[f'trough_{pin}']:.3g} V")
        if not level and values[f"peak_{pin}"] > receiver.QUIET_SHARE * vdd_v:
            found.append(f"{pin} rose to {values[f'peak_{pin}']:.3g} V")
    return found


def run(cell: str, sample: str, environ=None) -> dict[str, float]:
    heldout.checked(sample)
    setting = from_environment(cell, os.environ if environ is None else environ)
    made = [deck(setting, part) for part in receiver.parts(CellBench(cell_function(cell), setting.corner, None, TMAX_S))]
    # model first: a missing or garbled model file fails before any simulation
    model_s = [{event.name: receiver.predicted_delay_s(receiver.load_f(setting.corner.name, cell, event.pin, event.edge, MODELS),
                                                       RESISTOR_OHM, SOURCE_SLEW_S) for event in seq.events} for _, seq in made]
    results = run_decks([one for one, _ in made])
    vdd_v, points = setting.corner.vdd_v, {}
    for result, (_, seq), model in zip(results, made, model_s):
        values = result["values"]
        moved = switched(seq, values, vdd_v)
        if moved:
            raise RunError(f"{result['folder']}: an output switched during the receiver edges ({'; '.join(moved)})")
        points.update({name: (model[name], values[f"delay_{name}"]) for name in model})
    worst, name = worst_over_bound(points)
    for point, (model, ngspice) in points.items():
        print(f"# {point}: model {model / PS:.4g} ps, ngspice {ngspice / PS:.4g} ps, bound {bound_s(ngspice) / PS:.3g} ps")
    print(f"# worst point: {name} (runs {', '.join(result['folder'] for result in results)})")
    print(f"# sample {sample}: {len(points)} of {len(points)} points, every sample: the pins' edges share the bench's transients")
    figures = {"receiver_worst_over_bound": worst, "receiver_points": float(len(points))}
    print_figures(figures)
    return figures


def main(cell: str, sample: str, environ=None) -> int:
    try:
        run(cell, sample, environ)
    except (BenchError, KitError, ModelError, ResponseError, RunError, receiver.ReceiverError) as error:
        print(f"knetra bench-receiver: error: {error}", file=sys.stderr)
        return 1
    return 0
