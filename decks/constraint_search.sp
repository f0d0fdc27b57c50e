* ogive constraint search {{cell}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}

* tolerance tighter than ngspice's default
.option reltol=1e-4

* supplies
{{supplies}}

* inputs: a level and four edges in series, each shifted by its own delay
{{inputs}}

X1 {{ports}} {{cell}}

* output loads
{{loads}}

.control
set num_threads=1
set numdgt=10
{{body}}
.endc
.end
