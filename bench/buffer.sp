input_buffer testbench: swing at 2.44 GHz, then TEST asserted
* ==============================================================================
* buffer.sp  input buffer swing, current and TEST clamp
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tail_bias.spice
.include ../spice/input_buffer.spice

.param vdd = 1.8
.param fin = 2.44e9

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

VDD      vdd     0   {vdd}
VEN      en      0   {vdd}
VTEST    test    0   pwl(0 0 6.5n 0 6.55n {vdd})
IREF     vdd     iref  20u
VSWITCH  switch  0   0.7

* ------------------------------------------------------------------------------
* VCO source
* ------------------------------------------------------------------------------
* 400 mVpp differential EMF, 50 ohm on each side

VSRCP    emfp    0   sin(0  0.1 {fin} 0 0 0)
VSRCN    emfn    0   sin(0 -0.1 {fin} 0 0 0)
RSRCP    emfp    inp  50
RSRCN    emfn    inn  50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XBIAS    iref en vbn vbnb vdd 0 tail_bias
XDUT     inp inn injp injn vbn vbnb en test vdd 0 input_buffer

* Ring gate line, estimated as a plain capacitance
CVBN     vbn     0   0.6p

* ------------------------------------------------------------------------------
* Injection switch loads
* ------------------------------------------------------------------------------
* One nfet_01v8_lvt switch gate and 10 fF of wire on each output, with the
* switch channel held at the ring tail level

XLOADP   switch injp switch 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XLOADN   switch injn switch 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
CWIREP   injp    0   10f
CWIREN   injn    0   10f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Figures are taken over eight input cycles from 3 ns with TEST low, and over
* 130 to 150 ns after TEST rises at 6.5 ns, when the gates rest at the TEST
* tap. Both supply figures count IREF.

.control
set num_threads=1
save v(injp) v(injn) i(VDD)
tran 5p 150n
linearize v(injp) v(injn) i(VDD)

let run_start  = 3e-9
let run_stop   = 3e-9 + 8/2.44e9
let test_start = 130e-9
let test_stop  = 150e-9
let in_run  = (time ge run_start) * (time le run_stop)
let in_test = (time ge test_start) * (time le test_stop)

let p_high = vecmax(v(injp) * in_run - 10 * (1 - in_run))
let p_low  = vecmin(v(injp) * in_run + 10 * (1 - in_run))
let n_high = vecmax(v(injn) * in_run - 10 * (1 - in_run))
let n_low  = vecmin(v(injn) * in_run + 10 * (1 - in_run))
let swing_p = p_high - p_low
let swing_n = n_high - n_low
let swing_min_mv = 1000 * (swing_p lt swing_n) * swing_p + 1000 * (swing_p ge swing_n) * swing_n
let idd_ma = -1000 * mean(i(VDD) * in_run) / mean(in_run)

let gate_p = vecmax(v(injp) * in_test - 10 * (1 - in_test))
let gate_n = vecmax(v(injn) * in_test - 10 * (1 - in_test))
let gate_test_mv = 1000 * (gate_p gt gate_n) * gate_p + 1000 * (gate_p le gate_n) * gate_n
let idd_test_ma = -1000 * mean(i(VDD) * in_test) / mean(in_test)

echo "swing_min_mv = $&swing_min_mv"
echo "out_high_v = $&p_high"
echo "out_low_v = $&p_low"
echo "idd_ma = $&idd_ma"
echo "idd_test_ma = $&idd_test_ma"
echo "gate_test_mv = $&gate_test_mv"
.endc

.end
