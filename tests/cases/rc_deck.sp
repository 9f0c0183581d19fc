* RC stage deck
.lib "{{library}}" typical
.include "{{stage}}"

* one pulse into one stage
v1 in 0 pulse(0 1 0.1n 10p 10p 1n 2n)
x1 in out rc_stage

.control
set numdgt=12
{{before}}
tran 1p 1n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val={{level}} rise=1
let done_0 = time[length(time) - 1]
{{done}}
print delay
let delay = 2 * delay
print delay
.endc
.end
