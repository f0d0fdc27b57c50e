=========================
ogive-drift design review
=========================

1. Design
=========

The architecture of ogive-drift was examined against the specification before any design work. Concrete cases were worked through it with real loads at the worst corner, and its budgets were recomputed. Every fault that could be shown with a failing case was checked against the kit files or a short run, and the architecture was changed to remove it. Section numbers in the tables refer to the architecture.

The first issue builds the fresh corner of the CI sample and runs signoff on it in CI. The sample holds inv_1, buf_1, nand2_1 and clkinv_8 of sky130_fd_sc_hd, and inv_1, buf_1, nand2_1 and buf_8 of sg13g2_stdcell. A fix that belongs to a later issue is marked as not built yet and stands in signoff/pending. Its planned test is still named.

2. Findings on the architecture
===============================

The findings on the architecture, with the fix that was made and the test or run that covers it, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - The CI sample contained no flip-flop and no three-state cell. The flip-flop to flip-flop path could not be linked and ``dfflibmap`` found no flip-flop, so both own checks would fail on every landing.
     - high
     - Each kit adds its three-state cell and a flip-flop to the sample (dfxtp_1 as a support cell on sky130, dfrbp_1 on sg13g2). The CI path and Yosys designs use sample cells only (sections 2, 8 and 9).
     - The sample paths of ``sta/paths``, run by ``make checks`` on every landing, and the Yosys mapping. The three-state cells and sky130 dfxtp_1 are in the sample. sg13g2_dfrbp_1 is not, so the sg13g2 path starts and ends at ports, and the Yosys mapping is not built yet; both are listed in signoff/pending.
   * - R2
     - Drain and source come in either order in sky130 netlists (inv_1 has ``X0 VGND A Y``). A reversed NMOS never shows a positive drain-to-source voltage, so its duty and shift were zero and the Id-Vg rule that aged current must be lower stopped the cell. The fault hand calculation used that device and could not fail.
     - high
     - Terminals are assigned by potential at every time step. A zero shift must give equal currents. The hand calculation uses a device with a duty above zero (sections 5.1, 5.3 and 12).
     - The GoogleTest cases Terminal.NmosEitherOrder and Terminal.PmosEitherOrder, the Id-Vg confirmation of every aged device, and the three ageing faults in the sky130 sample configuration, which fail the hand calculation of inv_1 (HandCalculation).
   * - R3
     - A DC vector search leaves a floating output at an arbitrary level. sg13g2_ebufn_2 with TE_B high put Z at 0.63 V or 1.10 V and read as Z = A OR TE_B, and dfrbp_1 read as Q = NOT CLK. Removal has no clock-to-output edge, so its pass criterion could never be met.
     - high
     - Each vector is solved twice with the output pulled by 100 kohm to one rail and then the other, which exposes high impedance. Sequential state is read only from transients that start in a known state, and removal passes while the output stays at its reset rail (sections 4.1 and 4.3).
     - The weak-pull search is built and covered by the GoogleTest case VectorSearch.WeakPullsFindHighImpedance on the three-state inverter in tests/cases/tristate/, and by the signoff logic check. The search gives the arcs of ebufn_4 and ebufn_2 in the sample flow, compared with the kit's ``three_state`` statement, and ThreeStateSearch.InvertingCellGivesItsArcsInOrder holds them to a list written out from the function. Sequential state from transients is not built yet; listed in signoff/pending.
   * - R4
     - The cache key was the deck text alone. A new ageing amplitude rewrites the included netlist but leaves the deck text as it was, so every aged transient came from the old cache and still fell inside the signoff bound.
     - high
     - The key covers the deck text, the content of every included file, a fingerprint of the model files, ``.spiceinit`` and OSDI modules, and the ngspice version (section 4). Built.
     - GoogleTest cases RunnerTest.ChangedIncludeMissesCache and RunnerTest.ChangedFingerprintMissesCache.
   * - R5
     - A driver current that depends on time alone, driven from clkinv_8 into a pi load of 20 fF, 1 kohm and 30 fF, peaks at 2.46 V on a 1.8 V rail or settles at 1.44 V. The far-end slew threshold is then never crossed.
     - high
     - The driver is a current source controlled by the driver-pin voltage, built from the current against voltage trajectory of each vector (section 7).
     - A solver test in which a pi net settles within 1 mV of the rail, and the gate of the solver against ngspice. Not built yet; listed in signoff/pending.
   * - R6
     - A fixed output-current step of one hundredth of the transition made ngspice 38 to 108 times slower, and the sample stage took 24 to 44 minutes on two cores.
     - high
     - Steps are adaptive, with a maximum step of one fiftieth of the input edge. The stop time of each point is taken from a probe run at the largest slew for the same load (sections 4 and 6). Built.
     - CI prints the time of each stage. The timed run on two cores is still to be recorded.
   * - R7
     - signoff plants each fault in a copy of the project, and a CMake tree that has been moved cannot be reused. Four full rebuilds took about 16 minutes.
     - high
     - A fault builds only its own test target in a fresh build folder with ccache. Faults are entered in one sample configuration only (sections 10 and 11).
     - The CI time of the signoff stage. The three ageing faults build only ``ogive_tests`` in ``build/fault`` with ccache; the CCS fault is not built yet and is listed in signoff/pending.
   * - R8
     - OpenSTA ``ccs_ceff`` reads the supply from the library and stopped with "VDD not defined in library" where the header had no matching ``voltage_map``. It falls back to NLDM for a load below the CCS axis and ignores receiver capacitance.
     - high
     - Every cell has ``pg_pin`` groups with ``voltage_map`` entries (taken from the supply ports on sg13g2). Gate nets keep their loads inside the CCS axes, and the comparison confirms that CCS was used (sections 3 and 7).
     - The comparison of the solver with OpenSTA, keeping the OpenSTA delay-calculation report. Not built yet; listed in signoff/pending.
   * - R9
     - The signoff ``netlist`` key is set per library, not per corner. At the fresh corner it named build/KIT/fresh/netlist/CELL.sp, which the architecture never wrote.
     - medium
     - ``ogive shift`` writes a netlist for every corner. At the fresh corner this is the kit subcircuit unchanged, and characterisation reads that same file (sections 1 and 5.2). Built.
     - The signoff logic and arcs checks at the fresh corner.
   * - R10
     - Planted as one raw sample, the CCS time-shift fault moved the half-charge time by 0.3 ps against a bound of 0.5 ps and passed. A bound based on compressed samples at unseen points could instead fail a correct build.
     - medium
     - The fault moves the time axis of the written vector by one written sample. The check compares every written vector at its own point with an independent finer run, within half the raw step at the half-charge time plus 0.1 ps (sections 6 and 12).
     - The fault ``ccs_time_axis_moved`` of the sky130 sample configuration, which ``tests/faults/ccs_one_vector.sh`` catches on the half-charge time of one inv_1 vector.
   * - R11
     - With receiver capacitance indexed by slew alone, the second piece of clkinv_8 falls from 19.7 fF to 14.1 fF as the cell load rises from 26 fF to 1381 fF, far outside the bound of the specification.
     - medium
     - Receiver capacitance is written inside each timing arc against slew and load, with pin-level tables only for pins that have no arc. The check is run off the grid in both axes (section 6).
     - The receiver capacitance checks of ``make checks``: ``ogive ccs-points`` off the grid in both axes and in the last interval, and the receiver pieces at every grid-cell centre that refinement ran.
   * - R12
     - Every side state over the whole grid cost about 25,000 core-seconds for sg13g2 mux4_1 alone, and 1.7 to 8.6 hours on eight cores for the full library.
     - medium
     - Side states are probed at five points and grouped where they agree within 1 % or 0.5 ps, with one conditional arc for each group. Aged constraint searches start from a bracket around the fresh result (sections 4.1, 4.3 and 11).
     - The first full run, which records its time against the two-hour budget. Not built yet; listed in signoff/pending.

