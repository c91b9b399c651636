Design review
=============

The plan of thaw (the document *thaw architecture*) was reviewed before any code was written, with only
the statement of work and the plan as input. Each finding is a failing case worked through the plan, some
with a short ngspice probe. The plan was then fixed, and the fixes are part of the architecture as it
stands. The tables below keep each case with its severity, its fix, and the test or run that covers it.
Where the part is not built yet, the last column gives its row in ``signoff/pending``, which CI prints on
every run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The planted fault that reads the duty as its complement at 75% changes no deck. The shift took the
       larger of a bitcell pair's two duties, and the larger of 0.25 and 0.75 is the same in either order.
     - high
     - The stress step records every device's own duty (duty_zero for the pull-up whose gate is Q,
       1 - duty_zero for its partner). The larger of the pair is taken only when the shift is chosen.
     - The fault's entry ``ageing_duty_complement`` in ``signoff/thaw.toml``, caught by the hand-worked 75%
       square wave of ``tests/test_ageing.py`` because the ageing model reads the duty it is given, and the
       entry ``stress_duty_complement``, caught by the worked duties of both devices of a bitcell pair at
       0.75 in ``tests/test_stress.py``.
   * - R2
     - A late derate that contains the ageing factor D, applied to the aged macro Liberty, counts the
       ageing twice and gives a path far slower than the transistor-level run.
     - high
     - Every derate is relative to the fresh delay and is applied only to instances timed with fresh
       Liberty. The aged macro Liberty takes no derate.
     - Timed-path check. Not built yet, pending row ``thaw-unbuilt:timed-path``.
   * - R3
     - The CI budget does not close with a deck per load point, bisection on every input pin, constraint
       sigma, and signoff re-simulating each dout bit from a write sequence.
     - high
     - One read transient per sample and slew gives a whole table row, because each dout bit carries a
       different load. Constraints are found only for the address pins, from the neighbouring point's
       result in 10 steps. Constraint sigma is deferred. Reads start from initial conditions. Budget rows
       are set from measurements, and the CI sample shrinks in mission points, never in checks.
     - ``runs/budget.md``, which names the command and commit of each figure. Constraint sigma stands as
       ``thaw-unbuilt:constraint-sigma``.
   * - R4
     - Latin hypercube sampling does not tighten a sigma estimate of a sum of many device terms, so the
       2 ps gate on sigma passes or fails by chance.
     - high
     - A control variate from a linear delay model, built from a sensitivity deck. The estimate is
       unbiased whatever the sensitivities are.
     - Sigma check against the 200-sample run. Not built yet, pending row
       ``thaw-unbuilt:monte-carlo-sigma``.
   * - R5
     - signoff's ``reference`` check takes one median over delays and transitions together. The shipped
       transitions are far shorter than the ngspice transitions of the same output driver, so the fresh TT
       median cannot meet 25%.
     - high
     - thaw's own check holds the statement's median on the access-time delays. If the pooled median
       misses, the TT corner is left out of signoff's corners and of the written set, and is listed with its
       measured error.
     - ``thaw/checks/kit.py`` and its tests. Pending row ``thaw:liberty:tt_025C_1v80/present`` when the
       pooled median misses.
   * - R6
     - With ``vectors`` set, signoff does not simulate setup and hold, so swapped setup and hold tables
       would pass.
     - medium
     - A second simulation at one grid point per class: the read must pass at the written value and fail
       30% short of it. A planted fault swaps the tables.
     - ``thaw/checks/constraints.py``, run at every point that writes setup and hold, and its tests in
       ``tests/test_constraints.py``. The fault ``constraint_setup_hold_swapped`` is caught by
       ``test_written_constraints_are_the_confirmed_values``.
   * - R7
     - The cache key was the deck text alone, which names the netlist and models by include lines, so a
       changed cut or model file (also one included from another) reused stale results.
     - high
     - The key is the SHA-256 of the deck with every include expanded recursively, plus the ngspice
       version. Failed runs are not cached.
     - Cache test in ``tests/test_sim.py`` that changes an included file and must miss the cache.
   * - R8
     - With one aged point in CI the time and duty invariants had nothing to compare, and separately
       seeded points made any sigma comparison depend on chance.
     - medium
     - Shift invariants at every mission point, delay invariants on nominal decks of every point at the
       first corner, and the same draws for every point of a corner.
     - The shift invariants run at every mission point of every corner in each ageing step, in CI too
       (``thaw/checks/invariants.py``, ``tests/test_invariants.py``). The delay and sigma invariants and
       the shared draws are not built yet, pending rows ``thaw-unbuilt:invariants`` and
       ``thaw-unbuilt:monte-carlo-sigma``.
   * - R9
     - The bitcell pull-up model (``sky130_fd_pr__special_pfet_latch``) has no ``delvto`` expression, so
       code that only extends one would leave the pull-up unaged without an error.
     - medium
     - Where the kit has no expression, ``delvto`` is the shift alone. The run stops if any PMOS of the
       cut gets no shift term.
     - ``tests/test_aged.py``: every PMOS geometry of the cut moves ngspice's own threshold by its shift
       within 1 mV, and the netlist writer refuses a PMOS without a shift term. The same test on the
       constant-current threshold misses (S7).
   * - R10
     - Compressing the clock period to fit a cycle budget is exact only if the recovery term of Table I
       scales with elapsed time.
     - medium
     - The cycle map is iterated exactly up to 1,000,000 cycles and integrated beyond that as an ordinary
       differential equation in the cycle index, at the real period.
     - ``tests/test_ageing.py`` runs both from period 1,000 to 1,000,000 at 85 C and 25 C for duties 0.75
       and 0.50 (largest difference about 1e-10), and every ageing step repeats that check for each duty
       (``doc/ageing_model.rst``, Long missions).
   * - R11
     - The Liberty of ``sram_1rw1r_32_256_8_sky130`` has a ``wmask1`` bus that its netlist lacks, so a
       bisection on it cannot hold its bracket.
     - low
     - Liberty pins are compared with the subcircuit's ports first. Arcs on a pin without a port are
       dropped and listed.
     - Pin and port comparison test in ``tests/test_liberty.py``.
   * - R12
     - A fresh point, or a device never stressed, compares zero with zero in the convergence check.
     - low
     - An absolute floor is used beside the relative bound.
     - ``tests/test_ageing.py``: mission length 0, duty 0, and a device with no K_v carried through the
       ODE check, plus the floor and the relative bound each just met and just missed.
   * - R13
     - A read judged by a crossing ``.measure`` fails the measure rather than the read at the failing end
       of a bisection.
     - low
     - The read is judged by the level of ``dout`` at a fixed sampling time.
     - ``templates/decks/access.sp.j2`` measures the ``dout`` level at a fixed time, and
       ``templates/decks/constraint.sp.j2`` the flop output's. ``tests/test_constraints.py`` replays bisections
       whose ends and steps sit just either side of the bracket.
   * - R14
     - The plan gave the flat device count of the default macro as 300,000. It is 143,910.
     - low
     - Corrected in the plan.
     - None needed.
   * - R15
     - Each kit FET subcircuit copies its binned model cards for every instance, so deck setup time and
       memory grow faster than the device count, and the plan's memory and setup rows were not met.
     - high
     - Geometry-specialised models are written once per distinct model, w, l and nf at the top level,
       keeping the expressions on the kit's global parameters, and every deck uses the KLU solver.
     - ``tests/test_models.py`` compares the specialised models with the kit subcircuits at tt, ss and ff.
       Measured figures are in ``runs/budget.md``.

