# ----------------------------------------------------------------------------
# constraint.sdc    Clocks and ports of the test counter
# ----------------------------------------------------------------------------

current_design epilot_counter

set divout_period 5.0
set tclk_period   20.0
set port_share    0.2

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name divout -period $divout_period [get_ports divout]
create_clock -name tclk   -period $tclk_period   [get_ports tclk]

# The groups leave recovery and removal of clear at the divout flops untimed.
# Clear holds gate_sync low, so on release every divout flop but gate_meta (the
# first synchroniser stage) loads its reset value again at whichever edge comes.
set_clock_groups -asynchronous -group divout -group tclk

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set tester_inputs [get_ports {rst_n start window[*]}]
set_input_delay  -clock tclk   -max [expr {$port_share * $tclk_period}]   $tester_inputs
set_input_delay  -clock tclk   -min 0.0                                   $tester_inputs
set_output_delay -clock tclk   -max [expr {$port_share * $tclk_period}]   [get_ports done]
set_output_delay -clock tclk   -min 0.0                                   [get_ports done]

# The tester reads count only once done is high, so the bound below is loose
set_output_delay -clock divout -max [expr {$port_share * $divout_period}] [get_ports {count[*]}]
set_output_delay -clock divout -min 0.0                                   [get_ports {count[*]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
