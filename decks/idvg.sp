* ogive id-vg {{kit}}
{{models}}
.temp {{temperature}}

* one wrapper for each device, ports d g s b
{{wrappers}}

* gate sweep, PMOS gate mirrored below the supply
Vsupply supply 0 {{vdd}}
Vgate   gate_n 0 0
Egate   gate_p supply gate_n 0 -1

* linear and saturation benches
{{benches}}

.control
set num_threads=1
set wr_singlescale
dc Vgate 0 {{vdd}} {{step}}
{{writes}}
.endc
.end
