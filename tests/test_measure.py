# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure                                      # noqa: E402
from measure import MeasureError                    # noqa: E402

CASES    = ROOT / "tests" / "cases" / "measure"
F_OUT    = 406.7e6      # Hz, trimmed free-running frequency
F_IN     = 2.44e9       # Hz, centre input
STEP     = 1e-12        # s, sample spacing of the synthetic records


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def record(length):
    return np.arange(0.0, length + STEP / 2, STEP)


def trapezoid(time, frequency, duty, first_rise, edge=0.05):
    """0 V to 1 V clock with linear edges, crossing 0.5 V exactly at
    first_rise + n / frequency (rising) and duty later (falling)."""
    phase = np.mod((time - first_rise) * frequency, 1.0)
    half = edge / 2
    return np.interp(phase, [0.0, half, duty - half, duty + half, 1.0 - half,
                             1.0], [0.5, 1.0, 1.0, 0.0, 0.0, 0.5])


def clock_from_duties(duties, period, first_rise, edge=5e-12):
    """Piecewise-linear clock with one duty cycle a period."""
    corners = []
    levels = []
    for index, duty in enumerate(duties):
        rise = first_rise + index * period
        fall = rise + duty * period
        corners += [rise - edge / 2, rise + edge / 2,
                    fall - edge / 2, fall + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    time = record(first_rise + (len(duties) + 1) * period)
    return time, np.interp(time, corners, levels)


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

def test_read_table_columns():
    table = measure.read_table(CASES / "rc_pulse.txt")

    assert list(table) == ["time", "v(in)", "v(XDUT.mid)", "v(out)"]
    assert table["time"].size == 21
    assert table["time"][-1] == pytest.approx(10e-9, rel=1e-12)
    assert table["v(out)"][3] == pytest.approx(0.647539726, rel=1e-12)
    assert table["V(xdut.MID)"] is table["v(XDUT.mid)"]


def test_read_table_feeds_crossings():
    table = measure.read_table(CASES / "rc_pulse.txt")

    rises = measure.crossings(table["time"], table["v(out)"], 0.9, "rise")
    falls = measure.crossings(table["time"], table["v(out)"], 0.9, "fall")

    first = 1.5e-9 + (0.9 - 0.647539726) / (1.10413722 - 0.647539726) * 0.5e-9
    assert rises.size == 2
    assert falls.size == 2
    assert rises[0] == pytest.approx(first, rel=1e-9)
    assert falls[0] > rises[0]


@pytest.mark.parametrize("name", ["garbled.txt", "nan.txt", "short_row.txt",
                                  "time_repeated.txt", "header_only.txt",
                                  "multiscale.txt", "missing.txt"])
def test_read_table_rejects(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_missing_column():
    table = measure.read_table(CASES / "rc_pulse.txt")

    with pytest.raises(MeasureError):
        table["v(xdut.out)"]


# ------------------------------------------------------------------------------
# Edges, frequency and duty cycle
# ------------------------------------------------------------------------------

def test_crossings_of_square():
    time = record(20e-9)
    value = trapezoid(time, F_OUT, 0.40, first_rise=0.25 / F_OUT)

    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")

    count = rises.size
    assert np.allclose(rises, (np.arange(count) + 0.25) / F_OUT,
                       rtol=0, atol=1e-16)
    assert np.allclose(falls[:count], (np.arange(count) + 0.65) / F_OUT,
                       rtol=0, atol=1e-16)


def test_crossings_edge_name():
    time = record(5e-9)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.sin(2 * np.pi * F_OUT * time), 0.0, "up")


def test_frequency_of_sine():
    time = record(100e-9)
    value = 0.3 * np.sin(2 * np.pi * F_OUT * time + 0.3)

    frequency = measure.frequency(time, value, 0.0, 10e-9, 90e-9)

    assert frequency == pytest.approx(F_OUT, rel=1e-6)


def test_frequency_of_square():
    time = record(100e-9)
    value = trapezoid(time, F_OUT, 0.40, first_rise=0.25 / F_OUT)

    frequency = measure.frequency(time, value, 0.5, 10e-9, 90e-9)

    assert frequency == pytest.approx(F_OUT, rel=1e-6)


def test_duty_of_square():
    time = record(100e-9)
    value = trapezoid(time, F_OUT, 0.40, first_rise=0.25 / F_OUT)

    duty = measure.duty_cycles(time, value, 0.5, 10e-9, 90e-9)

    assert duty.size == 32
    assert np.allclose(duty, 0.40, rtol=0, atol=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_worst_in_both_orders(order):
    duties = [0.45, 0.47, 0.50, 0.53, 0.55, 0.52, 0.49, 0.46][::order]
    time, value = clock_from_duties(duties, 1 / F_OUT, first_rise=1e-9)

    duty = measure.duty_cycles(time, value, 0.5, 0.5e-9, time[-1])

    assert np.allclose(duty, duties[:-1], rtol=0, atol=1e-9)
    assert duty.min() == pytest.approx(0.45 if order == 1 else 0.46, abs=1e-9)
    assert duty.max() == pytest.approx(0.55, abs=1e-9)


def test_too_few_edges():
    time = record(20e-9)
    value = trapezoid(time, F_OUT, 0.5, first_rise=0.25 / F_OUT)

    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.5, 1e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycles(time, value, 0.5, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5, 1e-9, 19e-9)


def test_nan_in_trace():
    time = record(30e-9)
    value = np.sin(2 * np.pi * F_OUT * time + 0.3)
    value[1000] = np.nan

    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0, 1e-9, 29e-9)


def test_bad_windows():
    time = record(30e-9)
    value = np.sin(2 * np.pi * F_OUT * time + 0.3)

    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0, 20e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0, 1.0, 25.0)

    stalled = time.copy()
    stalled[5000] = stalled[4999]
    with pytest.raises(MeasureError):
        measure.frequency(stalled, value, 0.0, 1e-9, 29e-9)


