# ==============================================================================
# pre_cts.tcl  clock tree settings of the self-test logic
# ==============================================================================

# repair_clock_inverters would clone divider_inverter beside each coarse
# register and delete the pin that carries the generated clock divided, which
# crashes the clock tree builder.
set_dont_touch [get_cells divider_inverter]
