* crimp {{CELL}} {{ARC}} at {{CORNER}}, slew {{SLEW}} ns, load {{LOAD}} pF
.lib cornerMOSlv.lib {{SECTION}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vdd={{VDD}}

* supplies
vvdd VDD 0 {{VDD}}
vvss VSS 0 0

* inputs
{{SOURCES}}
{{FINE}}

* cell, with the load on the measured output only
{{INSTANCE}}
cload {{OUTPUT}} 0 {{LOAD}}p

.control
option num_threads=1
* tight truncation error control, so a 10 ps output edge at 1 fF is resolved
* without a fine print step over the whole window
option trtol=1 chgtol=1e-16
{{TRAN}}
let stop_time = time[length(time)-1]
print stop_time
{{MEASURES}}
.endc
.end
