from pathlib import Path

import pytest

from knetra.characterise import cell, flop
from knetra.kit.cells import cell_function
from knetra.liberty.reader import read
from knetra.spice.runner import RunError

ROOT = Path(__file__).resolve().parents[1]

# Steps of a search (flop.search_steps): the bracket halves until it is 0.5 ps wide or less, at least 14 times.
# A setup, hold, recovery or removal bracket is +/- (0.5 ns + both full ramps), ramp = transition / 0.6, so its
# width is 1 ns + 2 (x + y) / 0.6; 14 steps reach 0.5 ps up to 8.192 ns, 15 up to 16.384 ns, 16 up to 32.768 ns:
#   grid points (0.02, 0.3, 1, 2.5 ns on each axis): 9 points with no 2.5 ns (widest (1, 1): 7.67 ns) take 14,
#   the 6 with one 2.5 ns take 15 ((0.02, 2.5): 9.40 ns ... (1, 2.5): 12.67 ns), (2.5, 2.5) (17.67 ns) takes 16:
#   9 x 16 + 6 x 17 + 1 x 18                                            = 264 runs a table
#   proof points: centres at 0.16, 0.65, 1.75 ns and the point in the last interval (1.45, 2.05) ns, each a
#   bracket test of 2 transients, and a far run at each of their 4 related_pin_transitions (0.16, 0.65, 1.75,
#   1.45 ns; removal has none): 10 x 2 + 4                                = 24 runs a table (removal 20)
# A pulse width's bracket is from its ramp to 0.5 ns + 3 ramps, width 0.5 ns + 2 x / 0.6: 2.5 ns (8.83 ns)
# takes 15, every other point 14: grid 3 x 16 + 17 = 65 a side; proof (0.16, 0.65, 1.75, 1.45 ns) 4 brackets x 2
# + 4 far runs = 12 a side.
#
# Lead-ups (flop.lead_up): each side state is searched from one lead-up; every other distinct one runs a check
# at each grid point and a far run per related_pin_transition, and at each proof point the safe side alone with
# a far run per related_pin_transition of the proof points. With o other lead-ups a two-axis table side takes
# o x (16 + 4) more grid runs and o x (10 + 4) more proof runs (removal o x 10), a pulse side o x (4 + 4) more
# grid runs and o x (4 + 4) more proof runs.
# sg13g2_dfrbp_1 has no preset: a race storing 0 has no settled lead-up, and its clocked lead-up has the search's
# sources (the search's lead-up already stores 1 by a clock pulse). D setup rise (storing 1, D low in the race)
# has the clocked and settled lead-ups apart, o = 2; D hold fall (storing 1, D high in the race, as the search's
# lead-up holds it from time 0) the clocked one alone, o = 1; CLK's high pulse storing 1 the clocked one, o = 1;
# every other table and pulse side o = 0.
#
# sg13g2_dfrbp_1 on the starting Grids(), one time-step test:
#   time step:      timestep_tests + 1                                   = 1 + 1             =    2
#   clock family:   7 x 7 grid points + 6 x 6 grid-cell centres           = 49 + 36           =   85
#                   points, each at 4 loadings of the two outputs (cell.loadings: each output at the
#                   point's load with the other open and at 0.3 pF), but for the 7 points at 0.3 pF
#                   with 3                                                = 4 x 85 - 7        =  333
#   clear family:   4 side states x 333                                   = 4 x 333           = 1332
#   constraints:    6 two-axis tables (setup rise/fall, hold rise/fall, recovery rise, removal rise)
#                   x 264 grid + 5 x 24 + 20 proof, and the other lead-ups
#                   of setup rise 2 x (20 + 14) and of hold fall 20 + 14  = 1584 + 140 + 102  = 1826
#   pulse widths:   CLK rise and fall, each in 2 side states (storing 1, storing 0),
#                   RESET_B fall in 4 side states (CLK, D each 0 or 1)
#                   x (65 grid + 12 proof), and CLK rise storing 1's
#                   clocked lead-up 8 + 8                                 = 8 x 77 + 16       =  632
#   pin charges:    one deck per input pin (CLK, D, RESET_B)                                  =    3
#   total                                                 2 + 333 + 1332 + 1826 + 632 + 3    = 4128
DFRBP_1_RUNS = 4128
# Without centres (and no proof points): clock 4 x 49 - 7 = 189, clear 4 x 189 = 756, constraints 6 x 264 +
# 3 x 20 = 1644, pulses 8 x 65 + 8 = 528; 2 + 189 + 756 + 1644 + 528 + 3 = 3122
DFRBP_1_RUNS_NO_CENTRES = 3122