3. Findings on the fixed architecture
=====================================

Three further cases were found by reading the fixed architecture against the specification. Nothing was simulated for them. Each fault stood in the architecture, and the rule that will be built in its place is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - S1
     - The receiver capacitance pieces are swapped for a falling input. The architecture took piece 1 as the charge from the lower slew threshold to the delay threshold on either edge, while the solver uses piece 1 until the delay threshold is crossed. A falling input (clkinv_8, thresholds of 20, 50 and 80 %) passes 80 % first, so piece 1 must carry the charge from 80 % to 50 %. The check measured the same wrong ranges and could not catch it.
     - high
     - Pieces are taken in time order. Piece 1 runs from the first slew threshold crossed to the delay threshold, and piece 2 from the delay threshold to the last slew threshold.
     - The GoogleTest case CcsReceiver.UnequalPiecesFollowEdgeOrder (falling edge, against a hand calculation of 3 fF and then 1 fF). Writing the pieces into the library is not built yet; listed in signoff/pending.
   * - S2
     - No check holds setup, hold, recovery, removal or minimum pulse width to its exact bound, because signoff compares constraints only roughly. As an example, if dfxtp_1 at age10y needs a setup of 100 ps at an off-grid slew pair where the 3 by 3 table interpolates to 88 ps, the library is 12 ps optimistic and nothing fails.
     - high
     - An own check re-simulates each constraint type at fixed on-grid and off-grid points at every corner, within 5 % or 2 ps. The constraint grid is refined where a point misses. Power is held to an exact bound of its own in the same way.
     - The constraint and power checks. Not built yet; listed in signoff/pending.
   * - S3
     - The aged bracket of plus and minus 20 % around the fresh value collapses near zero. A fresh hold of -2 ps gives -3.6 ps to -0.4 ps after two widenings and misses an aged value of +3 ps. A fresh value of 0 ps gives a bracket of no width.
     - medium
     - The bracket has a minimum half-width in picoseconds. Bisection starts only when one end fails and the other passes, and otherwise the search falls back to the full fresh range.
     - Bracket tests at fresh values of -2 ps and 0 ps with an aged result of +3 ps. Not built yet; listed in signoff/pending.

4. Findings on the changes to the architecture
===============================================

The changes C1 to C7 of the sheet of changes to the architecture were reviewed by a reviewer who had only the specification, the architecture and that sheet, and who ran short ngspice cases of its own. C3, C4 and C5 held under the cases tried (clkinv_8 at its middle point, dfxtp_1 clock to Q, sg13g2_buf_8 at 2.5 ns, and the current tail at the C1 stop time, at most 0.11 % of peak). The faults shown are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - D1
     - C1 on a three-state disable arc. sky130_fd_sc_hd__ebufn_4 with Z driven high and TE_B rising in 10 ps kicks Z to 2.008 V at 0.5 fF and holds 1.992 V after 20 ns, so the 2 % settling probe never settles and the run fails.
     - high
     - Disable arcs get a bench of their own with a pull to the opposite rail, and an end point where the output has moved 10 %. They are left out of the settling probe and of the current-tail test.
     - Built as C17. The disable bench has its own stop and step and is outside the settling probe and the current-tail test. DisableDelay.IdealSwitchMatchesTheExponential and the disable rows of ``ogive ccs-points`` on both cells of the sample.
   * - D2
     - C2 tested only the midpoints of grid lines. On clkinv_8 (output rise, 122 to 282 ps, 26.3 to 98.5 fF) the centre of a cell missed by 5.25 % while its lines missed by 1.3 to 3.9 %, so two axes just under 2.5 % can leave a centre above the 5 % bound. Aged corners inherited the grid with no test at all.
     - medium
     - Refinement also tests the centre of every grid cell against the mean of its corners and splits both intervals where it misses. An aged corner tests every centre of the inherited grid once and splits where it misses.
     - signoff's between-point checks at every corner of both sample configurations, in CI.
   * - D3
     - C6 cannot catch the current-waveform fault, because the hand calculation neither builds nor runs the CCS check.
     - medium
     - The CCS fault will name its own command, which builds ``ogive`` and runs the CCS check on one inv_1 vector.
     - Not built yet; listed in signoff/pending.
   * - D4
     - C7 merges templates with ``sort -u``, and OpenSTA reads two templates of one name with different indices without a warning.
     - medium
     - Not a fault of this design, because a template carries placeholder indices only and every table its own indices, so the name fixes the whole definition. The merge now stops when one name has two definitions.
     - The merge rule in flow.mk.

