from __future__ import annotations

from ..drivers import driver_fit
from ..drivers.driver import Point
from .environment import BenchError

# the sign-off's [vars] bench_sample, passed to every bench as --sample
SAMPLES = ("ci", "all")

# CI's sample of driver_fit.heldout_points(); `make reference` judges all of them.
# h<i>_<k>: transition i (0: 50 ps, 1: 600 ps), load k (0: lumped 2 fF, 4: lumped 2100 fF, 5: series 1 kohm
# into 1 pF, 6: line 150 um, 8: line 2000 um at 0.46 fF/um, 9: the TopMetal1 line, 1500 um at 0.011 ohm/um).
DOMAIN_CORNERS = ("h0_0", "h1_0", "h0_4", "h1_4", "h0_6", "h1_6", "h0_8", "h1_8", "h0_9", "h1_9")
CI_SAMPLE = {
    # rd_swapped_dfrbp_1 (driver_dfrbp_1_pin_arrival_rise, slow_1p08V_125C): worst at h0_5, and over the bound
    # at every domain corner but the two lumped 2 fF points
    "driver": DOMAIN_CORNERS + ("h0_5",),
    # c_out_times_10_dfrbp_1 (driver_csm_dfrbp_1_pin_arrival_rise, typ_1p20V_25C): worst at h0_0, and over the
    # bound at h1_0, both 150 um and both TopMetal1 points and the pair's four rising-victim cases
    "csm": DOMAIN_CORNERS,
}
# the receiver bench has no held-out loads: its points are the pins' edges, which share one transient per
# sequence, so CI judges every one (cl_times_1000 moves each of them)


def checked(sample: str) -> str:
    if sample not in SAMPLES:
        raise BenchError(f"bench sample {sample!r}: not one of {', '.join(SAMPLES)}")
    return sample


def pick(points: list[Point], sample: str, names: tuple[str, ...]) -> list[Point]:
    """The points of the sample, in the order of `points`; a name that is not among them, or twice in
    `names`, is an error."""
    if checked(sample) == "all":
        return list(points)
    known = {point.name for point in points}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"bench sample {sample}: {', '.join(unknown)} not a held-out point of driver_fit.heldout_points()")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"bench sample {sample}: {', '.join(twice)} named twice")
    return [point for point in points if point.name in names]


def chosen_points(kind: str, sample: str) -> list[Point]:
    if kind not in CI_SAMPLE:
        raise BenchError(f"no bench sample of kind {kind!r}")
    return pick(driver_fit.heldout_points(), sample, CI_SAMPLE[kind])


def note(sample: str, chosen: list[Point], of: int) -> str:
    names = "" if len(chosen) == of else f" ({' '.join(point.name for point in chosen)})"
    return f"# sample {sample}: {len(chosen)} of {of} held-out points{names}"
