======================
Prescaler design notes
======================

Each note records one design failure, with its cause and its fix. Notes 1 to
10 were met while building the first cut, notes 11 onwards while moving the
lock onto the switches' conduction and drawing the core. The figures come from
exploration decks run by hand at tt, which are not kept in the repository,
unless a bench or a corner is named. Notes 1 to 10 are on the schematic;
from note 14 on, the core is the extracted layout unless the note says
otherwise.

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


11 Lock through the switch capacitance (lock, attempt 2)
=======================================================

The first cut's switches barely conducted (mean conductance 7 uS in lock),
and its lock came from the 6f gate swing coupling through the switch
capacitance into the tails. The pairs were widened to w=32 with 12 tail
units, the gate bias network was made four times faster, and the gates now
sit about 0.3 V above the tails, so the switches conduct on every crest. On
the schematic at tt that gave a mean conductance of 154 uS with a 6f part of
278 uS, 41 mV of fourth harmonic across the switch and 22 uA of 2f current
through it, and a lock range from 2.075 to 2.45 GHz (16.6% of its centre)
between fixed-frequency runs. The band's centre sat 8% below six times the
TEST-high frequency, as the conduction pulls the ring down.

12 TEST tap on the ring's own tails
===================================

The first TEST tap held four replica switches, one on each ring tail, so
that the tap followed the tails exactly. At the conductance the trim needs,
the replicas loaded each tail with about 230 uS to a common node, which
shunted the fourth harmonic, and the lock range at tt fell to 2.35 to
2.40 GHz. The replicas were moved to a DC replica of a quarter delay cell in
the buffer (two ring loads in series, a quarter pair device, three tail
units on VBN), so the ring's tails carry no extra load.

The replica's follower carries its sink current less the tap current, so the
tap rises about 16 mV for each 2 uA of tap current, and the TEST-high
frequency falls about 10 MHz for each. The tap current and the run-mode
offset resistor are set together, so that a change of the TEST level leaves
the run-mode gate level where it was.

13 Slow switch gates in TEST
============================

With TEST high the gates charge to the tap through the coupling capacitors
from the 20 uA tap source, after VBNB has settled, so the free-running ring
reaches its TEST-high frequency about 100 to 110 ns after EN. The trim runs,
the tuning sweep and the drift run measure from 110 ns onwards.

14 Wiring on the drawn core
===========================

The first drawing of the core put 53 to 75 fF of wiring on each ring node,
against the 5 fF that the schematic's estimate carried, and 27 to 30 fF on the
tails. At code 11 the ring fell from 375 to 288 MHz. The nodes were balanced
to within 1.4 fF of each other (the crossed feedback had made OUT4P and OUT4N
6.7 fF apart), and the fixed MIM was cut from 6.28 to 3.3 um to restore the
range. The wiring does not move with the MIM's corner, so the ratio between
the ss_hot and ff_cold frequencies of one code fell from 1.68 to about 1.41.

15 Output converter on the drawn core
=====================================

The first drawing put the converter in a block of its own beside the ring,
with 38 to 40 fF of wiring on the preamplifier outputs (AP, AN) and 20 to
36 fF on the comparator nodes. With the preamplifier's 19.5 kohm loads that
is a pole near 200 MHz, and the extracted converter stopped toggling CLK_OUT
at 574 MHz (code 0 at tt), while its schematic worked at 1.17 GHz. A weaker
cross-coupled pair and a 160 uA comparator tail did not help, and both were
taken back. The converter was redrawn above stage 4, with its nets at 3 to
14 fF, and it now toggles at 576 MHz (code 0, tt) and 713 MHz (code 0,
ff_cold).

16 Temperature drift with the TEST tap
======================================

A res_high_po beta multiplier now adds a share that rises about 3700 ppm/K to
the tail current. With the switches held at the TEST tap, though, the
free-running frequency hardly follows the tail current (+20% of current gave
+0.4% at tt), so the trimmed ring still drifted -4.96% at ss_hot (85 C,
1.62 V) and +1.08% at ss_cold. The tap current was then taken from the
same tail mirror, so it rose with temperature and the switches conducted
more when hot. Taking the tap's reference from a 100 kohm res_high_po
instead moved the drift at the same codes to -1.51% (ss_hot), +1.30%
(ss_cold) and -1.99% (ff_cold), and all three inputs then locked at the four
corners. The resistor's current rises with the supply, so the tap conducts
more at 1.98 V. The 1% drift target is not met: a tap current falling with
temperature and flat with supply is the next step.

17 Slow pull-in at ss_cold
==========================

At ss_cold the switch gates reach their bias about 130 ns after EN, and the
ring pulls in for about 50 ns more, so 2.44 GHz failed the phase bound in a
window from 150 ns while it held a constant phase from about 175 ns. The lock
bench now judges 250 to 559 ns and prints the acquisition time of each
locked input.

18 2.48 GHz at ss_hot (lock, attempt 2 continued)
=================================================

With the fixed MIM at 2.5 um all three inputs locked at the four corners, but
code 31 at ff_cold ran at 395 MHz, above the 390 MHz of code_low. At 3.3 and
2.9 um code_low is met (381 MHz at 2.9 um), but the ss part trims to code 3
or 4, where the steps are 3.6 to 4.9%. It trimmed 1.2% low at 2.9 um, its
ring drifted a further 0.4% at ss_hot, and the upper lock edge at ss_hot
then lay between 2.46 and 2.47 GHz, so 2.48 GHz did not lock. A 95 kohm tap
reference in place of 100 kohm moved every band up by about 1%, which was not
enough. The lock row stays open with 2 of 3 inputs at ss_hot. The remaining
levers are a bank with steps under 2% (note 19), which halves the trim error,
and a stronger injection at 1.62 V.

19 Steps of the drawn bank (code_step, attempt 2)
=================================================

