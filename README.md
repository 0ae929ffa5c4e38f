# gunlock-divider

A divide-by-6 injection-locked prescaler for the 2.4 GHz radio of a wearable
medical patch, on SKY130 with 1.8 V devices only. It takes the synthesizer
VCO's differential output at 2.40 to 2.48 GHz and hands a 400 to 413 MHz CMOS
clock to standard-cell counters. The divider is a four-stage CML ring locked by
even-harmonic direct injection: NMOS switches join the tail nodes of cells 1
and 2 and of cells 3 and 4, where the fourth harmonic is in antiphase, and
are gated by the true and complement outputs of an input buffer. The switches
conduct on every crest of their gate swing, so each mixes the 6f input with
the 4f across it into a 2f tail current. A 5-bit MIM bank on every ring
output trims the free-running frequency, and a TEST pin stops injection for
the production tester's trim.

```
 INP/INN ──► input_buffer ──► INJP/INJN (AC coupled) ─────────────────┐
 (100 ohm)   2 CML stages, TEST stops stage 2's tail                   │
             switch-gate bias and TEST tap from a switch replica       ▼
            ┌──────────────────── core (drawn) ─────────────────────────┐
 TRIM[4:0] ─┤ ring: 4 delay cells, lvt switches on tails 1-2 and 3-4    │
            │ cap_bank on each of the 8 ring outputs                    ├──► CLK_OUT
            │ cml_to_cmos on stage 4, converter_load on stages 1 to 3   │
            └───────────────────────────────────────────────────────────┘
 IREF, EN ──► tail_bias ──► VBN (IREF plus a beta-multiplier share), VBNB
```

The core is drawn by one klayout.db script and simulated extracted: the
prescaler's runs take Magic's extraction with each transistor's fingers
merged into one device (layout/merge_fingers.py), which leaves the circuit
as drawn and halves the devices that ngspice evaluates. The buffer and the
bias are simulated from their schematics. The self-test logic
(rtl/self_test.sv) counts CLK_OUT over 32 cycles of a 10 MHz reference for
the production tester and goes through the kit's stock OpenROAD flow
(flow/). A real-number SystemVerilog model (model/prescaler_model.sv) gives
the free-running frequency against code and an Adler lock range against
input amplitude, with parameters that the model bench fits from the blocks'
own simulations.

## Results

Each figure below names the run that made it and says whether the core was
the extracted layout or the schematic. The buffer and the bias are schematic
in every run.

| Row | Limit | Result | Worst at | Met | Source, run |
|---|---|---|---|---|---|
| divide_typical: input cycles per output cycle at 2.44 GHz, tt | 5.9994 to 6.0006 | 5.999994 (trimmed code 10) | tt | yes | extracted, F12 |
| divide: the same at every corner | 5.9994 to 6.0006 | 5.999978 to 6.000011 | ss_hot | yes | extracted, F12 |
| lock: inputs of 2.40, 2.44, 2.48 GHz locked with the trimmed code | 3 | 3 at all four corners | | yes | extracted, F12 |
| lock_mismatch: the same over 20 samples at ss_hot | 3 | 3 in every sample | | yes | extracted, F12 |
| code_low: lowest free-running frequency | at most 390 MHz | 380.93 MHz | ff_cold | yes | extracted, F12 |
| code_high: highest free-running frequency | at least 425 MHz | 427.81 MHz | ss_hot | yes | extracted, F12 |
| code_high on the drawn core alone (core configuration) | at least 425 MHz | met (SIGNOFF PASS) | ss_hot | yes | extracted, F12 |
| code_step: largest step between adjacent codes | at most 2% | 2.86% (codes 1 to 2) | ss_cold | no | extracted, F12 |
| startup: ring at 90% of its swing after EN | at most 50 ns | 4.5 ns (2.8 to 4.5) | ss_hot | yes | extracted, F12 |
| duty_low, duty_high: output duty cycle while locked | 45 to 55% | 51.46 to 52.66% | ff_cold, ss_cold | yes | extracted, F12 |
| supply_current: locked at 2.44 GHz, tt | at most 3 mA | 2.410 mA | tt | yes | extracted, F12 |
| cm_startup: start-up against a tail imbalance of either sign | at most 50 ns | 4.4 ns | ff_cold | yes | extracted, F12 |
| test_release_gate, test_release_tails: TEST falling with the input on | 1.98 V, 20 mV | gates at most 1.698 V, tails within 11.8 mV | ff_cold | yes | extracted, F12 |
| bias_startup, bias_settle: beta multiplier from EN and a supply ramp | flag 1, 50 ns | starts at every corner; VBN settled in 34.5 to 44.2 ns | ss_cold | yes | schematic bias, F12 |
| model_edges: model lock edges against the transistors', share of the input, tt | at most 0.3% | at most 0.2% at the lower edge and 0.15% at the upper, the bounds of the brackets | tt | yes | model against extracted, M10 |
| lock_range (stretch): transistors' locking range, share of the output frequency, tt | at least 10% | 15.54% between the brackets' locked runs (2.24968 to 2.62879 GHz) | tt | yes | extracted, M10 |
| logic_bench: failed checks of the self-checking bench around the model | 0 | 0 of 251 | | yes | model and RTL, L2 and F12 |
| logic_reset: outputs unknown after reset, RTL and gate netlist | 0 | 0 | | yes | RTL and Yosys netlist, L2 and F12 |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.188 ns | slow (ss, 1.60 V, 100 C) | yes | routed logic, W1 and F12 |
| flow_hold: worst hold slack, slow and fast corners | at least 0 ns | 0.127 ns | fast (ff, 1.95 V, -40 C) | yes | routed logic, W1 and F12 |
| flow_route: routing and design-rule violations | 0 | 0 | | yes | routed logic, W1 and F12 |
| lock_crossings (crossings configuration, not run in CI): the lock row at the nine crossings of supply and temperature that the sign-off corners leave out | 3 | 3 at every one | | yes | extracted, X13 |
| lock_passives (crossings configuration, not run in CI): the lock row at the two passives crossings | 3 | 3 at ff_passives_high; 2 at ss_passives_low (2.48 GHz at 399.90 MHz) | ss_passives_low | no | extracted, X13 |

