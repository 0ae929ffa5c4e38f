* a MOSFET line whose width is missing
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=1.4 l=0.5
.ends cell