def test_the_counts_rest_on_these_grids_and_steps():
    grids = cell.Grids()
    assert flop.SEARCH_STEPS == 14 and flop.RESOLUTION_S == 0.5e-12
    assert (len(grids.clock_slew_ns), len(grids.clock_load_pf)) == (7, 7)
    assert (len(grids.clear_slew_ns), len(grids.clear_load_pf)) == (7, 7)
    assert len(grids.constraint_ns) == 4
    from knetra.characterise.bench import CellBench
    assert len(flop.async_sides(flop.pins_of(CellBench(cell_function("sg13g2_dfrbp_1"), None, None, 0.0)))) == 4
    assert flop.pulse_sides.__doc__  # the pulse side states: 2 for the clock, 4 for the clear (see above)


def test_dfrbp_1_plan_on_the_starting_grids():
    plan = cell.plan(cell_function("sg13g2_dfrbp_1"), cell.Grids())
    assert (plan.timestep_runs, plan.clock_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 333, 1332, 1826, 632, 3)
    assert plan.total == DFRBP_1_RUNS


def test_dfrbp_1_plan_without_centres():
    plan = cell.plan(cell_function("sg13g2_dfrbp_1"), cell.Grids(), centres=False)
    assert (plan.timestep_runs, plan.clock_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 189, 756, 1644, 528, 3)
    assert plan.total == DFRBP_1_RUNS_NO_CENTRES


PS = 1e-12
# Two side states of the clear arcs. Q's clear delay is larger in state A, Q_N's preset delay in state B;
# each delay and each transition is the largest over the states, whichever state it comes from.
STATE_A = {"cell_fall_Q": 120 * PS, "fall_transition_Q": 25 * PS, "cell_rise_Q_N": 80 * PS, "rise_transition_Q_N": 40 * PS}
STATE_B = {"cell_fall_Q": 100 * PS, "fall_transition_Q": 30 * PS, "cell_rise_Q_N": 95 * PS, "rise_transition_Q_N": 35 * PS}
SLOWEST = {"cell_fall_Q": 120 * PS, "fall_transition_Q": 30 * PS, "cell_rise_Q_N": 95 * PS, "rise_transition_Q_N": 40 * PS}


@pytest.mark.parametrize("states", [[STATE_A, STATE_B], [STATE_B, STATE_A]])
def test_slowest_state_takes_the_largest_delay_and_the_largest_transition(states):
    assert cell.slowest_state(states) == SLOWEST


# A latch's clear family: only the open state measures the release (cell_rise_Q); it is the largest over
# the states that measure it, whichever order they come in.
OPEN = {"cell_fall_Q": 60 * PS, "fall_transition_Q": 17 * PS, "cell_rise_Q": 90 * PS, "rise_transition_Q": 21 * PS}
CLOSED = {"cell_fall_Q": 63 * PS, "fall_transition_Q": 16 * PS}


@pytest.mark.parametrize("states", [[OPEN, CLOSED], [CLOSED, OPEN]])
def test_slowest_state_of_figures_only_some_states_measure(states):
    assert cell.slowest_state(states) == {"cell_fall_Q": 63 * PS, "fall_transition_Q": 17 * PS,
                                          "cell_rise_Q": 90 * PS, "rise_transition_Q": 21 * PS}


def test_slowest_state_of_no_state_raises():
    with pytest.raises(RunError):
        cell.slowest_state([])


