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

The switch gates are AC coupled from the buffer and biased from a tap held
by a copy of the switch on a DC replica of the ring's tails. The copy's
gates take the buffer's swing as the switch gates do, and it is
diode-connected through its gate resistors, so the tap settles where the
copy's mean current equals a current from a res_high_po reference, fed with
VDD less an NMOS VGS. The switches' mean conduction then follows that
current, the switch threshold and the tail level, whatever the swing. With
TEST high the buffer's output tail stops and the gates rest at the tap,
where the copy is a plain diode at nearly the same current, so the tester
trims the ring as it runs when locked. At the tester's conditions the lock
band's centre lies within -1.2 to +0.1% of the TEST-high frequency at the
typical, slow and fast processes, with the resistors and capacitors moved
either way (run P3, extracted core, on the design before the present tap
reference, which moves with the process as that one did). At the four
sign-off corners of section 3, at each corner's own supply and temperature,
the TEST-high frequency sits +0.07% (tt), +0.06% (ss_hot), +1.31% (ss_cold)
and -3.69% (ff_cold) from the lock centre (run Z3, extracted core), because
the tap's reference moves with the supply, while the trimmed ring's lock
centre stays within -0.86 to +0.61% of its trim value.

A 5-bit binary MIM bank on every ring output sets the free-running frequency,
and the CML-to-CMOS converter takes stage 4 differentially while dummies load
stages 1 to 3 alike. The tail current is the bench reference IREF plus a
share from a res_high_po beta multiplier that rises with temperature.

The self-test logic (rtl/self_test.sv, sky130_fd_sc_hd) counts CLK_OUT over
32 cycles of a 10 MHz bench reference and shifts the 12-bit count out
serially, so the production tester trims the part and checks its lock from
counts alone. A real-number SystemVerilog model (model/prescaler_model.sv)
gives the free-running frequency against code and an Adler lock range
against input amplitude, with its parameters fitted from the blocks'
simulations (section 7).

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
     - CMOS clock at f_in/6, loaded by the self-test clock input and 20 fF

The self-test logic has the pins below, all 1.8 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK_OUT
     - input
     - the prescaler's output, counted
   * - REF_CLK
     - input
     - 10 MHz bench reference, sets the count window
   * - ST_RST_N
     - input
     - low resets the logic asynchronously, released on REF_CLK
   * - ST_START
     - input
     - a rising edge starts one count window, ignored while one runs
   * - ST_SCLK
     - input
     - each rising edge shifts the count by one bit
   * - ST_SDO
     - output
     - count, MSB first
   * - ST_DONE
     - output
     - high when a count is ready to read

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

At every crossing of 1.62 to 1.98 V and 0 to 85 C with typical, slow and
fast transistors, the passives following the process, the part locks all
three inputs with its trimmed code (runs X13 and F12, extracted core). Where
the resistors and capacitors move against the transistors, a part with fast
transistors and high passives (1.98 V, 0 C) locks all three inputs, and a
part with slow transistors and low passives (1.62 V, 85 C) locks 2.40 and
2.44 GHz but fails to lock 2.48 GHz (run X13, extracted core, section 9).
The skewed process corners (sf, fs) are not signed off. A part at sf,
trimmed as in section 6.2, locks all three inputs at 1.8 V and 27 C (run
X13) and at each crossing of 1.62 and 1.98 V with 0 and 85 C (run X14,
extracted core). The fs corner has not been run. Every figure of the lock
bench comes from ngspice's trap integration at a 40 ps step. At tt, 1.62 V
and 0 C a 20 ps step gave the same verdicts (runs I4 and I6). At the ends of
the tt band a 20 ps step moved both edges up by 0.1 to 0.2% of the input
(run I7), so a verdict that close to an edge is not settled at 40 ps. At
20 ps the lock bench gave the verdicts of 40 ps at the four corners and at
every crossing of this section that it runs (run X16).

4 Electrical characteristics
============================

