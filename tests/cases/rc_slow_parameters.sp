* RC stage values, slow
.param stage_r=2k stage_c=10f
