converter testbench: cml_to_cmos and converter_load driven by ring stage replicas
* ==============================================================================
* converter.sp  duty cycle, delay, current and input capacitance
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cml_to_cmos.spice
.include ../spice/converter_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd    = 1.8
.param fin    = 406.7e6
.param en     = 1
.param idrive = 220u
.param rcm    = 1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* VDUT feeds the converter and the clock buffer alone, so its current is idd_ma.
VDUT  VDD  0 {vdd}
VAUX  VAUX 0 {vdd}
VEN   EN   0 {vdd*en}

IREF  VAUX VBN 20u
XBIAS VBN  VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ring stage replicas
* ------------------------------------------------------------------------------
* Each replica is a CML stage with the delay cell's loads, fully switched by the
* sine pair, so that the devices under test see the ring's source impedance.
* RCM lowers the common mode of both loads. The 100 fF capacitors stand for the
* rest of the ring node (banks, feedback gates and wiring) and round the edges.
VGP   GP   0 sin(1.2  0.25 {fin})
VGN   GN   0 sin(1.2 -0.25 {fin})

RCM1  VAUX TOP1 {rcm}
XRL1P TOP1 R1P  0 sky130_fd_pr__res_high_po w=0.69 l=4.2
XRL1N TOP1 R1N  0 sky130_fd_pr__res_high_po w=0.69 l=4.2
XDR1P R1N  GP   T1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR1N R1P  GN   T1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
IDR1  T1   0    {idrive}
CN1P  R1P  0    100f
CN1N  R1N  0    100f

RCM2  VAUX TOP2 {rcm}
XRL2P TOP2 R2P  0 sky130_fd_pr__res_high_po w=0.69 l=4.2
XRL2N TOP2 R2N  0 sky130_fd_pr__res_high_po w=0.69 l=4.2
XDR2P R2N  GP   T2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR2N R2P  GN   T2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
IDR2  T2   0    {idrive}
CN2P  R2P  0    100f
CN2N  R2N  0    100f

* Load resistance at the corner
IREP  REP  0    100u
XREP  VAUX REP  0 sky130_fd_pr__res_high_po w=0.69 l=4.2

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
VAM1  R1P  INP  0
XDUT  INP  R1N  OUT VBN EN VDD 0 cml_to_cmos

VAM2  R2P  DINP 0
XLOAD DINP R2N  VBN EN VAUX 0 converter_load

* ------------------------------------------------------------------------------
* Clock entry
* ------------------------------------------------------------------------------
* CWIRE is the estimated wire load of CLK_OUT.
CWIRE OUT  0 20f
XCKB  OUT  0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
XFF1  CLK  0 0 0 VAUX VAUX Q1 sky130_fd_sc_hd__dfxtp_1
XFF2  CLK  0 0 0 VAUX VAUX Q2 sky130_fd_sc_hd__dfxtp_1
XFF3  CLK  0 0 0 VAUX VAUX Q3 sky130_fd_sc_hd__dfxtp_1
XFF4  CLK  0 0 0 VAUX VAUX Q4 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vaux) v(rep) v(vdd) v(inp) v(r1n) v(out) v(dinp) i(vdut) i(vam1) i(vam2)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let rop = (v(vaux) - v(rep))/100u
let vop = v(vdd)
setplot const
let rload   = op1.rop
let vsupply = op1.vop
let half    = vsupply/2
destroy op1

* ------------------------------------------------------------------------------
* Input cases
* ------------------------------------------------------------------------------
* The first case runs the replicas at the delay cell's own tail current and
* prints the plain names. Its swing over I*R is then used to set the tail and
* RCM of the others. Swing is peak to peak on one input and cm is its mean below
* VDD. Resistive loads cannot hold a 0.6 V swing less than about 0.32 V below
* VDD, so that corner of the range is left out.
compose swings values 0  0.40  0.40  0.60
compose drops  values 0  0.25  0.35  0.35
set names = ( nominal _swing040_cm025 _swing040_cm035 _swing060_cm035 )

let settle = 10n
let cycles = 20
let ratio  = 1
let ncase  = 0
while ncase < length(swings)
  if ncase = 0
    let idrive = 220u
    let rcm    = 1
  else
    let idrive = swings[ncase]/(ratio*rload)
    let rcm    = drops[ncase]/idrive - rload/2
  end
  if rcm < 1
    let rcm = 1
  end
  alterparam idrive = $&idrive
  alterparam rcm = $&rcm
  reset
  tran 2p 65n 0 5p

  let vdiff = v(inp) - v(r1n)
  let valid = 1

* Input period
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when vdiff=0 rise=1 td=$&settle > /dev/null
  meas tran tp2 when vdiff=0 rise=2 td=$&settle > /dev/null
  let period = tp2 - tp1

