=========================
ogive-drift method sheet
=========================

1. Design
=========

ogive-drift writes Liberty for standard cells from its own ngspice runs. For every cell of a kit the flow reads the kit subcircuit, finds the cell's arcs by simulation, sweeps every arc over an index grid and writes one Liberty fragment per cell and corner. Make merges the kit header and the fragments into one library per corner under ``build/KIT/CORNER/``. The command ``signoff`` then reads the libraries and simulates them again.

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

Two probes are run once for every arc, side state, input edge and load of a cell and corner, at the smallest and the largest slew of the arc's grid, and later rounds reuse them. Each probe stops where the output crosses 2 % of its final rail (ngspice ``stop when``). A probe whose output never settles ends at 30 ns and fails its measure, so the cell fails. From the two probes the flow keeps the longer time from the end of the input edge to settling, and the output transition of the fast probe.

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

The rule is proven by the GoogleTest cases ``SweepKitRun.Sky130QuarterStepAgrees`` and ``SweepKitRun.Sg13g2QuarterStepAgrees``. Each takes the arc of the kit's sample with the widest slew range (and of those the largest load), runs its slowest and fastest grid points on both edges, and runs them again at a quarter of the maximum step. Delay and transition must agree within 0.2 %. Before this rule, the fastest point of sg13g2_buf_8 (A to X rise, 18.6 ps and 1 fF) missed by 0.37 % in transition, with a step of a fiftieth of the fast probe's settling time.

``reltol`` is set to 1e-4. Delay is measured from the input to the output delay threshold, and transition between the slew thresholds divided by ``slew_derate_from_library``.

5. Grid
=======

The grid of each arc starts from the kit's own indices for that cell and arc. Each interval of either axis is tested at its midpoint against a direct run, at every point of the other axis, for delay and transition of both edges and every side state. The centre of every grid cell is tested against the mean of its four corners, because the errors of the two axes add there. An interval whose interpolation misses by more than 2.5 % or 1 ps is split at its midpoint, and a cell whose centre misses is split on both axes. Refinement stops after three rounds or six added points on an axis. Every kit point stays in the grid. The aged corners take the refined grid of the fresh corner of the same cell and test each of its cell centres once. Each table names a template of its own size (``ogive_delay_11x13``), and make merges the one-line templates of all cells.

6. Side states, capacitance, power and leakage
==============================================

Side states whose delay and transition tables lie within 1 % or 0.5 ps of each other form one group. Where an arc has more than one group, each group gets a conditional arc with the greatest entries of its states, and every arc also gets an unconditional one with the greatest entries over all states.

Pin capacitance is the charge into the pin over the supply swing, at the kit's middle slew and load of the first arc of that pin, for rising and falling inputs. Internal energy is the charge drawn from the power supplies over the run times VDD, less the leakage of the final state over the run, and less VDD times the charge delivered into the load where the output rises. That charge is the load capacitance times the output's own swing over the run, because a run that ends after settling leaves the load a few millivolts short of the rail, and C times VDD squared would then be too large. Leakage is VDD times the power supply current in every input state, and ``cell_leakage_power`` is the mean over states. The supply current carries the current of ngspice's gmin conductances, which is linear in gmin, so each state is solved at 1e-12 S and at 5e-13 S and the leakage is 2 F(g/2) - F(g). For sky130_fd_sc_hd__inv_1 with A low this gives 0.222 pW, where the default gmin alone gave 3.462 pW. The GoogleTest cases ``SweepKitRun.Sky130LeakageWithoutGmin`` and ``SweepKitRun.Sg13g2LeakageWithoutGmin`` compare both states of inv_1 of each kit with an operating point of their own at 1e-16 S, within 2 %.

7. Runs
=======

Each ngspice run is a separate process with one thread, in the worker's own folder under ``build/run/``. A run fails when ngspice exits non-zero, prints an error, reports a failed measure or gives a value that is not finite, and a failed run gives no value. Runs are cached under ``build/cache/`` by a SHA-256 key over the deck, the content of every included file, the model files and ``.spiceinit``, and the ngspice version.
