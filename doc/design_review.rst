==============================
Prescaler design review record
==============================

1 Findings on the plan
======================

The plan was reviewed before design work by readers who had no part in it.
Findings R1 to R9 came from that review, and D1 to D3 from a second reading of
the plan and the specification. D4 was met while the first circuit was being
built. C1 to C5 came from a review of the revised plan by one reader who had
no part in it, and L1 and L2 from measurements of copies of the first cut.
Each row gives the failing case, its severity, the fix or the reason for none,
and the run that covers it. The runs are named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
   * - R1
     - The 1 x 1 um MIM unit moves +31/-25% over corners with its fringe term,
       so no centring meets both the 2% step at ss and a trim range holding
       406.7 MHz at both extremes.
     - blocks lock or code_step
     - The bank is centred for lock (section 2.2 of the datasheet). The unit
       is a 1.15 x 1.15 um MIM (3.3 fF) beside a fixed 6.6 x 6.6 um MIM.
     - tuning at all four corners
   * - R2
     - A part trimmed at 27 C drifts with res_high_po and must pull several
       percent at the hot and cold corners.
     - blocks lock in use
     - The lock bench trims at 1.8 V and 27 C with the corner's process and
       the sample's mismatch, then tests at the corner's supply and
       temperature.
     - lock at ss_hot, ss_cold, ff_cold and the 20-sample run
   * - R3
     - An initial condition decays before the tails conduct, so the ring
       starts from solver rounding.
     - blocks startup
     - Every bench that starts the ring places a seeded trrandom current
       across cell 1's outputs for the whole run. Its 0.17 uA rms at a
       100 ps step is one load's thermal noise from the kick bench's .noise
       run (2.36 pA/sqrt(Hz)).
     - startup with the source at 1x and 10x and at reltol 1e-3 and 1e-4
   * - R4
     - 20 uA charging 0.6 pF of tail gates from ground delays start-up.
     - blocks startup at ss
     - The VBN diode stays biased with EN low, EN gates each tail with a
       series switch, the buffer has its own branch (VBNB), and a 3.2 pF MIM
       holds VBN against the tails' kick when EN rises.
     - startup at ss_cold and ss_hot, printing vbn_settle_ns and
       vbnb_settle_ns
   * - R5
     - A model with a symmetric Adler range around the TEST-high frequency
       misses both edges.
     - blocks model_edges
     - The model has its own centre fc(A) and half range H(A), fitted at
       three amplitudes, and runs at the TEST-high frequency with TEST high
       (A = 0). Its edges are within 0.125% of the prescaler's at tt.
     - M5 (model_edges); tests/test_model.py checks that the model runs at
       the TEST-high frequency with TEST high and with no input
   * - R6
     - A dead injection path trimmed near 406.7 MHz counts within one of a
       locked part at 2.44 GHz.
     - test escape
     - The lock bench judges lock by a bounded phase to every sixth input
       edge over 300 ns, never by frequency. The tester flags lock from the
       counts at all three inputs, and the logic bench reports the dead part
       trimmed to 406.8 MHz unlocked (counts 1302, 1301 and 1302).
     - L2 (logic_bench); lock bench with TEST held high (section 2)
   * - R7
     - A bisection lock-edge search costs about 30 CPU minutes.
     - CI time
     - The model bench starts each transistor edge 0.15% either side of the
       model's edge, the two edges as two processes, and a bracket there
       ends the search with two lock runs an edge. The wide search stays a
       recorded make target (lock-range). The model bench takes 27 lock and
       staircase runs in four stages (design notes, section 35).
     - M5, E3
   * - R8
     - Clamping the switch gates against the stopped buffer's live loads
       draws about 3.3 mA in TEST mode.
     - margin
     - Superseded by C4: in TEST only the output tail stops, the loads stay
       on VDD and the gates rest at the TEST tap through the coupling
       capacitors, so no clamp fights a load.
     - T2 prints idd_test_ma
   * - R9
     - The planned fault with both switches on the true output stops lock
       outright.
     - fault tests nothing
     - The model fault is a top level feeding the buffer tails from VBN, so
       the buffer runs at half current while the model, fitted from the
       blocks wired as their interfaces define them, keeps its parameters.
     - Q1, and the fault's run in CI (model_edges)
   * - D1
     - With the switch gates at the buffer's common mode, closed switches can
       latch the tails in a common-mode state.
     - blocks function
     - Confirmed on the first cut: with both gates held at 1.5 V the ring
       left its mode and ran near 1.3 GHz with tails 1 and 2 apart by 0.12 V.
       The gates are AC coupled and biased from a switch replica, and the
       common-mode loop gain stays near 0.25 at tt with the switches'
       mean conductance of about 220 uS (G4). With the gates at the TEST tap a
       latched state remains: some parts rest in it from an operating point
       with EN high, and TEST raised on a running ring steps the gates up
       and stops it (design notes, section 28). The benches start from EN
       with TEST already high, and the fault stands on the pending list
       (test-tap-latch).
     - M1: cm_startup at every corner, with the imbalance of either sign;
       F3a and F3b for the latched state
   * - D2
     - A slow part trimmed half a step low needs about 7.5% of pull when hot.
     - blocks lock at ss_hot
     - The lock range is now about 15% at tt and all three inputs lock at
       ss_hot with the trimmed code. With a trim error of half a step all
       three inputs lock at ss_hot and ss_cold either way (design notes,
       sections 23, 37 and 38).
     - H1, H3
   * - D3
     - code_high and code_low are reachable with a larger unit.
     - binding rows given up too early
     - Accepted. The unit and node are sized for the range, and only
       code_step remains a candidate for the out-of-reach record.
     - tuning at all four corners
   * - D4
     - The switches, driven from the buffer's common mode, pulled the locked
       ring about 3% below its TEST-high frequency, so the trimmed code did
       not lock at 2.44 GHz at tt.
     - blocks divide_typical
     - The AC-coupled, replica-biased gates of D1. The trimmed code now
       locks at 2.44 GHz at tt.
     - lock at tt
   * - C1
     - A constant-gm beta multiplier leaves the loads' drift, about -2 to
       -2.9% at ss_hot.
     - would block lock at ss_hot
     - The tail current carries a res_high_po beta multiplier's share. With
       the switches at the TEST tap the free-running frequency hardly follows
       the tail current, so the drift is set mostly by the tap (design notes,
       section 16). The drift is printed at every corner and sample.
     - F3 prints drift_pct
   * - C2
     - At ss the trimmed code sits where the step is 3.4 to 3.6%, so the
       half-step trim error takes about 1.75% of the lock range.
     - blocks lock_mismatch
     - The lock range is measured between fixed-frequency runs (lock-range).
       The bank's units now each see the same plate parasitic, one switch
       under every unit of bits 0 to 2 and one under every group of four of
       bits 3 and 4, so its steps are binary and the step at the codes where
       the slow part trims is 2.5 to 2.9% (design notes, sections 27 and
       29). The half-step runs lock all three inputs, and all 20 samples at
       ss_hot lock all three.
     - E5, H3, Y3, Z4
   * - C3
     - The switches' conductance is convex in the gate voltage, so a trim
       with the gates at rest misses the locked band's centre.
     - blocks lock
     - TEST moves the gates to a tap held by a copy of the switch on a
       replica of the tails, at which the free-running ring sits at the
       band's centre. The lock bench prints the offset from a centre fitted
       to the locked phases at every corner and sample.
     - F3 prints offset_pct
   * - C4
     - With the buffer's loads and tail both off in TEST, the gates can
       step above 1.98 V when TEST falls.
     - overstress
     - In TEST only the output tail stops. The loads stay on VDD, so the
       gates step down when TEST falls.
     - M1: test_release_gate and test_release_tails at every corner
   * - C5
     - A one-detuning fit of the model's lock range cannot separate the
       centre from the width.
     - blocks model_edges
     - At each amplitude the model bench fits centre and half range from the
       beats of unlocked probes either side, each edge where its two probes'
       readings meet the probe frequency, and phase offset and delay from
       three or more locked runs. A fit from the locked phases alone read
       half the range, because the path to CLK_OUT adds about 0.9 ns (design
       notes, sections 33 and 35).
     - M0, M1, M3, M4, M5; tests/test_model.py and tests/test_measure.py with a known
       centre offset
   * - L1
     - The first cut's lock came from the switch capacitance: its switches
       conducted a mean 7 uS in lock, and a copy whose switches never
       conducted locked as widely.
     - the specified technique not used
     - The switches conduct on every crest (design notes, section 11). With
       the switch channels removed and their capacitance kept, the lock
       range at tt is 3.96% against the design's 14.86%, 0.27 of it
       (design notes, section 22).
     - G2, N1
   * - L2
     - The trimmed ring drifted -5.3% at ss_hot.
     - blocks lock at ss_hot
     - A temperature-rising tail share and a TEST tap whose reference does
       not rise with the tail mirror (design notes, section 16).
     - F3 prints drift_pct
   * - X1
     - At the passives crossings the band sat 7% above and 3% below the
       TEST-high frequency, as the swing followed the passives.
     - blocks lock
     - Gate bias from a replica switch carrying the swing; ss, low passives,
       misses 2.48 GHz.
     - X3, X4
   * - X2
     - Gear at 40 ps hid a typical part at 1.62 V, 0 C missing 2.40 GHz;
       the PMOS-diode tap reference fell to 0.74 there.
     - blocks lock
     - Trap at 40 ps; the reference from a follower of EN through an lvt
       mirror.
     - I1 to I6, X11, X13
   * - X3
     - The model's fit and model_edges' brackets both ran gear at 40 ps;
       settled brackets read 0.525%.
     - blocks model_edges
     - Fit and brackets in trap at 20 ps, which trap at 10 ps keeps.
     - M9, I9, I10, M10, M11

