current_design rq_seq

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
# en, fsel and rst_n come from the host's logic on this clock. The synchronisers cover a host
# that drives en or fsel from elsewhere.
set inputs [list [get_ports en] [get_ports fsel] [get_ports rst_n]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# CLOCK EDGE
# The clock arrives with 10 ns edges through 1 kOhm, as the benches drive it. A slow edge at
# the gate widens the skew between the tree's leaves, which a buffered edge would hide.
set_input_transition 8.0 [get_ports clk]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
