* Ideal-switch flip-flop of switch_flop.sp whose switches change where the
* clock crosses 1.44 V (80 % of the supply) instead of 0.9 V, so that they
* act later than the clock's delay threshold by 30 % of its 0 to 100 % time.
.subckt case_late_clock_flop CLK D RESET_B Q VDD VSS
* master: 2 kohm into 10 fF while the clock is below 1.44 V
Bmaster D stored I = (v(D, VSS) - v(stored, VSS)) * 5e-4 * 0.5 * (1 - tanh(1e5 * (v(CLK, VSS) - 1.44) + 10))
Cstored stored VSS 10f
* decision of the stored level
Bdecide decided VSS V = 0.9 * (1 + tanh(1e4 * (v(stored, VSS) - 0.9)))
* slave: 2 kohm into the output while the clock is above 1.44 V
Bslave decided Q I = (v(decided, VSS) - v(Q, VSS)) * 5e-4 * 0.5 * (1 + tanh(1e5 * (v(CLK, VSS) - 1.44) - 10))
Cout Q VSS 20f
* clear: 1 S from the stored node and from the output to VSS while RESET_B is low
Bclear_stored stored VSS I = v(stored, VSS) * 0.5 * (1 - tanh(1e5 * (v(RESET_B, VSS) - 0.9) + 10))
Bclear_q Q VSS I = v(Q, VSS) * 0.5 * (1 - tanh(1e5 * (v(RESET_B, VSS) - 0.9) + 10))
* leaks that give the held nodes an operating point
Rleak_stored stored VSS 1e12
Rleak_q Q VSS 1e12
Rsupply VDD VSS 1meg
.ends
