# Read one Liberty file, or one SDF file with its netlist

# read the library
read_liberty $::env(OBOL_LIBERTY)

# read the delays onto the linked netlist
if {[info exists ::env(OBOL_SDF)]} {
  read_verilog $::env(OBOL_NETLIST)
  link_design $::env(OBOL_TOP)
  read_sdf $::env(OBOL_SDF)
}

puts "obol done"
