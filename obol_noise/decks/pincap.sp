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

* move one pin at a time, rising first
let pin = 0
while pin < {{count}}
{{alters}}
  save {{saves}}
  tran {{step}} {{stop}} 0 {{step}}

  * integrate the source currents
{{measures}}

  set index = "$&pin"
  let done_$index = time[length(time) - 1]
{{prints}}
  print done_$index
  destroy all
  let pin = pin + 1
end
.endc
.end
