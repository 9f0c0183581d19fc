* xor2_1 pin A with B low and with B high, rising and falling input into separate cells
.lib "{{models}}" tt
.include "{{cells}}"
.temp 25
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

* supply, held inputs and one straight ramp into each cell
vpwr vpwr 0 1.8
vlow low 0 0
vrise a_rise 0 pwl(0 0 {{start}} 0 {{end}} 1.8)
vfall a_fall 0 pwl(0 1.8 {{start}} 1.8 {{end}} 0)

* cells and loads with B low, where X follows A
xlow_rise a_rise low 0 0 vpwr vpwr x_low_rise sky130_fd_sc_hd__xor2_1
xlow_fall a_fall low 0 0 vpwr vpwr x_low_fall sky130_fd_sc_hd__xor2_1
clow_rise x_low_rise 0 {{load}}
clow_fall x_low_fall 0 {{load}}

* cells and loads with B high, where X inverts A
xhigh_rise a_rise vpwr 0 0 vpwr vpwr x_high_rise sky130_fd_sc_hd__xor2_1
xhigh_fall a_fall vpwr 0 0 vpwr vpwr x_high_fall sky130_fd_sc_hd__xor2_1
chigh_rise x_high_rise 0 {{load}}
chigh_fall x_high_fall 0 {{load}}

.control
set numdgt=12
tran {{step}} {{stop}} 0 {{step}}

* measure at 50%, 20% and 80% of 1.8 V
meas tran b_low_rise_delay trig v(a_rise) val=0.9 rise=1 targ v(x_low_rise) val=0.9 rise=1
meas tran b_low_rise_slew trig v(x_low_rise) val=0.36 rise=1 targ v(x_low_rise) val=1.44 rise=1
meas tran b_low_fall_delay trig v(a_fall) val=0.9 fall=1 targ v(x_low_fall) val=0.9 fall=1
meas tran b_low_fall_slew trig v(x_low_fall) val=1.44 fall=1 targ v(x_low_fall) val=0.36 fall=1
meas tran b_high_fall_delay trig v(a_rise) val=0.9 rise=1 targ v(x_high_rise) val=0.9 fall=1
meas tran b_high_fall_slew trig v(x_high_rise) val=1.44 fall=1 targ v(x_high_rise) val=0.36 fall=1
meas tran b_high_rise_delay trig v(a_fall) val=0.9 fall=1 targ v(x_high_fall) val=0.9 rise=1
meas tran b_high_rise_slew trig v(x_high_fall) val=0.36 rise=1 targ v(x_high_fall) val=1.44 rise=1

let done_0 = time[length(time) - 1]
print done_0
print b_low_rise_delay
print b_low_rise_slew
print b_low_fall_delay
print b_low_fall_slew
print b_high_fall_delay
print b_high_fall_slew
print b_high_rise_delay
print b_high_rise_slew
.endc
.end
