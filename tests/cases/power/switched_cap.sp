* switched_cap.sp  internal node and output switched between the rails
*
* When A rises past 1.2 V, N and Y connect to VDD, and they connect to VSS
* when A falls below 0.6 V, so the up and down switches never conduct at
* once. Each rising edge thus draws Cint VDD^2 from VDD besides the load's
* charge, and each falling edge draws nothing. An open switch is 1e12 ohm.
.subckt case_switched A Y VDD VSS
Sup_n   VDD N A VSS up_switch
Sdown_n N VSS VSS A down_switch
Sup_y   VDD Y A VSS up_switch
Sdown_y Y VSS VSS A down_switch
Cint N VSS 10f
.model up_switch sw vt=1.2 vh=0.01 ron=100 roff=1e12
.model down_switch sw vt=-0.6 vh=0.01 ron=100 roff=1e12
.ends
