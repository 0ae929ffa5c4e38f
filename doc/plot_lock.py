#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py  datasheet plot of one lock bench run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure

INPUTS = ("2.40", "2.44", "2.48")


def phase_error(table, vdd):
    """Output edge times and phase error against every sixth input edge, in output degrees."""
    inputs = measure.crossings(table["time"], table["v(sp)"], 0.0, "rise")
    outputs = measure.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    count = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float))
    error = count - 6 * np.arange(outputs.size)
    return outputs, (error - error[-1]) * 60.0


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.8
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100)

    # waveforms at 2.44 GHz
    table = measure.read_table(folder / "lock1.txt")
    time = table["time"]
    shown = (time > 380e-9) & (time < 390e-9)
    top.plot(time[shown] * 1e9, table["v(clk)"][shown], label="CLK_OUT")
    top.plot(time[shown] * 1e9, 1.0 + 4 * table["v(sp)"][shown], label="INP source (x4, offset)", linewidth=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.set_title("2.44 GHz input, CLK_OUT at f/6 (tt, core extracted)")
    top.legend(loc="upper right", fontsize=8)

    # phase error at the three inputs
    for index, label in enumerate(INPUTS):
        edges, error = phase_error(measure.read_table(folder / f"lock{index}.txt"), vdd)
        bottom.plot(edges * 1e9, error, label=f"{label} GHz")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("phase to every 6th input edge (deg)")
    bottom.set_title("Phase of CLK_OUT, relative to its value at the end")
    bottom.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
