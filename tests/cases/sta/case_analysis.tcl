# Arcs of each pin pair under the case analysis of every side state, then under none
# The test sets library, slew (ns), load (pF), states and pairs before sourcing this.

read_liberty $library
read_verilog [file join [file dirname [info script]] cells.v]
link_design cells

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

proc report_pair {instance from to} {
    puts "pufade edges"
    report_edges -from $instance/$from -to $instance/$to -digits 6
    puts "pufade dcalc"
    report_dcalc -from $instance/$from -to $instance/$to -digits 6
    foreach edge {rise fall} {
        foreach delay {max min} {
            puts "pufade path $edge $delay"
            report_checks -through [get_pins $instance/$from] -${edge}_through [get_pins $instance/$to] \
                -path_delay $delay -fields input_pin -digits 6
        }
    }
}

foreach state $states {
    lassign $state instance from to side
    foreach {pin value} $side {
        set_case_analysis $value [get_pins $instance/$pin]
    }
    puts "pufade state $instance $from $to $side"
    report_pair $instance $from $to
    foreach {pin value} $side {
        unset_case_analysis [get_pins $instance/$pin]
    }
}

foreach pair $pairs {
    lassign $pair instance from to
    puts "pufade free $instance $from $to"
    report_pair $instance $from $to
}
