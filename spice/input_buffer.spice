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
XRGP     GATEBIAS INJP VSS          sky130_fd_pr__res_high_po   w=0.35 l=10.5                                           $ 10 kohm, 3 ns with the coupling cap
XRGN     GATEBIAS INJN VSS          sky130_fd_pr__res_high_po   w=0.35 l=10.5                                           $ matched to XRGP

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
* Gate bias and TEST tap
* ------------------------------------------------------------------------------
* XMSWREP is a copy of one injection switch, diode-connected on the tail
* replica, so TAP is the gate level at which the switches conduct as the TEST
* trim needs and follows their threshold. In use, a fixed current through
* XROFFSET sets the gates below TAP, so the switches conduct on the crests
* alone. In TEST that current stops, XROFFSET carries nothing and the gates
* rest at TAP.
*
* The replica current is set by XRREF, not by the tail mirror. With the
* tail mirror's share, which rises about 3700 ppm/K, the switches conducted
* more at 85 C and the trimmed ring ran 5% low at ss_hot.

XMSWREP  TAP   TAP   TAILREP VSS    sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 nf=4  ad=4.64  as=6.96  pd=34.32 ps=51.48 $ the injection switch
XRREF    PREF  VSS   VSS            sky130_fd_pr__res_high_po   w=0.35 l=95                                             $ 95 kohm, 7.8 uA at tt
XMREFEN  REFD  EN    PREF  VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off with EN low
XMPDIODE REFD  REFD  VDD   VDD      sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=5  ad=1.45  as=1.74  pd=12.9  ps=15.48 $ five units of w=2
XMPTAP   TAP   REFD  VDD   VDD      sky130_fd_pr__pfet_01v8     w=22   l=0.5  nf=11 ad=3.19  as=3.48  pd=28.38 ps=30.96 $ eleven units, 16 uA at tt
XMPOFF   OFFS  REFD  VDD   VDD      sky130_fd_pr__pfet_01v8     w=30   l=0.5  nf=15 ad=4.35  as=4.64  pd=38.7  ps=41.28 $ fifteen units, 22 uA at tt
XMPOFFSW TAP   STOP  OFFS  VDD      sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ off in TEST
XROFFSET TAP   GATEBIAS VSS         sky130_fd_pr__res_high_po   w=0.35 l=5.85                                           $ 5.9 kohm, 0.16 V at tt

* offset sink, a copy of the same reference
* Any error between the offset source and this sink flows through XMSWREP
* and moves TAP as well as the drop across XROFFSET, so the run-mode gate
* level follows it at about 14 mV per uA. At w=3 l=0.5 the mirror spread the
* gate level over the mismatch samples by 21 mV (sigma), about 2.5% of the
* lock band; at w=12 l=2 by 8 mV. XROFFSET was trimmed with it to keep the
* nominal gate level.
XMPSINK  SINKG REFD  VDD   VDD      sky130_fd_pr__pfet_01v8     w=30   l=0.5  nf=15 ad=4.35  as=4.64  pd=38.7  ps=41.28 $ fifteen units, 22 uA at tt
XMNSINKD SINKG SINKG VSS   VSS      sky130_fd_pr__nfet_01v8     w=12   l=2    nf=3  ad=1.74  as=2.32  pd=12.87 ps=17.16 $ diode of XMNOFF, large for matching
XMNOFFSW GATEBIAS RUN OFFD  VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ off in TEST
XMNOFF   OFFD  SINKG VSS   VSS      sky130_fd_pr__nfet_01v8     w=12   l=2    nf=3  ad=1.74  as=2.32  pd=12.87 ps=17.16 $ 22 uA at tt, matched to XMNSINKD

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
