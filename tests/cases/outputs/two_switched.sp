* ----------------------------------------------------------------------------
* two_switched.sp  two outputs switched between the rails together
* ----------------------------------------------------------------------------
* When A rises past 1.2 V, Y and Z connect to VDD, and they connect to VSS
* when A falls below 0.6 V, so the up and down switches never conduct at
* once. The cell has no internal node, so a rising edge draws from VDD only
* the charge of the two loads and a falling edge draws nothing.
.subckt case_two_switched A Y Z VDD VSS
Sup_y   VDD Y A VSS up_switch
Sdown_y Y VSS VSS A down_switch
Sup_z   VDD Z A VSS up_switch
Sdown_z Z VSS VSS A down_switch
.model up_switch sw vt=1.2 vh=0.01 ron=100 roff=1e12
.model down_switch sw vt=-0.6 vh=0.01 ron=100 roff=1e12
.ends