# ------------------------------------------------------------------------------
# Staircase of codes
# ------------------------------------------------------------------------------

STAIR_START  = 20e-9
STAIR_STEP   = 40e-9
STAIR_SETTLE = 12e-9


def stairs(plateaus, settling=None):
    """Sine whose frequency holds each plateau for one step, with its phase
    continuous. settling, if given, is the frequency over the first 10 ns of
    every step, which the settle time must hide."""
    time = record(STAIR_START + len(plateaus) * STAIR_STEP)
    index = np.clip(((time - STAIR_START) // STAIR_STEP).astype(int), 0, len(plateaus) - 1)
    rate = np.asarray(plateaus)[index]
    if settling is not None:
        into = time - STAIR_START - index * STAIR_STEP
        rate = np.where((time > STAIR_START) & (into < 10e-9), settling, rate)
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    return time, np.sin(2 * np.pi * phase + 0.3)


@pytest.mark.parametrize("plateaus", [(430e6, 406.7e6, 385e6), (385e6, 430e6, 406.7e6)])
def test_staircase_reads_each_step_in_order(plateaus):
    time, value = stairs(plateaus)

    found = measure.staircase(time, value, 0.0, STAIR_START, STAIR_STEP, STAIR_SETTLE, len(plateaus))

    assert found == pytest.approx(list(plateaus), rel=1e-4)


def test_staircase_waits_for_each_step_to_settle():
    plateaus = (420e6, 400e6, 410e6)
    time, value = stairs(plateaus, settling=800e6)

    found = measure.staircase(time, value, 0.0, STAIR_START, STAIR_STEP, STAIR_SETTLE, 3, min_cycles=4)

    assert found == pytest.approx(list(plateaus), rel=1e-4)


def test_staircase_windows():
    windows = measure.staircase_windows(STAIR_START, STAIR_STEP, STAIR_SETTLE, 2)

    assert np.array(windows) == pytest.approx(np.array([(32e-9, 60e-9), (72e-9, 100e-9)]), rel=1e-12)


def test_staircase_refuses():
    time, value = stairs((420e6, 400e6))

    with pytest.raises(MeasureError):
        measure.staircase(time, value, 0.0, STAIR_START, STAIR_STEP, STAIR_SETTLE, 3)
    with pytest.raises(MeasureError):
        measure.staircase(time, value, 0.0, STAIR_START, STAIR_STEP, STAIR_STEP, 2)
    with pytest.raises(MeasureError):
        measure.staircase(time, value, 0.0, STAIR_START, STAIR_STEP, STAIR_SETTLE, 0)
    with pytest.raises(MeasureError):
        measure.staircase(time, np.zeros_like(time), 0.0, STAIR_START, STAIR_STEP, STAIR_SETTLE, 2)


# ------------------------------------------------------------------------------
# Lock by bounded phase
# ------------------------------------------------------------------------------

def two_tones(output_frequency, delay=1.5 / F_IN, length=500e-9):
    time = record(length)
    first = 0.1 / F_IN
    inp = 0.3 * np.sin(2 * np.pi * F_IN * (time - first))
    out = trapezoid(time, output_frequency, 0.5, first_rise=first + delay)
    return time, out, inp


def test_phase_track_locked():
    time, out, inp = two_tones(F_IN / 6)

    track = measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 450e-9)

    assert track.locked
    assert track.ratio_measured == pytest.approx(6, rel=1e-6)
    assert track.spread < 1e-6
    assert track.phase_deg == pytest.approx(90.0, abs=1e-3)
    assert track.window == pytest.approx(track.cycles * 6 / F_IN, rel=1e-9)


def test_phase_track_late_output():
    time, out, inp = two_tones(F_IN / 6, delay=4.5 / F_IN)

    track = measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 450e-9)

    assert track.locked
    assert track.phase_deg == pytest.approx(270.0, abs=1e-3)


