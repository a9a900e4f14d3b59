* crimp {{CELL}} {{PIN}} capacitance at {{CORNER}}, state {{STATE}}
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

* cell with open outputs
{{INSTANCE}}

.control
option num_threads=1
{{TRAN}}
let stop_time = time[length(time)-1]
print stop_time

* charge from the pin's source over each ramp and its settling
meas tran charge_rise integ i({{SOURCE}}) from={{RISE_FROM}} to={{RISE_TO}}
meas tran charge_fall integ i({{SOURCE}}) from={{FALL_FROM}} to={{FALL_TO}}
print charge_rise charge_fall
.endc
.end
