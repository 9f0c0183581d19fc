* RC stage values, typical
.param stage_r=1k stage_c=10f