5. Findings on the cheaper arc sweep
====================================

The changes C8 to C10 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran short ngspice cases of its own on both kits. The changes had been run once on the sample before the review, to measure their cost, and were fixed as below before the sample libraries were rebuilt. The stop rule held in every case tried: on sky130 buf_1 and nand2_1 (B falling with A high) at their smallest and largest loads, on sg13g2_buf_8 at 1 fF and 2.4 pF and on clkinv_8 at its own grid loads, the settling time after the input edge fell as the slew rose, and the load current at the stop time was at most 0.35 % of its peak. The largest drop of output transition with rising slew was 5.5 % in the kit's own tables (fa_1 SUM from CIN, fall, 0.5 fF) and 1.6 % in the reviewer's runs. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - E1
     - The sheet did not say that a probe's ``stop when`` condition is cleared. ngspice keeps it through later runs and through ``destroy all``. On sky130 inv_1 (10 ps, 5 fF) a rising-output probe run after a falling one stopped at 0 s, and a 2 ns point stopped at 254 ps, with no error.
     - high
     - The sweep deletes the condition right after each probe, and the sheet says so. Every point also measures its output one step before its stop time, so a run cut short fails its cell.
     - That measure in every point of the sample flow, and SweepKitRun.Sky130QuarterStepAgrees and SweepKitRun.Sg13g2QuarterStepAgrees, whose decks hold probes of both edges followed by points.
   * - E2
     - A clock-to-output probe of sky130 dfxtp_1 stops at 0 s, because the DC solution already puts Q past the settling level on one of the two edges.
     - high
     - The condition is armed only once the input has crossed its delay threshold (``stop when v(a) > level when v(y) < level``). Built for combinational arcs. For sequential arcs the related clock pin will arm it. A first form armed on time (``stop when time > t``) was dropped by ngspice as a breakpoint in the past in every run of a deck after the first, which left half of the probes of the sample running to 30 ns; their figures were the same, because a probe measures the first crossing.
     - Not built yet (sequential sweep); the rule stands in the dfxtp_1 and dfrbp_1 rows of signoff/pending.
   * - E3
     - The sheet gave no probe for a load that refinement adds. With the probes of the smaller neighbouring load, clkinv_8 (A rise, 10 ps, 0.875 pF between 0.369 and 1.382 pF) would stop at 1149 ps with Y at 0.251 V and the load current at 49 % of its peak.
     - medium
     - No fault in the sweep as built, because both probes run for every load that a deck has not probed yet, added loads and the aged cell centres included. The sheet now says so.
     - Every point's output one step before its stop time must lie within 2 % of the supply of its final rail, or the cell fails. This runs in every point of the sample flow. The clkinv_8 case of the finding was not run again.
   * - E4
     - Three-state arcs have no rail to settle on. sky130 ebufn_4 enable arcs start from a floating Z at 1.344 V or 0.448 V, so the delay and transition measures fail, and a disable probe reaches 1.93 V at 30 ns and never settles.
     - medium
     - An enable bench holds the output at the opposite rail before the edge, and disable arcs get the bench of D1 with their own stop and step.
     - Built as C16 and C17. The sample flow runs ebufn_4 and ebufn_2 at every corner, and signoff's arcs check simulates their enable arcs from the held start.
   * - E5
     - The 0.1-year and 3-year shifts of ``ogive fit`` are set by alter and never pass an Id-Vg run. A misnamed source printed "Error: no such device or model name" and the run went on with the previous value.
     - medium
     - Every source is read back after its alter and must equal the engine's value within 1 uV, and an error line fails the run as before. An Id-Vg run of the 0.1-year and 3-year shifts is not built.
     - The read-back in every ``ogive fit`` of the sample flow. The Id-Vg run stands in signoff/pending as ogive:part:fit-idvg.
   * - E6
     - The sheet gave no maximum step for the probes. With a 1 ns step the inv_1 fast probe (0.5 fF, 10 ps) measured a fall transition of 5.21 ps against 4.50 ps at 0.1 ps, and that transition sets the step of the first point of its load.
     - low
     - The sheet now gives the steps: a fiftieth of the input edge within 0.1 ps and 2 ps for the fast probe, and within 1 ps and 50 ps for the slow probe, which only gives a settling time.
     - SweepKitRun.Sky130QuarterStepAgrees and SweepKitRun.Sg13g2QuarterStepAgrees, whose fastest point takes its step from the fast probe.

6. Findings on the CCS extraction and its checks
================================================

