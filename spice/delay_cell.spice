* ==============================================================================
* delay_cell.spice  CML delay cell of the injection-locked ring
* ==============================================================================

.subckt delay_cell INP INN OUTP OUTN TAIL VBN EN VDD VSS

* loads
* about 3 kohm with the heads, 0.5 V of ring swing
XRP VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=5.2
XRN VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=5.2

* input pair
* wide for a strong fourth harmonic at the tail
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* enable switch
* wide, so the tail source keeps its headroom at 1.62 V
XMEN TAIL EN SRC VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* tail source
* 12 units of the w=2 l=0.5 mirror diode, 0.24 mA at 20 uA a unit
XMT SRC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

.ends delay_cell
