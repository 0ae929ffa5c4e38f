* ==============================================================================
* cap_bank.spice  5-bit binary MIM trim bank on one ring node
* ==============================================================================

.subckt cap_bank OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* fixed part
* The drawn node carries some 50 fF of wiring on top, so the fixed MIM and the
* unit are sized with it for code 0 above 425 MHz at ss_hot and code 31 below
* 390 MHz at ff_cold (427.0 and 386.0 MHz extracted), with the typical part
* near code 10.
XCF    OUT VSS            sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95                                     $ about 19 fF, code 0 at ss_hot

* switched units
* An off unit is in series with the parasitic on its bottom plate, so every unit
* must carry the same share of it for the bits to stay binary. A switch shared
* by a whole bit put the same 10 to 20 fF of bit line behind one unit as behind
* sixteen. Bits 0 to 2 have a switch under every unit. Bits 3 and 4 are switched
* in groups of four units on one plate, to keep the extracted core small, and
* the drawn group carries about four times a lone unit's parasitic. An off plate
* is left to its switch's leakage, because a PMOS holding it at VDD put its
* channel behind the off units. Units are separate instances so that each draws
* its own mismatch.

* bit 0, 1 unit
XC0_0  OUT B0_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3                                       $ 4.2 fF unit
XMS0_0 B0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least junction and overlap behind an off unit

* bit 1, 2 units
XC1_0  OUT B1_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC1_1  OUT B1_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS1_0 B1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_1 B1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
XC2_0  OUT B2_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_1  OUT B2_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_2  OUT B2_2           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC2_3  OUT B2_3           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS2_0 B2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_1 B2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_2 B2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_3 B2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units in 2 groups of four
XC3_0  OUT B3_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_1  OUT B3_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_2  OUT B3_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_3  OUT B3_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS3_0 B3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four minimum widths for four units
XC3_4  OUT B3_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_5  OUT B3_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_6  OUT B3_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC3_7  OUT B3_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS3_1 B3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 4, 16 units in 4 groups of four
XC4_0  OUT B4_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_1  OUT B4_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_2  OUT B4_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_3  OUT B4_0           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS4_0 B4_0 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_4  OUT B4_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_5  OUT B4_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_6  OUT B4_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_7  OUT B4_1           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS4_1 B4_1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_8  OUT B4_2           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_9  OUT B4_2           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_10 OUT B4_2           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_11 OUT B4_2           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS4_2 B4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_12 OUT B4_3           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_13 OUT B4_3           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_14 OUT B4_3           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XC4_15 OUT B4_3           sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XMS4_3 B4_3 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends cap_bank