Every verdict of the lock bench comes from ngspice's trap integration at a
40 ps step. Gear at that step locked 2.40 GHz at tt, 1.62 V and 0 C, where
gear at 10 ps and trap at 40, 20 and 10 ps did not, and trap at 20 ps gave
the verdicts of 40 ps there on this design too (runs I1 to I6). At the ends
of the tt band, though, trap at 20 ps moved both edges up by 0.1 to 0.2% of
the input against 40 ps (run I7), where trap at 10 ps gave the verdicts of
20 ps (run I8), so a verdict that close to an edge is not settled at 40 ps.
The lock bench at 20 ps gave the verdicts of 40 ps at the four corners, the
nine crossings of lock_crossings and the two passives crossings (run X16).
The model bench fits and brackets with trap at 20 ps. Trap at 10 ps gives
the verdicts of 20 ps at the four ends of run M9's brackets and three of
M10's (runs I9 and I10), and the whole bench at 10 ps reads the same
model_edges (run M11).

The lock bench prints more than the rows hold. From runs Z3 and Z4, on the
extracted core, with the TEST-high run at each corner that CI does not make
(`make test-corner` makes it): the trimmed ring's drift from its trim value
is -0.03% at tt, +0.56% at ss_hot, +1.93% at ss_cold and -4.52% at ff_cold,
and -0.99 to +2.65% over the 20 samples at ss_hot, against a design target
of 1%. The TEST-high frequency sits +0.07% (tt), +0.06% (ss_hot), +1.31%
(ss_cold) and -3.69% (ff_cold) from the lock centre fitted to the locked
phases, and -0.78 to +3.15% over the 20 samples, all of which lock all three
inputs. The cold corners' offsets come from the tap's reference, which keeps
a slope with the supply because code 31 at ff_cold needs it. The ring's
stages depart from 45 degrees by at most 1.25 degrees (ss_cold), and the
slowest input locks 164 ns after EN (ss_cold, run F12). The duty cycle of
the 20 samples spans 48.3 to 54.4%. Run T1, on an earlier design, shaped the TEST tap with supply
and held the drift within -0.49 to +0.60% at the four corners, but moved
code 31 at ff_cold to 403.6 MHz (run F3a), so it was taken back. Runs F3a
and F3b, which started from an operating point with EN high, found parts
that rest latched with the gates at the TEST tap, and a ring that stops when
TEST rises while it runs (design notes, section 28; pending list,
test-tap-latch). Run E5 brackets the lock range between fixed-frequency
runs: at tt the part locks from 2.2479 to 2.6276 GHz, 15.58% of its centre,
against the 14% target, and the nominal part at ss_hot from 2.3119 to
2.5361 GHz, 9.25%, against the 12% target (pending list,
lock-range-targets). Run N3 repeats the bracket at tt with the switch
channels removed and their capacitance kept: 3.58% (2.6751 to 2.7726 GHz),
the ring free-running at 456.1 MHz, so the lock comes
from the switches' conduction. Run G4 gives the switches' conductance in
lock at tt: a mean of 218 uS (switch 1-2) and 217 uS (switch 3-4) with a
6f part of 373 and 371 uS, 34 mV of fourth harmonic across each switch, and
18.6 and 19.0 uA of 2f channel current through each, taken as the
conductance times the voltage across. Run H3 locks all three inputs at ss_hot and ss_cold
with a trim error of half a step either way. Run X13 runs the lock bench of
the crossings configuration (`make crossings`): the trimmed part locks all
three inputs at the nine crossings of supply and temperature that the
sign-off corners leave out, with the passives following the process, and so
does the sign-off's own lock bench at ss_hot, ss_cold and ff_cold (run F12).
The part with fast transistors and high passives locks all three inputs, the
one with slow transistors and low passives misses 2.48 GHz (design notes,
section 37), and the sf part locks all three at 1.8 V and 27 C and at the
four crossings of supply and temperature (run X14). Run X15 runs each
block's shortest bench at the four crossings of the corner ranges (the
buffer swings at least 404 mV, the converter toggles with a duty cycle of
50.5 to 50.8%, the ring reaches 90% of its swing within 25.3 ns and VBN
settles within 38.0 ns). The skewed corners are not signed off.

