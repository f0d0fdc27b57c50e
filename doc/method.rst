=========================
ogive-drift method sheet
=========================

1. Design
=========

ogive-drift writes Liberty for standard cells from its own ngspice runs. For every cell of a kit the flow reads the kit subcircuit, finds the cell's arcs by simulation, sweeps every arc over an index grid and writes one Liberty fragment per cell and corner. Make merges the kit header and the fragments into one library per corner under ``build/KIT/CORNER/``. The command ``signoff`` then reads the libraries and simulates them again. Its kit-median bound is the median error of every delay and transition entry of a corner against the kit's tables (11.6 % over 3,992 entries of the sky130_fd_sc_hd fresh sample, in signoff's reference listing ``models/reference.fresh.csv`` of the run by ``.ci/run`` at commit 5db603b). The kit's netlists hold no layout parasitics, and single tables can lie much further from the kit's than the median: in that listing the fresh clock-to-output delays of sky130_fd_sc_hd__dfxtp_1 are a median 28.4 % (``cell_rise``) and 37.9 % (``cell_fall``) faster than the kit's, at worst 45.2 % and 49.5 %, while signoff's own ngspice runs of the kit's netlist in the same run meet the written CLK to Q tables within 1.0 % (234.0 ps against 236.3 ps at worst, off the grid).

The flow of one kit is listed below in the order in which files are made.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Writes
   * - 1 header
     - ``ogive header``
     - ``build/KIT/CORNER/parts/header.lib``
   * - 2 netlist
     - ``ogive shift``
     - ``build/KIT/CORNER/netlist/CELL.sp``
   * - 3 arcs
     - ``ogive arcs``
     - ``build/KIT/arcs/CELL.toml``
   * - 4 characterise
     - ``ogive char``
     - ``build/KIT/CORNER/cells/CELL.lib`` and ``CELL.tmpl``
   * - 5 merge
     - make (``cat``)
     - ``build/KIT/CORNER/LIBNAME__CORNER.lib``

At the fresh corner ``ogive shift`` copies the kit subcircuit unchanged, and both characterisation and signoff simulate that file.

2. Kit header
=============

Units, delay and slew thresholds, ``slew_derate_from_library``, the ``nom_*`` items, operating conditions, ``voltage_map``, the driver waveform and the kit templates are copied from the kit Liberty named in ``kits/KIT/kit.toml``. No such item has a default, so a missing or garbled one stops the flow with its name. The library name gains the corner (``sky130_fd_sc_hd__tt_025C_1v80__fresh``). sg13g2_stdcell ships no ``voltage_map``, so one is made from the supply ports at ``nom_voltage`` and 0 V.

3. Arcs
=======

Every input vector is solved twice at DC with each output pulled through 100 kohm to ground and then to VDD. An output near the same rail in both solutions is driven at that level. An output that follows the pull is high impedance. Any other level stops the cell. The truth table is compared with the kit's ``function`` and ``three_state`` statements, and a disagreement stops the cell.

For each input and output pair, every assignment of the other inputs under which the output follows the input is a side state. Its sense gives ``timing_sense`` and the assignment gives ``when`` and ``sdf_cond``. Supply ports are classified from the devices that touch them: a channel terminal of PMOS devices is ``primary_power``, of NMOS devices ``primary_ground``, and a port that only reaches PMOS or NMOS bodies is ``nwell`` or ``pwell``.

4. Arc sweep
============

All points of a cell share one deck per refinement round, so the models are loaded once per round. The input edge follows the kit's ``normalized_driver_waveform`` for the slew at hand, or a straight ramp whose time between the slew thresholds equals the index value where the kit ships none.

Two probes are run once for every arc, side state, input edge and load of a cell and corner, at the smallest and the largest slew of the arc's grid, and later rounds reuse them. Each probe stops where the output crosses 2 % of its final rail once the input has crossed its delay threshold (ngspice ``stop when v(a) > level when v(y) < level``). A probe whose output never settles ends at 30 ns and fails its measure, so the cell fails. From the two probes the flow keeps the longer time from the end of the input edge to settling, and the output transition of the fast probe.

In a cell with more than one output, every output other than the one measured drives 1 fF in every probe and point, the load of the preload and of the vector search. ``TwoOutputs.OtherOutputDrivesItsFixedLoad`` runs a point of the second output of ``tests/cases/outputs/two_outputs.sp``, which sits behind the first, right after a point of the first at 50 fF, and must give the delay of the same point run alone. The supply also charges the fixed load of every other output that rises, which is no internal energy of the arc, so the internal energy subtracts VDD times ngspice's integral of that load's current where it is positive, and the power check subtracts VDD times 1 fF times that output's own swing. ``TwoOutputs.OtherOutputLoadLeavesTheEnergy`` runs ``tests/cases/outputs/two_switched.sp``, whose two outputs switch to VDD together with no internal node, so both routes must give zero within 0.3 fJ where 1 fF times VDD squared is 3.24 fJ.

The run time and the maximum step of each point are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - Reason
   * - stop time
     - input edge, plus 50 ps, plus 1.5 times the longer settling time after the input edge of the two probes
     - The output has moved further by the end of a slower input edge, so the settling time after the edge is longest at one of the two ends of the slew axis.
   * - maximum step
     - a twenty-fifth of the output transition (between the slew thresholds, not derated) at the nearest smaller slew of the same load already run, or of the fast probe at the smallest slew, within 0.1 ps and 20 ps
     - The output transition grows with the input slew, so the neighbour never gives a coarser step than the point itself would.
   * - order
     - by rising slew at each load
     - Each point then has a neighbour at a smaller slew in the same deck.
   * - step scale
     - every maximum step times 0.98713
     - With round steps (2 ps, 0.62 ps) ngspice-45 stopped with "timestep too small" at the stop time of about one run in 300, in the sample flows run while the sweep was first built (their decks are not kept).
   * - stored plots
     - ``destroy all`` after the measures of every run
     - ngspice slows down as stored plots accumulate over a long deck.

The rule is proven by the GoogleTest cases ``SweepKitRun.Sky130QuarterStepAgrees`` and ``SweepKitRun.Sg13g2QuarterStepAgrees``. Each takes the arc of the kit's sample with the widest slew range (and of those the largest load), runs its slowest and fastest grid points on both edges, and runs them again at a quarter of the maximum step. Delay and transition must agree within 0.2 %. Run on the earlier rule, a step of a fiftieth of the fast probe's settling time, the same test missed by 0.37 % in transition at the fastest point of sg13g2_buf_8 (A to X rise, 18.6 ps and 1 fF).

``reltol`` is set to 1e-4. Delay is measured from the input to the output delay threshold, and transition between the slew thresholds divided by ``slew_derate_from_library``.

5. Grid
=======

The grid of each arc starts from the kit's own indices for that cell and arc. Each interval of either axis is tested at its midpoint against a direct run, at every point of the other axis, for delay and transition of both edges and every side state, and for both receiver pieces within 2.5 % or 0.1 fF. The centre of every grid cell is tested against the mean of its four corners, because the errors of the two axes add there. An interval whose interpolation misses by more than 2.5 % or 1 ps is split at its midpoint. A cell whose centre misses is split on the axis that explains the miss. For each axis the midpoints of the cell's interval on its two edges give the largest error of any quantity over its bound, and the axis with the larger error is split. Both axes are split where the errors are equal, where neither reaches half of its bound, because the miss then comes from curvature inside the cell that neither edge shows, and where no edge midpoint was run, as at an aged corner. Splitting both axes on every centre miss split every interval of sg13g2_dfrbp_1 in its first round, where the line midpoints missed in one load interval and two slew intervals, and its second round held 3148 points against 568 with the present rule (runs of this work at commit 2241729 with the rule applied, not kept). Refinement stops after three rounds or ten added points on an axis. The budget was six points until the receiver pieces joined the tests. In a sample run made then, which is not kept, six left the first load interval of sg13g2 inv_1 and nand2_1 (1 to 6.6 fF) unsplit and their cell centres up to 0.36 fF off. Every kit point stays in the grid. The aged corners take the refined grid of the fresh corner of the same cell and test each of its cell centres once. Each table names a template of its own size (``ogive_delay_11x13``), and make merges the one-line templates of all cells.

6. Side states, capacitance, power and leakage
==============================================

Side states whose delay and transition tables lie within 1 % or 0.5 ps of each other form one group. Where an arc has more than one group, each group gets a conditional arc with the greatest entries of its states, and every arc also gets an unconditional one with the greatest entries over all states.

``rise_capacitance`` and ``fall_capacitance`` are the charge that the pin takes while its input edge moves from its first slew threshold to its delay threshold, over the voltage of that step, at the kit's middle slew and load of the first arc of the pin. This is the first receiver piece of that point, and it is what a driver must deliver before its delay is measured. The charge over the whole swing depends only on the end states, so it gives both edges one figure and loses the Miller charge of each edge, but it is the charge that a power estimate needs, so ``capacitance`` is that charge over VDD, the mean of the two edges' runs. The GoogleTest case ``PinCapacitance.MillerChargeOnOneEdgeMatchesHandCalculation`` runs ``tests/cases/miller/miller_gate.sp``, a 2 fF gate capacitance and a 1 fF Miller capacitance to a node that steps at 35 % of VDD, and must give 6.333 fF for a rising and 3 fF for a falling input.

The rule was chosen by a two-stage case of each kit (``make two-stage``, inv_1 driving clkinv_8 or buf_8 through 5 fF with 20 fF beyond), whose driving-stage delay OpenSTA (``dmp_ceff_elmore``) and ngspice give at every corner. The errors of the fresh corner are listed below for the three rules that were run on the sample: the committed libraries of commit 75062ce, a sample build with the whole-window rule that is not kept, and the committed libraries that carry the present rule. With it the error stays within 3.6 ps (2.1 %) at every corner of both kits. The timed paths of section 11 held the rule over whole paths against the other two definitions.

.. list-table::
   :header-rows: 1

   * - Rule for the receiving pin
     - sky130 input rise
     - sky130 input fall
     - sg13g2 input rise
     - sg13g2 input fall
   * - charge over the whole swing
     - +15.8 ps
     - -8.4 ps
     - +6.4 ps
     - +7.1 ps
   * - charge over the whole slew window
     - +9.9 ps
     - -9.3 ps
     - +9.0 ps
     - +11.4 ps
   * - first slew threshold to delay threshold
     - +2.3 ps
     - -2.6 ps
     - +1.5 ps
     - +1.7 ps

Internal energy is the charge drawn from the power supplies over the run times VDD, less the leakage of the final state over the run, and less VDD times the charge that ngspice integrates into the load where the output rises. C times VDD squared is not used, because a run that ends after settling leaves the load a few millivolts short of the rail. Leakage is VDD times the power supply current in every input state, and ``cell_leakage_power`` is the mean over states. The supply current carries the current of ngspice's gmin conductances, which is nearly linear in gmin, so each state is solved at 1e-15 S and at 5e-16 S and the leakage is 2 F(g/2) - F(g). At ngspice's default of 1e-12 S the gmin at the inner node of a transistor stack moves that node, and sky130 nand2_1 with both inputs low came out 0.078 pW against 0.059 pW at 1e-16 S in the power check of the sample, so the smaller gmin is used. For sky130_fd_sc_hd__inv_1 with A low the sample library of the ``make bench`` run at commit da043b4 holds 0.222 pW, where the committed sample before it, solved at the default gmin alone, held 3.462 pW. The GoogleTest cases ``SweepKitRun.Sky130LeakageWithoutGmin`` and ``SweepKitRun.Sg13g2LeakageWithoutGmin`` compare both states of inv_1 of each kit with an operating point of their own at 1e-16 S, within 2 %.

``ogive power-check`` holds both figures to a second simulation in a deck of its own (``decks/power_check.sp``), which shares neither the stop rule nor a cache entry with the sweep. The energy points, the pin edges and the leakage states of a cell and corner share that deck and one model load. The checks are listed in the table below, and ``make checks`` prints the worst item of each kit and corner and fails on every miss.

.. list-table::
   :header-rows: 1

   * - Figure
     - Points
     - Second simulation
     - Bound
   * - internal energy
     - each arc and output edge at the centre of the middle cell of its written power table (interval (n - 2) / 2 of an axis of n points), interpolated bilinearly, against the greatest over every state that gives the edge
     - one transient that runs 20 ns past the input edge with a step of at most 2 ps, whose output must end within 0.2 % of the supply of its rail, less the leakage of the final state at a gmin of 1e-16 S and, on a rising output, less VDD times the load capacitance times the output's own swing
     - 5 % of its magnitude or 0.5 fJ
   * - ``rise_capacitance``, ``fall_capacitance``
     - every input pin at the kit's middle slew and load
     - ngspice's integral of the pin's source current between ngspice's own crossings of the first slew threshold and the delay threshold
     - 5 % or 0.2 fF
   * - ``capacitance``
     - every input pin at the kit's middle slew and load, both edges
     - ngspice's integral of the pin's source current over the settled run, over VDD, the mean of both edges
     - 5 % or 0.2 fF
   * - leakage
     - every input state of the written ``leakage_power``
     - an operating point at a gmin of 1e-16 S
     - 2 %

signoff compares pin capacitance as the charge over the swing within a factor of 1.35, which the first piece of sg13g2 inv_1 falling misses (1.36 to 1.37), so the sample configurations declare pin capacitance as ``differs`` and signoff prints it without a comparison. The checks of this table stand in for it. The GoogleTest case ``PowerCheck.SwitchedCapacitorMatchesHandCalculation`` runs the second simulation on ``tests/cases/power/switched_cap.sp``, where a rising input charges a 10 fF node from 1.8 V (32.4 fJ) and a falling one draws nothing, and whose leakage is 6.48 pW in both states. A written cell without its internal power or without a leakage state fails the check.

7. Runs
=======

Each ngspice run is a separate process with one thread, in the worker's own folder under ``build/run/``. Every run, from the cache or not, adds a line to ``build/KIT/runs.csv`` with its command, corner and cell, its transients, its model load, the user and system time and peak memory of the ngspice process (from ``wait4``), and whether it came from the cache. A run fails when ngspice exits non-zero, prints an error, reports a failed measure or gives a value that is not finite, and a failed run gives no value. Runs are cached under ``build/cache/`` by a SHA-256 key over the deck, the content of every included file, the model files and ``.spiceinit``, and the ngspice version.

8. CCS data
===========

Every point of the arc sweep also gives the CCS data of its own transient. The load capacitor is reached through a 0 V source (``Vload_Y``), whose current is the output current. ngspice writes it with ``wrdata`` at its own time points, together with the related pin's voltage and the current of its source. Before the run enters the cache, each load current is cut to where it carries at least 0.2 % of its peak, with one more raw sample at each end, and reduced to 40 samples. The reduction first removes the samples of least area change down to 300, then picks the 40 by dynamic programming, with the least summed error of their segments. A segment's error is the largest gap between its chord's running charge and the raw one at the samples it spans, which is the output voltage error on the load, plus its net area error. The net area alone cancels across the S-shaped front of a pulse, and with it as the measure one chord spanned the whole front of sky130 ebufn_4 A to Z, so that the written vector's 20 to 80 % time was 73 ps against ngspice's 46 ps at age1y (53 ps and 15.7 fF, in the committed sample libraries of commit 5916a54, read against direct ngspice runs of a probe made for this work and not kept). OpenSTA ``ccs_ceff`` takes the driver's slew from those crossings, and on the timed path of section 11 that slew came out 20 to 57 % slow. Where the chosen samples can't meet the limits below, the net area alone chooses them. ``SweepKitRun.Sky130VectorKeepsTheSlewOfItsRun`` holds the 20 to 80 % time of the running charge of one ebufn_4 vector to its raw run within 5 % or 2 ps (62.5 ps against 45.4 ps with the area measure, in a run of the test on the code of commit 5916a54). Both ends, the peak and the two raw samples around the raw half-charge time are always kept. Samples then move between raw samples, or slide along the raw piecewise-linear waveform, until the charge lies within 0.5 % and the half-charge time within 0.1 ps of the raw waveform's, or the cell fails. The cache thus holds written figures, never raw waveforms.

The CCS items of each timing group are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Definition
   * - ``output_current_rise``, ``output_current_fall``
     - one ``vector`` per slew and load of the arc's grid, by output edge, in the library's current unit (positive into the load), times from the start of the input edge
   * - ``reference_time``
     - the time at which the input edge crosses its delay threshold, on the same axis
   * - ``receiver_capacitance1_rise`` and ``_fall``
     - charge into the related pin from its first slew threshold to its delay threshold, over that voltage step, by the related pin's edge
   * - ``receiver_capacitance2_rise`` and ``_fall``
     - the same from the delay threshold to the last slew threshold
   * - template
     - ``output_current_template`` with ``input_net_transition``, ``total_output_net_capacitance`` and ``time``; receiver tables share the delay template of their arc

The receiver pieces are indexed by the related pin's slew and the output load, because the Miller charge of the pin depends on the cell's own load. They come from the pin's own voltage and current waveforms, in the time order of the edge, so piece 1 of a falling input spans 80 % to 50 % on a 20, 50 and 80 % kit. In a conditional group each table entry is the greatest over its states, and each vector is that of the state with the greatest delay at that entry.

The input edge carries a corner at each slew and delay threshold crossing. This leaves the waveform unchanged but puts an ngspice time point on every crossing, so the receiver pieces do not depend on the step (clkinv_8 at 1.38 pF, where the step is 20 ps, was 5 % off without them). sky130 names no supply VDD, so the header adds ``voltage_map (VDD, 1.8)``, which OpenSTA's ``ccs_ceff`` and ``prima`` need.

The checks below hold the CCS data to the specification's bounds, and every miss fails CI. Their results go to ``build/KIT/checks/``, and ``make checks`` prints the worst item of each kind for every kit and corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Points
     - Compared with
     - Bound
   * - ``ogive ccs-check``, charge
     - every vector, read back from the merged library
     - ngspice's integral of the load current over the same run (``meas integ``)
     - 3 % or 1 fC
   * - ``ogive ccs-check``, half-charge time
     - every vector, read back from the merged library
     - ngspice's time at which the running integral (``integ()``) reaches half of the total (``meas when``)
     - half the raw step at that time plus 0.1 ps
   * - ``ogive ccs-check``, sign and units
     - every vector
     - its load times VDD, positive on a rising output
     - 3 % or 1 fC
   * - ``ogive ccs-points``, step
     - each arc and input edge at its slowest and fastest grid point, its fastest slew at the largest load and the centre of its last grid cell
     - a run at a quarter of the step, a second part of the same deck with its own probes (charge, half-charge time and both receiver pieces)
     - as above, and 5 % or 0.2 fF for the pieces
   * - ``ogive ccs-points``, receiver
     - both pieces, both edges, at the centre of the last grid cell (off the grid in both axes and in the last interval), interpolated from the written table
     - the direct run at that slew and load
     - 5 % or 0.2 fF
   * - ``ogive char``, receiver at cell centres
     - both pieces, both edges, at every grid-cell centre that refinement ran
     - the mean of the cell's four corners, which is the bilinear interpolation there
     - 5 % or 0.2 fF

The half-charge time of a written vector and of ngspice are both taken with the running charge linear between samples. The check is tested against a hand calculation on a triangle (``CcsVectorCheck.HandCalculatedTriangle``), and the charge of one sky130 inv_1 vector at 50 fF against C times VDD, positive on the rising output (``SweepKitRun.Sky130InverterChargeIsLoadTimesSupply``). The time axis of a written vector moved by one sample against its values is planted by signoff as the fault ``ccs_time_axis_moved``, which ``tests/faults/ccs_one_vector.sh`` catches on the half-charge time of one inv_1 vector.

``sta/ccs_dcalc.tcl`` shows on one net (``sta/ccs_net.v``, inv_1 driving clkinv_8 through the RC ladder of ``sta/ccs_net.spef``) that OpenSTA's ``ccs_ceff`` and ``prima`` read the CCS data of the sky130 fresh library. It does not show that ``prima`` times a net correctly from that data, and section 11 shows that it does not. It fails unless OpenSTA reads the files without a warning, traces the CCS waveforms of the driver on both edges (``ccs_dcalc`` debug) and gives a gate delay that differs from ``dmp_ceff_elmore``. OpenSTA 3.1.0 crashes in ``report_dcalc`` under ``ccs_ceff`` on an arc with parasitics, so each report runs in a child process. It reads receiver capacitance but takes the pin capacitance as the load, so the receiver tables are held to ngspice by the own checks alone.

9. Three-state outputs
======================

An output that the vector search finds in high impedance for some input vector is a three-state output. Its pin carries ``three_state``, the condition under which it floats, and ``capacitance``, measured with the driver off. The pin that switches it between a driven level and high impedance gives two arcs besides the data arcs, as listed in the table below for sky130_fd_sc_hd__ebufn_4 (``Z = A`` while ``TE_B`` is low). Each state of a three-state arc has one input edge, and each table entry is the greatest over the states that fill it. Three-state arcs are written without ``when``.

.. list-table::
   :header-rows: 1

   * - Arc
     - ``timing_type``
     - ``timing_sense``
     - ``cell_rise``
     - ``cell_fall``
     - Bench
   * - A to Z
     - ``combinational``
     - ``positive_unate``
     - A rising, TE_B low
     - A falling, TE_B low
     - arc sweep
   * - TE_B to Z
     - ``three_state_enable``
     - ``negative_unate``
     - Z to 1 (A high), TE_B falling
     - Z to 0 (A low), TE_B falling
     - arc sweep with the output held
   * - TE_B to Z
     - ``three_state_disable``
     - ``positive_unate``
     - 0 to Z (A low), TE_B rising
     - 1 to Z (A high), TE_B rising
     - disable bench

An enable point is a point of the arc sweep in every respect (probes, stop, step, CCS vectors, receiver pieces, energy and refinement), except that the output is held at the opposite rail of its driven level until 5 ps before the input edge starts. The hold is a behavioural current source of 1 mS times a control voltage that ramps from 1 to 0 between 4 and 5 ps. The output then floats at that rail until the driver turns on, which is the start that signoff simulates.

An enable point starts from a state that a preload transient prepared, once in each deck and enable state, as the loaded states of a flip-flop are prepared (section 10). The cell first drives the output to the opposite rail with the side inputs of the arc's state of the other driven level. The related pin disables it with a 20 ps ramp at 0.3 ns, the 1 mS hold keeps the output at that rail from 0.5 ns, and the side inputs move to the state's levels at 0.8 ns. Every internal net is read at 5.8 ns and 0.5 ns earlier, and the two readings must agree within 1 % of the supply, or the cell stops, which catches a node still switching but not one decaying below threshold. The output must sit within 10 % of the supply of the opposite rail both before the disabling edge and at the reading. Each point of the state holds every internal net at its read voltage through 1 S until 5 ps before its edge, and the power check runs the same preload before each enable point. The table thus holds a driver whose data moved 5 ns before it is enabled again. A node between two devices that are both off while the cell is disabled (``net2`` of sg13g2_ebufn_2, between its pull-up devices) decays below threshold for microseconds, so at a slow edge and a light load the enable delay depends on how long the driver was disabled. The design review measured it on sg13g2_ebufn_2 at the fresh corner, TE_B falling with a 1963 ps slew into 9.79 fF, as 90.6, 92.8, 95.3, 98.1 and 100.2 ps for waits of 1.5 ns, 5 ns, 20 ns, 100 ns and 1 us with the output held, and 101.8 ps from the operating point. At 2507 ps and 5.5 fF the same cell gives -61.4 ps after 5 ns against -53.5 ps after 100 ns, more than the bound of 5 % or 2 ps apart, which stands in ``signoff/pending``. On sky130_fd_sc_hd__ebufn_4 every start the review ran lay within 1.7 % of the operating point. ``SweepKitRun.Sg13g2EnableFromATransientHistory`` compares the sweep's point at the fresh corner with a deck of its own in which the cell drives Z low, is disabled, a 10 kOhm resistor holds Z, A rises 2 ns later and TE_B falls 3 ns after that, within 2 %. From the operating point the same point missed by 9.5 %.

A disable point has a deck of its own (``decks/three_state.sp``). The output drives a load capacitor and a resistor to the opposite rail of its driven level. The level just before the input edge comes from an operating point, and the delay runs from the related pin's delay threshold to the time at which the output has moved from that level by a fixed fraction of the supply. The run stops there, once the input has crossed its threshold (``stop when`` with both conditions), or at 30 ns past the edge, which fails the point. The maximum step is a fiftieth of the input edge within 0.1 ps and 0.5 ps. The values of the bench and their reasons are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - pull resistor
     - 10 kohm to the opposite rail
     - The resistor sets both how far the driver must weaken before the output moves and the time constant that the released net adds. At 10 kohm an ideal switch would add 13 to 16 ps on sky130 ebufn_4 at the least load, with the pin's own driver-off capacitance, and the disable delays at the smallest slew in the committed sample libraries of commit 38f9d3f (43 and 32 ps on sky130, 42 and 26 ps on sg13g2, for 0 to Z and 1 to Z) lie near the kits' own (48 and 41 ps, 46 and 28 ps). At 100 kohm the time constant took the sky130 delays at 10 ps to 241 and 293 ps, in runs of the bench made while it was chosen, which are not kept.
   * - end of the delay
     - 10 % of the supply from the pre-edge level, towards the pull's rail
     - A fixed voltage gives both edges and both kits one rule. A tenth of the supply lies well past ngspice's tolerances and keeps the time constant's share small.
   * - load
     - the least load of the arc's kit grid
     - After release the net moves as the next driver or keeper on the bus makes it, so a larger load only adds the bench's own time constant. The least load keeps that share smallest, and it is a load the kit itself characterises.

Because the delay does not depend on the load, each slew's delay is written for every load of the kit grid. ``rise_transition`` and ``fall_transition`` are zero on the same grid, because a released output has no transition of its own, and the arc carries no CCS vector and no receiver tables. Refinement tests the midpoint of every slew interval against a direct run (2.5 % or 1 ps) and adds points to the slew axis only. A slow input edge weakens the driver before the input reaches its own threshold, so disable delays can be negative, and they are written as measured. At the largest slew the released 1 gives -611 ps on sky130 ebufn_4 and -785 ps on sg13g2 ebufn_2 in the same libraries, where the kits' own tables read -94 ps and +96 ps. The pull-up of each cell is weak against 10 kohm (2.7 and 2.0 kohm from the pre-edge levels of 1.417 and 1.001 V that the fresh disable bench of that sample run solved), so the output moves by a tenth of the supply once the driver has lost about 40 % of its strength. This fault of the bench is J1 of section 8 of the design review, and it stands in ``signoff/pending``.

The ``capacitance`` of a three-state output is the charge that a voltage source delivers into the pin over a 0 to VDD ramp at the kit's middle slew, settled, over VDD, in every input state that floats the output, and the greatest of them is written. The GoogleTest case ``ThreeStateCapacitance.Sky130Ebufn4MatchesDeviceCapacitances`` holds the measurement with A low to a sum of the BSIM4 junction, overlap and channel capacitances of the devices joined to Z at Z = VDD / 2, within 30 %. The disable bench itself is held to an ideal switch that opens into the pull resistor and a 100 fF load (``DisableDelay.IdealSwitchMatchesTheExponential``), whose crossing time RC ln(span / (span - 0.1 VDD)) is 105.37 ps from either level. The arcs of the inverting three-state cell ``tests/cases/tristate/tristate_inverter.sp`` are compared with a list written out by hand from its function (``ThreeStateSearch.InvertingCellGivesItsArcsInOrder``).

An input edge that only a disable arc gives (TE_B rising) takes its ``rise_capacitance`` from the first receiver piece of the disable bench, run at the kit's middle slew and load of the disable arc, and the pin's ``capacitance`` then comes from the swept edge alone. That edge has no receiver tables, because the disable arc carries none, and it stands in ``signoff/pending``.

The internal energy of an enable arc is written as for any arc, from the sweep's own runs. A disable arc has no internal power group, because its energy has no output edge to be filed under, and it stands in ``signoff/pending``.

The checks of the CCS data and of power cover three-state arcs as follows. ``ogive ccs-points`` runs every state of an enable arc and compares the written receiver tables with the greatest piece of the states that share the input edge. It runs each disable state at the centre of its last and middle slew intervals, which also lie off the grid in load, against the written table (5 % or 2 ps), and again at a quarter of the step (2.5 % or 1 ps). ``ogive power-check`` holds each output edge of an enable arc to its own deck, with the same hold and with every hold off for the leakage of the final state.

10. Flip-flops
==============

A cell with an ``ff`` group is searched by transients, never by an operating point of its loops. Its ``clocked_on``, ``next_state``, ``clear`` and ``preset`` must each name one input pin, and every input must be one of them, so a scan flop stops with its reason. Each trial loads a known state with a clock pulse while the data holds the opposite level, moves the other inputs to the trial's levels and then gives its measured edge. Every output is read 0.1 ns before the edge, 0.9 ns after it and 2.9 ns after it, and must lie within 10 % of a rail. A capture trial must show the loaded level before the edge, the captured level after it, and the same level once the clock has fallen with the data moved back. A disagreement with the kit's group stops the cell. The arcs of sg13g2_dfrbp_1 are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Arc
     - ``timing_type``
     - ``timing_sense``
     - States
   * - CLK to Q, CLK to Q_N
     - ``rising_edge``
     - ``non_unate``
     - D = 1 and D = 0, RESET_B high
   * - RESET_B to Q
     - ``clear``
     - ``positive_unate``
     - every level of CLK and D that leaves the loaded 1 in place, less those covered by a slower one
   * - RESET_B to Q_N
     - ``preset``
     - ``negative_unate``
     - as for Q
   * - D to CLK
     - ``setup_rising``, ``hold_rising``
     - none
     - D rising and D falling
   * - RESET_B to CLK
     - ``recovery_rising``, ``removal_rising``
     - none
     - RESET_B rising with D = 1
   * - CLK
     - ``min_pulse_width``
     - none
     - high and low pulses, D = 1 and D = 0, RESET_B high
   * - RESET_B
     - ``min_pulse_width``
     - none
     - low pulse, CLK low and D = 1

A clear or preset state whose delays and transitions at the four corners and the centre of the kit grid all lie within 1 % or 0.5 ps of a slower state is dropped before the full grid runs, because the written table is the greatest over the states that give an edge. On sg13g2_dfrbp_1 this kept CLK = 0 with D = 0 and CLK = 1 with D = 1 of the three states that the search found, in the ``ogive arcs`` run of this work at commit bd2074d. Each state of a sequential arc gives one input edge and one output edge, so it is written as the three-state arcs of section 9 are, without ``when``.

A point of the sweep starts from its loaded state without simulating the load. Once in each deck and state, a preload transient pulses the clock from 0.1 to 2.1 ns with the data at the level that the edge does not store, moves the data to the state's level at 1.6 ns, while the clock is still high, so that the master has the whole low phase to take it, and raises the clock again at 3 ns where the state holds it high. Every internal net of the cell is read at 4.999 ns and at 4.499 ns, and the two readings must agree within 1 % of the supply, or the cell stops. A floating node between stacked devices drifts by leakage for microseconds (``a_561_413#`` of sky130_fd_sc_hd__dfxtp_1 sat at 2.18 V and moved 7.5 mV over the last 0.5 ns in the sample run at commit 693faf7), which a bound of 1 mV stopped. A first version read the nets at 559 ps, where a master node of sky130_fd_sc_hd__dfxtp_1 was still 294 mV short of its rail (finding L1 of the design review). The outputs must also lie within 10 % of the supply of their loaded levels. Each point of that state holds every internal net at its read voltage through a behavioural conductance of 1 S, and every output at its loaded level through 10 mS, until 5 ps before its input edge starts. Its operating point is thus the loaded state, and its outputs start at the rail whatever their load. The point is then a point of the arc sweep in every respect. The power check loads its state with the same sequence before every point, which is a route apart from the holds.

Edges of input pins that no arc gives (D, CLK falling, RESET_B rising) have a bench of their own. The other inputs are quiet (clock and data low, asynchronous pins released), and the pin takes a ramp at the middle slew of the cell's first arc. The first receiver piece gives ``rise_capacitance`` or ``fall_capacitance``, and the settled charge over VDD enters ``capacitance``. Such pins have no ``receiver_capacitance`` tables of their own yet, which stands in ``signoff/pending``.

Setup, hold, recovery and removal are searched in one deck per cell and corner (``decks/constraint_search.sp``). An offset runs between the delay-threshold crossings of the constrained pin's edge and of the clock edge, and it is signed so that a larger offset is easier, as listed in the table below. The constraint written is the least passing offset.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Positive offset
     - A run passes when
   * - ``setup_rising``
     - the data edge leads the clock
     - the clock edge leaves Q at the new level, with a clock-to-output delay of at most 1.1 times its value at a long offset
   * - ``hold_rising``
     - the data edge follows the clock
     - the clock edge leaves Q at the old level, with the same delay rule
   * - ``recovery_rising``
     - the release of RESET_B leads the clock
     - the clock edge takes Q to the clocked level, with the same delay rule
   * - ``removal_rising``
     - the release of RESET_B follows the clock
     - Q stays within 10 % of the supply of its reset level to the end of the run

The push-out of 10 % is the ``violation_delay_degrade_pct`` that the sky130 kit states for its own constraints. Setup and hold runs load the opposite state with a clock pulse of the kit's fastest edges, and recovery and removal runs start with the asynchronous pin asserted. Each output drives the least load of the kit's clock-to-output table. The maximum step of every run is a twenty-fifth of the clock-to-output delay, and the preload unit is that delay plus twice the output transition, both from a probe of three clock pulses at the fastest edges. The clock is high for one unit, and the measured edges start one unit after it falls, or two where the data moved during the pulse. Every run checks that Q sits at its loaded level before the measured edges, and the deck fails if it does not. The reference delay runs once for each edge of Q, side state and clock slew, with the data settled long before the clock. At a quarter of that step, 20 searches (the first and last kit point of both cells) agreed within 0.5 ps, and a fiftieth of the output transition (0.21 ps) gave the same values at about four times the cost (``ConstraintKitRun.Sky130QuarterStepAgrees``).

Every search is a bisection that stops when its interval is 0.5 ps wide, and its step count is what that takes from its starting bracket. Without an estimate the bracket is plus and minus 4.096 ns, which 14 steps bring to 0.5 ps. With an estimate (an aged corner takes the fresh value, a refinement midpoint the value that the table gives there), the bracket is the estimate plus and minus 20 % of it, at least 10 ps. Both ends are run, the half-width doubles at most twice where an end is missing, and a search that still lacks a failing and a passing end falls back to the full bracket with 14 steps. A fresh hold of -2 ps whose aged value is +3 ps is held by ``ConstraintBracket.TraceOfAHoldThatTurnsPositive`` and, in ngspice on the switch flip-flop, by ``ConstraintSearch.AgedHoldFromAFreshEstimate``. The grids start from the kit's constraint grids, with the index order of each kit's template (sky130 ``vio_3_3_1`` has the related pin first, sg13g2 ``CONSTRAINT_4x4`` the constrained pin). An aged corner takes the fresh grid.

A fresh grid is refined at geometric midpoints. Each round searches the geometric midpoint (the square root of the product of its ends) of every interval on every grid line, and the point at the geometric midpoints of both intervals of every grid cell, each starting from the value that the table as it stands gives there by linear interpolation. An interval is split at that midpoint where the interpolated value misses the search by more than 2.5 % or 1 ps, and a cell centre that misses splits both of its intervals. Where an axis has fewer points left than missed intervals, the intervals of the largest misses are split. A round that splits nothing ends the refinement. A two-axis table takes at most three rounds and six added points an axis, so it stops at 9 by 9 on sky130 and 10 by 10 on sg13g2. A pulse-width table takes at most ten rounds and ten points, because the corner where the cell's own width meets the full-swing width is a kink that each round only brackets more closely (finding Q3 of the design review). The kits' slew axes grow geometrically and the tables bend hard at small slews, so the arithmetic midpoint of the first interval (255 ps on sky130) lies where a table is already nearly straight, and one round of such splits left the centre of the new first cell missing on sky130_fd_sc_hd__dfxtp_1. The cost of each round is given in section 12. Three rounds of up to ten points gave 13 by 13 setup and hold tables on that cell, whose aged corners cost more searches than the two-core CI can run, in a run of this work on the code of commit c133d21 before its limit of six points was set, which is not kept. In the third round of that run 18 of 848 midpoints on the 9 by 9 grid missed 5 % or 2 ps, which stands in ``signoff/pending``.

The minimum pulse width of the clock (high and low) and of each asynchronous pin (asserted) is written in the kit's form, a ``min_pulse_width`` group on the pin itself with ``rise_constraint`` for the high pulse and ``fall_constraint`` for the low one, indexed by the pin's own transition on the axis of the kit's template (``related_pin_transition`` on sky130, ``constrained_pin_transition`` on sg13g2). Both edges of a pulse take the index slew and the kit's driver waveform, and the width runs between their delay-threshold crossings. A width passes when the pulse reaches full swing, so that its second edge starts no earlier than its first ends, and when the register does what the pulse asks, as listed in the table below. On the straight 20 to 80 % ramp of sky130 full swing takes 1/0.6 times the slew. The search is the bisection above, run on the width beyond full swing, where a width below it fails without a run, so a pulse that never reaches its rail is never written. The triangular clock pulses that stored their data while peaking at 0.54 VDD (finding K4 of the design review) are thus ruled out. Where full swing sets an entry (on sky130_fd_sc_hd__dfxtp_1 from a slew of about 0.06 ns for the high pulse and 0.08 ns for the low pulse), the cell still works with a clipped pulse 30 % shorter, as it does for the kits' own tables, which hold the same floor (finding Q1). signoff runs the pulse widths at the first grid point, where the cell's own width sets them.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Run
     - A run passes when
   * - clock high
     - a preload clock pulse stores the other level, the data moves to the level to store while the clock is high, and the pulse starts two units after the preload clock falls
     - Q ends within 10 % of the supply of the stored level, with a delay from the pulse's rising edge of at most 1.1 times that of a pulse four units longer
   * - clock low
     - a preload rising edge stores the other level, the data moves while the clock stays high, and the pulse starts one unit after the data has settled
     - the same, with the delay from the pulse's closing rising edge
   * - ``RESET_B`` low
     - a preload clock pulse stores 1, the clock then stays low and the data at 1
     - Q ends within 10 % of the supply of 0, with a delay from the pulse's falling edge of at most 1.1 times that of a pulse four units longer

A clock pulse takes the greater width over both stored levels. The hand-checkable case is ``tests/cases/latch/pulse_flop.sp``, the switch flip-flop with its clear through 2 kohm, whose high pulse (96.71 ps), low pulse (13.86 ps at a 5 ps slew, full swing at 16.67 ps for 10 ps) and clear pulse (95.81 ps) the search must give within 2 ps (``ConstraintPulse.PulseFlopMatchesHandCalculation``).

``ogive constraint-check`` searches every constraint type and state of a cell directly at the first grid point, at the centre of the first grid cell and at the centre of the last one (off the grid in both axes and in the last interval of each), and a pulse width at the first grid point and at the middle of every interval. It compares the written table, interpolated, within 5 % or 2 ps. At commit c133d21 the worst item of sky130_fd_sc_hd__dfxtp_1 in the sample was 2.81 ps against 4.92 ps (the high pulse at a 58.97 ps slew, fresh), and that of sg13g2_dfrbp_1 in the full library 1.875 ps against 2 ps (``hold_rising`` ``rise_constraint`` at 30.65 and 58.3 ps, at every corner). A constraint table that this check misses is left out of the written library by the kit file's ``left_out`` list (``CELL:TIMING_TYPE:EDGE``) and stands in ``signoff/pending`` with its error until it passes. No table is left out now. The hand-checkable case of setup and hold is ``tests/cases/latch/switch_flop.sp``, a flip-flop of ideal switches with an RC on its data path, whose setup the search must give within 2 ps of the hand calculation in its test.

``make checks`` runs ``ogive check-summary`` over the check files of each kit and corner. A leakage, energy or pin capacitance miss that ``signoff/pending`` lists as ``ogive:miss:CORNER:ITEM`` with its reason is printed and not counted, and a listed item that lies within its bound counts as a miss, so that its row is removed. A row that names a CCS, receiver capacitance, disable delay or constraint item counts as a miss, because those kinds are accuracy gates or are left out of the library when they miss.

Leakage of a register comes from an operating point of each input vector, as for any cell, so the stored state is whichever one the solution settles in, and ``when`` names the inputs alone. A transient that loads each stored state was tried first, at commit 60eb728. In runs of its leakage deck made then and not kept, two nanoseconds after the clock pulse, the body supply of sky130_fd_sc_hd__dfxtp_1 still carried 6.4 nA of displacement current, and only after 10 ms did the supplies settle to 19 pW, which a run of 25 s per state can't afford.

11. Timed paths
===============

Each kit has a path design of its CI sample cells in ``sta/paths``, timed by OpenSTA on the written library of every corner and run at transistor level in ngspice with the corner netlists and the same RC. ``ogive path-check`` runs both and compares the arrival at the endpoint, and ``make checks`` runs it for both kits on every landing. The two designs are listed in the table below. Constant inputs are tied in the Verilog (``1'b1``, ``1'b0``) and to the supply rails in ngspice.

.. list-table::
   :header-rows: 1

   * - Kit
     - Launch
     - Stages, in order
     - Endpoint
   * - sky130_fd_sc_hd
     - dfxtp_1, clocked through clkinv_8 from port CLK
     - inv_1, buf_1, nand2_1 (B high), ebufn_4 (TE_B low), clkinv_8
     - D of a second dfxtp_1 on the same clock net
   * - sg13g2_stdcell
     - port DIN
     - inv_1, buf_1, nand2_1 (B high), ebufn_2 (TE_B low), buf_8
     - port DOUT with 20 fF

The sg13g2 design starts and ends at ports while sg13g2_dfrbp_1 is not in its sample, and its flip-flop part stands in ``signoff/pending``. Every net is an RC tree written as SPEF by ``ogive path-spef`` from the design and a fixed seed (1481): a trunk of two segments from the driver, then one segment to each load, with segment resistances between 20 and 150 ohm, trunk capacitances between 0.5 and 3 fF and 0.1 to 0.5 fF at each pin. The SPEF holds no pin capacitance (``PIN_CAP NONE``), and the GoogleTest case ``PathDesign.CommittedSpefIsGenerated`` holds the committed files to the generator.

Every input port is a linear ramp whose time between the slew thresholds is 100 ps, which ``set_input_transition`` gives OpenSTA. On sky130 the clock falls at 1 ns to load Q low and at 4 and 7 ns to launch Q rising and falling, and on sg13g2 DIN rises at 0.5 ns and falls at 2.5 ns, so both data edges reach the endpoint. The ngspice run has one thread, ``reltol`` of 1e-4 and a largest step of 1 ps, and the crossings and slews of every pin are read from its waveforms. OpenSTA (``sta/paths.tcl``) propagates the clock and reports the path to each endpoint edge with ``dmp_ceff_elmore`` and with ``ccs_ceff``. With OpenSTA's ``prima`` the written CCS data gives negative stage delays and the paths arrive far early at every corner, so ``prima`` is not supported while ``ogive:part:ccs-driver-lobe`` stands. ``sta/paths.tcl`` run with ``prima`` on the sample libraries of commit 5db603b, against the ngspice arrivals of ``make paths`` in the same run by ``.ci/run``, put the arrival 80.8 to 85.6 % early on sky130_fd_sc_hd (fresh, D falling: 100.6 ps against ngspice's 696.6 ps, with clkinv_8 on the clock net at -4.0 ps against 46.0 ps) and 98.1 to 104.8 % early on sg13g2_stdcell, where the arrival at DOUT lies between -17.9 and 7.4 ps against 371 to 407 ps, at every corner and edge. The arrival of OpenSTA and of ngspice counts from the 50 % crossing of the launching port. The arrival of every corner and edge under both delay calculators must agree with ngspice within 10 %, and a miss fails CI. A missing report line, measure or pin edge, a pin that moves the other way in ngspice, an OpenSTA warning or a path that OpenSTA reports as unconstrained fails the check. A path whose endpoint table is left out of the library by the kit file's ``left_out`` list is reported as unconstrained and still compared, with the reason in the report. The report ``build/KIT/paths/paths.md`` also gives each stage's arrival and slew and the ageing shift of each path, the arrival of an aged corner less the fresh one, from both tools.