The changes C11 and C12 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran short sky130 ngspice cases of its own and read a small CCS Liberty file of its own into OpenSTA 3.1.0. The fourth fault of the specification (time axis moved by one sample) was caught by the half-charge time at all eight inv_1 points tried, by 1.6 ps against a bound of 0.19 ps at the tightest. The 0.2 % cut against the whole run held the charge within 0.10 % and the half-charge time within 0.01 ps there, and the reduction within 0.17 % and 0.14 ps. The faults it showed are listed below, with three found when OpenSTA's ``ccs_ceff`` and ``prima`` were run on the sample library (``sta/ccs_dcalc.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - G1
     - The opposite-sign Miller lobe at the start of a vector is kept. On sky130 inv_1 (output rise, 10 ps, 0.5 fF) it reaches -36.6 % of the peak and carries -16.3 % of the charge, so the voltage a delay calculator integrates from the vector dips to -0.294 V before it rises, and a current-against-voltage lookup has two values at one voltage.
     - high
     - No fix yet. Dropping the lobe makes the vector's charge exceed C times VDD by the lobe and moves its half-charge time 1.32 ps from ngspice's (bound 0.34 ps), so ngspice's measures would have to start at the same crossing. The vectors keep the lobe, so their charge equals C times VDD. OpenSTA's ``ccs_ceff`` with inv_1 driving clkinv_8 came within 1.5 % of NLDM, while ``prima`` with buf_1 as the driver gave a negative rise delay at the min corner.
     - The solver comparison against ngspice, not built yet. The decision stands in signoff/pending as ogive:part:ccs-driver-lobe.
   * - G2
     - The receiver pieces were not resolved at the sweep's step. On clkinv_8 at 1.38 pF, where the step is 19.74 ps, piece 1 of a rising 10 ps input was 17.91 fF against 18.83 fF at 0.1 ps (-4.9 %), and a quarter step did not converge either (+5.5 % on a falling input).
     - high
     - The input edge carries a corner at each slew and delay threshold crossing, which leaves its waveform unchanged but puts an ngspice time point on every crossing. The reviewer's run with such corners gave all pieces within 0.2 % of the 0.1 ps run at the 19.74 ps step.
     - ``ogive ccs-points`` compares both pieces against a quarter step at the slowest and fastest grid points, at the fastest slew and largest load, and at the centre of the last grid cell, of every arc and edge.
   * - G3
     - One off-grid point does not bound the receiver table. On clkinv_8 (input fall, piece 2, grid cell of 0.6507 to 1.5 ns and 0.0985 to 0.3688 pF) bilinear interpolation gave 20.02 fF at the cell centre against 18.94 fF direct (+5.7 %), while the centre of the last cell passed at +1.7 %. Refinement tested delay and transition only.
     - medium
     - Refinement also tests both receiver pieces at every line midpoint and cell centre, at half their bound (2.5 % or 0.1 fF), and may add ten points to an axis instead of six. With six, 16 to 18 cell centres of sg13g2 inv_1 and nand2_1 per corner still missed, by up to 0.36 fF at 3.8 fF, because the first load interval (1 to 6.6 fF) was never split. Every cell centre that refinement ran is then compared with the mean of its corners within 5 % or 0.2 fF, and every miss fails. The centres of cells made in the last round are not run, and so not compared.
     - The ``receiver_centre`` rows of ``make checks``, for every cell and corner of the sample.
   * - G4
     - No check held the sign and unit of the vectors to anything but their own runs, so a rise and fall pair filed under swapped names, or a unit factor shared by writer and reader, would pass.
     - low
     - ``ogive ccs-check`` also compares every vector's charge with its load times VDD, positive on a rising output, within 3 % or 1 fC.
     - CcsRailCharge.SignAndUnits (a swapped edge and a factor of 1000 miss), and the ``rail_charge`` rows of ``make checks``.
   * - G5
     - OpenSTA's ``ccs_ceff`` and ``prima`` stopped with "VDD not defined" on the sky130 library, whose supplies are VPWR, VGND and the like.
     - high
     - The header adds ``voltage_map (VDD, nom_voltage)`` where the kit has no supply of that name.
     - LibertyKit.StaReadsSky130Header, and ``sta/ccs_dcalc.tcl`` in ``make checks``, which fails unless both calculators trace the CCS waveforms of inv_1 and differ from ``dmp_ceff_elmore``.
   * - G6
     - OpenSTA 3.1.0 crashes in ``report_dcalc`` under ``ccs_ceff`` on an arc with parasitics, and reads but does not use receiver capacitance (ten times every table changed no result).
     - low
     - Not a fault of the library. The script runs ``report_dcalc`` in a child process and proves CCS use from OpenSTA's ``ccs_dcalc`` trace. Receiver capacitance is held to ngspice by the own checks instead.
     - ``sta/ccs_dcalc.tcl``.

7. Findings on the pin capacitance and the power check
======================================================

The changes C13 and C14 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran short ngspice cases of its own. Leakage at g = 1e-15 S held on sky130 nand2_1 with both inputs low (61.80 fW against 61.67 fW at 1e-18 S) and on a2111oi_2 with four devices in series (5448.44 fW against 5448.44 fW), and every operating point converged. sg13g2 buf_8 at 2.4 pF ended within 1 uV of its rail after the 20 ns of the power check, and interpolation at the middle cell of its power table was within 0.3 %. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - H1
     - ``capacitance`` as the mean of the two first pieces is far from the charge over the whole swing, which signoff compares within a factor of 1.35 and power tools use. On sg13g2 inv_1 (0.3294 ns, 64.8 fF) the pieces are 2.83 and 2.76 fF against 3.75 fF over the swing, a ratio of 1.36 on the falling edge, and the mean is 25 % short for power.
     - high
     - ``capacitance`` is the charge over the whole swing over VDD. ``rise_capacitance`` and ``fall_capacitance`` stay at the first piece. signoff compares them with the charge over the swing as well, and sg13g2 inv_1 falling then missed its factor of 1.35 at every corner (1.36 to 1.37) in a signoff run on the sample. The sample configurations therefore declare the pin capacitance as ``differs``, which signoff prints and does not compare, and ``ogive power-check`` holds ``capacitance`` to the settled charge over the swing and both edges to their own windows, each within 5 % or 0.2 fF.
     - The ``pin_capacitance`` rows of ``make checks`` for every input pin, corner and kit of the sample.
   * - H2
     - With the first piece as the load, the slew that a delay calculator gives at the receiving pin comes out low: 87.7 ps against 99.8 ps for inv_1 into clkinv_8 (-12.1 %), and 118.6 ps against 130.4 ps into sg13g2 buf_8 (-9.0 %). The next stage's delay then drops by 4.5 ps on sky130, while the two stages together stay within 4.6 ps (175.5 against 180.1 ps).
     - medium
     - No fix yet. The driving-stage delay, which the rule was chosen for, came within 3.6 ps at every corner of both kits. The slew at the receiving pin will be judged by the solver and OpenSTA comparison of section 7 of the architecture and by the timed paths, neither built yet.
     - Not built yet; stands in signoff/pending as ogive:part:pin-capacitance-slew.
   * - H3
     - C13 left out that the load's energy is subtracted on rising outputs only. Read literally, sg13g2 buf_8 (input fall, 0.4851 ns, 691.2 fF) would get 1037.1 fJ against 41.8 fJ, and if the check subtracted the load the same way it could not catch it.
     - medium
     - The sheet now says it, the sweep subtracts only where the output rises, and the power check takes the load's energy from the load capacitance and the output's own swing, a route apart from the sweep's current integral.
     - PowerCheck.SwitchedCapacitorMatchesHandCalculation, whose falling output must give 0 fJ and not minus the load's 16.2 fJ.
   * - H4
     - No check held ``rise_capacitance`` and ``fall_capacitance`` themselves. On sky130 clkinv_8 they are 18.78 and 13.81 fF, and swapped they would still pass signoff's factor of 1.35 against 18.00 fF.
     - medium
     - ``ogive power-check`` compares both edges of every input pin with ngspice's own integral of the pin current between ngspice's own threshold crossings, within 5 % or 0.2 fF.
     - PinCapacitance.MillerChargeOnOneEdgeMatchesHandCalculation (6.333 and 3 fF by both routes), and the ``pin_capacitance`` rows of ``make checks``.
   * - H5
     - The 0.5 fJ floor lets a small cell's energy halve unseen (sg13g2 inv_1, falling output, -0.855 fJ), the middle cell of a table was not defined, and it was not said whether 5 % is of the magnitude of a negative energy.
     - low
     - The floor is the bound of the architecture and stays. The middle cell is interval (n - 2) / 2 of an axis of n points, and 5 % is of the magnitude.
     - PowerBounds.JustInsideAndPast.

