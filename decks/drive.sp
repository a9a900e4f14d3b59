* crimp {{CELL}} {{PIN}} driven by {{DRIVER}} at {{CORNER}}, slew {{SLEW}} ns, into {{LOAD_NAME}}
.lib cornerMOSlv.lib {{SECTION}}
.include {{NETLIST}}
.include {{DRIVER_NETLIST}}
.temp {{TEMP}}
.param vdd={{VDD}}

* supplies
vvdd VDD 0 {{VDD}}
vvss VSS 0 0

* inputs
{{SOURCES}}
{{FINE}}

* driver and the pin's load
{{DRIVER_INSTANCE}}
{{LOAD}}

.control
option num_threads=1
* tight truncation error control, so a 10 ps driver edge is resolved
option trtol=1 chgtol=1e-16
{{TRAN}}
let stop_time = time[length(time)-1]
print stop_time
{{MEASURES}}
.endc
.end
