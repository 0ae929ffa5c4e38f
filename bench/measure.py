# ------------------------------------------------------------------------------
# measure.py    Waveform measurements for the prescaler testbenches
# ------------------------------------------------------------------------------

from __future__ import annotations

import io
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

MIN_CYCLES         = 8        # whole cycles for a frequency or a phase track
MIN_ZERO_CROSSINGS = 4        # zero crossings that make an oscillation
MIN_AMPLITUDE      = 10e-3    # V, smallest final amplitude of an oscillation
WINDOW_SLACK       = 1e-6     # of the record span, for windows ending at tstop
FINAL_FRACTION     = 0.05     # tail of the record that gives a final value
COVER_PERIODS      = 1.5      # output periods allowed at each end of a track


class MeasureError(ValueError):
    """A waveform or a request that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

class Table(dict):
    """Columns of a wrdata file, keyed by name exactly as ngspice wrote it.

    Indexing also finds a name in any case, because ngspice keeps the case
    of the vector as it was typed in the deck (``table["v(xdut.out)"]``
    returns the column ``v(XDUT.OUT)``). A name that is not there raises
    MeasureError. ``in``, ``get`` and iteration use the names as written.
    """

    def __missing__(self, name):
        folded = str(name).lower()
        for key in self:
            if key.lower() == folded:
                return dict.__getitem__(self, key)
        known = " ".join(self)
        raise MeasureError(f"no column {name!r} (columns: {known})")


def read_table(path) -> Table:
    """Read a file written by ``wrdata`` after ``set wr_singlescale`` and
    ``set wr_vecnames``: one line of column names starting with ``time``,
    then one row of numbers per time point."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = text.splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} is empty")

    # column names
    names = lines[0].split()
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    folded = [name.lower() for name in names]
    if len(set(folded)) != len(folded):
        raise MeasureError(
            f"{path}: repeated column names (was wr_singlescale set?)")

    # numbers
    body = "\n".join(lines[1:])
    if not body.strip():
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.loadtxt(io.StringIO(body), dtype=float, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} numbers a row "
                           f"for {len(names)} names")
    for column, name in enumerate(names):
        if not np.all(np.isfinite(data[:, column])):
            raise MeasureError(f"{path}: non-finite value in {name}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    return Table((name, data[:, column].copy())
                 for column, name in enumerate(names))


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _trace(time, value, name="value"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time and {name} must be 1-D and of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two time points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("non-finite time")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"non-finite {name}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _inside_record(time, moment, name):
    slack = WINDOW_SLACK * (time[-1] - time[0])
    if not np.isfinite(moment):
        raise MeasureError(f"{name} is not finite")
    if moment < time[0] - slack or moment > time[-1] + slack:
        raise MeasureError(f"{name} = {moment:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")


def _window(time, start, stop):
    _inside_record(time, start, "start")
    _inside_record(time, stop, "stop")
    if not stop > start:
        raise MeasureError(f"empty window ({start:g} to {stop:g} s)")


def _between(moments, start, stop):
    return moments[(moments >= start) & (moments <= stop)]


# ------------------------------------------------------------------------------
# Edges, frequency and duty cycle
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated linearly.

    A sample at or above the level counts as high, so rising and falling
    crossings alternate. edge is "rise" or "fall".
    """
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency in Hz from the rising crossings inside [start, stop]."""
    time, value = _trace(time, value)
    _window(time, start, stop)
    rises = _between(crossings(time, value, level, "rise"), start, stop)
    if rises.size - 1 < min_cycles:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole cycles in the "
                           f"window, {min_cycles} needed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def staircase_windows(start, step, settle, count):
    """Judged window of each of count steps that begin at start, step apart,
    each read after settle."""
    if not (0 <= settle < step) or count < 1:
        raise MeasureError(f"a staircase needs 0 <= settle < step and one step or more, "
                           f"not settle {settle:g}, step {step:g}, count {count}")
    return [(start + index * step + settle, start + (index + 1) * step) for index in range(count)]


def staircase(time, value, level, start, step, settle, count, min_cycles=MIN_CYCLES):
    """Frequency in each step of a staircase, in order."""
    return [frequency(time, value, level, low, high, min_cycles)
            for low, high in staircase_windows(start, step, settle, count)]


def duty_cycles(time, value, level, start, stop):
    """High time over period for every whole cycle (rise to next rise)
    inside [start, stop], in order."""
    time, value = _trace(time, value)
    _window(time, start, stop)
    rises = _between(crossings(time, value, level, "rise"), start, stop)
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasureError("no whole cycle in the window")

    following = np.searchsorted(falls, rises[:-1], side="left")
    if np.any(following >= falls.size):
        raise MeasureError("a cycle has no falling edge")
    fall = falls[following]
    if np.any(fall > rises[1:]):
        raise MeasureError("a cycle has no falling edge")

    return (fall - rises[:-1]) / np.diff(rises)


# ------------------------------------------------------------------------------
# Lock by bounded phase
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PhaseTrack:
    ratio_measured: float   # input cycles per output cycle
    spread:         float   # peak-to-peak phase error, input cycles
    phase_deg:      float   # mean phase, output degrees in [0, 360)
    locked:         bool
    window:         float   # s, first to last output edge
    cycles:         int     # output cycles tracked


def _phase_errors(time, out, inp, out_level, in_level, start, stop, ratio, bound):
    """Input and output rising edges, the input cycle count at each output
    edge inside [start, stop], and its error against ratio cycles an edge."""
    time, out = _trace(time, out, "out")
    time, inp = _trace(time, inp, "inp")
    _window(time, start, stop)
    if not ratio > 0 or not bound > 0:
        raise MeasureError("ratio and bound must be positive")

    in_edges = crossings(time, inp, in_level, "rise")
    out_edges = _between(crossings(time, out, out_level, "rise"), start, stop)
    if out_edges.size - 1 < MIN_CYCLES:
        raise MeasureError(f"{max(out_edges.size - 1, 0)} output cycles in "
                           f"the window, {MIN_CYCLES} needed")
    if in_edges.size < 2 or in_edges[0] > out_edges[0] \
            or in_edges[-1] < out_edges[-1]:
        raise MeasureError("input edges do not cover the output edges")

    count = np.interp(out_edges, in_edges, np.arange(in_edges.size, dtype=float))
    return in_edges, out_edges, count, count - ratio * np.arange(out_edges.size)


def phase_track(time, out, inp, out_level, in_level, start, stop, ratio=6,
                bound=0.5, min_window=300e-9):
    """Judge lock by the phase of out against every ratio-th input edge.

    The input's cycle count phi_in(t) is interpolated between its rising
    crossings, counted from the first one in the record, which is therefore
    the reference of phase_deg. At the k-th output rising edge t_k inside
    the window the error is e_k = phi_in(t_k) - ratio * k, in input cycles.
    phase_deg is the mean error modulo ratio in output degrees. The output is
    locked when max(e) - min(e) <= bound and its edges reach within 1.5
    nominal output periods of both ends of the window, so an output that
    stops partway through is not reported locked.
    """
    if stop - start < min_window:
        raise MeasureError(f"window of {stop - start:g} s is shorter than "
                           f"{min_window:g} s")
    in_edges, out_edges, count, error = _phase_errors(time, out, inp, out_level, in_level,
                                                      start, stop, ratio, bound)
    cycles = out_edges.size - 1
    spread = float(np.max(error) - np.min(error))
    phase = float(np.mean(error)) % ratio / ratio * 360.0

    # coverage of the window
    nominal = ratio * float(np.median(np.diff(in_edges)))
    covered = (out_edges[0] - start <= COVER_PERIODS * nominal
               and stop - out_edges[-1] <= COVER_PERIODS * nominal)

    return PhaseTrack(
        ratio_measured=float((count[-1] - count[0]) / cycles),
        spread=spread,
        phase_deg=phase % 360.0,
        locked=bool(spread <= bound and covered),
        window=float(out_edges[-1] - out_edges[0]),
        cycles=cycles,
    )


def acquisition_time(time, out, inp, out_level, in_level, start, stop,
                     ratio=6, bound=0.5):
    """Time from start to the first output edge after which the phase error
    stays within bound / 2 of its final value, the median error over the
    last quarter of [start, stop]. Errors are those of phase_track, in input
    cycles; an output that never settles raises MeasureError."""
    _, out_edges, _, error = _phase_errors(time, out, inp, out_level, in_level,
                                           start, stop, ratio, bound)

    # last edge outside the band
    final_start = stop - (stop - start) / 4
    final = error[out_edges >= final_start]
    if final.size < 2:
        raise MeasureError("too few output edges in the last quarter")
    outside = np.flatnonzero(np.abs(error - np.median(final)) > bound / 2)
    if outside.size == 0:
        return float(out_edges[0] - start)
    if out_edges[outside[-1]] >= final_start:
        raise MeasureError("the phase does not settle before the last quarter")
    return float(out_edges[outside[-1] + 1] - start)


class AdlerFit(NamedTuple):
    centre:     float   # Hz, input frequency at the centre of the lock range
    half_range: float   # Hz, input frequency from the centre to either edge
    phase0_deg: float   # injection phase at the centre, degrees


def adler_fit(frequencies, phases_deg):
    """Centre, half range and centre phase of a lock range from the locked
    injection phase at three or more input frequencies.

    Each point obeys sin(theta - theta0) = (f - fc) / H, which is linear in
    fc, H cos(theta0) and H sin(theta0), so the three are fitted together by
    least squares (exactly for three points). theta is the phase of the
    input against the ratio-th harmonic of the output, in input degrees.
    """
    f = np.asarray(frequencies, dtype=float)
    theta = np.radians(np.asarray(phases_deg, dtype=float))
    if f.ndim != 1 or theta.shape != f.shape or f.size < 3:
        raise MeasureError("need at least three frequencies with one phase each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(theta))):
        raise MeasureError("frequencies and phases must be finite")
    if np.unique(f).size != f.size:
        raise MeasureError("frequencies must differ")

    matrix = np.column_stack([np.sin(theta), np.cos(theta), np.ones_like(f)])
    if np.linalg.matrix_rank(matrix, tol=1e-6) < 3:
        raise MeasureError("the phases do not separate centre and range")
    (a, b, centre), *_ = np.linalg.lstsq(matrix, f, rcond=None)
    half_range = float(np.hypot(a, b))
    if not half_range > 0:
        raise MeasureError("no lock range in the fit")
    return AdlerFit(float(centre), half_range, float(np.degrees(np.arctan2(-b, a))))


class AdlerBeatFit(NamedTuple):
    centre:     float   # Hz, input frequency at the centre of the lock range
    half_range: float   # Hz, input frequency from the centre to either edge
    phase0_deg: float   # injection phase at the centre, degrees
    delay:      float   # s, delay whose phase adds to the locked phase


def adler_beat_fit(locked, phases_deg, unlocked, outputs, ratio=6):
    """Lock range of Adler's equation from two unlocked runs, one either side
    of the range, and its phase offset from three or more locked runs.

    Outside the range the ring beats against the input, and the ratio-th
    harmonic g of its mean output frequency obeys
    (f - g)^2 = (f - fc)^2 - H^2, so the two beats give fc and H exactly.
    Inside it, theta - asin((f - fc) / H) = theta0 + 360 (f - fc) delay,
    which is fitted by least squares, because the output path adds a delay
    to the locked phase.
    """
    f_locked = np.asarray(locked, dtype=float)
    theta = np.asarray(phases_deg, dtype=float)
    f_free = np.asarray(unlocked, dtype=float)
    harmonic = ratio * np.asarray(outputs, dtype=float)
    if f_locked.ndim != 1 or theta.shape != f_locked.shape or f_locked.size < 3:
        raise MeasureError("need at least three locked frequencies with one phase each")
    if f_free.shape != (2,) or harmonic.shape != (2,):
        raise MeasureError("need two unlocked runs, one either side of the range")
    if not all(np.all(np.isfinite(values)) for values in (f_locked, theta, f_free, harmonic)):
        raise MeasureError("frequencies and phases must be finite")
    if np.unique(f_locked).size != f_locked.size:
        raise MeasureError("locked frequencies must differ")

    # range from the beats
    order = np.argsort(f_free)
    below, above = f_free[order], harmonic[order]
    if not below[0] < above[0] or not below[1] > above[1]:
        raise MeasureError("an unlocked run is not pulled towards the range from its own side")
    beats = (below - above) ** 2
    centre = (below[1] ** 2 - below[0] ** 2 - beats[1] + beats[0]) / (2 * (below[1] - below[0]))
    square = (below[0] - centre) ** 2 - beats[0]
    if not square > 0:
        raise MeasureError("the beats leave no lock range")
    return adler_phase_fit(f_locked, theta, float(centre), float(np.sqrt(square)))


def adler_phase_fit(locked, phases_deg, centre, half_range):
    """Phase offset and path delay of Adler's equation with a known range,
    theta - asin((f - fc) / H) = theta0 + 360 (f - fc) delay, fitted by least
    squares to two or more locked runs inside the range."""
    f_locked = np.asarray(locked, dtype=float)
    theta = np.asarray(phases_deg, dtype=float)
    if f_locked.ndim != 1 or theta.shape != f_locked.shape or f_locked.size < 2:
        raise MeasureError("need at least two locked frequencies with one phase each")
    if not (np.all(np.isfinite(f_locked)) and np.all(np.isfinite(theta))
            and np.isfinite(centre) and np.isfinite(half_range)):
        raise MeasureError("frequencies, phases and range must be finite")
    if not half_range > 0:
        raise MeasureError("no lock range")
    share = (f_locked - centre) / half_range
    if np.any(np.abs(share) >= 1):
        raise MeasureError("a locked run lies outside the range")
    rest = theta - np.degrees(np.arcsin(share))
    rest = rest - 360.0 * np.round((rest - rest[0]) / 360.0)
    matrix = np.column_stack([np.ones_like(f_locked), 360.0 * (f_locked - centre)])
    if np.linalg.matrix_rank(matrix / np.abs(matrix).max(axis=0), tol=1e-9) < 2:
        raise MeasureError("the locked runs do not separate phase offset and delay")
    (phase0, delay), *_ = np.linalg.lstsq(matrix, rest, rcond=None)
    return AdlerBeatFit(float(centre), float(half_range), float(phase0 % 360.0), float(delay))


def fixed_point(readings):
    """Edge where a probe would read itself, from two (probe, edge read)
    pairs on one side of a range: the line through the two readings, taken
    against the probe frequency, meets read = probe there."""
    values = np.asarray(readings, dtype=float)
    if values.shape != (2, 2) or not np.all(np.isfinite(values)):
        raise MeasureError("need two finite (probe, edge read) pairs")
    (probe_a, read_a), (probe_b, read_b) = values
    if probe_a == probe_b:
        raise MeasureError("the two probes lie at one frequency")
    slope = (read_b - read_a) / (probe_b - probe_a)
    if not slope < 1:
        raise MeasureError(f"the readings move {slope:.3g} times as fast as the probes, so they never meet them")
    return float((read_a - slope * probe_a) / (1 - slope))


# ------------------------------------------------------------------------------
# Start-up and settling
# ------------------------------------------------------------------------------

class StartUp(NamedTuple):
    t90:       float   # s from start
    amplitude: float   # V, final peak amplitude


def t90(time, diff, start, final_start, final_stop):
    """Time from start until the envelope of diff first reaches 90% of its
    final amplitude, and that amplitude.

    The envelope is the peak of |diff| in each half cycle between zero
    crossings after start. The final amplitude is the median peak inside
    [final_start, final_stop]. The time returned is that of the first peak
    at or above 90%, so it is late by at most half a period.
    """
    time, diff = _trace(time, diff, "diff")
    _inside_record(time, start, "start")
    _window(time, final_start, final_stop)
    if final_start < start:
        raise MeasureError("final window begins before start")

    # zero crossings
    zeros = np.sort(np.concatenate([crossings(time, diff, 0.0, "rise"),
                                    crossings(time, diff, 0.0, "fall")]))
    final_zeros = _between(zeros, final_start, final_stop)
    if final_zeros.size < MIN_ZERO_CROSSINGS:
        raise MeasureError(f"{final_zeros.size} zero crossings in the final "
                           f"window, {MIN_ZERO_CROSSINGS} needed")
    zeros = zeros[zeros >= start]

    # half-cycle peaks
    bounds = np.searchsorted(time, zeros, side="left")
    peak_time = []
    peak = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        if high > low:
            index = low + int(np.argmax(np.abs(diff[low:high])))
            peak_time.append(time[index])
            peak.append(abs(diff[index]))
    peak_time = np.array(peak_time)
    peak = np.array(peak)

    # final amplitude
    final = peak[(peak_time >= final_start) & (peak_time <= final_stop)]
    if final.size == 0:
        raise MeasureError("no whole half cycle in the final window")
    amplitude = float(np.median(final))
    if amplitude < MIN_AMPLITUDE:
        raise MeasureError(f"final amplitude {amplitude:g} V is below "
                           f"{MIN_AMPLITUDE:g} V")

    reached = np.flatnonzero(peak >= 0.9 * amplitude)
    if reached.size == 0:
        raise MeasureError("no peak reaches 90% of the final amplitude")
    return StartUp(float(peak_time[reached[0]] - start), amplitude)


def settle_time(time, value, start, tolerance):
    """Time from start after which value stays within tolerance of its final
    value, the mean of the last 5% of the record. The exit from the
    tolerance band is interpolated between samples."""
    time, value = _trace(time, value)
    _inside_record(time, start, "start")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")

    tail = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    final = _average(time, value, tail, time[-1])

    # last sample outside the band
    deviation = np.abs(value - final)
    outside = np.flatnonzero((deviation > tolerance) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1 or time[last] >= tail:
        raise MeasureError("value does not settle before the last 5% "
                           "of the record")

    # exit between two samples
    fraction = (deviation[last] - tolerance) \
        / (deviation[last] - deviation[last + 1])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(exit_time - start, 0.0))


def _average(time, value, start, stop):
    inner = (time > start) & (time < stop)
    edge_time = np.array([start, stop])
    edge_value = np.interp(edge_time, time, value)
    window_time = np.concatenate([edge_time[:1], time[inner], edge_time[1:]])
    window_value = np.concatenate([edge_value[:1], value[inner],
                                   edge_value[1:]])
    area = np.sum(np.diff(window_time)
                  * (window_value[1:] + window_value[:-1]) / 2.0)
    return float(area / (stop - start))


def mean_value(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time, value = _trace(time, value)
    _window(time, start, stop)
    start = max(start, time[0])
    stop = min(stop, time[-1])
    return _average(time, value, start, stop)


def stage_departures(time, stages, start, stop):
    """Departure in degrees of each stage of a ring of n differential stages
    with one inversion from its ideal share, 180 / n degrees. stages are the
    differential outputs in ring order; the last one feeds the first crossed.
    Each lag is the mean over the rising zero crossings of the earlier stage
    inside [start, stop] to the next rising crossing of the later one."""
    if len(stages) < 2:
        raise MeasureError("a ring needs at least two stages")
    count = len(stages)
    rises = []
    for signal in stages:
        trace_time, trace = _trace(time, signal, "stage")
        rises.append(crossings(trace_time, trace, 0.0, "rise"))
    first = _between(rises[0], start, stop)
    if first.size - 1 < MIN_CYCLES:
        raise MeasureError(f"{max(first.size - 1, 0)} ring cycles in the window, {MIN_CYCLES} needed")
    period = float(np.median(np.diff(first)))

    # lag of each stage behind the one before; the first follows the last
    # inverted, so its falling crossing follows the last one's rising
    falls = crossings(*_trace(time, stages[0], "stage"), 0.0, "fall")
    departures = []
    for index in range(count):
        earlier = _between(rises[index], start, stop)
        later = rises[index + 1] if index + 1 < count else falls
        following = np.searchsorted(later, earlier, side="right")
        keep = following < later.size
        if keep.sum() < MIN_CYCLES:
            raise MeasureError("a stage has too few crossings in the window")
        lag = float(np.mean(later[following[keep]] - earlier[keep])) / period * 360.0
        departures.append(lag - 180.0 / count)
    return departures


def harmonic(time, value, fundamental, order, start, stop):
    """Amplitude of the order-th harmonic of fundamental in value, over the
    whole periods of fundamental that fit from start; order 0 gives the mean."""
    time, value = _trace(time, value)
    _window(time, start, stop)
    if not fundamental > 0 or order < 0 or int(order) != order:
        raise MeasureError("fundamental must be positive and order a whole number")
    periods = int(np.floor((stop - start) * fundamental * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError("no whole period of the fundamental in the window")
    stop = start + periods / fundamental

    # resample on a uniform grid of whole periods
    points = max(64 * periods * max(int(order), 1), 1024)
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    if order == 0:
        return float(np.mean(sampled))
    turn = np.exp(-2j * np.pi * order * fundamental * (grid - start))
    return float(2 * abs(np.mean(sampled * turn)))


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

class Tuning(NamedTuple):
    f_low:        float              # Hz, lowest over the codes
    f_high:       float              # Hz, highest over the codes
    step_max_pct: float              # largest step between adjacent codes
    step_codes:   tuple[int, int]    # codes either side of that step


def _frequencies(frequencies, least):
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"need at least {least} frequencies in a list")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies must be finite and positive")
    return values


def tuning_figures(frequencies: Sequence[float]) -> Tuning:
    """Range and largest adjacent step of free-running frequencies indexed
    by code. A step is |f[k] - f[k+1]| over the lower of the two, and a tie
    goes to the lower code pair."""
    values = _frequencies(frequencies, 2)
    step = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100
    code = int(np.argmax(step))
    return Tuning(float(values.min()), float(values.max()), float(step[code]),
                  (code, code + 1))


def nearest_code(frequencies: Sequence[float], target: float) -> int:
    """Code whose frequency is nearest target, the lower code on a tie."""
    values = _frequencies(frequencies, 1)
    if not np.isfinite(target):
        raise MeasureError("target is not finite")
    return int(np.argmin(np.abs(values - target)))
