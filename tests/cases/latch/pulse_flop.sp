* Ideal-switch flip-flop as case_switch_flop, with its active-low clear
* through 2 kohm instead of 1 S, so that a clear pulse has a width to find.
.subckt case_pulse_flop CLK D RESET_B Q VDD VSS
* master: 2 kohm into 10 fF while the clock is low
Bmaster D stored I = (v(D, VSS) - v(stored, VSS)) * 5e-4 * 0.5 * (1 - tanh(1e5 * (v(CLK, VSS) - 0.9) + 10))
Cstored stored VSS 10f
* decision of the stored level
Bdecide decided VSS V = 0.9 * (1 + tanh(1e4 * (v(stored, VSS) - 0.9)))
* slave: 2 kohm into the output while the clock is high
Bslave decided Q I = (v(decided, VSS) - v(Q, VSS)) * 5e-4 * 0.5 * (1 + tanh(1e5 * (v(CLK, VSS) - 0.9) - 10))
Cout Q VSS 20f
* clear: 2 kohm from the stored node and from the output to VSS while RESET_B is low
Bclear_stored stored VSS I = v(stored, VSS) * 5e-4 * 0.5 * (1 - tanh(1e5 * (v(RESET_B, VSS) - 0.9) + 10))
Bclear_q Q VSS I = v(Q, VSS) * 5e-4 * 0.5 * (1 - tanh(1e5 * (v(RESET_B, VSS) - 0.9) + 10))
* leaks that give the held nodes an operating point
Rleak_stored stored VSS 1e12
Rleak_q Q VSS 1e12
Rsupply VDD VSS 1meg
.ends
