# Second run of pufade paths: the cell delays of the first run, read back from its SDF
# The driver sets library, design, verilog and sdf before sourcing this.

read_liberty $library
read_verilog $verilog
link_design $design

# No parasitics, slews or loads here, so an arc that the SDF misses is timed
# at zero slew and load and cannot match the first run by chance.
read_sdf $sdf
puts "pufade annotated"
report_annotated_delay -cell -report_annotated -report_unannotated

foreach instance [get_cells *] {
    foreach from [get_pins -of_objects $instance -filter "direction == input"] {
        foreach to [get_pins -of_objects $instance -filter "direction == output"] {
            puts "pufade arcs [get_full_name $from] [get_full_name $to]"
            report_edges -from $from -to $to -digits 9
        }
    }
}
