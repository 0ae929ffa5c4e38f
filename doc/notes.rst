======================
Prescaler design notes
======================

Each note records one design failure met while building the first cut, with
its cause and its fix. The figures come from exploration decks run by hand on
the schematic at tt, which are not kept in the repository, unless a bench or
a corner is named.

1 Ring frequency three times too high
=====================================

The first ring (2.2 kohm loads, 0.22 mA tails, banks at code 0) ran at
1.87 GHz. Its nodes held about 35 fF, far below the planned 130 fF. The tail
current was cut to 0.16 mA and the loads raised to 3 kohm, which keeps the
0.48 V swing, and a fixed MIM was added on every node.

2 Bank steps far from binary
============================

With a long PMOS holding each off bottom plate at VDD, the step from code 15
to 16 was 11 to 14% while the low bits moved the frequency by under 1%. The
PMOS channel's gate capacitance sat behind the off units, so the low bits kept
most of their capacitance when off. A longer PMOS made it worse. The hold
device was removed and an off plate is left to its switch's leakage. The
sweep is now monotonic with a largest step of 2.3% (tuning, tt).

3 Switch gates at the buffer's common mode
==========================================

With the injection switches driven straight from the buffer (quiet level
1.31 V at tt, 1.55 V at ff_cold), the locked ring sat 3.2% below its TEST-high
frequency, so the code that the tester picks did not lock at 2.44 GHz. With
the gates held at 1.5 V the tails latched and the ring left its mode. The
gates are now AC coupled through 0.3 pF and biased from a tail replica about
0.3 V above the tail nodes, so the switches conduct only on the input's
crests. The trimmed code then locked at 2.44 GHz.

4 Lock range under 1% (lock, attempt 1)
=======================================

With the switches at w=4 to 32 um and gate levels from 0.9 to 1.5 V, a chirp
of the input from 2.15 to 2.75 GHz over 1.2 us held lock over 0.25 to 1.9% of
the input, and the lock bench at tt locks 2.44 GHz but neither 2.40 nor
2.48 GHz. The fourth harmonic at the tail nodes is only about 10 mV, because
the ring's waveform is nearly sinusoidal with its heavy node capacitance, and
a switch strong enough to carry more current shorts the tails and sets off
the latch of note 3. The specification needs about 11 to 15% in all. This row
stays on the pending list, and this note is the first of the three attempts
that an out-of-reach record needs.

5 Temperature drift of the trimmed ring
=======================================

A slow part trimmed at 27 C and 1.8 V runs 5.6% lower at 85 C and 1.62 V, and
1.2% higher at 0 C. The res_high_po loads and the slower devices add up to
about -800 ppm/K. With the lock range of note 4 the slow and fast corners do
not lock at all. This is open with the lock rows.

6 Start-up source slowed every run
==================================

A trrandom source with a 10 ps step forced ngspice to a 2 ps step and took
98 s for 60 ns. The source now steps every 100 ps with its rms scaled to keep
the same density (0.17 uA, from the kick bench's .noise run of one load).

7 Bench run time
================

Four flip-flops on the clock entry and a 20 ps step doubled every bench. The
entry buffer stays a kit cell, its load is lumped as the flops' pin
capacitance, and the runs step at 40 ps, which took a 90 ns start-up run
from 62 s to 20 s.

8 Measurement windows
=====================

The lock bench's window ended at the last sample, after the last input edge
at 2.48 GHz, so the phase track refused the run. The window now ends 1 ns
early. The tuning window gave only seven cycles of the slowest code at ss, so
each code now runs 80 ns.

With TEST held high at tt, the ring free-ran at 406.71 MHz, 0.01% above f/6,
and drifted only 0.08 input cycles over the 300 ns window. The first bound of
0.5 input cycles reported that run locked. The bound is now 0.05 input cycles,
above the 0.01 to 0.03 that locked runs show and below the 0.073 that a 0.01%
offset gives, and a test holds both cases.

9 Input buffer and bias
=======================

The first buffer lost 30% of its tail current because its enable switches
sat under the tail devices, which run in moderate inversion. They were moved
above the tails. Its swing was 380 mV until the first stage was widened and
both loads raised. The PMOS mirror of the VBNB branch needed 1.3 V at l=1 and
was shortened to l=0.35. VBNB took 20 ns to come up from VSS and is now
preset to VBN while EN is low. VBN stepped 71 mV when the ring tails turned
on, which a 3.2 pF MIM cut to about 12 mV. The first stage's tail was in
triode at ss_cold until the input bias was raised to 0.72 VDD.

10 Output converter
===================

The converter's bench (bench converter, all four corners) met 45 to 55% with a
first cut that fed the comparator straight from the input pair, but a
30-copy mismatch deck run by hand gave a duty-cycle sigma near 3%. The pair
sat near triode under its PMOS diode loads, so its offset reached 45 mV. A
resistor-loaded preamplifier now sits in front of the comparator. The two
comparator outputs were each high about 51.8% of the period at ss_cold,
because the pull-down passes two mirrors, until a cross-coupled pair between
the first inverters made them switch together. Short NMOS mirrors at low
overdrive left the sigma at 1.6%, and w=1 l=0.5 mirrors with a 100 uA
comparator tail brought it to about 1.0%. Clamping both comparator outputs
high with EN low made the cross-coupled pair fight the inverters (210 uA),
so one is now clamped high and the other low. With resistors high and the
input at VDD - 0.35 V the comparator tail had 0.19 V at ss_cold, and the
preamplifier loads were cut from 22.5 to 19.5 kohm.

The dummy load matches the converter's input capacitance within 3% at the
ring's own swing, but by -13.6% (ss_hot, 0.4 V swing) to +11.8% (ff_cold,
0.6 V swing) over the whole swing range, because a passive gate cannot follow
the converter's swing-dependent input. A copy of the preamplifier would match
at 40 uA for each dummy. This is left as it is for the first cut.

