Design review
=============

The plan was given, with the statement of work and the reference, to reviewers who had no part in it. Each one hunted one kind of failure: ordinary operation, limits and errors, and budgets. Their nine findings are below, each with the fix as it stands in this tree and what covers it. Parts that are not built yet say so, and stand on ``signoff/pending``. The figures in these failing cases come from the reviewers' own runs, which are not recorded.

.. list-table::
   :header-rows: 1
   :widths: 3 40 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI aged the slow corner but built fresh tables only at typ, so the derate, its playback and the sense check had nothing fresh to compare with at that corner, and a typ against slow ratio (1.34 for inv_8) is corner, not age.
     - high
     - CI characterises one corner fresh and aged, slow and slow_hot10y.
     - ``signoff/ci.toml``; the sense check and the derate playback in ``snaq check``.
   * - 2
     - A single derate per arc. inv_8's rise ratio at slow_hot10y runs from 1.11 at the smallest point to 2.1 at 2.51 ns and 1 fF, and its fall gets faster there, so any one figure is far off somewhere. The sense check failed on a correct netlist at that corner.
     - high
     - The derate is a table on the kit's index, and the Tcl file is a one-sided bound. The sense check uses the table centre.
     - The sense check at the centre (``snaq check``, ``NetlistSense``); the derate table on the kit's index and its playback at three points per arc off the grid. The Tcl bound is not built yet.
   * - 3
     - The load axis of the template (to 300 fF) is not the kit's for inv_8 (to 2.4 pF) or nor3_2 (to 0.6 pF), so most points could not be compared and OpenSTA would extrapolate.
     - medium
     - Each cell's index is read from its own tables in the shipped library.
     - ``KitIndex.Inv8SlowIndex``; sign-off's reference check. Its median at slow was 4.9 % over inv_8 and nor3_2 in ``make check`` on b8a9003, as the Method document of that commit gives it, and 2.49 % over the nine cells in ``make check`` on 5dac104 (eight workers).
   * - 4
     - Running side states on a coarser grid than their default arc saves no run and splits a cell's index, and a side state dropped at the refinement cap still fed its default arc.
     - high
     - CI drops whole cells only. A default arc and its side states share one index and leave the library together.
     - ``DefaultTable`` and ``LibertyWriter`` unit tests; ``CellResult::excluded_pins``.
   * - 5
     - A step set from the input ramp alone left two or three samples on a 0.3 ns output edge, and output slews came out 14 to 23 % off.
     - high
     - The step is at most 20 ps, a twenty-fifth of the output edge expected from the points already run, and a twenty-fifth of the expected delay (not below 1 ps on that account). A point whose output edge holds fewer than 20 samples, or whose delay fewer than 20 steps, runs again at a twentieth of that edge or delay.
     - The time-step check in ``snaq check``, against runs at 2 ps, or a hundredth of the written output edge where that is shorter.
   * - 6
     - The fault copies were not budgeted, and the only test target ran the characterisation again. A copied CMake tree writes into the original build.
     - high
     - ``make unit`` runs the unit tests alone. Each fault builds only the two suites that catch the faults, without optimisation, in a new tree inside its copy by a relative path, and ccache keeps the objects outside the copies.
     - The ``[[fault]]`` entries of ``signoff/ci.toml``; the CI time in the Method document's Cost section.
   * - 7
     - The one shift hand calculation sat at 125 C, where the Arrhenius factor is 1, so an error in it passed. Without a cited activation energy the other profiles would rest on a stand-in value.
     - medium
     - D_H2 follows an Arrhenius law from 125 C with E_a = 0.49 eV, over stress temperatures from -40 to 125 C, and a profile may give its own E_a only with the document it comes from. A second hand calculation sits at 55 C. The 0.49 eV stays on the pending list until it is read in a document cited by title and section.
     - ``ShiftHandCalculation`` at 125 C (hot10y) and at 55 C (leo5y, worked outside the model). The ``Temperature`` tests hold the law to its closed form at -40, 25, 85 and 125 C, and check that the model and the profile reader refuse a stress temperature outside -40 to 125 C. The ``ActivationEnergy`` tests cover the override and its source. ``model:activation_energy`` stands on ``signoff/pending``.
   * - 8
     - The energy check compared the written energy with C*V^2, the very term taken out of it, and a halved energy still passed.
     - medium
     - The written energy of every pin's slowest state, at the least load and the middle slew, against a second run whose supply charge ngspice integrates, each edge within 1.1, and the load term checked by two loads.
     - The energy check in ``snaq check``.
   * - 9
     - The closed-form estimate summed equation 4 over series devices, putting nor3_2 at three times inv_8 for equal shifts, against the reference's own figures.
     - medium
     - Each device's term is weighted by its share of the path's resistance.
     - Not built yet (``output:closed_form`` on ``signoff/pending``).

