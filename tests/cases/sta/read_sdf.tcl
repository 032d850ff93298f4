# Second run of the SDF round trip: every cell delay from the SDF of the first
# The test sets library and sdf before sourcing this.

read_liberty $library
read_verilog [file join [file dirname [info script]] cells.v]
link_design cells

# We set no slews or loads here, so an arc that the SDF misses is timed at zero
# slew and load and cannot match the first run by chance.
read_sdf $sdf
puts "pufade annotated"
report_annotated_delay -cell -report_annotated -report_unannotated

source [file join [file dirname [info script]] cell_arcs.tcl]
