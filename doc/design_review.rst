Design review: findings and what covers them
============================================

One row per finding of "Design review of the architecture" (the first round, DR-1 to DR-13; the driver
model's change and the second review, DR-14 to DR-22; the current-source driver, DR-23 to DR-27; DR-28 was found while building it; DR-29 and DR-30 while proving the constraint tables; of the fourth review,
of the route domain, the current-source domains and CI's budget, DR-31 to DR-35; of the fifth review, of
constraint tables over every lead-up and of run folders shared by concurrent workers, DR-36 to DR-39; DR-40
was found by the definition checks of the libraries re-characterised over every lead-up, DR-41 by CI's time
and DR-42 by direct runs with one output open). The
failing case is the review's, shortened. Severity: *high* where the fault would put a wrong figure in a
written view or pass a gate that should fail, *medium* where it breaks a budget or a bench, *low* where it
costs time or clarity only. A finding whose fix has no test or run yet stands on ``signoff/pending`` under
``brief:review:DR-N`` until its part is built and its rows pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run (or pending row)
   * - DR-1
     - The paper's k decoupling is exact only for identical, aligned waveforms: a quiet line held by its
       driver is 45% slow at k = 0, an unlike aggressor 32% slow in phase and 9% fast out of phase,
       down-up-down 8% fast (linear ngspice, Metal3 1 mm)
     - high
     - Route classes; the paper's model only where exact; Knetra's coupled model for the rest; the SDF
       takes each net from a model that passes its class
     - pending: ``brief:review:DR-1``
   * - DR-2
     - Latch and clock-gate edges taken from the cell's kind: dllrq_1's setup searched on GATE_N falling,
       the opening edge
     - high
     - Every edge derived from the cell's ``clocked_on``, ``enable`` or output function
     - ``tests/test_cells.py`` and ``tests/test_latch_cells.py``: each cell's table of timing types and
       edges, and a planted swap of the latches' closing edge (a patch applied to a copy) that fails every
       latch table; ``signoff run`` arcs of the six cells at the three corners
   * - DR-3
     - STA with SDF alone looks setup and hold up at the pin-load slew (about 20 ps against 180 ps on a
       300 um route), 50 ps optimistic
     - high
     - ``set_assigned_transition`` on every receiver pin from the model's far-end slew; path rows compare
       slack
     - pending: ``brief:review:DR-3``
   * - DR-4
     - The driver model had no clock-slew axis: dfrbp_1 CLK to Q rise 0.190 ns at 18.6 ps clock transition,
       0.254 ns at 174 ps
     - high
     - (t0, tau) at each clock transition of ``index_1``, interpolated and tested off the grid
     - ``tests/test_driver.py`` (the table off the grid in both axes and in the last interval); the driver
       bench ``driver_dfrbp_1`` at clock transitions of 50 and 600 ps, between the Liberty's (``signoff run``)
   * - DR-5
     - INTERCONNECT gated alone uses up its 2.9 ps bound on a 0.3% near-end difference (1 mm Metal3)
     - medium
     - Driver-pin arrival, far-end arrival and far-end slew gated per mode; INTERCONNECT reported
     - pending: ``brief:review:DR-5``
   * - DR-6
     - A left-out model fell back to an ideal wire: OpenSTA about 0.73 ns optimistic on 1 mm and the sum
       check still passes
     - high
     - Design writers fail naming any net or cell without a passing model;
       ``report_annotated_delay -report_unannotated`` lists nothing
     - pending: ``brief:review:DR-6``
   * - DR-7
     - The fault "C_L off by 1000" had no row a value could fail
     - medium
     - Receiver row through 20 kohm, where C_L sets the whole delay
     - the receiver bench ``receiver_dfrbp_1`` through 20 kohm and the fault ``cl_times_1000`` that it catches
       (``signoff run``); a load outside the driver table fails naming it (``tests/test_driver.py``)
   * - DR-8
     - C_L counted twice: the chain ended in the load shunt and H was then 1 / (A_T + s C_L B_T)
     - high
     - The chain stops before the load
     - pending: ``brief:review:DR-8``
   * - DR-9
     - Each planted fault reran the whole reference, and the run cache keyed on paths
     - medium
     - Faults name their smallest catching row; the cache keys on content
     - cache: ``tests/test_runner.py`` (a copy in another folder hits the same entries); faults: pending
       ``brief:review:DR-9``
   * - DR-10
     - Constraint searches serial and on 7 x 7: 1,020 runs in series in one deck, 51 min
     - medium
     - Constraints 4 x 4, one search deck per grid point, bisection inside the deck
     - ``knetra/characterise/cell.py``; the count held by ``tests/test_runcount.py``
   * - DR-11
     - Bench runs time out and oversubscribe: one corner's route bench about 1,660 CPU-s; ``KNETRA_JOBS``
       at the core count inside parallel benches
     - medium
     - One bench per held-out route; ``KNETRA_JOBS=1`` inside benches
     - pending: ``brief:review:DR-11``
   * - DR-12
     - CI over budget on 2 cores: about 2.8 h
     - medium
     - Time step by a halving test; transients end at their last measure; CI re-characterises a fixed
       sample
     - ``tests/test_timestep.py``; CI times measured on 8 and 2 cores (README)
   * - DR-13
     - The whole library did not fit a session: 156,000 transients, 16 h on 8 cores
     - low
     - Coarser constraint grids, the halving-test step, a run count stated per cell
     - ``knetra runcount``, held by ``tests/test_runcount.py`` for every cell
   * - DR-14
     - One fixed ramp behind one R_D per edge cannot reproduce the cell: slew grows 1.45 times as fast with
       load as delay; the best fit misses 5% or 2 ps by 1.3 to 8.3 times on its own fit loads
     - high
     - (t0, tau) tabulated over related-pin transition and load, solved exactly at lumped design loads; R_D
       capped and fitted; C_eff for line loads
     - the fault shown by the project's driver probe (``reports/driver_probe.md``); the fix: the driver
       bench ``driver_dfrbp_1`` (``signoff run``, ``reports/drivers.md``), and ``tests/test_driver.py`` (the
       solve, the cap); the model misses on a held-out series 1 kohm into 1 pF at typ and fast, where it is
       left out (``brief:step2:driver:sg13g2_dfrbp_1:*``)
   * - DR-15
     - A victim crossing 50% more than once: a first-crossing measure reports 92 ps against a late crossing
       at 142 ps, 50 ps early for setup
     - high
     - Last crossing for a max, first for a min, in model and reference; references run until all lines
       settle; a recrossing ``pair-unlike`` route
     - pending: ``brief:review:DR-15``
   * - DR-16
     - The gated clock's fan-out: sg13g2_slgcp_1 driving eight CLK pins as eight one-receiver routes misses
       about 58 ps of load
     - high
     - Branched routes; GCLK loaded with its whole net; one whole-path reference run with the clock gate
       and its fan-out
     - pending: ``brief:review:DR-16``
   * - DR-17
     - Latch D-to-Q, clear and preset launches had no driver model: reusing the GATE fit gives a complete SDF
       with a wrong delay
     - high
     - A (t0, tau) table for every Liberty delay arc by related pin and edge, sharing the edge's R_D and
       C_D; playback rows for those launches
     - the driver benches ``driver_dlhq_1``, ``driver_dllrq_1`` and ``driver_slgcp_1`` (every arc of the
       latches and the clock gate); the flip-flops' clear and preset launches: ``knetra fit-driver`` and
       ``knetra fit-csm`` of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, played in ``driver_<cell>``
       where the model is kept and in ``driver_csm_<cell>`` at every corner (``signoff run``);
       ``tests/test_driver.py`` (the launches and each model file's arcs equal the Liberty's delay arcs of Q;
       a planted missing preset launch fails); the latches' and clock gate's current-source launches and the
       route rows: pending ``brief:review:DR-17``
   * - DR-18
     - The last crossing jumps with millivolts of model error: a dip at 48.9% against 51.3% moves the max
       arrival 7.8 times the bound
     - high
     - Dip minimum recorded in model and reference; points within the model's voltage band of 50% judged in
       class ``recrossing``
     - pending: ``brief:review:DR-18``
   * - DR-19
     - C_eff with every source active leaves the fit range: 2.25 to 2.34 times the static load at 2 mm, or
       -9.3 fF with an early in-phase neighbour
     - high
     - C_eff only on a single line, charge from the source's own t0, design loads to 1.25 times the longest
       route; coupled lines use the current-source driver
     - ``tests/test_driver.py`` (C_eff of a lumped load, of series R into C against a hand calculation, the round limit);
       the design loads' top from the longest route (``knetra/drivers/driver_fit.py``); coupled lines:
       pending ``brief:review:DR-23``
   * - DR-20
     - The decoupling is not exact at k = -1 for real pair-identical cells (rise and fall R_D differ): the
       falling victim 22% to 49% slow
     - medium
     - The equality test at k = +1 only; k = -1 a measured figure of the study; the k faults caught on
       in-phase rows
     - pending: ``brief:review:DR-20``
   * - DR-21
     - A 10% bound on slack is set by the clock period: a 20 ps error fails with a 1.8 ns period, a 17%
       arrival error passes with 4 ns
     - medium
     - Slack bound in ps from the arrivals' bounds, with a case just past it
     - pending: ``brief:review:DR-21``
   * - DR-22
     - Swapping R_D before the table solve moves no value: fall has no solution, rise re-solves exactly
     - medium
     - The patch swaps R_D and C_D in the stored model after the solve; the fault names its lumped playback
       points
     - the fault ``rd_swapped_dfrbp_1`` caught by ``driver_dfrbp_1_pin_arrival_rise`` (``signoff run``);
       ``tests/test_driver.py`` (the patched model reaches the bench with no exception)
   * - DR-23
     - A linear Thevenin driver cannot follow a real output stage on coupled lines: out of phase 2.6 to 5.7
       times the bound, quiet-held 2.2 to 8.3 times
     - high
     - A current-source driver I(t, V) per delay arc, C_out fitted, the network stepped with Newton on the
       driver pins; built for the three flip-flops (CLK, RESET_B and SET_B to Q) at the three corners
     - the benches ``driver_csm_dfrbp_1``, ``driver_csm_dfrbp_2`` and ``driver_csm_sdfbbp_1`` (``signoff run``:
       held-out loads and a coupled 1 mm Metal3 pair beside sg13g2_dfrbp_1 in four modes, solver and
       ``table2D`` playback against the transistor netlist); the paper's decoupled line on the same pair at
       slow_1p08V_125C, 8.5 to 16.9 times the bound out of phase and quiet-held (``reports/drivers.md``);
       ``tests/test_csm.py``, ``tests/test_network.py``; the latches' and clock gate's current sources and
       the coupled model of build step 4: pending ``brief:review:DR-23``
   * - DR-24
     - Modes launched at one instant are not the extremes: in phase 27% late with the neighbour 160 ps
       early, out of phase 34% early with it 400 ps late
     - high
     - Launch offsets from the design's arrival windows, swept where a window has width; held-out benches
       with an offset neighbour
     - pending: ``brief:review:DR-24``
   * - DR-25
     - ngspice's ``table2D`` gives no current outside its table: a slow 1.4 pF load stalls near 35%; a pushed
       line peaks at 1.33 VDD. The ngspice-45 installed here holds the edge value in time and voltage instead
       (found by a playback test), so the stall does not occur on it, but a held edge current is not the
       model's linear extrapolation and a pushed pin runs away
     - high
     - Time input clamped by its PWL source, voltage span -0.5 to 1.5 VDD with linear extrapolation, a pin
       leaving it fails naming the route in the solver and in the playback's measured extremes
     - ``tests/test_playback.py`` (a playback just past each of the four edges; the span check),
       ``tests/test_network.py`` (a pin leaving the span fails, both sides), ``tests/test_csm.py`` (the
       table held in time and extrapolated in voltage)
   * - DR-26
     - The current-source tables break the budgets: 14,364 transients and about 48 MB
     - medium
     - Route-driving arcs only, 13 levels, 4 transitions with time-shift interpolation, both clock edges in
       one deck, times kept only where the current moves, committed while under 200 kB per cell and corner,
       counted in the run count
     - the flip-flops: 234, 234 and 325 to 377 table transients and 35 to 52 kB per cell and corner, the
       transition axis refined mid-way where the time shift misses (``knetra fit-csm``,
       ``knetra runcount``, ``tests/test_runcount.py``, ``tests/test_csm.py``); the latches and clock gate:
       pending ``brief:review:DR-26``
   * - DR-27
     - A fixed-step coupled solve misses its time budget: 0.6 to 3 s per route-mode against 50 ms
     - medium
     - Fine steps only while a driver's current moves, exact propagation on the settled characteristic's
       pieces after, stop at settling; reduced networks and patterns and offsets as one array dimension come
       with the coupled model of build step 4
     - the solver's time per case beside the transistor run's in ``reports/drivers.md`` (a benchmark, from
       the bench ``driver_csm_dfrbp_1``); ``tests/test_network.py`` (exact propagation against fine steps,
       the step rule); reduction and array dimension: pending ``brief:review:DR-27``
   * - DR-28
     - Linear interpolation between 13 measured levels cuts the knee where an output transistor leaves
       saturation: on the 1 mm pair at typ_1p20V_25C the out-of-phase victim's far-end slew came out 5.2% slow
       (1.04 of the bound), with levels at 0.25, 0.5 and 0.75 VDD (found while building the current source)
     - high
     - Levels denser between 0.3 and 0.7 VDD, and the measured levels refined by a monotone cubic onto a
       uniform grid of 0.05 VDD before use, in the solver and in the ``table2D`` file alike; in a probe at
       typ_1p20V_25C the pair's worst was 0.26 of the bound with 25 measured levels and 0.27 with 13 refined
       (into four steps per interval then; the uniform grid followed when ``table2D`` ran away on uneven
       levels)
     - the bench ``driver_csm_dfrbp_1`` at the three corners (``signoff run``); ``tests/test_csm.py`` (the
       refinement keeps the measured points, a line and the sense)
   * - DR-29
     - A constraint depends on the cell's lead-up to the race: where a clock pulse first stores the other
       value, sg13g2_sdfbbp_1's D setup (rising, 0.02 ns on both axes, typ_1p20V_25C) is about 3.7 ps later
       than after the clear alone, which the searches used, and sg13g2_dfrbp_1's about 2.4 ps (found while
       building the definition check); where the side state is held from the start (a settled lead-up, as the
       arcs check of ``signoff run`` starts), sg13g2_sdfbbp_1's SCE setup rise at fast_1p32V_m40C and (0.3, 1) ns
       needs about 275 ps against the table's 247.7 ps, 1.98 x the bound (found by ``signoff run`` on the
       refined library, measured by one-off ngspice runs of the search deck with its lead-up so changed)
     - high
     - Each setup and hold point's value is the largest over the side states and the three lead-ups (the
       search's own, clocked, settled; a settled lead-up storing 0 by the preset where the cell has one, named
       unreachable where it has none); a clock pulse width takes the search's own and the clocked lead-up;
       lead-ups with the same sources run once; the lead-up that set each point is committed in the summary
       beside the library
     - ``tests/test_lead_ups.py`` (unequal lead-ups in both orders, the larger kept; garbled or missing
       results failing; same sources one deck); ``tests/test_definition.py`` (the clocked lead-up of
       sg13g2_sdfbbp_1's D setup and the settled lead-up of its SCE setup at fast_1p32V_m40C, and the five
       settled side-state checks of its SCE and SCD setup at slow_1p08V_125C, on the re-characterised
       libraries); the three flip-flops re-characterised at the three corners (``knetra characterise
       --constraints-only``) and proven (``knetra constraint-proof``, ``reports/constraints.md``)
   * - DR-30
     - Constraint tables of 4 x 4 never checked between their points: the first grid cell's centre of
       sg13g2_dfrbp_1's tables at typ_1p20V_25C missed by up to 5.8 times the bound (hold_rising
       rise_constraint) and the clock's low pulse width by 4.9 (found by the first proof of the centres)
     - high
     - A grid cell whose centre misses the bound gains points halfway on both axes, at most 3 rounds; every
       table proven at each centre and at a point inside the last interval of both axes, and left out where
       it misses; bisection to 0.5 ps or finer
     - ``knetra constraint-proof`` (``reports/constraints.md``; in CI on sg13g2_dfrbp_1 at typ_1p20V_25C);
       ``tests/test_constraints.py``
   * - DR-31
     - The series-R held-out loads cannot be in the Thevenin driver's gate and on the pending list at once:
       at fast_1p32V_m40C fall, 1 kohm into 1 pF misses by 4.00 at the best of 30 (R_D, C_D) pairs
     - high
     - The Thevenin gate judges held-out loads inside the route domain; the series-R loads stay as a row that
       passes only when the loader refuses them by name, in the current-source gate, and as listed limits
     - tests/test_route_domain.py (each limit just inside and just outside, the loader's refusal by name); the
       ``driver_<cell>`` benches' ``outside_unrefused`` rows (max 0) and the current-source benches on the
       series-R load; ``brief:step2:driver-limit:*`` rows on ``signoff/pending``
   * - DR-32
     - Minimax on a design set that holds series-R loads pulls the fit off the routes: at fast fall the old
       design set's worst is lowest at 0.55 of the cap, where the 2 mm Metal3 line misses by 2.01
     - high
     - Design loads built through the domain check, a design load outside it stopping the fit by name; the
       binding design load reported
     - tests/test_route_domain.py (a design set holding series 900 ohm into 450 fF stops the fit by name);
       tests/test_minimax.py; the binding design load in each model file and ``reports/drivers.md``
   * - DR-33
     - The named savings leave CI past the hour on 2 cores: with the proof and the refits cut, the Liberty
       sample and ``signoff run`` alone took 687 s of the 1818 s on 8 cores at commit 6b7ddde, about 46
       minutes on 2
     - medium
     - A budget in CPU-seconds for each CI stage, summing under 5,000, each stage's measured CPU-seconds and
       fresh transients printed (``knetra runs-tally``); the Liberty sample cut to the clock family, one setup
       and one hold table of D, each search started from the committed value's lattice interval; the constraint
       proof by bracket tests; driver, receiver and current-source refits at typ_1p20V_25C only (``make fit``
       for the rest); the benches judge a fixed sample of held-out points in CI (``knetra/bench/heldout.py``),
       every point under ``make reference``; worker pools sized from ``os.sched_getaffinity``
     - ``.ci/run`` (its stage budgets and figures; the CI times in the README with their commit);
       ``tests/test_runcount.py`` (the sample's and the cells' run plans), ``tests/test_tally.py``,
       ``tests/test_bench_sample.py``, ``tests/test_runner.py`` (the pool from the affinity); the transient
       count over 1,500: pending ``brief:budget:ci-fresh-runs``
   * - DR-34
     - The domain's lower end refused the in-phase mode: at k = +1, C_E = C_T, below the isolated C_g, so the
       in-phase rows that catch the k-sign and (1 + k) faults would be refused
     - high
     - The domain starts at an inner wire's C_g at minimum spacing; the in-phase line at minimum spacing is a
       held-out corner; a test runs every mode of every route through the domain check
     - pending: ``brief:review:DR-34``
   * - DR-35
     - The bracket proves the bound but gives no error figure: tables at 0.2 and 0.95 of the bound both just
       pass, so drift toward the bound goes unseen, and searches after failed brackets make the run count
       data-dependent
     - medium
     - Records and ``reports/constraints.md`` say "within the bound by bracket" and give no figure for such
       points; ``knetra constraint-proof --search`` (``make reference``) searches every point for the figures;
       at most 8 searches a table after failed brackets, past which the proof fails as undecided
     - ``tests/test_bracket.py`` (the bound at its smallest over the bracket, a threshold just inside and just
       past it on each side, a reversed outcome searched, undecided past the count, the bracket against a
       search for each timing type, the sides swapped by the patch ``tests/faults/bracket_sides_swapped.patch``);
       ``tests/test_constraints.py`` (records and report)
   * - DR-36
     - Bracket tests from every lead-up break CI's budgets: CI's five proof tables of sg13g2_dfrbp_1 at
       typ_1p20V_25C, two transients a point from each of up to three lead-ups, about 1,650 transients against
       724, fresh characterisation about 3,100 against 1,500 (a reviewer's count)
     - medium
     - The lead-up that set a point (for a point between grid points, the nearest grid point's) gets the
       bracket test, each other distinct lead-up its safe side alone; lead-ups with the same sources run once,
       the deck's title not making them distinct; the stage budgets restated from a fresh-clone run
     - ``tests/test_lead_ups.py`` (a D flip-flop's search and clocked lead-ups storing 0 are one deck);
       ``tests/test_runcount.py`` (the run plans with the lead-ups); ``.ci/run`` (the proof stage's measured
       CPU-seconds and transients)
   * - DR-37
     - CI's sample searches lose their predicted bracket where another lead-up set the value: D setup rise of
       sg13g2_dfrbp_1 at (0.02, 0.02) ns, typ, where the clocked lead-up is about 2.4 ps later, starts the
       search's own lead-up 35 lattice steps from its value (30 transients against 2)
     - medium
     - The lead-up that set each point is committed in the summary beside the library
       (``lib/CORNER/CELL.summary.json``); CI's sample starts that lead-up from the committed value and runs
       the others once at what it finds
     - ``tests/test_lead_ups.py`` (the sample's run plan with the lead-ups, against a stand-in run that finds
       every committed value again); the sample stage of ``.ci/run`` and its ``[[rebuilt]]`` comparison in
       ``signoff run``
   * - DR-38
     - A folder per worker slot collides across processes and loses failed runs: one deck twice in one batch
       on two workers crashed with FileExistsError; two processes on one checkout could parse each other's log
     - high
     - Each run in a fresh ``mkdtemp`` folder under ``build/runs/partial/``, renamed into its key folder once
       ``results.json`` is written and ``deck.sp`` still holds the deck; a failed run moved to
       ``build/runs/failed/<key>/`` and named there
     - ``tests/test_runner.py`` (one deck twice on two workers, two processes at once, a failed run's folder
       under failed/ holding its deck)
   * - DR-39
     - An incomplete key folder brings the crash back: a run killed under the old runner leaves
       ``build/runs/<K>/`` without ``results.json``; two workers both delete it, or one deletes the other's
       complete run while its caller reads it
     - high
     - A key folder is never deleted in place: an incomplete one is renamed aside under ``build/runs/stale/``
       first; a lost rename sends the worker back to the hit test, which finds the folder complete or fails
       naming both folders
     - ``tests/test_runner.py`` (a half-written key folder renamed aside before removal, a garbled
       ``results.json`` rerun, a lost rename to an incomplete folder naming both)
   * - DR-40
     - A search started from a committed value takes the far-from-race delay of the least
       constrained_pin_transition among the points of its row, not its own point's: on SET_B's slow release
       (recovery_rising, 2.5 ns) that delay is about 0.7 ps later than the point's own, and the pushed-out
       deadline it sets moves the found gap by several picoseconds. sg13g2_sdfbbp_1's SET_B recovery rise at
       (0.02, 2.5) ns held 1033 ps at slow_1p08V_125C where a full search finds 1041.6 ps, and 984.2 ps at
       fast_1p32V_m40C where it finds 992.3 ps (0.17 of the bound); the bracket proof passes both, the
       definition check at the value + 3 ps fails both (found by ``knetra constraint-proof``)
     - high
     - Not fixed yet: a search from a start should take its own point's far run, or a far run that is never
       later than it; every flip-flop library then characterised again from its committed values. Until then
       the two tables are left out
     - ``tests/test_reference_sharing.py`` (the far runs at 0.02 and 2.5 ns differ; a search from the
       committed start finding the full search's value, a listed expected failure); pending:
       ``brief:review:DR-40``
   * - DR-41
     - CI at 382160f took 1263 s on 8 cores, past the 20 minutes of the architecture's CI budget: the refit
       ran each arc's design points in one deck (174 transients, 317 CPU-s in series on one core), the
       current-source tables one deck of 13 levels per transition, each fit's closed-form trials and solver
       cases in one process, and the sign-off's longest benches started last
     - high
     - Each arc's points cut in order into decks of 12 and the table decks into 5 levels, all of an arc's
       decks on the pool at once and merged, a figure two decks give being an error; the minimax grid of both
       edges, their Nelder-Mead and the current source's solver cases on a pool of processes, each result
       the one a single process gives; the sign-off's benches listed longest first. The transient count is
       unchanged and every model file refitted (knetra fit-driver, fit-csm), its figures within the
       comparison's 1%
     - ``tests/test_deck_parts.py`` (every point and level kept once in order, a part one past its count,
       a figure twice, a table from part folders equal to one from a single folder, the pooled fit and
       solver equal to one process's); the CI run in the README's table
   * - DR-42
     - Delay decks loaded Q and Q_N alike: with Q_N open, sg13g2_dfrbp_2's CLK to Q rise missed its table by
       1.14 times the bound
     - high
     - Tables hold the middle of the other output open and at max_capacitance
     - bench ``other_load_<cell>``
