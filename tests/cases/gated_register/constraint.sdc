# Gated register constraints

current_design gated_register

set clk_period 2.5
set io_delay [expr $clk_period * 0.2]

# Let the frequency search of anquo.timing set its own period, with the port delays of 400 MHz.
if {[info exists search_period]} {
    set clk_period $search_period
}

# clock at 400 MHz
create_clock -name clk -period $clk_period [get_ports CLK]

# Time the ports against the CLK fall, on which the gated flip-flops capture.
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay $io_delay -clock clk -clock_fall $inputs
set_output_delay $io_delay -clock clk -clock_fall [all_outputs]
