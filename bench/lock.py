#!/usr/bin/env python3
# ==============================================================================
# lock.py  trim search and lock test of the whole prescaler
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
from prescaler_run import Sample, SimulationError, draw

TARGET     = 406.7e6            # Hz, the tester's trim target
INPUTS     = (2.40e9, 2.44e9, 2.48e9)
STAGES     = " ".join(f"v(xdut.xcore.out{stage}p) v(xdut.xcore.out{stage}n)" for stage in range(1, 5))
RATIO      = 6
MAIN_INPUT = 2.44e9
AMPLITUDE  = 0.1                # V a side, 400 mVpp differential EMF
TRIM_VDD   = 1.8
TRIM_TEMP  = 27
CODES      = 32
KICK       = "0.17u"            # A rms at a 100 ps step, one load's thermal noise (kick bench)
ENABLE_AT  = 2e-9               # s

# With TEST high the switch gates charge to the TEST tap through the coupling
# caps from the tap source. The ring is within 0.1% of its final frequency
# about 200 ns after EN at ss_cold; from 110 ns it still read 2.4% high.
# Every run starts from EN, because from an operating point with EN high the
# ring can rest latched with its gates at the TEST tap (design notes,
# section 28).
TRIM_STOP    = 270e-9           # s, one free-running run
TRIM_WINDOW  = (220e-9, 270e-9)

# The trim search measures several codes in one run, stepping the code every
# TRIM_STEP after the gates have settled, as the tuning bench does: first
# codes 0, 16 and 31, then the codes around the crossing interpolated in
# period, which a binary bank makes nearly linear in the code.
TRIM_STEP    = 40e-9            # s, one code
TRIM_SETTLE  = 12e-9            # s, after each code change
COARSE       = 16               # code increment of the first run
SPREAD       = 2                # codes read either side of the interpolated guess

# A slow part runs near 225 MHz at code 31, six cycles in a code's window.
# That is enough to steer the search; the codes that it picks between run
# near 406.7 MHz, with about 11 cycles each.
TRIM_CYCLES  = 4

# The switch gates take up to about 130 ns after EN to reach their bias at
# ss_cold, and the ring then pulls in for some 50 ns more, so the judged
# window starts at 250 ns.
LOCK_STOP    = 560e-9           # s, one input
LOCK_WINDOW  = (250e-9, 559e-9)

# A ring free-running 0.01% off f/6 drifts 0.073 input cycles in 300 ns, which
# the first bound of 0.5 passed as locked with TEST held high. Locked runs at
# the edges of the range settle to within 0.03.
LOCK_BOUND   = 0.05             # input cycles of phase spread

# Every run integrates with trap, at most one print step at a time. Gear at
# that step, about ten points an input cycle, locked 2.40 GHz at tt, 1.62 V
# and 0 C where gear at 10 ps and trap at 40, 20 and 10 ps did not.
METHOD       = "trap"
PRINT_STEP   = 40e-12           # s, also the largest time step


def transient(stop, method=METHOD, step=PRINT_STEP):
    """Control lines of one transient run to stop, printed and stepped at
    most step apart. With method None the configuration's own method holds."""
    lines = [f"option method={method}"] if method else []
    return "\n".join(lines + [f"tran {step:g} {stop:g}"])


def run_params(code, test, fin, amp):
    """Deck parameters of one run at a fixed code, with TEST held as given."""
    return {"code": code, "codestep": 1, "codeinc": 1, "tsweep": 0, "test": test, "tfall": 1, "fin": fin,
            "amp": amp, "ten": ENABLE_AT, "kick": KICK}


