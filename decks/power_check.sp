* ogive power check {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}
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