Each figure below comes from the drawn core, extracted (capacitance only),
with the buffer and the bias from their schematics, in the run named in the
README's table of runs. The extracted core's transistor fingers are merged
into one device each, which leaves the circuit as drawn (design notes,
section 36). Minimum and maximum are over the four corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Run
   * - Input cycles per output cycle at 2.44 GHz
     - 5.999978
     - 5.999994
     - 6.000011
     - F12
   * - Inputs locked of 2.40, 2.44 and 2.48 GHz, trimmed code
     - 3
     - 3
     - 3
     - F12
   * - Output duty cycle while locked
     - 51.46%
     - 51.71 to 51.85%
     - 52.66%
     - F12
   * - Supply current, locked at 2.44 GHz
     - 1.87 mA (ss_cold)
     - 2.410 mA
     - 2.75 mA (ff_cold)
     - F12
   * - Free-running frequency, code 31 (TEST high)
     - 225.8 MHz (ss_hot)
     - 291.6 MHz
     - 380.9 MHz (ff_cold)
     - F12
   * - Free-running frequency, code 0 (TEST high)
     - 427.8 MHz (ss_hot)
     - 502.3 MHz
     - 599.8 MHz (ff_cold)
     - F12
   * - Largest step between adjacent codes
     - 2.03% (ff_cold)
     - 2.46%
     - 2.86% (ss_cold)
     - F12
   * - Drift of the trimmed ring from its trim value
     - -4.52% (ff_cold)
     - -0.03%
     - +1.93% (ss_cold)
     - Z3
   * - Time from EN to lock, slowest input
     - 85 ns (ff_cold)
     - 115 ns
     - 164 ns (ss_cold)
     - F12
   * - Largest departure of a ring stage from 45 degrees
     - 0.72 degrees (ss_hot)
     - 1.13 degrees
     - 1.25 degrees (ss_cold)
     - F12
   * - Ring start-up to 90% of its swing after EN
     - 2.8 ns (ff_cold)
     - 3.5 ns
     - 4.5 ns (ss_hot)
     - F12
   * - Lock range between fixed-frequency runs, share of its centre
     - 9.25% (ss_hot, 2.3119 to 2.5361 GHz)
     - 15.58% (2.2479 to 2.6276 GHz)
     -
     - E5
   * - Lock range with the switch channels removed, share of its centre
     -
     - 3.58% (2.6751 to 2.7726 GHz)
     -
     - N3
   * - Switch conductance in lock, mean and 6f part, each switch
     -
     - 217 to 218 uS, 371 to 373 uS
     -
     - G4
   * - Trimmed ring at 1.8 V, 0 to 85 C, from its trim value (tt, ss and ff
       processes)
     - -0.83% (tt, 0 C)
     - -0.83% (0 C) to +0.61% (85 C)
     - +0.61% (tt, 85 C)
     - U4
   * - Model lock edges against the prescaler's, share of the input, 400 mVpp
     -
     - at most 0.2% (lower) and 0.15% (upper), by the brackets
     -
     - M10
   * - Self-test logic slack, routed, slow and fast corners with 5% derate
     - setup 0.188 ns (slow), hold 0.127 ns (fast)
     -
     -
     - W1

The free-running frequency against code at the four corners (run T2), the
drift of the trimmed ring with temperature at three processes (run U4) and
a locked waveform at 2.44 GHz and tt with its duty cycle (run U5) are
plotted below, all on the extracted core. In run U4 the points at the
corners' own supply show that the drift at ss_cold and ff_cold comes from the
supply, not from temperature.

.. image:: tuning.png

.. image:: drift.png

.. image:: locked_waveform.png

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
       coupling to the switch gates, a quarter-cell tail replica, and a
       switch replica in two halves with 0.15 pF coupling and 20 kohm gate
       resistors of their own, fed 17 uA (tt) through an lvt mirror from a
       101 kohm res_high_po under a follower of EN, and one more 1.5 uA unit
       in use
     - the switch replica's diode connection through its gate resistors. The
       tap settled without overshoot within about 60 ns after EN and after
       TEST falls with the reference before the follower (run P4), and was
       not rerun with the follower.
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
   * - self_test
     - sky130_fd_sc_hd cells: a clock gate and a 2-bit Johnson stage on
       CLK_OUT, a 10-bit counter on the stage's upper bit, synchronizers,
       the window sequence and a 12-bit shift register on REF_CLK
     - none

6 Trim and self-test
====================