def test_phase_track_detuned():
    time, out, inp = two_tones(F_IN / 6 * (1 + 1e-3))

    track = measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 450e-9)

    assert not track.locked
    assert track.spread > 0.5
    assert track.spread == pytest.approx(6 * track.cycles * 1e-3 / 1.001,
                                         abs=1e-6)
    assert track.ratio_measured == pytest.approx(6 / 1.001, rel=1e-6)


def test_phase_track_wrong_ratio():
    time, out, inp = two_tones(F_IN / 5)

    track = measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 450e-9)

    assert track.ratio_measured == pytest.approx(5, rel=1e-6)
    assert not track.locked


def test_phase_track_output_stops():
    time, out, inp = two_tones(F_IN / 6)
    out[time > 250e-9] = 0.0

    track = measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 450e-9)

    assert track.spread < 1e-6
    assert not track.locked


def test_phase_track_refuses():
    time, out, inp = two_tones(F_IN / 6)

    with pytest.raises(MeasureError):
        measure.phase_track(time, out, inp, 0.5, 0.0, 50e-9, 250e-9)
    with pytest.raises(MeasureError):
        measure.phase_track(time, np.zeros_like(out), inp, 0.5, 0.0,
                            50e-9, 450e-9)
    with pytest.raises(MeasureError):
        measure.phase_track(time, out, np.where(time < 100e-9, inp, -0.3),
                            0.5, 0.0, 50e-9, 450e-9)


def pulled_in(settle, length=500e-9, offset=2.0):
    """Output locked to F_IN / 6 after settle, with a phase error that moves
    linearly from offset input cycles to zero before it."""
    time = record(length)
    first = 0.1 / F_IN
    inp = 0.3 * np.sin(2 * np.pi * F_IN * (time - first))
    error = np.clip(1.0 - time / settle, 0.0, 1.0) * offset
    phase = (time - first - 1.5 / F_IN) * F_IN / 6 - error / 6
    out = np.where(np.mod(phase, 1.0) < 0.5, 1.0, 0.0)
    return time, out, inp


@pytest.mark.parametrize("settle", [60e-9, 180e-9])
def test_acquisition_time_of_known_pull_in(settle):
    time, out, inp = pulled_in(settle)

    acquired = measure.acquisition_time(time, out, inp, 0.5, 0.0, 2e-9,
                                        480e-9, bound=0.05)

    # the error leaves the 0.025-cycle band at 98.75% of the ramp
    expected = settle * (1 - 0.025 / 2.0) - 2e-9
    assert acquired == pytest.approx(expected, abs=6 / F_IN)


def test_acquisition_time_refuses():
    time, out, inp = pulled_in(60e-9)
    detuned_time, detuned, detuned_inp = two_tones(F_IN / 6 * (1 + 1e-3))

    with pytest.raises(MeasureError):
        measure.acquisition_time(detuned_time, detuned, detuned_inp, 0.5,
                                 0.0, 2e-9, 480e-9, bound=0.05)
    with pytest.raises(MeasureError):
        measure.acquisition_time(time, np.zeros_like(out), inp, 0.5, 0.0,
                                 2e-9, 480e-9)
    with pytest.raises(MeasureError):
        measure.acquisition_time(time, out, inp, 0.5, 0.0, 2e-9, 480e-9,
                                 bound=0.0)