The wiring of the drawn core does not move with the MIM's corner, so the
frequency of one code spreads 1.41 times from ss_hot to ff_cold, down from
1.68, below the 1.45 that section 4.2 of the architecture asks for code_step
and the range rows to be met together. The steps are not binary, though: at
ss_cold the steps that turn bit 0 on are 1.2 to 1.8%, while the carries
(codes 1 to 2, 3 to 4, 7 to 8) are 3.6 to 5.0%. Bit 0's unit therefore
moves the node by less than half of bit 1's pair, which points at the bottom
plates' wiring and the switches' junctions, which differ by bit. The
largest step is 5.0% at ss_cold (tuning, all four corners). Matching each
bit's bottom-plate network for each unit, or a thermometer-coded upper bank,
is the next attempt.

20 Mismatch at ss_hot (lock_mismatch, attempt 2)
================================================

Over the 20 samples at ss_hot (run F1), 11 lock all three inputs, 6 lock two
and 3 lock one. The drift of the trimmed ring spreads from -2.8 to +3.4% over
the samples, against -0.4% for the nominal part, and one sample reaches only
373.5 MHz at code 0 at the tester's conditions. The TEST tap comes from a
single replica switch on a single tail replica, whose own mismatch moves the
tap by millivolts, at about 0.75 MHz each, and the trim error at the bank's
carry steps adds up to 2.5%. A replica built from several switch copies
across the core, and a bank with steps under 2%, are the next attempt.

21 TEST-high frequency read before it settled
=============================================

Note 13 put the trim window at 110 to 160 ns, but with TEST high the ring
keeps slowing after that, as the switch gates creep to the tap. In one run
of 360 ns at the trimmed code the frequency read 408.37 MHz from 110 ns and
406.07 MHz from 185 ns on at tt, and at ss_cold 412.5 MHz against a settled
402.8 MHz, 2.4% apart. The tester reads a settled ring, so the bench chose
codes as if the ring ran faster than it does, most of all at the slow corner,
and the drift and offset figures carried the same error. The trim runs, the
drift run and the tuning sweep now read from 220 ns, where the ring is within
0.1% of its final frequency at ss_cold. To keep the run time, the trim reads
several codes in one run as the tuning sweep does: every eighth code first,
then the codes around the crossing interpolated in period, then any
neighbour still missing, 50 ns a code with 12 ns of settling.

With the settled trim the nominal part at ss_hot trims to code 3 in place of
code 4, its trimmed ring runs 0.41% above its trim value at ss_hot, and all
three inputs lock there (run L2).

22 Lock with the switch channels removed
========================================

Run N1 (`make channel-removed`) repeats the lock-range bench at tt with the
mobility of every injection switch scaled by 1e-6 through the model's own
instance multiplier, which removes the channel's current and keeps the
device's charges and therefore its capacitance. With the channels removed
the ring free-runs at 451.3 MHz at the trimmed code, as the conduction no
longer pulls it down, and it locks from 2.642 to 2.7486 GHz (unlocked at
2.6369 and 2.7537 GHz), 3.96% of its centre. The design locks over 14.86%
at tt (run E1), so the capacitive path alone gives 0.27 of the design's
range, and the lock comes from the switches' conduction.

23 Trim error of half a step at the slow corners
================================================

Run H1 (`make half-step`) judges the lock at ss_hot and ss_cold as if the
tester had left the ring half a step off the target. The inputs are scaled
by the trimmed code's frequency over the target moved by half the step to
the neighbouring code, which is the same detuning. With the trimmed code 3
of the nominal part, half a step is +1.85% towards code 4 and -0.98%
towards code 2, and all three inputs lock in all four cases.

24 Slow start of the beta multiplier (bias_settle, attempt 2)
============================================================

VBN settled to 1% in 54.1 ns at ss_cold and in 52 to 56 ns at three
crossings, because the loop's slow pole at NS and the 0.2 V that PG has to
fall after EN set its pace. XCNS (0.1 pF) now bypasses XRBETA above about
70 MHz, and when EN rises KICK discharges XCPRE, which pulls PG down by more
than a volt within 2 ns before XMSTART takes over. XCPRE floats afterwards
and no longer loads the loop. VBN now settles in 34.5 to 44.2 ns at the four
corners and in 25.6 to 38.0 ns at the four crossings, and the beta
multiplier starts at all eight. The price is a larger overshoot at start:
the tails peak at up to 2.6 times their final current for a few nanoseconds
(ff, high passives). A stronger XMSTART alone made the overshoot cancel the
faster start (54.8 ns), and shorter PMOS moved the unit current by up to
3.8%.

25 Mismatch of the beta multiplier (lock_mismatch, attempt 3)
============================================================

In the 20 samples at ss_hot the ring's tail current spread far more than
its devices suggest: one sample's beta-multiplier share was 32 uA against
64 uA nominal, and its ring ran 19% slow at every code, so even code 0 could
not reach 406.7 MHz at the tester's conditions. The share's error also
changes with temperature, so the trimmed ring drifted -2.8% to +3.4% over
the samples. The share goes as 2dV/(IR) with a threshold offset dV, and IR
is only about 0.17 V, so small offsets are amplified, and with K=4 a ratio
error of the PMOS pair passes one to one. Over 20 seeds of tail_bias alone
(ss, 27 C, 1.8 V) the unit current spread 15.5% (sigma), down to -42%.

The loop's PMOS pair is now four unit areas at L=1, with source resistors
that take about 50 mV, and XMBOUT stays short so that PG keeps a light load
and the start-up of note 24 holds. The spread fell to 2.5% (sigma, 20 seeds
at 1.62 V and 85 C). A larger pair (16 unit areas) or K=16 cut it further
but slowed the start to 65 to 260 ns. The long pair gains less current with
temperature, so the unit current at tt moves +1.4% at 0 C and -1.8% at
85 C against its earlier values, and the share at ss_hot is 2.5% lower.
Splitting XRBETA into short segments restored the temperature rise in
simulation, but only because the kit's model gives the resistor's contact
heads no temperature coefficient, so one resistor was kept.

26 Mismatch of the run-mode gate offset (lock_mismatch, attempt 3)
=================================================================

