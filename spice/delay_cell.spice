* ==============================================================================
* delay_cell.spice  CML delay cell of the injection-locked ring
* ==============================================================================

.subckt delay_cell INP INN OUTP OUTN TAIL VBN EN VDD VSS

* loads
* about 3 kohm with the head, 0.48 V swing at 0.16 mA keeps the pair saturated
XRP VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=5.2
XRN VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=5.2

* input pair
* short L for the least gate load on the ring node
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* enable switch
* wide, so the tail source keeps its headroom at 1.62 V
XMEN TAIL EN SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail source
* 8 units of the w=2 l=0.5 mirror diode, 0.16 mA at 20 uA reference
XMT SRC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.61 pd=18.3 ps=20.6

.ends delay_cell
