# Knetra

Knetra turns the coupled-line transfer-function method of the coupled multilayer graphene nanoribbon
interconnect paper (Xu and Pan, 2020: decoupling with a switching factor k, an ABCD chain, a fourth-order
Padé denominator) into timing data that OpenSTA and Yosys read, and finds out whether the method holds on
copper bus routes between IHP SG13G2 sequential cells, against ngspice and the kit's own tables.

What is built so far: per-unit-length R, C, L and M of Metal3 and TopMetal1 from the kit's own layer
data, each value with its file, line and formula (`knetra layers`, `reports/layers.md`); the simulation
layer (ngspice deck templates, a content-keyed run cache, a worker pool); and the Liberty of the six cells,
characterised from Knetra's own ngspice runs at the three corners of the first corner set
(`reports/cells.md`): the D flip-flops sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the scan flip-flop with set
and reset sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 (open while GATE is high) and sg13g2_dllrq_1 (open
while GATE_N is low, with a clear), and the integrated clock gate sg13g2_slgcp_1, written as a
`clock_gating_integrated_cell` with its `statetable`; the driver and receiver models of sg13g2_dfrbp_1 and
of the latches and the clock gate (`reports/drivers.md`); and the constraint tables of the three flip-flops
sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 refined and proven between their grid points at the
three corners (`reports/constraints.md`), each table that still misses left out of its library, each
setup and hold value the largest over the side states and the lead-ups to the race (but for
sg13g2_sdfbbp_1 at typ_1p20V_25C and fast_1p32V_m40C, still searched from one lead-up: `signoff/pending`). Everything
not built yet, and every table left out with its measured error, stands in `signoff/pending`.

## Set-up and use, on a fresh machine

    make          # the main job on the embedded default
    make test     # the unit tests

`make` creates a Python 3.11 virtual environment in `.venv` and installs Knetra into it with its
dependencies from PyPI (numpy, scipy, scikit-learn, lmfit, matplotlib, liberty-parser, jinja2, and pytest
for the tests; every one of them is served, so no substitute is used); it then extracts the cell's layout
with `signoff extract` into `build/extracted/` and characterises each cell at typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C into `lib/<corner>/<cell>.lib` (`make characterise`), and joins the cells
of each corner into the one library users read, `build/lib/<corner>/knetra_<corner>.lib` (`make library`,
which characterises nothing and fails on files that disagree on corner, voltage, temperature or header, or
hold a cell twice). `make test` creates the same environment if it is missing and runs pytest (a few
short ngspice and Magic runs, no characterisation).
`make` also writes `reports/layers.md` (`make layers`): the per-unit-length parameters of both layers at
the three corners and four spacings, and Magic's extraction of drawn wires beside the model. Reading the
process specification's PDF takes `pdftotext` (Debian package poppler-utils); drawing the wires takes the
klayout module of `$PYTHON_EXE`.