def adler_phases(frequencies, centre, half_range, phase0_deg):
    detuning = (np.asarray(frequencies) - centre) / half_range
    return phase0_deg + np.degrees(np.arcsin(detuning))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_adler_fit_of_known_range(order):
    inputs = np.array([2.40e9, 2.44e9, 2.48e9])
    centre, half_range = 2.41e9, 0.15e9
    phases = adler_phases(inputs, centre, half_range, 40.0)
    index = list(order)

    fit = measure.adler_fit(inputs[index], phases[index])

    assert fit.centre == pytest.approx(centre, rel=1e-9)
    assert fit.half_range == pytest.approx(half_range, rel=1e-9)
    assert fit.phase0_deg == pytest.approx(40.0, abs=1e-6)


def test_adler_fit_keeps_the_sign_of_the_offset():
    inputs = np.array([2.40e9, 2.44e9, 2.48e9])
    low = measure.adler_fit(inputs, adler_phases(inputs, 2.38e9, 0.2e9, 0.0))
    high = measure.adler_fit(inputs, adler_phases(inputs, 2.50e9, 0.2e9, 0.0))

    assert low.centre == pytest.approx(2.38e9, rel=1e-9)
    assert high.centre == pytest.approx(2.50e9, rel=1e-9)


def test_adler_fit_with_phases_wrapped():
    inputs = np.array([2.40e9, 2.44e9, 2.48e9])
    phases = adler_phases(inputs, 2.45e9, 0.1e9, 170.0)

    fit = measure.adler_fit(inputs, np.mod(phases, 360.0) - 360.0)

    assert fit.centre == pytest.approx(2.45e9, rel=1e-9)
    assert fit.half_range == pytest.approx(0.1e9, rel=1e-9)


def test_adler_fit_refuses():
    inputs = [2.40e9, 2.44e9, 2.48e9]

    with pytest.raises(MeasureError):
        measure.adler_fit(inputs[:2], [10.0, 20.0])
    with pytest.raises(MeasureError):
        measure.adler_fit(inputs, [10.0, float("nan"), 30.0])
    with pytest.raises(MeasureError):
        measure.adler_fit(inputs, [10.0, 10.0, 10.0])
    with pytest.raises(MeasureError):
        measure.adler_fit([2.4e9, 2.4e9, 2.48e9], [10.0, 20.0, 30.0])


def beat_run(frequency, centre, half_range, ratio=6):
    detuning = frequency - centre
    return (frequency - np.sign(detuning) * np.sqrt(detuning ** 2 - half_range ** 2)) / ratio


@pytest.mark.parametrize("flip", [False, True])
def test_adler_beat_fit_of_known_range(flip):
    centre, half_range, phase0, delay = 2.48e9, 0.19e9, 200.0, 0.9e-9
    locked = np.array([2.40e9, 2.47e9, 2.55e9])
    phases = adler_phases(locked, centre, half_range, phase0) + 360 * (locked - centre) * delay
    unlocked = np.array([2.27e9, 2.69e9])
    outputs = beat_run(unlocked, centre, half_range)
    if flip:
        unlocked, outputs = unlocked[::-1], outputs[::-1]

    fit = measure.adler_beat_fit(locked, phases, unlocked, outputs)

    assert fit.centre == pytest.approx(centre, rel=1e-9)
    assert fit.half_range == pytest.approx(half_range, rel=1e-9)
    assert fit.phase0_deg == pytest.approx(phase0, abs=1e-6)
    assert fit.delay == pytest.approx(delay, rel=1e-6)


def test_adler_beat_fit_of_an_offset_centre():
    # The phase fit alone reads a range about half as wide when the output
    # path adds 0.9 ns; the beats hold the width.
    centre, half_range = 2.40e9, 0.18e9
    locked = np.array([2.35e9, 2.42e9, 2.46e9])
    phases = adler_phases(locked, centre, half_range, 30.0) + 360 * (locked - centre) * 0.9e-9
    unlocked = np.array([2.20e9, 2.60e9])

    fit = measure.adler_beat_fit(locked, phases, unlocked, beat_run(unlocked, centre, half_range))
    naive = measure.adler_fit(locked, phases)

    assert fit.centre - fit.half_range == pytest.approx(centre - half_range, rel=1e-9)
    assert fit.centre + fit.half_range == pytest.approx(centre + half_range, rel=1e-9)
    assert naive.half_range < 0.8 * half_range


