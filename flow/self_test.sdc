# ==============================================================================
# self_test.sdc  constraints of the self-test logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set clk_out_period  1.333            ;# 750 MHz, above the 719 MHz free-running maximum
set ref_clk_period  100.0            ;# 10 MHz bench reference
set crossing_bound  $clk_out_period  ;# window into the CLK_OUT synchronizer
set static_bound    10.0             ;# ns, signals at rest for a REF_CLK cycle or more
set input_bound     5.0              ;# ns, asynchronous pins to their first stage

create_clock -name CLK_OUT -period $clk_out_period [get_ports CLK_OUT]
create_clock -name REF_CLK -period $ref_clk_period [get_ports REF_CLK]

# The 10-bit count steps when fine wraps from 3 to 0. Its clock is created on
# the kit inverter after fine[1], because a generated clock on the register's
# own output stops the clock tree builder.
create_generated_clock -name divided -source [get_ports CLK_OUT] -divide_by 4 \
  [get_pins divider_inverter/Y]

# Once the tree is built the SDC is read again, and the clocks that it has just
# redefined must carry their tree delays.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set async_inputs [get_ports {ST_RST_N ST_START ST_SCLK}]
set outputs      [get_ports {ST_SDO ST_DONE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester supplies REF_CLK and reads ST_SDO and ST_DONE on its own slow
# strobe, so half a REF_CLK period is left for the pads and the board.
set_output_delay -clock REF_CLK -max [expr {$ref_clk_period / 2}] $outputs
set_output_delay -clock REF_CLK -min 0.0 $outputs

# The tester drives ST_RST_N, ST_START and ST_SCLK with no phase to REF_CLK.
# Each is captured by a two-flop synchronizer, so only a bound on its wire is
# kept and the hold check against REF_CLK is dropped.
set_input_delay -clock REF_CLK 0.0 $async_inputs
set_max_delay -ignore_clock_latency $input_bound -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

set window_reg        [get_cells {window$*}]
set reset_reg         [get_cells {reset_sync[1]$*}]
set clear_reg         [get_cells {count_clear_n$*}]
set meta_reg          [get_cells {enable_meta$*}]
set enable_sync_regs  [get_cells {enable_meta$* enable$*}]
set count_regs        [get_cells {fine*$* coarse*$*}]
set shift_regs        [get_cells {shift*$*}]

# window is one bit into the two-flop synchronizer enable_meta and enable,
# which takes it at any phase. Its wire is held to one CLK_OUT period so that
# the synchronizer keeps its settling time.
set_max_delay -ignore_clock_latency $crossing_bound -from $window_reg -to $meta_reg
set_false_path -hold -from $window_reg -to $meta_reg

# reset_n is released while window is low, so the synchronizer's D inputs are
# at rest when its reset lifts.
set_max_delay -ignore_clock_latency $static_bound -from $reset_reg -to $enable_sync_regs
set_false_path -hold -from $reset_reg -to $enable_sync_regs

# count_clear_n changes only while enable is low and fine and coarse are idle,
# one REF_CLK cycle before the window opens.
set_max_delay -ignore_clock_latency $static_bound -from $clear_reg -to $count_regs
set_false_path -hold -from $clear_reg -to $count_regs

# The count stops two CLK_OUT edges after the window closes and is loaded three
# REF_CLK cycles later, so it is static when the shift register takes it.
set_max_delay -ignore_clock_latency $static_bound -from $count_regs -to $shift_regs
set_false_path -hold -from $count_regs -to $shift_regs
