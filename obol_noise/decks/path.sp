* Timed path of kit cells

* load the models and the cells
.lib "{{models}}" {{process}}
.include "{{cells}}"
.temp {{temp}}

* drive the supply
vsupply vpwr 0 {{vdd}}

{{circuit}}

.control
set numdgt=12

* run both input edges in one transient
tran {{step}} {{stop}}
{{record}}
* measure and print the delays
{{measures}}

* print the last time point
let {{done}} = time[length(time) - 1]
print {{done}}

.endc

.end
