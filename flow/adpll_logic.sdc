# ------------------------------------------------------------------------------------------------
# adpll_logic.sdc
# Loop logic constraints for the ASAP7 flow, in ps and fF
# ------------------------------------------------------------------------------------------------

current_design adpll_logic
source /opt/signoff/sdc.tcl

# ================================================================================================
# Clocks
# ================================================================================================

set ref_period 2500
set div_period 1500

# div_clk runs at most at the modulator's fastest clock, 667 MHz at the shortest ratio of 6.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty 20 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ================================================================================================
# Drive and load
# ================================================================================================

set inputs_ref  [get_ports {rst_n s[*] cr[*] ch[*] cd[*] reg_write reg_address[*] reg_wdata[*]}]
set outputs_ref [get_ports {fine[*] band[*] restart e_dbg[*] fine_code[*] tracking reg_rdata[*] \
                            dither[*] dither_trim[*]}]
set outputs_div [get_ports {modulus[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ================================================================================================
# Port budgets
# ================================================================================================

set at_ref [at_mean_arrival ref_clk]
set at_div [at_mean_arrival div_clk]

# The TDC samples and the reset are budgeted 300 ps after the reference edge.
set_input_delay {*}$at_ref -max 300 [get_ports {rst_n s[*] cr[*] ch[*] cd[*]}]
set_input_delay {*}$at_ref -min 0   [get_ports {rst_n s[*] cr[*] ch[*] cd[*]}]

# The host changes the register port on the falling edge of ref_clk.
set host_inputs [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set_input_delay {*}$at_ref -max [expr {$ref_period / 2 + 200}] $host_inputs
set_input_delay {*}$at_ref -min [expr {$ref_period / 2}]       $host_inputs

set_output_delay {*}$at_ref -max 500 $outputs_ref
set_output_delay {*}$at_ref -min 0   $outputs_ref

# The divider takes a new modulus up to 400 ps after div_clk.
set_output_delay {*}$at_div -max [expr {$div_period - 400}] $outputs_div
set_output_delay {*}$at_div -min 0                          $outputs_div

# ================================================================================================
# Crossings
# ================================================================================================

# Word crossing, with restart and calibrate. The word stays in word_hold from its launch until
# the divider domain acknowledges it, and word_loaded takes it two divider edges after the
# toggle, which itself passes two flops. calibrate changes only while restart holds the divider,
# and restart is released several DCO periods before the first divider edge. The paths are
# bounded by one divider period instead of the edges' alignment.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] $div_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# Status crossing. The acknowledge passes two flops, the calibration reads whichever Gray copy
# of the divider count is not changing, and q is sampled at a reference edge whose phase to the
# divider edge the loop sets. The paths are bounded by one divider period.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $div_period
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
