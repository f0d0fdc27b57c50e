* ogive timed path {{design}}
* ----------------------------------------------------------------------------
* path.sp  transistor-level run of a timed path with its RC nets
* ----------------------------------------------------------------------------
{{models}}
{{includes}}
.temp {{temperature}}
.option reltol=1e-4

* supplies and ports
{{supplies}}
{{sources}}

* cells
{{instances}}

* nets
{{parasitics}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{step}} {{stop}} 0 {{step}}
wrdata path.txt {{probes}}
.endc
.end