def test_adler_beat_fit_refuses():
    locked = [2.40e9, 2.47e9, 2.55e9]
    phases = [150.0, 200.0, 260.0]
    unlocked = [2.27e9, 2.69e9]
    outputs = list(beat_run(np.array(unlocked), 2.48e9, 0.19e9))

    with pytest.raises(MeasureError):
        measure.adler_beat_fit(locked[:2], phases[:2], unlocked, outputs)
    with pytest.raises(MeasureError):
        measure.adler_beat_fit(locked, phases, unlocked[:1], outputs[:1])
    with pytest.raises(MeasureError):
        measure.adler_beat_fit(locked, [150.0, float("nan"), 260.0], unlocked, outputs)
    # both probes on one side, so one is pulled the wrong way
    with pytest.raises(MeasureError):
        measure.adler_beat_fit(locked, phases, [2.25e9, 2.27e9], list(beat_run(np.array([2.25e9, 2.27e9]), 2.48e9, 0.19e9)))
    # a probe that locked, its output exactly a sixth of the input
    with pytest.raises(MeasureError):
        measure.adler_beat_fit(locked, phases, unlocked, [outputs[0], unlocked[1] / 6])
    # a locked run outside the range of the beats
    with pytest.raises(MeasureError):
        measure.adler_beat_fit([2.40e9, 2.47e9, 2.68e9], phases, unlocked, outputs)


# ------------------------------------------------------------------------------
# Start-up and settling
# ------------------------------------------------------------------------------

def test_t90_of_growing_sine():
    start = 20e-9
    initial = 1e-3
    final = 0.4
    tau = 5e-9
    time = record(160e-9)
    since = np.maximum(time - start, 0.0)
    envelope = final / (1 + (final / initial - 1) * np.exp(-since / tau))
    diff = np.where(time >= start,
                    envelope * np.sin(2 * np.pi * F_OUT * since), 0.0)

    result = measure.t90(time, diff, start, 130e-9, 160e-9)

    expected = tau * math.log(9 * (final / initial - 1))
    assert expected == pytest.approx(40.9e-9, rel=1e-3)
    assert expected <= result.t90 <= expected + 0.5 / F_OUT + 2 * STEP
    assert result.amplitude == pytest.approx(final, rel=1e-4)


