* Pin capacitance window {{title}}
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* tighten the local error control
* The charge integrals take the same tolerances as the pin capacitance deck.
.options reltol=1e-4 trtol=1

* supply
vpwr vpwr 0 {{vdd}}

{{circuit}}

.control
set numdgt=12

* run both edges in one transient
* Each edge has circuits of its own, so each starts from its DC operating point.
tran {{step}} {{stop}} 0 {{step}}

* measure
{{measures}}

let done_tran = time[length(time) - 1]
print done_tran
.endc
.end
