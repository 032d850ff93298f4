# First run of pufade paths: one path case timed with its parasitics, then written out as SDF
# The driver sets library, design, verilog, spef, sdc, sdf, nets and stages before sourcing this.

read_liberty $library
read_verilog $verilog
link_design $design
read_spef $spef
read_sdc $sdc

puts "pufade parasitics"
report_parasitic_annotation -report_unannotated

foreach net $nets {
    puts "pufade net $net"
    report_net -digits 6 $net
}

# every arc of every instance, for the stage checks and the SDF round trip
foreach instance [get_cells *] {
    foreach from [get_pins -of_objects $instance -filter "direction == input"] {
        foreach to [get_pins -of_objects $instance -filter "direction == output"] {
            puts "pufade arcs [get_full_name $from] [get_full_name $to]"
            report_edges -from $from -to $to -digits 9
        }
    }
}

# each stage entry is {instance from to edge_when_in_rises edge_when_in_falls}
foreach {launch column} {rise 3 fall 4} {
    set throughs {}
    foreach stage $stages {
        set edge [lindex $stage $column]
        lappend throughs -${edge}_through [get_pins [lindex $stage 0]/[lindex $stage 2]]
    }
    puts "pufade path $launch"
    report_checks -${launch}_from [get_ports in] {*}$throughs -to [get_ports out] \
        -format full -fields {slew cap input_pin} -digits 6
}

write_sdf -digits 6 -no_timestamp -no_version $sdf
