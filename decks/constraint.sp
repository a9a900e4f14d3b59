* crimp {{CELL}} {{ARC}} at {{CORNER}}, data slew {{SLEW}} ns, clock slew {{RELATED_SLEW}} ns, offset {{OFFSET}} ns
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

* cell, with the constraint load on every output
{{INSTANCE}}
{{LOADS}}

* keep only the measured nodes
.save {{SAVES}}

.control
option num_threads=1
{{TRAN}}
let stop_time = time[length(time)-1]
print stop_time
{{MEASURES}}
.endc
.end
