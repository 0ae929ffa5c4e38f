* ==============================================================================
* cml_to_cmos.spice  ring stage to rail-to-rail clock
* ==============================================================================

.subckt cml_to_cmos INP INN OUT VBN EN VDD VSS

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* Resistor loads keep the pair saturated at the crossing with 1.62 V and the
* input 0.35 V below VDD, where a PMOS diode load would push it into triode.
* The gain of about 4.5 divides the offset of the comparator behind it.
XT1   T1  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA, two bias units
XS1   C1  EN  T1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 50 mV drop
XP1   AN  INP C1  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset traded against 6 fF input load
XN1   AP  INN C1  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP1
XRP   VDD AP  VSS sky130_fd_pr__res_high_po w=0.35 l=18.6 $ 19.5 kohm, 0.4 V drop at the crossing
XRN   VDD AN  VSS sky130_fd_pr__res_high_po w=0.35 l=18.6 $ matched to XRP

* ------------------------------------------------------------------------------
* Current comparator
* ------------------------------------------------------------------------------
* A single mirror-loaded output pulls up and down through different paths, so
* its duty cycle would move with the corner. Here each of OP and ON is pulled up
* by one side's current and down by the other's, so they are complementary and
* both edges of the clock are taken from the pair alike (see Inverters).
XT2   T2  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, fast OP slew limits mismatch
XS2   C2  EN  T2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 30 mV drop
XINP  DP  AP  C2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully switched by the preamplifier
XINN  DN  AN  C2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XINP

XLDP  DP  DP  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low VSG, keeps XINP saturated
XLDN  DN  DN  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XLDP
XSRCP OP  DP  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XSRCN ON  DN  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XCPYP MP  DP  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XCPYN MN  DN  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy

* The NMOS mirrors are long to run at a high overdrive, because their mismatch
* would otherwise dominate the duty-cycle spread.
XMDP  MP  MP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high overdrive for matching
XMDN  MN  MN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDP
XSNKP OP  MN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy
XSNKN ON  MP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* OP is held high and ON low, the state the cross-coupled pair below agrees
* with, so no stage fights while EN is low. Each output node carries one PMOS
* and one NMOS clamp drain to keep their loads equal.
XENI  ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XENP  ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XOFDP DP  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage only
XOFDN DN  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage only
XOFPP OP  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage only
XOFPN OP  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load balance, always off
XOFNN ON  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage only
XOFNP ON  VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load balance, always off

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
* OP and ON each stay high slightly longer than half a period, because their
* pull-down passes two mirrors. The cross-coupled pair forces BP and BN to switch
* together, at the mean of a rising and a falling edge, which removes that error.
XI1PP BP  OP  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on OP
XI1PN BP  OP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ trip near VDD/2
XI1NP BN  ON  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XI1PP
XI1NN BN  ON  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as XI1PN

XXPP  BN  BP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weaker than XI1, which must win
XXPN  BN  BP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XXNP  BP  BN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XXPP
XXNN  BP  BN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XXPN

XOPP  OUT  BP VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives clkbuf_2 and 20 fF
XOPN  OUT  BP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the PMOS width
XONP  OUTB BN VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same load on BN as on BP
XONN  OUTB BN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same load on BN as on BP

.ends cml_to_cmos