Second review
-------------

A second review of the plan raised the cases below from the plan and the statement alone, with no
simulation. None of the parts that they concern is built yet, so none could be simulated. The rule that
each case gives is written below and in the pending row of its part, where it stands until the part is
built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Status
   * - 1
     - The early derate uses only the fresh spread. For an aged short path the 3-sigma early delay,
       taken from the aged spread of equation 1 and the ageing factor D, can be below the written early
       derate, so OpenSTA can pass a hold check that the aged part fails.
     - high
     - At each depth the early derate is the smaller of 1 - 3 s_f/m_f and D (1 - 3 s_a/m_a), with a
       depth-1 case in which the aged term is the smaller.
     - Not built yet, pending row ``thaw-unbuilt:early-derate-aged-spread``.
   * - 2
     - If the 200-sample reference uses the same control variate as the written sigma, both share the
       linear model's exact variance. An error in that term then moves both alike, and the check passes a
       wrong sigma.
     - high
     - The reference is the plain sample standard deviation of the 200 simulated delays. The control
       variate serves the written sigma only.
     - Not built yet, pending row ``thaw-unbuilt:sigma-reference-plain``.
   * - 3
     - At the plan's first estimate of a read transient, address bisection and Monte Carlo with its
       200-sample reference do not fit CI's 60 minutes even at one mission point, and the plan's only
       fallback is fewer points.
     - high
     - Constraints are bisected on the address flop and its clock buffers, with one full read per class to
       confirm. Monte Carlo in CI runs at a fixed subset of slews on a single-port cut. Both are budgeted
       before they are built. The measured read transient of the cut is in ``runs/budget.md``.
     - The bisection and its confirmation reads are counted in ``runs/budget.md``. Monte Carlo is still
       open, pending row ``thaw-unbuilt:ci-budget-monte-carlo``.
   * - 4
     - Stress cycles run at one address leave every PMOS whose gate carries the complement of an address
       bit unstressed, so the aged setup of that address edge comes out nearly fresh.
     - high
     - The idle, read and write stress cycles run with every address bit low and again with every bit
       high, and each PMOS takes its largest gate-low share of the six.
     - ``thaw/stress.py`` runs the idle, read and write cycles at both address levels.
       ``tests/test_stress.py`` finds 56 decoder PMOS of the CI build that only the high level stresses.
   * - 5
     - Giving both cross-coupled PMOS of a sense amplifier the larger shift of the pair removes the offset
       that skewed data causes, so the written delay is optimistic for the read that the more aged device
       must pull high.
     - medium
     - Sense amplifier pairs are also simulated with each device's own duty, in both orientations, and
       the slowest delay is written per output edge. signoff gets the matching netlist.
     - Built with every sense device in both orientations (M1), but every table comes from one orientation
       so that signoff's netlist matches it (M2). The rising edge is up to 1.26 % optimistic, pending row
       ``thaw-miss:sense-orientation-per-edge``.

Changes made while building the cut
-----------------------------------

Building the cut showed cases that the plan did not foresee. The plan was changed as below, and each
change needs the same review as the plan before the next issue builds on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - C1
     - The sense amplifier's output follows the bitline until the sense enable fires and returns low when
       the rising clock edge starts the precharge. A read of 0 after a read of 1 therefore falls before the
       falling edge that the shipped ``falling_edge`` arc is timed from, so its ``cell_fall`` has no
       measurable delay.
     - high
     - Each output bus gets a ``falling_edge`` arc with ``cell_rise`` and ``rise_transition`` and a
       ``rising_edge`` arc with ``cell_fall`` and ``fall_transition``. The behavioural Verilog view that
       signoff compares with returns the output low at the rising edge.
     - The access deck measures both edges of every output bit, and signoff's ``logic`` check compares
       the cut with the view.
   * - C2
     - With 11,506 devices the cut took about 4 minutes per read transient, and signoff re-simulates the
       path to every output edge, so its run did not fit CI.
     - high
     - The unselected rows' wordline drivers merge into one instance per port and their decode gates are
       left out, which holds while the row address stays on a selected row. Identical devices on identical
       nets merge. The cut powers up in the precharge phase of its first read, so no cycle runs before it.
     - ``tests/test_cut.py`` (merges and start levels) and ``tests/slow/test_cut_against_full.py`` (the
       whole macro against the cut within 2%, which the rising output misses by up to 2.83 %; pending row
       ``thaw-cut:against-full``). signoff now takes 49 minutes on 8 cores and 67 on 2
       (``runs/budget.md``). The 2-core CI has since closed within 60 minutes on a quiet machine (45.1
       minutes at a67dfdd, ``runs/budget.md``).
   * - C3
     - Flops and bitlines left to the operating point settled between their levels and left nets floating,
       and ngspice needed its pseudo-transient operating point.
     - medium
     - Every flop, master and slave, starts from the level that its input pin has in the first read, and
       every bitline starts precharged.
     - ``tests/test_cut.py`` runs a flop from each start level and checks that it holds.
   * - C4
     - The shipped Liberty's access times are 0.339 to 0.484 ns. The cut reads in 1.65 to 2.81 ns at
       TT 1.8 V 25 C, so the statement's 25% kit median cannot be met by a faithful model.
     - high
     - The TT corner is characterised for the kit check, left out of the written set and listed in
       ``signoff/pending`` with its measured error. The whole macro reads within 3 % of the cut, so the
       cut is not the cause.
     - ``thaw/checks/kit.py``, pending row ``thaw:liberty:tt_025C_1v80/present`` and
       ``runs/cut_against_full.md``.