The figures of ``make paths`` on the sample libraries of commit 934be6d are listed in the table below, as the range of the arrival error of each kit and corner over both edges and both delay calculators, and the worst error of the ageing shift.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Arrival error, range
     - Worst ageing-shift error
   * - sky130_fd_sc_hd
     - fresh
     - -1.83 to +0.70 %
     -
   * - sky130_fd_sc_hd
     - age1y
     - -1.88 to +0.70 %
     - -0.87 ps of 19.54 ps (``dmp_ceff_elmore``, rising D)
   * - sky130_fd_sc_hd
     - age10y
     - -2.07 to +0.69 %
     - -2.33 ps of 33.37 ps (``ccs_ceff``, rising D)
   * - sg13g2_stdcell
     - fresh
     - -1.75 to +0.62 %
     -
   * - sg13g2_stdcell
     - age1y
     - -1.94 to +0.78 %
     - -0.97 ps of 8.63 ps (``dmp_ceff_elmore``, falling DOUT)
   * - sg13g2_stdcell
     - age10y
     - -2.15 to +0.88 %
     - -1.90 ps of 14.66 ps (``ccs_ceff``, falling DOUT)

With the libraries of commit 5916a54, before the current vectors were reduced with the shape measure of section 8, ``ccs_ceff`` took the slew at Z of sky130 ebufn_4 as 69.8 ps at the fresh corner and 86.3 ps at age1y, where ngspice gives 55.1 and 55.0 ps, and its ageing shift of the rising D path at age1y came out 6.11 ps too large (25.65 ps against 19.54 ps). With the shape measure both delay calculators give the shift within 2.33 ps.

