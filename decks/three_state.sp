* ogive three-state bench {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

* tolerance tighter than ngspice's default
.option reltol=1e-4

* supplies and inputs
{{sources}}

X1 {{ports}} {{cell}}

* output nets: sense source, load and pull to a rail
{{loads}}

.control
set num_threads=1
{{body}}
.endc
.end
