* ==============================================================================
* ring.spice  four-stage CML ring with tail injection switches
* ==============================================================================

.subckt ring OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N INJP INJN VBN EN VDD VSS

* delay cells
* The feedback from cell 4 into cell 1 is crossed, so the ring has one inversion.
X1 OUT4N OUT4P OUT1P OUT1N TAIL1 VBN EN VDD VSS delay_cell
X2 OUT1P OUT1N OUT2P OUT2N TAIL2 VBN EN VDD VSS delay_cell
X3 OUT2P OUT2N OUT3P OUT3N TAIL3 VBN EN VDD VSS delay_cell
X4 OUT3P OUT3N OUT4P OUT4N TAIL4 VBN EN VDD VSS delay_cell

* injection switches
* Tails 1-2 and 3-4 carry the fourth harmonic in antiphase. The buffer's true
* output gates the first switch and its complement the second. Wide, because
* they conduct only on the crests of the gate swing.
XMI12 TAIL1 INJP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMI34 TAIL3 INJN TAIL4 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

.ends ring
