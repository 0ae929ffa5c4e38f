# ==============================================================================
# test_logic.py  figures of the logic benches and their parameter files
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import cosim                                        # noqa: E402
import icarus                                       # noqa: E402
import make_params                                  # noqa: E402
from icarus import BenchError                       # noqa: E402
from make_params import ParamsError                 # noqa: E402

CASES   = ROOT / "tests" / "cases" / "logic"
FIGURES = ("failures", "checks")


# ------------------------------------------------------------------------------
# Bench transcripts
# ------------------------------------------------------------------------------

def test_passing_transcript():
    text = (CASES / "logic_pass.txt").read_text()
    assert icarus.read_figures(text, FIGURES) == {"failures": 0, "checks": 251}


def test_failing_transcript_keeps_its_count():
    text = (CASES / "logic_window_33.txt").read_text()
    assert icarus.read_figures(text, FIGURES) == {"failures": 23, "checks": 251}


def test_figure_order_does_not_matter():
    assert icarus.read_figures("checks = 7\nfailures = 2\n", FIGURES) == {"failures": 2, "checks": 7}
    assert icarus.read_figures("failures = 7\nchecks = 2\n", FIGURES) == {"failures": 7, "checks": 2}


def test_transcript_drops_only_the_figures():
    text = (CASES / "logic_window_33.txt").read_text()
    kept = icarus.transcript(text, FIGURES)
    assert "failures =" not in kept and "checks =" not in kept
    assert kept.count("FAIL at") == 23


@pytest.mark.parametrize("text", [
    "checks = 249\n",
    "failures = 0\n",
    "",
    "failures = 0\nfailures = 0\nchecks = 249\n",
    "failures = -1\nchecks = 249\n",
    "failures = 2.5\nchecks = 249\n",
    "failures = nan\nchecks = 249\n",
    "failures =\nchecks = 249\n",
    "failures = 0 checks = 249\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(BenchError):
        icarus.read_figures(text, FIGURES)


def test_truncated_transcript_fails():
    text = (CASES / "logic_pass.txt").read_text()
    cut = text[:text.index("checks =")]
    with pytest.raises(BenchError):
        icarus.read_figures(cut, FIGURES)


def test_failed_tool_raises(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        icarus.run(["sh", "-c", "echo partial; exit 3"], tmp_path, "tool.log")
    assert (tmp_path / "tool.log").read_text().startswith("partial")


def test_missing_tool_raises():
    with pytest.raises(BenchError, match="missing tool"):
        icarus.tool("no-such-simulator-here")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_tuning_codes_in_hertz():
    frequencies = make_params.read_codes((CASES / "tuning_tt.txt").read_text())
    assert len(frequencies) == 32
    assert frequencies[0] == pytest.approx(505.4459e6)
    assert frequencies[10] == pytest.approx(409.2927e6)
    assert frequencies[31] == pytest.approx(293.6747e6)


def test_trimmed_code_of_run_l1():
    frequencies = make_params.read_codes((CASES / "tuning_tt.txt").read_text())
    assert make_params.trimmed_code(frequencies) == 10


def test_trimmed_code_nearest_from_either_side():
    below_nearer = [500e6] * 32
    below_nearer[4], below_nearer[5] = 410.0e6, 405.0e6
    assert make_params.trimmed_code(below_nearer) == 5
    above_nearer = [500e6] * 32
    above_nearer[4], above_nearer[5] = 408.0e6, 403.0e6
    assert make_params.trimmed_code(above_nearer) == 4


def test_lock_entry_known_answer():
    # E3 at tt: 2.2982 to 2.6688 GHz, so 413.9167 MHz centre and 30.8833 MHz
    # half range at the output.
    centre, half = make_params.lock_entry(409.2927e6)
    assert centre == pytest.approx(413.91667 / 409.2927 - 1, rel=1e-4)
    assert centre == pytest.approx(0.011297, abs=2e-6)
    assert half == pytest.approx(0.075455, abs=2e-6)


def test_written_files(tmp_path):
    table = make_params.read_codes((CASES / "tuning_tt.txt").read_text())
    written = make_params.write_all({"tt": table, "ss_hot": table, "ff_cold": table}, tmp_path)
    assert sorted(written) == ["dead_injection", "ff_cold", "ss_hot", "tt"]

    entries = [line.split() for line in written["dead_injection"].read_text().splitlines()
               if line and not line.startswith("#")]
    codes = {int(entry[1]): float(entry[2]) for entry in entries if entry[0] == "code"}
    assert codes[10] == pytest.approx(406.8e6, abs=1.0)
    assert codes[0] / codes[31] == pytest.approx(table[0] / table[31])
    amplitude = [entry for entry in entries if entry[0] == "amplitude"]
    assert len(amplitude) == 1 and float(amplitude[0][2]) == 0.0 and float(amplitude[0][3]) == 0.0
    assert ["delay", "0"] in entries

    tt = written["tt"].read_text()
    assert "Generated by bench/logic/make_params.py from run L1" in tt
    assert "amplitude 0.4 0.011297 0.0754554" in tt


@pytest.mark.parametrize("text", [
    (CASES / "tuning_no_code31.txt").read_text(),
    (CASES / "tuning_tt.txt").read_text().replace("f_code7_mhz = 434.7445", "f_code7_mhz = 434.7x45"),
    (CASES / "tuning_tt.txt").read_text().replace("f_code7_mhz = 434.7445", "f_code7_mhz = -434.7445"),
    (CASES / "tuning_tt.txt").read_text() + "f_code3_mhz = 472.1987\n",
    (CASES / "tuning_tt.txt").read_text() + "f_code32_mhz = 290.0\n",
    "",
])
def test_missing_or_garbled_tuning_fails(text):
    with pytest.raises(ParamsError):
        make_params.read_codes(text)


# ------------------------------------------------------------------------------
# Co-simulation log
# ------------------------------------------------------------------------------

COSIM_LOG = (CASES / "cosim_ideal_clock.log").read_text()


def test_cosim_figures_of_an_ideal_clock():
    # 406.67 MHz for 3.2 us is 1301.3 counts.
    found = cosim.figures_of(COSIM_LOG)
    assert found["cosim_count"] == 1302
    assert found["cosim_window_open_ns"] == 750.0
    assert found["cosim_window_close_ns"] == 3950.0


@pytest.mark.parametrize("text", [
    COSIM_LOG.replace("cosim_count = 1302", ""),
    COSIM_LOG.replace("cosim_window_open_ns = 750.000", ""),
    COSIM_LOG + "\ncosim_count = 1302\n",
    COSIM_LOG.replace("cosim_count = 1302", "cosim_count = 13x2"),
    COSIM_LOG.replace("cosim_count = 1302", "cosim_count = -1302"),
    COSIM_LOG.replace("cosim_window_close_ns = 3950.000", "cosim_window_close_ns = 700.000"),
    "",
])
def test_cosim_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        cosim.figures_of(text)