In run mode the switch gates sit 0.16 V under the TEST level, set by 22 uA
at tt (the netlist's comments then said 30 uA) from a PMOS copy of the tap reference into XROFFSET and out through an NMOS
mirror. Any error between source and sink flows through XMSWREP as well, so
the gate level moves about 14 mV per uA of it. With that mirror at w=3
l=0.5 the difference between the run-mode and TEST gate levels spread 21 mV
(sigma) over 12 seeds of the buffer and bias alone (ss, 27 C), about 2.5% of
the lock band, so a sample's band could sit well away from its TEST-high
frequency: one sample ran at 421 MHz in run mode against 408 MHz with TEST
high, and locked none of the inputs. The mirror is now w=12 l=2, which cuts
the spread to 8 mV, and XROFFSET was cut from 6 to 5.85 um to keep the
nominal gate level within 4 mV at the four corners. Larger PMOS units on
the reference took it to 6 mV, but loaded the reference with 1.6 pF and
slowed the gate bias by some 20 ns, so they were not kept.

27 A switch under every bank unit (code_step, attempt 3)
========================================================

Each bit of the drawn bank had one switch in a row below the array, so its
bottom plate carried a bit line the height of the array: 9.6 to 20 fF to
VSS and other nets for every bit, against 4.5 fF a unit. An off bit is its
units in series with that parasitic, so bit 0 kept about a third of its
unit and the carries were three to four times the bit-0 step. Every unit
now has its own minimum switch drawn under it, its drain straight up to
the plate, and every column carries the same three gate lines, so every
off plate sees 1.5 to 1.6 fF and the units' weights agree within about 3%
at every corner. The unit shrank from 1.33 to 1.3 um and the fixed MIM grew
from 2.9 to 3.08 um to use the range. On the tuning bench as it read from
110 ns, the largest step fell from 5.01% to 4.08% (ss_cold), with the steps
now falling smoothly with the code, and code 0 at ss_hot and code 31 at
ff_cold stayed at 433.9 and 385.6 MHz.

The largest step is the first, and it cannot reach 2%. With a binary bank
the period is A + c w at each corner, for code weight w. From ff_cold to
ss_hot the code-0 period A grows 1.40 times, while the bank's weight c
grows 2.20 times, because the unit's fringe makes its capacitance move 1.55
times between the capacitor corners (1.77 with the plate's own parasitic)
and the 50 fF of wiring on each node does not move at all. Meeting code_high
at ss_hot and code_low at ff_cold then forces a first step of at least
2.2 (H/L - 1/1.40)/31, 2.67% at the row limits (H = 425, L = 390 MHz) at
ss_hot and ss_cold. Meeting 2% would need the bank's corner spread to fall
to about 1.65 or the code-0 spread to about 1.21, which is a change of
capacitor or of architecture, not of the bank's drawing. code_step stays
open with its best figure after three attempts.

The extracted core now holds 1653 coupling capacitors in place of 544, and
every extracted run takes about twice as long.

28 Off plates kicked at EN, and a latched state at the TEST tap
===============================================================

An off unit's bottom plate has no DC path but its switch's leakage. When EN
rises, the ring outputs fall from VDD to their common mode, and every off
plate follows through its unit to about 0.23 V below VSS on average (ss_cold,
code 2), with dips to -0.42 V. The plates leak back at about 12 mV per
microsecond (run P1), so a ring started from EN ran at 419.04 MHz from 200 ns at
ss_cold with TEST high, 0.50% below the 421.16 MHz that it holds when it
starts from its operating point with EN high, and it was still 0.44% below it
3 us after EN. At tt the difference is 0.21%. The tester reads the part long
after its enable, so the trim and lock benches read the ring up to 0.5% slow
against it, in the same sense at the trim and at the corner.

Runs that start from the operating point with EN high hold the plates at
rest, pull the ring into lock within 10 ns (27 ns at 2.31 GHz, 0.2% inside
the lower edge at tt) and take about a third off every lock run. In two whole
CI runs with that start (F3a on the TEST tap shaping of note 30 and F3b
without it), though, some parts never started. The nominal ff part at the
trim conditions (F3b), sample 14 at the trim conditions and sample 12 at
ss_hot (F3b), and sample 2 at the trim conditions and samples 7, 9, 16 and 18
at ss_hot (F3a) gave no TEST-high clock. In sample 2 (F3a, probed in run P2) the operating
point had cells 1 and 3 off, tails 1 and 2 at 0.60 and 0.88 V and the gates
at 1.37 V, a latched state of the common-mode loop of architecture section
4.4 that holds with the gates at the TEST tap. Raising TEST 2 ns after an
operating point with TEST low did not help (run P2): the buffer's outputs rise to VDD
as its tail stops, the gates step up to 1.47 V (ff, trim conditions) and 1.61
V (sample 14), and neither part started. Raised at 60 ns instead, with the
rings running at 682.7 MHz (ff, code 0) and 469.2 MHz (sample 14), TEST
stepped the gates to 1.49 and 1.63 V and both rings stopped within 40 ns and
stayed stopped. A start from EN, with TEST already high, charges the gates
from VSS after the ring has started, and no run from EN has been seen to
latch, so every bench starts from EN. The latched state and the gate step on
a rising TEST stand on the pending list (test-tap-latch), because a tester
that raises TEST on a running part meets them.

29 Bank bits 3 and 4 in groups of four
======================================

The bank of note 27 doubled the time of every extracted run. Bits 0 to 2
keep a minimum switch under every unit, while bits 3 and 4 are now switched
in groups of four units, with one switch four minimum widths wide under the
lowest unit of each group and the four plates strapped on met3. With the
straps alone a grouped unit's share of plate parasitic was 1.27 fF against
about 1.55 fF for a lone unit, and with 1.44 fF the step from code 7 to 8
reached 2.95% (ss_hot). A met2 VSS patch under every grouped plate brings its
share to 1.54 to 1.57 fF (lone units 1.51 to 1.64 fF). The patches add about
2 fF to every node, so the fixed MIM was cut from 3.08 to 2.95 um to keep
code 0 at ss_hot above 425 MHz. The extracted core now holds 1061 coupling
capacitors (1653 before) and 104 bank switches (248), and one tuning run at
tt took 5 min 43 s of CPU against 9 min 46 s. On the tuning bench as it then
read (from EN, 55 ns a code), code 0 at ss_hot gave 426.99 MHz and code 31 at
ff_cold 386.00 MHz, and the largest step fell from 2.84% to 2.81% (ss_cold).
At every corner the largest step is the one from code 1 to code 2, because
bit 1's units weigh 3 to 5% more than bit 0's.

30 TEST tap shaped with supply (drift and offset targets)
=========================================================

Runs at a fixed code split the drift of note 16's design by cause: the ring
alone (switch gates tied to VSS), the switches' conduction with the tap
current held at its 1.8 V, 27 C value by an ideal source, and the movement of
the 95 kohm reference's current. The table gives each share in percent.

=========  ==========  ===========  =========  =====
Corner     Ring alone  Conduction   Reference  Total
=========  ==========  ===========  =========  =====
ss_hot     -3.68       +1.45        +2.14      -0.09
ss_cold    -1.23       -1.38        +5.94      +3.33
ff_cold    +1.20       -0.88        -4.29      -3.97
=========  ==========  ===========  =========  =====

Temperature alone (ss, 1.8 V, 85 C) gives -1.06% and supply alone +2.33%
(ss, 1.62 V) and -3.69% (ff, 1.98 V). A tap current flat with supply would
have left -2.23% at ss_hot and -2.61% at ss_cold, because the ring needs the
tap current to fall 9 to 13% at 1.62 V and to rise 1.3 to 5.8% at 1.98 V,
while the reference moves 21% each way. No mix of IREF, the beta share and
resistor references came within about 1.2% at the three corners.

In TEST, XMPTEST now adds three units of the reference to the tap, and
XMNKNEE takes out twice a knee current that flows only once VDD clears a
PMOS and an NMOS diode in series, so the TEST tap current falls 9 to 12.5%
at 1.62 V and rises 0.4 to 2% at 1.98 V. Both are off in use. Raising the
tap current in both modes at ss_cold moved the TEST-high frequency by -3.2%
and left the fitted lock centre in place (407.54 MHz), while cutting it at
ff_cold lost lock at 2.40 GHz, so only the TEST tap is shaped and the
run-mode gate level and the lock band are unchanged. Run T1 (the lock bench
at the four corners, still starting from EN) gave a drift of -0.49%
(ss_hot), +0.60% (ss_cold) and -0.08% (ff_cold), and an offset of +0.91%
(tt), -0.79%, -0.06% and -0.38%, all within the 1% target. DC analysis
predicts +1.1 to +1.5% at 1.8 V, 85 C and at 1.98 V, 27 C, which are not
corners of the specification, and the spread of the TEST-to-run gate step
over 20 mismatch seeds of the buffer and bias rose from 8.7 to 9.8 mV
(sigma). The offset comes from a centre fitted to three phases about 70
degrees apart, and one degree of phase moves that centre by 0.2 to 0.5%, so
an offset is good to about 0.3 to 0.5%.

The shaping was taken back after the whole CI run on it (run F3a). The
tuning bench read code 31 at ff_cold at 403.6 MHz against code_low's
390 MHz, because the TEST-high frequency at 1.98 V rose by 3.8 to 4.4% over
the codes. The old drift of -3.97% at ff_cold had been holding code_low,
so the trim range and the drift target have to be met together, with a
larger bank range, before the tap can be shaped. Run F3a started its runs
from the operating point and also met the latched state of note 28, which
run F3b without the shaping met as well.

31 CI time
==========

A whole CI run took 51.8 minutes with the bank of note 27. The grouped bank
of note 29 cut one extracted tuning run from 9 min 46 s to 5 min 43 s of
CPU. The trim search now reads codes 0, 16 and 31 in its first run and then
two codes either side of the crossing interpolated in period, so a part is
trimmed in two runs where it took two or three. The trim and tuning
staircases step the code every 40 ns in place of 50 and 55 ns, with the
same 12 ns of settling, and one measure with its own tests serves both. On
the design of run F2 the shorter tuning steps read every code within 0.02%
of the 55 ns sweep at tt and the largest step at 2.4840 against 2.4843%,
and the lock bench at tt trimmed to the same code 10 and gave the same lock
figures. Run F3, .ci/run on a clean clone, took 24.9 minutes on 8 cores, and
run F4, the same design, decks and seeds with the same table of rows, took
30.5 minutes, so the 30-minute aim holds only on the machine's faster runs.
Runs that start from the rested bias (note 28) took 19.2 and 21.8 minutes,
but they latch, and a shorter wait for the switch gates after EN, which
takes about 200 ns of every run, is the next step.

32 Self-test stage at 750 MHz (flow_setup)
==========================================

The first RTL counted CLK_OUT in a plain binary 2-bit stage of flops with
asynchronous clear and an enable. After routing it missed setup by 0.13 ns
at the slow corner (ss, 1.60 V, 100 C, with the 5% derate), because a reset
flop and an exclusive-or take about 1.46 ns against the 1.333 ns period, and
the resizer could not close it. Compared alone with an ideal clock and no
derate, a reset flop with an exclusive-or had 0.025 ns of slack left. The
stage now runs on CLK_OUT through a kit clock gate (sky130_fd_sc_hd__dlclkp_1)
enabled by the synchronized window, and counts in Johnson code (00, 01, 11,
10), so its loop holds one inverter. Its upper bit is still the binary upper
bit, so the 10-bit count still steps as the stage wraps from 3 to 0, and the
count is read as coarse, fine[1] and fine[1] xor fine[0].

Two traps of the stock flow were met on the way. The tree builder's inverter
repair cloned divider_inverter and removed the pin that carries the
generated clock, after which the tree builder crashed, so the cell is marked
dont-touch before the tree is built. The tree builder also counted the tree
behind the clock gate as a macro's insertion delay and delayed the
synchronizer's flops to match it, which left the gate's enable 0.7 ns late,
so the tree is built with -no_insertion_delay. The routed logic has
0.188 ns of setup slack (slow corner, window into the synchronizer) and
0.127 ns of hold slack (fast corner), with no routing violation (run W1).

33 Lock range of the model from locked phases (model_edges, attempt 1)
======================================================================

The model's first fit took the locked phase of CLK_OUT against every sixth
input edge at three detunings and solved sin(phi - phi0) = (f - fc) / H for
fc, H and phi0 together. At tt and 400 mVpp it read a half range of 3.8 to
4.1% of the input, against 7.5% between the fixed-frequency brackets of run
E3 (2.2982 to 2.6688 GHz), so its edges fell about 3% inside the
transistors'. Eleven lock runs from 2.31 to 2.66 GHz (run M0) show why. The
locked phase moves 22 degrees for 35 MHz near the centre and up to 35
degrees near the edges, and 256 degrees across the range where Adler's
equation allows 180. The path from the input through the buffer, the ring and
the converter to CLK_OUT adds a delay of about 0.9 ns, whose phase,
360 f tau, grows with the input frequency and steepens the curve. A fit
with that delay as a fourth unknown followed the eleven phases within a
degree but still put the lower edge at 2.273 GHz, 1.1% below the bracket.
Runs of 1.3 us at 2.285 and 2.292 GHz showed that the ring there is not
slow to pull in. It beats against the input at 6 to 10 MHz from 250 ns to
1.3 us, so the lower edge is a real edge and the phase curve bends away
from Adler's near it.

The unlocked runs near the edges follow Adler's equation closely. A ring
outside the range runs at f/6 - sign(d) sqrt(d^2 - H^2), so two unlocked
runs, one either side, give fc and H exactly, and the locked phases then
give phi0 and the delay. From probes 0.3 to 0.6% outside the edges of run
E3 the beats put the edges at 2.2954 and 2.6703 GHz, within 0.1% of the
brackets. Probes further out read the range wider, by 0.35 and 0.2% from
probes 1.5 and 1.1% outside and by 0.7 and 0.6% from probes 3.3 and 2.4%
outside (run M0). The model bench therefore fits each amplitude in three
steps. Three locked runs give a first Adler fit, unlocked probes at 2.2 of
its half ranges either side give a first range from their beats, and a last
pair of probes 4% of that range outside its edges gives the range that the
model keeps.

On the blocks at tt (run M1) the beats put the range at 400 mVpp at 2.2929
to 2.6725 GHz, and the prescaler's own edges, searched from those, lie
between 2.29717 and 2.29803 GHz and between 2.66947 and 2.67047 GHz. The
larger edge error is 0.206% of the input, at the lower edge, against the
0.3% allowed. The fitted delay is 0.93 to 1.10 ns at the three amplitudes.
The bench costs about 33 lock runs, which is most of the growth of the CI
time (pending list, ci-time). Its edge search first bisected one run at a
time, five runs an edge. It now runs up to three probes side by side in
each stage, the model's edge and 0.3% either side first and then equal
parts of the bracket, so each edge takes three stages and seven runs. Run
M2 gave the same brackets as M1.

34 Edge search that stepped over a moved band (model fault)
===========================================================

Run Q2, the model bench with the planted top-level fault, stopped with no
edge found. The buffer at half current moved the band up, so the prescaler
locked from 2.6645 to beyond 2.7045 GHz, and the search inwards from the
model's lower edge (2.2929 GHz) probed 9.6% and 19.2% in, at 2.513 and
2.733 GHz, both outside the band. A crash is no catch of a planted fault.
The search now probes the middles of the widest gaps when no probe locks
(14.4% in, 2.623 GHz, here), widens in one stage, and stops an edge that
lies far from the model's at a tenth of its distance, so the fault's run
stays short. Edges within 0.3% of the model's are searched as before. The
fixed search passed the measurement tests, with a band placed as run Q2
found it, and run Q3 repeated the lower edge search alone on the faulty
copy: it found the edge between 2.6506 and 2.6781 GHz in 16 runs and six
stages. The whole model bench was not run again on the fault.

35 Model bench within the CI time (ci-time)
===========================================

CI on the design of note 34 did not finish within its 120 minutes. The model
bench ran its 32-code tuning as one 1.5 us staircase (8 minutes) and then
fitted each amplitude in four stages one after another (locked runs, far
probes, a second round of far probes at two amplitudes, near probes), and
its planted fault runs the whole bench again after every other row. The
tuning now runs as four staircases of eight codes side by side. The far
probes lie at a fixed 12% either side of six times the trimmed code's
frequency, outside the range at every amplitude, so they run in the same
stage as the locked runs. The first edge stage probes the model's edge and
0.15 and 0.3% either side of it, so the bracket reaches 0.05% in one more
stage.

Placing the near probes at 1.04 of the far probes' range left them 1.1 to
1.7% outside the prescaler's edges at 400 mVpp, because the far probes
(2.3 to 5.2% outside) read the range up to 1.3% wide, and the model's lower
edge came out 0.43% below the prescaler's (run M3). A second and third
round of near probes, each placed from the last range, closed the gap only
by about half a round each (run M4), because a probe 1% outside still reads
the edge about 0.3% wide. The readings fall on a smooth curve of the probe
frequency, and a probe at the edge would read it exactly. Each edge is
therefore taken where the line through its two readings (far and near)
meets the probe frequency. On the runs of M4 at 400 mVpp, the lower edge
read 2.2675 GHz from a probe at 2.1602 GHz and 2.2879 GHz from 2.2590 GHz,
which puts it at 2.2954 GHz, and the upper edge read 2.6918 and 2.6767 GHz
from 2.7494 and 2.7003 GHz, which puts it at 2.6662 GHz, against the
prescaler's 2.2976 and 2.6700 GHz (run M2). The phase offset and the delay
are then fitted to the locked runs within those edges.
On the blocks at tt (run M5) the model's edges are 2.2954 and 2.6662 GHz,
the prescaler's lie between 2.29767 and 2.29881 GHz and between 2.66892 and
2.67025 GHz, and the edge error is 0.125% of the input on both sides. The
bench took 35 runs in five stages and 24 minutes alone on the machine, where
M2 took 47. Its first fit stage ran fifteen simulations side by side for
eight minutes, and eight copies of a short lock deck run together each took
1.6 times as long as one alone, so more runs than cores only share the same
cores.

A clean-clone CI run of that bench (a9fb59d) was stopped after 18 minutes,
when none of the lock bench's first eight jobs had ended. Each of their
lock runs took about 5.5 minutes, where one 560 ns lock run takes 161 s
alone on the machine that day, so eight side by side run about twice as
slowly, and the 24 lock jobs alone take over an hour, against 24.9 minutes
for the whole of run F3 on the same design on a faster day. The model bench
and its planted fault would have added about half as much again. CI was
therefore cut where it measured more than the rows need. The lock bench no longer runs the
trimmed code with TEST high at each corner (drift and offset figures, now
`make test-corner`). The model bench reads its tuning in two staircases,
runs as many simulations at once as each stage has, since more than eight
gave the same throughput, and probes each transistor edge first at 0.15%
either side of the model's. A bracket there bounds the edge error at 0.15%,
half the 0.3% allowed, and the bench prints that bound, the bracket's end
further from the model's edge, without bisecting further. An edge outside
the first bracket is searched as before, and one far from the model's is
bracketed to a quarter of its distance, so the planted fault's run stays
short. The bench then takes 27 runs in four stages.

A clean-clone CI run of that design (run F7) exited 0 in 114 minutes, 76.5
for the rows and 37.8 for the planted faults. The lock bench's 24 jobs
took about 16 minutes each, eight side by side, and the model bench, which
starts once they have all been handed out, ended the rows 25 minutes later.
Its planted fault then ran alone for most of the fault time, in seven stages.
The model's edges were 2.29638 and 2.66635 GHz, each bracketed by the first
two probes, so model_edges read its bound of 0.15%. On the faulty copy the
prescaler's lower edge lay between 2.6271 and 2.6822 GHz and its upper one
between 2.7144 and 2.7223 GHz, and model_edges read 16.8%.

36 Fingers merged, device bypass taken back, vectors kept (ci-time)
===================================================================

CI on the design of note 35 (878e581 with later documents) did not finish
within its 120 minutes, where run F7 of the same design had taken 114 on a
faster day: the tuning bench at tt took 8.9 minutes alone on the machine
this time, against 7.3 (0.29 s per simulated ns) on F7's day. A profile of
100 ns of the 2.44 GHz lock deck at tt (ngspice's rusage) put 78% of the
time in loading the matrix, that is in evaluating devices, at about four
Newton iterations a time point. The seeded kick source does not set the
step: without it the run took 3001 time points against 3024.

Magic writes every gate finger of a drawn transistor as a device of its own.
The extracted core held 323 MOSFET fingers, about 170 distinct transistors,
besides some 55 in the schematic buffer, bias and clock entry. The prescaler
configuration now names its own extraction of the core: `make core-netlist`
runs `signoff extract` on the core configuration (Magic, the same netlist
that the core's sign-off simulates) and layout/merge_fingers.py writes each
transistor's fingers (same model, w, l, gate, bulk and pair of diffusion
nets) as one device with m for the current and charge, the kit's mult for
the mismatch scale (the spread of the mean of independent fingers), the
per-finger w that sets the kit's corner shift, and the mean diffusion of each
net, so the junctions add up to the drawn ones. One transistor keeps one
mismatch draw, as its fingers' mean; matched halves stay separate devices.
Capacitors, resistors and lone devices are left as they are, and the 104
bank switches stay separate, each on its own plate. signoff compares the
netlist with the schematic and with Magic's capacitance before it simulates
it. The extraction refuses a layout that does not match its schematic, so it
is a target of its own: the layout fault's build (`make layout`) still ends
with a GDS for LVS to judge, which the first try, with the extraction inside
`make layout`, did not (run F8).

The tuning bench at tt (runs S1 and S2) read every code within 0.01% of
Magic's netlist (505.44 against 505.45 MHz at code 0, a largest step of
2.448 against 2.451%) in 6.3 minutes against 8.9, both alone on the machine.

ngspice's bypass, which skips a device whose terminals moved less than the
solver's tolerance since its last evaluation, then took the tuning run to
4.8 minutes with every code within 0.043% (run S3), and a clean-clone CI run
with it took 72 minutes (run F8). But it failed bias_startup and bias_settle
at all four corners: VBN settled 55 to 74 ns after EN against 38 to 54 ns
before, and the start-up flag fell to 0. A start-up loop grows from small
changes, which bypass skips. Every run of the prescaler starts its bias
from EN, so bypass was taken back.

By default ngspice keeps every node and branch of every time point, some
1500 vectors, and the benches write a dozen. Each transient now keeps only
the vectors that it writes (`save` before every `tran`, since `reset` drops
the list). The tuning bench at tt then read every code as S2 did, to the
last printed digit, in 4.3 minutes beside one lock run (run S4), and the
lock bench at tt took 5.7 minutes beside that tuning run, with the same
trimmed code, lock and duty cycle as F8 and a supply of 2.457 mA (run L3).

A clean-clone CI run of that design (run F9, 7baa363) exited 0 in 65
minutes, 45 for the rows and 20 for the planted faults, on the same slow day
as F8. The lock bench's jobs ran in three waves of about 13 minutes, eight
side by side. Its rows matched F3's within the figures' last digits where the
part is the same (code_low 386.01 MHz, code_high 426.98 MHz, supply 2.457
mA); lock_mismatch read 18 of 20, with samples 1 and 16 missing 2.40 GHz,
on samples drawn afresh.

Run F10, a clean-clone CI run of the design of note 37 on a faster day, took
24.9 minutes, within the 30-minute aim, so the aim stands met on this
machine's faster days and is no longer on the pending list.

37 Lock where the passives move against the transistors (lock_passives)
=======================================================================

The lock bench at the two passives crossings of the crossings configuration
(run X3) trimmed the ff part with high passives to code 2 and locked none of
the three inputs, the ring running near 440 MHz, and trimmed the ss part with
low passives to code 31 and missed 2.48 GHz. Lock runs 2% of the input apart
at the tester's conditions (run P3) put the ff part's band 4 to 10% above its
TEST-high frequency and the ss part's from at least 12% below to 6% above,
against 6% below to 8% above at tt.

The switch gates sat a fixed offset under the TEST tap and conducted on the
crests of the buffer's swing. That swing is the buffer's tail current times
its res_high_po loads, and the tail current is mostly the beta multiplier's
share, which goes as 1/R^2 and is 5% higher at ss than at ff. At the tester's
conditions the product is within 1% of tt at ss with high passives and at ff
with low ones, where the two cancel, but 8% low at ff with high passives and
9% high at ss with low ones. At the ff crossing the crests then sat about
45 mV lower against the tap than at tt, and the switches' mean conductance
fell from 166 to 63 uS, which the trim with the gates resting at the tap
cannot see.

The gates are now biased from a replica switch whose two halves take the
same swing through half-size coupling caps and are diode-connected through
their gate resistors. The tap settles where their mean current equals the
tap current plus one reference unit, so the switches' mean conduction in use
follows the tap current whatever the swing, and in TEST the swing stops and
the same devices are a plain diode at the tap current. The offset source,
sink and resistor are gone, with their 44 uA. At the tester's conditions the
centre fitted to the locked phases now lies 0.0% (tt), +0.1% (ss, high
passives), -1.2% (ff, low), -1.1% (ff, high) and 0.0% (ss, low) from the
TEST-high frequency (run P3). The ff crossing locks all three inputs (run
X4). The four corners lock as before, so do the ten crossings of supply and
temperature with the passives following the process (run X9), and all 20
samples at ss_hot now lock all three inputs (runs Y1, Z2 and F10), because a
sample's buffer current no longer moves its band. In lock at tt the switches conduct a mean 186 and
191 uS with a 6f part of 319 and 331 uS (run G3, against 129 to 135 and 227
to 237 uS in G2). The band hardly moves with the input amplitude now, and
the far probes' beats read the range narrow, so the model bench moves a near
probe that locks outwards by 1% of the input (run M6).

The ss crossing still misses 2.48 GHz (run X4, 398.0 MHz). Its band is
centred on its TEST-high frequency at 1.62 V and 85 C, but that is 3.9% below
the trim value, where the ss part with high passives drifts -0.1%. The ring
alone slows 4.2% from 1.8 to 1.62 V there, against 1.9% with high passives,
because the beta multiplier's XMBN2 leaves saturation (0.17 V across it
against a saturation voltage of 0.24 V at 1.62 V and 27 C) at the higher
current that low resistors give, and the ring's tail current falls 15%. Its
headroom is VDD less a PMOS diode (1.2 V at ss), the source resistor's drop
and the NMOS pair's overdrive. Two attempts gave it room. The loop's PMOS and
its output as low-threshold devices (pfet_01v8_lvt, the output narrowed to
keep the tt current) locked both crossings, but moved code 31 at ff_cold to
400.5 MHz against code_low's 390 MHz (run X5). The NMOS pair at
twice its width with the resistor cut to keep the tt current also locked both
crossings, but its lower overdrive took the share's rise with temperature
down, and code 0 at ss_hot fell to 424.6 MHz against code_high's 425 MHz (run
X6). Both were taken back. The range rows leave about 0.5 and 1% between the
code range and the corners, so the multiplier's temperature and supply
behaviour has to stay as it is until the bank's range grows, and the ss
crossing stands on the pending list with 2 of 3 inputs locked, after three
attempts (the replica bias and the two above).

