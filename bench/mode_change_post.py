#!/usr/bin/env python3
# ==============================================================================
# mode_change_post.py  figures of the imbalance starts and TEST release
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

FINAL   = (95e-9, 120e-9)       # s, final swing of a quiet start
RELEASE = 200e-9                # s, TEST falls
LOCKED  = (250e-9, 559e-9)      # s, judged window after TEST falls
TAILS   = (500e-9, 559e-9)      # s, tail levels after TEST falls


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stage = lambda table, number: table[f"v(xdut.xcore.out{number}p)"] - table[f"v(xdut.xcore.out{number}n)"]
    common = lambda table, number: (table[f"v(xdut.xcore.out{number}p)"] + table[f"v(xdut.xcore.out{number}n)"]) / 2

    # quiet starts against either imbalance
    worst = 0.0
    for sign, label in (("1", "pos"), ("-1", "neg")):
        table = measure.read_table(folder / f"imbalance_{sign}")
        time = table["time"]
        enable = measure.crossings(time, table["v(en)"], vdd / 2, "rise")
        if enable.size != 1:
            raise measure.MeasureError(f"EN rose {enable.size} times, once expected")
        startup = measure.t90(time, stage(table, 4), float(enable[0]), *FINAL)
        split = abs(measure.mean_value(time, common(table, 1) - common(table, 2), *FINAL))
        tails = abs(measure.mean_value(time, table["v(xdut.xcore.xring_tail1)"] - table["v(xdut.xcore.xring_tail2)"], *FINAL))
        print(f"t90_{label}_ns = {startup.t90 * 1e9:.3f}")
        print(f"cm_split_{label}_mv = {split * 1e3:.2f}")
        print(f"tail_split_{label}_mv = {tails * 1e3:.2f}")
        worst = max(worst, startup.t90)
    print(f"t90_worst_ns = {worst * 1e9:.3f}")

    # TEST falling with the input on
    table = measure.read_table(folder / "release")
    time = table["time"]
    after = time >= RELEASE
    peak = max(float(table["v(xdut.injp)"][after].max()), float(table["v(xdut.injn)"][after].max()))
    split = max(abs(measure.mean_value(time, table[f"v(xdut.xcore.xring_tail{first})"] - table[f"v(xdut.xcore.xring_tail{second})"], *TAILS))
                for first, second in ((1, 2), (3, 4)))
    track = measure.phase_track(time, table["v(clk)"], table["v(sp)"], vdd / 2, 0.0, *LOCKED, bound=0.05)
    print(f"gate_peak_v = {peak:.4f}")
    print(f"release_tail_split_mv = {split * 1e3:.2f}")
    print(f"release_spread = {track.spread:.4f}")


if __name__ == "__main__":
    main()
