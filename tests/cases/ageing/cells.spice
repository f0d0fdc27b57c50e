* ----------------------------------------------------------------------------
* cells.spice  small cells for the shifted-netlist tests
* ----------------------------------------------------------------------------

.subckt case_nand2 A B VDD VSS Y
MN0 Y A mid VSS nch w=0.5u l=0.15u
MN1 mid B VSS VSS nch w=0.5u l=0.15u
MP0 Y A VDD VDD pch w=1u   l=0.15u
MP1 Y B VDD VDD pch w=1u l=0.15u
.ends

* a port already carries the name the gate node would get
.subckt case_clash A VDD VSS Y MN0_g
MN0 Y A VSS VSS nch w=0.5u l=0.15u
MP0 Y A VDD VDD pch w=1u l=0.15u
.ends