Second reading of the plan
--------------------------

A second reading of the plan and the specification brought four more cases. Each was run in the shortest simulation that would show it, and those runs are not recorded. Three held. The shifts of the two readings need no run, because they follow from the formulas in the Method document's Relaxation section.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every shipped profile gives all inputs one duty and only inv_8 was checked, so a stress that took the first pin's duty for every transistor, or swapped two pins, passed every check.
     - high
     - A test profile with unequal pin duties, and every source value of the aged a22oi_1 and mux2_1 compared with a shift worked out from the circuit, including the devices on Sb and net6.
     - ``PinStress`` with ``tests/cases/unequal_duty.toml``, and a run with every pin's duty distinct, which alone catches two swapped pins of equal duty.
   * - The per-cycle reading of equation 2 lowers the shift by only 6.5 % at 50 % stress, where the equation itself lowers it by 33 %. For an input held low for 10 years it gives 63.8 mV against 89.5 mV for a single stress and relaxation pair, and the checks shared the reading.
     - high
     - The single-pair reading, t_o = gamma*t and t_r = (1 - gamma)*t, is the default, calibrated again to 53.16 mV. Its duty trend is closer to the reference's Fig. 6.
     - ``ShiftHandCalculation`` on the single-pair reading; ``Recursion`` keeps the per-cycle limit.
   * - OpenSTA picks a cell-delay derate by the arc's input edge. With ``set_timing_derate -cell_delay -late -rise 2.0`` on our slow inv_8, OpenSTA 3.1.0 doubled the falling output's delay (0.4025 to 0.8051 ns) and left the rising one at 0.4416 ns, so a bound written by output edge lands on the wrong edge.
     - high
     - One bound per cell with neither -rise nor -fall, checked by sourcing the Tcl file in OpenSTA against direct aged runs.
     - ``DerateBound.OneLateCellDelayDerateACellWithNeitherEdge``; the derate bound check in ``snaq check`` and ``snaq paths`` at every aged state.

The fourth case took nor3_2's falling delay at 2.51 ns slew and a small load to be negative, which would break a ratio derate. At slow it is +335 ps fresh, and no delay of inv_8 or nor3_2 is below 17 ps, in the committed slow library that ``make run`` writes (last written with 2b0897f). The derate is kept as that increase, in ``build/derate/``.

Found while building
--------------------

Our own checks and runs found three more faults in the plan while the first slice was built.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Both edges in one transient. nor3_2's stack nodes hold about \|Vtp\| after the output falls and leak down slowly, so its rise delay at the smallest point went from 79.5 to 89.1 ps as the input was held high from 0.1 to 3 ns, and the written value was 1.3 % off a 1 ps step run (measured while building 611b802).
     - medium
     - Each input edge is its own transient from its own operating point.
     - The time-step check.
   * - Energy integrated to the end of the run, less the current there. nor3_2's falling output keeps drawing supply current for nanoseconds, and its energy moved from -0.23 to +0.10 fJ with the length of the run, so a second run of another length missed by 16 % (measured while building 611b802).
     - low
     - Energy ends at the output's 50 % crossing plus four output edge times, less the settled currents of the operating points.
     - The energy check.
   * - One thread per ngspice run was to come from OMP_NUM_THREADS=1, but ngspice sets its own OpenMP thread count unless its num_threads variable is set, and the worker spent most of its time in libgomp's futex waits. nor3_2 at slow took 5.6 minutes on one core instead of 2.7, and a CI run on two cores had not finished the fresh corner after 17 minutes (measured while building 53ef2a3).
     - high
     - Each worker sets num_threads to 1 when its session starts.
     - CI time on two cores.

Found by the release
--------------------

