* Pin capacitance {{title}}
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* tighten the local error control
* The charge integrals take the same tolerances as the timing decks.
.options reltol=1e-4 trtol=1

* supply and inputs
vpwr vpwr 0 {{vdd}}
{{sources}}

* cell and loads
{{instance}}
{{loads}}

.control
set numdgt=12

* load the input levels
{{vectors}}

* move one pin at a time
* Each edge starts from DC, because the inner nodes of a stack settle by leakage
* over microseconds and a recent edge leaves them where the slowest state would not.
let pin = 0
while pin < {{count}}
  set index = "$&pin"
{{levels}}

  * rising input
{{rise_alters}}
  save {{saves}}
  tran {{step}} {{stop}} 0 {{step}}
{{rise_measures}}
  let done_rise_$index = time[length(time) - 1]
{{rise_prints}}
  print done_rise_$index
  destroy all

  * falling input
{{fall_alters}}
  save {{saves}}
  tran {{step}} {{stop}} 0 {{step}}
{{fall_measures}}
  let done_fall_$index = time[length(time) - 1]
{{fall_prints}}
  print done_fall_$index
  destroy all
  let pin = pin + 1
end
.endc
.end
