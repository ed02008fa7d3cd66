# Block timing

# read the routed block
source [file join [file dirname [info script]] read_block.tcl]

# clocks and worst slacks
foreach clock [all_clocks] {
    puts "summary: clock [get_name $clock] period [format %.6f [get_property $clock period]]"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# gated instances, of the cells with a SLEEP pin that the caller lists
set gated {}
foreach cell_name $gated_cells {
    foreach cell [get_cells -hierarchical * -filter "ref_name == $cell_name"] {
        lappend gated [get_full_name $cell]
    }
}
set gated [lsort $gated]
puts "summary: [llength $gated] gated instances"

# checks of the SLEEP pins
set sleep_pins {}
foreach name $gated {
    lappend sleep_pins [get_pins -of_objects [get_cells $name] -filter "lib_pin_name == SLEEP"]
}
puts "section: sleep checks"
if {[llength $gated]} {
    report_checks -to $sleep_pins -path_delay min_max -group_path_count [expr 2 * [llength $gated]] -endpoint_path_count 1 -format end -digits 4
}

# latest SLEEP fall and CLK fall of each gated instance
puts "section: sleep arrivals"
foreach name $gated {
    set cell [get_cells $name]
    puts "gated: $name"
    report_checks -unconstrained -fall_to [get_pins -of_objects $cell -filter "lib_pin_name == SLEEP"] -path_delay max -digits 4
    puts "clock arrival:"
    report_arrival [get_pins -of_objects $cell -filter "lib_pin_name == CLK"] -digits 4
}

# worst paths
puts "section: paths"
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
puts "section: end"
