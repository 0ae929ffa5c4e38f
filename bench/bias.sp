tail_bias testbench: gate lines and supply current across an EN step
* ==============================================================================
* bias.sp  tail bias levels, current and VBNB settling
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tail_bias.spice
.include ../spice/input_buffer.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The block under test, IREF and the loads each have a supply meter of their
* own.

VDD      vdd      0        {vdd}
VBIAS    vdd      vddbias  0
VREF     vdd      vddref   0
VLOAD    vdd      vddload  0
VEN      en       0        pwl(0 0 10n 0 10.1n {vdd})
VTEST    test     0        0
IREF     vddref   iref     20u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT     iref en vbn vbnb vddbias 0 tail_bias

* ------------------------------------------------------------------------------
* VBN load
* ------------------------------------------------------------------------------
* The ring and converter tails and the buffer's tail replica are modelled as
* transistors (4 x 12, 7 and 3 units of w=2 l=0.5), each with a series EN
* switch between its drain and the pair sources, so the charge kicked back
* when EN rises is included. The pair sources
* sit at 0.65 V. The 0.2 pF capacitor is an estimated wire load that brings the
* line to about 0.6 pF.

VPAIR    pair     0        0.65
XSWRING1 pair en ring1 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XSWRING2 pair en ring2 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XSWRING3 pair en ring3 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XSWRING4 pair en ring4 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XSWCONV  pair en conv  0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XTRING1  ring1 vbn 0 0   sky130_fd_pr__nfet_01v8 w=24 l=0.5  nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XTRING2  ring2 vbn 0 0   sky130_fd_pr__nfet_01v8 w=24 l=0.5  nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XTRING3  ring3 vbn 0 0   sky130_fd_pr__nfet_01v8 w=24 l=0.5  nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XTRING4  ring4 vbn 0 0   sky130_fd_pr__nfet_01v8 w=24 l=0.5  nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XTCONV   conv  vbn 0 0   sky130_fd_pr__nfet_01v8 w=14 l=0.5  nf=7  ad=2.03 as=2.32 pd=16.0  ps=18.3
XSWREP   pair en rep   0 sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58  ps=6.58
XTREP    rep   vbn 0 0   sky130_fd_pr__nfet_01v8 w=6  l=0.5  nf=3  ad=0.87 as=1.16 pd=6.87  ps=9.16
CWIREVBN vbn      0        0.2p

* ------------------------------------------------------------------------------
* VBNB load
* ------------------------------------------------------------------------------
* The input buffer itself, with its input quiet, loads VBNB with its own tails.
* Its outputs carry a rough estimate of the injection switch load.

RQUIETP  inp      0        50
RQUIETN  inn      0        50
XBUFFER  inp inn injp injn vbn vbnb en test vddload 0 input_buffer
CLOADP   injp     0        25f
CLOADN   injn     0        25f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* EN rises at 10 ns. Levels and current are averaged over the last 10 ns, the
* off currents over 5 to 10 ns. idd_bias_ua counts IREF, idd_off_ua does not.
* The VBN line recovers from the kick of the ring tails with a time constant
* near 25 ns, hence the long run.

.control
set num_threads=1
save v(vbn) v(vbnb) i(VBIAS) i(VREF) i(VLOAD)
tran 10p 150n
linearize v(vbn) v(vbnb) i(VBIAS) i(VREF) i(VLOAD)

let en_rise  = 10e-9
let off      = (time ge 5e-9) * (time lt en_rise)
let on       = (time ge 140e-9)
let after    = (time ge en_rise)

let vbn_v       = mean(v(vbn) * on) / mean(on)
let vbnb_v      = mean(v(vbnb) * on) / mean(on)
let vbn_off     = mean(v(vbn) * off) / mean(off)
let idd_bias_ua = 1e6 * mean((i(VBIAS) + i(VREF)) * on) / mean(on)
let idd_off_ua  = 1e6 * mean(i(VBIAS) * off) / mean(off)
let idd_buffer_off_pa = 1e12 * mean(i(VLOAD) * off) / mean(off)

let outside        = abs(v(vbnb) - vbnb_v) gt (0.01 * vbnb_v)
let vbnb_settle_ns = 1e9 * (vecmax(time * outside * after) - en_rise)
let vbn_move_mv    = 1000 * vecmax(abs(v(vbn) - vbn_off) * after)

echo "vbn_v = $&vbn_v"
echo "vbnb_v = $&vbnb_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "vbnb_settle_ns = $&vbnb_settle_ns"
echo "vbn_move_mv = $&vbn_move_mv"
echo "idd_buffer_off_pa = $&idd_buffer_off_pa"
.endc

.end
