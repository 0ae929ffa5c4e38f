* ==============================================================================
* prescaler.spice  divide-by-6 injection-locked prescaler, top level
* ==============================================================================

.subckt prescaler INP INN IREF EN TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK_OUT VDD VSS

XBIAS   IREF EN VBN VBNB VDD VSS tail_bias
XBUFFER INP INN INJP INJN VBN VBNB EN TEST VDD VSS input_buffer
XCORE   INJP INJN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN EN CLK_OUT VDD VSS core

* estimated wire loads
* buffer to switches about 60 um, bias line about 150 um
CWINJP INJP VSS 10f
CWINJN INJN VSS 10f
CWVBN  VBN  VSS 30f

.ends prescaler
