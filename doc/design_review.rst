==============================
Prescaler design review record
==============================

1 Findings on the plan
======================

The plan was reviewed before design work by readers who had no part in it.
Findings R1 to R9 came from that review, and D1 to D3 from a second reading of
the plan and the specification. D4 was met while the first circuit was being
built. Each row gives the failing case, its severity, the fix or the reason
for none, and the run that covers it. The status of each covering run is
given in section 2.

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
     - Not built yet. The model is a later part and stands on the pending
       list. The lock bench already prints the TEST-high frequency beside the
       locked output, which measures the offset.
     - model_edges (pending)
   * - R6
     - A dead injection path trimmed near 406.7 MHz counts within one of a
       locked part at 2.44 GHz.
     - test escape
     - The lock bench judges lock by a bounded phase to every sixth input
       edge over 300 ns, never by frequency.
     - lock bench with TEST held high (section 2)
   * - R7
     - A bisection lock-edge search costs about 30 CPU minutes.
     - CI time
     - Not built yet, with the model. The lock bench is limited to three
       fixed inputs, about 5 CPU minutes a sample.
     - model_edges (pending)
   * - R8
     - Clamping the switch gates against the stopped buffer's live loads
       draws about 3.3 mA in TEST mode.
     - margin
     - TEST stops the buffer's output stage at its loads and tail before the
       clamps pull the gates low.
     - tuning prints idd_test_ma
   * - R9
     - The planned fault with both switches on the true output stops lock
       outright.
     - fault tests nothing
     - The model fault is a top level feeding the buffer tails from VBN. It
       comes with the model and stands on the pending list.
     - the fault's own run (pending)
   * - D1
     - With the switch gates at the buffer's common mode, closed switches can
       latch the tails in a common-mode state.
     - blocks function
     - Confirmed: with both gates held at 1.5 V the ring left its mode and
       ran near 1.3 GHz with tails 1 and 2 apart by 0.12 V. The gates are now
       AC coupled and biased from a tail replica near the switches'
       threshold, and clamped low while EN is low or TEST is high.
     - still open: a start-up run with a common-mode imbalance of either
       sign, on the pending list
   * - D2
     - A slow part trimmed half a step low needs about 7.5% of pull when hot.
     - blocks lock at ss_hot
     - Not met. The first cut locks over well under 1% (section 2), so the
       slow corners do not lock at all. Listed with the lock rows.
     - lock at ss_hot with trim errors of half a step (pending)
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

2 Recorded runs
===============

The runs below were made on the schematic with ``signoff sim`` on the
configuration signoff/prescaler.toml, at the corner named. Figures that the
README quotes come from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - Run
     - Result
   * - R3
     - startup deck at tt, code 12, run by hand from signoff's run folder with the source at 0.17 and 1.7 uA and reltol at 1e-3 and 1e-4 (bank of 1.15 um units, before its final sizing)
     - t90 6.13 and 6.06 ns at 1x, 4.51 and 4.42 ns at 10x (reltol 1e-3, 1e-4). The source moves t90 by 1.6 ns and reltol by under 0.1 ns.
   * - R4
     - startup at tt, ss_hot, ss_cold and ff_cold (run S1 of the README)
     - t90 6.21, 8.59, 6.19 and 4.64 ns. VBN settles within 1% in 0.41, 0, 0 and 3.74 ns after EN, VBNB in 4.33, 7.00, 6.39 and 2.28 ns.
   * - R6
     - lock_test_high at tt: the lock bench with TEST held high through the lock runs, at the trimmed code 11
     - All three inputs reported unlocked (phase spread 3.2 input cycles at 2.44 GHz, the ring free-running at 408.5 MHz). With the first bound of 0.5 input cycles, and a ring 0.01% off f/6, the same run had reported 2.44 GHz locked, so the bound is now 0.05 (design notes, section 8).
   * - R8
     - tuning at tt, ss_hot and ff_cold (run T1 of the README)
     - Supply current with TEST high is 1.44, 1.35 and 1.56 mA, below the locked 1.92 mA at tt, because the buffer's output stage is off.
   * - R2
     - lock at ss_hot over 20 mismatch samples (run F1 of the README). Every
       trim and lock run of a sample prints the threshold shift of the VBN
       diode, and the bench stops with an error if the two differ.
     - Every sample ran to the end, so the trim and the lock runs of each
       sample saw one draw. The printed shift ranged from 8.92 to 33.58 mV
       over the samples, against 19.27 mV for the nominal ss corner. Every
       sample trimmed to code 3 and locked none of the three inputs.

