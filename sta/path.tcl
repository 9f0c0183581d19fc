# Timed path delays of the chain

# read and link the chain
read_liberty $::env(OBOL_LIBERTY)
read_verilog $::env(OBOL_NETLIST)
link_design $::env(OBOL_TOP)

# set the input ramp and the load
set input_port [get_ports $::env(OBOL_INPUT)]
set output_port [get_ports $::env(OBOL_OUTPUT)]
set_input_transition $::env(OBOL_TRANSITION) $input_port
set_load $::env(OBOL_LOAD) $output_port

# load the outputs of the end net's other receivers
foreach {port load} $::env(OBOL_FANOUT_LOADS) {
  set_load $load [get_ports $port]
}

# annotate the delays of a written SDF
if {[info exists ::env(OBOL_SDF_IN)]} {
  read_sdf $::env(OBOL_SDF_IN)
}

# print the arrival at the end and at every pin for each input edge
foreach {edge output_edge} $::env(OBOL_EDGES) {
  set ends [find_timing_paths -${edge}_from $input_port -${output_edge}_to $output_port \
              -unconstrained -group_path_count 1]
  if {[llength $ends] == 0} {
    puts "obol nopath $edge"
    continue
  }
  set points [get_property [lindex $ends 0] points]
  foreach point $points {
    set pin [get_full_name [get_property $point pin]]
    puts "obol point $edge $pin [format %.6f [get_property $point arrival]]"
  }
  set arrival [get_property [lindex $points end] arrival]
  puts "obol arrival $edge [format %.6f $arrival]"
}

# print every timing group of each stage's arc
# A group's full name ends with its `when`, which OpenSTA prints with * for AND.
foreach {from to} $::env(OBOL_STAGES) {
  foreach arc [get_timing_edges -from $from -to $to] {
    set rise [format %.6f [get_property $arc delay_max_rise]]
    set fall [format %.6f [get_property $arc delay_max_fall]]
    puts "obol group $from $to [get_property $arc sense] $rise $fall [get_full_name $arc]"
  }
}

# write the path's delays
if {[info exists ::env(OBOL_SDF_OUT)]} {
  write_sdf -digits 6 $::env(OBOL_SDF_OUT)
}

puts "obol done"