The first ``make release`` (on 55c07e0) left two corner states unwritten and failed two of our own checks at states that only it runs, and it wrote its reports over CI's.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The time grid at the ramp's breakpoint. mux2_1's S falling at slow_geo15y (174 ps, 1 fF, A0 high and A1 low) landed a step 1e-18 s short of the ramp's breakpoint at 20 ps, Newton could not meet abstol on that sliver, and ngspice stopped with "Timestep too small". The session did not take that line as an error, the cell failed only because its run ended short, and slow_geo15y had no library. The held inputs were PULSE sources with 1 ps edges at time 0, which put more breakpoints near the start.
     - high
     - Held inputs are DC levels, and only one edge source carries a time function. The session takes "Timestep too small" as an aborted transient, which runs again with the ramp later by 20 ps plus half the maximum step, then with ``tran``'s maximum step times 0.999, and then fails naming the point and each try. No tolerance or method changes for one point.
     - The aged netlist and the point in ``tests/cases/netlists/mux2_1_slow_geo15y.sp`` and ``AbortedPoint`` (the old held pulses abort there and the later ramp completes; the testbench gives 263.25 ps within 0.1 %), ``FirstComplete`` and ``TransientTries`` for the schedule, ``SessionLog`` for the line.
   * - A step sized to the output edge misses a delay crossing on a bend. a221oi_1's C1 at fast (2.507 ns, 1 fF, when A1&!A2&B1&!B2) stalls near 0.7 V while its stack nodes discharge into the output, and the 14.1 ps step wrote a fall delay 0.98 % short of a 1 ps run.
     - medium
     - The step is also at most a twenty-fifth of the expected delay (not below 1 ps on that account), and a second run fires where the delay holds fewer than 20 steps.
     - ``StepAtABend.A221oi1FallDelayAtFast``; the time-step check.
   * - The written pin capacitance was read at the middle of the refined slew axis, not the kit's middle slew, and its charge stopped at the energy window's end, before a slow ramp had finished. xor2_1's fall capacitance at fast_leo5y came out 1.11 times the check's run at 0.3294 ns, and at fast it was 12 % under the charge of the whole swing (measured while building 4bbddea).
     - medium
     - The figure is read at the kit's middle slew, and the input charge runs to the later of the energy window's end and the ramp's end. The capacitance check integrates over the same span.
     - ``PinCapacitance.KitMiddleSlewAfterRefinement`` and ``InputCapacitance.SlowRampTakesTheWholeSwing``; the capacitance check.
   * - The release wrote its ten-cell findings and timed paths over the reports that CI writes from its samples, and ``make release`` deleted its own stamps when run again after a failure.
     - low
     - The release writes to ``reports/release/``. ``snaq reports`` fails CI where a report it wrote differs from the committed one, but for the generator line. The release keeps its stamps and resumes from them.
     - ``ReportDifference`` and ``CompareReports``; the last step of ``make check``.

Found outside CI
----------------

Runs of SNAQ on kit cells outside the CI set, a release run, a draw of mutants on 68c6f25, a long loaded chain and a light chain found six more faults.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A short first window ran out of extensions. A kit cell outside the CI set whose load index goes from 1 fF to 46.8 fF failed at slow_hot10y at 18.6 ps and 46.8 fF, because its first window, from the 1 fF neighbour, was 0.22 ns and doubling three times left it short of the 2.0 ns the point needed. The output had passed both slew thresholds after the second doubling, so the length was already known.
     - medium
     - A run whose output has not settled is lengthened to 1.1 times the window that its measured energy window needs, wherever the output has passed both slew thresholds, and doubles only where it has not.
     - ``ShortWindow.EighthAndSixteenthCompleteFromTheMeasuredEdge`` (an eighth and a sixteenth of the needed window complete within 0.01 %; doubling alone fails the sixteenth) and ``ShortWindow.RunThatNeverPassesTheFarThresholdFails``.
   * - Nothing refused an absurd transient. A mutant of the draw that divides a check's slew by the library's time unit asked ngspice for about 10^17 steps, and was killed only by a time-out.
     - medium
     - A transient whose stop time over its maximum step exceeds ten times the largest count of any run of ``make check`` fails before it runs, naming the point, its count and the limit.
     - ``StepLimit.OneStepUnderRunsAndOneOverFails``; every ``tran`` of the characterisation, the checks, the path decks and the studies goes through the limit.
   * - A gate at mid-rail counted as stressing neither device, so a broken vector or an unwritten stored bit went unseen.
     - medium
     - The stress step fails where a gate lies within 10 % of VDD of VDD/2 in any vector, naming the cell, the vector, the device and the level.
     - ``MidRailGate.HalfAndTenPercentEitherSideFail`` and ``MidRailGate.RailSideLevelsStressOneDevice``.
   * - The committed release reports came from an older release. ``make release`` on 68c6f25 changed 21 of them and wrote 19 that were not committed.
     - low
     - The release reports are written again by ``make release`` on the tree they are committed with, and the README names that commit.
     - ``reports/release/``; the Method document's release section.
   * - A sixteen-stage chain of nand2_1 and nor2_1 timed 11 % fast at slow, since a straight ramp switches a cell sooner than a gate's edge.
     - high
     - Inputs follow an inverter's edge into a capacitor, declared to sign-off.
     - The chain in ``snaq paths``.
   * - A twelve-stage nand2_1 chain at fanout 3 timed 11 to 15 % slow, as pin capacitance held Miller charge drawn after the net's delay threshold.
     - high
     - Capacitance is the mean over the other inputs' states.
     - The light chain, ``snaq paths``.

