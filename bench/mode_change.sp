* mode_change: start-up against a tail imbalance, and TEST falling in use
* ==============================================================================
* mode_change.sp  common-mode start-up and TEST release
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
.param vdd=1.8 code=13 codestep=1 codeinc=1 tsweep=0 test=0 tfall=1 fin=2.44e9 amp=0 ten=2n kick=0.17u
.param imbalance=0
.include harness.spice

* ------------------------------------------------------------------------------
* Common-mode imbalance
* ------------------------------------------------------------------------------
* For the first 20 ns after EN, 20 uA is drawn from each output of cell 1 and
* fed into each output of cell 2, which parts their common modes by about
* 60 mV in the sign of imbalance, then released.

ICM1P  xdut.xcore.out1p 0 pwl(0 0 {ten} 0 {ten + 100p} {20u * imbalance} {ten + 20n} {20u * imbalance} {ten + 20.1n} 0)
ICM1N  xdut.xcore.out1n 0 pwl(0 0 {ten} 0 {ten + 100p} {20u * imbalance} {ten + 20n} {20u * imbalance} {ten + 20.1n} 0)
ICM2P  0 xdut.xcore.out2p pwl(0 0 {ten} 0 {ten + 100p} {20u * imbalance} {ten + 20n} {20u * imbalance} {ten + 20.1n} 0)
ICM2N  0 xdut.xcore.out2n pwl(0 0 {ten} 0 {ten + 100p} {20u * imbalance} {ten + 20n} {20u * imbalance} {ten + 20.1n} 0)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Two quiet starts with TEST low and the imbalance of either sign, then a run
* with TEST high from EN and the input on, where TEST falls at 200 ns.

.control
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  alterparam imbalance = $sign
  reset
  save v(en) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n) v(xdut.xcore.out4p) v(xdut.xcore.out4n) v(xdut.xcore.xring_tail1) v(xdut.xcore.xring_tail2)
  tran 40p 120n
  wrdata imbalance_$sign v(en) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n) v(xdut.xcore.out4p) v(xdut.xcore.out4n) v(xdut.xcore.xring_tail1) v(xdut.xcore.xring_tail2)
end
alterparam imbalance = 0
alterparam test = 1
alterparam tfall = 200n
alterparam amp = 0.1
reset
save v(clk) v(sp) v(xdut.injp) v(xdut.injn) v(xdut.xcore.xring_tail1) v(xdut.xcore.xring_tail2) v(xdut.xcore.xring_tail3) v(xdut.xcore.xring_tail4)
tran 40p 560n
wrdata release v(clk) v(sp) v(xdut.injp) v(xdut.injn) v(xdut.xcore.xring_tail1) v(xdut.xcore.xring_tail2) v(xdut.xcore.xring_tail3) v(xdut.xcore.xring_tail4)
.endc
.end
