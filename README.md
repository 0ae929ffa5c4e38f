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

The core is drawn by one klayout.db script and simulated extracted. The
buffer and the bias are simulated from their schematics. The self-test logic,
its flow and the model are not built yet.

## Results

Each figure below names the run that made it and says whether the core was
the extracted layout or the schematic. The buffer and the bias are schematic
in every run.

| Row | Limit | Result | Worst at | Met | Source, run |
|---|---|---|---|---|---|
RESULTS_TABLE

The runs, all with `signoff` on signoff/prescaler.toml unless stated, are:

| Run | Command | Core |
|---|---|---|
RUNS_TABLE

CI repeats every row of the specification on the final design at each
landing. Every row that is not met stands in signoff/pending with its reason.

## Running it

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice,
Magic, KLayout's Python module in `$PYTHON_EXE`, and `signoff` on the path),
the main job draws the core, locks the prescaler at 2.44 GHz at the typical
corner and redraws doc/lock_tt.png (it installs numpy and matplotlib with pip):

    make lock-tt

The tests, as CI runs them (measurement tests, the drawn core, then
`signoff run` on every configuration in signoff/; it installs numpy and
pytest with pip):

    make check

![Lock at tt](doc/lock_tt.png)

![Core layout](doc/core_layout.png)

Recorded runs that CI does not repeat are make targets: `lock-range` (lock
edges between fixed-frequency runs, CORNER and SAMPLES), `channel-removed`
(the same with the switch channels removed), `conduction` (switch
conductance in lock) and `crossings` (each block's shortest bench at the
crossings of the corner ranges).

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
