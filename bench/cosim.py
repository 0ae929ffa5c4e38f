#!/usr/bin/env python3
# ==============================================================================
# cosim.py  transistor CLK_OUT counted by the RTL in ngspice
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus
import lock
import measure
from icarus import ROOT, BenchError
from prescaler_run import Sample, SimulationError

SOURCES = [ROOT / "bench/cosim_top.sv", ROOT / "rtl/self_test.sv"]
CODE    = 10                    # trimmed code at tt, run L1
WINDOW  = 32                    # REF_CLK cycles
REF_HZ  = 10e6
STOP    = 4.6e-6                # s, past the read-out
OUTPUTS = " ".join(f"r{bit}" for bit in range(12, -1, -1))

# The bridge delays default to 1 ns, which would only shift the count's
# window, but are set short so that the digital edges follow CLK_OUT.
ELEMENTS = f"""\
ACLOCK [CLKIN] [clock_d] clock_bridge
.model clock_bridge adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=10p fall_delay=10p
ALOGIC [clock_d] [{OUTPUTS}] self_test_logic
.model self_test_logic d_cosim simulation="ivlng" sim_args=["cosim.vvp"]
"""

FIGURE = re.compile(r"(?m)^\s*(cosim_\w+)\s*=\s*(\S+)\s*$")


def figures_of(log):
    """The sequence's printed figures: the count and the window's edges."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+" if name == "cosim_count" else r"\d+(\.\d*)?", value):
            raise BenchError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    for name in ("cosim_count", "cosim_window_open_ns", "cosim_window_close_ns"):
        if name not in found:
            raise BenchError(f"no {name} in the ngspice log")
    if not found["cosim_window_close_ns"] > found["cosim_window_open_ns"]:
        raise BenchError("the window closes before it opens")
    return found


def main():
    parser = argparse.ArgumentParser(description="Counts the transistor prescaler's CLK_OUT with the RTL.")
    parser.add_argument("--code", type=int, default=CODE)
    arguments = parser.parse_args()

    try:
        sample = Sample()
        icarus.compile_bench(SOURCES, "cosim_top", sample.folder / "cosim.vvp")

        name = "cosim"
        params = lock.run_params(arguments.code, 1, lock.MAIN_INPUT, 0)
        control = f"tran 40p {STOP:g}\nwrdata {name}.txt v(clk)"
        deck = sample.deck(name, sample.vdd, sample.temp, params, control)
        if deck.count("\n.control\n") != 1:
            raise BenchError("the deck has no single .control line to place the logic before")
        deck = deck.replace("\n.control\n", f"\n{ELEMENTS}.control\n")
        log = sample.run(name, deck)

        found = figures_of(log)
        start, stop = found["cosim_window_open_ns"] * 1e-9, found["cosim_window_close_ns"] * 1e-9
        table = measure.read_table(sample.folder / f"{name}.txt")
        frequency = measure.frequency(table["time"], table["v(clk)"], sample.vdd / 2, start, stop)
    except (BenchError, SimulationError, measure.MeasureError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1

    expected = WINDOW * frequency / REF_HZ
    print(f"code = {arguments.code}")
    print(f"window_ns = {(stop - start) * 1e9:.3f}")
    print(f"f_window_mhz = {frequency / 1e6:.4f}")
    print(f"count = {found['cosim_count']:.0f}")
    print(f"expected_count = {expected:.3f}")
    print(f"count_error = {found['cosim_count'] - expected:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
