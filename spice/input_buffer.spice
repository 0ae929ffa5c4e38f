* ==============================================================================
* input_buffer.spice  two-stage CML buffer driving the injection switches
* ==============================================================================

.subckt input_buffer INP INN INJP INJN VBNB EN TEST VDD VSS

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

XMLP     LOADP TEST  VDD   VDD      sky130_fd_pr__pfet_01v8     w=16   l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74 $ about 0.2 kohm in series with the load
XMLN     LOADN TEST  VDD   VDD      sky130_fd_pr__pfet_01v8     w=16   l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74 $ matched to XMLP
XR2P     LOADP DRVP  VSS            sky130_fd_pr__res_high_po   w=1.41 l=5.3                                            $ 1.5 kohm, 0.6 V at low resistors
XR2N     LOADN DRVN  VSS            sky130_fd_pr__res_high_po   w=1.41 l=5.3                                            $ matched to XR2P

XM2P     DRVN  FIRSTP SOURCE2 VSS   sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.16 ps=19.74 $ switches fully on the first stage swing
XM2N     DRVP  FIRSTN SOURCE2 VSS   sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.16 ps=19.74 $ matched to XM2P

XME2     SOURCE2 RUN TAIL2 VSS      sky130_fd_pr__nfet_01v8     w=20   l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74 $ about 40 mV of headroom
XMT2     TAIL2 VBNB  VSS   VSS      sky130_fd_pr__nfet_01v8     w=32   l=0.5  nf=64 ad=4.64  as=4.785 pd=50.56 ps=52.14 $ 64 fingers, 0.54 mA

* ------------------------------------------------------------------------------
* Switch gate coupling and bias
* ------------------------------------------------------------------------------
* The gates are AC coupled and sit at GATEBIAS, about 0.3 V above the ring's
* tail nodes, so the switches conduct only on the input's crests. Driven from
* the stage's own common mode they conducted on average, which pulled the ring
* 3% below its TEST-high frequency and let the tails latch at 1.5 V.

XCCP     DRVP  INJP                 sky130_fd_pr__cap_mim_m3_1  w=12  l=12                                              $ 0.3 pF, 80% of the swing into 65 fF of gate
XCCN     DRVN  INJN                 sky130_fd_pr__cap_mim_m3_1  w=12  l=12                                              $ matched to XCCP
XRGP     GATEBIAS INJP VSS          sky130_fd_pr__res_high_po   w=0.35 l=32                                             $ 30 kohm, corner near 15 MHz
XRGN     GATEBIAS INJN VSS          sky130_fd_pr__res_high_po   w=0.35 l=32                                             $ matched to XRGP

* tail replica
* A follower from VDD tracks the ring's tail nodes over process, supply and
* temperature. GATEBIAS sits a resistor ratio of (VDD - GATEBIAS) above it.
XMREPLICA VDD  VDD  REPLICA VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 30 uA/um, the pair near its crossing
XMRSINK  REPLICA EN   RSINKD VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off with EN low
XMRTAIL  RSINKD VBNB VSS   VSS      sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=8  ad=0.58  as=0.725 pd=6.32  ps=7.9   $ 8 fingers, near 70 uA
XRTOP2   BIASTOP GATEBIAS VSS       sky130_fd_pr__res_high_po   w=0.35 l=85                                             $ 85 kohm, about 10 uA
XROFFSET GATEBIAS REPLICA VSS       sky130_fd_pr__res_high_po   w=0.35 l=10                                             $ 10 kohm, gates about 0.3 V over the tails at tt
XMBTOP   BIASTOP ENB  VDD   VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off with EN low

* ------------------------------------------------------------------------------
* Gate clamp
* ------------------------------------------------------------------------------
* STOP is TEST or not EN. The loads and tail are already off, so the clamps
* only hold the gates against the 30 kohm bias resistors.

XMCLAMPP INJP  STOP  VSS   VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds 30 mV against 30 kohm
XMCLAMPN INJN  STOP  VSS   VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matched to XMCLAMPP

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
