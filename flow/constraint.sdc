# ----------------------------------------------------------------------------
# constraint.sdc  timing of the SAR trim search at 10 MHz
# ----------------------------------------------------------------------------
current_design sar_fsm

# CLK is 10 MHz from the host, through a kit buffer (benches/rig.inc).
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5 % on every cell and net delay, late and early, beside the Liberty corners.
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# Inputs: the host drives RST_N, OVR and OVR_WORD from its registers on CLK
# (the RTL has no reset synchroniser, so RST_N's release is timed here by
# recovery and removal); CMP settles within the two cycles that a trial code
# is held. A fifth of the period for the driving side, 1 ns at least from its
# register.
set inputs [get_ports {rst_n cmp ovr ovr_word[*]}]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 1.0  $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs go to kit buffers beside the DAC and the divider (sky130_fd_sc_hd__buf_1,
# about 2 fF each) over a short route; the analog settles over two cycles.
set outputs [all_outputs]
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs
set_load 0.01 $outputs