Other targets: `make typ` (the typical corner alone), `make sample` (CI's fresh sample, below), `make fit` and
`make drivers-report` (the driver and receiver models), `make constraint-proof` (the flip-flops' constraint
tables against direct searches between their points, and each timing type's definition by a second
simulation, into `reports/constraints.md`),
`make runcount` (the run count per corner), `make pending-check`, `make signoff`, `make reference` (the sign-off
with every held-out point in the benches, and every proof point searched).

The machine must have ngspice 45, Magic, OpenSTA, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`. `.ci/run` also installs the Debian packages make, patch and git when they are missing.

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/knetra.toml` simulates every committed Liberty
again in ngspice (arcs, capacitances, constraints), compares it with the kit's tables, checks the rebuilt
sample and runs the project's benches: the drivers' and receivers' (below) and, for each flip-flop,
`other_load_<cell>` (`knetra bench-other-load`): CLK to Q and CLK to Q_N at CLK 0.035 and 0.1 ns and 30, 50 and
77 fF, with the other output open and at its max_capacitance, against the committed Liberty at 5% or 2 ps
(the sign-off's own arc check loads both outputs alike). Only its last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, which CI prints. An accuracy row (arcs, reference,
spec, benches) may never stand there: `knetra pending-check` fails CI when one does.

## The command line

    knetra characterise --cell sg13g2_dfrbp_1 --corner typ_1p20V_25C   # whole Liberty of one cell and corner, its summary beside it
    knetra characterise --cell C --corner K --constraints-only --seed lib/K/C.lib  # a flip-flop's constraint tables alone
    knetra characterise --cell C --corner K --delays-only                # a flip-flop's delay and transition tables alone
    knetra sample                                                      # CI's fresh sample
    knetra runcount --cell sg13g2_dfrbp_1                              # transient runs per corner
    knetra library-join --corner typ_1p20V_25C                         # lib/<corner>/*.lib into one library
    knetra pending-check signoff/pending
    knetra layers --layer Metal3 --width 0.2 --spacing 0.21 --lines 3 --corner typ_1p20V_25C
    knetra layers-report                                               # reports/layers.md, with the Magic check
    knetra fit-driver --corner typ_1p20V_25C                           # sg13g2_dfrbp_1's driver into models/
    knetra fit-receiver --corner typ_1p20V_25C                         # its input pins' C_L into models/
    knetra fit-csm --corner typ_1p20V_25C                              # its current-source driver into models/
    knetra compare-models --built build/refit --cells sg13g2_dfrbp_1   # fresh fits against the committed ones
    knetra drivers-report                                              # reports/drivers.md
    knetra constraint-proof --cell sg13g2_dfrbp_1 --corner typ_1p20V_25C  # constraint tables between their points
    knetra constraint-proof --search ...                               # the same, a search at every point (figures)
    knetra constraint-proof --search --leave-out ...                   # and the library rewritten without each table that misses
    knetra constraint-leave-out --cell C --corner K --table PIN:TIMING_TYPE:EDGE --reason TEXT  # one table another check found missing
    knetra constraints-report                                          # reports/constraints.md
    knetra cells-report --out reports/cells.md                         # from lib/ alone: each library, its summary where committed, its commit
    knetra runs-tally --since build/ci-stage.stamp                     # fresh runs, transients, CPU-s since a stamp

## How a cell is characterised

- Netlist: the kit layout extracted by `signoff extract` (Magic, C only), the very netlist sign-off simulates.
- Decks: Jinja2 templates in `knetra/decks/`, with the same model sections and options as the sign-off's
  header. Each run has its own folder `build/runs/<sha256>/`, keyed on the content of the deck, the netlist,
  the `.spiceinit`, the kit's model files and `ngspice --version`; `results.json` is written last. Each run is
  made in a fresh folder under `build/runs/partial/` and renamed into its key folder once complete, so
  workers and processes that run one deck at once end on one folder; a key folder that is not complete is
  renamed aside under `build/runs/stale/` before it is removed, and a failed run keeps its folder as
  `build/runs/failed/<key>/`, which the error names.
- Time step: the largest maximum step (from 16 ps, halving) at which halving it moves every measure of the
  fastest clock-to-output deck by under 0.2%.
- NLDM: delay at 50%, slew 20-80%, on input transition x output load starting 7 x 7; a grid cell whose centre
  is further than half the bound (5% or 2 ps) from bilinear interpolation gains points halfway on both axes,
  at most 3 rounds. A flip-flop's Q and Q_N share internal nodes, so each output is simulated with the other
  open and with the other at its max_capacitance (0.3 pF), and its tables hold the middle of the two figures,
  within half their difference of any load on the other output; an arc with a figure whose two ends lie more
  than twice the bound apart at a point (judged at the lesser end's bound), so that no value holds both, is
  left out of the library whole and stands on `signoff/pending` with that difference. Where several input levels lead to the same edge
  (the clock and every next_state level for the clear and preset arcs; each way through a scan mux), every
  one is simulated, and the largest delay and the largest transition over them are kept.
- Constraints: starting 4 x 4 on related x constrained transition, one deck per point and side state (a scan
  mux's select both ways), the largest kept, the bisection inside the deck until its bracket is 0.5 ps wide or
  narrower (at least 14 steps); a point that refinement adds starts from the bracket that the grid before it
  predicts (the interpolated value +/- two bounds, on the full search's lattice, moved and doubled where its
  ends do not straddle the value), and so finds the lattice point that the full search finds: the least setup, hold or recovery at which the stored value's 50% point is
  at most 10% later than far from the race and ends within 10% of its rail; removal: both outputs stand
  within 10% of their rails; minimum pulse widths likewise, never shorter than the pulse's own ramp. Every
  output carries 1 fF, the least load of the delay tables, in every constraint and pulse-width search. A
  flip-flop's table is refined where a grid cell's centre misses 5% or 2 ps (points halfway on both axes, at
  most 3 rounds, each table on its own grid) and proven at every centre and at one point inside the last
  interval of both axes; a table that misses there is left out of the library and stands on
  `signoff/pending` (`knetra constraint-proof`, `reports/constraints.md`). A centre or proof point is first
  judged by a bracket test: the constrained edge placed the bound to the safe side of the interpolated value
  (every side state must meet the definition) and the bound to the unsafe side (at least one must not), the
  bound taken at its smallest over the bracket, max(2 ps, 5% of the value / 1.05), with the far-from-race
  delay from one run per related_pin_transition. Two transients a point; a point that misses its bracket, or
  whose outcome is reversed, is searched for its error. A bracket gives no figure, so the report says
  "within the bound by bracket"; `knetra constraint-proof --search` (`make reference`) searches every point.
  Lead-ups to the race: a setup or hold value is the largest over the side states and three lead-ups,
  the search's own (the clear released, next_state at 1, a quick storing clock pulse only where Q must
  start at 1), clocked (a quick clock pulse stores the other value first) and settled (the race's levels
  held from time 0, Q at the other value by the clear, or by the preset where the cell has one; where it
  has none a settled lead-up storing 0 is named unreachable in the record); a clock pulse width takes the
  search's own and the clocked lead-up, recovery, removal and the clear's and preset's pulse widths their
  own alone. Lead-ups with the same sources run once. Each side state is searched from one lead-up; every
  other distinct lead-up runs once at the value found and is searched only where the cell fails there.
  The lead-up that set each grid point is written to the summary beside the library
  (`lib/CORNER/CELL.summary.json`, `constraint_lead_ups`), so that CI's sample starts that lead-up's
  search from the committed value, and the proof's bracket test runs from it (for a point between grid
  points, from the nearest grid point's), each other distinct lead-up running its safe side alone. A grid
  cell is split where its centre misses, and the last one also where the point in the last interval does.
  `knetra characterise --constraints-only --seed lib/CORNER/CELL.lib` re-characterises a flip-flop's
  constraint tables alone, carrying every other group over from the library it rewrites (the header says
  so) and starting each search at a grid point of the seed library from its value there, which moves no
  value.
- Pin capacitance: charge over swing of edges at 50 ps slew where no output switches.
- Latches and the clock gate: every edge comes from the `latch` group (`enable`, `data_in`, `clear`) and
  each output's function. D to Q through the open latch is `combinational`; the opening edge is
  `rising_edge` (GATE) or `falling_edge` (GATE_N); RESET_B asserting is `clear`, and its release while the
  latch is open lets Q follow D up, an arc that drives 1 (`preset`); the clock gate's GCLK = CLK * int_GATE
  takes a `combinational` arc from CLK, rising with CLK rising and falling with CLK falling. Setup, hold,
  recovery and removal are on the closing edge (`setup_falling` for GATE, `setup_rising` for GATE_N and
  CLK): setup and recovery by the push-out of Q's 50% point from the moving edge (Q follows it while
  open) or, for the clock gate, of GCLK's from the closing edge; hold and removal by the output standing
  within 10% of its rail. Pulse widths: the enable's open level, both levels of the clock gate's CLK (the
  high one by GCLK reaching 90% of the swing), the clear's active level.

## Driver and receiver models

`models/<corner>/<cell>.json` for all six cells, generated by `knetra fit-driver`, `knetra fit-receiver`
and, for the three flip-flops, `knetra fit-csm` (`make fit`). The models, their fits, playback and report
are the package `knetra/drivers/`; `knetra/characterise/` holds the Liberty characterisation alone and
imports none of it, and the sign-off's benches in `knetra/bench/` import the models, never the reverse
(`tests/test_layout.py`).

- Driver (the paper's R_D and C_D, with a source that follows the load), for the output that drives a
  route (Q; GCLK): every delay arc launching it has its own (t0, tau) table (the flip-flop's clock edge,
  its clear and its preset, each asserted a window after a clock edge stored the other value; a latch's
  opening edge, D through the open latch, RESET_B asserting and releasing while open; the clock gate's
  CLK), and each output edge one R_D and C_D shared by its arcs. A scan flip-flop's clock arc is fitted in
  the side state of its mux whose rise plus fall delay is the largest at one probe point (lumped 30 fF at
  the middle transition), recorded in the model file as `clock_side`. The fit decks (each arc's
  points in their order, 12 to a deck, each point a transient of the deck's `.control` block; every deck of
  every arc on the worker pool at once) drive each design load with any other output open, at every
  transition of the arc's related pin in the Liberty; the held-out decks are cut the same way. At each lumped load and transition the ramp (t0,
  tau) is solved so that ramp, R_D and C_D give the cell's own 50% delay and 20-80% slew; R_D is at most its
  cap (tau >= 0 everywhere, the least over the arcs). R_D and C_D are the minimax fit on the RC design
  loads: the pair with the least worst error over the bound, from a grid of 15 shares of the cap x 7 C_D
  then at most 80 Nelder-Mead evaluations (the grid's trials of both edges on a pool of processes, then each
  edge's Nelder-Mead in its own, the result that of one process); the model file records the worst, the RMS and the design load
  that binds it. A line load is reduced to C_eff by the charge up to the pin's 50% point (at most 12 rounds).
  Responses are closed form (`knetra/line/response.py`).
- Route domain (`knetra/drivers/route_domain.py`): the model accepts only what a route can present, at each
  corner from build step 1's values, and refuses any other load by name and limit:

  | load | accepted |
  |---|---|
  | lumped | 1 fF to 1.25 x 2 mm x (C_g + 4 C_c) of Metal3 at minimum spacing + 20 fF (2.39 pF at typ_1p20V_25C) |
  | series R into C | R up to the route layers' largest via stack (TopMetal1's, 38.2 ohm) |
  | line | Metal3 (W 0.2 to 0.5 um) or TopMetal1 (W 1.64 to 3.28 um), 50 um to 2 mm, R per um of those widths, C per um from an inner wire's C_g at minimum spacing (the in-phase mode) to inner C_g + 4 C_c, behind its via stack |
  | receivers | up to 20 fF at the far end or the pin |

  Loads are written as descriptions (`lumped 30 fF`, `series 1 kohm into 1 pF`, `line Metal3 W 0.2 um S
  0.21 um, 2000 um, inner C_g + 4 C_c, receiver 20 fF`); design and held-out loads are both built through
  the domain check, so a design load outside it stops the fit by name.
- Held-out loads (lumped between the design ones; lines at the domain's corners: the longest and heaviest,
  the in-phase line at minimum spacing, the shortest, TopMetal1; a via stack into 1.5 pF) decide what the
  model file keeps: an edge and corner that misses 5% or 2 ps on one of them is left out and stands on
  `signoff/pending` with its measured error. The held-out series 1 kohm into 1 pF lies outside the domain:
  the model refuses it, its errors there are recorded as the form's limit (`brief:step2:driver-limit:*` rows)
  and the current-source driver is judged on it. The domain was drawn after that held-out load had left
  every cell's least-squares fit out at typ_1p20V_25C and fast_1p32V_m40C. Today every cell keeps both edges
  at all three corners (`reports/drivers.md`).
- Receivers: C_L of every input pin, rise and fall, fitted to its 50% delay behind 3 to 40 kohm in one
  state where no output switches, the one each model file's `states` records: a flip-flop's next_state pins
  moving from all low with the clock idle and Q low, a latch's data pins with the latch closed, the clock
  gate's GATE and SCE with CLK high; a preset moves in a second sequence with the output already at its
  preset value. C_L is judged behind 20 kohm (its accuracy row, the `receiver_<cell>` bench), where it holds
  5% or 2 ps in the fitted state, and on the D and CLK pins in every quiet state tried. Behind 40 kohm the
  model files' own fit residuals exceed 5% on several pins (up to 10.95%, sg13g2_slgcp_1's SCE falling at
  fast_1p32V_m40C), and in other quiet states of the scan and gate pins C_L misses the bound: sg13g2_sdfbbp_1's
  SCE with D and SCD both high (behind 18 kohm as well), sg13g2_slgcp_1's GATE and SCE with CLK low.