The switches now conduct in use as the reference current goes, which falls
at 1.62 V, where the old offset fell with it and left the crests higher. The
bands at the slow corners are therefore narrower. Between fixed-frequency
runs the nominal part at ss_hot locks over 9.28% against 12.66% before, and
the part at tt over 14.74% (run E4). With the trim left half a step off
(run H2), all three inputs lock at ss_hot either way and at ss_cold half a
step low, but at ss_cold half a step high (+1.34%) the input that stands for
2.40 GHz is lost. A larger run-mode share moved the ss_hot band down and
left the ss_cold band where it was (run P3), so it was not taken.

With the input quiet in use, the gates now rest at the level of the TEST tap,
one unit of current higher, where before they sat 0.16 V under it. Quiet
starts from EN with a tail imbalance of either sign still reach 90% of the
swing within 4.5 ns at the four corners, but at ff_cold the tails of cells 1
and 2 split by up to 20.6 mV and their outputs' common modes by 41 mV, against
under 2 mV before, as the switches conduct there as in TEST (run F10,
mode_change). TEST falling with the input on leaves the tails of each pair
within 10.8 mV. The latched state of note 28 was found from operating points
with EN high, which no bench runs, so whether a quiet input in use reaches it
has not been run.

38 Lock at 1.62 V and 0 C, and the lock bench's integration (lock_crossings)
===========================================================================

