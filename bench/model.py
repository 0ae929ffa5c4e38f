#!/usr/bin/env python3
# ==============================================================================
# model.py  model parameters from block runs, edges against transistors
# ==============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus
import lock
import lock_range
import measure
from prescaler_run import ROOT, Sample, SimulationError

BLOCKS       = ["bench/blocks.spice"]
MODEL        = ROOT / "model/prescaler_model.sv"
EDGES_BENCH  = ROOT / "bench/model_edges.sv"

# The model's lock range is fitted at three input amplitudes (V a side of the
# differential EMF, so 0.1 is 400 mVpp). Locked runs at FIRST detunings from
# six times the trimmed code's TEST-high frequency give the phase. In the same
# stage unlocked probes FAR either side of that frequency give a first range
# from their beats; a probe that still locks is moved PUSH further out, at
# most PROBES times. Adler's beat reads the range wider the further out its
# probe lies (0.7% at 1.5% beyond an edge at tt, 0.1% at 0.5%), so a pair of
# near probes is then placed NEAR of that range just outside its edges. Each
# edge is taken where the line through its two readings, against the probe
# frequency, meets the probe itself, since a probe at the edge would read it
# exactly. Where the beats read the range narrow, a near probe lands inside it
# and locks, and it is moved NEAR_PUSH further out, at most PROBES times.
AMPLITUDES   = (0.075, 0.1, 0.125)
FIRST        = (-0.02, 0.01, 0.04)
FAR          = 0.12
PUSH         = 0.04
PROBES       = 3
NEAR         = 1.04
NEAR_PUSH    = 0.01

# The tuning is read in TUNING_RUNS staircase runs side by side.
TUNING_RUNS  = 2

# Every run of this bench, fit and transistor edges alike, integrates with
# trap at STEP, half the lock bench's step: at tt, trap at 20 ps moved both
# edges up by 0.1 to 0.2% of the input against 40 ps, and trap at 10 ps kept
# the verdicts of 20 ps.
METHOD       = "trap"
STEP         = 20e-12

# The model's edges are stepped at MODEL_STEP of the input. Each transistor
# edge is first probed START_STEP either side of the model's edge; a bracket
# there bounds the edge error at START_STEP, half the 0.3% allowed, so the
# search stops. Otherwise further stages of lock runs side by side (edge)
# find the edge to RESOLUTION of the input, or to PRECISION of its distance
# from the model's where that is coarser.
MODEL_STEP     = 1e-4
START_STEP     = 0.0015
WIDENINGS      = 7
RESOLUTION     = 0.0005
PROBES_AT_ONCE = 3
FILLS          = 2
PRECISION      = 0.25


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def tuning(blocks):
    """Free-running frequency of every code with TEST high at the corner, in
    TUNING_RUNS staircase runs side by side."""
    count = lock.CODES // TUNING_RUNS
    def one(start):
        return lock.staircase(blocks, start, 1, count, blocks.vdd, blocks.temp, method=METHOD,
                              step=STEP)

    with ThreadPoolExecutor(TUNING_RUNS) as pool:
        runs = list(pool.map(one, range(0, lock.CODES, count)))
    found = {code: frequency for part, _ in runs for code, frequency in part.items()}
    if sorted(found) != list(range(lock.CODES)):
        raise SimulationError(f"the tuning runs read codes {sorted(found)}")
    return [found[code] for code in range(lock.CODES)], [value for _, draws in runs for value in draws]


def label(amplitude):
    return f"{amplitude * 4000:.0f}mvpp"


def lock_points(blocks, code, amplitude, inputs, name):
    """(input, locked, injection phase, mean output frequency) of each input,
    each in an ngspice run of its own, and the mismatch draws seen."""
    def one(index):
        tables, draws = lock.lock_runs(blocks, code, 0, [inputs[index]], name=f"{name}{index}",
                                       amplitude=amplitude, method=METHOD, step=STEP)
        track, _, _, output = lock.judge(tables[0], blocks.vdd)
        return (inputs[index], track.locked, lock.injection_phase(track), output), draws

    with ThreadPoolExecutor(len(inputs)) as pool:
        results = list(pool.map(one, range(len(inputs))))
    return [point for point, _ in results], [value for _, draws in results for value in draws]