- Sign-off benches per cell: `driver_<cell>` (closed form and ngspice playback against the transistor
  netlist on the held-out loads inside the domain, per quantity and edge, over the arcs; `outside_unrefused`,
  max 0, counts the points outside it that the loader does not refuse by name) and `receiver_<cell>` (each pin
  through 20 kohm), with the faults `rd_swapped_dfrbp_1` and `cl_times_1000`. Each bench takes `--sample`, set by the sign-off's `[vars]`
  `bench_sample`: `ci` (the default) judges the fixed sample of `knetra/bench/heldout.py`, `all` (`make
  reference`) every held-out point.

### Current-source driver

The three flip-flops have a second driver model for coupled lines, where the paper's linear source cannot
follow the output stage (`knetra fit-csm`, `make fit`): a table I(t, V) of the current the output Q delivers
into its pin held at a DC level, per delay arc (CLK to Q both edges, RESET_B to Q, SET_B to Q) and output
edge, and one output capacitance C_out per cell and corner. Each model file keeps only the domain its
checks pass: a range of related-pin transitions and loads where the model misses is written into the model
file's `left_out_ranges` with its error, and the loader refuses a point inside it, naming the range; an arc
and edge that misses on the held-out loads it claims is left out whole (`left_out`). `knetra pending-check`
reads every model file and fails where a recorded miss stands in what the file keeps.

