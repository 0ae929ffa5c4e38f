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
* XMDIODEB joins when EN rises and the share follows within a few
* nanoseconds. At tt the tails dip by about 11%, overshoot by about 40% and
* settle to 1% within 39 ns.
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
*
* A threshold offset between XMBP1 and XMBP2 reaches the share about twice
* over, because the loop amplifies it. The pair is therefore four unit areas
* at L=1, with source resistors that take about 50 mV. XMBOUT is outside the
* loop and its offset passes one to one, so it stays at L=0.5 to keep the
* load on PG low, and its width sets the ratio. At 1.62 V and 85 C the long
* pair and its source resistors leave XMBN2 0.2 to 0.25 V across drain and
* source, close to the edge of saturation, which holds the share down a little.
*
* The loop gain round NG and PG is near 0.8, so with XRBETA alone a small
* step at NG takes about 21 ns to settle to 5%. XCNS bypasses XRBETA above
* about 70 MHz, where it raises the loop gain, and the same step settles in 9
* to 13 ns. It carries no DC current, so the share and its temperature
* behaviour are unchanged.

XMBN1     NG     NG     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.8  l=2     nf=1   ad=0.232  as=0.232  pd=2.18   ps=2.18    $ square law, Vov near 0.4 V
XMBN2     PG     NG     NS     VSS  sky130_fd_pr__nfet_01v8     w=3.2  l=2     nf=4   ad=0.464  as=0.696  pd=4.36   ps=6.54    $ four units of XMBN1
XCNS      NS     VSS                sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                                      $ 0.1 pF, zero near 70 MHz

XRBETA    NS     VSS    VSS         sky130_fd_pr__res_high_po   w=1    l=69                                                     $ 22.5 kohm, sets 7.5 uA

XRSP1     VDD    SP1    VDD         sky130_fd_pr__res_high_po   w=1    l=20                                                     $ 6.9 kohm, about 50 mV
XRSP2     VDD    SP2    VDD         sky130_fd_pr__res_high_po   w=1    l=20                                                     $ matched to XRSP1
XRSPOUT   VDD    SPOUT  VDD         sky130_fd_pr__res_high_po   w=10   l=20                                                     $ ten widths of XRSP1
XMBP1     NG     PG     SP1    VDD  sky130_fd_pr__pfet_01v8     w=8    l=1     nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ four unit areas, for matching
XMBP2     PG     PG     SP2    VDD  sky130_fd_pr__pfet_01v8     w=8    l=1     nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ matched to XMBP1
XMBOUT    VBN    PG     SPOUT  VDD  sky130_fd_pr__pfet_01v8     w=20.85 l=0.5   nf=10  ad=3.023  as=3.628  pd=23.75  ps=28.5   $ short for a light PG, 75 uA into VBN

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
*
* XCPRE moves PG at once. KICK pulls PRE from VDD to VSS through XMPREN,
* which takes PG down by 1.3 to 1.5 V within 2 ns, and XMSTART adds to it.
* PRE floats once KICK falls, so XCPRE no longer loads the loop. The kick
* passes the final PG by 0.1 V at tt and by up to 0.35 V at 1.98 V, where the
* tails peak at up to 2.7 times their final current for a few nanoseconds
* (ff, high passives). A smaller XCPRE lets the slower loop settle later.
*
* XMPREP is long because its leakage reaches PG through XCPRE while PRE
* floats. A logic-size device there lowered the tail current by 0.7% at ff,
* 85 C.

XMBPOFF   PG     EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMBNOFF   NG     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMSTART   PG     KICK   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2     nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ about 25 uA, limits the overshoot
XCKICK    EN     KICK               sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                                      $ 50 fF, ten times the KICK node
XMKICKP   KICK   ENB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=4     nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ weak hold, about 2 uA
XMKICKN   KICK   NG     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ ten times XMKICKP at NG 0.6 V
XMKICKOFF KICK   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ logic size

XMPREP    PRE    EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1     nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42    $ low leakage, PRE floats after start
XMPREN    PRE    KICK   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ PRE falls in about 1 ns
XCPRE     PRE    PG                 sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                                     $ 0.24 pF, near the PG load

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
