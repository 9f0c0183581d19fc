* RC stage corners
.lib typical
.include "rc_parameters.sp"
.endl typical

.lib slow
.include "rc_slow_parameters.sp"
.endl slow
