========================
ogive-drift ageing sheet
========================

1. Design
=========

Ageing enters every aged corner as a threshold shift on each transistor. The shift follows the parameter-evolution law of "Design for reliability", section 3 (Eqn. 3), in its quasi-static form, so a transistor's age is its stress time multiplied by its own duty factor:

    dVth = A * (duty * t) ^ n,  t in seconds

NMOS devices take a hot-carrier law and PMOS devices a bias-temperature law, both as threshold shifts under a DC model, as in the abstract of "Transistor/gate level reliability modeling". The shift always weakens the device. It is carried by a DC source in series with the gate (``Vdvth_X3 X3_g G DC value``), negative for NMOS and positive for PMOS, because both kits already set ``delvto`` inside their device subcircuits. Stress times are given in hours in ``kits/KIT/kit.toml`` (age1y 8766 h, age10y 87660 h) and turned into seconds in one function.

2. Laws
=======

The kits ship no ageing data, so both laws of each kit are assumptions. Their exponents and magnitudes are values typical of the literature for the supply voltage, chosen from the shift they give after ten years at full duty. They are listed below as written in ``kits/KIT/ageing.toml``.

.. list-table::
   :header-rows: 1

   * - Kit
     - Kind
     - Law
     - A (V/s^n)
     - n
     - dVth at 10 years, full duty
   * - sky130_fd_sc_hd (1.8 V)
     - NMOS
     - hot-carrier
     - 4.493e-06
     - 0.45
     - 30 mV
   * - sky130_fd_sc_hd (1.8 V)
     - PMOS
     - bias-temperature
     - 9.980e-04
     - 0.20
     - 50 mV
   * - sg13g2_stdcell (1.2 V)
     - NMOS
     - hot-carrier
     - 2.246e-06
     - 0.45
     - 15 mV
   * - sg13g2_stdcell (1.2 V)
     - PMOS
     - bias-temperature
     - 5.988e-04
     - 0.20
     - 30 mV

3. Duty factor
==============

For each arc, one switching period of its sensitised vector is simulated on the fresh netlist at the kit's middle slew and load. The related pin rises at a quarter of the period and falls at three quarters, with the side state held. The period is 20 times the slower output transition and never less than eight input edges. Source and drain are assigned by potential at every time point. A PMOS is under stress while its source-to-gate voltage exceeds its threshold magnitude, and an NMOS while it conducts in saturation. Thresholds come from the fresh Id-Vg run of the same device. A cell's netlist uses, for each transistor, the largest duty over the cell's arcs.

A three-state arc toggles its enable pin in the same way, in each state of its data inputs. While the output floats, it is pulled to the opposite rail of its driven level through 1 mS, switched on over 1 ps after the disabling edge ends and off 5 ps before the enabling edge starts, as another driver of the bus would. The output then swings fully in every period. The enable and disable arcs of a pin share one vector, so the disable arc is not run again. The lifetime fit of section 5 covers the data and enable arcs of a three-state cell but not its disable arcs, which stand in ``signoff/pending``. A floating internal node can settle near a device's threshold while the output is held, and the binary stress test is then sensitive to the threshold (design review J2).

A sequential arc runs three clock periods, and its duty is taken over the last two. The clock makes its active edge at a quarter of each period and its idle edge at three quarters. The first period loads the state's preload, so the flop enters the window from a known state. A clocked arc (CLK to Q) captures the state's inputs at the first clock edge of the window and the preload again at the second, so both output edges lie inside the window and the window repeats exactly, as in a flop that toggles on every clock. A clear or preset arc asserts its pin for half a clock period in the clock phase that the state names, while the clock keeps running, and the first clock edge after the release reloads the preload. Every input other than the clock and the related pin moves together between the preload's levels and the state's. The sequential search names the data pin alone in a preload, so every other input keeps the state's level there (RESET_B of sg13g2_dfrbp_1), and ``SequentialDuty.PreloadOfTheDataPinAlone`` holds such arcs to the duties of full preloads. The arc's output carries the middle load and every other output the bench's 1 fF. The events of one run are listed below in quarters of the clock period, counted from the start of the run.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocked arc
     - Clear or preset, clock idle at the assertion
     - Clear or preset, clock active at the assertion
   * - clock active edge
     - 1, 5, 9
     - 1, 5, 9
     - 1, 5, 9
   * - clock idle edge
     - 3, 7, 11
     - 3, 7, 11
     - 3, 7, 11
   * - inputs to the state's levels
     - 4
     - 3.5, 11.5
     - 5.5
   * - inputs back to the preload's levels
     - 8
     - 4.5
     - 6.5
   * - asynchronous pin asserted, released
     - none
     - 4, 6
     - 6, 8
   * - duty window
     - 4 to 12
     - 4 to 12
     - 4 to 12

