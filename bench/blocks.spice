* ==============================================================================
* blocks.spice  the blocks as their own benches connect them
* ==============================================================================
* The model takes its parameters from the blocks wired as their interfaces
* define them: the buffer's tails on VBNB, its own mirror branch, and the ring
* on VBN. The product's top level is judged against the model, so a slip in
* spice/prescaler.spice moves the transistors' lock edges and not the model's.
* The subcircuit keeps the top level's name and pins, so the common harness
* drives it.

.subckt prescaler INP INN IREF EN TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK_OUT VDD VSS

XBIAS   IREF EN VBN VBNB VDD VSS tail_bias
XBUFFER INP INN INJP INJN VBN VBNB EN TEST VDD VSS input_buffer
XCORE   INJP INJN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN EN CLK_OUT VDD VSS core

* estimated wire loads, as in the product
CWINJP INJP VSS 10f
CWINJN INJN VSS 10f
CWVBN  VBN  VSS 30f

.ends prescaler
