#!/usr/bin/env python3
# ==============================================================================
# lock_range.py  lock edges of the trimmed prescaler by fixed-frequency runs
# ==============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lock
import measure
from prescaler_run import SWITCH_MODEL, Sample, SimulationError, draw, switches

# Each edge is bisected between a locked and an unlocked input until the two
# lie within RESOLUTION of each other. A chirp reads a range up to a point
# wider, so every step is a full lock run.
START_SPAN  = 0.12              # first bracket either side of the main input
RESOLUTION  = 0.0025            # of the main input
WIDENINGS   = 3                 # brackets tried before an edge counts as not found

# With --channels-removed every injection switch keeps its model and its
# charges but its mobility is scaled by this factor, so the channel carries
# no current and only the switch capacitance couples the input to the tails.
CHANNEL_SCALE = 1e-6

DRAWS = set()


def locked_at(sample, code, frequency, name, alters=(), amplitude=lock.AMPLITUDE, method=lock.METHOD,
              step=lock.PRINT_STEP):
    tables, draws = lock.lock_runs(sample, code, 0, [frequency], name=name, alters=alters, amplitude=amplitude,
                                   method=method, step=step)
    DRAWS.update(draws)
    table = tables[0]
    try:
        track, *_ = lock.judge(table, sample.vdd)
    except measure.MeasureError:
        return False
    return track.locked


def edge(sample, code, side, start, alters=()):
    """Last locked and first unlocked input beyond the start on one side."""
    inside = start
    outside = start * (1 + side * START_SPAN)
    step = 0
    while locked_at(sample, code, outside, f"edge{side:+d}_{step}", alters):
        inside, outside = outside, outside * (1 + side * START_SPAN)
        step += 1
        if step > WIDENINGS:
            raise SimulationError(f"still locked at {outside / 1e9:.3f} GHz, no edge found")
    while abs(outside - inside) > RESOLUTION * start:
        middle = (inside + outside) / 2
        step += 1
        if locked_at(sample, code, middle, f"edge{side:+d}_{step}", alters):
            inside = middle
        else:
            outside = middle
    return inside, outside


def channels_removed(sample):
    """Control lines that scale every switch's mobility, and their probes."""
    pairs, _ = switches(sample.netlist)
    probes = [f"@m.{path}.m{SWITCH_MODEL}[mulu0]" for paths in pairs.values() for path in paths]
    return [f"alter {probe}={CHANNEL_SCALE:g}" for probe in probes], probes


def free_run(sample, code, alters, probes):
    """CLK_OUT frequency with TEST low and the input quiet, over the lock window."""
    name = "free"
    params = lock.run_params(code, 0, lock.MAIN_INPUT, 0)
    control = "\n".join([*alters, "save v(clk)", lock.transient(lock.LOCK_STOP), f"wrdata {name}.txt v(clk)",
                         *[f"print {probe}" for probe in probes]])
    log = sample.run(name, sample.deck(name, sample.vdd, sample.temp, params, control))
    DRAWS.update(draw(log))
    scales = [float(value) for value in re.findall(r"(?m)^@m\.\S+\[mulu0\]\s*=\s*(\S+)", log)]
    if len(scales) != len(probes) or any(abs(scale / CHANNEL_SCALE - 1) > 1e-3 for scale in scales):
        raise SimulationError(f"the switch channels were not removed: mulu0 read {scales}")
    table = measure.read_table(sample.folder / f"{name}.txt")
    return measure.frequency(table["time"], table["v(clk)"], sample.vdd / 2, *lock.LOCK_WINDOW)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channels-removed", action="store_true",
                        help="remove the switch channels and keep their capacitance; start at six times the free-running ring")
    arguments = parser.parse_args()
    sample = Sample()
    code, found, trim_draws = lock.trim(sample)
    DRAWS.update(trim_draws)
    print(f"code = {code}")
    print(f"f_trim_mhz = {found[code] / 1e6:.4f}")

    alters, start = [], lock.MAIN_INPUT
    if arguments.channels_removed:
        alters, probes = channels_removed(sample)
        print(f"switches_altered = {len(probes)}")
        free = free_run(sample, code, alters, probes)
        start = free * lock.RATIO
        print(f"f_free_mhz = {free / 1e6:.4f}")
        print(f"start_ghz = {start / 1e9:.5f}")

    if not locked_at(sample, code, start, "main", alters):
        print(f"* {start / 1e9:.5f} GHz does not lock, so there is no range to bracket")
        print("range_pct = 0")
        return 0

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda side: edge(sample, code, side, start, alters), (-1, +1))
    if len(DRAWS) != 1:
        raise SimulationError(f"the runs saw different mismatch draws: {sorted(DRAWS)}")
    centre = (low[0] + high[0]) / 2
    print(f"low_locked_ghz = {low[0] / 1e9:.5f}")
    print(f"low_unlocked_ghz = {low[1] / 1e9:.5f}")
    print(f"high_locked_ghz = {high[0] / 1e9:.5f}")
    print(f"high_unlocked_ghz = {high[1] / 1e9:.5f}")
    print(f"centre_ghz = {centre / 1e9:.5f}")
    print(f"range_pct = {(high[0] - low[0]) / centre * 100:.3f}")
    print(f"range_outer_pct = {(high[1] - low[1]) / centre * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"lock range bench: {error}", file=sys.stderr)
        sys.exit(1)