8. Findings on the three-state cells
====================================

The changes C15 to C19 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran short ngspice cases of its own on both cells at the fresh corner. C16 held. On sky130 ebufn_4 at 10 ps and 1.5 ns and at 5.7 and 224.9 fF, the enable delay from the held start was within 10.4 ps (2.5 %) of a run in which the cell had been enabled at the opposite level, disabled and then switched, and the output sat within 1 nV of its rail at release. C18 held. Rising and falling ramps in both floating states of each cell gave the largest charge with A high and a rising ramp (6.46 fF on sky130, 5.72 fF on sg13g2), which the greatest over states writes. The Liberty conventions of C15 held. OpenSTA builds a ``positive_unate`` disable arc as 0 to Z from ``cell_rise`` and 1 to Z from ``cell_fall``, and both kits write the enable arc of TE_B as ``negative_unate`` and the disable arc as ``positive_unate``. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - J1
     - The 10 kohm pull of C17 is a heavy load on the stacked pull-ups, so the end point marks where the driver loses to the bench rather than where it releases. Before the edge Z sits at 1.417 V on sky130 and 1.001 V on sg13g2. At the largest slew the released 1 crosses its end level 608 ps (sky130, 1.5 ns) and 783 ps (sg13g2, 2.5 ns) before the input threshold, and the resistor sets the figure: -680, -608, -548, -265 and +72 ps on sky130 at 8, 10, 12, 30 and 100 kohm. The driver's own current, with Z held at VDD / 2 and timed to 10 % of its pre-edge value, gave 35.3, 19.0 and -103.6 ps on sky130 at the smallest, middle and largest slews, near the kit's 41.4, 34.2 and -94.4 ps.
     - high
     - No fix in this issue. The bench is the one the issue names, a pull resistor and a fixed output movement, and its test is the ideal switch opening into the resistor and the load. Every resistor tried moves the slow released 1 far from the kits, because a larger resistor that waits for a deeper turn-off adds a time constant in proportion (241 and 293 ps at 10 ps slew with 100 kohm, in runs of the bench that are not kept). The driver-current definition is to be decided with a signoff run limited to its arcs check.
     - Stands in ``signoff/pending`` as ``ogive:part:disable-definition`` with the figures of this case.
   * - J2
     - The duty stimulus of C19 counts hot-carrier stress on an output NMOS that carries almost no current. On sky130 ebufn_4 driving 0, while the hold keeps Z at VDD, the floating node ``a_393_47#`` sits at 1.11 to 1.14 V, so X3 and its three parallel devices see a gate-source voltage of 0.661 to 0.743 V against a threshold of 0.692 V. X3's duty is 0.116, of which 0.086 falls in the disabled half, and a change of the threshold by 20 mV gives 0.076 or 0.256.
     - medium
     - No fix in this issue. The binary test of the duty rule applies to every cell, and a current floor for hot-carrier stress changes the aged corners of the whole sample.
     - Stands in ``signoff/pending`` as ``ogive:part:duty-floating-node``.
   * - J3
     - The sg13g2 ebufn_2 disable group of the kit carries two load axes, 5.50 to 604.5 fF for ``cell_rise`` and 8.40 to 607.4 fF for ``cell_fall``, so the least load of the arc's grid is not one value.
     - low
     - None. The written disable tables are flat in load and share the grid of the first kit table, so both edges are run at 5.50 fF. A load 2.9 fF larger would add under 4 ps of the pull's time constant to the released 1.
     - The disable rows of ``ogive ccs-points`` on sg13g2 ebufn_2.

9. Findings on the flip-flops
=============================

