# Read one SDF or SPEF file onto its linked netlist

# read the library and the netlist
read_liberty $::env(OBOL_LIBERTY)
read_verilog $::env(OBOL_NETLIST)

# link the netlist
link_design $::env(OBOL_TOP)

# read the delays or parasitics
set read_file $::env(OBOL_READ)
switch -- [file extension $read_file] {
  .sdf {
    read_sdf $read_file
  }
  .spef {
    read_spef $read_file
  }
  default {
    error "no OpenSTA read for $read_file, expected .sdf or .spef"
  }
}

puts "obol done"
