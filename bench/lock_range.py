#!/usr/bin/env python3
# ==============================================================================
# lock_range.py  lock edges of the trimmed prescaler by fixed-frequency runs
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lock
import measure
from prescaler_run import Sample, SimulationError

# Each edge is bisected between a locked and an unlocked input until the two
# lie within RESOLUTION of each other. A chirp reads a range up to a point
# wider, so every step is a full lock run.
START_SPAN  = 0.12              # first bracket either side of the main input
RESOLUTION  = 0.0025            # of the main input
WIDENINGS   = 3                 # brackets tried before an edge counts as not found

DRAWS = set()


def locked_at(sample, code, frequency, name):
    tables, draws = lock.lock_runs(sample, code, 0, [frequency], name=name)
    DRAWS.update(draws)
    table = tables[0]
    try:
        track, *_ = lock.judge(table, sample.vdd)
    except measure.MeasureError:
        return False
    return track.locked


def edge(sample, code, side):
    """Last locked and first unlocked input beyond the main input on one side."""
    inside = lock.MAIN_INPUT
    outside = lock.MAIN_INPUT * (1 + side * START_SPAN)
    step = 0
    while locked_at(sample, code, outside, f"edge{side:+d}_{step}"):
        inside, outside = outside, outside * (1 + side * START_SPAN)
        step += 1
        if step > WIDENINGS:
            raise SimulationError(f"still locked at {outside / 1e9:.3f} GHz, no edge found")
    while abs(outside - inside) > RESOLUTION * lock.MAIN_INPUT:
        middle = (inside + outside) / 2
        step += 1
        if locked_at(sample, code, middle, f"edge{side:+d}_{step}"):
            inside = middle
        else:
            outside = middle
    return inside, outside


def main():
    sample = Sample()
    code, found, trim_draws = lock.trim(sample)
    DRAWS.update(trim_draws)
    print(f"code = {code}")
    print(f"f_trim_mhz = {found[code] / 1e6:.4f}")

    if not locked_at(sample, code, lock.MAIN_INPUT, "main"):
        print("* the main input does not lock, so there is no range to bracket")
        print("range_pct = 0")
        return 0

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda side: edge(sample, code, side), (-1, +1))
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
