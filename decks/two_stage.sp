* ogive two-stage {{driver}} into {{receiver}}
* ----------------------------------------------------------------------------
* two_stage.sp  driving-stage delay of a two-cell path
* ----------------------------------------------------------------------------
{{models}}
.include "{{driver_netlist}}"
.include "{{receiver_netlist}}"
.temp {{temperature}}
.option reltol=1e-4

* supplies and input
{{supplies}}
Vin in 0 pwl(0 0 1 0)

Xdriver   {{driver_ports}}   {{driver}}
Xreceiver {{receiver_ports}} {{receiver}}

* wire and output loads
Cwire drive 0 {{wire_load}}
Cload out   0 {{output_load}}

.control
set num_threads=1

* input rise
alter @vin[pwl] = {{rise_edge}}
tran {{step}} {{stop}} 0 {{step}}
meas tran delay_rise trig v(in) val={{half}} rise=1 targ v(drive) val={{half}} cross=1
destroy all

* input fall
alter @vin[pwl] = {{fall_edge}}
tran {{step}} {{stop}} 0 {{step}}
meas tran delay_fall trig v(in) val={{half}} fall=1 targ v(drive) val={{half}} cross=1
destroy all
.endc
.end