def test_t90_refuses_flat_and_small():
    time = record(100e-9)

    with pytest.raises(MeasureError):
        measure.t90(time, np.full_like(time, 0.3), 10e-9, 60e-9, 100e-9)
    with pytest.raises(MeasureError):
        measure.t90(time, 5e-3 * np.sin(2 * np.pi * F_OUT * time),
                    10e-9, 60e-9, 100e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    start = 10e-9
    tau = 10e-9
    time = record(300e-9)
    since = np.maximum(time - start, 0.0)
    value = 1.2 + sign * 0.5 * np.exp(-since / tau)

    settle = measure.settle_time(time, value, start, 0.005)

    assert settle == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settle_time_already_settled():
    time = record(100e-9)
    value = 0.8 + 1e-3 * np.sin(2 * np.pi * F_OUT * time)

    assert measure.settle_time(time, value, 20e-9, 0.01) == 0.0


def test_mean_value():
    time = record(100e-9)
    current = 1.0e-3 + 0.5e-3 * np.sin(2 * np.pi * F_OUT * time)
    start = 10.3e-9

    mean = measure.mean_value(time, current, start, start + 20 / F_OUT)

    assert mean == pytest.approx(1.0e-3, rel=1e-6)
    assert measure.mean_value(time, time, 20e-9, 60e-9) \
        == pytest.approx(40e-9, rel=1e-9)


def ring_stages(lags_deg, frequency=400e6, length=80e-9):
    """Sine outputs of a ring whose stage k lags stage k-1 by lags_deg[k-1];
    the first stage is the reference."""
    time = record(length)
    phases = np.concatenate([[0.0], np.cumsum(lags_deg)])
    return time, [np.sin(2 * np.pi * frequency * time - np.radians(phase)) for phase in phases]


def test_stage_departures_of_even_ring():
    time, stages = ring_stages([45.0, 45.0, 45.0])

    departures = measure.stage_departures(time, stages, 5e-9, 75e-9)

    assert np.allclose(departures, 0.0, atol=0.05)


@pytest.mark.parametrize("lags", [[50.0, 40.0, 45.0], [45.0, 40.0, 50.0], [60.0, 45.0, 45.0]])
def test_stage_departures_of_uneven_ring(lags):
    time, stages = ring_stages(lags)

    departures = measure.stage_departures(time, stages, 5e-9, 75e-9)

    # the first stage follows the last inverted, so the wrap takes 180 less the rest
    expected = [lag - 45.0 for lag in lags] + [180.0 - sum(lags) - 45.0]
    assert np.allclose(departures, expected, atol=0.05)
    assert max(abs(value) for value in departures) == pytest.approx(max(abs(value) for value in expected), abs=0.05)


def test_stage_departures_refuses():
    time, stages = ring_stages([45.0, 45.0, 45.0])

    with pytest.raises(MeasureError):
        measure.stage_departures(time, stages[:1], 5e-9, 75e-9)
    with pytest.raises(MeasureError):
        measure.stage_departures(time, [stages[0], np.zeros_like(time)] + stages[2:], 5e-9, 75e-9)
    with pytest.raises(MeasureError):
        measure.stage_departures(time, stages, 5e-9, 10e-9)


def test_harmonic_of_known_sum():
    time = record(60e-9)
    f = F_IN / 6
    value = 0.2 + 0.05 * np.cos(2 * np.pi * 4 * f * time + 0.3) \
        + 0.01 * np.sin(2 * np.pi * 6 * f * time)

    assert measure.harmonic(time, value, f, 0, 5e-9, 55e-9) == pytest.approx(0.2, rel=1e-4)
    assert measure.harmonic(time, value, f, 4, 5e-9, 55e-9) == pytest.approx(0.05, rel=1e-3)
    assert measure.harmonic(time, value, f, 6, 5e-9, 55e-9) == pytest.approx(0.01, rel=1e-3)
    assert measure.harmonic(time, value, f, 2, 5e-9, 55e-9) < 1e-5


def test_harmonic_refuses():
    time = record(20e-9)
    value = np.cos(2 * np.pi * 1e9 * time)

    with pytest.raises(MeasureError):
        measure.harmonic(time, value, 10e6, 1, 1e-9, 19e-9)
    with pytest.raises(MeasureError):
        measure.harmonic(time, value, 1e9, -1, 1e-9, 19e-9)
    with pytest.raises(MeasureError):
        measure.harmonic(time, value, 1e9, 1, 1e-9, 30e-9)


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_tuning_figures_in_both_orders(order):
    frequencies = np.array([500.0, 480.0, 478.0, 470.0, 469.0])[::order] * 1e6

    figures = measure.tuning_figures(frequencies)

    assert figures.f_low == 469e6
    assert figures.f_high == 500e6
    assert figures.step_max_pct == pytest.approx(20 / 480 * 100, rel=1e-12)
    assert figures.step_codes == ((0, 1) if order == 1 else (3, 4))


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_both_orders(order):
    frequencies = np.array([430.0, 415.0, 405.0, 395.0])[::order] * 1e6

    assert measure.nearest_code(frequencies, 406.7e6) == (2 if order == 1
                                                          else 1)


def test_nearest_code_tie_goes_low():
    assert measure.nearest_code([420.0, 410.0, 400.0], 405.0) == 1
    assert measure.nearest_code([400.0, 410.0, 420.0], 405.0) == 0


def test_tuning_refuses():
    with pytest.raises(MeasureError):
        measure.tuning_figures([406.7e6])
    with pytest.raises(MeasureError):
        measure.tuning_figures([406.7e6, float("nan"), 400e6])
    with pytest.raises(MeasureError):
        measure.nearest_code([], 406.7e6)


# ------------------------------------------------------------------------------
# Edge from two probe readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_fixed_point_of_known_readings(flip):
    # readings 0.3 of the way out with the probe: read = 2.3 + 0.3 (p - 2.3)
    readings = [(2.16, 2.3 + 0.3 * (2.16 - 2.3)), (2.26, 2.3 + 0.3 * (2.26 - 2.3))]
    if flip:
        readings.reverse()
    assert measure.fixed_point(readings) == pytest.approx(2.3, abs=1e-12)


def test_fixed_point_of_an_upper_edge():
    readings = [(2.75, 2.67 + 0.5 * (2.75 - 2.67)), (2.70, 2.67 + 0.5 * (2.70 - 2.67))]
    assert measure.fixed_point(readings) == pytest.approx(2.67, abs=1e-12)


@pytest.mark.parametrize("readings", [
    [(2.2, 2.3), (2.2, 2.31)],                  # one probe frequency
    [(2.2, 2.3), (2.25, 2.36)],                 # readings outrun the probes
    [(2.2, 2.3)],                               # one reading
    [(2.2, float("nan")), (2.25, 2.3)],         # garbled
])
def test_fixed_point_refuses(readings):
    with pytest.raises(measure.MeasureError):
        measure.fixed_point(readings)
