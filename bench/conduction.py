#!/usr/bin/env python3
# ==============================================================================
# conduction.py  injection switch conductance of the locked prescaler
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lock
import measure
from prescaler_run import SWITCH_MODEL as MODEL, Sample, SimulationError, switches

WINDOW = lock.LOCK_WINDOW


def main():
    sample = Sample()
    pairs, tails = switches(sample.netlist)
    code, _, _ = lock.trim(sample)
    print(f"code = {code}")

    # one locked run at the main input with the switch probes
    probe = lambda path, item: f"@m.{path}.m{MODEL}[{item}]"
    vectors = ["v(clk)", "v(sp)"]
    for label in pairs:
        vectors += [f"v({node})" for node in tails[label]]
        vectors += [probe(path, "gds") for path in pairs[label]]
    name = "conduction"
    params = lock.run_params(code, 0, lock.MAIN_INPUT, lock.AMPLITUDE)
    probes = [vector for vector in vectors if vector.startswith("@")]
    control = "\n".join([f"save all {' '.join(probes)}", lock.transient(lock.LOCK_STOP),
                         f"wrdata {name}.txt i(vdd) {' '.join(vectors)}"])
    sample.run(name, sample.deck(name, sample.vdd, sample.temp, params, control))
    table = measure.read_table(sample.folder / f"{name}.txt")
    time = table["time"]

    track, *_ = lock.judge(table, sample.vdd)
    print(f"locked = {int(track.locked)}")
    if not track.locked:
        print("* the main input is not locked, so the harmonics below are not at the ring's own frequency")

    output = lock.MAIN_INPUT / lock.RATIO
    for label in pairs:
        # The model reports each half's drain current after it swaps drain and
        # source, so its sign is lost; the channel current is taken as the
        # conductance times the voltage across, which holds for the 40 mV or so
        # across a switch.
        conductance = sum(table[probe(path, "gds")] for path in pairs[label])
        across = table[f"v({tails[label][0]})"] - table[f"v({tails[label][1]})"]
        current = conductance * across
        print(f"g0_{label}_us = {measure.harmonic(time, conductance, output, 0, *WINDOW) * 1e6:.2f}")
        print(f"g6_{label}_us = {measure.harmonic(time, conductance, output, 6, *WINDOW) * 1e6:.2f}")
        print(f"v4_{label}_mv = {measure.harmonic(time, across, output, 4, *WINDOW) * 1e3:.2f}")
        print(f"i2_{label}_ua = {measure.harmonic(time, current, output, 2, *WINDOW) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"conduction bench: {error}", file=sys.stderr)
        sys.exit(1)
