#!/usr/bin/env python3
# ==============================================================================
# plot_waveform.py  locked input, ring stage and CLK_OUT waveforms
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lock
import measure
from run_figures import core_netlist

CYCLES = 4                      # output cycles shown, ending at the window's last rise


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else lock.TRIM_VDD

    table = measure.read_table(folder / "lock1.txt")
    time, clock = table["time"], table["v(clk)"]
    stage = table["v(xdut.xcore.out1p)"] - table["v(xdut.xcore.out1n)"]
    duties = measure.duty_cycles(time, clock, vdd / 2, *lock.LOCK_WINDOW)

    # last whole output cycles of the judged window
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    rises = rises[(rises >= lock.LOCK_WINDOW[0]) & (rises <= lock.LOCK_WINDOW[1])]
    if rises.size <= CYCLES:
        raise measure.MeasureError(f"{rises.size} CLK_OUT rises in the judged window, more than {CYCLES} needed")
    shown = (time >= rises[-1 - CYCLES]) & (time <= rises[-1])
    nanoseconds = time[shown] * 1e9

    # waveforms
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    axes[0].plot(nanoseconds, 2 * table["v(sp)"][shown] * 1e3, linewidth=0.9)
    axes[0].set_ylabel("input EMF (mV)")
    axes[1].plot(nanoseconds, stage[shown] * 1e3, color="tab:green", linewidth=0.9)
    axes[1].set_ylabel("ring stage 1,\ndifferential (mV)")
    axes[2].plot(nanoseconds, clock[shown], color="tab:red", linewidth=0.9)
    axes[2].axhline(vdd / 2, color="grey", linewidth=0.6, linestyle=":")
    axes[2].set_ylabel("CLK_OUT (V)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)

    figure.suptitle(f"CLK_OUT duty cycle {duties.min() * 100:.2f} to {duties.max() * 100:.2f}% "
                    f"locked at 2.44 GHz ({folder.name}, core {core_netlist(folder)})\n"
                    f"over {duties.size} cycles from {lock.LOCK_WINDOW[0] * 1e9:.0f} to "
                    f"{lock.LOCK_WINDOW[1] * 1e9:.0f} ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, metadata={"Source": f"drawn by doc/plot_waveform.py from {folder}"})


if __name__ == "__main__":
    main()