def test_ci_sample_is_under_its_budget():
    """CI's fresh sample (knetra sample): the clock family, the setup rise_constraint and hold fall_constraint
    tables searched from their committed values, the pin charges; on the starting grids and on the grids of the
    typ_1p20V_25C library committed at 8dcd38c (13 x 8 clock, 8 x 8 setup, 12 x 10 hold), kept in
    tests/cases/liberty/ because characterisation rewrites lib/."""
    from knetra.characterise import sample
    function = cell_function("sg13g2_dfrbp_1")
    # each table side: 2 interval ends a point from its setting lead-up, a check a point from each other distinct
    # lead-up, a far run per related_pin_transition of each distinct lead-up; setup rise has 3 distinct lead-ups,
    # hold fall 2; the clock's 49 points at 4 loadings, 3 at 0.3 pF. 2 (time step) + (4 x 49 - 7) clock runs
    # + (4 x 16 + 3 x 4) + (3 x 16 + 2 x 4) + 3 pin charges = 2 + 189 + 76 + 56 + 3 = 326
    assert sample.sample_plan(function, cell.Grids()) == 326
    committed = sample.grids_of(read(ROOT / "tests/cases/liberty/sg13g2_dfrbp_1_sample.lib").cells[0])
    # 2 + (4 x 104 - 13) + (4 x 64 + 3 x 8) + (3 x 120 + 2 x 12) + 3 = 2 + 403 + 280 + 384 + 3 = 1072
    assert sample.sample_plan(function, committed) == 1072 < 1500


def test_dfrbp_2_and_sdfbbp_1_plans_on_the_starting_grids():
    # sg13g2_dfrbp_2: the function of sg13g2_dfrbp_1, so the same plan
    assert cell.plan(cell_function("sg13g2_dfrbp_2"), cell.Grids()).total == DFRBP_1_RUNS
    # sg13g2_sdfbbp_1, per corner:
    #   time step 2; clock: 4 ways of storing 1 through the mux x 333 (85 points at 4 loadings, 7 at 3) = 1332
    #   clear and preset: 2 pins x 16 side states (CLK, SCE, SCD, D) x 333 = 10656
    #   constraints: D, SCD, SCE setup and hold, rise and fall, 2 side states each: 3 x 2 x 2 x 2 = 24 table
    #                side states x (264 + 24) = 6912; recovery and removal of RESET_B and SET_B: 2 x (264 + 24)
    #                + 2 x (264 + 20) = 1144; 6912 + 1144 = 8056
    #                other lead-ups, 34 runs each (20 grid + 14 proof): next_state = SCE ? SCD : D, storing 1 is
    #                first stored by SCE = SCD = D = 1. A race storing 0 has the settled lead-up apart (SET_B
    #                from time 0) and the clocked one as the search's: o = 1. A race storing 1 has the clocked one
    #                apart, and the settled one unless the race levels are SCE = SCD = D = 1: o = 2, else 1.
    #                D (SCE = 0): setup rise stores 1, 2 + 2; setup fall 1 + 1; hold rise 1 + 1; hold fall stores
    #                1, 2 + 2: 12. SCD (SCE = 1): setup rise 2 + 2; setup fall 1 + 1; hold rise 1 + 1; hold fall
    #                stores 1 at SCE = SCD = 1 with D = 1 (o = 1) or D = 0 (o = 2): 3; 11. SCE, sides (SCD 1, D 0)
    #                and (SCD 0, D 1), each table stores 1 at one side and 0 at the other, 2 + 1 each: 12.
    #                35 x 34 = 1190; 8056 + 1190 = 9246
    #   pulses: CLK rise and fall x 2 (storing 1, 0) + RESET_B and SET_B low x 16 sides = 36 x (65 + 12) = 2772,
    #           and the clocked lead-up of CLK's high pulse storing 1, 8 + 8: 2788
    #   pin charges 6; total 2 + 1332 + 10656 + 9246 + 2788 + 6 = 24030
    plan = cell.plan(cell_function("sg13g2_sdfbbp_1"), cell.Grids())
    assert (plan.timestep_runs, plan.clock_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 1332, 10656, 9246, 2788, 6)
    assert plan.total == 24030


def test_grids_of_a_committed_library_reads_each_family_by_its_related_pin():
    """sample.grids_of on the committed sg13g2_sdfbbp_1 library: the RESET_B arcs (clear on Q, preset on
    Q_N) give the clear grid, the SET_B arcs the preset grid, whatever their timing_type."""
    from pathlib import Path
    from knetra.characterise import sample
    from knetra.liberty.reader import read
    lib = read(Path("lib/typ_1p20V_25C/sg13g2_sdfbbp_1.lib")).cells[0]
    grids = sample.grids_of(lib)
    by_pin = {t.related_pin: t.tables["cell_rise" if "cell_rise" in t.tables else "cell_fall"]
              for pin in lib.pins for t in pin.timings if t.timing_type in ("clear", "preset")}
    assert (grids.clear_slew_ns, grids.clear_load_pf) == (by_pin["RESET_B"].index_1, by_pin["RESET_B"].index_2)
    assert (grids.preset_slew_ns, grids.preset_load_pf) == (by_pin["SET_B"].index_1, by_pin["SET_B"].index_2)
    assert grids.clear_slew_ns != grids.preset_slew_ns  # the two families were refined apart


