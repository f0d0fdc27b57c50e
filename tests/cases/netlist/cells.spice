* ----------------------------------------------------------------------------
* cells.spice  netlist reader cases, mixed case and continuations
* ----------------------------------------------------------------------------

.subckt case_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nfet_case w=650000u l=150000u
X1 VPWR A Y VPB pfet_case W=1e+06u L=150000u
.ends

* ports and the second card are split over lines
.SUBCKT case_nand2_1 Y A B
+ VDD VSS
XP1 Y B VDD VDD pfet_case w=1.12u l=130.00n ng=1
XN1 net1 B VSS VSS nfet_case
+ w=740.00n l=130.00n m=1
* comment between cards
XN0 Y A net1 VSS nfet_case w = 740.00n l=130.00n
.ENDS

.subckt case_broken A Y
X0 nfet_case w=1u l=1u
.ends
