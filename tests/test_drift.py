# ==============================================================================
# test_drift.py  drift bench on known frequencies
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import drift
import lock
import measure
from prescaler_run import SimulationError

STEP    = 10e-12
TRIMMED = 406.7e6
PROBE   = "@m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-03\n"


# ------------------------------------------------------------------------------
# Drift figure
# ------------------------------------------------------------------------------

def test_drift_known_answer():
    assert drift.drift_pct(410.767e6, TRIMMED) == pytest.approx(1.0, abs=1e-6)
    assert drift.drift_pct(386.365e6, TRIMMED) == pytest.approx(-5.0, abs=1e-6)


def test_drift_keeps_its_sense():
    assert drift.drift_pct(TRIMMED / 2, TRIMMED) == pytest.approx(-50.0)
    assert drift.drift_pct(TRIMMED, TRIMMED / 2) == pytest.approx(100.0)


@pytest.mark.parametrize("frequency, trimmed", [(None, TRIMMED), (TRIMMED, None), (0.0, TRIMMED),
                                                (TRIMMED, -1.0), (math.nan, TRIMMED), (TRIMMED, math.inf)])
def test_drift_refuses_a_missing_frequency(frequency, trimmed):
    with pytest.raises(measure.MeasureError):
        drift.drift_pct(frequency, trimmed)


# ------------------------------------------------------------------------------
# Runs of one corner
# ------------------------------------------------------------------------------

def test_points_at_the_trim_supply():
    assert drift.points(1.8) == [("0c", 1.8, 0), ("27c", 1.8, 27), ("55c", 1.8, 55), ("85c", 1.8, 85)]


def test_points_at_a_corner_supply():
    assert drift.points(1.62)[4:] == [("0c_corner", 1.62, 0), ("85c_corner", 1.62, 85)]


class TemperatureSample:
    """Stands in for a signoff sample whose ring slows by 0.1% a degree and
    follows the supply, and stops at the temperatures in stopped."""

    def __init__(self, folder, vdd, stopped=()):
        self.folder = folder
        self.vdd = vdd
        self.temp = 27.0
        self.stopped = stopped

    def deck(self, name, vdd, temp, params, control):
        return f"{vdd} {temp}"

    def run(self, name, text):
        vdd, temp = (float(value) for value in text.split())
        frequency = TRIMMED * (1 - 1e-3 * (temp - 27)) * vdd / 1.8
        time = np.arange(0, lock.TRIM_STOP + STEP / 2, STEP)
        if temp in self.stopped:
            clock = np.zeros_like(time)
        else:
            clock = np.where((time * frequency) % 1.0 < 0.5, vdd, 0.0)
        rows = "\n".join(f"{t:.6e} {c:.6e} {-2e-3:.6e}" for t, c in zip(time, clock))
        (self.folder / f"{name}.txt").write_text(f"time v(clk) i(vdd)\n{rows}\n")
        return PROBE


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def run_bench(monkeypatch, sample):
    monkeypatch.setattr(drift, "Sample", lambda: sample)
    monkeypatch.setattr(lock, "trim", lambda _: (12, {12: TRIMMED}, [1e-3]))
    return drift.main()


def test_bench_at_a_corner_supply(tmp_path, monkeypatch, capsys):
    assert run_bench(monkeypatch, TemperatureSample(tmp_path, 1.62)) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["drift_85c_pct"] == pytest.approx(-5.8, abs=0.05)
    assert printed["drift_0c_pct"] == pytest.approx(2.7, abs=0.05)
    assert printed["drift_27c_pct"] == pytest.approx(0.0, abs=0.05)
    assert printed["drift_85c_corner_pct"] == pytest.approx(-15.2, abs=0.05)
    assert printed["f_0c_corner_mhz"] == pytest.approx(375.9, abs=0.1)


def test_bench_at_the_trim_supply_repeats_its_runs(tmp_path, monkeypatch, capsys):
    assert run_bench(monkeypatch, TemperatureSample(tmp_path, 1.8)) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["drift_85c_corner_pct"] == printed["drift_85c_pct"]
    assert printed["f_0c_corner_mhz"] == printed["f_0c_mhz"]
    assert not list(tmp_path.glob("drift_*corner*"))


def test_bench_fails_on_a_stopped_ring(tmp_path, monkeypatch, capsys):
    with pytest.raises(SimulationError, match="55c"):
        run_bench(monkeypatch, TemperatureSample(tmp_path, 1.62, stopped=(55.0,)))
    assert "drift_85c_pct" in capsys.readouterr().out
