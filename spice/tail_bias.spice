* ==============================================================================
* tail_bias.spice  tail-current mirror for the ring and the buffer
* ==============================================================================

.subckt tail_bias IREF EN VBN VBNB VDD VSS

* ------------------------------------------------------------------------------
* Ring gate line
* ------------------------------------------------------------------------------
* The diode has no enable switch, so VBN is settled before EN rises and the
* ring tails start within a few nanoseconds. IREF and VBN are joined by a short
* poly link that carries no DC current.
*
* XCDECAP holds VBN when EN rises. The ring tails' drains step as their enable
* switches close, and the charge coupled through their gates would otherwise
* move the 0.6 pF line by about 70 mV. Note that it also slows the first charge
* of VBN from IREF at power-up, to about 150 ns for 90%.

XMDIODE  VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ one ring tail unit at 20 uA
XRLINK   IREF  VBN   VSS        sky130_fd_pr__res_high_po  w=1.41 l=2                                                     $ about 0.7 kohm
XCDECAP  VBN   VSS              sky130_fd_pr__cap_mim_m3_1 w=40   l=40                                                    $ 3.2 pF, kick below 15 mV

* ------------------------------------------------------------------------------
* Buffer branch
* ------------------------------------------------------------------------------
* VBNB is set by a diode of a quarter of the unit width at half of IREF, so a
* 0.5 um finger at VBNB draws twice what it would draw at VBN. Half of IREF
* keeps the block at 40 uA from VDD with IREF counted.

XMCOPYEN MIRROR EN   COPY  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ above the copy, so no degeneration
XMCOPY   COPY  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5   nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half a unit, near 9 uA

XMPDIODE MIRROR MIRROR VDD VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.35  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ VSG near 1.1 V, longer L costs headroom
XMPOUT   VBNB  MIRROR VDD  VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.35  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ matched to XMPDIODE

XMBSWITCH VBNB EN    BDRAIN VSS sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ in the drain, so no degeneration
XMBDIODE BDRAIN VBNB VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.5   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58    $ same finger as the buffer tails

* ------------------------------------------------------------------------------
* Branch off while EN is low
* ------------------------------------------------------------------------------
* The PMOS gate is parked at VDD, and VBNB is held at VBN through XMPRESET with
* its diode open, so no current flows from VDD. When EN rises VBNB has to move
* only about 75 mV, instead of charging 0.2 pF of buffer tails from VSS.

XMPARK   MIRROR EN   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMPRESET VBNB  ENB   VBN   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ static, no current once equal

* EN inverter
XMINVP   ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ logic size
XMINVN   ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58    $ logic size

.ends tail_bias
