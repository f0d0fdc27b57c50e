* three-state inverter on level-1 devices, for the weak-pull search
.subckt case_tristate_inv A EN VDD VSS Y
MP1 p1 A VDD VDD case_pmos w=2u l=0.2u
MP2 Y ENB p1 VDD case_pmos w=2u l=0.2u
MN2 Y EN n1 VSS case_nmos w=1u l=0.2u
MN1 n1 A VSS VSS case_nmos w=1u l=0.2u
MP3 ENB EN VDD VDD case_pmos w=1u l=0.2u
MN3 ENB EN VSS VSS case_nmos w=0.5u l=0.2u
.ends
