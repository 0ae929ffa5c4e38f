# ==============================================================================
# test_model.py  real-number model and its parameter fit
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lock
import lock_range
import measure
import model
from prescaler_run import SimulationError

CASES = ROOT / "tests/cases/model"
KNOWN = CASES / "known.txt"

# known.txt: code c runs at 420 - c MHz; at 0.4 Vpp the centre is 1% above
# the code's frequency and the half range 5% of it
FREE_CODE10 = 410e6
CENTRE      = FREE_CODE10 * 1.01
HALF        = FREE_CODE10 * 0.05


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def frequency_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "frequency.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.MODEL), str(CASES / "frequency_tb.sv")],
                   check=True)
    return binary


def output(binary, params, code=10, amp=0.4, fin=2.44e9, test=0):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+code={code}", f"+amp={amp}",
                           f"+fin={fin:.9e}", f"+test={test}"], capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return float(figures["f_out_hz"]), int(figures["locked"]), float(figures["phase_deg"])


def test_test_high_runs_at_the_code_frequency(frequency_bench):
    for code in (0, 10, 31):
        frequency, locked, _ = output(frequency_bench, KNOWN, code=code, test=1)
        assert frequency == pytest.approx(420e6 - code * 1e6, rel=1e-6)
        assert not locked


def test_no_input_runs_at_the_centre_of_zero_amplitude(frequency_bench):
    frequency, locked, _ = output(frequency_bench, KNOWN, amp=0.0)
    assert frequency == pytest.approx(FREE_CODE10, rel=1e-6)
    assert not locked


@pytest.mark.parametrize("share", [-0.9, -0.3, 0.0, 0.5, 0.95])
def test_locked_inside_the_range(frequency_bench, share):
    fin = 6 * (CENTRE + share * HALF)
    frequency, locked, phase = output(frequency_bench, KNOWN, fin=fin)
    assert locked
    assert frequency == pytest.approx(fin / 6, rel=1e-6)
    assert phase == pytest.approx(20.0 + math.degrees(math.asin(share)), abs=1e-3)