The lock bench integrated with gear at a 40 ps step, about ten points an
input cycle. The typical part, trimmed to code 10 (410.06 MHz), locked 2.40
GHz at 1.62 V and 0 C there (run I1), but not with gear at 10 ps (5.905
input cycles an output cycle, run I2) nor with trap at 40, 20 and 10 ps
(5.916, 5.904 and 5.904, runs I3 to I5), so gear at that step moved the
lower lock edge down. Trap at 40 ps gave the verdicts of the smaller steps
there and took 144 s for the whole bench, against 158 s for gear at 40 ps
and about 580 s for either at 10 ps, so the lock, lock-range and conduction
benches now integrate with trap at 40 ps. The model bench still fits and
brackets with gear at 40 ps. With trap, the twelve crossings of 1.62 to 1.98
V and 0 to 85 C at the three processes locked all three inputs except the
typical part at 1.62 V and 0 C (run X10), and the crossings configuration's
new row, lock_crossings, failed there on the committed bench (run X11).

The switches' conduction, in use and in TEST, follows the tap current, and
that came from a res_high_po fed with VDD less the VSG of a regular PMOS
diode. At 1.62 V and 0 C the diode leaves 0.57 V across the resistor, so the
current was 0.74 of its value at 1.8 V and 27 C (0.89 at 1.62 V and 85 C,
1.17 at 1.98 V and 0 C). The TEST-high frequency of code 10 with the input
on rose from 408.8 MHz at 1.8 V and 27 C to 424.3 MHz at 1.62 V and 0 C, and
the lock band there ran from between 2.405 and 2.41 GHz to between 2.64 and
2.68 GHz. With the resistor cut to restore the current, the same part ran at
405.0 MHz in TEST and locked from below 2.36 GHz (run P5).