The three-state output's ``capacitance``, measured with the driver off, is written as the specification requires (6.35 fF on ebufn_4 Z and 5.72 fF on ebufn_2 Z at the fresh corner). OpenSTA adds it to the net that the enabled driver drives, while the driver's tables already hold its own drain charge, so the stage is timed with that load twice. ``make three-state-load`` times both designs with the libraries as written and with that capacitance set to 0. On the sample libraries of commit 934be6d it moves the arrival by 14 to 30 ps (2.0 to 4.3 %) on sky130 and by 20 to 32 ps (5.3 to 8.9 %) on sg13g2, and the slew at Z by 11 to 37 ps. The library keeps the capacitance, and the path figures above include its effect.

``rise_capacitance`` and ``fall_capacitance`` were chosen by these paths. ``make pin-capacitance`` builds the sample once for each of three definitions, the first receiver piece of section 6, the charge over the slew window of each edge (the two receiver pieces weighted by their voltage steps) and the charge over the whole swing of each edge, and runs both designs at every corner. The first-piece row comes from the sample libraries of commit 934be6d, and the other two rows from sample builds with the code of commit 9c706dd in folders of their own, which are not kept. They are listed in the table below, over both edges, all corners and both delay calculators. The prefix is the arrival at the input of the three-state cell, which the same runs give.

