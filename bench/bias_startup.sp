bias_startup testbench: tail bias start-up from EN and from a supply ramp
* ==============================================================================
* bias_startup.sp  beta multiplier start-up, off current and loop response
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tail_bias.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Copies of the block
* ------------------------------------------------------------------------------
* XEN sees EN rise at 20 ns on a settled supply. XRAMP has EN tied to its
* supply, which ramps from 0 in 1 us. XAC has EN high at DC for the loop
* response. Each block has a supply meter of its own, and IREF is fed apart.

VDD      vdd      0        {vdd}
VBIAS    vdd      vddbias  0
VREF     vdd      vddref   0
VEN      en       0        pwl(0 0 20n 0 20.2n {vdd})
IREF     vddref   iref     20u
XEN      iref en vbn vbnb vddbias 0 tail_bias

VRAMP    vddramp  0        pwl(0 0 1u {vdd})
VRAMPM   vddramp  vddrampb 0
IREFR    vddramp  irefr    pwl(0 0 1u 20u)
XRAMP    irefr vddramp vbnr vbnbr vddrampb 0 tail_bias

VACM     vdd      vddac    0
IREFA    vdd      irefa    20u
XAC      irefa vdd vbna vbnba vddac 0 tail_bias

* ------------------------------------------------------------------------------
* Gate line loads
* ------------------------------------------------------------------------------
* VBN drives the 76 tail units of the ring and the converters, lumped as one
* device with its drain held at 0.6 V. Its drain current, divided by 76, is
* the unit tail current. VBNB drives the buffer's 108 fingers of w=0.5, fed
* from a source of their own.

VTAIL    tail     0        0.6
VBUFTAIL buftail  0        0.6
XTAIL    tail    vbn   0 0  sky130_fd_pr__nfet_01v8 w=152 l=0.5 nf=76  ad=22.04 as=22.33 pd=174.2 ps=176.5
XBUFTAIL buftail vbnb  0 0  sky130_fd_pr__nfet_01v8 w=54  l=0.5 nf=108 ad=7.83  as=7.9   pd=85.6  ps=86.5
CWIRE    vbn      0        30f

VTAILR   tailr    0        0.6
XTAILR   tailr   vbnr  0 0  sky130_fd_pr__nfet_01v8 w=152 l=0.5 nf=76  ad=22.04 as=22.33 pd=174.2 ps=176.5
XBUFTLR  buftail vbnbr 0 0  sky130_fd_pr__nfet_01v8 w=54  l=0.5 nf=108 ad=7.83  as=7.9   pd=85.6  ps=86.5
CWIRER   vbnr     0        30f

VTAILA   taila    0        0.6
XTAILA   taila vbna  0 0  sky130_fd_pr__nfet_01v8 w=152 l=0.5 nf=76  ad=22.04 as=22.33 pd=174.2 ps=176.5
CWIREA   vbna     0        30f

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
* A 0.5 uA step into NG of XEN at 300 ns shows the loop's step response. The
* AC current into NG of XAC gives the loop's closed-loop impedance, whose
* peak above its low-frequency value marks a poorly damped pole pair.

ISTEP    0        xen.ng   pwl(0 0 300n 0 300.2n 0.5u)
IPROBE   0        xac.ng   dc 0 ac 1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Settling is judged on the unit tail current, to 1% of its value at 290 ns.
* Four units of diode take IREF plus the on-chip share, so the share is
* 4 * (unit with EN high) - (unit with EN low), scaled to IREF.

.control
set num_threads=1

ac dec 20 10k 10g
let zng         = mag(v(xac.ng))
let zng_low     = zng[0]
let ng_peak_db  = 20 * log10(vecmax(zng) / zng_low)
let zng_low_k   = zng_low / 1000
echo "ng_peak_db = $&ng_peak_db"
echo "zng_low_k = $&zng_low_k"

op
let op_ng_v     = v(xac.ng)
set op_ng_v     = "$&op_ng_v"

tran 20p 1.3u
linearize v(vbn) v(xen.ng) v(xen.pg) i(VTAIL) i(VTAILR) i(VBIAS) i(VRAMPM) v(vddramp)

let unit      = -1e6 * i(VTAIL) / 76
let unitramp  = -1e6 * i(VTAILR) / 76
let en_rise   = 20e-9
let off       = (time ge 10e-9) * (time lt en_rise)
let final     = (time ge 280e-9) * (time lt 295e-9)
let after     = (time ge en_rise) * (time lt 295e-9)
let rampend   = 1e-6
let hold      = (time ge 1.28e-6)
let afterramp = (time ge rampend)
let stepped   = (time ge 300e-9) * (time lt 600e-9)
let rested    = (time ge 580e-9) * (time lt 600e-9)

let unit_off_ua  = mean(unit * off) / mean(off)
let unit_on_ua   = mean(unit * final) / mean(final)
let unit_ramp_ua = mean(unitramp * hold) / mean(hold)
let onchip_ua    = 20 * (4 * unit_on_ua / unit_off_ua - 1)
let idd_off_ua   = 1e6 * mean(i(VBIAS) * off) / mean(off)
let idd_on_ua    = 1e6 * mean(i(VBIAS) * final) / mean(final)

let outside       = abs(unit - unit_on_ua) gt (0.01 * unit_on_ua)
let vbn_settle_ns = 1e9 * max(vecmax(time * outside * after) - en_rise, 0)
let unit_peak_pct = 100 * (vecmax(unit * after) / unit_on_ua - 1)

let outsider       = abs(unitramp - unit_ramp_ua) gt (0.01 * unit_ramp_ua)
let ramp_settle_ns = 1e9 * max(vecmax(time * outsider * afterramp) - rampend, 0)
let ramp_error_pct = 100 * (unit_ramp_ua / unit_on_ua - 1)

let ng_before     = mean(v(xen.ng) * final) / mean(final)
let ng_after      = mean(v(xen.ng) * rested) / mean(rested)
let ng_step_mv    = 1000 * (ng_after - ng_before)
let ng_move       = (v(xen.ng) - ng_before) * stepped
let step_over_pct = 100 * (vecmax(ng_move) / (ng_after - ng_before) - 1)
let op_error_mv   = 1000 * ($op_ng_v - ng_before)

let startup_ok = (unit_on_ua gt 0.5 * unit_off_ua) * (abs(ramp_error_pct) lt 1) * (vbn_settle_ns lt 50) * (ramp_settle_ns lt 50)

echo "unit_off_ua = $&unit_off_ua"
echo "unit_on_ua = $&unit_on_ua"
echo "onchip_ua = $&onchip_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "unit_peak_pct = $&unit_peak_pct"
echo "ramp_settle_ns = $&ramp_settle_ns"
echo "ramp_error_pct = $&ramp_error_pct"
echo "startup_ok = $&startup_ok"
echo "ng_step_mv = $&ng_step_mv"
echo "step_over_pct = $&step_over_pct"
echo "op_error_mv = $&op_error_mv"
.endc

.end
