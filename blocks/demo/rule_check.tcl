# SLEEP fall rule by OpenSTA data checks

# read the routed block
source [file join [file dirname [info script]] read_block.tcl]

# A data check pairs the SLEEP fall with the CLK fall one period early, and the explicit multicycle
# of 1 moves it to the CLK fall of the same cycle.
set gated {}
foreach gated_cell $gated_cells {
    foreach cell [get_cells -quiet * -filter "ref_name == $gated_cell"] {
        set sleep_pin [get_pins -of_objects $cell -filter "lib_pin_name == SLEEP"]
        set clock_pin [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
        set_data_check -fall_from $clock_pin -fall_to $sleep_pin -setup 0
        set_multicycle_path 1 -setup -fall_to $sleep_pin
        lappend gated $sleep_pin
    }
}
puts "summary: [llength $gated] gated instances"

# slack of every SLEEP fall
puts "section: rule"
report_checks -fall_to $gated -path_delay max -group_path_count [llength $gated] -endpoint_path_count 1 -format end -digits 4
puts "section: end"
