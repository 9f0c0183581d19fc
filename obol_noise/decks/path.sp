* Timed path of kit cells

* load the models and the cells
.lib {models} {process}
.include {cells}
.temp {temp}

* drive the supply
vsupply vpwr 0 {vdd}

{circuit}

.control

* run both input edges in one transient
tran {step} {stop}
{record}
* measure delays and transitions
{measures}

* report the last time point
let last = time[length(time)-1]
echo "obol last $&last"

.endc

.end
