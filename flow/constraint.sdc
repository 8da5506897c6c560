# ------------------------------------------------------------------------------
# constraint.sdc    pll_ctrl clocks, ports and exceptions
# ------------------------------------------------------------------------------

current_design pll_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period   12.5
set fbclk_period 10.0
set port_share   0.2

create_clock -name clk80 -period $clk_period   [get_ports clk80]

# fbclk is 80 MHz at either channel. The band search counts it on bands well
# above the channels, which 100 MHz covers.
create_clock -name fbclk -period $fbclk_period [get_ports fbclk]

# The only path between the two clocks is the band counter's Gray count into
# its clk80 synchroniser, where one bit moves per fbclk edge.
set_clock_groups -asynchronous -group {clk80} -group {fbclk}

set_clock_uncertainty 0.10 [all_clocks]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set bus_inputs    [get_ports {en standby chan addr[*] wdata[*] we}]
set analog_inputs [get_ports {early vi_low vi_high wide}]

set_input_delay  [expr {$clk_period * $port_share}] -clock clk80 $bus_inputs
set_output_delay [expr {$clk_period * $port_share}] -clock clk80 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
# The analog flags reach only the first stage of their sync_bit, so they carry
# no timing of their own.
set_false_path -from $analog_inputs

# rst_n only clears the two reset_sync pairs at once, and their release is
# timed from the second stage in each domain.
set_false_path -from [get_ports rst_n]