The drop is now set by XMREFEN, the EN switch above the resistor, as a
follower of EN, with the mirror made of pfet_01v8_lvt devices at L=1 to
leave it the headroom. An NMOS VGS falls less with temperature than the PMOS
diode's VSG, so the current keeps its supply slope and loses most of its
rise with temperature. Against the old reference at 1.8 V and 27 C, in a DC
run at tt, it is 0.82 of its value at 1.62 V and 0 C (0.74 before), 0.85 at
1.62 V and 85 C (0.89), 1.17 at 1.98 V and 0 C (1.17) and 1.18 at 1.98 V and
85 C (1.31), and it moves with the process as before. The slope with supply
at 0 C stays, because code 31 at ff_cold needs the conduction that it gives
(note 30).

The first cut kept the old TEST-high frequency at tt (XRREF at l=105.3) and
locked the twelve crossings (run X12), but 18 of 20 samples at ss_hot (run
Y2). Samples 8 and 17 trimmed 1.2% low, to codes 3 and 4, and missed 2.48
GHz. Sample 17 at code 4 locked up to 2.46 GHz against 2.44 GHz with the old
reference, but the old reference's trim had taken code 3. The lower
conduction at 85 C narrows the ss_hot band, so XRREF was shortened to
l=101.2, 4% more current at every corner. All 20 samples then lock all three
inputs (run Y3), the twelve crossings, ff with high passives and sf lock all
three, and ss with low passives keeps 2.40 and 2.44 GHz (run X13). The tuning
rows move with the current: code_high reads 427.81 MHz (ss_hot), code_low
380.93 MHz (ff_cold) and code_step 2.86% (ss_cold, run T2).