* Duty cycle and delay, cycle by cycle
  let trise = -1
  meas tran trise when v(out)=$&half rise=1 td=$&settle > /dev/null
  let tfirst = trise
  let dmin = 100
  let dmax = 0
  let dsum = 0
  let k = 0
  while k < cycles
    let tfall = -1
    let tnext = -1
    let tinr  = -1
    let tinf  = -1
    meas tran tfall when v(out)=$&half fall=1 td=$&trise > /dev/null
    meas tran tnext when v(out)=$&half rise=1 td=$&tfall > /dev/null
    let tstart = trise - period
    meas tran tinr when vdiff=0 rise=1 td=$&tstart > /dev/null
    let tstart = tfall - period
    meas tran tinf when vdiff=0 fall=1 td=$&tstart > /dev/null
    if tp2 < 0 | trise < 0 | tnext < 0 | tinr < 0 | tinf < 0
      let valid = 0
      break
    end
    let duty = 100*(tfall - trise)/(tnext - trise)
    if duty < dmin
      let dmin = duty
    end
    if duty > dmax
      let dmax = duty
    end
    let dsum = dsum + (trise - tinr) + (tfall - tinf)
    let trise = tnext
    let k = k + 1
  end
  let tlast = trise

* Current, swing and common mode over whole cycles
  let iavg  = 0
  let vhigh = 0
  let vlow  = 0
  let vmean = 0
  let dmean = 0
  meas tran iavg  avg i(vdut) from=$&tfirst to=$&tlast > /dev/null
  meas tran vhigh max v(inp)  from=$&tfirst to=$&tlast > /dev/null
  meas tran vlow  min v(inp)  from=$&tfirst to=$&tlast > /dev/null
  meas tran vmean avg v(inp)  from=$&tfirst to=$&tlast > /dev/null
  meas tran dmean avg v(dinp) from=$&tfirst to=$&tlast > /dev/null

* Input capacitance
* The switching pair is not a linear load, so its capacitance is taken from the
* quadrature part of the input current's fundamental over whole input cycles.
  let tin1 = -1
  let tin2 = -1
  meas tran tin1 when vdiff=0 rise=1 td=$&tfirst > /dev/null
  meas tran tin2 when vdiff=0 rise=$&cycles td=$&tin1 > /dev/null
  if tin1 < 0 | tin2 < 0
    let valid = 0
  end
  let omega = 2*pi*cycles/(tin2 - tin1)
  let wcos  = cos(omega*time)
  let wsin  = sin(omega*time)
  let vdut  = v(inp) - vmean
  let vload = v(dinp) - dmean
  let vc = 0
  let vs = 0
  let ic = 0
  let is = 0
  let uc = 0
  let us = 0
  let jc = 0
  let js = 0
  let prod = vdut*wcos
  meas tran vc integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = vdut*wsin
  meas tran vs integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = i(vam1)*wcos
  meas tran ic integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = i(vam1)*wsin
  meas tran is integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = vload*wcos
  meas tran uc integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = vload*wsin
  meas tran us integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = i(vam2)*wcos
  meas tran jc integ prod from=$&tin1 to=$&tin2 > /dev/null
  let prod = i(vam2)*wsin
  meas tran js integ prod from=$&tin1 to=$&tin2 > /dev/null

* Figures
  if valid > 0
    let swingpp = vhigh - vlow
    let dropcm  = vsupply - vmean
    let idd     = -1000*iavg
    let delay   = 1e12*dsum/(2*cycles)
    let cin     = 1e15*(ic*vs - is*vc)/(omega*(vc^2 + vs^2))
    let cdummy  = 1e15*(jc*us - js*uc)/(omega*(uc^2 + us^2))
    if ncase = 0
      set name = ""
      let ratio = swingpp/(idrive*rload)
    else
      let index = ncase + 1
      set name = $names[$&index]
    end
    echo "input_swing_v$name = $&swingpp"
    echo "input_cm_drop_v$name = $&dropcm"
    echo "duty_min_pct$name = $&dmin"
    echo "duty_max_pct$name = $&dmax"
    echo "idd_ma$name = $&idd"
    echo "delay_ps$name = $&delay"
    echo "cin_ff$name = $&cin"
    echo "cin_dummy_ff$name = $&cdummy"
  end

  set tplot = $curplot
  setplot const
  destroy $tplot
  let ncase = ncase + 1
end

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
alterparam en = 0
reset
tran 10p 20n
let iavg = 1
let vout = -1
meas tran iavg avg i(vdut) from=10n to=20n > /dev/null
meas tran vout find v(out) at=20n > /dev/null
if vout > -1
  let ioff = -1e6*iavg
  echo "idd_off_ua = $&ioff"
  echo "out_off_v = $&vout"
end
.endc

.end
