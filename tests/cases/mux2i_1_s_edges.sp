* mux2i_1 pin S with A1 high and with A0 high, rising and falling input into separate cells
.lib "{{models}}" tt
.include "{{cells}}"
.temp 25
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

* supply, held inputs and one straight ramp into each cell
vpwr vpwr 0 1.8
vlow low 0 0
vrise s_rise 0 pwl(0 0 {{start}} 0 {{end}} 1.8)
vfall s_fall 0 pwl(0 1.8 {{start}} 1.8 {{end}} 0)

* cells and loads with A0 low and A1 high, where Y inverts S
xa1_rise low vpwr s_rise 0 0 vpwr vpwr y_a1_rise sky130_fd_sc_hd__mux2i_1
xa1_fall low vpwr s_fall 0 0 vpwr vpwr y_a1_fall sky130_fd_sc_hd__mux2i_1
ca1_rise y_a1_rise 0 {{load}}
ca1_fall y_a1_fall 0 {{load}}

* cells and loads with A0 high and A1 low, where Y follows S
xa0_rise vpwr low s_rise 0 0 vpwr vpwr y_a0_rise sky130_fd_sc_hd__mux2i_1
xa0_fall vpwr low s_fall 0 0 vpwr vpwr y_a0_fall sky130_fd_sc_hd__mux2i_1
ca0_rise y_a0_rise 0 {{load}}
ca0_fall y_a0_fall 0 {{load}}

.control
set numdgt=12
tran {{step}} {{stop}} 0 {{step}}

* measure at 50%, 20% and 80% of 1.8 V
meas tran a1_high_fall_delay trig v(s_rise) val=0.9 rise=1 targ v(y_a1_rise) val=0.9 fall=1
meas tran a1_high_fall_slew trig v(y_a1_rise) val=1.44 fall=1 targ v(y_a1_rise) val=0.36 fall=1
meas tran a1_high_rise_delay trig v(s_fall) val=0.9 fall=1 targ v(y_a1_fall) val=0.9 rise=1
meas tran a1_high_rise_slew trig v(y_a1_fall) val=0.36 rise=1 targ v(y_a1_fall) val=1.44 rise=1
meas tran a0_high_rise_delay trig v(s_rise) val=0.9 rise=1 targ v(y_a0_rise) val=0.9 rise=1
meas tran a0_high_rise_slew trig v(y_a0_rise) val=0.36 rise=1 targ v(y_a0_rise) val=1.44 rise=1
meas tran a0_high_fall_delay trig v(s_fall) val=0.9 fall=1 targ v(y_a0_fall) val=0.9 fall=1
meas tran a0_high_fall_slew trig v(y_a0_fall) val=1.44 fall=1 targ v(y_a0_fall) val=0.36 fall=1

let done_0 = time[length(time) - 1]
print done_0
print a1_high_fall_delay
print a1_high_fall_slew
print a1_high_rise_delay
print a1_high_rise_slew
print a0_high_rise_delay
print a0_high_rise_slew
print a0_high_fall_delay
print a0_high_fall_slew
.endc
.end
