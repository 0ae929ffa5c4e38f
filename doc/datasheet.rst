=====================================================
Divide-by-6 injection-locked prescaler, SKY130 1.8 V
=====================================================

1 Description
=============

The prescaler divides the differential output of a 2.40 to 2.48 GHz VCO by six
and drives a CMOS clock into standard-cell counters. A four-stage CML ring with
res_high_po loads runs near 406.7 MHz. Each cell shifts 45 degrees, so the
fourth harmonic at the tail of cell k sits at 180k degrees. One nfet_01v8_lvt
switch joins the tails of cells 1 and 2 and another joins cells 3 and 4. The
input buffer gates the first switch with its true output and the second with
its complement, so each switch mixes the 6f input with the 4f across it into a
2f tail current, which the pairs mix down to f.

The switch gates are AC coupled and biased from a replica of the tail nodes,
a little above them, so the switches conduct on the crests of the input
alone. A 5-bit binary MIM bank on every ring output sets the
free-running frequency, and the CML-to-CMOS converter takes stage 4
differentially while dummies load stages 1 to 3 alike.

2 Pins
======

The macro has the pins below. Every digital input is a 1.8 V CMOS level.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - VCO, 400 mVpp differential EMF behind 100 ohm, AC coupled on chip
   * - IREF
     - input
     - 20 uA reference into the mirror diode, drawn with EN low too
   * - EN
     - input
     - high enables buffer, ring and converter
   * - TEST
     - input
     - high stops injection and clamps the switch gates low, for trim
   * - TRIM0 to TRIM4
     - input
     - bank code, binary, 0 is the highest frequency
   * - CLK_OUT
     - output
     - CMOS clock at f_in/6

3 Blocks
========

Each block is one SPICE subcircuit in spice/. The measured supply current of
the whole macro is given in the README's results.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - input_buffer
     - two CML stages (w=16 and w=12 pairs, 2.1 and 1.5 kohm loads), 0.3 pF
       coupling to the switch gates, tail replica for the gate bias
   * - delay_cell
     - w=4 pair, 3 kohm loads, tail of 8 mirror units (0.16 mA by the
       mirror ratio), series EN
       switch
   * - ring
     - four delay cells, two w=32 nfet_01v8_lvt switches
   * - cap_bank
     - 6.28 x 6.28 um fixed MIM, 31 units of 1.33 x 1.33 um with nfet
       switches scaled to each bit
   * - cml_to_cmos
     - resistor-loaded preamplifier, symmetric current comparator,
       cross-coupled output
   * - converter_load
     - gate capacitance equal to the converter's input
   * - tail_bias
     - VBN diode (w=2, l=0.5) with a 3.2 pF MIM, VBNB branch for the buffer

4 Trim and test
===============

The tester sets TEST high, holds the input quiet, and picks the code whose
CLK_OUT frequency is nearest 406.7 MHz at 1.8 V and 27 C. The lock bench does
the same with a bisection over the codes and a check of the neighbours of the
code that it finds, then applies 2.40, 2.44 and 2.48 GHz at the corner's own
supply and temperature. An input counts as locked when the phase of CLK_OUT
to every sixth input edge stays within 0.05 input cycles over 300 ns.

5 Limitations of this cut
=========================

The lock range at tt is well under 1% (2.40 and 2.48 GHz stay unlocked in the
lock bench at tt), against the 11 to 15% that trim error, temperature drift
and mismatch need. The part therefore locks 2.44 GHz at tt
with its trimmed code, but not 2.40 and 2.48 GHz, and not the slow and fast
corners. The causes are recorded in the design notes.
