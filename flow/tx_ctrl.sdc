# ============================================================================
# tx_ctrl.sdc  clk187 and port budgets of the slice logic
# ============================================================================

source /opt/signoff/sdc.tcl

set clk_period 5.333

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk187 -period $clk_period [get_ports clk187]
set_clock_uncertainty -setup 0.15 [get_clocks clk187]
set_clock_uncertainty -hold  0.05 [get_clocks clk187]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set host_inputs     [get_ports {addr[*] wdata[*] we rst_n}]
set word_inputs     [get_ports {word[*]}]
set analog_inputs   [get_ports dcd_out]
set host_outputs    [get_ports {rdata[*] word_clk}]
set data_outputs    [get_ports {d16[*]}]
set strobe_output   [get_ports strobe]
set analog_controls [get_ports {bias_en idle swing[*] post[*] pre[*] dcd_sel[*] swap}]
set dcc_code        [get_ports {code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 $host_outputs
set_load 0.020 [concat $data_outputs $strobe_output $analog_controls $dcc_code]

# rst_n reaches every register, and its removal time at the slow corner
# grows with its slew. Hold repair can only add delay ahead of a small
# fanout, so every driver is kept to 20 loads, which the clock tree's
# leaves (up to 18 registers) meet too.
set_max_fanout 20 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers once the tree
# is built, so the flow sources this file again after clock tree synthesis.
set outside [at_mean_arrival clk187]

# The host bus and the word source sit in the neighbouring digital block on
# the same clk187; they keep 40 % of the period for their launch and wiring.
set_input_delay  {*}$outside -max [expr {0.40 * $clk_period}] $host_inputs
set_input_delay  {*}$outside -min 0.0                         $host_inputs
set_output_delay {*}$outside -max [expr {0.40 * $clk_period}] [get_ports {rdata[*]}]
set_output_delay {*}$outside -min 0.0                         [get_ports {rdata[*]}]

# The word source launches on word_clk, so word arrives after the logic's
# share of word_clk (40 %) plus the source's own clock to output (10 %).
set_output_delay {*}$outside -max [expr {0.60 * $clk_period}] [get_ports word_clk]
set_output_delay {*}$outside -min 0.0                         [get_ports word_clk]
set_input_delay  {*}$outside -max [expr {0.50 * $clk_period}] $word_inputs
set_input_delay  {*}$outside -min 0.0                         $word_inputs

# Stage 1 of tx_ser16 samples d16 on the falling edge of clk187, half a period
# after launch; the other 10 % is its setup and the wire to the tree.
set_output_delay {*}$outside -max [expr {0.60 * $clk_period}] $data_outputs
set_output_delay {*}$outside -min 0.0                         $data_outputs

# tx_dcc's code register is open while clk187 is low, so the code must
# settle before the falling edge, as d16 does for stage 1.
set_output_delay {*}$outside -max [expr {0.60 * $clk_period}] $dcc_code
set_output_delay {*}$outside -min 0.0                         $dcc_code

# The codes and enables set bias and driver states that settle for
# microseconds; they still get a whole cycle, of which the slice keeps 60 %.
set_output_delay {*}$outside -max [expr {0.40 * $clk_period}] $analog_controls
set_output_delay {*}$outside -min 0.0                         $analog_controls

# dcd_out moves only after strobe rises (valid 1 ns later in tx_dcd), so it
# is timed as a round trip on clk187 rather than cut as asynchronous: strobe
# leaves within 30 % of the period and the decision is back by 55 %.
set_output_delay {*}$outside -max [expr {0.70 * $clk_period}] $strobe_output
set_output_delay {*}$outside -min 0.0                         $strobe_output
set_input_delay  {*}$outside -max [expr {0.55 * $clk_period}] $analog_inputs
set_input_delay  {*}$outside -min 0.0                         $analog_inputs
