* Timing arc {{title}}
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* tighten the local error control
* The default tolerances move delays and transitions at large loads.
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

* run every point
* Each edge starts from DC, because the inner nodes of a stack settle by leakage
* over microseconds and a recent edge leaves them where the slowest state would not.
let point = 0
while point < {{count}}
  let ramp = ramps[point]
  let width = widths[point]
  let step = steps[point]
  let stop = stops[point]
  let load = loads[point]
  alter cload $&load
  set index = "$&point"

  * rising input
  alter @{{source}}[pulse] = [ 0 {{vdd}} {{start}} $&ramp $&ramp $&width 1 ]
  save {{saves}}
  tran $&step $&stop 0 $&step
  meas tran delay_in_rise trig v({{input}}) val={{input_level}} rise=1 targ v({{output}}) val={{output_level}} {{first_edge}}=1
  meas tran slew_in_rise trig v({{output}}) val={{first_from}} {{first_edge}}=1 targ v({{output}}) val={{first_to}} {{first_edge}}=1
  let settle_first = v({{output}})[0]
  let settle_rise_end = v({{output}})[length(time) - 1]
  let done_rise_$index = time[length(time) - 1]
  print delay_in_rise
  print slew_in_rise
  print settle_first
  print settle_rise_end
  print done_rise_$index
  destroy all

  * falling input
  alter @{{source}}[pulse] = [ {{vdd}} 0 {{start}} $&ramp $&ramp $&width 1 ]
  save {{saves}}
  tran $&step $&stop 0 $&step
  meas tran delay_in_fall trig v({{input}}) val={{input_level}} fall=1 targ v({{output}}) val={{output_level}} {{second_edge}}=1
  meas tran slew_in_fall trig v({{output}}) val={{second_from}} {{second_edge}}=1 targ v({{output}}) val={{second_to}} {{second_edge}}=1
  let settle_second = v({{output}})[0]
  let settle_end = v({{output}})[length(time) - 1]
  let done_fall_$index = time[length(time) - 1]
  print delay_in_fall
  print slew_in_fall
  print settle_second
  print settle_end
  print done_fall_$index
  destroy all
  let point = point + 1
end
.endc
.end
