* ==============================================================================
* tail_bias.spice  tail-current mirror with a temperature-rising share
* ==============================================================================

.subckt tail_bias IREF EN VBN VBNB VDD VSS

* ------------------------------------------------------------------------------
* Ring gate line
* ------------------------------------------------------------------------------
* The diode carries IREF plus the beta multiplier's share and is four units
* wide, so a unit still sinks about 20 uA at tt, 27 C and the ring tails keep
* 0.24 mA. XMDIODE alone has no switch: with EN low it holds VBN at its
* IREF-only level and the ring starts within a few nanoseconds of EN.
* XMDIODEB joins when EN rises, so the tails dip to about half current until
* the share arrives some 10 ns later, then overshoot by about 16% and settle
* to 1% within 50 ns at tt.
*
* XCDECAP holds VBN against the charge kicked back by the ring tails when
* their enable switches close. It also slows the first charge of VBN from
* IREF at power-up.

XMDIODE   VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ one ring tail unit, IREF alone
XMDIODEB  DIODEB VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=6    l=0.5   nf=3   ad=0.87   as=1.16   pd=6.87   ps=9.16    $ three units for the added share
XMDSWITCH VBN    EN     DIODEB VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ in the drain, so no degeneration
XRLINK    IREF   VBN    VSS         sky130_fd_pr__res_high_po   w=1.41 l=2                                                      $ about 0.7 kohm
XCDECAP   VBN    VSS                sky130_fd_pr__cap_mim_m3_1  w=40   l=40                                                     $ 3.2 pF, kick below 15 mV

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* Strong inversion at about 7.5 uA a branch, so the current follows
* 1/(mobility R^2) and rises near 4000 ppm/K with res_high_po. The share
* moves with process (about -12% at ss, +22% at ff), which the trim absorbs.
* The PMOS are kept at L=0.5 because at L=1 the loop settled in about 80 ns.

XMBN1     NG     NG     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=2     nf=1   ad=0.232  as=0.232  pd=2.18   ps=2.18    $ square law, Vov near 0.4 V
XMBN2     PG     NG     NS     VSS  sky130_fd_pr__nfet_01v8     w=3.2  l=2     nf=4   ad=0.464  as=0.696  pd=4.36   ps=6.54    $ four units of XMBN1
XRBETA    NS     VSS    VSS         sky130_fd_pr__res_high_po   w=1    l=69                                                     $ 22.5 kohm, sets 7.5 uA
XMBP1     NG     PG     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.5   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ VSG near 1.1 V at 1.8 V
XMBP2     PG     PG     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.5   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ matched to XMBP1
XMBOUT    VBN    PG     VDD    VDD  sky130_fd_pr__pfet_01v8     w=40   l=0.5   nf=10  ad=5.8    as=6.96   pd=45.8   ps=54.96   $ ten units, 75 uA into VBN

* ------------------------------------------------------------------------------
* Supply sink
* ------------------------------------------------------------------------------
* The beta multiplier gains about 3% from 1.62 to 1.98 V, and the ring runs
* faster at high supply as well. XMSINK removes about 14 uA from VBN, rising
* near 12 uA/V with VDD, to offset part of both.

XMSKSW    SINKTOP ENB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ open with EN low
XRSINK    SINKTOP SINKREF VSS       sky130_fd_pr__res_high_po   w=0.35 l=180                                                    $ 170 kohm, 7 uA
XMSKDIODE SINKREF SINKREF VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ one tail unit
XMSINK    VBN    SINKREF VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5   nf=2   ad=0.58   as=0.87   pd=4.58   ps=6.87    $ two units, 14 uA

* ------------------------------------------------------------------------------
* Enable and start-up
* ------------------------------------------------------------------------------
* With EN low PG is parked at VDD and NG at VSS, so the loop draws leakage
* only. When EN rises XCKICK lifts KICK at once and XMSTART pulls PG down
* until NG passes about 0.6 V and XMKICKN drops KICK. XMKICKP holds KICK up
* if the loop ever rests at zero current, at about 2 uA.

XMBPOFF   PG     EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMBNOFF   NG     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMSTART   PG     KICK   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2     nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ about 25 uA, limits the overshoot
XCKICK    EN     KICK               sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                                      $ 50 fF, ten times the KICK node
XMKICKP   KICK   ENB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=4     nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ weak hold, about 2 uA
XMKICKN   KICK   NG     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ ten times XMKICKP at NG 0.6 V
XMKICKOFF KICK   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ logic size

* ------------------------------------------------------------------------------
* Buffer branch
* ------------------------------------------------------------------------------
* VBNB is set by a diode of a quarter of the unit width at half of a unit's
* current, so a 0.5 um finger at VBNB draws twice what it would draw at VBN.
* It follows the ring's unit current, beta share included.

XMCOPYEN  MIRROR EN     COPY   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ above the copy, so no degeneration
XMCOPY    COPY   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half a unit, near 9 uA

XMPDIODE  MIRROR MIRROR VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.35  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ VSG near 1.1 V, longer L costs headroom
XMPOUT    VBNB   MIRROR VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.35  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ matched to XMPDIODE

XMBSWITCH VBNB   EN     BDRAIN VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ in the drain, so no degeneration
XMBDIODE  BDRAIN VBNB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5   nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ same finger as the buffer tails

* ------------------------------------------------------------------------------
* Buffer branch off while EN is low
* ------------------------------------------------------------------------------
* The PMOS gate is parked at VDD, and VBNB is held at VBN through XMPRESET with
* its diode open, so no current flows from VDD. When EN rises VBNB has to move
* only about 75 mV, instead of charging 0.2 pF of buffer tails from VSS.

XMPARK    MIRROR EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMPRESET  VBNB   ENB    VBN    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ static, no current once equal

* EN inverter
XMINVP    ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMINVN    ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ logic size

.ends tail_bias
