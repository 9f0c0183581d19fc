* Timing arc {{title}}
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* Tighten the local error control, which otherwise moves delays at large loads by up to 0.5%.
.options reltol=1e-4 trtol=1

* supply and held inputs
vpwr vpwr 0 {{vdd}}
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 1e-15

.control
set numdgt=12

* load the grid points
{{vectors}}

* run every point, rising input first
let point = 0
while point < {{count}}
  let ramp = ramps[point]
  let width = widths[point]
  let second = seconds[point]
  let step = steps[point]
  let stop = stops[point]
  let load = loads[point]
  alter @{{source}}[pulse] = [ 0 {{vdd}} {{start}} $&ramp $&ramp $&width 1 ]
  alter cload $&load
  save {{saves}}
  tran $&step $&stop 0 $&step

  * measure both edges
  meas tran delay_in_rise trig v({{input}}) val={{input_level}} rise=1 targ v({{output}}) val={{output_level}} {{first_edge}}=1
  meas tran slew_in_rise trig v({{output}}) val={{first_from}} {{first_edge}}=1 targ v({{output}}) val={{first_to}} {{first_edge}}=1
  meas tran delay_in_fall trig v({{input}}) val={{input_level}} td=$&second fall=1 targ v({{output}}) val={{output_level}} td=$&second {{second_edge}}=1
  meas tran slew_in_fall trig v({{output}}) val={{second_from}} td=$&second {{second_edge}}=1 targ v({{output}}) val={{second_to}} td=$&second {{second_edge}}=1

  * record the output before each edge and at the end
  meas tran settle_second find v({{output}}) at=$&second
  let settle_first = v({{output}})[0]
  let settle_end = v({{output}})[length(time) - 1]

  set index = "$&point"
  let done_$index = time[length(time) - 1]
  print delay_in_rise
  print slew_in_rise
  print delay_in_fall
  print slew_in_fall
  print settle_first
  print settle_second
  print settle_end
  print done_$index
  destroy all
  let point = point + 1
end
.endc
.end