The changes C20 to C24 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran short ngspice cases of its own on sky130_fd_sc_hd__dfxtp_1 and sg13g2_dfrbp_1, fresh and with a 50 mV shift on every device. C21 held. Against a settled reference with the edge at 20 ns and no hold element, the delay of the held start stayed within 0.45 % and the internal energy within 1.7 % or 0.36 fJ, at the extreme slews and loads of both kits, on the clock arc and on every clear state. The state that the preload can't reach (CLK = 1 with D = 0 and Q = 1) gave a clear delay of 227.55 ps against 227.53 ps for the reachable CLK = 1 with D = 1, so no slower side state is hidden. Every scanned constraint point had a single pass and fail boundary (all 36 sky130 kit points and 8 sg13g2 points, recovery and removal among them), and the bracket rules of C23 held with a near-zero estimate. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - K1
     - C20 stops sky130_fd_sc_hd__sdfxtp_1, which the specification names, because its ``next_state`` is ``(D&!SCE) | (SCD&SCE)``, three pins that no single ``ff`` attribute names. SCD and SCE would get no setup or hold either.
     - high
     - No fix in this issue, which builds dfxtp_1 and dfrbp_1. The search is to read ``next_state`` as a function and give each pin it names its side states and its own setup and hold with ``when``.
     - Stands in ``signoff/pending`` as ``ogive:part:cell:sky130_fd_sc_hd__sdfxtp_1``.
   * - K2
     - The constraint searches break the CI budget. One full-range search cost 9.06 s on sky130 dfxtp_1 and 13.2 s on sg13g2 dfrbp_1 at the kit's middle load, an aged one 6.1 s and 8.4 to 11.6 s, so the 36 and 96 searches of each corner came to about 4,100 core-seconds before any refinement, check or model load.
     - high
     - sg13g2_dfrbp_1 is characterised in the full library and not in the CI sample (C25), where its fresh sweep alone took 2,373 core-seconds in a run at commit 60eb728. The maximum step of a constraint run is a twenty-fifth of the clock-to-output delay, and the preload is one delay unit high and one or two low.
     - The stage times of ``.ci/run`` on two cores; ``ogive:part:cell:sg13g2_dfrbp_1`` in ``signoff/pending``.
   * - K3
     - C20 reads the outputs at fixed times and names no slew or load. At the sg13g2 middle point (0.3294 ns, 64.8 fF) fresh dfrbp_1 has Q at 0.829 VDD 0.9 ns after the clock edge starts, and 0.720 VDD with 50 mV on every device, so the cell would stop.
     - medium
     - The search drives every output into 1 fF and every input with 20 ps ramps, which C20 now states. The reviewer's sg13g2 case at the smallest point passed.
     - ``RegisterSearch.IdealFlopGivesItsArcsFromTransients`` and the search of both cells in the flow.
   * - K4
     - Minimum pulse width is undefined. Under the setup criteria the clock-high width came out 41 to 92 % below the kits' on sky130, because the passing pulses are triangles that peak at 0.54 VDD.
     - medium
     - Fixed by C31, which takes the reviewer's definition: the least width whose pulse reaches full swing and meets the clock-to-output rule.
     - ``ConstraintPulse.PulseFlopMatchesHandCalculation``; ``ogive constraint-check`` and signoff's pulse items at every corner of the sky130 sample.
   * - K5
     - A constraint near zero can't show a 30 % shortfall. sg13g2 dfrbp_1 ``hold_rising`` at data 0.0186 ns and clock 0.51636 ns passes at -1.40 ps and fails at -1.45 ps, so the 0.5 ps search returns -1.0 ps and 30 % short still passes. At four sky130 points the cell still stores the right value 30 % short, with a push-out of 11 to 22 %.
     - low
     - None. The issue sets the 0.5 ps interval, and the criterion is the push-out of C23, under which a point 30 % short of a positive constraint is disturbed.
     - signoff's constraint items on sky130_fd_sc_hd__dfxtp_1 at every corner.
   * - K6
     - C22 defers the two-piece receiver capacitance of D and CLK. sg13g2 D takes 1.27 and 2.15 fF rising and 1.33 and 2.01 fF falling against a settled 1.72 fF, so one value misstates half the swing by up to 41 %.
     - low
     - No fix in this issue. The bench of C22 already integrates between the thresholds, so the pin tables are its slew sweep.
     - Stands in ``signoff/pending`` as ``ogive:part:register-pin-receiver``.
   * - K7
     - One deck per cell and corner loses every search when one transient aborts. A single transient stopping at 10.95 ns with a 4 ps step always ends with "Timestep too small" at its stop time.
     - low
     - Every edge and delay of a constraint run lies on a 10 fs grid and its step is scaled off the decimal grid, as in the arc sweep. A deck that still fails stops the cell, which then stands in the pending list.
     - The constraint decks of the sample at every corner.

10. Findings on the revised flip-flop sweep
===========================================