Review of the changes after the first build
-------------------------------------------

The first build measured the cut and showed that the rising output follows the bitline before the sense
enable fires. The plan was changed (slowest read condition, netlists by purpose, CI sample, budgets) and
reviewed again with only the statement of work and the changed plan. R21 comes from a waveform of the
first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The shipped tables give 0.339 to 0.484 ns and the macro reads in 1.5 to 2.8 ns, so the kit median
       is at least +210% against 25%. A plan that fails every build on it can never land.
     - high
     - The check runs on every build. A corner that misses is not written and stays in each signoff
       configuration without its ``lib``, listed by name with its measured error, and the check fails the
       run for any written corner. It reads each port alone, as the kit's tables are defined, and the
       report gives the slowest read's median beside it.
     - ``tests/test_kit_check.py`` and the pending row ``thaw:liberty:tt_025C_1v80/present``.
   * - R17
     - The wordline stays on through the low phase, so the return to zero starts from a level that depends
       on the low phase. A low phase cut to the slowest access plus a margin would measure ``cell_fall``
       from another bitline level than signoff's longer vectors.
     - high
     - The low phase is 6 ns, by which time the bitline has settled, and signoff's ``step_ns`` is the same.
       signoff lengthens its vectors to about 12 ns from the tables, which the test below covers.
     - ``tests/test_low_phase.py`` (doubling the low phase moves ``cell_fall`` and ``fall_transition`` by
       less than 0.5% at 85 C and the largest clock transition).
   * - R18
     - A pending row ``thaw:liberty:tt_025C_1v80/present`` with no such corner in ``thaw.toml`` fails
       signoff, and a ``thaw:`` row does not cover ``mission.toml``.
     - high
     - The TT corner stays in each configuration with its ``lib`` dropped, and each row is keyed by its
       configuration's name.
     - signoff run on ``thaw.toml`` in CI and on ``signoff/mission.toml`` by ``make signoff-mission``, each with
       the TT corner's row under its own name.
   * - R19
     - signoff times its own vectors and uses its own solver, so a shorter thaw transient does not shorten
       it, and two corners of a 5,640-instance cut cannot fit CI on 2 cores.
     - high
     - CI signs off one Liberty, and the timing cut's instance count is the lever, with a target of 3,500.
     - The cut has 3,477 instances. ``runs/budget.md`` and the 2-core CI run.
   * - R20
     - 900 reads of a statistical cut and 10 minutes of bisection do not fit the CI budget.
     - high
     - The reference runs at one slew, each bisection table runs in one ngspice session, the sensitivities
       are counted before they are built, and the budget closes before each part is built.
     - Each bisection table is one session, counted in ``runs/budget.md``. Monte Carlo is not built yet,
       pending rows ``thaw-unbuilt:monte-carlo-sigma`` and ``thaw-unbuilt:ci-budget-monte-carlo``.
   * - R21
     - The rising output reaches about 92% of the supply by following the bitline, then snaps to the rail
       when the sense enable fires, so its 90% point sits on that plateau and its transition is far more
       sensitive than its delay.
     - medium
     - The report gives each rising output's plateau level beside its transition, and the comparison with
       the whole macro reports both. The Monte Carlo part measures the distribution of rise transitions
       before it fits sigma.
     - ``build/<profile>/report/plateau_<corner>.txt`` from every build, ``runs/cut_against_full.md``, and pending row
       ``thaw-unbuilt:monte-carlo-sigma``.

Changes made while building the smaller cut
-------------------------------------------