def fit_lock_range(blocks, code, amplitude, start):
    """Adler fit at one amplitude, the locked and unlocked runs it used, and
    the mismatch draws seen."""
    name = label(amplitude)
    inputs = [start * (1 + detuning) for detuning in FIRST] + [start * (1 + side * FAR) for side in (-1, 1)]
    points, draws = lock_points(blocks, code, amplitude, inputs, f"fit_{name}_")
    locked = [(frequency, phase) for frequency, ok, phase, _ in points[:len(FIRST)] if ok]
    if len(locked) < len(FIRST):
        raise SimulationError(f"{len(locked)} of {len(FIRST)} first fit runs locked at {name}")

    unlocked, reach = {}, {-1: FAR, 1: FAR}
    probes = dict(zip((-1, 1), points[len(FIRST):]))
    for round_number in range(PROBES + 1):
        for side, (frequency, ok, phase, output) in probes.items():
            if ok:
                locked.append((frequency, phase))
                reach[side] += PUSH
            else:
                unlocked[side] = (frequency, output)
        sides = [side for side in (-1, 1) if side not in unlocked]
        if not sides or round_number == PROBES:
            break
        inputs = [start * (1 + side * reach[side]) for side in sides]
        found, seen = lock_points(blocks, code, amplitude, inputs, f"probe_{name}_{round_number}_")
        draws += seen
        probes = dict(zip(sides, found))
    if len(unlocked) != 2:
        raise SimulationError(f"no unlocked probe on both sides at {name} after {PROBES} more rounds")

    def beat_fit():
        return measure.adler_beat_fit([f for f, _ in locked], [p for _, p in locked],
                                      [unlocked[side][0] for side in (-1, 1)],
                                      [unlocked[side][1] for side in (-1, 1)], lock.RATIO)

    # probes near the edges
    first = beat_fit()
    readings = {side: [(unlocked[side][0], first.centre + side * first.half_range)] for side in (-1, 1)}
    near = {side: first.centre + side * NEAR * first.half_range for side in (-1, 1)}
    sides = [-1, 1]
    for round_number in range(PROBES + 1):
        inputs = [near[side] for side in sides]
        probes, seen = lock_points(blocks, code, amplitude, inputs, f"near_{name}_{round_number}_")
        draws += seen
        for side, (frequency, ok, phase, output) in zip(sides, probes):
            if ok:
                locked.append((frequency, phase))
                near[side] += side * NEAR_PUSH * start
            else:
                unlocked[side] = (frequency, output)
        sides = [side for side, (_, ok, _, _) in zip(sides, probes) if ok]
        if not sides:
            break
    if sides:
        raise SimulationError(f"the near probe at {near[sides[0]] / 1e9:.5f} GHz still locked at {name} "
                              f"after {PROBES} moves outwards")
    latest = beat_fit()

    # each edge where a probe would read itself
    edges = {}
    for side in (-1, 1):
        edges[side] = latest.centre + side * latest.half_range
        readings[side].append((unlocked[side][0], edges[side]))
        inner = max(side * frequency for frequency, _ in locked)
        try:
            found = measure.fixed_point(readings[side])
        except measure.MeasureError as error:
            print(f"* {name}, side {side:+d}: the edge is the near probe's reading: {error}")
            continue
        if not inner < side * found < side * unlocked[side][0]:
            print(f"* {name}, side {side:+d}: the edge is the near probe's reading, "
                  f"since the readings meet the probes at {found / 1e9:.5f} GHz, outside the runs' bracket")
            continue
        edges[side] = found

    result = measure.adler_phase_fit([f for f, _ in locked], [p for _, p in locked],
                                     (edges[-1] + edges[1]) / 2, (edges[1] - edges[-1]) / 2)
    return result, locked, unlocked, draws


