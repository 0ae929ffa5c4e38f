* startup: ring swing after enable, with the VCO running and TEST low
* ==============================================================================
* startup.sp  ring start-up and bias settling after EN rises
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

* Code 13 is the typical part's trimmed code.
.param vdd=1.8 code=13 codestep=1 codeinc=1 tsweep=0 test=0 tfall=1 fin=2.44e9 amp=0.1 ten=5n kick=0.17u
.include harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.out4p) v(xdut.xcore.out4n) v(xdut.vbn) v(xdut.vbnb) v(en)
tran 40p 120n
wrdata startup v(xdut.xcore.out4p) v(xdut.xcore.out4n) v(xdut.vbn) v(xdut.vbnb) v(en)
.endc
.end