def free_running(sample, code, vdd=TRIM_VDD, temp=TRIM_TEMP, name=None, stopped=False, method=METHOD):
    """CLK_OUT frequency with TEST high and the input quiet, by default at the
    tester's conditions. With stopped, a clock that does not run gives None
    rather than an error."""
    name = name or f"trim_code{code}"
    params = run_params(code, 1, MAIN_INPUT, 0)
    control = f"save v(clk) i(vdd)\n{transient(TRIM_STOP, method)}\nwrdata {name}.txt v(clk) i(vdd)"
    log = sample.run(name, sample.deck(name, vdd, temp, params, control))
    table = measure.read_table(sample.folder / f"{name}.txt")
    try:
        frequency = measure.frequency(table["time"], table["v(clk)"], vdd / 2, *TRIM_WINDOW)
    except measure.MeasureError as error:
        if not stopped:
            raise
        print(f"* {name}: no TEST-high clock: {error}")
        frequency = None
    return frequency, draw(log)


def staircase_codes(start, increment, count):
    """The codes of a staircase run, in order, clipped at code 31."""
    return [min(start + index * increment, CODES - 1) for index in range(count)]


def staircase(sample, start, increment, count, vdd=TRIM_VDD, temp=TRIM_TEMP, method=METHOD, step=PRINT_STEP):
    """Free-running frequencies of count codes from start, increment apart
    (clipped at code 31), in one run, by default at the tester's conditions."""
    name = f"trim_code{start}_by{increment}"
    params = run_params(start, 1, MAIN_INPUT, 0)
    params.update(codestep=TRIM_STEP, codeinc=increment, tsweep=TRIM_WINDOW[0])
    control = f"save v(clk)\n{transient(TRIM_WINDOW[0] + count * TRIM_STEP, method, step)}\nwrdata {name}.txt v(clk)"
    log = sample.run(name, sample.deck(name, vdd, temp, params, control))
    table = measure.read_table(sample.folder / f"{name}.txt")
    codes = staircase_codes(start, increment, count)
    frequencies = measure.staircase(table["time"], table["v(clk)"], vdd / 2, TRIM_WINDOW[0],
                                    TRIM_STEP, TRIM_SETTLE, count, TRIM_CYCLES)
    found = {}
    for code, frequency in zip(codes, frequencies):
        found.setdefault(code, frequency)
    return found, draw(log)


