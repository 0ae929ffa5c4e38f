#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py  free-running frequency against trim code, four corners
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lock
import measure
from run_figures import RunError, core_netlist, figures, needed

CORNERS    = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODE_LOW   = 390.0              # MHz, highest allowed frequency at the slowest code
CODE_HIGH  = 425.0              # MHz, lowest allowed frequency at the fastest code
LABEL_CODE = 14.5               # clear of the curves between the limits


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    codes = range(lock.CODES)

    # one curve per corner, the code nearest the target marked
    netlists = set()
    for corner in CORNERS:
        run = folder / corner
        netlists.add(core_netlist(run))
        values = needed(figures(run / "post.log"), [f"f_code{code}_mhz" for code in codes], run)
        code = measure.nearest_code(values, lock.TARGET / 1e6)
        line, = axis.plot(codes, values, marker=".", linewidth=1.0, label=f"{corner}, code {code} nearest the target")
        axis.plot(code, values[code], marker="o", markersize=8, markerfacecolor="none", color=line.get_color())

    if len(netlists) != 1:
        raise RunError(f"the corners ran on different core netlists: {sorted(netlists)}")

    # limits and target
    axis.axhline(CODE_HIGH, color="black", linewidth=0.8, linestyle="--")
    axis.axhline(CODE_LOW, color="black", linewidth=0.8, linestyle="--")
    axis.axhline(lock.TARGET / 1e6, color="grey", linewidth=0.8, linestyle=":")
    axis.text(LABEL_CODE, CODE_HIGH, "fastest code at least 425 MHz", va="bottom", fontsize=7)
    axis.text(LABEL_CODE, CODE_LOW, "slowest code at most 390 MHz", va="top", fontsize=7)
    axis.text(LABEL_CODE, lock.TARGET / 1e6, f"trim target {lock.TARGET / 1e6:.1f} MHz", va="bottom",
              fontsize=7, color="dimgrey")

    axis.set_xlabel("trim code")
    axis.set_ylabel("free-running frequency, TEST high (MHz)")
    axis.set_title(f"CLK_OUT against trim code at each corner's supply and temperature "
                   f"(core {netlists.pop()})", fontsize=9)
    axis.set_xlim(-0.5, lock.CODES - 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target, metadata={"Source": f"drawn by doc/plot_tuning.py from {folder}"})


if __name__ == "__main__":
    main()
