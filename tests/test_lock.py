# ==============================================================================
# test_lock.py  lock judgement of the lock bench on known signals
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lock
import measure
from prescaler_run import SimulationError

VDD  = 1.8
FIN  = 2.44e9
STEP = 5e-12


def table(output_frequency, duty=0.5, current=-1.9e-3, delay=0.3e-9):
    time = np.arange(0, lock.LOCK_STOP + STEP / 2, STEP)
    phase = ((time - delay) * output_frequency) % 1.0
    clock = np.where(phase < duty, VDD, 0.0)
    return measure.Table({
        "time": time,
        "v(clk)": clock,
        "v(sp)": 0.1 * np.sin(2 * np.pi * FIN * time),
        "i(vdd)": np.full_like(time, current),
    })


def test_exact_sixth_is_locked():
    track, duty, current, output = lock.judge(table(FIN / 6), VDD)
    assert track.locked
    assert track.ratio_measured == pytest.approx(6.0, abs=1e-4)
    assert output == pytest.approx(FIN / 6, rel=1e-4)


def test_ring_free_running_near_a_sixth_is_not_locked():
    track, *_ = lock.judge(table(FIN / 6 * (1 + 1e-4)), VDD)
    assert not track.locked
    assert track.spread > lock.LOCK_BOUND


def test_fifth_gives_ratio_five():
    track, *_ = lock.judge(table(FIN / 5), VDD)
    assert track.ratio_measured == pytest.approx(5.0, abs=1e-3)
    assert not track.locked


def test_duty_and_current_keep_their_sense():
    _, duty, current, _ = lock.judge(table(FIN / 6, duty=0.4, current=-1.9e-3), VDD)
    assert np.allclose(duty, 0.4, atol=0.01)
    assert current == pytest.approx(1.9e-3, rel=1e-6)


def test_missing_column_fails():
    broken = table(FIN / 6)
    del broken["v(sp)"]
    with pytest.raises(measure.MeasureError):
        lock.judge(broken, VDD)


def test_quiet_output_fails():
    quiet = table(FIN / 6)
    quiet["v(clk)"] = np.zeros_like(quiet["time"])
    with pytest.raises(measure.MeasureError):
        lock.judge(quiet, VDD)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def curve(frequencies):
    """A measuring function over a table of frequencies, counting its runs."""
    runs = []

    def measured(start, increment, count):
        runs.append((start, increment, count))
        codes = {min(start + index * increment, lock.CODES - 1) for index in range(count)}
        return {code: frequencies[code] for code in codes}

    return measured, runs


def nearest(frequencies):
    return min(range(lock.CODES), key=lambda code: (abs(frequencies[code] - lock.TARGET), code))


@pytest.mark.parametrize("scale", [0.8, 0.9, 1.0, 1.1, 1.25, 1.4])
def test_search_finds_the_nearest_code(scale):
    frequencies = [scale * 530e6 / (1 + 0.026 * code) for code in range(lock.CODES)]
    measured, runs = curve(frequencies)
    best, found = lock.search(measured)
    assert best == nearest(frequencies)
    assert len(runs) == 2


def test_search_with_uneven_steps():
    # carries three times the bit-0 step, as the drawn bank has them
    steps = [0.036 if code in (1, 3, 7, 15) else 0.012 for code in range(lock.CODES - 1)]
    frequencies = [530e6]
    for step in steps:
        frequencies.append(frequencies[-1] / (1 + step))
    for shift in np.linspace(0.55, 1.05, 21):
        shifted = [frequency * shift for frequency in frequencies]
        measured, _ = curve(shifted)
        assert lock.search(measured)[0] == nearest(shifted)


def test_search_ends_of_the_range():
    high = [900e6 - code for code in range(lock.CODES)]
    low = [300e6 - code for code in range(lock.CODES)]
    assert lock.search(curve(high)[0])[0] == lock.CODES - 1
    assert lock.search(curve(low)[0])[0] == 0


def test_search_tie_goes_to_the_lower_code():
    frequencies = [500e6 - 2e6 * code for code in range(lock.CODES)]
    frequencies[20], frequencies[21] = lock.TARGET + 1e6, lock.TARGET - 1e6
    for code in range(22, lock.CODES):
        frequencies[code] = lock.TARGET - 1e6 * (code - 20)
    for code in range(20):
        frequencies[code] = lock.TARGET + 1e6 * (21 - code)
    assert lock.search(curve(frequencies)[0])[0] == 20


def test_search_fails_on_a_missing_code():
    def measured(start, increment, count):
        return {}

    with pytest.raises(SimulationError):
        lock.search(measured)


def test_search_fails_on_a_short_run():
    frequencies = [530e6 / (1 + 0.026 * code) for code in range(lock.CODES)]
    measured, _ = curve(frequencies)

    def short(start, increment, count):
        found = measured(start, increment, count)
        found.pop(max(found))
        return found

    with pytest.raises(SimulationError):
        lock.search(short)


# ------------------------------------------------------------------------------
# Free-running run at the corner
# ------------------------------------------------------------------------------

class RecordedSample:
    """Stands in for a signoff sample: every run writes the given clock."""

    def __init__(self, folder, clock_frequency):
        self.folder = folder
        self.clock_frequency = clock_frequency

    def deck(self, name, vdd, temp, params, control):
        return control

    def run(self, name, text):
        time = np.arange(0, lock.TRIM_STOP + STEP / 2, STEP)
        if self.clock_frequency:
            clock = np.where((time * self.clock_frequency) % 1.0 < 0.5, VDD, 0.0)
        else:
            clock = np.zeros_like(time)
        rows = "\n".join(f"{t:.6e} {c:.6e} {-2e-3:.6e}" for t, c in zip(time, clock))
        (self.folder / f"{name}.txt").write_text(f"time v(clk) i(vdd)\n{rows}\n")
        return "@m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-03\n"


def test_free_running_reads_the_clock(tmp_path):
    frequency, draws = lock.free_running(RecordedSample(tmp_path, 406.7e6), 10)

    assert frequency == pytest.approx(406.7e6, rel=1e-4)
    assert draws == [1e-3]


def test_free_running_stopped_clock(tmp_path, capsys):
    sample = RecordedSample(tmp_path, 0)

    with pytest.raises(measure.MeasureError):
        lock.free_running(sample, 10)
    frequency, draws = lock.free_running(sample, 10, name="test_corner", stopped=True)

    assert frequency is None
    assert draws == [1e-3]
    assert "no TEST-high clock" in capsys.readouterr().out


def test_transient_sets_trap_unless_told_otherwise():
    assert lock.transient(560e-9).splitlines() == ["option method=trap", "tran 4e-11 5.6e-07"]
    assert lock.transient(270e-9, None).splitlines() == ["tran 4e-11 2.7e-07"]
    assert lock.transient(560e-9, "trap", 20e-12).splitlines() == ["option method=trap", "tran 2e-11 5.6e-07"]