| part | what it is |
|---|---|
| table decks | Q held by `vhold` at 13 levels (-0.5, -0.2, 0, 0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1, 1.2, 1.5 VDD), decks per arc and related-pin transition (starting at 0.02, 0.08, 0.45, 2.5 ns) of at most 5 levels each, both clock edges in each deck, Q_N open; `i(vhold)` written with `wrdata` |
| table | current from 100 ps before the related pin's 50% point (or its ramp's start) until every level has settled, on times kept only where a line between neighbours misses by over 0.2% of the largest current |
| voltage | the 13 measured levels refined by a monotone cubic onto a uniform grid of 0.05 VDD that holds every one of them (41 levels), linear between those and outside them; uniform, so that table2D's slope for Newton is the table's own |
| transition | between two tabulated transitions, time-shift interpolation anchored where the current at the starting level makes half its change; every interval checked mid-way against a table deck run there on the lumped design loads, the run becoming a table where an edge misses, at most 3 rounds; an interval that still misses is left out |
| C_out | lmfit on the lumped design loads of the Thevenin fit at the four starting transitions, then again on those the model keeps; each evaluation's solver runs, like the fit's checks, on a pool of processes |
| domain | the model against the transistor netlist on every design point of every arc (each Liberty transition, lumped and series-R loads): where an edge misses, one range holding every miss, to the nearest passing transitions and the next heavier design load, is left out |
| solver | `knetra/line/network.py`: G and C matrices, trapezoidal steps of 1 ps with Newton on the pins while a current moves, exact propagation on the settled characteristic's pieces after, stop at settling |
| playback | XSPICE `table2D` fed by a PWL time input clamped to the table (`knetra/drivers/playback.py`) |
| run count | before refinement 182 transients per corner for sg13g2_dfrbp_1 and sg13g2_dfrbp_2, 277 for sg13g2_sdfbbp_1 (its side-state probe included), and 26 more for each table a round adds, counted with the cell's (`knetra runcount`) |

