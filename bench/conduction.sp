* conduction: injection switch conductance and tail harmonics in lock
* ==============================================================================
* conduction.sp  switch conduction of the locked prescaler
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

* The device probes need the schematic (signoff sim --schematic), because
* extracted devices are renumbered. Code 11 is the typical part's trimmed code.
.param vdd=1.8 code=11 test=0 fin=2.44e9 amp=0.1 ten=2n kick=0.17u
.include harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(sp) v(xdut.xcore.xring.tail1) v(xdut.xcore.xring.tail2) v(xdut.xcore.xring.tail3) v(xdut.xcore.xring.tail4)
+ @m.xdut.xcore.xring.xmi12.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xring.xmi12.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xring.xmi34.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xring.xmi34.msky130_fd_pr__nfet_01v8_lvt[id]
tran 40p 460n
wrdata conduction v(clk) v(sp) v(xdut.xcore.xring.tail1) v(xdut.xcore.xring.tail2) v(xdut.xcore.xring.tail3) v(xdut.xcore.xring.tail4)
+ @m.xdut.xcore.xring.xmi12.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xring.xmi12.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xring.xmi34.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xring.xmi34.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
