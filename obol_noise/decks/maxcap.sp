* Maximum load {{title}}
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

* load the searches
{{vectors}}

* search every ramp and edge
let search = 0
let load = 0
let previous_load = 0
let miss = 0
let previous_miss = 0
let next = 0
let iteration = 0
let found = 0
while search < {{count}}
  let ramp = ramps[search]
  let low = lows[search]
  let high = highs[search]
  let load = {{first_load}}
  let iteration = 0
  let found = 0
  set index = "$&search"
  while iteration < {{limit}}
    alter @{{source}}[pulse] = [ $&low $&high {{start}} $&ramp $&ramp 1 2 ]
    alter cload $&load
    save {{saves}}
    tran {{step}} {{stop}} 0 {{step}}
    let done_search_$index = time[length(time) - 1]
    print done_search_$index

    * measure the output edge that follows
    if high > low
      meas tran slew trig v({{output}}) val={{in_rise_from}} {{in_rise_edge}}=1 targ v({{output}}) val={{in_rise_to}} {{in_rise_edge}}=1
    else
      meas tran slew trig v({{output}}) val={{in_fall_from}} {{in_fall_edge}}=1 targ v({{output}}) val={{in_fall_to}} {{in_fall_edge}}=1
    end
    let miss = slew - {{target}}
    let iteration = iteration + 1
    destroy all
    if abs(miss) < {{tolerance}}
      let found = 1
      break
    end

    * step by secant, at most a factor of three
    if iteration = 1
      let next = 2 * load
    else
      let next = load - miss * (load - previous_load) / (miss - previous_miss)
    end
    if next > 3 * load
      let next = 3 * load
    end
    if next < load / 3
      let next = load / 3
    end
    let previous_load = load
    let previous_miss = miss
    let load = next
  end

  let found_$index = found
  let iterations_$index = iteration
  let load_$index = load
  let slew_$index = miss + {{target}}
  print found_$index
  print iterations_$index
  print load_$index
  print slew_$index
  let search = search + 1
end
.endc
.end
