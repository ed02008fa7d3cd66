# Demo block constraints

current_design demo

set clk_period 2.5
set io_delay [expr $clk_period * 0.2]

# Let the timing step's frequency search set its own period, with the port delays of 400 MHz.
if {[info exists search_period]} {
    set clk_period $search_period
}

# clock at 400 MHz
create_clock -name core_clock -period $clk_period [get_ports CLK]

# Time the ports against the CLK fall, on which every register of the block launches and captures.
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay $io_delay -clock core_clock -clock_fall $inputs
set_output_delay $io_delay -clock core_clock -clock_fall [all_outputs]
