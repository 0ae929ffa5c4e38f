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
