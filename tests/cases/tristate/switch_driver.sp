* switch_driver.sp  ideal driver released by a switch
*
* Y follows A through a 1 ohm switch while EN is above 0.9 V. When EN falls
* past 0.9 V the switch opens (1e15 ohm), and Y then moves towards the
* pull's rail with the time constant of the pull resistor and the load.
.subckt case_switch_driver A EN Y VDD VSS
Edrive D VSS A VSS 1
Sdrive D Y EN VSS release_switch
.model release_switch sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
