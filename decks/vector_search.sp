* ogive vector search {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies and inputs
{{sources}}

* output pulls
{{pulls}}

X1 {{ports}} {{cell}}

.control
set num_threads=1
{{body}}
.endc
.end
