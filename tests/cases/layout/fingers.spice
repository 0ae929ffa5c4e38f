* a flat extraction in Magic's form: a three-finger transistor whose middle
* finger has drain and source swapped, a lone device, a finger of another
* width, a finger on another gate, a MIM unit and a wiring capacitor
.subckt cell A B G H VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=1.4 w=2 l=0.5
C1 A VSS 1.5f
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.35 ps=3.0 w=2 l=0.5
X4 A H B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X7 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends cell
