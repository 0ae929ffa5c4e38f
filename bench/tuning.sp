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

* With TEST high the ring settles to within 0.1% of its final frequency about
* 200 ns after EN at ss_cold. The code then steps from 0 to 31 every 40 ns in
* one run, which keeps one mismatch sample across the sweep and waits for the
* gates once.
.param vdd=1.8 code=0 codestep=40n codeinc=1 tsweep=220n test=1 tfall=1 fin=2.44e9 amp=0 ten=2n kick=0.17u
.include harness.spice

.control
set wr_singlescale
set wr_vecnames
* only the vectors that are written, which saves a quarter to a third of the run
save v(clk) i(vdd)
tran 40p 1500n
wrdata tune v(clk) i(vdd)
.endc
.end
