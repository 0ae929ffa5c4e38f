* kick_noise: thermal noise of one ring load, which sizes the start-up source
* ==============================================================================
* kick_noise.sp  load noise current behind the start-up source
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* One ring load, as drawn in the delay cell, with its current sensed into
* 1 ohm. Its output node is held at the ring's common mode.
VDD    VDD   0     {vdd}
VIN    NODE  0     dc {vdd - 0.25} ac 1
XLOAD  SENSE NODE  0 sky130_fd_pr__res_high_po w=0.69 l=5.2
VSENSE VDD   SENSE 0
HOUT   OUT   0     VSENSE 1

* A sampled white source of rms s at step T has a one-sided density of
* s * sqrt(2 T), so the 100 ps source takes s = density / sqrt(2 * 100 ps).
.control
noise v(out) VIN dec 10 10meg 1g
setplot noise1
let density = mean(onoise_spectrum)
let kick_ua = density / sqrt(2 * 100e-12) * 1e6
print density kick_ua
.endc
.end