.. list-table::
   :header-rows: 1

   * - Definition
     - sky130 path
     - sg13g2 path
     - sky130 prefix
     - sg13g2 prefix
   * - first receiver piece
     - -2.07 to +0.70 %
     - -2.15 to +0.88 %
     - -4.34 to -2.17 %
     - -5.02 to -2.42 %
   * - charge over the slew window
     - -1.10 to +0.47 %
     - +3.81 to +8.36 %
     - -4.09 to -1.66 %
     - -0.23 to +2.42 %
   * - charge over the whole swing
     - +0.46 to +1.45 %
     - +3.04 to +6.08 %
     - -3.05 to -0.43 %
     - 0.00 to +2.36 %

The first receiver piece gives the least worst path error (2.15 %) and errors of both signs, so it stays the written definition. The slew window puts every sg13g2 path late by up to 8.36 %, and the whole swing puts every path of both kits late. The prefixes show the other side. With the first piece the paths up to the three-state cell run early on both kits, where the small cells hand on slews 15 to 18 % faster than ngspice's, and the three-state stage's double load makes up for it on the whole path. This stands in ``signoff/pending`` as ``ogive:part:pin-capacitance-slew``.

12. Cost
========

``make bench`` runs the sample flow of both kits from an empty cache in ``build/bench`` and writes ``build/bench.md``. It reads the run ledgers and counts the written table points of each merged library, which are the entries of its ``cell_rise`` and ``cell_fall`` tables (each comes from one transient, which also gives the transition). The ngspice core-seconds are those of the ngspice processes alone, so the time of ``ogive`` itself and of make is not counted. The runs of ``ogive arcs``, ``ogive duty`` and ``ogive fit`` serve every corner and have a row of their own. The benchmark is a measurement and never gates CI.

