* ==============================================================================
* input_buffer.spice  two-stage CML buffer driving the injection switches
* ==============================================================================

.subckt input_buffer INP INN INJP INJN VBN VBNB EN TEST VDD VSS

* ------------------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------------------

XCINP    INP   GATEP                sky130_fd_pr__cap_mim_m3_1  w=10  l=10                                              $ about 0.2 pF, ten times the pair gate
XCINN    INN   GATEN                sky130_fd_pr__cap_mim_m3_1  w=10  l=10                                              $ matched to XCINP

XRTOP    VDD   BIAS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=41.2                                           $ 42 kohm
XRBOTTOM BIAS  DIVIDE VSS           sky130_fd_pr__res_high_po   w=0.35 l=107.4                                          $ 108 kohm, tail headroom at 1.62 V
XMDIVIDE DIVIDE EN    VSS   VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 12 uA

XRBIASP  BIAS  GATEP  VSS           sky130_fd_pr__res_high_po   w=0.35 l=19.1                                           $ 20 kohm, corner near 40 MHz
XRBIASN  BIAS  GATEN  VSS           sky130_fd_pr__res_high_po   w=0.35 l=19.1                                           $ matched to XRBIASP

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* The first stage follows EN alone and keeps running with TEST high, so the VCO
* sees the same load during trim as in use.

XR1P     VDD   FIRSTP VSS           sky130_fd_pr__res_high_po   w=1.41 l=8.0                                            $ 2.1 kohm, 0.45 V steers stage two fully
XR1N     VDD   FIRSTN VSS           sky130_fd_pr__res_high_po   w=1.41 l=8.0                                            $ matched to XR1P

XM1P     FIRSTN GATEP SOURCE1 VSS   sky130_fd_pr__nfet_01v8     w=16   l=0.15 nf=8  ad=2.32  as=2.9   pd=18.32 ps=22.9  $ wide for gm, near weak inversion
XM1N     FIRSTP GATEN SOURCE1 VSS   sky130_fd_pr__nfet_01v8     w=16   l=0.15 nf=8  ad=2.32  as=2.9   pd=18.32 ps=22.9  $ matched to XM1P

XME1     SOURCE1 EN  TAIL1 VSS      sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.16 ps=19.74 $ about 35 mV of headroom
XMT1     TAIL1 VBNB  VSS   VSS      sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=40 ad=2.9   as=3.045 pd=31.6  ps=33.18 $ 40 fingers, 0.33 mA

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* TEST stops the tail alone. The loads stay on VDD, so the outputs rest there
* and the coupled gates step down, away from conduction, when TEST falls.

XR2P     VDD   DRVP  VSS            sky130_fd_pr__res_high_po   w=1.41 l=6.0                                            $ 1.7 kohm, 0.6 V at low resistors
XR2N     VDD   DRVN  VSS            sky130_fd_pr__res_high_po   w=1.41 l=6.0                                            $ matched to XR2P

XM2P     DRVN  FIRSTP SOURCE2 VSS   sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.16 ps=19.74 $ switches fully on the first stage swing
XM2N     DRVP  FIRSTN SOURCE2 VSS   sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.16 ps=19.74 $ matched to XM2P

XME2     SOURCE2 RUN TAIL2 VSS      sky130_fd_pr__nfet_01v8     w=20   l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74 $ about 40 mV of headroom
XMT2     TAIL2 VBNB  VSS   VSS      sky130_fd_pr__nfet_01v8     w=32   l=0.5  nf=64 ad=4.64  as=4.785 pd=50.56 ps=52.14 $ 64 fingers, 0.54 mA

* ------------------------------------------------------------------------------
* Switch gate coupling
* ------------------------------------------------------------------------------

XCCP     DRVP  INJP                 sky130_fd_pr__cap_mim_m3_1  w=12  l=12                                              $ 0.3 pF, 80% of the swing into 65 fF of gate
XCCN     DRVN  INJN                 sky130_fd_pr__cap_mim_m3_1  w=12  l=12                                              $ matched to XCCP
XRGP     TAP   INJP  VSS            sky130_fd_pr__res_high_po   w=0.35 l=10.5                                           $ 10 kohm, 3 ns with the coupling cap
XRGN     TAP   INJN  VSS            sky130_fd_pr__res_high_po   w=0.35 l=10.5                                           $ matched to XRGP

* ------------------------------------------------------------------------------
* Tail replica
* ------------------------------------------------------------------------------
* A quarter of a delay cell at DC: two ring loads in series, a quarter of a
* pair device and three tail units on VBN, so TAILREP sits where the ring's
* tails sit over process, supply, temperature and the tail current.

