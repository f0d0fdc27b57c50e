* ogive arc sweep {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

* A tighter reltol keeps PSP from stopping on "timestep too small" in long
* sequences of transients.
.option reltol=1e-4

* supplies and inputs
{{sources}}

X1 {{ports}} {{cell}}

* output loads
{{loads}}

.control
set num_threads=1
{{body}}
.endc
.end
