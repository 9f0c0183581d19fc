# Prove a mapped netlist equal to its design

# read the design as gold
yosys design -reset
yosys read_verilog $::env(OBOL_DESIGN)
yosys hierarchy -check -top $::env(OBOL_TOP)
yosys proc
yosys flatten
yosys rename $::env(OBOL_TOP) gold
yosys design -stash gold

# read the mapped netlist as gate
# Without -lib, read_liberty builds each cell from its function, and it stops
# on a cell output that has none, so no cell enters the proof as a black box.
yosys read_liberty $::env(OBOL_LIBERTY)
yosys read_verilog $::env(OBOL_NETLIST)
yosys hierarchy -check -top $::env(OBOL_TOP)
yosys flatten
yosys rename $::env(OBOL_TOP) gate
yosys design -stash gate

# build the miter
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

# prove the outputs equal
# One SAT step covers every input of a combinational design. A design with
# state stops here, because sat has no model of a flip-flop in this mode.
yosys sat -verify -prove-asserts -show-ports miter
yosys log "obol proof passed"
