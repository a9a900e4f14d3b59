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

* cell, with the constraint load on the output
{{INSTANCE}}
cload {{OUTPUT}} 0 {{LOAD}}p

.control
option num_threads=1
tran {{STEP}} {{STOP}}
let stop_time = time[length(time)-1]
print stop_time

* level at the end of the window
meas tran q_end find v({{OUTPUT}}) at={{END}}
print q_end

* clock to output, only where the output crossed
let delay = 0
meas tran delay trig v({{RELATED}}) val={{VMID}} td={{WINDOW}} rise=1 targ v({{OUTPUT}}) val={{VMID}} td={{WINDOW}} {{EDGE}}=1
if delay > 0
  print delay
end

* largest excursion back from the new rail once the output is close to it
let settle_time = 0
meas tran settle_time when v({{OUTPUT}})={{NEAR}} td={{WINDOW}} {{EDGE}}=1
if settle_time > 0
  meas tran far {{FAR}} v({{OUTPUT}}) from=$&settle_time to={{END}}
  let excursion = abs(far - {{RAIL}})
  print excursion
end
.endc
.end