2 Recorded runs
===============

The runs that cover the findings are those of the README's table of runs,
on the drawn core, extracted, with the buffer and the bias from their
schematics. The runs of the first cut, on its schematic, are superseded.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Finding
     - Run
     - Result
   * - R2, C1, L2
     - Z3, Z4, T1
     - The lock bench trims each part at 1.8 V and 27 C and tests it at the
       corner. The trimmed ring drifts -0.03, +0.56, +1.93 and -4.52% at tt,
       ss_hot, ss_cold and ff_cold (Z3), and -0.99 to +2.65% over the 20
       samples (Z4), against the 1% design target. A TEST tap shaped with
       supply held the four corners within -0.49 to +0.60% on an earlier
       design (T1), but moved code 31 at ff_cold above code_low's limit and
       was taken back.
   * - R3, R4
     - F12 (startup, mode_change)
     - t90 is 3.5, 4.5, 2.9 and 2.8 ns at tt, ss_hot, ss_cold and ff_cold, and VBN settles within 1% in 25.1, 25.8, 24.6 and 21.7 ns.
   * - R6
     - not rerun
     - The bound of 0.05 input cycles is unchanged, and its test case stays
       in tests/test_lock.py. lock_test_high was not rerun on the drawn core.
   * - R6
     - L2
     - The logic bench counts a model part with no injection trimmed to
       406.8 MHz at 1302, 1301 and 1302 and the tester's flag reads it
       unlocked, while a locked part counts 1280, 1302 and 1323.
   * - R5, R7, C5
     - M0, M1, M2, M3, M4, M5
     - The model's lock range comes from the blocks at three amplitudes
       (locked phases and unlocked beats), and the prescaler's edges,
       searched from the model's by bisection in seven lock runs each, lie
       within 0.125% of the input at tt on both sides (M5); CI stops at the
       first bracket and prints its bound, 0.15% where the edge lies in it. Runs M1 and M2 read 0.206% on
       the fit of design notes section 33, and M3 missed with 0.43% on a
       first cut of the shorter fit (section 35).
   * - R9
     - Q1, Q2, Q3, F7, F12
     - The model bench on a copy with the buffer's tails on VBN keeps the
       model's edges (2.2929 and 2.6725 GHz), while the prescaler locks
       2.7045 GHz and misses 2.3204 GHz, each 1.2% beyond the model's edge
       on its side, so model_edges reads at least 1.2% against the 0.3%
       allowed. Run Q2, on the staged edge search, found the prescaler
       still unlocked 2.4% inside the model's lower edge, then stepped over
       the moved band and stopped. The search now probes the gaps (design
       notes, section 34), and run Q3 found the faulty part's lower edge
       between 2.6506 and 2.6781 GHz, about 14% above the model's. The fault's run in
       CI repeats it. With the replica gate bias the switches' mean
       conduction no longer follows the swing, so the faulty part's band
       narrows instead of moving: in run F12 its edges lay between 2.25505
       and 2.25840 GHz and between 2.58837 and 2.59625 GHz, and model_edges
       read 1.5%.
   * - C3
     - Z3, Z4, P3
     - The TEST-high frequency sits +0.07, +0.06, +1.31 and -3.69% from the
       fitted lock centre at tt, ss_hot, ss_cold and ff_cold (Z3), and -0.78
       to +3.15% over the 20 samples, all of which lock all three inputs
       (Z4). At the tester's conditions the centre lay within -1.2 to +0.1%
       of the TEST-high frequency at the three processes with the passives
       moved either way, on the design before the follower reference (P3).
   * - C4, D1
     - F12 (mode_change)
     - Quiet starts with a tail imbalance of either sign reach 90% of the swing in at most 4.4 ns (ff_cold). The tails of cells 1 and 2 stay within 3.6 mV at tt and the slow corners and split by up to 25.7 mV at ff_cold, where the gates of a quiet part in use rest at the TEST level. After TEST falls with the input on, the gates peak at 1.22 to 1.70 V and the tails of each pair stay within 11.8 mV.
   * - D1
     - F3a, F3b
     - From an operating point with EN high, parts rest latched with the
       gates at the TEST tap (sample 2 at the trim conditions with cells 1
       and 3 off), and TEST raised on a running ring stops it (design
       notes, section 28). The fault stands on the pending list.
   * - L1
     - G4
     - The switches conduct a mean 218 and 217 uS in lock at tt, with a 6f
       part of 373 and 371 uS and 34 mV of fourth harmonic across each.
   * - L1
     - N3
     - With the switch channels removed and their capacitance kept, the ring
       free-runs at 456.1 MHz and locks from 2.6751 to 2.7726 GHz, 3.58% of
       its centre, against 15.58% for the design (E5).
   * - C2
     - E5
     - Between fixed-frequency runs the trimmed part locks from 2.2479 to
       2.6276 GHz (15.58%) at tt and the nominal part from 2.3119 to
       2.5361 GHz (9.25%) at ss_hot, against the 12% target there. The
       bracket over the 20 samples at ss_hot is not made, and the ss_hot
       target stands on the pending list.
   * - D2, C2
     - H3
     - At ss_hot and ss_cold, with the inputs scaled for a trim error of
       -1.51% (half the step to code 1) and +1.36% (half the step to code 3)
       from the trimmed code 2, all three inputs lock in all four cases.
