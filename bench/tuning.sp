* tuning: free-running frequency of the prescaler over its 32 trim codes
* ==============================================================================
* tuning.sp  free-running frequency against trim code, TEST high
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/delay_cell.spice
.include ../spice/cap_bank.spice
.include ../spice/cml_to_cmos.spice
.include ../spice/converter_load.spice
.include ../spice/input_buffer.spice
.include ../spice/tail_bias.spice
.include ../spice/ring.spice
.include ../spice/core.spice
.include ../spice/prescaler.spice

.param vdd=1.8 code=0 test=1 tfall=1 fin=2.44e9 amp=0 ten=2n kick=0.17u
.include harness.spice

* One run per code keeps one mismatch sample across the sweep. The switch
* gates reach the TEST tap about 100 ns after EN, so each run is 160 ns.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 40p 160n
  wrdata tune_$code v(clk) i(vdd)
end
.endc
.end