The table below was written by ``make bench`` at commit 330379c, before the changes C8 to C10, on a machine of 8 cores and 23 GiB with the run held to two cores (``taskset -c 0,1``, ``make -j 2``). The sample stage took 1691 s of wall time. Other ngspice runs shared the remaining six cores during this run.

==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
Kit         Runs             Transients  Model loads  Cache hits  ngspice core-s  Peak MiB  Written points  Core-s per point  Transients per point
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
sky130hd    fresh            6774        12           0           934.2           654       1532            0.610             4.42
sky130hd    age1y            3304        5            0           492.3           852       1532            0.321             2.16
sky130hd    age10y           3304        5            0           496.1           855       1532            0.324             2.16
sky130hd    arcs, duty, fit  165         28           0           211.1           89        -               -                 -
sky130hd    total            13547       50           0           2133.7          855       4596            0.464             2.95
ihp-sg13g2  fresh            6038        13           0           443.1           273       1508            0.294             4.00
ihp-sg13g2  age1y            3224        5            0           308.6           347       1508            0.205             2.14
ihp-sg13g2  age10y           3224        5            0           350.9           348       1508            0.233             2.14
ihp-sg13g2  arcs, duty, fit  165         28           0           22.0            18        -               -                 -
ihp-sg13g2  total            12651       51           0           1124.6          348       4524            0.249             2.80
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================

