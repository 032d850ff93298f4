# First run of the SDF round trip: delays from the Liberty tables, written out as SDF
# The test sets library, slew (ns), load (pF) and sdf before sourcing this.

read_liberty $library
read_verilog [file join [file dirname [info script]] cells.v]
link_design cells

set_input_transition $slew [all_inputs]
set_load $load [all_outputs]
write_sdf -digits 6 -no_timestamp -no_version $sdf

source [file join [file dirname [info script]] cell_arcs.tcl]