Review of the sequential plan
-----------------------------

The plan for the flip-flop dfrbp_1 went to review before it was built. These are its rows on the stored state and the pins; the rows on the constraints stand with the constraint tables, which are not built yet (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain ``op`` of dfrbp_1 lands on Q = 0 in every input state with RESET_B high, so the six leakage states with Q = 1 would be written from the wrong state, and our own leakage check, running the same ``op``, would pass a value 34 % low. A write-then-hold transient leaves stack nodes floating 20 ns later.
     - medium
     - Leakage states and stress vectors are keyed by the inputs and the stored bit. Each operating point is an ``op`` steered by ``.nodeset`` on the storage loops, and Q and Q_N are checked against the bit afterwards. The own leakage check steers its own deck the same way.
     - ``SequentialVectors.BitOneAndZeroUnderClockAndDataLow`` (3.138 nW with Q = 1 against 2.359 nW with Q = 0 at slow); the own leakage check on dfrbp_1 (``DfrbpChecks``, and its 12 states in ``snaq check`` at slow and slow_hot10y).
   * - A failed write leaves the loop at the other rail, never near VDD/2, so the mid-rail rule passes it. Vectors with RESET_B low and a stored 1 cannot exist.
     - medium
     - After each operating point Q and Q_N must lie within 10 % of the supply of the rails that the bit gives, or the vector fails by name. Vectors with the reset active carry bit 0, with their probabilities merged.
     - ``SequentialVectors.PlainOpFailsBitOne`` (the ``.nodeset`` removed in the test's own deck); ``SequentialDuty.StoredVectorsWithTheClearOnHoldBitZeroOnly``; ``SequentialStress.Hot10yByHand`` (every device's stress fraction by hand, among them XP2 on CLK at 0.5, XP1 on D at 0.8 and XP14 on the slave loop at 0.8).
   * - D has no delay arc, and RESET_B rising or a clock edge with D equal to Q switches no output, so capacitance taken from arc runs has no state for D, and an energy window anchored on an output crossing runs out its extensions.
     - medium
     - Pin capacitance has its own runs, charge over swing at the pin's source over the pin's ramp and a fixed 1 ns settling window, in every state of the other pins and the bit, with the nominal at a named state and the ranges over every state. The clock energy with no output switching uses the same window.
     - ``DfrbpChecks`` (D's capacitance against the check's own integration within 2 %); sign-off's capacitance comparison on dfrbp_1 in ``signoff/ci.toml``.

Building it found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A ``.nodeset`` that steers the master loop to the stored bit works against D, which drives the master while the clock is low. With every device of dfrbp_1 shifted by 65.5 mV at slow, the start states of both clock arcs (clock low, D opposite the bit) settled on the other bit.
     - medium
     - The master loop's nets are steered to the level that D gives while the clock is low, and to the bit while it is high (``master`` in ``cells/cells.toml``). The testbench loads one circuit for each steer that it meets, at most four for dfrbp_1.
     - ``SteeredBit.AgedClockArcStartsHoldTheirBit``, which fails with the master steered to the bit.
   * - With only the measured output loaded, the clock arc's Q rise at slow came out 2.1 % slower than sign-off's run at a grid point (513.0 against 502.4 ps at 640.8 ps and 6.6 fF), and on dfrbp_2, tried outside CI, a point between grid points was 4.91 % off. Sign-off loads both outputs with the index load, and a plain deck with Q_N loaded gave 501.7 ps.
     - medium
     - Both outputs carry the index load, and one run of each clock or reset event gives the arcs into Q and Q_N, its window and step taken for both outputs. Each arc carries the event's whole energy. The own energy check runs its deck the same way, and its window covers the other output.
     - ``SecondDeck.ClockToOutputAndClearAtTheCentre`` (both outputs loaded); sign-off's arcs check on dfrbp_1 in ``signoff/ci.toml`` (worst point between grid points -1.61 % at slow); the trial of dfrbp_2 in the Method document.

Review of the second plan
-------------------------

The changed parts of the plan (relaxation reading, temperature law, finer jobs, derates as the increase, timed paths, findings, the accuracy-row guard and the CI budget) went to one more reviewer with the statement of work and the whole plan. It ran plain ngspice decks, read the kit's slow library and queried OpenSTA, and reported five faults. Those runs are not recorded, and the figures in the failing cases come from them.

.. list-table::
   :header-rows: 1
   :widths: 3 40 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The plan refined the grid once. inv_8's rise at 2.507 ns misses its new midpoint at 47.55 fF by 13.7 % (293.0 against 339.3 ps) after 94.1 fF joins the index, and a derate played back there is 15 % low. The code already repeated the rounds, so only the plan was wrong.
     - high (plan)
     - Probe and split rounds repeat until every probe holds 2 % or 1 ps, or an axis reaches 13 points and the pin leaves the library.
     - ``WrittenInv8.RiseDelayAtTheTwiceRefinedPoint``: the committed fresh library against a direct run at that point, within 5 % or 2 ps; the ``Refine`` tests.
   * - 11
     - OpenSTA keeps a cell's default arc beside the ``when`` arcs that case analysis leaves on, so a stage is timed as the slower of its state and the slowest state (xor2_1 with B tied high fell in 186 ps, where the state's own table gives 131 ps).
     - high
     - The path script sets ``sta_cond_default_arcs_enabled 0`` and reports the arc used at each stage. Building it showed that the installed OpenSTA then also turns off a pin's only arc when another pin of the cell has ``when`` groups (o21ai_1's A1 and A2), so the writer gives every side state its own ``when`` group in such a cell.
     - ``PathSta.XorWithBTiedHighUsesTheBTable``: xor2_1 of the committed slow library with B tied high by case analysis, at 130 ps and 17 fF, must time both edges on the ``B`` group within 0.1 %, where the default group differs by more than 2 %. The stage table of ``reports/paths/``.
   * - 12
     - With the parity taken over the sum, the longest adder paths are false, because a carry that ripples through four bits leaves the sum's parity unchanged, so the transistor-level run finds no final crossing.
     - high
     - The parity is taken over the eight operand bits, and each timed path comes with a vector that holds every side input constant.
     - The three paths and their vectors in ``tests/cases/designs/adder4_paths.toml``. ``snaq paths`` refuses a vector that leaves an input free (``PathDesign.VectorMustHoldEveryOtherInput``), and its ngspice runs fail where the output does not settle at the other rail.
   * - 13
     - The budget was not recomputed from the measured figures: about 1940 s of CPU per corner state for the nine cells, and 53 to 62 minutes of CI on two cores.
     - medium
     - The CPU per corner state comes down first, measured by a benchmark, and finer jobs wait.
     - ``make bench`` (``reports/bench.md``) and the CI time on two cores, below. With the timed paths and the corner sample (six cells at typ, fast and slow_leo5y), ``make check`` in CI on 55c07e0 took 3188 s. The Method document's Cost section gives ``make check`` step by step on eccd675 and 6cf3d6b.
   * - 14
     - A guard that fails CI on accuracy rows in ``signoff/pending`` would fail at once on ``own:derate_playback``, which was to come two steps later, and on the rows that the grid's drop rule writes for a pin left out.
     - medium
     - The guard works by key, so rows that name a part as absent are allowed, and the derate increase and its playback come forward, before the guard.
     - The playback is built and gates CI, and ``snaq check`` refuses a ``check:`` row that would excuse it. ``snaq pending`` runs first in ``make check`` and fails on every row keyed to an accuracy check. Its tests are the suites ``PendingRefused``, ``PendingAllowed``, ``PendingGarbled`` and ``PendingCommitted`` in ``tests/unit/pending_test.cpp``, where a file with ``own:derate_playback`` is refused and one with a ``present`` row is allowed.

