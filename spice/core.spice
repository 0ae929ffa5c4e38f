* ==============================================================================
* core.spice  ring, trim banks and output converter
* ==============================================================================

.subckt core INJP INJN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN EN CLK_OUT VDD VSS

* ring
XRING OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N INJP INJN VBN EN VDD VSS ring

* trim banks
XB1P OUT1P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB1N OUT1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB2P OUT2P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB2N OUT2N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB3P OUT3P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB3N OUT3N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB4P OUT4P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank
XB4N OUT4N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cap_bank

* output converter and dummies
* Every stage sees the same converter input, so the phases stay 45 degrees apart.
XCONV OUT4P OUT4N CLK_OUT VBN EN VDD VSS cml_to_cmos
XLD1  OUT1P OUT1N VBN EN VDD VSS converter_load
XLD2  OUT2P OUT2N VBN EN VDD VSS converter_load
XLD3  OUT3P OUT3N VBN EN VDD VSS converter_load

.ends core
