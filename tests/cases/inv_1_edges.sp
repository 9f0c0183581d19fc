* inv_1 rising and falling input into separate cells
.lib "{{models}}" tt
.include "{{cells}}"
.temp 25
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

* supply and one straight ramp into each cell
vpwr vpwr 0 1.8
vrise a_rise 0 pwl(0 0 {{start}} 0 {{end}} 1.8)
vfall a_fall 0 pwl(0 1.8 {{start}} 1.8 {{end}} 0)

* cells and loads
xrise a_rise 0 0 vpwr vpwr y_rise sky130_fd_sc_hd__inv_1
xfall a_fall 0 0 vpwr vpwr y_fall sky130_fd_sc_hd__inv_1
crise y_rise 0 {{load}}
cfall y_fall 0 {{load}}

.control
set numdgt=12
tran {{step}} {{stop}} 0 {{step}}

* measure at 50%, 20% and 80% of 1.8 V
meas tran fall_delay trig v(a_rise) val=0.9 rise=1 targ v(y_rise) val=0.9 fall=1
meas tran fall_slew trig v(y_rise) val=1.44 fall=1 targ v(y_rise) val=0.36 fall=1
meas tran rise_delay trig v(a_fall) val=0.9 fall=1 targ v(y_fall) val=0.9 rise=1
meas tran rise_slew trig v(y_fall) val=0.36 rise=1 targ v(y_fall) val=1.44 rise=1

* integrate each source's current over the first half of its ramp
meas tran rise_half_charge integ i(vrise) from={{start}} to={{middle}}
meas tran fall_half_charge integ i(vfall) from={{start}} to={{middle}}

let done_0 = time[length(time) - 1]
print done_0
print fall_delay
print fall_slew
print rise_delay
print rise_slew
print rise_half_charge
print fall_half_charge
.endc
.end