With the input quiet in use the gates rest at the TEST level, where the
conduction is now higher at 0 C. Quiet starts from EN at ff_cold split the
tails of cells 1 and 2 by up to 25.7 mV and their outputs' common modes by
61.5 mV, against 20.6 and 41 mV before, and TEST falling with the input on
leaves the tails within 11.8 mV (run B1).

On the repaired design the trimmed ring drifts +1.93% at ss_cold and -4.52%
at ff_cold, against +3.28 and -3.96% before (run Z3). The part at tt locks
from 2.2479 to 2.6276 GHz between fixed-frequency runs and the nominal part
at ss_hot from 2.3119 to 2.5361 GHz (run E5), and a trim error of half a
step either way at ss_hot and ss_cold locks all three inputs, where 2.40 GHz
was lost at ss_cold half a step high before (run H3). The sf part locks all
three inputs at the four crossings of supply and temperature, 2.40 GHz at
1.62 V and 0 C included (run X14).

At the ends of the tt band trap at 20 ps did not keep the verdicts of 40 ps:
2.24665 GHz, locked at 40 ps, beat at 20 ps (5.940 input cycles an output
cycle), and 2.63215 GHz, unlocked at 40 ps, locked at 20 ps (run I7). Both
edges move up by 0.1 to 0.2% of the input, and trap at 10 ps gave the
verdicts of 20 ps at 2.24665 and 2.63215 GHz (run I8). A verdict at 40 ps
therefore holds only for an input further than that from an edge. The lock
bench at 20 ps gave the verdicts of 40 ps at the four corners and at the
eleven crossings of the crossings configuration (run X16), but the model
bench's brackets are not settled. With its
brackets in trap at 40 ps and its fit left in gear, model_edges read 0.375%
(run M7), and with the fit in trap too, 0.15% (run M8), neither at a settled
step; the model bench stays in gear at 40 ps until the step for its fit and
brackets is settled.


