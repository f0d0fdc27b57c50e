=========================================
ogive-drift changes to the architecture
=========================================

1. Design
=========

The flow follows the architecture, with the changes below. C1 to C7 were made while the first three issues were built, C8 to C10 while the arc sweep was made cheaper, C11 and C12 with the CCS data and its checks, C13 and C14 with the pin capacitance for each edge and the power check, C15 to C19 with the three-state cells, C20 to C26 with the flip-flops, and C27 to C29 while sg13g2_dfrbp_1 was brought into the CI sample. Each is covered by the run or test named in the design review.

2. Changes
==========

The changes are listed below with the section of the architecture they replace.

.. list-table::
   :header-rows: 1

   * - No.
     - Section
     - Change
   * - C1
     - 4, maximum step
     - The maximum step of a point is no longer a fiftieth of its input edge. Two probes run for every arc, edge and load. The first, at the largest slew, gives the time from the input threshold to the output settling within 2 % of its rail, and every point runs for its input edge plus 1.5 times that time plus 50 ps. The second, at the smallest slew, gives the same time for a fast input, and a fiftieth of it, within 0.1 ps and 20 ps, is the maximum step of every point at that load. The input ramp needs no small step because its corners are breakpoints. Every step is scaled by 0.98713, because round steps made ngspice-45 stop with "timestep too small" at the stop time.
   * - C2
     - 4.2, grid
     - Refinement tests each interval of an axis at its midpoint at every point of the other axis, and the centre of every grid cell against the mean of its four corners. An aged corner takes the refined grid of the fresh corner of the same cell and tests every cell centre of it once, splitting where a centre misses.
   * - C3
     - 5.1, duty
     - The duty period is 20 times the slower output transition at the middle point, and never less than eight input edges, so the two input edges of a period never overlap.
   * - C4
     - 6, receiver capacitance
     - The two pieces are defined in the time order of the edge. Piece 1 holds the charge from the first slew threshold crossed to the delay threshold, piece 2 from the delay threshold to the last slew threshold crossed. For a falling input with 20, 50 and 80 % thresholds, piece 1 is therefore the 80 to 50 % charge. The solver uses piece 1 until the pin crosses its delay threshold, which is the same order. The check measures its direct runs with the same definition and is tested against a hand calculation with unequal pieces on a falling edge.
   * - C5
     - 6, output current
     - The load current is read through a 0 V source in series with the load capacitor, over the run of C1. A written vector whose last raw sample still carries more than 1 % of its peak current is an error, so the current tail is kept.
   * - C6
     - 10 and 12, faults
     - signoff runs a fault's command on a clean copy as well as on the planted one, so the command itself configures ``build/fault`` and builds only ``ogive_tests`` before running the hand calculation.
   * - C7
     - 1, files
     - The arcs of a cell are written as TOML (``build/KIT/arcs/CELL.toml``). Each cell fragment comes with its table templates as one-line groups (``CELL.tmpl``), and make merges the header, the sorted unique templates and the cells.
   * - C8
     - 4, stop time and maximum step (replaces the stop and step of C1)
     - Two probes run for every arc, side state, input edge and load of a cell and corner, a load added by refinement included, at the smallest and the largest slew of the arc's grid. Later refinement rounds reuse them. The slow probe takes a fiftieth of its input edge as its maximum step (within 1 ps and 50 ps) and the fast probe a fiftieth of its own (within 0.1 ps and 2 ps). Each probe stops where the output crosses 2 % of its final rail once the input has crossed its delay threshold (ngspice ``stop when v(a) > level when v(y) < level``), so its 30 ns limit only ends an output that never settles. A condition on time is not used, because ngspice drops it as a breakpoint in the past in every run of a deck after the first. The stop condition is deleted right after the probe, because it outlives its run and even ``destroy all``. A point runs for its input edge plus 50 ps plus 1.5 times the longer of the two probes' settling times after the end of their input edges. The settling time after the end of the input edge shortens as the input slows, because the output has moved further by then, so the longer of the two ends bounds every slew between them. Every point measures its output one step before its stop time. A run cut short fails that measure, and an output more than 2 % of the supply away from its final rail there fails the cell. The maximum step of a point is a twenty-fifth of the output transition between the slew thresholds (not derated) at the nearest smaller slew of the same load already run, in an earlier round or earlier in the same deck, or of the fast probe at the smallest slew. It lies within 0.1 ps and 20 ps and is scaled by 0.98713 as in C1. The output transition grows with the input slew, so a neighbour at a smaller slew gives a step no coarser than the point's own transition would. Points of a deck run by rising slew at each load. Every finished plot is freed with ``destroy all`` after its measures, because ngspice slows down as stored plots accumulate. Internal energy subtracts VDD times the load capacitance times the output's swing over the run, as section 4.4 of the architecture asks, because the shorter runs leave the largest loads further from the rail.
   * - C9
     - 5.4, fit
     - ``ogive fit`` runs the fresh cell and the four stress times in one deck with one model load. Its netlist carries a gate-series source on every device, and the values of the sources are altered before the points of each stress time (0 V for the fresh cell). Every source is read back after its alter, and a value that differs from the engine's by more than 1 uV stops the fit.
   * - C10
     - 4, cost
     - Every ngspice run appends a line to ``build/KIT/runs.csv`` with its command, corner, cell, transients, model loads, core-seconds and peak memory of the ngspice process (from ``wait4``), and whether it came from the cache. ``make bench`` runs the sample from an empty cache in ``build/bench`` and tabulates these lines with the written table points of each merged library in ``build/bench.md``.
   * - C11
     - 6, CCS extraction
     - Every point of the arc sweep also gives the CCS data, from the same transient as its delay. The load current is read through the 0 V source of C5 and written by ``wrdata`` at ngspice's own time points. Before the run enters the cache, each current is cut to where it carries at least 0.2 % of its peak (one raw sample wider at each end) and reduced to 40 samples. The reduction removes the samples of least area change down to 300, then picks the 40 with the least summed trapezoid area error by dynamic programming, keeping both ends, the peak and the two raw samples around the raw half-charge time. Samples then move between raw samples, and slide along the raw piecewise-linear waveform, until the charge lies within 0.5 % and the half-charge time within 0.1 ps of the raw waveform's, or the cell fails. The cache thus holds the written vectors and never raw waveforms. Times are written from the start of the input edge, and ``reference_time`` is the input's delay-threshold crossing. ngspice measures in the same run the integral of the load current over the run (``meas integ``) and the time at which its running integral (``integ()``) reaches half of the total (``meas when``). The receiver pieces are ngspice integrals of the related pin's source current between the input's own threshold crossings, which are computed from its piecewise-linear edge, in the time order of C4. They are written in every timing group against the related pin's slew and the output load, under ``receiver_capacitance1_rise`` and the like for the related pin's edge. The input edge carries a corner at each of its slew and delay threshold crossings, which leaves the waveform unchanged but puts a time point on every crossing. Refinement (C2) tests both receiver pieces at every line midpoint and cell centre as well, at half their bound (2.5 % or 0.1 fF), and may add ten points to an axis instead of the six of section 4.2, because six left the first load interval of sg13g2 inv_1 and nand2_1 (1 to 6.6 fF) unsplit. The header adds ``voltage_map (VDD, nom_voltage)`` where the kit has no supply of that name, because OpenSTA's CCS delay calculators take the supply from it. In a conditional group each table entry is the greatest over its states and each vector that of the state with the greatest delay at that entry.
   * - C12
     - 6, CCS checks
     - ``ogive ccs-check`` reads every vector back from the merged library of a corner and compares its trapezoidal charge and half-charge time with ngspice's measures of its own run, within 3 % or 1 fC and half the raw step at the half-charge time plus 0.1 ps. A vector without measures, or measures without a vector, fails. It also compares every vector's charge with its load times VDD, positive on a rising output, within 3 % or 1 fC, which holds the sign and units of the groups to the physics. ``ogive ccs-points`` runs, for every arc and input edge of a cell and corner, the slowest and the fastest grid point, the fastest slew at the largest load and the centre of the last grid cell (off the grid in both axes and in the last interval) at the sweep's step and at a quarter of it. It compares their charges and half-charge times within the same bounds, and their receiver pieces within 5 % or 0.2 fF. At the centre of the last cell it also compares both receiver pieces of the written table, interpolated bilinearly, with the direct run, within 5 % or 0.2 fF. ``ogive char`` compares both pieces at every other cell centre that refinement ran with the mean of the cell's corners, within the same bound. Results go to ``build/KIT/checks/``, ``make checks`` prints the worst item of each kind for each kit and corner, and every miss fails.
   * - C13
     - 4.4, pin capacitance and leakage
     - ``rise_capacitance`` and ``fall_capacitance`` are the first receiver piece at the kit's middle slew and load: the charge that the pin takes from its first slew threshold to its delay threshold, over that voltage step. The window of section 4.4 is thus the part of the slew window that a driver must charge before its delay is measured. On a two-stage case of each kit (inv_1 driving clkinv_8 or buf_8 through 5 fF), timed by OpenSTA and run in ngspice, the whole slew window left the driving-stage error of sg13g2 at +9.0 and +11.4 ps, against +6.4 and +7.1 ps for the charge over the whole swing. ``capacitance`` is the charge over the whole swing over VDD, the mean of both edges' runs, because a power estimate needs that charge. Leakage takes g of section 4.4 as 1e-15 S, because at ngspice's default of 1e-12 S the gmin at the inner node of a stack moves that node, and sky130 nand2_1 with both inputs low came out 0.078 pW against 0.059 pW at 1e-16 S. Internal energy subtracts, where the output rises, VDD times ngspice's integral of the load current over the run.
   * - C14
     - 10, power check
     - ``ogive power-check`` compares, for every arc and input edge, the written internal energy at the centre of the middle cell of its power table, interpolated bilinearly, with a deck of its own (``decks/power_check.sp``). That deck runs one transient 20 ns past the end of the input edge with a step of at most 2 ps, requires the output to end within 0.2 % of the supply of its rail, and subtracts the leakage of the final state from an operating point at a gmin of 1e-16 S and, where the output rises, VDD times the load capacitance times the output's own swing, a route apart from the sweep's current integral. The bound is 5 % of the energy's magnitude or 0.5 fJ. The written ``rise_capacitance`` and ``fall_capacitance`` of every input pin are compared with ngspice's own integral of the pin current between ngspice's own threshold crossings, at the kit's middle slew and load, within 5 % or 0.2 fF. The leakage of every input state is compared with an operating point at 1e-16 S within 2 %. Results go to ``build/KIT/checks/``, and every miss fails ``make checks``.
   * - C15
     - 4.1, vector search
     - A related pin whose edge takes an output between a driven level and high impedance, with every other input held, gives a ``three_state_enable`` state (from high impedance to the level) and a ``three_state_disable`` state (from the level to high impedance). Each state carries the driven level and the edge of the related pin that does it. That edge sets the sense: ``positive_unate`` where the related pin rises, ``negative_unate`` where it falls. A three-state state has one input edge, so its arc fills ``cell_rise`` from the states that drive 1 and ``cell_fall`` from those that drive 0 (enable), or ``cell_rise`` from the states that release 0 and ``cell_fall`` from those that release 1 (disable, 0Z and 1Z in Liberty). Each entry is the greatest over the states that fill it, and three-state arcs are written without ``when``. The kit grid of an arc is found by related pin, pin and timing type, because the enable and disable groups share the first two.
   * - C16
     - 4, enable bench
     - An enable point holds the output at the opposite rail of its driven level until 5 ps before its input edge starts, through a behavioural current source of 1 mS times a control voltage, which ramps from 1 to 0 between 4 and 5 ps and is 0 in every other run. The output then floats at that rail until the driver turns on, which is the start that signoff simulates. The enable point is otherwise a point of the sweep (probes, stop, step, CCS vectors, receiver pieces of the related pin, energy and refinement).
   * - C17
     - 4, disable bench
     - A disable point has a deck of its own. The output pin drives the least load of the arc's kit grid and a 10 kOhm resistor to the opposite rail of its driven level. The delay runs from the related pin's delay threshold to the time at which the output has moved by 10 % of the supply from its level just before the input edge. The run stops there (``stop when`` armed by the input threshold), or at 30 ns, which fails the point. The maximum step is a fiftieth of the input edge within 0.1 ps and 0.5 ps. The written delay does not depend on the load, because after release the net moves as the next driver or keeper makes it, so each slew's delay is written for every load of the kit grid. ``rise_transition`` and ``fall_transition`` are written as zero on the same grid, because a released output has no transition of its own, and the arc carries no CCS vector and no receiver pieces. A delay can be negative where a slow input edge weakens the driver before the input reaches its threshold, and it is written as measured. Refinement tests the midpoint of every slew interval (2.5 % or 1 ps) and adds points to the slew axis only. An aged corner takes the fresh corner's slews and tests every midpoint once.
   * - C18
     - 4.4, three-state pin capacitance
     - The ``capacitance`` of a three-state output is the charge that a voltage source delivers into the pin over a 0 to VDD ramp at the kit's middle slew, settled, over VDD, with the output in high impedance. It is measured in every input state in which the output is in high impedance, and the greatest is written. Output pins without ``three_state`` carry no capacitance.
   * - C19
     - 5.1, duty of three-state arcs
     - The duty period of a three-state arc toggles its related pin as for any arc. While the output is in high impedance, the 1 mS hold of C16 pulls it to the opposite rail of its driven level, switched on over 1 ps after the disabling edge ends and off 5 ps before the enabling edge starts, as the other driver of a bus would. The output thus swings fully in each period, and the period is 20 times the slower of the two output transitions, as for any arc (C3).
   * - C20
     - 4.1, sequential search
     - A cell with an ``ff`` group is searched by transients, never by a DC solution of its loops. The group's ``clocked_on``, ``next_state``, ``clear`` and ``preset`` must each name one input pin (an asynchronous pin with ``!`` where it is asserted low), and every input must be one of them, else the cell stops. Each trial loads a known state with a clock pulse (data at the opposite level), moves the other inputs to the trial's levels, and then gives its measured edge. Every input is driven with 20 ps ramps and every output drives 1 fF. Every output is read 0.1 ns before the edge, 0.9 ns after it and 2.9 ns after it, within 10 % of a rail. A capture trial (data 1 and data 0) must show the loaded level before the edge, the captured level after it, and the same level after the clock falls while the data has moved back, or the cell stops. Each asynchronous pin is tried in every level of the other inputs with the other asynchronous pins released. A trial in which the loaded level is still there before the edge and the pin moves the output to its reset level is a state of the ``clear`` arc (output goes to 0) or the ``preset`` arc (output goes to 1). A trial whose inputs already moved the output before the edge (clock high with the data at the other level) is no state. Each output gets a ``rising_edge`` arc from the clock with one state per data level (``non_unate``), and a ``clear`` or ``preset`` arc from each asynchronous pin. The data pin gets ``setup_rising`` and ``hold_rising`` with a state per edge, and each asynchronous pin ``recovery_rising`` and ``removal_rising`` for its release edge.
   * - C21
     - 4, sequential points
     - A point of a ``rising_edge``, ``clear`` or ``preset`` arc starts from a state that a preload transient loaded once for each deck and state. The preload pulses the clock from 20 to 320 ps (20 ps ramps) with the data at the level opposite to the one the edge stores, moves the data to the state's level at 250 ps while the clock is still high, raises the clock again at 420 ps where the state holds it high, and reads every internal net of the cell at 559 ps. Every output must then lie within 10 % of the supply of its loaded level, or the cell stops. Each point of that state holds every internal net at its read voltage through a behavioural conductance of 1 S, and every output at its loaded level through the hold element of C16 at 10 mS, until it is switched off between 4 and 5 ps before the input edge starts. The operating point of the point is thus the loaded state, its outputs start at the rail whatever their load, and the point is otherwise a point of the sweep (probes, stop, step, CCS vectors, receiver pieces, energy and refinement). Each state gives one output edge, so each table is the greatest over the states that give that edge, as for three-state arcs (C15), and the arcs are written without ``when``. A clear or preset state whose delays and transitions at the kit grid's four corners and centre lie within 1 % or 0.5 ps of a slower state's is dropped before the full grid runs.
   * - C22
     - 4.4, pin capacitance of edges without an arc
     - An input edge that no swept arc gives (the data pin, the falling clock, the release of an asynchronous pin) has a bench of its own. The other inputs are quiet (clock and data low, asynchronous pins released), the pin takes a ramp at the middle slew of the cell's first arc, and ngspice integrates its source current between the threshold crossings of C4 and over a run 2 ns past the edge. The first piece is that edge's ``rise_capacitance`` or ``fall_capacitance`` and the settled charge over VDD enters ``capacitance``. Pin-level ``receiver_capacitance`` tables indexed by slew for such pins are not written yet.
   * - C23
     - 4.3, constraints
     - Offsets are measured between the delay-threshold crossings of the constrained pin's edge and of the clock edge, signed so that a larger offset is easier: setup, the data edge leads the clock; hold, the data edge follows it; recovery, the release leads the clock; removal, the release follows it. The constraint is the least passing offset. Setup, hold and recovery pass when the clock edge leaves Q at its expected level with a clock-to-Q delay of at most 1.1 times its value at a long offset. Removal passes when Q stays within 10 % of the supply of its reset level. Each run starts from a state loaded by a clock pulse or by the asynchronous pin. Every search is a bisection in one ngspice deck per cell and corner, stopping at an interval of 0.5 ps with a step count limited to what that takes from its bracket. The full range is plus and minus 4.096 ns (14 steps). A search with an estimate (an aged corner, from the fresh value; a refinement midpoint, from its neighbours) starts at plus and minus 20 % of it, at least 10 ps, needs a failing and a passing end, doubles the half-width at most twice, and else falls back to the full range with 14 steps. Grids are the kit's constraint grids. A fresh grid takes one round of refinement, splitting where interpolation misses a midpoint search by more than 2.5 % or 1 ps, because the tables bend hard at small slews and every further round splits the first cell again with its new centre still missing (helper runs at commit 354b98b on sky130 dfxtp_1: 105 core-seconds for one round, 231 for two, two misses either way). Every output drives the least load of the kit's clock-to-output table, and the maximum step of a run is a twenty-fifth of the clock-to-output delay. The own check compares direct searches on and off the grid (both axes, last interval) with the written tables within 5 % or 2 ps.
   * - C24
     - 5.1, duty of sequential arcs
     - A ``rising_edge`` arc runs three clock periods from a preload clock pulse, with the data toggling once per clock period, and its duty is taken over the last two, in which the flip-flop leaves the state and returns to it, so both output edges fall inside the window. A ``clear`` or ``preset`` arc asserts its pin for half a clock period with the clock running. The clock period follows the rule of C3, counts the eight edges on the longer input edge, and holds at least four clock-to-output settlings. A clock arc's second state runs the same window shifted by one period, so it is not run again.
   * - C25
     - 2, CI sample
     - sg13g2_dfrbp_1 is characterised in the full library of its kit and not in the CI sample. Its fresh sweep alone (two ``rising_edge`` arcs and the ``clear`` and ``preset`` arcs with two states each, 1352 points in the first round) took 2,373 core-seconds on one core in a run of this work at commit 60eb728, which then stopped at its last step on a leakage lookup that has since been replaced, and the two-core CI budget can't hold beside the rest of the sample. sky130_fd_sc_hd__dfxtp_1 stays in the sample, so the flip-flop code runs on every landing.
   * - C26
     - 10, own checks
     - The own check commands write every item to their file and leave the judgement to ``ogive check-summary``, which ``make checks`` runs for each kit and corner. A leakage, energy or pin capacitance miss that ``signoff/pending`` lists as ``ogive:miss:CORNER:ITEM``, with its reason, is printed and not counted, and a listed item within its bound counts as a miss, so that its row goes. A row that names an item of any other kind counts as a miss (finding M1 of the design review). A constraint table whose own check misses is left out of the written library by the kit file's ``left_out`` list (``CELL:TIMING_TYPE:EDGE``), and its row in ``signoff/pending`` gives the measured error. An entry that names no constraint edge of its cell stops the characterisation.
   * - C27
     - 4.2, grid (replaces the centre rule of C2)
     - A cell whose centre misses is split on the axis that explains the miss, not on both. For each axis the midpoints of the cell's own interval on its two edges (the slew midpoints at the cell's two loads, the load midpoints at its two slews) give the largest error of any quantity, state and edge over its bound. The axis with the larger error is split. Both are split where the errors are equal, where neither reaches half of its bound (the miss then comes from curvature inside the cell that neither edge shows, because bilinear interpolation holds a pure twist exactly), and where no edge midpoint was run (an aged corner, which runs no line midpoints). A line midpoint that misses still splits its own interval. With both axes split on every centre miss, the first round of sg13g2_dfrbp_1 at the fresh corner split every interval of both axes of all four arcs, although its line midpoints missed only in the first load interval (delay and transition) and in the third and fourth slew intervals (the second receiver piece), and the second round held 3148 points. With the rule above it held 568, and the fresh sweep took 1126 ngspice core-seconds, in runs of this work at commit 2241729 with the change applied, which are not kept. The same change cut the sweep of the existing CI sample from 3670 to 2356 core-seconds in runs made side by side on the same machine.
   * - C28
     - 4, loads of outputs not measured
     - In a cell with more than one output, every output other than the one a point measures drives 1 fF, the load of the preload and of the vector search, in every probe and point. A point used to leave such an output at the load of the point run before it, so the ``Q_N`` arcs of sg13g2_dfrbp_1 ran with ``Q`` at the largest load of its ``clear`` sweep. Every output's load is reached through its own 0 V source, and the internal energy of a point subtracts VDD times the charge into every other output that rises, as it does for the measured output (finding N1 of the design review). The power check loads the other outputs in the same way and subtracts VDD times 1 fF times their own swing where they rise.
   * - C29
     - 4, enable points (replaces the start of C16)
     - An enable point starts from a state prepared by a transient, not from the operating point of its inputs. Once in each deck and enable state, a preload transient drives the cell enabled with the side inputs of the arc's state of the other driven level, so the cell itself drives the output to the opposite rail. The related pin then disables the cell (a 20 ps ramp at 0.3 ns), the hold of C16 keeps the output at that rail from 0.5 ns, the side inputs move to the state's levels at 0.8 ns, and every internal net is read 5 ns later. Each point of the state holds every internal net at its read voltage through 1 S and the output at the opposite rail through the 1 mS hold until 5 ps before its edge. The power check runs the same preload before each enable point, so its energy and pin capacitance start from the same state. The prepared state is that of a driver whose data moved 5 ns before it is enabled again, not an equilibrium. A node between two devices that are both off while the cell is disabled (``net2`` of sg13g2_ebufn_2, between the pull-up devices) decays below threshold for microseconds, so the enable delay at a slow edge and a light load depends on how long the driver was disabled (finding P1 of the design review). From the operating point (0.19 V on ``net2``) the enable delay of sg13g2_ebufn_2 at age1y with a 1963 ps slew and 9.79 fF came out 159.5 ps, against 146.7 ps from a transient run of a driver disabled a few nanoseconds, in runs of this work at commit 2241729, which are not kept. The reading of each net 0.5 ns apart within 1 % of the supply only stops a preload that leaves a node still switching, because a node decaying below threshold moves by a few millivolts in that time wherever it stands (finding P2).
   * - C30
     - 4.3, constraint grids (replaces the refinement of C23)
     - A fresh constraint grid is refined at geometric midpoints. Each round runs a search at every midpoint not yet run: on every grid line the geometric midpoint of each interval (the square root of the product of its ends), and in every grid cell the point at the geometric midpoints of both of its intervals. Each search starts from the value that the table as it stands gives there by linear interpolation (bilinear at a cell centre), which is also the value that a timing tool would read there. An interval is split at its geometric midpoint where that estimate misses the search by more than 2.5 % or 1 ps, and a cell centre that misses splits both of its intervals. Where the points left to an axis are fewer than its missed intervals, the intervals of the largest misses are split. A round that splits nothing ends the refinement, and so does an arc whose axes have no points left. A two-axis table takes at most three rounds and six added points an axis. A pulse-width table (C31) takes at most ten rounds and ten added points, because the corner where the cell's own width meets the full-swing width is a kink that each round only brackets more closely (finding Q3). The kits' constraint axes are slews whose intervals grow geometrically (0.01, 0.5 and 1.5 ns on sky130, 0.0186, 0.51636, 1.263 and 2.5074 ns on sg13g2), and the tables bend hard at small slews. An arithmetic midpoint of the first interval lies where the table is already nearly straight, so every split there left the bend inside the new first interval and its centre still missing (C23). Three rounds of ten points gave sky130_fd_sc_hd__dfxtp_1 13 by 13 setup and hold tables whose aged corners cost about 2,100 more ngspice core-seconds a sample run than the two-core CI can hold (the 976 core-seconds of that run's fresh rounds and 0.86 core-seconds a search for the 728 searches of each aged grid, against about 160 core-seconds over the three corners at commit aa0a974; the run was made on the code of commit c133d21 before its limit of six points was set and is not kept), so a two-axis table stops at 9 by 9 there, and the misses that a third round found on that grid stand in ``signoff/pending``. An aged grid takes the fresh grid and runs no refinement, each search starting from the fresh value. The own check of C23 is unchanged for two-axis tables: direct searches at the first grid point and at the arithmetic centres of the first and last grid cells, within 5 % or 2 ps.
   * - C31
     - 4.3, minimum pulse width
     - Each clock pin gets a ``min_pulse_width`` group with ``rise_constraint`` (the high pulse) and ``fall_constraint`` (the low pulse), and each asynchronous pin one with the constraint of its asserted level only (``fall_constraint`` for an active-low ``RESET_B``). The index is the pin's own transition on the kit's template and grid (``related_pin_transition`` on sky130, ``constrained_pin_transition`` on sg13g2). Both edges of a pulse have the index slew on the kit's driver waveform, and the width runs between their delay-threshold crossings. A width passes when both of these hold. First, the pulse reaches full swing: the second edge starts no earlier than the first ends, so the width is at least the first edge's time from its delay-threshold crossing to its end plus the second edge's time from its start to its crossing (on the straight 20 to 80 % ramp of sky130, 1/0.6 times the slew). Second, the register does what the pulse asks. For a clock pulse, from a state loaded by a preload clock pulse with the data at the opposite level, and with the data held at the level to be stored, the output ends the run within 10 % of the supply of the stored level, with a delay from the active edge of the pulse of at most 1.1 times that of a pulse four preload units longer. A high pulse of a rising-edge register starts with its active edge, and a low pulse ends with it, after a preload that leaves the clock high and the data moved while it is high. For an asynchronous pulse, from the opposite state, with the clock at its inactive level and the data at the loaded level, the output ends the run within 10 % of the supply of the reset level, with a delay from the asserting edge of at most 1.1 times that of a long pulse. The constraint is the least passing width, and for a clock pulse the greater over both stored levels. It is found by the bisection of C23 on the width beyond the full-swing width, down to 0.5 ps; a width below the full-swing width fails without a run. A pulse that never reaches the rail is thus never written, which rules out the triangles of finding K4 that clocked the register while peaking at 0.54 VDD. Where the full-swing width sets an entry, a flip-flop still works with a clipped pulse 30 % shorter (finding Q1), as it does for the kits' own tables, which hold the same floor. The fresh grid takes the kit's slews and the refinement of C30, and an aged corner takes the fresh grid with each search starting from the fresh width. The own check runs direct searches at the first grid point and at the middle of every interval, and holds the written table, interpolated linearly, to them within 5 % or 2 ps. A run ends three output transitions after 1.1 times the long-pulse delay has passed since the later of the pulse's active edge and its second edge.
