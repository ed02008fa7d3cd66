# OpenSTA property probe of the SLEEP arrival

# read the routed block
puts "step: read the block"
source [file join [file dirname [info script]] read_block.tcl]

if {![info exists legal_instance]} {
    set legal_instance {counter[0].bit_register}
}
if {![info exists property_update]} {
    set property_update 0
}
set sleep_pin [get_pins -of_objects [get_cells $legal_instance] -filter "lib_pin_name == SLEEP"]

# update the timing first if asked
if {$property_update} {
    set order "after report_worst_slack"
    puts "step: report_worst_slack -max"
    report_worst_slack -max -digits 4
} else {
    set order "as the first timing query"
}

# query the arrivals
# Flush before each query: a crash would drop the buffered lines.
foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {
    puts "step: get_property $legal_instance/SLEEP $property $order"
    flush stdout
    set value [get_property $sleep_pin $property]
    puts "means: 3 get_property $legal_instance/SLEEP $property $order: returned [format %.4f $value]"
    flush stdout
}
puts "section: end"
