#!/usr/bin/env python3
# ==============================================================================
# conduction_post.py  switch conductance and tail harmonics in lock
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

FIN    = 2.44e9
RATIO  = 6
WINDOW = (200e-9, 459e-9)
DEVICE = "@m.xdut.xcore.xring.{}.msky130_fd_pr__nfet_01v8_lvt[{}]"
SWITCHES = {"12": ("xmi12", "tail1", "tail2"), "34": ("xmi34", "tail3", "tail4")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "conduction")
    time = table["time"]

    track = measure.phase_track(time, table["v(clk)"], table["v(sp)"], vdd / 2, 0.0, *WINDOW, bound=0.05)
    print(f"locked = {int(track.locked)}")

    output = FIN / RATIO
    for label, (device, first, second) in SWITCHES.items():
        conductance = table[DEVICE.format(device, "gds")]
        current = table[DEVICE.format(device, "id")]
        across = table[f"v(xdut.xcore.xring.{first})"] - table[f"v(xdut.xcore.xring.{second})"]
        print(f"g0_{label}_us = {measure.harmonic(time, conductance, output, 0, *WINDOW) * 1e6:.2f}")
        print(f"g6_{label}_us = {measure.harmonic(time, conductance, output, 6, *WINDOW) * 1e6:.2f}")
        print(f"v4_{label}_mv = {measure.harmonic(time, across, output, 4, *WINDOW) * 1e3:.2f}")
        print(f"i2_{label}_ua = {measure.harmonic(time, current, output, 2, *WINDOW) * 1e6:.3f}")


if __name__ == "__main__":
    main()
