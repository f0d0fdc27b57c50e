* miller_gate.sp  gate capacitance with a Miller capacitance to a switching node
*
* The internal node M falls from VDD to 0 as A rises through 35 % of VDD,
* sharply enough to count as a step. Cg loads A to ground, Cm couples A to M,
* and Y follows M through an ideal buffer, so the sweep has an output to load.
.subckt case_miller A Y VDD VSS
Cg A VSS 2f
Bm M VSS V = V(VDD) * 0.5 * (1 + tanh((0.35 * V(VDD) - V(A, VSS)) / 0.005))
Cm A M 1f
Ey Y VSS M VSS 1
.ends