XRR1     VDD   LOADREP1 VSS         sky130_fd_pr__res_high_po   w=0.69 l=5.2                                            $ ring load
XRR2     LOADREP1 LOADREP VSS       sky130_fd_pr__res_high_po   w=0.69 l=5.2                                            $ ring load
XMFOLLOW LOADREP LOADREP TAILREP VSS sky130_fd_pr__nfet_01v8    w=16   l=0.15 nf=4  ad=2.32  as=3.48  pd=18.32 ps=27.48 $ half of one ring pair device
XMREPEN  TAILREP EN  REPSRC VSS     sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ a quarter of the ring's enable switch
XMREPT   REPSRC VBN  VSS   VSS      sky130_fd_pr__nfet_01v8     w=6    l=0.5  nf=3  ad=0.87  as=1.16  pd=6.87  ps=9.16  $ three ring tail units, 60 uA

* ------------------------------------------------------------------------------
* Switch gate bias
* ------------------------------------------------------------------------------
* XMSWREPP and XMSWREPN are the two halves of one injection switch on the
* tail replica. Each is diode-connected through its gate resistor and takes
* the buffer's swing through a half-size coupling cap, as a switch gate does.
* TAP settles where their mean current equals the current fed into it, and
* the switch gates are biased from TAP, so the switches' mean conduction
* follows that current whatever the swing. In TEST the swing stops and the
* gates rest at the level of a plain diode at the tap current. With the
* input quiet in use they rest there too, one unit of current higher.
*
* The tap current is set by XRREF, not by the tail mirror. With the tail
* mirror's share, which rises about 3700 ppm/K, the switches conducted more
* at 85 C and the trimmed ring ran 5% low at ss_hot.
*
* XMREFEN is a follower of EN, so XRREF carries VDD less an NMOS VGS, which
* moves less with temperature than a PMOS diode's VSG. The lvt mirror leaves
* the follower that headroom. With the regular PMOS diode setting the drop,
* the tap current fell 26% at 1.62 V and 0 C, the trimmed ring ran 3.8%
* fast there, and a typical part lost 2.40 GHz.

XMSWREPP TAP   REPGP TAILREP VSS    sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 nf=2  ad=2.32  as=4.64  pd=17.16 ps=34.32 $ half of the injection switch
XMSWREPN TAP   REPGN TAILREP VSS    sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 nf=2  ad=2.32  as=4.64  pd=17.16 ps=34.32 $ matched to XMSWREPP
XCCREPP  DRVP  REPGP                sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5                                             $ half of XCCP, the same share of the swing
XCCREPN  DRVN  REPGN                sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5                                             $ matched to XCCREPP
XRREPP   TAP   REPGP VSS            sky130_fd_pr__res_high_po   w=0.35 l=21                                             $ 20 kohm, the time constant of XRGP
XRREPN   TAP   REPGN VSS            sky130_fd_pr__res_high_po   w=0.35 l=21                                             $ matched to XRREPP
CWREPP   REPGP VSS                  5f                                                                                  $ estimated wire, half of the switch gate's
CWREPN   REPGN VSS                  5f                                                                                  $ matched to CWREPP

XRREF    PREF  VSS   VSS            sky130_fd_pr__res_high_po   w=0.35 l=101.2                                          $ 101 kohm, 7.8 uA at tt
XMREFEN  REFD  EN    PREF  VSS      sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ follower of EN, long for matching
XMPDIODE REFD  REFD  VDD   VDD      sky130_fd_pr__pfet_01v8_lvt w=10   l=1    nf=5  ad=1.45  as=1.74  pd=12.9  ps=15.48 $ five units of w=2
XMPTAP   TAP   REFD  VDD   VDD      sky130_fd_pr__pfet_01v8_lvt w=22   l=1    nf=11 ad=3.19  as=3.48  pd=28.38 ps=30.96 $ eleven units, 17 uA at tt

* run-mode share
* One more unit in use puts the locked band's centre on the TEST-high
* frequency at tt.
XMPRUN   RUNS  REFD  VDD   VDD      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ one unit, 1.5 uA at tt
XMPRUNSW TAP   STOP  RUNS  VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in TEST

* ------------------------------------------------------------------------------
* Gate clamp
* ------------------------------------------------------------------------------
* With EN low the gates are held at VSS against the bias resistors.

XMCLAMPP INJP  ENB   VSS   VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds the gates against 10 kohm
XMCLAMPN INJN  ENB   VSS   VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matched to XMCLAMPP

* ------------------------------------------------------------------------------
* Enable logic
* ------------------------------------------------------------------------------
* RUN is EN and not TEST, built as NOR(ENB, TEST).

XMINVP   ENB   EN    VDD   VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ logic size
XMINVN   ENB   EN    VSS   VSS      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic size

XMNORP1  NORMID ENB  VDD   VDD      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ two in series
XMNORP2  RUN   TEST  NORMID VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ two in series
XMNORN1  RUN   ENB   VSS   VSS      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic size
XMNORN2  RUN   TEST  VSS   VSS      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic size

XMSTOPP  STOP  RUN   VDD   VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ logic size
XMSTOPN  STOP  RUN   VSS   VSS      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic size

.ends input_buffer
