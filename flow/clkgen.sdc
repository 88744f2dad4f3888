# ============================================================================
# clkgen.sdc   Constraints of the clock generator logic
# ============================================================================
set ref_period 8.0
set div_period 4.7

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates, early and late, on cells and nets
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port groups
# ----------------------------------------------------------------------------
set apb_inputs    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs   [get_ports {prdata[*] pready pslverr}]
set analog_ref    [get_ports {band[*] icp_sel[*] bleed_sel[*] bias_en vco_en div_en
                              pump_en preset vco_start locked}]
set analog_div    [get_ports {p[*]}]

# ----------------------------------------------------------------------------
# Port budgets against the mean clock arrival
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival ref_clk]
set div_outside [at_mean_arrival div_clk]

set_input_delay  {*}$ref_outside -max [expr {0.40 * $ref_period}] $apb_inputs
set_input_delay  {*}$ref_outside -min [expr {0.05 * $ref_period}] $apb_inputs
set_output_delay {*}$ref_outside -max [expr {0.40 * $ref_period}] $apb_outputs
set_output_delay {*}$ref_outside -min 0.0                         $apb_outputs

# the analog controls are static between sequencer steps
set_output_delay {*}$ref_outside -max [expr {0.25 * $ref_period}] $analog_ref
set_output_delay {*}$ref_outside -min 0.0                         $analog_ref

# p sets the next modulus of the divider chain
set_output_delay {*}$div_outside -max [expr {0.30 * $div_period}] $analog_div
set_output_delay {*}$div_outside -min 0.0                         $analog_div

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# rst_n only clears the reset synchronisers of both clocks, so its assertion
# is bound to half a reference period and its release is left to them.
set_max_delay [expr {0.5 * $ref_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Crossings, at their first synchroniser stage
# ----------------------------------------------------------------------------
# The Gray count is sampled on the falling reference edge, which in lock lies
# 2.3 ns or more after the divider edge, so the count must settle at the
# sampling flops within 2.0 ns. Synthesis may merge the top Gray bit with the
# binary count, so the source is named by its clock.
set_max_delay 2.0 -ignore_clock_latency \
  -from [get_clocks div_clk] -to [get_pins {gray_fall*/D}]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins {gray_fall*/D}]

# toggle returned by the divider side, one reference period
set_max_delay $ref_period -ignore_clock_latency \
  -from [get_clocks div_clk] -to [get_pins {acknowledge_sync*/D}]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins {acknowledge_sync*/D}]

# The toggle and the word it guards, one divider period. The word is held
# until the toggle returns, at least two divider edges after it is taken.
# It carries the spread-spectrum enable, period, quotient and remainder
# with the modulator word, so none of them crosses on its own.
set_max_delay $div_period -ignore_clock_latency \
  -from [get_clocks ref_clk] -to [get_pins {request_sync*/D word_div*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins {request_sync*/D word_div*/D}]

# The modulator's run bit clears its own reset synchroniser on the divider
# side; the release is synchronised there.
set_max_delay $div_period -ignore_clock_latency \
  -from [get_clocks ref_clk] -to [get_pins {mash_reset_sync*/RESET_B}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins {mash_reset_sync*/RESET_B}]
