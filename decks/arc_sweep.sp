* ogive arc sweep {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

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