def test_locked_phase_carries_the_delay(frequency_bench, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(KNOWN.read_text().replace("delay 0", "delay 1e-9"))
    fin = 6 * (CENTRE + 0.5 * HALF)
    _, locked, phase = output(frequency_bench, params, fin=fin)
    assert locked
    assert phase == pytest.approx(20.0 + 360 * 3 * HALF * 1e-9 + 30.0, abs=1e-3)


@pytest.mark.parametrize("share", [-2.0, -1.1, 1.1, 2.0])
def test_beat_outside_the_range(frequency_bench, share):
    fin = 6 * (CENTRE + share * HALF)
    frequency, locked, _ = output(frequency_bench, KNOWN, fin=fin)
    expected = fin / 6 - math.copysign(HALF * math.sqrt(share ** 2 - 1), share)
    assert not locked
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert abs(frequency - fin / 6) < abs(share) * HALF


def test_range_between_fitted_amplitudes(frequency_bench):
    # halfway from 0.2 to 0.4 Vpp: centre 1.5%, half range 4%
    fin = 6 * FREE_CODE10 * (1.015 + 0.039)
    assert output(frequency_bench, KNOWN, amp=0.3, fin=fin)[1] == 1
    fin = 6 * FREE_CODE10 * (1.015 + 0.041)
    assert output(frequency_bench, KNOWN, amp=0.3, fin=fin)[1] == 0


def test_edges_of_the_known_case(tmp_path):
    low_in, low_out, high_in, high_out = model.model_edges(tmp_path, KNOWN, 10, 0.1, 6 * CENTRE)
    assert low_out < 6 * (CENTRE - HALF) <= low_in
    assert high_in <= 6 * (CENTRE + HALF) < high_out
    assert (low_in - low_out) / low_in < 2 * model.MODEL_STEP


@pytest.mark.parametrize("text", [
    "",
    "code 0 4.2e8\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)),
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01 zero 20\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01 0.05 20\namplitude 0.2 0.01 0.05 20\n",
    "".join(f"code {c} 4.2e8\n" for c in range(31)) + "code 40 4.2e8\namplitude 0.4 0.01 0.05 20\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01 0.05 20\ndelay 0\ngain 3\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01 0.05 20\n",
    "".join(f"code {c} 4.2e8\n" for c in range(32)) + "amplitude 0.4 0.01 0.05 20\ndelay 0\ndelay 1e-9\n",
])
def test_garbled_parameters_fail(tmp_path, text):
    params = tmp_path / "params.txt"
    params.write_text(text)
    with pytest.raises(SimulationError):
        model.model_edges(tmp_path, params, 10, 0.1, 6 * CENTRE)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(SimulationError):
        model.model_edges(tmp_path, tmp_path / "absent.txt", 10, 0.1, 6 * CENTRE)


def test_start_outside_the_range_fails(tmp_path):
    with pytest.raises(SimulationError):
        model.model_edges(tmp_path, KNOWN, 10, 0.1, 6 * CENTRE * 1.2)


# ------------------------------------------------------------------------------
# Fit and parameter file
# ------------------------------------------------------------------------------

def adler_points(inputs, centre, half, phase0):
    return [(f, phase0 + math.degrees(math.asin((f - centre) / half))) for f in inputs]


def test_fit_separates_an_offset_centre():
    # The lock centre sits 1% above six times the TEST-high frequency. Three
    # detunings give it back; one detuning, with the centre taken at the
    # TEST-high frequency, puts the edges well past the 0.3% allowed.
    test_high = 6 * 409e6
    centre, half, phase0 = test_high * 1.01, test_high * 0.07, 30.0
    inputs = [test_high * (1 + d) for d in (-0.02, 0.01, 0.04)]
    result = measure.adler_fit(*zip(*adler_points(inputs, centre, half, phase0)))
    assert result.centre == pytest.approx(centre, rel=1e-9)
    assert result.half_range == pytest.approx(half, rel=1e-9)
    assert result.phase0_deg == pytest.approx(phase0, abs=1e-6)

    frequency, phase = adler_points(inputs[2:], centre, half, phase0)[0]
    naive_half = (frequency - test_high) / math.sin(math.radians(phase - phase0))
    assert abs(test_high + naive_half - (centre + half)) / (centre + half) > 0.003


class AdlerRing:
    """Stands in for lock_points: an ideal Adler ring with a path delay,
    locked inside centre +- half, beating outside it."""

    def __init__(self, centre, half, phase0=200.0, delay=1e-9, widening=0.0):
        self.centre, self.half, self.phase0, self.delay = centre, half, phase0, delay
        self.widening = widening
        self.calls = []

    def __call__(self, blocks, code, amplitude, inputs, name):
        self.calls.append(list(inputs))
        points = []
        for f in inputs:
            detuning = f - self.centre
            if abs(detuning) < self.half:
                phase = (self.phase0 + 360 * detuning * self.delay
                         + math.degrees(math.asin(detuning / self.half)))
                points.append((f, True, phase, f / 6))
            else:
                # a beat that reads the range wider the further out it lies
                half = self.half + self.widening * (abs(detuning) - self.half)
                beat = math.copysign(math.sqrt(detuning ** 2 - half ** 2), detuning)
                points.append((f, False, 0.0, (f - beat) / 6))
        return points, [0.0] * len(inputs)


def test_fit_lock_range_recovers_an_adler_ring(monkeypatch):
    start = 6 * 409e6
    ring = AdlerRing(start * 1.017, start * 0.076)
    monkeypatch.setattr(model, "lock_points", ring)
    result, locked, unlocked, _ = model.fit_lock_range(None, 10, 0.1, start)
    assert result.centre == pytest.approx(ring.centre, rel=1e-6)
    assert result.half_range == pytest.approx(ring.half, rel=1e-6)
    assert result.delay == pytest.approx(ring.delay, rel=1e-3)
    # first stage: three locked runs and the two far probes; then the near pair
    assert [len(inputs) for inputs in ring.calls] == [5, 2]
    assert sorted(ring.calls[0][3:]) == pytest.approx([start * (1 - model.FAR), start * (1 + model.FAR)])
    assert all(abs(f - ring.centre) > ring.half for f, _ in unlocked.values())


def test_fit_lock_range_takes_each_edge_where_a_probe_reads_itself(monkeypatch):
    # Beats that read the range wider further out, as the prescaler's do:
    # the far pair reads each edge more than 0.5% of the input wide, and the
    # two readings of each side give it within 0.1%.
    start = 6 * 409e6
    ring = AdlerRing(start * 1.017, start * 0.076, widening=0.25)
    monkeypatch.setattr(model, "lock_points", ring)
    result, locked, unlocked, _ = model.fit_lock_range(None, 10, 0.1, start)
    assert [len(inputs) for inputs in ring.calls] == [5, 2]
    far, _ = ring(None, 10, 0.1, ring.calls[0][3:], "far")
    far_fit = measure.adler_beat_fit([f for f, _ in locked[:3]], [p for _, p in locked[:3]],
                                     [point[0] for point in far], [point[3] for point in far], lock.RATIO)
    near_fit = measure.adler_beat_fit([f for f, _ in locked[:3]], [p for _, p in locked[:3]],
                                      [unlocked[side][0] for side in (-1, 1)],
                                      [unlocked[side][1] for side in (-1, 1)], lock.RATIO)
    for side in (-1, 1):
        edge = ring.centre + side * ring.half
        assert abs(far_fit.centre + side * far_fit.half_range - edge) > 0.005 * start
        assert abs(near_fit.centre + side * near_fit.half_range - edge) > 0.001 * start
        assert abs(result.centre + side * result.half_range - edge) < 0.001 * start
    assert result.delay == pytest.approx(ring.delay, rel=0.01)


def test_fit_lock_range_moves_a_near_probe_that_locks(monkeypatch):
    # Beats that read the range narrow put the near pair inside it. Each
    # locked probe is moved out by NEAR_PUSH until it beats, and each edge is
    # still taken where a probe would read itself.
    start = 6 * 409e6
    ring = AdlerRing(start * 1.017, start * 0.076, widening=-0.3)
    monkeypatch.setattr(model, "lock_points", ring)
    result, locked, unlocked, _ = model.fit_lock_range(None, 10, 0.1, start)
    sizes = [len(inputs) for inputs in ring.calls]
    assert sizes[:2] == [5, 2] and len(sizes) > 2
    moved = ring.calls[2]
    assert all(abs(f - ring.centre) < ring.half for f in ring.calls[1])
    for f in moved:
        side = 1 if f > ring.centre else -1
        first = min(ring.calls[1], key=lambda g: abs(g - f))
        assert (f - first) * side == pytest.approx(model.NEAR_PUSH * start, rel=1e-9)
    assert len(locked) == 3 + sum(1 for inputs in ring.calls[1:] for f in inputs if abs(f - ring.centre) < ring.half)
    for side in (-1, 1):
        edge = ring.centre + side * ring.half
        assert abs(unlocked[side][0] - ring.centre) > ring.half
        assert abs(result.centre + side * result.half_range - edge) < 0.001 * start


def test_fit_lock_range_with_a_near_probe_locked_throughout_fails(monkeypatch):
    # beats that read the range far too narrow leave a near probe locked after every move
    start = 6 * 409e6
    monkeypatch.setattr(model, "lock_points", AdlerRing(start * 1.017, start * 0.076, widening=-0.9))
    with pytest.raises(SimulationError, match="near probe"):
        model.fit_lock_range(None, 10, 0.1, start)


def test_fit_lock_range_pushes_a_far_probe_that_locks(monkeypatch):
    # the range reaches past the upper far probe, so that side is pushed once
    start = 6 * 409e6
    ring = AdlerRing(start * 1.05, start * 0.09)
    monkeypatch.setattr(model, "lock_points", ring)
    result, locked, unlocked, _ = model.fit_lock_range(None, 10, 0.1, start)
    assert [len(inputs) for inputs in ring.calls] == [5, 1, 2]
    assert ring.calls[1] == pytest.approx([start * (1 + model.FAR + model.PUSH)])
    assert result.centre == pytest.approx(ring.centre, rel=1e-6)
    assert result.half_range == pytest.approx(ring.half, rel=1e-6)


def test_fit_lock_range_without_an_unlocked_side_fails(monkeypatch):
    start = 6 * 409e6
    monkeypatch.setattr(model, "lock_points", AdlerRing(start, start * 0.5))
    with pytest.raises(SimulationError):
        model.fit_lock_range(None, 10, 0.1, start)


def test_tuning_joins_the_staircase_runs(monkeypatch):
    class Blocks:
        vdd, temp = 1.8, 27

    def staircase(sample, start, increment, count, vdd, temp, method=None, step=None):
        assert (method, step) == (model.METHOD, model.STEP)
        return {code: 420e6 - code * 1e6 for code in range(start, start + count)}, [0.0]

    monkeypatch.setattr(lock, "staircase", staircase)
    frequencies, draws = model.tuning(Blocks)
    assert frequencies == [420e6 - code * 1e6 for code in range(32)]
    assert len(draws) == model.TUNING_RUNS


def test_tuning_with_a_code_missing_fails(monkeypatch):
    class Blocks:
        vdd, temp = 1.8, 27

    def staircase(sample, start, increment, count, vdd, temp, method=None, step=None):
        return {code: 420e6 for code in range(start, start + count) if code != 13}, [0.0]

    monkeypatch.setattr(lock, "staircase", staircase)
    with pytest.raises(SimulationError):
        model.tuning(Blocks)


def test_parameter_file_round_trip(tmp_path):
    class Corner:
        corner, vdd, temp = "tt", 1.8, 27

    frequencies = [420e6 - code * 1e6 for code in range(32)]
    fits = {0.1: measure.AdlerBeatFit(6 * CENTRE, 6 * HALF, 20.0, 1e-9),
            0.05: measure.AdlerBeatFit(6 * FREE_CODE10 * 1.02, 6 * FREE_CODE10 * 0.03, 10.0, 0.5e-9)}
    params = tmp_path / "params.txt"
    params.write_text(model.parameters(Corner, 10, frequencies, fits))
    text = params.read_text()
    assert text.index("amplitude 0.2000") < text.index("amplitude 0.4000")
    assert "delay 7.5000e-10" in text
    low_in, low_out, high_in, high_out = model.model_edges(tmp_path, params, 10, 0.1, 6 * CENTRE)
    assert low_out < 6 * (CENTRE - HALF) <= low_in
    assert high_in <= 6 * (CENTRE + HALF) < high_out


# ------------------------------------------------------------------------------
# Transistor edge search
# ------------------------------------------------------------------------------

LOW, HIGH = 2.30e9, 2.67e9


@pytest.fixture
def known_range(monkeypatch):
    calls = []

    def locked_at(sample, code, frequency, name, alters=(), amplitude=lock.AMPLITUDE, method=None, step=None):
        assert (method, step) == (model.METHOD, model.STEP)
        calls.append(frequency)
        return LOW <= frequency <= HIGH

    monkeypatch.setattr(lock_range, "locked_at", locked_at)
    return calls


@pytest.mark.parametrize("side, edge, start", [
    (-1, LOW, LOW * 1.002), (-1, LOW, LOW * 0.998), (-1, LOW, LOW * 1.04),
    (+1, HIGH, HIGH * 0.999), (+1, HIGH, HIGH * 1.002), (+1, HIGH, HIGH * 0.95),
])
def test_edge_brackets_the_known_edge(known_range, side, edge, start):
    inside, outside, runs = model.edge(None, 10, side, start, lock.AMPLITUDE)
    assert LOW <= inside <= HIGH
    assert not LOW <= outside <= HIGH
    assert min(inside, outside) <= edge <= max(inside, outside)
    nearer = min(abs(inside - start), abs(outside - start))
    first = (inside, outside) == (start * (1 - side * model.START_STEP), start * (1 + side * model.START_STEP))
    assert first or abs(outside - inside) <= max(model.RESOLUTION * start, model.PRECISION * nearer) * (1 + 1e-9)
    assert runs == len(known_range)


def test_edge_not_found_fails(known_range):
    with pytest.raises(SimulationError):
        model.edge(None, 10, +1, 1.5e9, lock.AMPLITUDE)


def test_edge_of_a_band_moved_between_probes(monkeypatch):
    # the band has moved up past the model's lower edge by 12 to 18%, between
    # the widening probes at 9.6 and 19.2%
    calls = []

    def locked_at(sample, code, frequency, name, alters=(), amplitude=0, method=None, step=None):
        calls.append(frequency)
        return 2.58e9 <= frequency <= 2.72e9

    monkeypatch.setattr(lock_range, "locked_at", locked_at)
    inside, outside, runs = model.edge(None, 10, -1, 2.29288e9, lock.AMPLITUDE)
    assert outside < 2.58e9 <= inside
    assert inside - outside <= model.PRECISION * (outside - 2.29288e9)
    assert runs == len(calls)


def test_edge_near_the_model_takes_one_stage(known_range):
    # an edge 0.1% from the model's lies between the first two probes
    inside, outside, runs = model.edge(None, 10, +1, HIGH * 1.001, lock.AMPLITUDE)
    assert len(known_range) == runs == 2
    assert inside < HIGH < outside


def test_edge_beyond_the_first_probes_is_found_to_the_resolution(known_range):
    # 0.2% out: both first probes lock, the widening stage brackets it
    # between 0.15 and 0.3%, and one stage of two cuts that to 0.05%
    inside, outside, runs = model.edge(None, 10, +1, HIGH * 0.998, lock.AMPLITUDE)
    assert len(known_range) == runs == 2 + model.WIDENINGS + 2
    assert inside < HIGH < outside
    assert outside - inside <= model.RESOLUTION * HIGH * 0.998


def test_edge_with_the_band_beyond_the_start_fails(monkeypatch):
    # locked only outside the start, on the far side of an unlocked run
    monkeypatch.setattr(lock_range, "locked_at",
                        lambda sample, code, frequency, name, alters=(), amplitude=0, method=None, step=None: frequency > 2.6701e9)
    with pytest.raises(SimulationError):
        model.edge(None, 10, +1, 2.67e9, lock.AMPLITUDE)
