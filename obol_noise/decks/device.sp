* Device table {{title}}
.lib "{{models}}" {{process}}
.temp {{temp}}

* terminals, source at ground
vg g 0 0
vd d 0 0
vs s 0 0
vb b 0 0
x1 d g s b {{model}} w={{w}} l={{l}}

.control
set numdgt=12
set wr_singlescale
set appendwrite

* read the overlap capacitances
op
let cgso = {{device}}[cgso]
let cgdo = {{device}}[cgdo]
let cgbo = {{device}}[cgbo]
let done_op = 1
print cgso
print cgdo
print cgbo
print done_op
destroy all

* sweep drain and gate at every bulk voltage, then the low drain voltages in finer steps
{{bulks}}
let point = 0
while point < {{bulk_count}}
  let bulk = bulks[point]
  alter vb dc = $&bulk
  set index = "$&point"
  save v(g) v(d) v(b) i(vd) i(vb) {{device}}[qg] {{device}}[qd] {{device}}[qs] {{device}}[qb] {{device}}[ibd] {{device}}[ibs]
  dc vd {{drain_start}} {{drain_stop}} {{drain_step}} vg {{gate_start}} {{gate_stop}} {{gate_step}}
  wrdata sweep.txt v(g) v(d) v(b) i(vd) i(vb) {{device}}[qg] {{device}}[qd] {{device}}[qs] {{device}}[qb] {{device}}[ibd] {{device}}[ibs]
  let done_sweep_$index = v(g)[length(v(g)) - 1]
  print done_sweep_$index
  destroy all
  save v(g) v(d) v(b) i(vd) i(vb) {{device}}[qg] {{device}}[qd] {{device}}[qs] {{device}}[qb] {{device}}[ibd] {{device}}[ibs]
  dc vd 0 {{low_drain_stop}} {{low_drain_step}} vg {{gate_start}} {{gate_stop}} {{gate_step}}
  wrdata sweep_low.txt v(g) v(d) v(b) i(vd) i(vb) {{device}}[qg] {{device}}[qd] {{device}}[qs] {{device}}[qb] {{device}}[ibd] {{device}}[ibs]
  let done_low_$index = v(g)[length(v(g)) - 1]
  print done_low_$index
  destroy all
  let point = point + 1
end
alter vb dc = 0

* sweep each junction alone
save v(s) {{device}}[capbs]
dc vs {{source_start}} {{source_stop}} {{junction_step}}
wrdata source_junction.txt {{device}}[capbs]
let done_source_junction = v(s)[length(v(s)) - 1]
print done_source_junction
destroy all
alter vs dc = 0

save v(d) {{device}}[capbd]
dc vd {{drain_junction_start}} {{drain_junction_stop}} {{junction_step}}
wrdata drain_junction.txt {{device}}[capbd]
let done_drain_junction = v(d)[length(v(d)) - 1]
print done_drain_junction
destroy all

* step each terminal either side of each check bias
{{charge_runs}}

* drive each terminal in turn at each check bias
save i(vg) i(vd) i(vs) i(vb)
{{ac_runs}}
.endc
.end