C21 was changed after section 9, so that a preload runs once for each deck and state and every point starts from holds on every internal net, and C24 and C25 were written. A second reviewer with only the specification, the architecture and the sheet of changes reviewed these three with short ngspice runs of its own. The 1 S holds cost nothing in run time (one sg13g2 point took 1.93 s against 1.89 s), and the receiver charge after release moved by 0.3 % or less. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - L1
     - A net read 559 ps into the preload is not settled, and the holds freeze the error. sky130 dfxtp_1's master node ``a_466_413#`` read 1.506 V against 1.800 V settled with the data at 0, and only settled by 1 ns. Against one continuous run with the edge at 20 ns, a held point's supply energy was off by +4.2 % on sky130 fresh and by +9.3 % on sg13g2 with 100 mV on every device, its delay by up to 3.1 ps.
     - high
     - Fixed. The preload now pulses the clock from 0.1 to 2.1 ns, moves the data at 1.6 ns and reads every net at 4.999 and 4.499 ns, and a difference of more than 1 % of the supply stops the cell (1 mV stopped dfxtp_1 on a floating node that drifts by leakage, 7.5 mV over the last 0.5 ns at 2.18 V). The power check loads its state with the same sequence before every point. The preload unit of a constraint run (clock-to-output delay plus output transition) was not lengthened, and whether its master settles at the aged corners was not measured.
     - The preload check in every sweep deck; ``ogive power-check`` at every corner.
   * - L2
     - With sg13g2_dfrbp_1 out of the sample (C25), the sg13g2 sample has no flip-flop. ``synth; dfflibmap`` on a library of INV, BUF and NAND2 stops with "D flip-flops are not supported", so the Yosys mapping and the sg13g2 sample path of sections 8 and 9 can't run, and no landing runs the clear and preset search, recovery, removal or a PSP flip-flop in CI.
     - high
     - No fix in this issue. The mapping and the paths are not built yet, and their pending rows now name this. A cheaper sg13g2 flip-flop sweep (one run giving Q and Q_N, which moved Q by 0.86 % at 300 fF in the reviewer's run, or a Q-only cell) is to be timed on two cores. The clear search is covered by a unit test on the switch flip-flop.
     - ``ogive:part:cell:sg13g2_dfrbp_1``, ``ogive:part:yosys`` and ``ogive:part:paths`` in ``signoff/pending``; ``RegisterSearch.IdealFlopGivesItsArcsFromTransients``.
   * - L3
     - The duty window of a clear or preset arc depends on where the asserted half-period sits against the clock. On sg13g2 dfrbp_1 at 2 ns, Q is low for 0.61 of the window when the reset covers a rising clock edge and for 0.86 when it covers a falling one, and the largest duty over arcs then follows that choice.
     - medium
     - No fix in this issue. The bench asserts the pin at a quarter of the period when the state has the clock low and at half of it when high, which fixes the phase but is not yet held by a test against a shifted phase.
     - Stands in ``signoff/pending`` as ``ogive:part:duty-clear-phase``.

11. Findings on the own-check verdicts
======================================

C26 was reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran one OpenSTA probe of its own. A ``setup_rising`` group with only its ``fall_constraint`` read with no warning, ``report_checks`` through rising data said "No paths found", and ``check_setup`` did not list the pin, so a left-out table leaves that data edge unconstrained in OpenSTA. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - M1
     - A row ``ogive:miss:CORNER:ITEM`` could waive an accuracy gate (a timed path, a solver net, a CCS charge or receiver capacitance) or a constraint table whose ``left_out`` entry is missing or misspelt, and the failing data would stay in the library.
     - high
     - Fixed in part. Only leakage, energy and pin capacitance items may stand as listed misses, and a row naming any other kind counts as a miss. A row is not yet tied to the absence of its item from the merged library.
     - ``ListedMisses.ListedMissPassesAndListedPassFails``; check-summary in ``make checks``.
   * - M2
     - A check whose direct run fails, or whose command stops part way, leaves items unwritten, and the summary sees only the items present.
     - high
     - A failed run is an error in every check command, which then writes no file, and the summary fails on a missing file. A list of expected items per check is not built.
     - The check commands' runner; ``make checks``.
   * - M3
     - ``left_out`` names no corner, so a table that misses at one corner is taken out of every corner, where OpenSTA then treats that data edge as unconstrained.
     - high
     - None in this issue. The two tables left out on sky130 dfxtp_1 miss at every corner where the check ran (hold at all three, setup at fresh), and their rows say so. The unconstrained falling data edge is the cost of leaving them out, and it is named in ``signoff/pending``.
     - The ``left_out`` lists of both kit files, which are empty since C30 split the first grid cell at its geometric midpoints; ``LeaveOut.FallTableOfOneConstraintDropped``.
   * - M4
     - A row for a left-out table can never go stale, because the table is no longer checked.
     - medium
     - None in this issue. Characterising a left-out table into a fragment that is checked but not merged is the fix.
     - Named in the closing note of this work.
   * - M5
     - A ``left_out`` key names no pin, so on a cell with constraints on several pins one entry removes every one of them.
     - medium
     - None in this issue. Both sample cells with constraints have them on one data pin and one asynchronous pin of different types.
     - ``LeaveOut.FallTableOfOneConstraintDropped``.
   * - M6
     - Item names that change between runs leave rows that match nothing.
     - medium
     - Items are built from names and index values in picoseconds and femtofarads, and a listed item within its bound counts as a miss. A row whose item is absent is not yet flagged.
     - ``ListedMisses.RowsOfOneCornerOnly``.
   * - M7
     - A fault could count as caught by a check that can't read its input rather than by a value.
     - low
     - None. The CCS fault's command prints a count of vectors and misses, which signoff matches as its ``says`` line, so a crash does not print it.
     - The ``ccs_time_axis_moved`` fault in ``signoff/sky130hd_sample.toml``.

12. Findings on the grid rule and the outputs not measured
==========================================================

C27 and C28 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes. It ran sg13g2_dfrbp_1 ``CLK`` to ``Q`` at 625 points of the fresh kit grid (every interval cut into quarters) and at 289 points with an assumed shift, replayed both centre rules over three rounds and ten added points an axis, and ran the other output of dfrbp_1 and of sky130_fd_sc_hd__fa_1 at five loads. The rule of C27 gave a 9 by 9 grid where splitting both axes gave 17 by 13, with the same worst error over all 625 points (1.94 %, the second receiver piece), and no cell centre of the aged run missed. A pure twist of the table is held exactly by bilinear interpolation, so the branch that splits both axes is reached by curvature inside the cell, and the wording of C27 was changed to say so. The fault it showed is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - N1
     - The 1 fF on the output that a point does not measure is charged from the supply, and the internal energy subtracted only the measured output's load. On dfrbp_1 with ``CLK`` rising and D low (``Q`` falls, ``Q_N`` rises) at 0.3294 ns and 64.8 fF, the internal energy was 28.19 fJ with ``Q_N`` at 1 fF against 26.72 fJ with it unloaded (+5.5 %). On fa_1 with A rising (B high, CIN low) it was +36 %.
     - medium
     - Every output's load is reached through its own 0 V source, and the energy subtracts VDD times the charge into every other output that rises. The power check loads the other outputs as the sweep does and subtracts VDD times 1 fF times their own swing where they rise.
     - ``TwoOutputs.OtherOutputLoadLeavesTheEnergy`` (both routes within 0.3 fJ of zero, where the other load's 3.24 fJ would show); the power check of every multi-output cell.

13. Findings on the prepared start of enable points
===================================================

C29 was reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran its own decks on sg13g2_ebufn_2 and sky130_fd_sc_hd__ebufn_4. The hold of a prepared point gave the delay of a plain transient of the same history within 0.01 ps at all 32 points it ran. The prepared start lowered the internal energy of the enable arcs by 0.50 to 0.55 fJ on sg13g2 (16 to 26 fJ) and 0.73 to 0.77 fJ on sky130 (39 to 42 fJ) against the operating point, and on sky130_fd_sc_hd__ebufn_4 every start lay within 1.7 % of the operating point. Every three-state cell of both kits has one data pin and both driven levels, which was read from the kit Liberty and not run. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - P1
     - The enable delay depends on how long the driver was disabled, by more than the bound. sg13g2_ebufn_2 at the fresh corner, TE_B falling with a 2507 ps slew into 5.5 fF, gives -61.4 ps after a 5 ns wait, -53.5 ps after 100 ns, -48.5 ps after 1 us and -47.7 ps from the operating point, where the bound is 3.07 ps. At 1963 ps and 9.79 fF the waits of 1.5 ns to 1 us give 90.6 to 100.2 ps, not the 1.7 % spread that C29 first claimed from runs in which the output floated.
     - high
     - Not fixed. The reviewer proposed taking the history from signoff's own enable deck, which the project may not copy, because signoff is the independent reference. The history of C29 (data moved 5 ns before the enable) is kept and stated, the wrong claim was removed from C29 and the method sheet, and the open choice stands in ``signoff/pending`` as ``ogive:part:enable-history``.
     - signoff's arcs check of the enable tables at every corner of both samples; ``SweepKitRun.Sg13g2EnableFromATransientHistory``.
   * - P2
     - The reading of each node 0.5 ns apart within 1 % of the supply passes a node decaying below threshold wherever it stands (``net2`` moved 3.4 mV against a 12 mV limit and still fell from 0.355 V to 0.242 V by 200 ns).
     - medium
     - The claim that the prepared state is settled was removed. The reading is kept as a guard against a node still switching, and the state is described as the one 5 ns after the data moved.
     - The preload checks of ``ogive char``.
   * - P3
     - The first receiver piece of TE_B falling at the kit's middle point differs by 0.40 fF (A low) between the prepared start and the operating point, beyond the 0.27 fF bound of the pin capacitance check, which started from its own operating point.
     - medium
     - The power check runs the same preload before every enable point, and both the sweep and the check take the pin's figure from the first state of the arc that has the edge.
     - ``ogive power-check`` on both samples at every corner (TE_B of sg13g2_ebufn_2 within 0.03 fF in the sample run of this work).

14. Findings on the constraint grids and the pulse widths
=========================================================

C30 and C31 were reviewed by a reviewer who had only the specification, the architecture and the sheet of changes, and who ran its own decks on sky130_fd_sc_hd__dfxtp_1 fresh and with 50 mV on every device, with Q into 1.31 fF. The full-swing width of C31 is right for the kit's ramp (slew/0.6, which the kit's own tables write at 0.5 and 1.5 ns). The two-part criterion gave one pass and fail boundary in width in all 40 width sweeps (five slews, both pulses, both stored levels, both corners). At 0.01 ns the boundaries were 0.098 ns for the high pulse and 0.128 ns for the low one. Moving the data 70 ps, 300 ps or 1 ns before the falling edge of a low pulse gave the same boundary. On the round-2 grid of C30, every point of the own check passed (worst 3.13 ps, 0.8 %), and no geometric midpoint passed where an arithmetic one then missed. sg13g2_dfrbp_1, its clear pulse and the third round of C30 on setup and hold were not run. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - Q1
     - Where the full-swing width sets an entry, the cell still works 30 % short of it. At 0.255, 0.5 and 1.5 ns the cell's own boundary lies far below the floor (high pulse at most 0.186, 0.233 and 0.149 ns, low pulse at most 0.364, 0.711 and 0.291 ns), so C31 writes the floor (0.425, 0.8333 and 2.5 ns). At 70 % of it the clipped clock still peaks at 1.53 V, or dips to 0.27 V, and dfxtp_1 stores both levels with the long-pulse clock-to-output delay or up to 5 % less.
     - high
     - The floor is kept, because a pulse that never reaches its rail is no pulse that a timing tool may pass (finding K4), and the kits' own tables hold the same floor. C31 now says that such entries are not disturbed 30 % short.
     - signoff's pulse items at the first grid point of every corner of the sky130 sample, which find dfxtp_1 working 5 % above each written width and disturbed 30 % short of it (fresh high pulse: 96.67 ps written, works at 101.7 ps, disturbed at 67.67 ps).
   * - Q2
     - Ageing does not show in entries that the floor sets. At 0.5 ns the low pulse's own boundary moved from (0.291, 0.364] to (0.364, 0.455] ns with 50 mV, while the written width stays 0.8333 ns at both corners, and the own check at 1.0 ns holds the floor against itself.
     - medium
     - None. The written width is the binding one, so no timing figure moves where the floor sets it. The own check now also runs the middle of every interval, which takes in the entries that the cell's own width sets.
     - ``ogive constraint-check`` at every corner of the sample.
   * - Q3
     - Three rounds leave the kink where the cell's own width meets the floor inside one interval. On the low pulse the interval 0.0707 to 0.1153 ns holds the corner at about 0.092 ns, where the table reads 0.1649 ns against 0.1533 ns direct (7.6 %), and the own check at 0.01, 0.04 and 1.0 ns does not see it.
     - medium
     - A pulse-width table refines for up to ten rounds and ten points, until no midpoint misses, and the own check runs the middle of every interval of it.
     - ``ogive constraint-check`` at every corner of the sample; ``ConstraintCheck.PulseTableOfOneAxis``.
   * - Q4
     - The cost of C30 and the choice under its cap. On setup and hold ``fall_constraint`` round 2 left 9 by 7 points and round 3 would run 158 searches a table, about ten times the 105 core-seconds of C23, and round 3 could ask for eight clock slews where the cap left four without saying which to keep.
     - medium
     - A two-axis table gains at most six points an axis, which two full rounds spend, and where an axis has fewer points left than missed intervals the largest misses are split. The misses that a third round found at the 9 by 9 grid of the sample stand in ``signoff/pending``.
     - ``ConstraintGrid.GeometricMidpoints`` (largest miss first, in both orders); the stage times of ``.ci/run``.
