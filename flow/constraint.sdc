current_design lynsa_decoder

# Code clock, 300 MHz
create_clock -name CLKC -period 3.333 [get_ports CLKC]
set_clock_uncertainty -setup 0.2 [get_clocks CLKC]
set_clock_uncertainty -hold 0.05 [get_clocks CLKC]

# Drive and load
# Each EN and HI line crosses the array to one predriver, whose latch and wire we take as 30 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Code and reset from the baseband's registers
set inputs [get_ports {CODE[*] RSTN}]
set_input_delay -clock CLKC -max 1.5 $inputs
set_input_delay -clock CLKC -min 0.2 $inputs

# Unit enables and supply selects
# Give EN and HI a modest output delay, because the predrivers latch them on the phase clock, asynchronously to CLKC.
set outputs [get_ports {EN[*] HI[*]}]
set_output_delay -clock CLKC -max 1.0 $outputs
set_output_delay -clock CLKC -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
