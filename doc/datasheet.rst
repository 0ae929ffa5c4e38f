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
its complement. The switches conduct on every crest of the gate swing, so each
mixes the 6f input with the 4f across it into a 2f tail current, which the
pairs mix down to f.

The switch gates are AC coupled from the buffer and biased a fixed offset below
a tap held by a copy of the switch on a DC replica of the ring's tails, so the
conduction follows the switch threshold and the tail level. With TEST high the
buffer's output tail stops and the gates rest at the tap itself, where the
free-running ring sits at the centre of its lock band, so the tester trims the
ring as it runs when locked. A 5-bit binary MIM bank on every ring output sets
the free-running frequency, and the CML-to-CMOS converter takes stage 4
differentially while dummies load stages 1 to 3 alike. The tail current is the
bench reference IREF plus a share from a res_high_po beta multiplier that rises
with temperature.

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
     - high enables buffer, ring, converter and the beta multiplier
   * - TEST
     - input
     - high stops the buffer's output tail and holds the switch gates at the
       TEST tap, for trim
   * - TRIM0 to TRIM4
     - input
     - bank code, binary, 0 is the highest frequency
   * - CLK_OUT
     - output
     - CMOS clock at f_in/6

3 Operating conditions
======================

The corners below are those of the sign-off. Slow and fast move the
resistors and capacitors with the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - 0 C
     - low

4 Electrical characteristics
============================

Each figure below comes from the drawn core, extracted (capacitance only),
with the buffer and the bias from their schematics, in the run named in the
README's table of runs. Minimum and maximum are over the four corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Run
   * - Input cycles per output cycle at 2.44 GHz
     - 5.999980
     - 5.999988
     - 6.000008
     - F3
   * - Inputs locked of 2.40, 2.44 and 2.48 GHz, trimmed code
     - 3
     - 3
     - 3
     - F3
   * - Output duty cycle while locked
     - 51.35%
     - 51.66 to 51.83%
     - 52.65%
     - F3
   * - Supply current, locked at 2.44 GHz
     - 1.90 mA (ss_cold)
     - 2.457 mA
     - 2.81 mA (ff_cold)
     - F3
   * - Free-running frequency, code 31 (TEST high)
     - 225.5 MHz (ss_hot)
     - 293.7 MHz
     - 386.0 MHz (ff_cold)
     - F3
   * - Free-running frequency, code 0 (TEST high)
     - 427.0 MHz (ss_hot)
     - 505.4 MHz
     - 607.3 MHz (ff_cold)
     - F3
   * - Largest step between adjacent codes
     - 2.04% (ff_cold)
     - 2.45%
     - 2.81% (ss_cold)
     - F3
   * - Drift of the trimmed ring from its trim value
     - -3.97% (ff_cold)
     - -0.02%
     - +3.31% (ss_cold)
     - F3
   * - Time from EN to lock, slowest input
     - 94 ns (ff_cold)
     - 119 ns
     - 168 ns (ss_cold)
     - F3
   * - Largest departure of a ring stage from 45 degrees
     - 0.72 degrees (ss_hot)
     - 1.73 degrees
     - 1.84 degrees (ss_cold)
     - F3
   * - Ring start-up to 90% of its swing after EN
     - 2.9 ns (ff_cold)
     - 3.6 ns
     - 4.8 ns (ss_hot)
     - F3
   * - Lock range between fixed-frequency runs, share of its centre
     - 12.66% (ss_hot, 2.2341 to 2.5361 GHz)
     - 14.92% (2.2982 to 2.6688 GHz)
     -
     - E3
   * - Lock range with the switch channels removed, share of its centre
     -
     - 3.96% (2.642 to 2.7486 GHz), on the design before notes 21 to 27
     -
     - N1
   * - Switch conductance in lock, mean and 6f part, each switch
     -
     - 129 to 135 uS, 227 to 237 uS, before the grouped bank
     -
     - G2

5 Blocks
========