Building the smaller cut and tracing the first cut's miss against the whole macro led to the changes
below. They need the same review as the plan before the next issue builds on them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - C5
     - Each sense amplifier's inputs sit behind the column mux's pass devices and its cross-coupled
       pull-ups, so at power-up either input can rest at the supply and the other a threshold below it.
       The operating point picked a side per bit and per netlist, and that alone moved the first cut's
       rising outputs by 1.5% to 5.4% between two netlists whose every other device was the same. This was
       the cause of the first cut's miss against the whole macro.
     - high
     - Each sense amplifier starts with the input that the read discharges at the supply, as after a
       read of the complement, which is the slower of its two states.
     - ``tests/test_cut.py`` (the held input per read value, and the slower side in ngspice) and
       ``runs/cut_reductions.md``.
   * - C6
     - With one selected row the 32 columns that no port reads still took 1,178 of the cut's 5,719
       instances.
     - medium
     - The unread columns fold onto one column with their cells, precharge and bitline loads, while every
       bit keeps its own column mux device on the merged bitline.
     - ``tests/test_cut.py`` (counts, and ngspice against the unmerged cut within 0.1%) and
       ``runs/cut_reductions.md``.
   * - C7
     - The idle write path (data and mask flops, mask gates and write drivers) took 1,132 more instances,
       and dropping it would drop the loads on the input pins, the clock buffer and the bitlines.
     - medium
     - Every copy of a kind folds onto the first, and each data and mask pin keeps its own input stage
       (the devices on the pin and the gates that pass its nodes into the folded master). The folded
       rest is exact while the pins of a bus move together, as in every thaw deck and in signoff's
       vectors. With the input devices alone on the folded nodes, ``din0`` swung alone read 9.0% above
       the macro's 4.404 fF at 85 C; with the whole input stage kept it reads the same.
     - ``tests/test_cut.py`` (counts, copies in other states refused, ngspice with the data held and moving,
       and a pin's capacitance on the folded and the whole write path) and ``runs/cut_reductions.md``.
   * - C8
     - The 4 ns low phase of the first cut was not long enough for the bitline to settle at 85 C: a 12 ns
       low phase moved ``cell_fall`` by 0.84%.
     - medium
     - The low phase is 6 ns in a 10 ns period, with the high phase kept at 4 ns.
     - ``tests/test_low_phase.py`` and ``runs/solver_settings.md``.
   * - C9
     - The cut reached its operating point only through gmin stepping, which took about 20 s of a 50 s
       read, so one read missed the 45 s budget.
     - medium
     - thaw solves the start state once per corner and writes it into the netlist as ``.nodeset`` lines, so
       every read and signoff's runs of the same netlist converge without stepping. A read at 85 C then
       takes 42.8 s.
     - ``tests/test_cut.py`` (the solved state holds the start levels and a read from it is unchanged) and
       ``runs/solver_settings.md``.

Changes made while building the ageing model
--------------------------------------------

Building the ageing model, and a review of the changed plan (``doc/ageing_model.rst``) with only the
statement of work, the plan, the paper, that document and the script its constants come from as input,
gave the cases below. The plan's
``rd`` list names a recovery length, which thaw reads as the elapsed time (A1), so the profile has no such
key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Read as a fixed length, the denominator of Table I's recovery term makes the shift settle within
       about a millisecond. With a length of 1 s, ``pfet_01v8`` at 85 C and duty 0.75 reaches 3.32 mV after
       :math:`10^5` periods of 10 ns and stays there, so 2, 4 and 8 years give the same shift, where the
       paper states a shift that grows about as :math:`t^{0.25}`.
     - medium
     - The denominator is the time since the mission began, as in the recovery equation of the script the
       constants come from.
     - Hand-worked square waves and the envelope test in ``tests/test_ageing.py``.
   * - A2
     - The transcription of Table I adds :math:`\Delta V_{TH0}` and :math:`\delta_v` to a squared voltage
       under the root, writes :math:`\sqrt{C_{ox}}(V_{GS}-V_{TH})`, and divides :math:`K_v` by the field
       term and the drain bracket, so a literal reading is not dimensionally sound and ages a device less
       under a higher field.
     - medium
     - The four readings of ``doc/ageing_model.rst`` (Reading of the transcription).
     - Hand-worked values and K_v at 25 C and 85 C in ``tests/test_ageing.py``.
   * - A3
     - Each stress phase restarts the time of the stress equation, so near a duty of 1 the wave grows
       without limit (0.84 V at 0.98 and 1.8 V at 0.999 for ``pfet_01v8`` at 85 C over 8 years), while a
       duty of exactly 1 gives 0.378 V. A timed device whose largest share is just below 1 would age more
       than one that is always stressed, and a profile with duties 1.0 and 0.75 would break the duty
       invariant.
     - high
     - The shift is bounded by one unbroken stress phase over the whole mission, and every shift on the
       bound is marked.
     - ``tests/test_ageing.py`` (duties 0.5 to 1 never fall, the hand-worked waves stay below the bound).
   * - A4
     - The example's constants come from a model whose recovery has a second term that Table I lacks. At a
       10 ns clock that model gives 1.7 mV for ``pfet_01v8`` at 85 C, duty 0.75 and 8 years, where Table I
       with the same constants gives 417.6 mV before the bound.
     - high
     - The factor is stated in ``doc/ageing_model.rst`` (Parameter set), and the set is held open.
     - Pending row ``thaw-profile:rd-sources``.
   * - A5
     - Equation 1 makes the spread at least the shift, which is also the mean. For ``pfet_01v8`` at 85 C,
       duty 0.75 and 8 years (V_TH 0.612 V, shift 0.377 V) a sample lies above the supply 2.15 sigma out,
       1.6 % of samples, so some sampled reads would never complete.
     - high
     - A sample whose read fails stops the run and is never dropped.
     - Comes with Monte Carlo, pending row ``thaw-unbuilt:monte-carlo-sigma``.
   * - A6
     - Written as the new shift minus the old, the slope of the cycle ODE is a part in :math:`10^9` of the
       shift, so its digits were lost and the implicit solvers took more than 20,000 evaluations without
       finishing.
     - medium
     - The stress rise and the recovery fall are each written in a form that keeps its digits, and the
       ODE runs over the logarithm of the period index with at most 200,000 evaluations.
     - ``tests/test_ageing.py`` (exact map against the ODE, and the evaluation bound).
   * - A7
     - A device whose overdrive is zero or negative (the bitcell device at a 0.8 V supply) has no real
       :math:`K_v`.
     - low
     - K_v refuses it, and the ageing step names the corner and model.
     - ``tests/test_ageing.py``.
   * - A8
     - A recovery constant above 1 lets the shift fall from one period to the next (1.025 then 1.009 of
       the first stress at :math:`\eta = 3`, duty 0.5), between the mission points that the invariants
       see.
     - low
     - The profile bounds ``eta`` to 0 to 1.
     - Range cases in ``tests/test_profile.py``.
   * - A9
     - Once the stress step takes the larger of a bitcell pair's duties, reading 0.75 as 0.25 there changes
       no shift.
     - low
     - The planted fault lies in the ageing model, where the duty it is given sets the stress time, so it
       changes every shift at 0.75. The stress step keeps each device's own duty (R1).
     - The fault's entry ``ageing_duty_complement``, and the bitcell duty test with
       ``thaw-unbuilt:stress-duty``.

Review of the ageing model and a first run
------------------------------------------

The second review of the ageing model worked on the model as built. Table I was recomputed from the paper
and the example profile with a separate script and the model's limits were probed, the project was run from
a clean clone with bad inputs, and the literature was searched for the example's constants. Every case
below was reproduced before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A nonzero :math:`\delta_v` stopped the run. With the example profile and :math:`\delta_v` of 5 mV the
       cycle ODE used up its 200,000 evaluations, because :math:`\delta_v` was added in each stress phase
       and taken off in each recovery, and near period :math:`10^{16}` the rounding of that pair is as
       large as the real change per period.
     - high
     - The map carries the shift without :math:`\delta_v` and adds it once where the end of a stress phase
       is read. The result is unchanged, because each recovery removes :math:`\delta_v` before it relaxes
       the rest (ageing model document, section Fast term).
     - ``tests/test_ageing.py``: 5 mV through the exact map and the ODE to 8 years at duties 0.5, 0.6 and
       0.75 equals the shift at 0 V plus 5 mV within 1e-9, the carried form equals a phase-by-phase
       iteration with :math:`\delta_v` in every phase over 3,000 periods, and the test profile
       ``tests/cases/missions/delta_v_5mv.toml`` ages every mission point.
   * - R23
     - Each stress phase restarts the :math:`t^{0.5}` law on the squared shift, so over a long mission the
       wave is :math:`(d/(1-d))^{0.25}(4\eta)^{-0.25}` times unbroken stress at any clock period, 0.841 at
       duty 0.5 and 1.107 at 0.75 with :math:`\eta = 0.5`. Every duty above 2/3 reports the bound, and the
       0.75 points carry the shift of unbroken stress.
     - medium
     - The bound stays, because a square wave cannot age a device more than unbroken stress of the same
       length. Each shift on the bound is flagged in the report and in ``shifts.csv``, and the report's
       footnote states that such a point takes the derate of unbroken stress.
     - The bound tests of ``tests/test_ageing.py`` (no fall from duty 0.5 to 1, the worked waves below
       the bound, 0.6 below and 0.75 above it at 2 to 8 years) and its test of the report footnote.
   * - R24
     - The example constants give 248 to 377 mV for ``pfet_01v8`` at 85 C over 2 to 8 years, up to 62 %
       of V_TH. On thin-oxide devices of 65 nm and 90 nm style the same set gives 281 to 540 mV after
       10 years, so the set or its units overshoot before sky130 comes in. No published sky130 or 130 nm
       NBTI figure was found to fit the set to.
     - high
     - The set keeps its pending row, and each output that carries shifts (ageing report, Liberty header,
       derate Tcl) names that row in one sentence. A set fitted by the client replaces it.
     - Pending row ``thaw-profile:rd-sources``, which the header of each aged Liberty quotes
       (``tests/test_points.py``). The derate Tcl is not built yet.
   * - R25
     - :math:`K_v` is taken at the fresh V_TH. At a shift of 62 % of V_TH, :math:`K_v` at V_TH plus the
       shift gives 286 mV where thaw gives 377 mV at 85 C and 8 years.
     - low
     - None. Table I's :math:`K_v` takes the device threshold, and the paper applies it to shifts of tens
       of millivolts. The gap adds to the reasons the example set stays pending.
     - None.
   * - R26
     - Equation 1 as a spread :math:`\sqrt{\sigma_{PV}^2 + \Delta V^2}` around a mean already shifted by
       :math:`\Delta V` gives a sigma of at least 377 mV with the example set, so a PMOS 3 sigma out has a
       threshold magnitude above the 1.8 V supply and cannot read.
     - medium
     - The statement applies equation 1 to each PMOS with the shift as the mean, so both stay. A Monte
       Carlo sample whose read fails stops the run with the sample and device named (A5), and the failing
       fraction is reported.
     - Not built yet, pending row ``thaw-unbuilt:monte-carlo-sigma``.
   * - R27
     - A refused input printed a Python traceback of 14 to 46 lines. ``--point`` was refused only after
       35 to 46 s, once files under ``build/`` had been overwritten. The corner left out after the kit
       check was written as a complete Liberty that OpenSTA loads without a warning, and two profiles run
       one after the other mixed their outputs in one ``build/``.
     - medium
     - Each refused input gives one line and writes nothing, every argument is checked before the first
       step, each profile has its own folder, and a left-out corner is marked as not delivered in its file
       name and header.
     - ``tests/test_first_run.py``, one test per case of the first run with its input under
       ``tests/cases/first_run/``: each refused profile, kit root, simulator, ``--jobs`` and ``--point``
       gives one line, exit status 1 and an empty build folder, a folder owned by another profile of the
       same file name is refused, and the left-out corner's Liberty is written under ``not_delivered/``
       with the reason in its name, library name and first header line.

Changes made while building the stress step and the aged point
--------------------------------------------------------------

The stress step, the aged netlists and the first aged point (8 years at 85 C, duty 0.75) showed the
cases below. S1 to S5 changed the design, S6 and S7 are open weaknesses.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sense amplifier holds the last value read through idle and write cycles. With only a warm-up read
       of ones before each measured cycle, the output driver PMOS and one device of the cross-coupled pair
       were stressed through every idle cycle and recorded a duty of 1 at any ``duty_zero``.
     - high
     - Each idle and write cycle is measured twice, after a read of ones and after a read of zeros (word 1
       of the selected row), and a sense device weighs the two by the stored fraction. The runs grew from
       13 to 21 clock cycles.
     - ``tests/test_stress.py``, worked sense duties; ``build/<profile>/report/stress_<corner>.txt``.
   * - S2
     - With every address bit high the cut reads a row that it does not hold, so the sense amplifiers
       resolve a bitline pair that no cell discharges.
     - medium
     - The read at the high level counts for the timed devices (it is what drives the address
       complements) and is left out of the sense rule.
     - ``tests/test_stress.py``, sense duty with a share in that cycle alone.
   * - S3
     - A 10 ps step limit made the six stress runs cost 93 s each on one core.
     - low
     - A 50 ps limit moved no share of the read run at 85 C by more than 0.0084 of the period against
       10 ps and runs three times faster. Duties are rounded up to 0.001 before the shift.
     - ``runs/aged_points.md``.
   * - S4
     - One behavioural view served every delivered corner with the fastest delays of all of them. Its
       ``specify`` delays from the fresh tables lie below the aged tables' range, which signoff's liberty
       check rejects.
     - medium
     - A view per delivered point, from that point's own tables (``build/<profile>/verilog/<point>/``).
     - signoff ``liberty`` and ``logic`` on the aged point in CI.
   * - S5
     - The aged outputs return to zero up to 4.7 ns after the rising edge, past the 4 ns high phase, and
       the fixed 10 ns read cycle failed 36 fall measurements.
     - high
     - Each aged point sets its read cycle from a window read at the largest slew: the low phase is its
       slowest rise (delay plus transition) plus 2 ns and the high phase its slowest fall plus 1.5 ns,
       never shorter than the fresh 6 ns and 4 ns. signoff's ``step_ns`` is set to the signed-off point's
       low phase.
     - ``tests/test_points.py`` (the rule at its limits, and ``step_ns`` against the built low phase),
       ``tests/test_low_phase.py`` (doubling the aged low phase).
   * - S6
     - Only all-low and all-high addresses are run, so a predecoder gate of a mixed pattern (``01``) never
       drives its line high and its output PMOS records no stress, while in flight every pattern is read.
     - low
     - None yet. The devices of the row that the cut reads are stressed in the low-level runs and stand
       for every row's path, and the idle patterns' gates are off that path.
     - Open, by reasoning. Not run.
   * - S7
     - The constant-current threshold (100 nA times W/L at 50 mV) of an aged card moves by 92 % to 95 % of
       its ``delvto`` shift, 13 to 29 mV short at the 8-year shifts, while ngspice's own threshold moves by
       the shift within 0.42 mV.
     - medium
     - None yet. The shift is applied as ``delvto``, as planned, and the V_TH that feeds :math:`K_v` is
       the fresh constant-current one.
     - ``tests/test_aged.py``, a strict expected failure; pending row
       ``thaw-miss:aged-threshold-constant-current``.

Changes made while ageing every mission point
---------------------------------------------

Characterising every point of the example profile and checking the delay invariants over them showed the cases
M1 to M5. The changed plan was then reviewed with only the statement of work, the plan and a description of the
change as input. That review's cases are V1 to V8, each worked through the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With every sense device at the larger of its two duties, the output driver is more aged than either
       data value makes it, so it turns off sooner when the sense amplifier resets. At ``85c_1v80_8y_d75`` the
       return to zero read 1.36 % to 1.58 % faster than at duty 0.50, which breaks the duty invariant, and the
       true orientations return 0.6 % to 4.3 % later than that netlist.
     - high
     - Every sense device (the cross-coupled pair and the output driver) is also read at its own duty for the
       stored fraction and for its complement.
     - ``tests/test_orientation.py``, ``tests/test_stress.py`` (both orientations read from the duty file),
       the delay invariants in CI and in ``make run``.
   * - M2
     - Writing the slower orientation per edge or per entry gives tables that no single netlist reproduces.
       At ``85c_1v80_8y_d75`` the complement's rise transitions lie up to 21.3 % above the stored netlist,
       and the stored return to zero up to 5.5 % above the complement's, so signoff on either netlist would
       fail a slew it cannot list.
     - high
     - Every table of a point comes from one orientation, the slower on average on the edge where the two
       differ most, and signoff reads that netlist. The other orientation's largest excess per table is
       reported.
     - ``build/<profile>/report/sense_<point>.txt``, pending row ``thaw-miss:sense-orientation-per-edge`` (the complement
       reads ``cell_rise`` up to 1.26 % slower).
   * - M3
     - ``rise_transition`` falls as the read slows, at every mission step, by up to 94 %, while ``cell_rise``
       grows. How far the output has risen when the sense enable fires, which sets the 10 % to 90 % time,
       falls from 89 % to 97 % of the supply fresh to 1 % to 3 % at 8 years at 85 C.
     - medium
     - None in the model. Each miss is listed under a key that names the kind, the table and the earlier point,
       so a drop anywhere else fails the run.
     - ``thaw-miss:invariant:mission:rise_transition:<point>`` rows, ``build/<profile>/report/invariants.txt``.
   * - M4
     - In the stored orientation the devices that pull the output up for a read of ones age less than at duty
       0.50, so ``cell_rise`` at duty 0.75 lies up to 0.78 % below duty 0.50, at every length and corner.
     - low
     - None. The orientation is chosen for its return to zero, which is 0.6 % to 4.3 % slower.
     - ``thaw-miss:invariant:duty:cell_rise:<point>`` rows.
   * - M5
     - Batched over every point, one failing deck stopped the batch and so every point.
     - medium
     - ``sim.run_decks`` can run every deck and return each failure in its place. A point whose deck fails is
       left out with that deck named, and the run's last line lists it.
     - ``tests/test_sim.py`` (a failure in either order keeps its place).
   * - V1
     - A pending row keyed only by the kind and table of a miss (``mission:rise_transition``) also hides a
       drop at another corner, duty or mission length, and it can never be cleared.
     - high
     - Rows are keyed by kind, table and the earlier or smaller-duty point. The transition invariant stays,
       because the delay invariants are specified for transitions as well as delays.
     - ``tests/test_invariants.py`` (an unlisted point fails, a stale row fails after a run of every point).
   * - V2
     - The plan does not say from which orientation the statistical cut and the sensitivities of an aged point
       derive, so sigma could describe a netlist whose tables were not delivered.
     - medium
     - They must derive from the netlist that signoff reads.
     - Pending row ``thaw-unbuilt:monte-carlo-sigma``.
   * - V3
     - With the rising edge written from one orientation and the return to zero from the other, signoff checks
       one edge against a netlist that it was not measured on, and nothing checks that edge between grid points.
     - medium
     - As M2.
     - As M2.
   * - V4
     - In CI each mission series holds the fresh point and one 8-year point. A fresh point left out with its
       row leaves the mission invariant nothing to compare, and it passed.
     - medium
     - A kind of invariant that had pairs to compare and keeps none fails. A series or duty group that loses
       its second point is named in the report.
     - ``tests/test_invariants.py``.
   * - V5
     - If the orientation chosen flipped between mission lengths, an entry could fall along the series although
       each orientation grows.
     - low
     - None. Every skewed point of the example profile takes the stored orientation, and the mission invariant
       would fail on such a fall.
     - Delay invariants in ``make run``.
   * - V6
     - A point left out needs ``thaw:liberty:<point>/present``, but eleven of the aged points stand only in
       ``signoff/mission.toml``, whose rows are keyed ``mission:``.
     - medium
     - A left-out point needs a row under every configuration that holds it as a corner, and thaw's own row
       where none does.
     - ``tests/test_points.py``.
   * - V7
     - A planted fault that reads the stored fraction as its complement in the sense rule exchanges the two
       orientations, and since the written one is chosen by its delays no table changes.
     - medium
     - A fault entry plants it and the worked sense duties at 0.75 must catch it.
     - Fault ``stress_sense_duty_complement`` in ``signoff/thaw.toml``.
   * - V8
     - The rule for the other edge's orientation read as if it were always the other one.
     - low
     - Superseded by M2.
     - None needed.

Changes made while repairing the first run
------------------------------------------

Running the repaired command line on a build made by another process showed the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The start-state deck placed the two clock sources in the order of a Python set, which follows the
       string hash seed of each process. The solved start state then moved by up to 1 uV, so every read of
       an aged point that starts from it missed the cache in a later process and ran again. The tables of the
       fresh 85 C corner and of 85c_1v80_8y_d75 were the same in both orders at the written precision.
     - low
     - The clock sources are placed in sorted order.
     - ``tests/test_points.py``, start levels under two hash seeds.

What a delivered Liberty says about itself
------------------------------------------

The written Liberty files and the command line were tried as a new user would, with the committed samples
and a full ``make run`` build read in OpenSTA 3.1.0 and Yosys. The cases below were seen, and R32 of the
second review of the plan is taken up here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A clock or address slew of 0.2 ns was extrapolated without a word. The shipped ``max_transition``
       of 0.04 ns on ``addr0``, ``addr1`` and ``wmask0`` and ``min_capacitance`` on the outputs were
       dropped, and the setup of ``addr0`` came out five times past the grid.
     - medium
     - Every input pin whose slew indexes a table takes ``max_transition`` equal to the tighter of the
       shipped limit and the tables' last slew, a pin without tables keeps the shipped limit, and each
       output takes ``min_capacitance`` and ``max_capacitance`` from the tighter of the shipped limit and
       its tables' loads.
     - ``tests/test_liberty_limits.py``: both orders of shipped limit and grid end, read-back of a changed
       or dropped limit, and OpenSTA on a clock and an address slew 0.1 ps past and 1 fs inside the grid's
       end, on a case and on the CI build.
   * - L2
     - Setting ``default_max_transition`` to the grid's last slew flags every output (R32). Carrying the
       shipped 0.5 ns flags every output too, because OpenSTA applies it to output pins only and the
       macro's own output transitions reach 1.2 ns within ``max_capacitance``.
     - medium
     - The shipped value is carried where no output transition of the tables exceeds it. Otherwise it is
       left out and the header says why with the largest transition.
     - ``tests/test_liberty_limits.py``, just inside and just past the largest transition.
   * - L3
     - A slew of exactly the grid's last slew (0.04 ns) is reported by OpenSTA with slack 0.00, and an
       ideal clock's slew from ``set_clock_transition`` is checked against no ``max_transition``.
     - low
     - None in the Liberty. Both are OpenSTA's own behaviour, and the README says how to have a clock slew
       checked (a propagated clock).
     - Strict expected failures in ``tests/test_liberty_limits.py``, pending rows
       ``thaw-miss:sta-slew-at-grid-end`` and ``thaw-miss:sta-ideal-clock-slew``.
   * - L4
     - The other pins' setup and hold, ``min_pulse_width``, ``minimum_period``, power and leakage of the
       shipped Liberty were missing from the written file without a word in its header or the README, so
       ``report_checks -to din0`` gave "No paths found" where the kit's file times it.
     - medium
     - Each header names every timing check and group of the shipped Liberty that the file leaves out, with
       the pending row that stands for it. A group with no row stops the writer.
     - ``tests/test_open_items.py``.
   * - L5
     - The delivered headers did not say that the same cut misses the kit check at TT 25 C, nor name the
       pending rows about their own tables, and the README's first paragraph claimed POCV and AOCV outputs
       that do not exist.
     - medium
     - Each header gives the kit check's result with its rows, and every row of ``signoff/pending`` that
       concerns its tables or arcs, one sentence each. Each row's scope is set in
       ``thaw/writers/open_items.py``, and a row without one stops the writer. The README says what is
       written today and points at ``signoff/pending`` for the rest.
     - ``tests/test_open_items.py``: each row that applies and no other at five kinds of point, on a case
       list of rows of every scope, and the headers of the CI build.
   * - L6
     - A ``--build`` that named a file or a read-only folder ended in a traceback of 20 to 24 lines. Ctrl-C
       printed 48 lines and left the run folder of the interrupted deck behind. A fake ``ngspice-30`` first
       on ``PATH`` was taken and failed at the first deck, ``--jobs 10000`` was taken, a misspelt
       ``[mission_year]`` was reported as ``mission_years: missing``, a key given twice gave a TOML error
       without its name, and ``--jobs two`` exited 2 with the usage text.
     - medium
     - The build folder is tried with a temporary file before anything is written. A stop kills the ngspice
       runs, removes their run folders, caches nothing of them and exits 130 (143 on SIGTERM) with one line.
       ngspice must be version 45 and built with KLU, ``--jobs`` may not exceed the cores the process may
       use, an unknown key is named with the key it likely stands for, a key given twice is named with its
       line, options are never abbreviated, and every command-line error gives one line and exit 1.
     - ``tests/test_refusals.py``, one test per case with its input under ``tests/cases/first_run/``; the
       stop test sends SIGINT to the process group, SIGINT to thaw alone and SIGTERM to three real runs.

Calibrating the ageing constants
--------------------------------

R28 and R33 of the second review of the plan are taken up here. The change (profile rows, the fit, the
calibrated example) was then reviewed with only the statement of work, the plan, the ageing model document,
the README and the code as input, and with snippets that read profiles and fit given thresholds. That
review's cases are C1 to C11. Building the change gave C12 and C13, and ``make signoff-mission`` on the
calibrated example gave C14.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - With the mapped constants equation 1 makes every aged PMOS's spread at least its 248 to 377 mV
       shift, so nearly every Monte Carlo sample of the read path holds a PMOS that never turns on, and the
       8-year read is 77 % to 149 % slower.
     - high
     - ``[[rd.calibration]]`` rows fix ``A``, or ``A`` and ``E_a``, through the Table I code that ages the
       netlist, with V_TH measured at each row's temperature. The example calibrates ``A`` to an assumed
       50 mV after 10 years of unbroken stress at 125 C and 1.8 V (``A`` = 1.27547e7), which gives 19.2 to
       29.3 mV at 85 C and a read 1.9 % to 3.4 % slower. The mapped set moves to
       ``missions/bhardwaj_mapped.toml``.
     - ``tests/test_calibration.py``: the one-row ``A`` against a hand calculation from :math:`K_v`
       (2.2e-15 apart), round trips of ``A`` and ``E_a`` within 1e-6.
   * - R33
     - Rows close in temperature with ordinary scatter fit a negative ``E_a``, which ages a cold mission
       faster than a hot one.
     - medium
     - A fitted value must meet the range of a given one, and ``E_a`` is fitted only from at least three
       rows that differ, with its standard error below a tenth of its value.
     - ``tests/test_calibration.py``: three rows at 105, 115 and 125 C refused, 120 and 125 C with 2 %
       scatter refused, and standard errors of 0.099 and 0.101 of ``E_a`` on either side of the limit.
   * - C1
     - A row at a duty below 1 shorter than one clock period, or a row whose Arrhenius factor underflows,
       ended in a Python traceback.
     - medium
     - Both are refused on one line naming the row's key.
     - ``tests/test_calibration.py``
   * - C2
     - A source holding ``*/`` or a newline was accepted and broke the Liberty header and ``shifts.csv`` at
       the end of the run, since the row's source is quoted in every aged output.
     - medium
     - Every source is refused at read if it holds ``*/`` or a control character.
     - ``tests/test_calibration.py``
   * - C3
     - Rows repeating one another got round the three-row rule: 50 mV at 125 C twice and 20 mV at 25 C
       gave ``E_a`` 0.0869 eV with a standard error of 4e-16 eV, and a standard error of 0 was not printed.
     - medium
     - A row repeating another in every value counts once, and a standard error of 0 is printed.
     - ``tests/test_calibration.py``
   * - C4
     - With three rows (one degree of freedom) a standard error below a tenth of ``E_a`` still leaves a
       95 % interval that reaches below zero (rows at 125, 85 and -40 C, the 85 C shift 30 % high:
       0.155 eV, interval -0.006 to 0.316 eV).
     - medium
     - The Student t interval of the fitted ``E_a`` must also lie above zero.
     - ``tests/test_calibration.py``, just inside and just outside the interval limit
   * - C5
     - With ``E_a`` given, rows that contradict it are fitted with any residual: the example's row beside
       the same row at 25 C gives +107 % and -52 %.
     - medium
     - None yet, because a limit needs a figure from the client's qualification data. The residuals are
       printed in every output that carries shifts.
     - Pending row ``thaw-unbuilt:calibration-residual-limit``.
   * - C6
     - A fitted ``E_a`` near 1 eV drove ``A`` past 1e15, and the refusal named ``A`` alone.
     - low
     - ``E_a`` is checked first, and a refusal of ``A`` names the fitted ``E_a``.
     - ``tests/test_calibration.py``
   * - C7
     - One row that fixes ``A`` printed "residual +0.0000 mV" in every header, which reads as a check.
     - low
     - Such a row says that it has no residual.
     - ``tests/test_calibration.py``
   * - C8
     - A copy of the example with another calibration shift lost the open items about ``E_a``, ``eta``,
       ``delta_v`` and Table I's recovery, which do not depend on the row.
     - medium
     - A ``thaw-profile:calibration`` row needs the same calibration rows, the other profile rows only the
       same given constants.
     - ``tests/test_points.py``
   * - C9
     - A ``gate_v`` at or below the threshold deck's 50 mV drain bias was refused under a key that named no
       row of the profile.
     - low
     - It is refused under ``rd.calibration[i].gate_v``.
     - ``tests/test_calibration.py``
   * - C10
     - The fit's lines are comments of every aged netlist, so rewording a row's source misses the cache of
       every aged deck, and the calibration's own threshold decks are never cached (0.4 to 0.6 s a run).
     - low
     - None. A reworded source is a changed input, and the decks are short.
     - None.
   * - C11
     - The README read as if the example gave 248 to 377 mV, and ``report/summary.json`` lists the fit's
       lines under ``open_items``.
     - low
     - The README gives the example's own shifts. The summary key is unchanged.
     - None.
   * - C12
     - A row naming ``pfet_01v8`` alone does not fix ``A``: the cut's ``pfet_01v8`` widths (0.55 to 7 um)
       give V_TH of 0.526 to 0.587 V at 125 C and ``A`` of 1.258e7 to 1.346e7 for the example's row, and the
       latch geometry 1.709e7.
     - medium
     - Each row gives the width and length of its device, and V_TH is measured for that geometry.
     - ``tests/test_calibration.py``, the one-row hand calculation at the example's geometry
   * - C13
     - Two rows at two temperatures fit ``A`` and ``E_a`` exactly, so their scatter cannot give a standard
       error and any pair of rows would pass the limit of R33.
     - medium
     - ``E_a`` needs at least three rows that differ.
     - ``tests/test_calibration.py``, two rows refused at read
   * - C14
     - With the calibrated shifts a rising output sits near 90 % of the supply when its sense enable fires
       at the largest loads (dout1 at ``85c_1v80_8y_d75``: 93.7 % at 17.2 fF, 81.6 % at 27.56 fF), so its
       ``rise_transition`` bends inside the grid's last load interval. signoff reads 6.1 % to 8.2 % more than
       the interpolated table at 22.39 fF at four points at 85 C, and 11.3 % to 11.8 % at 3.01 fF at the two
       2-year points at 25 C (limit 5 %). The mapped set passed every item.
     - high
     - The six points are left out of the signed-off sets (``85c_1v80_8y_d75`` of CI's, which signs off the
       fresh 85 C corner in its place), each with a ``liberty:<point>/present`` row and its figure, because
       signoff takes no pending row for an accuracy miss. A denser load axis costs no read, because every
       load is carried by bits of the same read, and is the fix in view. It is not built.
     - ``make signoff-mission`` and signoff in CI.
   * - C15
     - At 25 C gate inputs hold an output's plateau below half the supply, so ``cell_rise`` into them is
       more than 5 % later than the table.
     - medium
     - The README states that the tables hold for a capacitive load.
     - None.
