* RC stage
.subckt rc_stage in out
r1 in out {stage_r}
c1 out 0 {stage_c}
.ends
