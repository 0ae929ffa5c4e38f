* ==============================================================================
* converter_load.spice  dummy input load for the idle ring stages
* ==============================================================================

* Each input is an NMOS gate held in inversion by its grounded channel. Its width
* was set so that its capacitance equals the converter's at tt, both taken from
* the fundamental of the input current under the ring's own drive. The match
* holds within 3% at every corner with the ring's own swing. The converter's
* value falls as the swing grows (6.3 fF at 0.4 V and 5.4 fF at 0.6 V, tt), so
* the gap reaches 14% at the ends of the swing range. The dummy draws no
* current, so VBN, EN and VDD are unused.

.subckt converter_load INP INN VBN EN VDD VSS
XCP  VSS INP VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=0.3 ad=0.62 as=0.62 pd=4.88 ps=4.88 $ 5.7 fF, the converter at tt
XCN  VSS INN VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=0.3 ad=0.62 as=0.62 pd=4.88 ps=4.88 $ as XCP
.ends converter_load