The table below was written by ``make bench`` at commit da043b4, with the changes C8 to C10, on the same machine and again held to two cores. The sample stage took 501 s of wall time. The whole sample thus went from 3258 to 961 ngspice core-seconds, or from 0.357 to 0.105 core-seconds per written point, with the same 9120 written points.

==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
Kit         Runs             Transients  Model loads  Cache hits  ngspice core-s  Peak MiB  Written points  Core-s per point  Transients per point
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
sky130hd    fresh            6122        12           0           260.9           88        1532            0.170             4.00
sky130hd    age1y            3304        5            0           117.0           93        1532            0.076             2.16
sky130hd    age10y           3304        5            0           125.3           93        1532            0.082             2.16
sky130hd    arcs, duty, fit  165         12           0           76.7            83        -               -                 -
sky130hd    total            12895       34           0           580.0           93        4596            0.126             2.81
ihp-sg13g2  fresh            5778        13           0           153.7           53        1508            0.102             3.83
ihp-sg13g2  age1y            3224        5            0           116.7           48        1508            0.077             2.14
ihp-sg13g2  age10y           3224        5            0           102.3           48        1508            0.068             2.14
ihp-sg13g2  arcs, duty, fit  165         12           0           7.8             19        -               -                 -
ihp-sg13g2  total            12391       35           0           380.5           53        4524            0.084             2.74
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================

