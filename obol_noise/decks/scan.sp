* Device current scans {{title}}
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

* sweep one voltage of each scan with the other two held
{{scan_runs}}
.endc
.end
