#!/usr/bin/env python3
# ==============================================================================
# tuning_post.py  figures of the tuning sweep
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

CODES  = 32
SWEEP  = 220e-9                 # s, code 0 starts
STEP   = 40e-9                  # s, one code
SETTLE = 12e-9                  # s, after each code change

# Code 31 at ss_hot runs near 225 MHz, six cycles in a code's window.
CYCLES = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    table = measure.read_table(folder / "tune")
    time = table["time"]
    frequencies = measure.staircase(time, table["v(clk)"], vdd / 2, SWEEP, STEP, SETTLE, CODES, CYCLES)
    currents = [-measure.mean_value(time, table["i(vdd)"], *window)
                for window in measure.staircase_windows(SWEEP, STEP, SETTLE, CODES)]
    tuning = measure.tuning_figures(frequencies)

    for code, frequency in enumerate(frequencies):
        print(f"f_code{code}_mhz = {frequency / 1e6:.4f}")
    print(f"f_low_mhz = {tuning.f_low / 1e6:.4f}")
    print(f"f_high_mhz = {tuning.f_high / 1e6:.4f}")
    print(f"step_max_pct = {tuning.step_max_pct:.4f}")
    print(f"step_code = {tuning.step_codes[0]}")
    print(f"idd_test_ma = {max(currents) * 1e3:.4f}")


if __name__ == "__main__":
    main()
