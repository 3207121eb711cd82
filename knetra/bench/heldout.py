from __future__ import annotations

from ..drivers import driver_fit
from ..drivers.driver import Point
from ..kit.corners import Corner
from .environment import BenchError

# the sign-off's [vars] bench_sample, passed to every bench as --sample
SAMPLES = ("ci", "all")

# CI's sample of driver_fit.heldout_points(corner); `make reference` judges all of them.
# h<i>_<k>: transition i (0: 50 ps, 1: 600 ps), load k of driver_fit.heldout_loads: 0 lumped 2 fF, 4 lumped
# 2100 fF, 5 the longest and heaviest line (Metal3, 2000 um, inner C_g + 4 C_c), 6 the in-phase line at
# minimum spacing (Metal3, 2000 um, inner C_g), 7 the shortest line (Metal3, 50 um), 8 the TopMetal1 line
# (2000 um), 10 the largest via stack into 1500 fF, 11 series 1 kohm into 1 pF (outside the route domain).
DOMAIN_CORNERS = ("h0_0", "h1_0", "h0_4", "h1_4", "h0_5", "h1_5", "h0_6", "h1_6", "h0_7", "h1_7", "h0_8", "h1_8")
CI_SAMPLE = {
    # rd_swapped_dfrbp_1 (driver_dfrbp_1_pin_arrival_rise, slow_1p08V_125C): worst at h0_5, 3.02 of the
    # bound in the signoff run on the tree of 75ceba3; h0_11 is the series-R load that the loader must refuse
    # by name
    "driver": DOMAIN_CORNERS + ("h0_10", "h0_11"),
    # c_out_times_10_dfrbp_1 (driver_csm_dfrbp_1_pin_arrival_rise, typ_1p20V_25C): worst at h0_0; the current
    # source is judged on the series-R load at both transitions
    "csm": DOMAIN_CORNERS + ("h0_11", "h1_11"),
}
# the receiver bench has no held-out loads: its points are the pins' edges, which share one transient per
# sequence, so CI judges every one (cl_times_1000 moves each of them)


def checked(sample: str) -> str:
    if sample not in SAMPLES:
        raise BenchError(f"bench sample {sample!r}: not one of {', '.join(SAMPLES)}")
    return sample


def check_names(known: list[str], sample: str, names: tuple[str, ...]) -> None:
    """A name of the sample that is not among `known`, or twice in `names`, is an error."""
    checked(sample)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"bench sample {sample}: {', '.join(unknown)} not a held-out point of driver_fit.heldout_points")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"bench sample {sample}: {', '.join(twice)} named twice")


def pick(points: list[Point], sample: str, names: tuple[str, ...]) -> list[Point]:
    """The points of the sample, in the order of `points`."""
    check_names([point.name for point in points], sample, names)
    if sample == "all":
        return list(points)
    return [point for point in points if point.name in names]


def check_sample(kind: str, sample: str) -> None:
    """The sample's setting and names, checked before a bench reads its setting or simulates."""
    if kind not in CI_SAMPLE:
        raise BenchError(f"no bench sample of kind {kind!r}")
    check_names(driver_fit.heldout_names(), sample, CI_SAMPLE[kind])


def chosen_points(kind: str, sample: str, corner: Corner) -> list[Point]:
    check_sample(kind, sample)
    return pick(driver_fit.heldout_points(corner), sample, CI_SAMPLE[kind])


def note(sample: str, chosen: list[Point], of: int) -> str:
    names = "" if len(chosen) == of else f" ({' '.join(point.name for point in chosen)})"
    return f"# sample {sample}: {len(chosen)} of {of} held-out points{names}"