The period rule above sets the clock period, with two additions. The eight edges are counted on the longer of the rising and falling input edge, and the period is at least four times the slowest settling of the output, from the start of the clock or asynchronous edge to the output's far slew threshold. The transitions and the settling are measured in a run of the same events at a clock period of 20 ns. In the window, the output must lie beyond the far slew threshold of its level at the state's edge, at the edge that returns it and at the end of the window, or the cell stops with an error. A clocked state whose inputs and preload are those of an earlier state swapped has the earlier window shifted by one clock period, so it is not run again. A clocked arc therefore has one column in the duty file (``CLK-Q``), and a clear or preset arc has one for each state, named with its type (``RESET_B-Q~clear:!CLK&D``). Setup, hold, recovery and removal have no run of their own.

4. Confirmation
===============

Every transistor of every corner netlist is run in one Id-Vg deck per corner, built from its own card and gate source, at a drain-source voltage of 50 mV and of VDD. The threshold is taken at 100 nA times W/L. An aged shift is confirmed when it equals the engine's within 1 mV or 2 %, with the same sign, and the aged current at ``|Vgs| = |Vds| = VDD`` is lower (equal where the shift is zero). A miss stops the flow before the corner is characterised.

5. Lifetime
===========

The critical shift of a transistor is the gate shift that lowers its current at ``|Vgs| = |Vds| = VDD`` by 10 %, read from its fresh Id-Vg curve, and its lifetime is ``(dVcrit / A) ^ (1/n) / duty``. For every arc, the delay at the kit's middle slew and load is simulated at 0.1, 1, 3 and 10 years and the shift is fitted as a power law on the logarithms. A 10 % loss of current lengthens a CV/I delay by 11.1 %, so the arc's lifetime is the time at which the fitted shift reaches 11.1 % of the fresh delay. The flow writes the transistor table, the arc fits and the list of arcs whose lifetime is shorter than a stress time to ``build/KIT/ageing.md``.

6. Results of the sample
========================

The figures below come from the ageing reports (``build/KIT/ageing.md``) of one sample flow (``make sample``, run by ``.ci/run``) at commit 5db603b, whose libraries are byte for byte the committed sample libraries. Its CI sample holds inv_1, buf_1, nand2_1, clkinv_8, ebufn_4 and dfxtp_1 on sky130_fd_sc_hd, and inv_1, buf_1, nand2_1, buf_8 and ebufn_2 on sg13g2_stdcell. Every aged shift of that run was confirmed by its Id-Vg run (74 transistors on sky130_fd_sc_hd and 22 on sg13g2_stdcell, at both aged corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130_fd_sc_hd
     - sg13g2_stdcell
   * - largest dVth at age10y
     - 50.0 mV (ebufn_4 PMOS X8, X11, X12 and X14 to X16, duty 1)
     - 30.0 mV (ebufn_2 PMOS XP0 to XP2, duty 1)
   * - largest NMOS dVth at age10y
     - 14.1 mV (dfxtp_1 X12, duty 0.187)
     - 4.94 mV (nand2_1 XN0, duty 0.0848)
   * - largest delay shift at age10y, middle point
     - 11.24 ps of 270.8 ps (dfxtp_1 CLK to Q, rise)
     - 34.42 ps of 512.7 ps (ebufn_2 TE_B to Z with A high, rise)
   * - fitted n of the edges that move with PMOS devices
     - 0.20 to 0.24
     - 0.20 to 0.23
   * - arcs with a lifetime shorter than a stress time
     - none
     - none

The NMOS duty of these cells is small (0.187 at most, on sky130_fd_sc_hd dfxtp_1 X12) because an NMOS is in saturation only while its drain switches. The edges driven through NMOS devices alone (the falling outputs of inv_1, nand2_1 and, on sky130_fd_sc_hd, clkinv_8, with a fitted n of 0.46 to 0.51) therefore move by under 1.6 ps at ten years on sky130_fd_sc_hd and under 3.9 ps on sg13g2_stdcell. Every other edge, among them both edges of the buffers, the three-state cells and dfxtp_1, moves with PMOS devices.
