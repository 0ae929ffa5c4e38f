# gunlock-divider

A divide-by-6 injection-locked prescaler for the 2.4 GHz radio of a wearable
medical patch, on SKY130 with 1.8 V devices only. It takes the synthesizer
VCO's differential output at 2.40 to 2.48 GHz and hands a 400 to 413 MHz CMOS
clock to standard-cell counters. The divider is a four-stage CML ring locked by
even-harmonic direct injection: NMOS switches join the tail nodes of cells 1
and 2 and of cells 3 and 4, where the fourth harmonic is in antiphase, and
are gated by the true and complement outputs of an input buffer. A 5-bit MIM
bank on every ring output trims the free-running frequency, and a TEST pin
stops injection for the production tester's trim.

```
 INP/INN ──► input_buffer ──► INJP/INJN (AC coupled, replica bias) ──┐
 (100 ohm)   2 CML stages, TEST stops stage 2                        │
                                                                     ▼
            ┌──────────────────── core ─────────────────────────────────┐
 TRIM[4:0] ─┤ ring: 4 delay cells, lvt switches on tails 1-2 and 3-4    │
            │ cap_bank on each of the 8 ring outputs                    ├──► CLK_OUT
            │ cml_to_cmos on stage 4, converter_load on stages 1 to 3   │
            └───────────────────────────────────────────────────────────┘
 IREF, EN ──► tail_bias ──► VBN to the ring and converter, VBNB to the buffer
```

This is a first cut: every block is transistors on the schematic, nothing is
drawn yet, and the self-test logic and the model are not built. It divides
2.44 GHz by six at the typical corner. Its lock range is well under the
specification's, so the lock rows are open (Prescaler design notes, sections 4 and 5).

## Results

Each figure below comes from the schematic (no layout is extracted yet), in
the run named beside it.

| Row | Limit | Result | Worst at | Met | Run |
|---|---|---|---|---|---|
| divide_typical: input cycles per output cycle at 2.44 GHz, tt | 5.9994 to 6.0006 | 5.99996 (trimmed code 11) | tt | yes | L1 |
| divide: the same at every corner | 5.9994 to 6.0006 | 6.359 | ss_hot | no | L2 |
| lock: inputs of 2.40, 2.44, 2.48 GHz locked with the trimmed code | 3 | 1 at tt, ss_cold, ff_cold; 0 at ss_hot | ss_hot | no | L1, L2 |
| lock_mismatch: the same over 20 samples at ss_hot | 3 | 0 in every sample | ss_hot | no | F1 |
| code_low: lowest free-running frequency | at most 390 MHz | 383.8 MHz | ff_cold | yes | T1 |
| code_high: highest free-running frequency | at least 425 MHz | 426.7 MHz | ss_hot | yes | T1 |
| code_step: largest step between adjacent codes | at most 2% | 3.66% | ss_cold | no | T1 |
| startup: ring at 90% of its swing after EN | at most 50 ns | 8.59 ns | ss_hot | yes | S1 |
| duty_low, duty_high: output duty cycle while locked | 45 to 55% | 50.21 to 50.69% where locked; none at ss_hot | ss_hot | no | L1, L2 |
| supply_current: locked at 2.44 GHz, tt | at most 3 mA | 1.915 mA | tt | yes | L1 |
| model_edges, lock_range (stretch) | 0.3%, 10% | not built | | no | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | no | |

The runs, all on the schematic with `signoff sim` on signoff/prescaler.toml
unless stated, are:

| Run | Command | Design |
|---|---|---|
| L1 | `signoff sim signoff/prescaler.toml lock --corner tt --samples 0` | final |
| L2 | `signoff sim signoff/prescaler.toml lock --corner ss_hot,ss_cold,ff_cold --samples 0` | final |
| T1 | `signoff sim signoff/prescaler.toml tuning --corner tt,ss_hot,ff_cold`, then `--corner ss_cold` | final |
| S1 | `signoff sim signoff/prescaler.toml startup --corner tt,ss_hot,ss_cold,ff_cold` | final |
| F1 | `bash .ci/run` on a clean clone of the first commit, which runs `signoff run signoff/prescaler.toml` whole (SIGNOFF OPEN, the planted ring fault caught) | final |

CI repeats every row on the final design at each landing.

Figures of the planned model and of the self-test logic do not exist yet.
Every row that is not met stands in signoff/pending with its reason.

## Running it

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice,
and `signoff` on the path), the main job locks the prescaler at 2.44 GHz at the
typical corner and redraws doc/lock_tt.png:

    make lock-tt

The tests, as CI runs them (measurement tests, then `signoff run` on every
configuration in signoff/):

    make check

![Lock at tt](doc/lock_tt.png)

The plot needs matplotlib (`python3 -m pip install matplotlib`); nothing else
in the project does.

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges
what the project builds: it runs the benches in bench/ over the corners and
mismatch samples of signoff/prescaler.limits.toml (a copy of the locked
limits) and holds each figure to the specification's rows. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand on the
pending list the verdict is SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written SPICE subcircuit per block |
| bench/ | ngspice decks, the lock bench and the waveform measurements |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review record, design notes, plots |
