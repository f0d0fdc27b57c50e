* ----------------------------------------------------------------------------
* two_outputs.sp  buffer whose second output follows the first
* ----------------------------------------------------------------------------
* Y follows A through 10 kOhm, and Z follows the node Y through another
* 10 kOhm, so the timing of Z depends on the load that Y drives. The MOSFET
* is an observer on A with no capacitance of its own.

.subckt case_two_outputs A Y Z VDD VSS
Ea abuf VSS A VSS 1
Ry abuf Y 10k
Ey ybuf VSS Y VSS 1
Rz ybuf Z 10k
MNa VDD A VSS VSS case_nmos w=1u l=1u
.ends
