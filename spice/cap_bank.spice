* ==============================================================================
* cap_bank.spice  5-bit binary MIM trim bank on one ring node
* ==============================================================================

.subckt cap_bank OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* fixed part
* About 20 fF beside 4.4 fF units. The drawn node carries some 50 fF of wiring
* on top, so the fixed MIM is sized with it for code 0 above 425 MHz at ss_hot
* and code 31 below 390 MHz at ff_cold, with the typical part near code 11.
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* bit 0, 1 unit
* Units are separate instances so that each draws its own mismatch. An off
* bottom plate is left to the switch's leakage. A PMOS holding it at VDD put
* its channel's gate capacitance behind the off units, so the low bits kept
* most of their capacitance when off and the MSB step reached 11 to 14%.
* Each switch grows with its bit, so every unit sees the same series and off
* network. The plates' wiring comes from the drawn core's extraction.
XC0_0 OUT B0 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XMS0 B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
XC1_0 OUT B1 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC1_1 OUT B1 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XMS1 B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2, 4 units
XC2_0 OUT B2 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC2_1 OUT B2 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC2_2 OUT B2 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC2_3 OUT B2 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XMS2 B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3, 8 units
XC3_0 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_1 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_2 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_3 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_4 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_5 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_6 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC3_7 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XMS3 B3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 4, 16 units
XC4_0 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_1 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_2 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_3 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_4 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_5 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_6 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_7 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_8 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_9 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_10 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_11 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_12 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_13 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_14 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XC4_15 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
XMS4 B4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

.ends cap_bank