The runs, all with `signoff` on signoff/prescaler.toml unless stated, are
listed below. Runs on commits before 9cd596a integrated their lock runs with
gear at 40 ps. The model bench fitted with gear at 40 ps up to e3f1696, and
bracketed with it before that commit.

| Run | Command | Design | Core |
|---|---|---|---|
| F16 | .ci/run on a clean clone of be54b62 with an empty HOME: exit 0 in 38.2 minutes, the rows of F12 with model_edges 0.2% and lock_range 15.54% (M10); the planted buffer fault reads 1.05% | be54b62, this design | extracted, fingers merged |
| F12 | .ci/run on a clean clone of 1447d2a with an empty HOME (figures in the results table) | 1447d2a, this design | extracted, fingers merged |
| F15 | .ci/run on a clean clone of 13a4566 with an empty HOME, with no other run on the machine: exit 0 in 20.0 minutes, the rows of F12 | 13a4566, with the model bench in gear at 40 ps | extracted, fingers merged |
| I1 | the lock bench at tt, 1.62 V and 0 C (`signoff sim` on a copy of bench/crossings.toml with that corner), its lock runs in gear at 40 ps as the bench then stood: code 10 (409.65 MHz), all three inputs locked, 158 s | working copy of 8ce387d | extracted, fingers merged |
| I2 | the same in gear at 10 ps: code 10 (410.21 MHz), 2.40 GHz unlocked (output 406.46 MHz), 585 s beside I3 to I5 | working copy of 8ce387d | extracted, fingers merged |
| I3 | the same in trap at 40 ps: code 10 (410.06 MHz), 2.40 GHz unlocked (405.70 MHz), 144 s | working copy of 8ce387d | extracted, fingers merged |
| I4 | the same in trap at 20 ps: code 10 (410.22 MHz), 2.40 GHz unlocked (406.51 MHz), 394 s beside X10 | working copy of 8ce387d | extracted, fingers merged |
| I5 | the same in trap at 10 ps: code 10 (410.23 MHz), 2.40 GHz unlocked (406.53 MHz), 583 s | working copy of 8ce387d | extracted, fingers merged |
| I6 | `signoff sim bench/crossings.toml lock --corner tt_cold_low --samples 0` on a copy of the repository with the lock bench's step at 20 ps: code 10 (406.83 MHz), all three inputs locked | working copy of 1447d2a's circuits | extracted, fingers merged |
| X16 | the lock bench's runs of X13 at the four corners, the nine crossings and the two passives crossings, on a copy of the repository with the lock bench's step at 20 ps: the same verdicts as at 40 ps, all three inputs locked everywhere but ss_passives_low (2.40 and 2.44 GHz locked); the ff part trims to code 30 there, against 29 at 40 ps | 98d4089's circuits | extracted, fingers merged |
| I7 | ngspice by hand on copies of the lock deck at tt, 1.8 V, 27 C, code 10, in trap with a 20 ps largest step: 2.24498 and 2.24665 GHz beat (5.914 and 5.940), 2.62758 and 2.63215 GHz lock, where at 40 ps 2.24665 locked (M7) and 2.63215 beat (E5) | 1447d2a's circuits | extracted, fingers merged |
| I8 | the same at 10 ps: 2.24665 and 2.24830 GHz beat (5.931 and 5.957), 2.63215 GHz locks and 2.63670 GHz beats, the verdicts of 20 ps where both were run | 1447d2a's circuits | extracted, fingers merged |
| M7 | `signoff sim signoff/prescaler.toml model --corner tt --samples 0` with the transistor brackets in trap at 40 ps and the fit in gear: the model's edges 2.23826 and 2.62779 GHz, the prescaler's lower edge between 2.24498 and 2.24665 GHz, model_edges 0.375% | working copy of 5bfbe9e with that change to bench/model.py | extracted, fingers merged |
| M8 | the same with the fit in trap at 40 ps too: the model's edges 2.24251 and 2.63118 GHz, both of the prescaler's edges in their first brackets, model_edges 0.15%, locking range 15.65% | working copy of 5bfbe9e with that change | extracted, fingers merged |
| M9 | `signoff sim signoff/prescaler.toml model --corner tt --samples 0` with the fit in gear at 40 ps and the brackets in trap at 20 ps: the model's edges 2.23826 and 2.62779 GHz, the prescaler's lower edge between 2.24833 and 2.25001 GHz and its upper between 2.63173 and 2.63304 GHz, model_edges 0.525% (9.4 minutes) | e3f1696 | extracted, fingers merged |
| I9 | ngspice by hand on copies of the lock deck of M9's folder, trap with a 10 ps largest step: 2.24833 GHz beats (5.957), 2.25001 GHz locks, 2.63173 GHz locks and 2.63304 GHz beats (6.023), the verdicts of 20 ps | e3f1696 | extracted, fingers merged |
| M10 | the same with the fit in trap at 20 ps too: the model's edges 2.24519 and 2.63274 GHz, the prescaler's lower edge between 2.24856 and 2.24968 GHz and its upper in its first bracket (2.62879 to 2.63669 GHz), model_edges 0.2%, locking range 15.54% (12.1 minutes) | 46a9088 | extracted, fingers merged |
| I10 | the runs of I9 at M10's bracket ends: 2.24856 GHz beats (5.957), 2.24968 and 2.62879 GHz lock, the verdicts of 20 ps | 46a9088 | extracted, fingers merged |
| M11 | the model bench of M10 on a copy of the repository with its step at 10 ps: the model's edges 2.24560 and 2.63269 GHz, the prescaler's lower edge between 2.24897 and 2.25009 GHz and its upper in its first bracket, model_edges 0.2%, locking range 15.52% (18.2 minutes) | 46a9088 | extracted, fingers merged |
| X10 | `signoff sim signoff/prescaler.toml lock --corner tt,ss_hot,ff_cold --at vdd=1.62,1.98 --at temp=0,85 --samples 0` with the lock runs in trap at 40 ps: all three inputs locked at the twelve crossings except at tt, 1.62 V, 0 C (2.40 GHz unlocked) | working copy of 8ce387d | extracted, fingers merged |
| X11 | `signoff sim bench/crossings.toml lock --corner tt_cold_low --samples 0` on a clean clone of 9cd596a: code 10, 2.40 GHz unlocked (405.70 MHz), lock_crossings missed | 9cd596a, the PMOS-diode reference | extracted, fingers merged |
| P5 | ngspice by hand on copies of the lock deck at tt, code 10: TEST high with the input on at 1.8 V and 27 C, 1.62 V and 0 C, 1.62 V and 85 C and 1.98 V and 0 C (408.8, 424.3, 411.0 and 390.8 MHz), and at 1.62 V and 0 C with XRREF at l=70 (405.0 MHz); lock runs at 1.62 V and 0 C from 2.36 to 2.72 GHz on both; DC runs of both references at tt, ss and ff (design notes, section 38) | working copies of 8ce387d | extracted, fingers merged |
| X12 | the command of X10 on the first cut of the follower reference (XRREF at l=105.3): all three inputs locked at the twelve crossings | working copy, first cut | extracted, fingers merged |
| Y2 | `signoff sim signoff/prescaler.toml lock --corner ss_hot --samples 20` on the first cut: 18 of 20, samples 8 and 17 (trimmed to 401.57 and 401.89 MHz) missing 2.48 GHz | working copy, first cut | extracted, fingers merged |
| Y3 | the same: all 20 samples lock all three inputs | 1447d2a's circuits | extracted, fingers merged |
| X13 | `signoff sim bench/crossings.toml lock --corner` with the nine crossings of lock_crossings, ss_passives_low, ff_passives_high and sf, and `signoff sim signoff/prescaler.toml lock --corner tt,ss_hot,ss_cold,ff_cold --samples 0`: all three inputs locked at every corner except ss_passives_low (code 31, 406.08 MHz; 2.48 GHz at 399.90 MHz) | 1447d2a's circuits | extracted, fingers merged |
| X14 | `signoff sim bench/crossings.toml lock --corner sf --at vdd=1.62,1.98 --at temp=0,85 --samples 0`: all three inputs locked at each | 1447d2a | extracted, fingers merged |
| X15 | `signoff sim bench/crossings.toml buffer bias_startup converter startup --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high --samples 0`, the block benches of `make crossings` | 1447d2a | extracted, fingers merged |
| T2 | `signoff sim signoff/prescaler.toml tuning --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, plotted by doc/plot_tuning.py: code_high 427.81 MHz, code_low 380.93 MHz, code_step 2.86% | 1447d2a's circuits | extracted, fingers merged |
| B1 | `signoff sim signoff/prescaler.toml mode_change startup buffer bias bias_startup kick converter --corner tt,ss_hot,ss_cold,ff_cold --samples 0`: every row met, the same figures as F12 | 1447d2a's circuits | extracted, fingers merged |
| Z3, Z4 | `make test-corner`: the lock bench with the TEST-high run at the four corners (Z3) and over the 20 samples at ss_hot (Z4) | 1447d2a | extracted, fingers merged |
| H3 | `make half-step`: all three inputs locked at ss_hot and ss_cold with trim errors of -1.51 and +1.36% | 1447d2a | extracted, fingers merged |
| E5 | `signoff sim signoff/prescaler.toml lock_range --corner tt,ss_hot --samples 0` | 1447d2a | extracted, fingers merged |
| G4, N3 | `signoff sim signoff/prescaler.toml conduction --corner tt --samples 0` and `... lock_range_no_channel --corner tt --samples 0`, the commands of `make conduction` and `make channel-removed` | 1447d2a | extracted, fingers merged |
| U4, U5 | `signoff sim signoff/prescaler.toml drift --corner tt,ss_hot,ff_cold --samples 0`, plotted by doc/plot_drift.py, and the lock and waveform plots drawn by doc/plot_lock.py and doc/plot_waveform.py from the tt run of X13 | 1447d2a | extracted, fingers merged |
| F10 | .ci/run on a clean clone of 393b015 with an empty HOME: exit 0 in 24.9 minutes, the same verdicts as F12 | 393b015, before the follower reference | extracted, fingers merged |
| X3 | `signoff sim bench/crossings.toml lock --corner ff_passives_high,ss_passives_low --samples 0`: ff_passives_high trims to code 2 (407.03 MHz) and locks none of the three inputs, near 440 MHz; ss_passives_low trims to code 31 (406.50 MHz) and misses 2.48 GHz | 2224576, the gates at a fixed offset under the tap | extracted, fingers merged |
| X4 | `make crossings`: the block benches at the four crossings, and the lock bench at ss_passives_low (code 31, 406.78 MHz; 2.40 and 2.44 GHz locked, 2.48 GHz at 398.02 MHz), ff_passives_high (code 2, 407.81 MHz, all three locked) and sf (code 9, 408.61 MHz, all three locked) | 17d8019, before the follower reference | extracted, fingers merged |
| X5 | the lock bench at both passives crossings and at the four corners, and the tuning bench at ss_hot and ff_cold, with the beta multiplier's PMOS as pfet_01v8_lvt and its output at w=17.3: every lock 3 of 3, code_low missed with 400.48 MHz at ff_cold (design notes, section 37) | working copy of 17d8019's circuits with that bias, taken back | extracted, fingers merged |
| X6 | the lock bench at both passives crossings and the tuning bench at ss_hot and ff_cold, with the beta multiplier's NMOS pair at twice its width and XRBETA at l=48.36: both crossings 3 of 3, code_high missed with 424.55 MHz at ss_hot | working copy of 17d8019's circuits with that bias, taken back | extracted, fingers merged |
| X9 | `signoff sim signoff/prescaler.toml lock --corner tt,ff_cold --at vdd=1.62,1.98 --at temp=0,85` and the same at ss_hot with vdd=1.98, with the lock runs in gear at 40 ps: all three inputs locked at every one of the ten supply and temperature crossings, passives with the process, a verdict that trap and smaller steps do not keep at tt, 1.62 V and 0 C (runs I1 to I5) | 393b015, before the follower reference | extracted, fingers merged |
| X7 | `signoff sim bench/crossings.toml lock --corner sf --at vdd=1.62,1.8 --at temp=0,85`: all three inputs locked except 2.40 GHz at 1.62 V and 0 C | working copy, the circuits of 17d8019 | extracted, fingers merged |
| P3 | ngspice by hand on copies of the lock bench's decks: lock runs 2% of the input apart around the trimmed code at the tester's conditions and at each corner's own, and Adler fits of their locked phases, for tt, ss and ff with high and low passives, on the design before and after the replica bias and with one and two run-mode units (design notes, section 37) | 2224576 and working copies of 17d8019's circuits | extracted, fingers merged |
| P4 | ngspice by hand on copies of the lock deck at tt, ss_cold and ff_cold, code 10, with TEST falling at 250 ns, the input on and quiet: TAP settles within about 60 ns after EN and after TEST falls, without overshoot | 17d8019, before the follower reference | extracted, fingers merged |
| Y1 | `signoff sim signoff/prescaler.toml lock --corner ss_hot --samples 20`: all 20 samples lock all three inputs | working copy before 17d8019, the same circuits but for the replica's source junction areas | extracted, fingers merged |
| Z1, Z2 | `make test-corner`: the lock bench with the TEST-high run at the four corners (Z1) and over the 20 samples at ss_hot (Z2) | 17d8019, before the follower reference | extracted, fingers merged |
| M6 | `make model-plot`: model edges 2.26713 and 2.63609 GHz, the prescaler's lower edge between 2.27053 and 2.27166 GHz and its upper within the first bracket, model_edges 0.2% (bound), lock_range 14.70%; the plot was redrawn from it | 17d8019, before the follower reference | extracted, fingers merged |
| G3 | `make conduction` | 17d8019, before the follower reference | extracted, fingers merged |
| N2 | `make channel-removed` at tt: the ring free-runs at 454.47 MHz and locks from 2.6706 to 2.7626 GHz | 17d8019, before the follower reference | extracted, fingers merged |
| E4 | `signoff sim signoff/prescaler.toml lock_range --corner tt,ss_hot --samples 0` (`make lock-range` at both corners) | 17d8019, before the follower reference | extracted, fingers merged |
| H2 | `make half-step` | 17d8019, before the follower reference | extracted, fingers merged |
| U1, U2, U3 | `make tuning-plot`, `make drift` and `make lock-tt`, which redrew the tuning, drift, lock and waveform plots | 17d8019, before the follower reference | extracted, fingers merged |
| M1 | `signoff sim signoff/prescaler.toml model --corner tt --samples 0`, the model bench, whose plot `make model-plot` draws (49 minutes beside other runs) | 2c6b43c, before the replica gate bias | extracted |
| M2 | the same on the edge search in stages of up to three lock runs side by side: the same fits, model edges and brackets as M1, in 14 edge runs (47 minutes beside run Q2) | 20ed6f0, before the replica gate bias | extracted |
| M3 | the same on the shorter fit of design notes section 35 (tuning in four staircases, far probes 12% out in the first stage, one near pair at 1.04 of their range): model_edges missed with 0.43% at the lower edge, the near probes lying 1.1 to 1.7% outside the edges (29 minutes) | working copy of 9b4b229 | extracted |
| M4 | the same with up to three rounds of near probes, each from the last range, stopped by hand in its edge search, after its second round had left the near probes 0.5 to 0.8% outside the edges; its runs gave the readings of design notes section 35 | working copy of 9b4b229 | extracted |
| M5 | the same with each edge taken where the readings of its far and near probes meet the probe frequency: model edges 2.29537 and 2.66625 GHz, the prescaler's between 2.29767 and 2.29881 GHz and between 2.66892 and 2.67025 GHz, edge error 0.1248% on both sides, locking range 14.90%, in 35 runs and 24 minutes alone on the machine; `make model-plot`'s plot was redrawn from it | a9fb59d, whose edge search still bisected each bracket to 0.05% in seven runs an edge | extracted |
| M0 | ngspice by hand on copies of the 2.44 GHz deck of the lock bench at tt, code 10, 400 mVpp: fixed inputs from 2.22 to 2.736 GHz for 560 ns, and 2.285, 2.292 and 2.675 GHz for 1.3 us (design notes, section 33) | 99255de, before the replica gate bias | extracted |
| Q1 | the model bench as M1 on a copy with the planted fault tests/faults/buffer_half_current.patch applied: the model keeps its edges, and the prescaler locks 2.7045 GHz and misses 2.3204 GHz, each 1.2% beyond the model's edge on its side (its edge search was still running when this table was written) | 3052a8e, before the replica gate bias | extracted |
| Q2 | the model bench as M2 on a copy with the same planted fault: the model keeps its edges, and the prescaler locks 2.7045 GHz, 1.2% above the model's upper edge, and misses 2.3479 GHz, 2.4% above its lower edge and its search inwards from the lower edge stepped over the band and stopped with no edge found (design notes, section 34) | 20ed6f0, before the replica gate bias | extracted |
| Q3 | on the same faulty copy, the lower edge search of 9b120a4 alone (bench/model.py's edge, from the model's lower edge, by a short Python driver with the decks of Q2): no lock up to 19.2% in, then the gaps' middles, and the edge between 2.6506 (unlocked) and 2.6781 GHz (locked), about 14% above the model's, in 16 runs and 6 stages | 9b120a4, before the replica gate bias | extracted |
| L1 | `signoff sim signoff/prescaler.toml tuning --corner tt,ss_hot,ff_cold --samples 0`, whose codes bench/logic/make_params.py writes into the logic bench's parameter files | 99255de, before the replica gate bias | extracted |
| L2 | `signoff sim signoff/prescaler.toml logic --corner tt` and `... reset --corner tt` (Icarus, RTL and model; reset also on a Yosys netlist) | 981f68a, with the flow's Johnson stage | model, RTL |
| W1 | `signoff sim signoff/prescaler.toml flow --corner tt --samples 0`, the stock OpenROAD flow of the self-test logic (`make flow`, 3.5 minutes) | d998977 | routed logic |
| K1 | `make cosim`: the prescaler's CLK_OUT at tt, code 10, TEST high, counted by the RTL inside ngspice through d_cosim: 1311 counts against 1310.83 from CLK_OUT's own frequency (409.634 MHz) over the window, on the binary 2-bit stage that the flow replaced by the Johnson stage | 523cc7d | extracted core, RTL |
| C1 | `make tuning-plot`: the tuning bench at the four corners, plotted | 99255de and 2b8dd82, before the replica gate bias | extracted |
| C2 | `make drift`: the trimmed ring's TEST-high frequency at 0, 27, 55 and 85 C at 1.8 V and at the corner's supply, at tt, ss_hot and ff_cold | 675997a, before the replica gate bias | extracted |
| C3 | `make lock-tt`, which redraws the lock and waveform plots | 675997a, before the replica gate bias | extracted |
| S1 | `signoff sim signoff/prescaler.toml tuning --corner tt --samples 0` on Magic's extraction of the core (a copy of the configuration without its own extraction): code 0 at 505.45 MHz, largest step 2.451%, 8.9 minutes alone on the machine (design notes, section 36) | c33ad5d, before the replica gate bias | extracted |
| S2 | the same on the core with each transistor's fingers merged: every code within 0.01% of S1, largest step 2.448%, 6.3 minutes alone | working copy of c33ad5d, before the replica gate bias | extracted, fingers merged |
| S3 | the same with ngspice's bypass: every code within 0.043% of S2, largest step 2.498%, 4.8 minutes, part of it beside four 100 ns profile runs; bypass was taken back after F8 | working copy of c33ad5d, before the replica gate bias | extracted, fingers merged |
| F9 | .ci/run on a clean clone of 7baa363 with an empty HOME: exit 0 in 65 minutes (rows 45, planted faults 20), the core SIGNOFF PASS and the prescaler SIGNOFF OPEN with only lock_mismatch (18 of 20: samples 1 and 16 miss 2.40 GHz) and code_step (2.81% at ss_cold) failing, both on the pending list; code_low 386.01 MHz (ff_cold), code_high 426.98 MHz (ss_hot), duty 51.40 to 52.69%, supply 2.457 mA at tt, bias_settle 44.2 ns (ss_cold); model edges 2.29510 and 2.66648 GHz against the prescaler's brackets 2.29166 to 2.29855 and 2.66248 to 2.67048 GHz, model_edges 0.15% (bound), lock_range 14.67%; on the faulty copy the prescaler's lower edge lies between 2.6256 and 2.6807 GHz, so model_edges reads 16.8% | 7baa363, before the replica gate bias | extracted, fingers merged |
| F8 | .ci/run on a clean clone of ee440dd (fingers merged, bypass) with an empty HOME: exit 2 in 72 minutes; bias_startup and bias_settle failed at all four corners under bypass (VBN settling in 55 to 74 ns), and the layout fault's build failed in the extraction that `make layout` then held; lock_mismatch read 18 of 20 (samples 11 and 16 lock two inputs) and model_edges 0.15%, its planted fault 16.8% (design notes, section 36) | ee440dd | extracted, fingers merged |
| S4 | the tuning bench at tt as S2, each transient keeping only the vectors that it writes: every code as S2, 4.3 minutes beside run L3 | working copy of ee440dd without bypass | extracted, fingers merged |
| L3 | `signoff sim signoff/prescaler.toml lock --corner tt --samples 0` on the same: code 10, all three inputs locked, duty cycle 51.701 to 51.855%, supply 2.457 mA, 5.7 minutes beside S4 | working copy of ee440dd without bypass | extracted, fingers merged |
| F7 | .ci/run on a clean clone of 878e581 with an empty HOME: exit 0 in 114 minutes, the core SIGNOFF PASS and the prescaler SIGNOFF OPEN with only lock_mismatch and code_step failing, both on the pending list; spec took 76.5 minutes and the three planted faults 37.8, the model bench's fault run most of it (model edges 2.29638 and 2.66635 GHz and an edge error bound of 0.15%; on the faulty copy the prescaler's lower edge lies between 2.6271 and 2.6822 GHz and its upper between 2.7144 and 2.7223 GHz, so model_edges reads 16.8%) | 878e581, before the replica gate bias | extracted |
| F6 | .ci/run on a clean clone of a9fb59d with an empty HOME, stopped after 18 minutes with none of the lock bench's first eight jobs ended, each of their lock runs taking about 5.5 minutes (design notes, section 35) | a9fb59d | extracted |
| F5 | .ci/run on a clean clone of 3eb1da4 with an empty HOME, stopped after 55 minutes because its end would have passed the time left: 186 tests passed and the core was SIGNOFF PASS, and the prescaler's sign-off had finished 12 of the lock bench's 24 jobs (about 22 minutes each, eight side by side) | 3eb1da4 | extracted |
| F3 | .ci/run on a clean clone with an empty HOME, which runs `make check`: `signoff run` whole on signoff/core.toml and signoff/prescaler.toml (24.9 minutes on 8 cores). The core was SIGNOFF PASS and the prescaler SIGNOFF OPEN, failing only on rows of the pending list | 653ad39, before the replica gate bias | extracted |
| F4 | the same on f9c59a8, the same design with later documents (30.5 minutes), which gave the same table of rows | f9c59a8, before the replica gate bias | extracted |
| F3a | the same, with every run of the trim, tuning and lock benches starting from an operating point with EN high (19.2 minutes), on the TEST tap shaping of design notes section 30, since taken back | 01691a5 | extracted |
| F3b | the same as F3a without the shaping (21.8 minutes) | 006995b | extracted |
| T1 | `signoff sim signoff/prescaler.toml lock --corner tt,ss_hot,ss_cold,ff_cold --samples 0` on the TEST tap shaping, starting from EN | c6c9b65, the shaping on the design before the grouped bank | extracted |
| F2 | `make check` (61 minutes on 8 cores) | 7d57263, before the grouped bank | extracted |
| P1 | ngspice by hand on copies of the test_corner and lock decks of the clean-clone CI run of efc7f2d at ss_cold (code 2) and tt (code 10), run for 300 ns and 3 us from EN and from an operating point with EN high, with the bank's off plates probed, and lock runs at 2.305 to 2.67 GHz at tt from the operating point (design notes, section 28) | efc7f2d, the bank before the grouped bits | extracted |
| P2 | ngspice by hand on copies of F3a's and F3b's trim decks (sample 2 with its ring and tail nodes probed; the nominal ff part and sample 14 with TEST raised at 2 and 60 ns), and of F3a's decks of samples 2, 7 and 9 with the buffer taken back (design notes, sections 28 and 30) | 01691a5 and 006995b | extracted |
| E3 | `signoff sim signoff/prescaler.toml lock_range --corner tt,ss_hot --samples 0`, the command of `make lock-range` at both corners (lock edges between fixed-frequency runs, trimmed code, nominal part) | 653ad39, before the replica gate bias | extracted |
| E1 | `make lock-range` at tt | 0854904, before the trim, bank, bias and buffer changes of design notes sections 21 to 27 | extracted |
| N1 | `make channel-removed` (the same with the switch channels removed) | 06d855d, the same circuits as E1 | extracted |
| H1 | the two `signoff sim` commands of `make half-step`, run by hand (lock at ss_hot and ss_cold with a trim error of half a step) | 814719b, the circuits of E1 with the settled trim of design notes section 21 | extracted |
| G2 | `signoff sim signoff/prescaler.toml conduction --corner tt --samples 0`, the command of `make conduction` (the conduction bench at tt, trimmed code) | efc7f2d, before the grouped bank | extracted |
| X2 | `signoff sim bench/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high` for buffer, converter and startup together and for bias_startup, the runs of `make crossings` | efc7f2d, before the grouped bank | extracted |

CI repeats every row of the specification on the final design at each
landing. Run F16, .ci/run on a clean clone of be54b62 with an empty HOME,
exited 0 in 38.2 minutes on 8 cores with no other run on the machine, with
SIGNOFF PASS for the core and SIGNOFF OPEN for the prescaler, whose only
failing row, code_step, stands in signoff/pending. Its model_edges and
lock_range read as M10's and its other rows as F12's. The prescaler's rows took 21.7
minutes and its three planted faults 16.4. On its planted buffer fault the
prescaler's lower edge lies between 2.25866 and 2.26203 GHz and its upper
between 2.60510 and 2.60905 GHz, so model_edges reads 1.05% against the
model's unchanged edges and the fault is caught. CI aims at 30 minutes, and
the model bench's 20 ps step, in its own run and in the fault's, takes it
over (pending list, ci-time); F12, with the model bench at 40 ps, took 44.7
minutes beside other runs, and F15, of the same circuits, 20.0 minutes
alone. The time of a whole run also depends on the machine's load
and day: F10, of the design before the follower reference, took 24.9
minutes, and F9, of the design before the replica gate bias, took 65
minutes on a slower one. Every row that is not
met stands in signoff/pending with its reason.

## Running it

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice,
Magic, netgen, KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog 13,
Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff` on the
path), the main job draws the core, locks the prescaler at 2.44 GHz at the
typical corner and redraws doc/lock_tt.png and doc/locked_waveform.png (it
installs numpy and matplotlib with pip):

    make lock-tt