def search(measured):
    """The code whose frequency is nearest TARGET, for frequencies that fall
    as the code rises, and every frequency read. measured(start, increment,
    count) returns {code: Hz}. Ties go to the lower code."""
    def read(start, increment, count):
        asked = set(staircase_codes(start, increment, count))
        got = measured(start, increment, count)
        if set(got) != asked:
            raise SimulationError(f"the trim run read codes {sorted(got)}, not {sorted(asked)}")
        found.update(got)

    found = {}
    read(0, COARSE, (CODES - 1) // COARSE + 2)
    codes = sorted(found)

    # crossing between two coarse codes, interpolated in period
    below = next((code for code in codes if found[code] <= TARGET), None)
    if below is None:
        guess = codes[-1]
    elif below == codes[0]:
        guess = codes[0]
    else:
        above = codes[codes.index(below) - 1]
        share = (1 / TARGET - 1 / found[above]) / (1 / found[below] - 1 / found[above])
        guess = round(above + share * (below - above))

    # Two codes either side of the guess in one run, because a carry can put
    # the nearest code one off the interpolation, and a run of its own costs
    # the gates' settling again.
    low, high = max(guess - SPREAD, 0), min(guess + SPREAD, CODES - 1)
    read(low, 1, high - low + 1)

    # the nearest code and both its neighbours
    best = guess
    for _ in range(CODES):
        wanted = [code for code in (best - 1, best, best + 1) if 0 <= code < CODES]
        missing = [code for code in wanted if code not in found]
        if not missing:
            nearest = min(found, key=lambda code: (abs(found[code] - TARGET), code))
            if nearest == best:
                return best, found
            best = nearest
            continue
        read(missing[0], 1, missing[-1] - missing[0] + 1)
    raise SimulationError("the trim search did not settle on a code")


def trim(sample):
    """The code whose free-running frequency is nearest the target, as the tester picks it."""
    draws = []

    def measured(start, increment, count):
        found, seen = staircase(sample, start, increment, count)
        draws.extend(seen)
        return found

    best, found = search(measured)
    return best, found, draws


def half_step(sample, code, found, side):
    """Relative step from the trimmed code towards a trim error of the given
    side (+1: ring high, so the next code up; -1: the next code down), at the
    tester's conditions. The other neighbour stands in at either end."""
    draws = []
    for neighbour in (code + side, code - side):
        if 0 <= neighbour < CODES:
            break
    if neighbour not in found:
        found[neighbour], draws = free_running(sample, neighbour)
    high, low = max(found[code], found[neighbour]), min(found[code], found[neighbour])
    return high / low - 1, draws


def lock_runs(sample, code, test, inputs=INPUTS, name="lock", alters=(), amplitude=AMPLITUDE, method=METHOD,
              step=PRINT_STEP):
    """Inputs at the corner's own supply and temperature, in one ngspice run.
    alters are control lines applied before every input's run. Each run keeps
    only the vectors that it writes, since keeping every node took a quarter
    to a third of the run time; reset drops the list, so it is given each time."""
    params = run_params(code, test, inputs[0], amplitude)
    steps = []
    for index, frequency in enumerate(inputs):
        if index:
            steps += [f"alterparam fin={frequency:g}", "reset"]
        steps += list(alters)
        steps += [f"save v(clk) v(sp) i(vdd) {STAGES}", transient(LOCK_STOP, method, step),
                  f"wrdata {name}{index}.txt v(clk) v(sp) i(vdd) {STAGES}"]
    log = sample.run(name, sample.deck(name, sample.vdd, sample.temp, params, "\n".join(steps)))
    return [measure.read_table(sample.folder / f"{name}{index}.txt") for index in range(len(inputs))], draw(log)


def judge(table, vdd):
    time, clock = table["time"], table["v(clk)"]
    track = measure.phase_track(time, clock, table["v(sp)"], vdd / 2, 0.0, *LOCK_WINDOW, bound=LOCK_BOUND)
    duty = measure.duty_cycles(time, clock, vdd / 2, *LOCK_WINDOW)
    current = -measure.mean_value(time, table["i(vdd)"], *LOCK_WINDOW)
    output = measure.frequency(time, clock, vdd / 2, *LOCK_WINDOW)
    return track, duty, current, output


def acquisition(table, vdd):
    """Time from EN until the locked phase settles, in seconds."""
    return measure.acquisition_time(table["time"], table["v(clk)"], table["v(sp)"], vdd / 2, 0.0,
                                    ENABLE_AT, LOCK_WINDOW[1], bound=LOCK_BOUND)


def stage_departure(table):
    """Largest departure of the four ring stages from 45 degrees each."""
    stages = [table[f"v(xdut.xcore.out{stage}p)"] - table[f"v(xdut.xcore.out{stage}n)"] for stage in range(1, 5)]
    return max(abs(value) for value in measure.stage_departures(table["time"], stages, *LOCK_WINDOW))


def injection_phase(track):
    """Phase of the input against the sixth harmonic of CLK_OUT, input degrees."""
    return track.phase_deg * RATIO % 360.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--test-high", action="store_true",
                        help="hold TEST high through the lock runs (a recorded check that lock is not flagged without injection)")
    parser.add_argument("--test-corner", action="store_true",
                        help="also run the trimmed code with TEST high at the corner, for the drift and the lock centre's offset")
    parser.add_argument("--trim-error", choices=("low", "high"),
                        help="judge the lock as if the trim had left the ring half a step low or high of the target")
    arguments = parser.parse_args()
    sample = Sample()

    # trim at the tester's conditions
    try:
        code, found, trim_draws = trim(sample)
    except measure.MeasureError as error:
        print(f"* no free-running clock to trim on: {error}")
        print("locked = 0")
        return 0
    print(f"code = {code}")
    print(f"f_trim_mhz = {found[code] / 1e6:.4f}")
    print(f"trim_codes = {len(found)}")

    # A trim error of half a step is the same detuning as inputs scaled by the
    # real trim's frequency over the frequency that the error would have left.
    inputs = INPUTS
    if arguments.trim_error:
        side = 1 if arguments.trim_error == "high" else -1
        step, more = half_step(sample, code, found, side)
        trim_draws.extend(more)
        error = side * step / 2
        scale = found[code] / (TARGET * (1 + error))
        inputs = tuple(frequency * scale for frequency in INPUTS)
        print(f"step_pct = {step * 100:.4f}")
        print(f"trim_error_pct = {error * 100:.4f}")
        print(f"input_scale = {scale:.6f}")

    # TEST-high frequency of the trimmed code at the corner
    # A ring that rests latched at the corner gives no drift and no offset,
    # and the lock runs still judge the part.
    f_test, test_draws = None, []
    if arguments.test_corner:
        f_test, test_draws = free_running(sample, code, sample.vdd, sample.temp, name="test_corner", stopped=True)
    if f_test is not None:
        print(f"f_test_mhz = {f_test / 1e6:.4f}")
        print(f"drift_pct = {(f_test / found[code] - 1) * 100:.4f}")

    # lock at the corner
    tables, lock_draws = lock_runs(sample, code, int(arguments.test_high), inputs)
    draws = set(trim_draws + test_draws + lock_draws)
    if len(draws) != 1:
        raise SimulationError(f"the trim and lock runs saw different mismatch draws: {sorted(draws)}")
    print(f"draw_delvto_uv = {trim_draws[0] * 1e6:.4f}")

    locked, duties, phases, acquired = 0, [], [], []
    for frequency, table in zip(INPUTS, tables):
        label = f"{frequency / 1e9:.2f}".replace(".", "p")
        try:
            track, duty, current, output = judge(table, sample.vdd)
        except measure.MeasureError as error:
            print(f"* {label} GHz: no output to judge: {error}")
            continue
        print(f"spread_{label} = {track.spread:.4f}")
        print(f"f_out_{label}_mhz = {output / 1e6:.4f}")
        if track.locked:
            locked += 1
            duties.extend(duty)
            phases.append(injection_phase(track))
            print(f"phase_{label}_deg = {phases[-1]:.2f}")
            acquired.append(acquisition(table, sample.vdd))
            print(f"acquire_{label}_ns = {acquired[-1] * 1e9:.2f}")
        if frequency == MAIN_INPUT:
            print(f"stage_departure_deg = {stage_departure(table):.3f}")
            print(f"idd_ma = {current * 1e3:.4f}")
            print(f"ratio = {track.ratio_measured:.6f}")
            print(f"phase_deg = {track.phase_deg:.2f}")
    print(f"locked = {locked}")
    if duties:
        print(f"duty_min_pct = {min(duties) * 100:.3f}")
        print(f"duty_max_pct = {max(duties) * 100:.3f}")
    if acquired:
        print(f"acquire_ns = {max(acquired) * 1e9:.2f}")

    # lock centre from the locked phases, against the TEST-high frequency
    if arguments.test_corner:
        if locked < len(INPUTS):
            print("* the lock centre needs all three inputs locked, so no offset is printed")
        elif f_test is None:
            print("* no TEST-high clock at the corner, so no offset is printed")
        else:
            fit = measure.adler_fit(inputs, phases)
            centre = fit.centre / RATIO
            print(f"centre_mhz = {centre / 1e6:.4f}")
            print(f"half_range_pct = {fit.half_range / fit.centre * 100:.4f}")
            print(f"offset_pct = {(f_test / centre - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"lock bench: {error}", file=sys.stderr)
        sys.exit(1)
