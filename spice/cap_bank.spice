* ==============================================================================
* cap_bank.spice  5-bit binary MIM trim bank on one ring node
* ==============================================================================

.subckt cap_bank OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* fixed part
* About 21 fF beside 4.4 fF units. The drawn node carries some 50 fF of wiring
* on top, so the fixed MIM and the unit are sized with it for code 0 above
* 430 MHz at ss_hot and code 31 below 387 MHz at ff_cold, a few MHz inside the
* limits, with the typical part near code 10.
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.08 l=3.08

* switched units
* Every unit has its own minimum switch, drawn under it, so every off bottom
* plate carries the same junction and wiring and the bits stay binary. A switch
* shared by a bit put the same 10 to 20 fF of bit line behind one unit as behind
* sixteen, and bit 0 kept only a third of its step. An off plate is left to its
* switch's leakage, because a PMOS holding it at VDD put its channel behind the
* off units. Units are separate instances so that each draws its own mismatch.

* bit 0, 1 unit
XC0_0 OUT B0_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS0_0 B0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
XC1_0 OUT B1_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC1_1 OUT B1_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS1_0 B1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_1 B1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
XC2_0 OUT B2_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_1 OUT B2_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_2 OUT B2_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_3 OUT B2_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS2_0 B2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_1 B2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_2 B2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_3 B2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
XC3_0 OUT B3_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_1 OUT B3_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_2 OUT B3_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_3 OUT B3_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_4 OUT B3_4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_5 OUT B3_5 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_6 OUT B3_6 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_7 OUT B3_7 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS3_0 B3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_1 B3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_2 B3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_3 B3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_4 B3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_5 B3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_6 B3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_7 B3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
XC4_0 OUT B4_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_1 OUT B4_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_2 OUT B4_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_3 OUT B4_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_4 OUT B4_4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_5 OUT B4_5 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_6 OUT B4_6 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_7 OUT B4_7 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_8 OUT B4_8 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_9 OUT B4_9 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_10 OUT B4_10 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_11 OUT B4_11 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_12 OUT B4_12 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_13 OUT B4_13 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_14 OUT B4_14 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_15 OUT B4_15 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS4_0 B4_0 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_1 B4_1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_2 B4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_3 B4_3 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_4 B4_4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_5 B4_5 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_6 B4_6 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_7 B4_7 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_8 B4_8 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_9 B4_9 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_10 B4_10 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_11 B4_11 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_12 B4_12 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_13 B4_13 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_14 B4_14 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_15 B4_15 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cap_bank
