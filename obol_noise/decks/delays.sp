* Arc delays {{title}}
{{models}}

* tighten the local error control
* The delays take the same tolerances as the noise decks.
.options reltol=1e-4 trtol=1

* supply and inputs
vpwr vpwr 0 {{vdd}}
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 {{load}}

.control
set numdgt=12

* load the points of every group
* Load them before any analysis, so that they stay in the constant plot.
{{vectors}}
{{groups}}
let done_delays = {{count}}
print done_delays
.endc
.end