The tester sets TEST high, holds the input quiet, and picks the code whose
CLK_OUT frequency is nearest 406.7 MHz at 1.8 V and 27 C. The count must be
taken well after EN. The switch gates creep to the TEST tap for about 200 ns
after EN, and the ring slows with them by up to 2.4% (ss at 0 C, extracted,
design notes section 21). When EN
rises, the ring outputs also fall to their common mode and every off bottom
plate of the bank follows them below VSS. The plates leak back over some
20 us, and for that time the ring runs up to 0.5% slow (ss at 0 C, 0.2% at
tt, run P1, extracted). TEST must be high before EN rises. Raised on a
running part, it steps the switch gates up by the buffer's swing, and the
ring can stop and rest latched with the gates at the TEST tap (design notes,
section 28). With TEST low and the input quiet the gates also rest near the
TEST tap, and whether that state is reached there has not been run.

The lock bench starts every run from EN with TEST already at its level. It
reads codes 0, 16 and 31 in one run and then two codes either side of the
crossing interpolated in period, each code for 40 ns after 12 ns of
settling from 220 ns on, and picks the nearest code once both of its
neighbours are read. It then applies 2.40, 2.44 and 2.48 GHz at the
corner's own supply and temperature. An input counts as locked when the
phase of CLK_OUT to every sixth input edge stays within 0.05 input cycles
from 250 to 559 ns after EN. With TEST high at the corner as well
(`make test-corner`, not run in CI), the bench also prints the drift of the
trimmed code's TEST-high frequency from its trim value, and the offset of
the TEST-high frequency from a lock centre fitted to the locked phases of
the three inputs (an Adler fit, which reads the half range about half of
what fixed-frequency runs give, so only its centre is used).

6.1 Self-test logic
-------------------

A rising edge of ST_START is synchronized to REF_CLK and starts one window.
ST_DONE falls, the counters are cleared, and a window of exactly 32 REF_CLK
cycles (3.2 us) enables the count. Only a 2-bit stage, clocked by CLK_OUT
through a clock gate, and the two-flop synchronizer of the window run on
CLK_OUT, and they are timed for 750 MHz. The stage counts in Johnson code,
and its upper bit clocks a 10-bit counter. Three REF_CLK cycles after the
window closes the count is loaded into the shift register and ST_DONE
rises, 40 to 41 REF_CLK cycles after ST_START. A count N gives the mean
CLK_OUT frequency as N x 312.5 kHz, 1301 counts at 406.7 MHz, which
resolves 0.077%. The count can be off by one, because the window starts and
ends at any phase of CLK_OUT.

The shift register holds the count, MSB first, as below.

.. list-table::
   :header-rows: 1

   * - Bits
     - Content
   * - 11 to 2
     - upper count, CLK_OUT cycles divided by four
   * - 1 to 0
     - the 2-bit stage, read as binary

ST_SDO shows bit 11 as soon as ST_DONE rises. Each rising edge of ST_SCLK
is synchronized to REF_CLK and shifts the register by one bit, so ST_SDO
changes two to three REF_CLK cycles after the edge, and zeros fill from
below. The read-out timing is given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - ST_SCLK high and low time, each
     - at least 300 ns (3 REF_CLK cycles)
   * - ST_SDO valid after a rising edge of ST_SCLK
     - within 3 REF_CLK cycles (300 ns)
   * - ST_DONE after the rising edge of ST_START
     - at most 41 REF_CLK cycles (4.1 us)
   * - ST_START low time before a new window
     - at least 300 ns

Edges of ST_SCLK are ignored while ST_DONE is low, and an ST_START edge is
ignored while a window runs. ST_RST_N must be low for at least one REF_CLK
cycle with ST_START low, and resets ST_SDO and ST_DONE to 0 at once, with
the clocks running or stopped.

6.2 Trim and lock check at the tester
-------------------------------------

The tester sets TEST high, holds the input quiet, and reads one count at
each code, at 1.8 V and 27 C. It picks the code whose count is nearest
1301 (406.7 MHz). The logic does no search. With TEST low and the trimmed
code the tester then reads the counts at 2.40, 2.44 and 2.48 GHz. A locked
part gives 1280, 1301 and 1323, each within one, while a free-running ring
gives one count at all three. Lock is flagged only from the three counts
together, because a part with a dead injection path trimmed to 406.8 MHz
counts 1302 at 2.44 GHz, within one of a locked part. The logic bench (run
L2) checks both cases on the model.

