* ogive arc sweep {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

* tolerance tighter than ngspice's default
.option reltol=1e-4

* supplies and inputs
{{sources}}

X1 {{ports}} {{cell}}

* output loads
{{loads}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{{body}}
.endc
.end