The table below was written by ``make bench`` at commit ecaffd2, with the CCS data of every point, receiver pieces in refinement and ten points per axis, on the same machine held to two cores. The sample stage took 771 s of wall time, above the 501 s of da043b4 because refinement now writes 14734 table points where it wrote 9120, at 0.093 ngspice core-seconds per written point.

==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
Kit         Runs             Transients  Model loads  Cache hits  ngspice core-s  Peak MiB  Written points  Core-s per point  Transients per point
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================
sky130hd    fresh            8894        12           0           287.4           92        2248            0.128             3.96
sky130hd    age1y            4828        5            0           214.0           97        2248            0.095             2.15
sky130hd    age10y           4828        5            0           161.5           98        2248            0.072             2.15
sky130hd    arcs, duty, fit  165         12           0           74.1            84        -               -                 -
sky130hd    total            18715       34           0           737.1           98        6744            0.109             2.78
ihp-sg13g2  fresh            9870        13           0           242.9           64        2618            0.093             3.77
ihp-sg13g2  age1y            5586        7            0           178.9           77        2686            0.067             2.08
ihp-sg13g2  age10y           5586        7            0           199.8           76        2686            0.074             2.08
ihp-sg13g2  arcs, duty, fit  165         12           0           6.2             19        -               -                 -
ihp-sg13g2  total            21207       39           0           627.8           77        7990            0.079             2.65
==========  ===============  ==========  ===========  ==========  ==============  ========  ==============  ================  ====================