7 Real-number model
===================

The model (model/prescaler_model.sv) is a real-number SystemVerilog module
with the pins of the prescaler, the input given as its frequency and its
differential amplitude. Its equations are below, with f_free(code) the
TEST-high frequency of each code, and centre(A), half(A) and phi0(A) fitted
at 300, 400 and 500 mVpp and interpolated linearly, from zero at A = 0.

.. code-block:: text

   fc = f_free(code) (1 + centre(A))        H = f_free(code) half(A)
   d  = f_in / 6 - fc
   locked   |d| <= H    f_out = f_in / 6
                        phi   = phi0(A) + 360 x 6 d x delay + asin(d / H)
   unlocked             f_out = f_in / 6 - sign(d) sqrt(d^2 - H^2)

TEST high is A = 0, so the model then runs at f_free(code). The model bench
takes the parameters from the blocks at the same corner: a tuning run over
the 32 codes, and at each amplitude three locked runs, a pair of unlocked
probes 12% either side and a pair just outside the edges that their beats
give. Each edge is taken where the readings of its two probes, extended
along the probe frequency, meet the probe itself, and the locked phases
then give phi0 and the delay of the path to CLK_OUT (design notes,
sections 33 and 35). A near probe that still locks is moved 1% of the
input further out, at most three times, because at this design the beats
of the far probes read the range narrow. Every run of the model bench
integrates with trap at a 20 ps step, half the lock bench's. Trap at 10 ps
gives the verdicts of 20 ps at the four ends of run M9's brackets and three
of M10's (runs I9 and I10), and the whole bench at 10 ps reads the same
model_edges (run M11). The fit and the brackets both run on the extracted
core, with the buffer and the bias from their schematics. The fitted ranges
of run M10 are given below, at the trimmed code 10 (406.96 MHz).

.. list-table::
   :header-rows: 1

   * - Amplitude
     - Centre
     - Half range
     - Edges
   * - 300 mVpp
     - 406.86 MHz
     - 7.92%
     - 2.2478 to 2.6345 GHz
   * - 400 mVpp
     - 406.49 MHz
     - 7.95%
     - 2.2452 to 2.6328 GHz
   * - 500 mVpp
     - 406.20 MHz
     - 7.93%
     - 2.2439 to 2.6305 GHz

The bench then searches the prescaler's own edges at 400 mVpp by
fixed-frequency lock runs, first 0.15% either side of each of the model's
edges, and stops at the first bracket that holds the edge, printing the
bound that it gives, the bracket's end further from the model's edge. In
run M10 the model's edges are 2.24519 and 2.63274 GHz. The prescaler's
lower edge lies between 2.24856 and 2.24968 GHz, a bound of 0.2%, and its
upper edge in its first bracket, between 2.62879 and 2.63669 GHz (0.15%),
and the locking range is 15.54% of the output frequency. Below 300 mVpp the model
interpolates to zero and was not fitted. From 300 to 500 mVpp the band
hardly moves, because the buffer's output stage steers fully and the switch
replica holds the switches' mean conduction whatever the swing.

.. image:: lock_amplitude.png

8 Layout
=========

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

The self-test logic is placed and routed by the kit's stock OpenROAD flow
(flow/run.py) on sky130_fd_sc_hd, with no routing violation (run W1).

.. image:: self_test_layout.png

9 Rows not met
==============

The rows below are not met. Each stands in signoff/pending with its best
figure and its reason, and the design notes record the attempts.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - code_step
     - 2.86% at ss_cold, codes 1 to 2 (F12)
     - the bank's weight moves 2.2 times between ss_hot and ff_cold against
       1.4 times for the rest of the node, so the steps near code 0 cannot
       fall below about 2.7% while code_high and code_low hold (design
       notes, section 27)
   * - lock_passives (crossings configuration)
     - 2 of 3 at ss with low passives, 1.62 V, 85 C (2.48 GHz unlocked); all
       three at ff with high passives (X13, extracted)
     - the beta multiplier leaves saturation at 1.62 V with low resistors,
       the ring's tail current falls 15% and the trimmed ring runs 3.9% under
       its trim value. Both ways tried of giving it headroom moved code_low
       or code_high past its limit (design notes, section 37)