Each block is one SPICE subcircuit in spice/. The table gives the devices and
whether the block holds a feedback loop.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Feedback loop
   * - input_buffer
     - two CML stages (w=16 and w=12 pairs, 2.1 and 1.7 kohm loads), 0.3 pF
       coupling to the switch gates, a quarter-cell tail replica, a switch
       replica and the gate bias, all set from a 95 kohm res_high_po
       reference. The run-mode gate offset is 22 uA (tt) in 5.85 kohm, sunk by a
       w=12 l=2 mirror for matching
     - none. The tap is a diode-connected device fed by a current, with no
       loop around it.
   * - delay_cell
     - w=32 pair, 3 kohm loads, tail of 12 mirror units (0.24 mA), series EN
       switch
     - none inside the cell. The ring is the intended oscillating loop.
   * - ring
     - four delay cells, two w=32 nfet_01v8_lvt switches
     - the tails of cells 1 and 2 (and 3 and 4) form a positive common-mode
       loop through a conducting switch. Its gain, (R/2) g0 gm/(gm + 2 g0),
       is about 0.2 at tt with the mean conductance of about 150 uS, below
       the bound of 0.5. The mode_change bench starts the ring against a tail
       imbalance of either sign and releases TEST with the input on (rows
       cm_startup, test_release_tails).
   * - cap_bank
     - 2.95 x 2.95 um fixed MIM, 31 units of 1.3 x 1.3 um. Bits 0 to 2 have a
       minimum nfet switch under every unit, and bits 3 and 4 one switch of
       four minimum widths under every group of four strapped units
     - none
   * - cml_to_cmos
     - resistor-loaded preamplifier, symmetric current comparator,
       cross-coupled output
     - the cross-coupled pair is a latch by design, weaker than the inverters
       that drive it
   * - converter_load
     - gate capacitance equal to the converter's input
     - none
   * - tail_bias
     - VBN diode of four units carrying IREF and the beta share, res_high_po
       beta multiplier (22.5 kohm, w=8 l=1 PMOS pair with 6.9 kohm source
       resistors) with a kick start-up, a bypass at NS and an enable,
       supply-dependent sink, VBNB branch for the buffer
     - the beta multiplier is a self-biased loop. The bias_startup bench
       shows its start-up from EN and from a supply ramp at every corner,
       a monotonic response to a current step and no peak in the impedance
       at its gate node.

6 Trim and test
===============

The tester sets TEST high, holds the input quiet, and picks the code whose
CLK_OUT frequency is nearest 406.7 MHz at 1.8 V and 27 C. The count must be
taken well after EN. The switch gates creep to the TEST tap for about 200 ns
after EN, and the ring slows with them by up to 2.4% (ss at 0 C, extracted,
design notes section 21). When EN
rises, the ring outputs also fall to their common mode and every off bottom
plate of the bank follows them below VSS. The plates leak back over some
20 us, and for that time the ring runs up to 0.5% slow (ss at 0 C, 0.2% at
tt, run P1, extracted). TEST must be high before EN rises. Raised on a running part, it steps
the switch gates up by the buffer's swing, and the ring can stop and rest
latched with the gates at the TEST tap (design notes, section 28).

The lock bench starts every run from EN with TEST already at its level. It
reads codes 0, 16 and 31 in one run and then two codes either side of the
crossing interpolated in period, each code for 40 ns after 12 ns of
settling from 220 ns on, and picks the nearest code once both of its
neighbours are read. It then applies 2.40, 2.44 and 2.48 GHz at the
corner's own supply and temperature. An input counts as locked when the
phase of CLK_OUT to every sixth input edge stays within 0.05 input cycles
from 250 to 559 ns after EN. The bench also prints the drift of the trimmed
code's TEST-high frequency from its trim value, and the offset of the
TEST-high frequency from a lock centre fitted to the locked phases of the
three inputs (an Adler fit, which reads the half range about half of what
fixed-frequency runs give, so only its centre is used).

7 Layout
========

The core (ring with its switches, the eight banks, the converter and its
dummy loads) is drawn by layout/core.py from the SPICE files, with the devices
from the kit's own Magic generators. The four cells stand in a row in one
orientation with end dummies, the crossed feedback runs symmetrically, and
the switches sit on the boundaries between cells 1 and 2 and between cells 3
and 4 with room for a second pair beside them. The eight banks are one cell
with its unit MIMs in a common array ringed by dummy units, and the
converter stands above stage 4. Every unit of bits 0 to 2 has its own
minimum switch drawn under it, bits 3 and 4 are strapped in groups of four
on one switch with a met2 VSS patch under every grouped plate, and every
column of the array carries the same three gate lines, so every off unit
sees 1.5 to 1.6 fF of plate parasitic. Every ring
node carries about 50 fF of wiring, within 1.4 fF of every other. The core
is 140 x 146 um.

.. image:: core_layout.png

8 Rows not met
==============

The rows below are not met. Each stands in signoff/pending with its best
figure and its reason, and the design notes record the attempts.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - lock_mismatch
     - 17 of 20 samples lock all three; samples 1 and 16 miss 2.40 GHz and
       sample 11 misses 2.48 GHz (F3)
     - the run-mode band of a sample sits up to about 3% from its TEST-high
       frequency, and the trim leaves up to half of a 2.8% step, so the
       band misses one input at ss_hot
   * - code_step
     - 2.81% at ss_cold, codes 1 to 2 (F3)
     - the bank's weight moves 2.2 times between ss_hot and ff_cold against
       1.4 times for the rest of the node, so the steps near code 0 cannot
       fall below about 2.7% while code_high and code_low hold (design
       notes, section 27)
   * - model_edges, logic and flow rows
     - not built
     - the model, the self-test logic and its flow are later parts
