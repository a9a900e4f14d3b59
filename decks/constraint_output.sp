* output {{INDEX}} ({{OUTPUT}}), expected to {{EDGE}}: level at the end of the window
meas tran q_end_{{INDEX}} find v({{OUTPUT}}) at={{END}}
print q_end_{{INDEX}}

* clock to output, only where the output crossed
let delay_{{INDEX}} = 0
meas tran delay_{{INDEX}} trig v({{RELATED}}) val={{VMID}} td={{WINDOW}} {{RELATED_EDGE}}=1 targ v({{OUTPUT}}) val={{VMID}} td={{WINDOW}} {{EDGE}}=1
if delay_{{INDEX}} > 0
  print delay_{{INDEX}}
end

* largest excursion back from the new rail once the output is close to it
let settle_time_{{INDEX}} = 0
meas tran settle_time_{{INDEX}} when v({{OUTPUT}})={{NEAR}} td={{WINDOW}} {{EDGE}}=1
if settle_time_{{INDEX}} > 0
  meas tran far_{{INDEX}} {{FAR}} v({{OUTPUT}}) from=$&settle_time_{{INDEX}} to={{END}}
  let excursion_{{INDEX}} = abs(far_{{INDEX}} - {{RAIL}})
  print excursion_{{INDEX}}
end
