# Map a design onto one Liberty library and prove it equal

# read and flatten the design
yosys read_verilog $::env(OBOL_DESIGN)
yosys synth -flatten -top $::env(OBOL_TOP)

# map with the classic ABC mapper
# The default ABC script maps with &nf, which crashes (ABC status B) on a
# library that has no buffer and a cell of more than two inputs. The classic
# map command needs an inverter, a two-input NAND and at least three cell
# functions. It maps for delay first, with each pin's delay derived from the
# Liberty tables, and recovers area off the critical path.
yosys abc -liberty $::env(OBOL_LIBERTY) -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map"
yosys opt_clean

# count the cells
yosys tee -q -o $::env(OBOL_STAT) stat -json -liberty $::env(OBOL_LIBERTY)

# write the mapped netlist
# Enumerating turns ABC's generated names into plain ones such as _12_.
yosys rename -enumerate
yosys write_verilog -noattr $::env(OBOL_NETLIST)
yosys log "obol mapped"

# prove it equal to the design
source [file join [file dirname [info script]] prove.tcl]
