#!/usr/bin/env python3
# ==============================================================================
# drift.py  trimmed ring's TEST-high frequency against temperature
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lock
import measure
from prescaler_run import Sample, SimulationError

TEMPS        = (0, 27, 55, 85)  # C, at the trim supply
CORNER_TEMPS = (0, 85)          # C, at the corner's own supply


def points(vdd):
    """Name, supply and temperature of every run. The corner's supply points
    are left out where that supply is the trim supply, because they would
    repeat the trim supply's runs."""
    runs = [(f"{temp}c", lock.TRIM_VDD, temp) for temp in TEMPS]
    if not math.isclose(vdd, lock.TRIM_VDD):
        runs += [(f"{temp}c_corner", vdd, temp) for temp in CORNER_TEMPS]
    return runs


def drift_pct(frequency, trimmed):
    """Departure of frequency from the trimmed frequency, in percent."""
    for name, value in (("frequency", frequency), ("trimmed frequency", trimmed)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} must be finite and positive, not {value!r}")
    return (frequency / trimmed - 1) * 100


def main():
    sample = Sample()

    # trim at the tester's conditions
    try:
        code, found, draws = lock.trim(sample)
    except measure.MeasureError as error:
        print(f"drift bench: no free-running clock to trim on: {error}", file=sys.stderr)
        return 1
    trimmed = found[code]
    print(f"code = {code}")
    print(f"f_trim_mhz = {trimmed / 1e6:.4f}")

    # TEST-high frequency of the trimmed code at each point
    missing = []
    results = {}
    for name, vdd, temp in points(sample.vdd):
        frequency, seen = lock.free_running(sample, code, vdd, temp, name=f"drift_{name}", stopped=True)
        draws.extend(seen)
        if frequency is None:
            missing.append(name)
            continue
        results[name] = frequency

    # At the trim supply the corner's points are the same runs.
    if math.isclose(sample.vdd, lock.TRIM_VDD):
        for temp in CORNER_TEMPS:
            if f"{temp}c" in results:
                results[f"{temp}c_corner"] = results[f"{temp}c"]

    for name, frequency in results.items():
        print(f"f_{name}_mhz = {frequency / 1e6:.4f}")
        print(f"drift_{name}_pct = {drift_pct(frequency, trimmed):.4f}")

    if len(set(draws)) != 1:
        raise SimulationError(f"the trim and drift runs saw different mismatch draws: {sorted(set(draws))}")
    if missing:
        raise SimulationError(f"no TEST-high clock at {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"drift bench: {error}", file=sys.stderr)
        sys.exit(1)