The constraint decks of sky130_fd_sc_hd__dfxtp_1 are listed in the table below, from the run ledgers of the sample built for commit c133d21 on a machine of 8 cores. Each deck ran once, with the sky130 sample held to three or four cores (``make -j 3`` or ``-j 4``), and was read from the cache when the sample was built again. Each round of refinement is one deck. Every round of the two-axis tables and the first two of the pulse-width table share a deck, and rounds 3 to 5 hold pulse-width midpoints alone, because the two-axis tables had spent their six points an axis. The 13 by 13 tables that three rounds of ten points gave in an earlier run of this work needed 848 searches and 732 core-seconds in their third round alone.

=============================  ========  ==============
Deck                           Searches  ngspice core-s
=============================  ========  ==============
fresh, kit grid                48        54.2
fresh, round 1                 72        61.1
fresh, round 2                 232       188.5
fresh, rounds 3 to 5           56        37.3
age1y, whole grid              376       298.4
age10y, whole grid             376       308.7
own check, each corner         64        34.4 to 37.3
=============================  ========  ==============

The constraint decks of sg13g2_dfrbp_1 in its full library are listed in the table below, from the run ledger of the full sg13g2 library built at commit c133d21 on the same machine with four cores (``make -j 4``). The cell has six constrained edges (setup and hold of both data edges, recovery, removal) on 4 by 4 kit grids, and three pulse-width tables. Round 3 still split the axes that rounds 1 and 2 had left room on, and rounds 4 to 6 held pulse-width midpoints alone. A search of this cell that starts from an estimate costs 2.5 to 2.7 core-seconds, against 0.8 on sky130 dfxtp_1, so its constraints take about 6,800 core-seconds over the three corners.

=============================  ========  ==============
Deck                           Searches  ngspice core-s
=============================  ========  ==============
fresh, kit grid                116       439.2
fresh, round 1                 213       501.5
fresh, round 2                 678       1713.0
fresh, round 3                 294       517.4
fresh, rounds 4 to 6           46        62.5
age1y, whole grid              643       1752.1
age10y, whole grid             643       1784.6
own check, each corner         71        102.8 to 123.7
=============================  ========  ==============
