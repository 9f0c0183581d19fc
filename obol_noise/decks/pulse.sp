* Noise pulses {{title}}
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* tighten the local error control
* The failure times take the same tolerances as the timing decks.
.options reltol=1e-4 trtol=1

* supply and held inputs
vpwr vpwr 0 {{vdd}}
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 {{load}}

.control
set numdgt=12

* load the pulses
* Load them before any analysis, so that they stay in the constant plot.
{{vectors}}

* find the rest state before a rising pulse
* An operating point has no time axis, so its end is the length of its plot: one point.
alter @{{source}}[pulse] = [ 0 0 0 {{edge}} {{edge}} 1 2 ]
op
{{rise_rest}}
destroy all

* find the rest state before a falling pulse
alter @{{source}}[pulse] = [ {{vdd}} {{vdd}} 0 {{edge}} {{edge}} 1 2 ]
op
{{fall_rest}}
destroy all

* run every pulse
{{clock_start}}* Each pulse starts from the DC operating point at rest, because the inner nodes of a
* stack settle by leakage over microseconds and an earlier pulse leaves them elsewhere.
let number = 0
while number < {{count}}
  let rest = rests[number]
  let peak = peaks[number]
  let width = widths[number]
  let stop = stops[number]
  set index = "$&number"
  alter @{{source}}[pulse] = [ $&rest $&peak {{start}} {{edge}} {{edge}} $&width 1 ]
  save v({{input}}) v({{output}})
  tran {{step}} $&stop 0 {{step}}{{record}}

  * test the output against the failure level
  * Compare with gt, le and ge, because > and < on a let line redirect its output or input.
  let steady = v({{output}})[0]
  let deviation = vecmax(abs(v({{output}}) - steady))
  let high = steady gt {{vdd}} / 2
  if high
    let level = (1 - {{eta}}) * {{vdd}}
    let failed = vecmin(v({{output}})) le level
  else
    let level = {{eta}} * {{vdd}}
    let failed = vecmax(v({{output}})) ge level
  end

  * time the first crossing
  * Measure only a crossing that the extremes show, because a failed meas stops the job.
  let failure_time = 0
  if failed
    if high
      meas tran crossing when v({{output}})=$&level fall=1
    else
      meas tran crossing when v({{output}})=$&level rise=1
    end
    let failure_time = crossing
  end

  * print the test and the analysis end
  let steady_$index = steady
  let level_$index = level
  let deviation_$index = deviation
  let failed_$index = failed
  let failure_time_$index = failure_time
  let done_$index = time[length(time) - 1]
  print steady_$index
  print level_$index
  print deviation_$index
  print failed_$index
  print failure_time_$index
  print done_$index
  destroy all
  let number = number + 1
end
{{clock_end}}.endc
.end