Review of the outputs
---------------------

A review of the plan for the histogram, the closed-form estimate, the derate bound and the studies, before they were built, brought these cases.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A bound written only for cells whose fresh delays are all at least 20 ps leaves whole paths without a derate. At fast every cell of the carry path has a fresh delay under 20 ps somewhere, so the path would carry none and its fresh arrival would fall below the aged ngspice delay, failing the check on a correct file.
     - medium
     - The 20 ps floor applies to each point. A cell's factor is its largest aged-to-fresh ratio over the points whose fresh delay is at least 20 ps, so every cell gets one, and a cell with no such point fails naming it. The check asserts at those points only.
     - ``DerateBound.FreshDelayJustBelowAndJustAboveTwentyPicoseconds``, ``DerateBound.CellWithNoPointAtTwentyPicosecondsFails``; the derate bound check on one-cell designs in ``snaq check`` (``DerateBoundCheck``) and on the small design in ``snaq paths``.
   * - The per_cycle recursion comes within a small fraction of its limit after a few hundred cycles, and ten years hold 2.6e16 cycles at 83.33 MHz, so a frequency study over a mission gives one shift at every frequency. Both readings are calibrated at 50 % duty, so every 50 % figure is equal in both columns. The recursion test at 10^5 cycles computed the same ratio three times.
     - medium
     - Fig. 7 and 10 (b) are not run and the report says why. The two readings stand side by side only where the duty is not 50 %, and at 50 % the report says they agree by construction. The recursion is tested after 1 microsecond, where the three frequencies give 83, 167 and 333 cycles and the shortfall must fall with the count and stay below 0.6/N.
     - ``Recursion.ShortfallAfterOneMicrosecondFallsWithTheCycleCount``, ``Recursion.FirstCycleByHand``, ``StudyAgeings.EachNeededOnceAndOneReadingAtTheStudyDuty``; the frequency and duty sections of ``reports/reference.md``.
   * - Table I's AOI has 3 PMOS in series and 1 NMOS, its OAI 3 and 2. a21oi_1, a22oi_1 and o21ai_1 have two-high PMOS stacks, so a recompute on them would read stack depth as a technology difference.
     - medium
     - a221oi_1 (exactly 3 and 1) stands for the AOI. For the OAI, o21ai_1 (2 and 2) and snaq_o31ai_1, a three-input OAI of ours from the kit's devices, and the report says that no kit OAI has three PMOS in series. Each Table I row states its stacks, and a cell whose netlist has others fails naming it.
     - ``StudyStacks.SeriesCountsOfTheTableIGates``, ``StudyRows.ACellTheFigureCannotUseFailsNamingIt``, ``OwnGates.FunctionByOperatingPointAndSenseAtTypical``; Table I of ``reports/reference.md``.
   * - The closed-form plot was to be named by profile alone, while the alpha-power n, Vth and VDD belong to the corner. The release writes typ, slow and fast of one profile at the same time, so one file would hold whichever corner finished last.
     - medium
     - The plot, its CSV and its table are named by corner state, ``closed_form_<corner>_<profile>``, and each is drawn from its own state's fit and results.
     - ``snaq plots --corner C --profile P`` writes ``build/plots/closed_form_<state>.csv``, ``reports/plots/closed_form_<state>.svg`` and ``reports/closed_form_<state>.md``; ``KitFit``, ``PathEstimate`` and ``CellEstimates`` hold the figures behind them.
   * - The histogram check was to ask for our median equal to sign-off's within 0.01 %. Sign-off's CSV holds six significant digits, so a median recomputed from it can miss the exact one by more than that.
     - low
     - The count must be equal, and the median within 0.1 % of itself, which still catches a wrong column or a dropped table kind.
     - ``HistogramCheck.CountMustEqualSignoffs`` and ``HistogramCheck.MedianWithinATenthOfAPercentOfSignoffsOnBothSides``; the check itself runs in ``snaq plots`` at every corner that sign-off compared.

The budget as measured by ``.ci/run``, which runs ``make check``, on clean clones with an empty HOME on two cores (``taskset -c 0,1``):

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU per corner state, slow and slow_hot10y
     - Sign-off faults
     - CI
   * - 2797f4d
     - 965 and 892 s
     - 939 s
     - 2724 s
   * - 8a9c091
     - 869 and 997 s
     - 248 s
     - 2057 s
   * - 3ea475a (timed paths; other runs shared the machine)
     - 1177 and 1285 s
     - 344 s
     - 2650 s
   * - 55c07e0 (timed paths and the corner sample)
     - 1124 and 1162 s
     - 180 s
     - 3188 s

Between 2797f4d and 8a9c091 the faults took most of the difference. Each fault's copy built every unit test at full optimisation, six times over, and now builds the two suites that catch the faults, without optimisation, under one shared command. On 55c07e0 the same nine cells took about a fifth more CPU than on 8a9c091 running the same simulations (the code since writes more ``when`` groups and shares one crossing search), which we take to be the machine. The corner sample added about 14 minutes in the same run on 55c07e0.
