# Autoranging controller: timing constraints

# core clock, 10 MHz
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# The ADC code, its strobe and the reset come from registers of the chip's core on the same
# clock, and every output is registered and read there again. We give each side 30 % of the
# period for the logic and wiring outside the block.
set io_fraction 0.3
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$io_fraction * $period}] -clock clk $inputs
set_output_delay [expr {$io_fraction * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# RNG0 and RNG1 run to the macro's range-select inputs at the block's edge, a long wire, so they
# get 50 fF; the current word and its flags go to the core's own registers.
set_load 0.05 [get_ports {rng[*]}]
set_load 0.02 [get_ports {current[*] valid overrange}]

# 5 % on-chip variation on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
