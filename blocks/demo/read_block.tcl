# Routed block in OpenSTA

foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
if {![info exists top]} {
    set top demo
}
link_design $top

# Set search_period before this, since the SDC reads it.
read_sdc $constraints
if {[info exists more_constraints]} {
    read_sdc $more_constraints
}
set_propagated_clock [all_clocks]
if {[info exists parasitics]} {
    read_spef $parasitics
}
