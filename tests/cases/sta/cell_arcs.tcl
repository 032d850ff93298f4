# Every edge from an input to an output of each instance

foreach instance [get_cells *] {
    foreach from [get_pins -of_objects $instance -filter "direction == input"] {
        foreach to [get_pins -of_objects $instance -filter "direction == output"] {
            puts "pufade arcs [get_full_name $from] [get_full_name $to]"
            report_edges -from $from -to $to -digits 9
        }
    }
}
