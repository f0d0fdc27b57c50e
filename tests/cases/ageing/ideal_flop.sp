* ----------------------------------------------------------------------------
* ideal_flop.sp  switch flip-flops with level-1 stress observers
* ----------------------------------------------------------------------------
* Both latches are ideal switches onto 10 fF, so Q follows the slave node
* through 10 kOhm into the bench's load as a plain RC step. The switches turn
* at 0.9 V, half of VDD. RESET_B low clears both latches through 0.1 Ohm.
*
* Every MOSFET is an observer: its gate sits on one pin and its channel
* terminals on the rails, so its stress depends on that pin alone.

.subckt case_flop CLK D RESET_B VDD VSS Q
* master, open while CLK is low
Edata dbuf VSS D VSS 1
Smaster dbuf master VSS CLK clock_low
Cmaster master VSS 10f
* slave, open while CLK is high
Emaster mbuf VSS master VSS 1
Sslave mbuf slave CLK VSS clock_high
Cslave slave VSS 10f
* clear
Sclear_master master VSS VSS RESET_B clear_switch
Sclear_slave slave VSS VSS RESET_B clear_switch
* output
Eslave sbuf VSS slave VSS 1
Rout sbuf Q 10k
* observers
MPclock VDD CLK VDD VDD case_pmos w=1u l=1u
MNclock VDD CLK VSS VSS case_nmos w=1u l=1u
MNdata VDD D VSS VSS case_nmos w=1u l=1u
MPclear VDD RESET_B VDD VDD case_pmos w=1u l=1u
MPout VDD Q VDD VDD case_pmos w=1u l=1u
MNout VDD Q VSS VSS case_nmos w=1u l=1u
.model clock_low sw vt=-0.9 vh=0 ron=10 roff=1e12
.model clock_high sw vt=0.9 vh=0 ron=10 roff=1e12
.model clear_switch sw vt=-0.9 vh=0 ron=0.1 roff=1e12
.ends

* The same flop with its clock delayed by 2 ns on a matched line, so that
* its clock-to-output time, not its output transition, sets the period.
.subckt case_slow_flop CLK D RESET_B VDD VSS Q
Tclock CLK VSS clock VSS z0=50 td=2n
Rclock clock VSS 50
Edata dbuf VSS D VSS 1
Smaster dbuf master VSS clock clock_low
Cmaster master VSS 10f
Emaster mbuf VSS master VSS 1
Sslave mbuf slave clock VSS clock_high
Cslave slave VSS 10f
Sclear_master master VSS VSS RESET_B clear_switch
Sclear_slave slave VSS VSS RESET_B clear_switch
Eslave sbuf VSS slave VSS 1
Rout sbuf Q 10k
MPclock VDD CLK VDD VDD case_pmos w=1u l=1u
MNout VDD Q VSS VSS case_nmos w=1u l=1u
.model clock_low sw vt=-0.9 vh=0 ron=10 roff=1e12
.model clock_high sw vt=0.9 vh=0 ron=10 roff=1e12
.model clear_switch sw vt=-0.9 vh=0 ron=0.1 roff=1e12
.ends