def lock_ranges(blocks, code, free):
    """Adler fit at every amplitude, one thread an amplitude."""
    with ThreadPoolExecutor(len(AMPLITUDES)) as pool:
        results = list(pool.map(lambda amplitude: fit_lock_range(blocks, code, amplitude, free * lock.RATIO),
                                AMPLITUDES))
    return dict(zip(AMPLITUDES, results))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameters(sample, code, frequencies, fits):
    """The model's parameter file, relative to the trimmed code's frequency.
    The delay is the mean of the amplitudes' fits."""
    free = frequencies[code]
    lines = [f"# written by bench/model.py: {sample.corner}, {sample.vdd:g} V, {sample.temp:g} C, "
             f"lock ranges fitted at code {code}"]
    lines += [f"code {index:2d} {frequency:.6e}" for index, frequency in enumerate(frequencies)]
    for amplitude, result in sorted(fits.items()):
        lines.append(f"amplitude {amplitude * 4:.4f} {result.centre / lock.RATIO / free - 1:.6f} "
                     f"{result.half_range / lock.RATIO / free:.6f} {result.phase0_deg:.3f}")
    delays = [result.delay for result in fits.values()]
    lines.append(f"delay {sum(delays) / len(delays):.4e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model edges in Icarus
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def model_edges(folder, params, code, amplitude, start):
    """Last locked and first unlocked input either side of start, from the model."""
    binary = folder / "model_edges.vvp"
    try:
        icarus.run([icarus.tool("iverilog"), "-g2012", "-o", binary, MODEL, EDGES_BENCH], folder,
                   "model_edges_compile.log")
        output = icarus.run([icarus.tool("vvp"), "-n", binary, f"+params={params}", f"+code={code}",
                             f"+amp={amplitude * 4:.6f}", f"+start={start:.6e}", f"+step={MODEL_STEP:g}"],
                            folder, "model_edges.log")
    except icarus.BenchError as error:
        raise SimulationError(f"the model's edge bench: {error}") from None
    figures = dict(FIGURE.findall(output))
    names = ("model_low_locked_hz", "model_low_unlocked_hz", "model_high_locked_hz", "model_high_unlocked_hz")
    try:
        return [float(figures[name]) for name in names]
    except (KeyError, ValueError):
        raise SimulationError(f"the model's edge bench printed no edges: {output.strip()[-400:]}") from None


# ------------------------------------------------------------------------------
# Transistor edges
# ------------------------------------------------------------------------------

def edge(sample, code, side, start, amplitude):
    """Last locked and first unlocked input of the prescaler nearest start, on
    one side (-1 low, +1 high), and the number of runs it took.

    Each stage runs its probes side by side, each a lock run of its own. The
    first probes START_STEP either side of start, and a bracket there ends
    the search. If both probes lock (or neither does) one stage looks
    further out (or in) at doubling distances, up to START_STEP *
    2^WIDENINGS, and up to FILLS more probe the middles of the widest gaps.
    The bracket is then cut into equal parts by up to PROBES_AT_ONCE probes a
    stage until it is no wider than RESOLUTION of start, or PRECISION of its
    distance from start.
    """
    runs = 0

    def stage(offsets):
        nonlocal runs
        frequencies = [start * (1 + side * offset) for offset in offsets]
        names = [f"edge{side:+d}_{runs + index + 1}" for index in range(len(offsets))]
        runs += len(offsets)
        def one(frequency, name):
            return lock_range.locked_at(sample, code, frequency, name, amplitude=amplitude, method=METHOD,
                                        step=STEP)

        with ThreadPoolExecutor(len(offsets)) as pool:
            found = list(pool.map(one, frequencies, names))
        return dict(zip(offsets, found))

    # offsets count outwards from start, a locked run lying inside the edge
    seen = stage([-START_STEP, START_STEP])
    if seen[-START_STEP] and not seen[START_STEP]:
        return start * (1 - side * START_STEP), start * (1 + side * START_STEP), runs
    distance, fills = START_STEP, 0
    while all(seen.values()) or not any(seen.values()):
        if distance < START_STEP * 2 ** WIDENINGS:
            direction = 1 if all(seen.values()) else -1
            steps = [distance * 2 ** power for power in range(1, WIDENINGS + 1)]
            distance = steps[-1]
            seen.update(stage([direction * step for step in steps]))
            continue

        # A band that has moved far can lie between two unlocked probes, so
        # the widest gaps inwards are probed at their middles.
        fills += 1
        if all(seen.values()) or fills > FILLS:
            raise SimulationError(f"no edge within {distance * 100:.1f}% of {start / 1e9:.5f} GHz")
        inward = sorted(offset for offset in seen if offset <= 0)
        gaps = sorted(zip(inward, inward[1:]), key=lambda pair: pair[0] - pair[1])[:PROBES_AT_ONCE]
        seen.update(stage([(low + high) / 2 for low, high in gaps]))

    inside = max(offset for offset, locked in seen.items() if locked)
    beyond = [offset for offset, locked in seen.items() if not locked and offset > inside]
    if not beyond:
        raise SimulationError(f"no unlocked run beyond the last locked one near {start / 1e9:.5f} GHz")
    outside = min(beyond)
    # An edge far from the model's is found to PRECISION of its distance,
    # which is enough to judge it and saves stages.
    while outside - inside > (width := max(RESOLUTION, PRECISION * min(abs(inside), abs(outside)))):
        parts = min(PROBES_AT_ONCE, math.ceil((outside - inside) / width) - 1)
        found = stage([inside + (outside - inside) * index / (parts + 1) for index in range(1, parts + 1)])
        for offset in sorted(found):
            if found[offset]:
                inside = offset
            else:
                outside = offset
                break
    return start * (1 + side * inside), start * (1 + side * outside), runs


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--amplitude", type=float, default=lock.AMPLITUDE,
                        help="input amplitude of the edge search, V a side (0.1 is 400 mVpp)")
    arguments = parser.parse_args()
    blocks = Sample(levels=BLOCKS)
    product = Sample()

    # tuning and trim of the blocks
    frequencies, draws = tuning(blocks)
    code = measure.nearest_code(frequencies, lock.TARGET)
    free = frequencies[code]
    print(f"code = {code}")
    print(f"f_code_mhz = {free / 1e6:.4f}")
    print(f"f_code0_mhz = {frequencies[0] / 1e6:.4f}")
    print(f"f_code31_mhz = {frequencies[-1] / 1e6:.4f}")

    # lock range against amplitude
    ranges = lock_ranges(blocks, code, free)
    fits = {}
    for amplitude, (result, locked, unlocked, more) in sorted(ranges.items()):
        fits[amplitude] = result
        draws += more
        name = label(amplitude)
        print(f"fit_locked_{name} = {len(locked)}")
        print(f"fit_probe_low_{name}_ghz = {unlocked[-1][0] / 1e9:.5f}")
        print(f"fit_probe_high_{name}_ghz = {unlocked[1][0] / 1e9:.5f}")
        print(f"fit_centre_{name}_mhz = {result.centre / lock.RATIO / 1e6:.4f}")
        print(f"fit_half_{name}_pct = {result.half_range / result.centre * 100:.4f}")
        print(f"fit_low_{name}_ghz = {(result.centre - result.half_range) / 1e9:.5f}")
        print(f"fit_high_{name}_ghz = {(result.centre + result.half_range) / 1e9:.5f}")
        print(f"fit_phase0_{name}_deg = {result.phase0_deg:.2f}")
        print(f"fit_delay_{name}_ns = {result.delay * 1e9:.4f}")

    params = blocks.folder / "model_params.txt"
    params.write_text(parameters(blocks, code, frequencies, fits))

    # model edges
    amplitude = arguments.amplitude
    if amplitude in fits:
        start = fits[amplitude].centre
    else:
        start = free * lock.RATIO
    low_in, low_out, high_in, high_out = model_edges(blocks.folder, params, code, amplitude, start)
    model_low, model_high = (low_in + low_out) / 2, (high_in + high_out) / 2
    print(f"model_low_ghz = {model_low / 1e9:.5f}")
    print(f"model_high_ghz = {model_high / 1e9:.5f}")

    # transistor edges, one process a side
    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda side, start: edge(product, code, side, start, amplitude),
                             (-1, 1), (model_low, model_high))
    draws += list(lock_range.DRAWS)
    if len(set(draws)) != 1:
        raise SimulationError(f"the runs saw different mismatch draws: {sorted(set(draws))}")

    # the error bound: the bracket's end further from the model's edge
    error_low = max(abs(end - model_low) for end in low[:2]) / model_low * 100
    error_high = max(abs(end - model_high) for end in high[:2]) / model_high * 100
    centre = (low[0] + high[0]) / 2
    print(f"low_locked_ghz = {low[0] / 1e9:.5f}")
    print(f"low_unlocked_ghz = {low[1] / 1e9:.5f}")
    print(f"high_locked_ghz = {high[0] / 1e9:.5f}")
    print(f"high_unlocked_ghz = {high[1] / 1e9:.5f}")
    print(f"edge_runs = {low[2] + high[2]}")
    print(f"edge_error_low_pct = {error_low:.4f}")
    print(f"edge_error_high_pct = {error_high:.4f}")
    print(f"edge_error_pct = {max(error_low, error_high):.4f}")
    print(f"locking_range_pct = {(high[0] - low[0]) / centre * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