def test_latch_and_clock_gate_plans_on_the_starting_grids():
    # sg13g2_dlhq_1, per corner:
    #   time step 2; GATE's opening edge: one (latch 1, latch 0) pair x 85 = 85; D through the open latch 85
    #   constraints: D setup and hold on GATE falling, rise and fall: 4 tables x 16 points x 16 runs = 1024
    #   pulses: GATE high, latching 1 and latching 0: 2 x 4 x 16 = 128; pin charges 2
    #   total 2 + 85 + 85 + 1024 + 128 + 2 = 1326
    plan = cell.plan(cell_function("sg13g2_dlhq_1"), cell.Grids())
    assert (plan.timestep_runs, plan.clock_runs, plan.data_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 85, 85, 0, 1024, 128, 2)
    assert plan.total == 1326
    # sg13g2_dllrq_1: as dlhq_1, and RESET_B: asserting in 3 side states (closed with D = 0 or 1, open with
    #   D = 1, which also releases) x 85 = 255; recovery and removal: 2 tables x 256 = 512 more constraint runs;
    #   RESET_B low pulse, closed with D = 0 or 1: 2 x 64 = 128 more pulse runs; 3 pin charges
    #   total 2 + 85 + 85 + 255 + 1536 + 256 + 3 = 2222
    plan = cell.plan(cell_function("sg13g2_dllrq_1"), cell.Grids())
    assert (plan.timestep_runs, plan.clock_runs, plan.data_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 85, 85, 255, 1536, 256, 3)
    assert plan.total == 2222
    # sg13g2_slgcp_1: CLK through to GCLK with the latch holding 1 three ways (GATE, SCE, both) x 85 = 255;
    #   GATE and SCE setup and hold on CLK rising, rise and fall, one side state each (the other pin low):
    #   8 tables x 256 = 2048; CLK pulses: high (GCLK's pulse) 3 ways of holding 1, low 3 ways of latching 1
    #   and one of latching 0: 7 x 64 = 448; 3 pin charges; total 2 + 255 + 2048 + 448 + 3 = 2756
    plan = cell.plan(cell_function("sg13g2_slgcp_1"), cell.Grids())
    assert (plan.timestep_runs, plan.clock_runs, plan.data_runs, plan.clear_runs, plan.constraint_runs, plan.pulse_runs,
            plan.charge_runs) == (2, 255, 0, 0, 2048, 448, 3)
    assert plan.total == 2756


def test_no_module_of_the_package_imports_the_command_line():
    """The command line only parses arguments and calls the layers below it; nothing below imports it."""
    import ast
    from pathlib import Path
    package = Path(cell.__file__).resolve().parents[1]
    found = []
    for path in package.rglob("*.py"):
        if path.name == "cli.py" and path.parent == package:
            continue
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                name = ("." * node.level) + (node.module or "")
                names = [alias.name for alias in node.names]
                if name in ("knetra.cli", "..cli", ".cli") or (name in (".", "..", "knetra") and "cli" in names):
                    found.append(f"{path.relative_to(package)}: {name} {names}")
            elif isinstance(node, ast.Import) and any(alias.name == "knetra.cli" for alias in node.names):
                found.append(str(path.relative_to(package)))
    assert not found, found


def test_dfrbp_1_current_source_tables_per_corner():
    # before refinement: 13 levels x (4 starting table transitions + 3 mid-way checks) x 2 arcs (CLK to Q, both
    # edges in one deck; RESET_B clear) = 13 x 14 = 182
    from knetra.drivers import csm
    assert csm.plan("sg13g2_dfrbp_1") == 182


def test_the_other_flip_flops_current_source_tables_per_corner():
    # sg13g2_dfrbp_2: as sg13g2_dfrbp_1; sg13g2_sdfbbp_1: 13 x 7 x 3 arcs (CLK, RESET_B, SET_B) = 273, and the
    # clock side-state probe, one transient for each of its 4 side states: 277
    from knetra.drivers import csm
    assert csm.plan("sg13g2_dfrbp_2") == 182
    assert csm.plan("sg13g2_sdfbbp_1") == 277