Where the tables live: `models/<corner>/<cell>.csm.json`, 28 to 40 kB per cell and corner, committed (the
limit is 200 kB per cell and corner); the model file's `current_source` section holds C_out, the span, the
tables' SHA-256 and size and the digests of the runs, and a tables file whose digest differs is refused.

The benches `driver_csm_<cell>` (every corner) play the committed model through the solver and through
`table2D` against the transistor netlist on the held-out loads of every arc and on a coupled pair (the
cell on one line and sg13g2_dfrbp_1 on the other, 1 mm of Metal3 at W 0.2 um and S 0.21 um, in phase, out
of phase, neighbour held low and held high, the victim rising and falling), with the fault
`c_out_times_10_dfrbp_1`. The neighbour's netlist is `signoff extract`'s in `build/extracted/`, the bench
cell's the sign-off's own. `reports/drivers.md` puts it
beside the Thevenin model, with the solver's time per case against the transistor run's.

## CI

`.ci/run` installs what it uses and runs, as stages with a budget in CPU-seconds each (user and system time
of the stage and everything it waited for, summing to 4,550 against the architecture's 5,000):

| stage | what runs | budget, CPU-s |
|---|---|---|
| tests | `make test` | 300 |
| layers | `reports/layers.md` regenerated and compared | 50 |
| sample | sg13g2_dfrbp_1 at typ_1p20V_25C re-characterised afresh into `build/rebuilt/`: the clock-to-output delay and transition tables, the setup `rise_constraint` and hold `fall_constraint` tables of D (each search started from the committed value's lattice interval, from the lead-up that set it, each other distinct lead-up run once at what it finds), the pin capacitances; `signoff run` compares it with the committed library (`[[rebuilt]]`) | 600 |
| proof | `knetra constraint-proof` by bracket tests of the same cell and corner's setup and hold tables of D and recovery and removal tables of RESET_B, from the lead-up that set each point and the safe side alone from each other distinct lead-up; fails on a point over the bound, an undecided proof or a failed definition check (each side state from each distinct lead-up) | 700 |
| refit | sg13g2_dfrbp_1's driver, receivers and current source re-fitted afresh at typ_1p20V_25C into `build/refit/` and compared with `models/` (`knetra compare-models`, 1%); the other corners in `make fit` | 1100 |
| signoff | `signoff run signoff/knetra.toml` whole; the benches judge the fixed sample of held-out points of `knetra/bench/heldout.py` (the domain's corners and the points that catch the planted faults), `make reference` every point | 1800 |

Each stage prints its measured CPU-seconds and its fresh runs and transients (`knetra runs-tally`); the
figures are reported, not gated. CI then prints `signoff/pending` and runs the pending check.

CI times, each measured with `time bash .ci/run` in a fresh clone with `../shared` beside it and an empty
HOME (SIGNOFF PASS and a clean pending check both times):

| commit | cores | CI time | CPU-s (user + system) | fresh transients (sample, proof, refit) |
|---|---|---|---|---|
| af61b5f | 8 | 928 s | 3,044 | 536 + 724 + 517 = 1,777 |
| 4c6201a | 2 (`taskset -c 0,1`) | 1937 s | 3,343 | the same 1,777 |
| 85575a4 | 8 | 1164 s | 3,856 | the same 1,777 |
| 250bb6f | 8 | 1086 s | 3,665 | the same 1,777 |
| 617dc58 | 8 | 963 s | 3,187 | the same 1,777 |
| 617dc58 | 2 (`taskset -c 0,1`) | 1950 s | 3,391 | the same 1,777 |
| aea9a8a | 8 (a two-worker constraint proof running beside it) | 895 s | 3,102 | 758 + 933 + 517 = 2,208 (every lead-up) |
| 4432022 | 2 (`taskset -c 0,1`; two characterisations ran on the other six cores) | 1958 s | 3,274 (the stages' sum) | the same 2,208 |
| 98ed04d | 8 | 1092 s | 3,322 (the stages' sum) | 758 + 933 + 634 = 2,325 (the current source's mid-way transition checks) |
| 382160f | 8 | 1263 s, over the 20 minutes | 4,153 (the stages' sum without the layers stage) | 758 + 933 + 648 = 2,339 (the route domain's design and held-out loads) |
| be85378 | 8 | 1353 s, over the 20 minutes (the host slower: the unchanged stages took 56 to 73% more CPU-s than at 382160f) | 7,109 (the stages' sum) | the same 2,339 |

At aea9a8a (8 cores), CPU-s: tests 137, layers 6, sample 495, proof 606, refit 711, signoff 1111, each within its budget; at
4432022 (2 cores) 142, 8, 526, 628, 804, 1166, each within its budget; at 98ed04d (8 cores) 163, 5, 483, 564, 991, 1116, each within its budget. At 382160f (8 cores): 174, the layers not recorded, 496, 573, 1045, 1865, the sign-off over its budget; the refit took 626 s of wall time, each arc's 174 design points in one deck. At be85378 (8 cores, the driver points in decks of 12 and the current-source tables in decks of 5 levels, the fits' trials and solver cases on a pool of processes): 285, 12, 776, 989, 1874, 3173, every stage but the layers over its budget; wall time: tests 201 s, sample 112 s, proof 157 s, refit 403 s, sign-off 434 s. `signoff/pending` holds the CI time and the stage budgets (`brief:budget:ci-time`, `brief:budget:ci-stage-cpu`). Per stage at af61b5f (8 cores), CPU-s: tests 119, layers 7, sample 355, proof 497, refit 824, signoff 1207; at
4c6201a (2 cores) 124, 6, 355, 489, 979, 1359; at 85575a4 (8 cores) 132, 8, 460, 581, 1052, 1586, the same runs
taking 20 to 30% more CPU-s each, 36 s under the architecture's 20 minutes. At 250bb6f (8 cores, sg13g2_dfrbp_2's proven libraries in the signoff run): 128, 7, 413, 596,
968, 1511. At 617dc58 (all three flip-flops' proven libraries in the signoff run): 123, 6, 350, 489, 855, 1332 on 8
cores and 137, 8, 400, 584, 916, 1315 on 2 cores. The 1,777 fresh transients are over the architecture's 1,500
(the sample and the refits alone are 1,053); `signoff/pending` holds the row. Earlier, before the bracket
tests and the cut sample: 1818 s on 8 cores at 6b7ddde and 5046 s on 2 cores at the same commit.
