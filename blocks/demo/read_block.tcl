# Routed demo block in OpenSTA

foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
link_design demo
read_sdc $constraints
if {[info exists more_constraints]} {
    read_sdc $more_constraints
}
set_propagated_clock [all_clocks]
read_spef $parasitics