The tests, as CI runs them (measurement tests, the drawn core, then
`signoff run` on every configuration in signoff/; it installs numpy and
pytest with pip):

    make check

![Lock at tt](doc/lock_tt.png)

The lock plot was drawn by doc/plot_lock.py from the tt run of run X13 on
this design's circuits, with the core extracted (run U5). The layout plot is
of this design too, whose core is drawn as before.

![Core layout](doc/core_layout.png)

Recorded runs that CI does not repeat are make targets: `lock-range` (lock
edges between fixed-frequency runs, CORNER and SAMPLES), `channel-removed`
(the same edges with the switch channels removed and their capacitance kept,
CORNER), `half-step` (lock at ss_hot and ss_cold with a trim error of half a
step of either sign), `conduction` (switch conductance in lock), `crossings`
(each block's shortest bench at the crossings of the corner ranges, and the
lock bench at the crossings of its rows and at sf), `model-plot` (the model
bench at tt and the plot of lock range against amplitude), `tuning-plot`
(frequency against code at the four corners), `drift` (the trimmed ring from
0 to 85 C), `test-corner` (the lock bench with the trimmed code's TEST-high
run at each corner and sample, for the drift and the lock centre's offset),
`flow` and `flow-plot` (the self-test logic through the stock OpenROAD flow,
and its layout plot) and `cosim` (the transistor CLK_OUT counted by the RTL
inside ngspice). The datasheet (doc/datasheet.rst) gives the figures and
plots of these runs.

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges
what the project builds: it runs the benches in bench/ over the corners and
mismatch samples of signoff/prescaler.limits.toml and signoff/core.limits.toml
(copies of the locked limits), checks the drawn core's DRC, LVS and
extraction, and holds each figure to the specification's rows. Its last line
is the verdict, and only SIGNOFF PASS is signed off. While rows stand on the
pending list the verdict is SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the core, and its plot |
| bench/ | ngspice decks, command benches and the waveform measurements |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review record, design notes, plots |
