* measure the arc's delay with a full-swing edge at the load
* The input leaves its rest rail for the other along the pulse's own edge and stays there, and
* the run stops once the output passes half VDD. The delay runs from the input's 50% to the
* output's, and the settling window is three delays plus the floor.
alter @{{source}}[pulse] = [ $&arc_rest $&arc_other {{start}} {{edge}} {{edge}} 1 2 ]
op
set arc_upper = 0
if v({{output}}) gt {{half}}
  set arc_upper = 1
end
destroy all
let arc_upper = $arc_upper
save v({{input}}) v({{output}})
if arc_upper
  stop when v({{output}}) lt {{half}}
else
  stop when v({{output}}) gt {{half}}
end
tran {{step}} {{stop}} 0 {{step}}
delete all

* time both crossings
* Measure only a crossing that the extremes show, because a failed meas stops the job.
if arc_upper
  let arc_crossed = vecmin(v({{output}})) le {{half}}
else
  let arc_crossed = vecmax(v({{output}})) ge {{half}}
end
let arc_input = 0
let arc_output = 0
if arc_crossed
  meas tran arc_in when v({{input}})={{half}} cross=1
  meas tran arc_out when v({{output}})={{half}} cross=1
  let arc_input = arc_in
  let arc_output = arc_out
end
let arc_end = time[length(time) - 1]
let arc_value = arc_output - arc_input
print arc_crossed
print arc_input
print arc_output
print arc_end

* keep the delay past the analysis and set the window from it
* The delay passes through a variable, so it is rounded to six digits.
set arc_text = "$&arc_value"
destroy all
let arc_delay = $arc_text
let arc_settle = {{delays}} * arc_delay + {{floor}}
print arc_delay
print arc_settle