39 Step of the model bench's fit and brackets (model_edges)
===========================================================

The model bench fitted its lock ranges and bracketed the prescaler's edges
with gear at 40 ps, so the two shared one error, and model_edges read 0.15%.
With the brackets at trap 20 ps and the fit left as it was, the model's
edges at tt were 2.23826 and 2.62779 GHz, the prescaler's lower edge lay
between 2.24833 and 2.25001 GHz and its upper between 2.63173 and 2.63304
GHz, so model_edges read 0.525% against 0.3% (run M9). Trap at 10 ps gave
the verdicts of 20 ps at all four ends of those brackets (run I9).

The tuning, the fit and the brackets now all run in trap at 20 ps. The
tuning reads code 10 at 406.96 MHz, against 406.50 MHz in gear at 40 ps,
and the fitted band at 400 mVpp runs from 2.2452 to 2.6328 GHz, against
2.2382 to 2.6279 GHz. The model's edges are 2.24519 and 2.63274 GHz, the
prescaler's lower edge lies between 2.24856 and 2.24968 GHz and its upper
in its first bracket, 2.62879 to 2.63669 GHz, so model_edges reads 0.2%
(run M10), and trap at 10 ps keeps the verdicts at 2.24856, 2.24968 and
2.62879 GHz (run I10). The whole bench at 10 ps moved the model's edges to
2.24560 and 2.63269 GHz, by 0.02% and under 0.01% of the input, found the
lower edge between 2.24897 and 2.25009 GHz, and read 0.2% too (run M11).
From runs I10 and M11 the prescaler's lower edge lies between 2.24897 and
2.24968 GHz, 0.17 to 0.2% above the model's, and from M9 the upper between
2.63173 and 2.63304 GHz, within 0.04% of it. The bench took 12.1 minutes at
20 ps, against 9.4 minutes with the fit in gear at 40 ps and 18.2 minutes
at 10 ps.

The cost is CI time. A clean-clone run of .ci/run took 38.2 minutes with
no other run on the machine (run F16), against 20.0 minutes for the same
circuits with the model bench at 40 ps (run F15): the prescaler's rows took
21.7 minutes against 13.5, and its planted faults 16.4 against 6.3, most of
it the buffer fault's model bench, whose edges lie 0.75 and 1.05% of the
input from the model's and take widening stages at 20 ps. CI aims at 30
minutes, so ci-time stands on the pending list again.
