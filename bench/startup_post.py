#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  start-up time and bias settling from the startup run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

FINAL     = (95e-9, 120e-9)     # s, window of the final swing
TOLERANCE = 0.01                # of the final bias voltage


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "startup")
    time = table["time"]

    enable = measure.crossings(time, table["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"EN rose {enable.size} times, once expected")
    start = float(enable[0])

    ring = table["v(xdut.xcore.out4p)"] - table["v(xdut.xcore.out4n)"]
    startup = measure.t90(time, ring, start, *FINAL)
    print(f"t90_ns = {startup.t90 * 1e9:.3f}")
    print(f"swing_mv = {startup.amplitude * 2e3:.2f}")

    for name in ("vbn", "vbnb"):
        bias = table[f"v(xdut.{name})"]
        final = measure.mean_value(time, bias, *FINAL)
        print(f"{name}_settle_ns = {measure.settle_time(time, bias, start, TOLERANCE * final) * 1e9:.3f}")


if __name__ == "__main__":
    main()
