#!/usr/bin/env python3
# ==============================================================================
# plot_drift.py  drift of the trimmed ring against temperature
# ==============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import drift
import lock
from run_figures import RunError, core_netlist, figures, needed

CORNERS = (("tt", "tt"), ("ss_hot", "ss, passives high"), ("ff_cold", "ff, passives low"))


def corner_supply(run):
    """The corner's supply, from the header that signoff handed the run."""
    path = run / "header.spice"
    try:
        match = re.search(r"(?m)^\.param vdd=(\S+)", path.read_text())
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not match:
        raise RunError(f"{path} has no .param vdd line")
    return float(match[1])


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)

    # one line per process at the trim supply
    netlists = set()
    for corner, label in CORNERS:
        run = folder / corner
        netlists.add(core_netlist(run))
        found = figures(run / "command.log")
        code, trimmed = needed(found, ["code", "f_trim_mhz"], run)
        values = needed(found, [f"drift_{temp}c_pct" for temp in drift.TEMPS], run)
        line, = axis.plot(drift.TEMPS, values, marker="o",
                          label=f"{label}, code {code:.0f} ({trimmed:.1f} MHz)")

        # the corner's own supply
        supply = corner_supply(run)
        if supply != lock.TRIM_VDD:
            corner_values = needed(found, [f"drift_{temp}c_corner_pct" for temp in drift.CORNER_TEMPS], run)
            axis.plot(drift.CORNER_TEMPS, corner_values, linestyle="none", marker="s", markerfacecolor="none",
                      color=line.get_color(), label=f"{label} at {supply:g} V")

    if len(netlists) != 1:
        raise RunError(f"the corners ran on different core netlists: {sorted(netlists)}")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("drift from the trimmed frequency (%)")
    axis.set_title(f"TEST-high frequency of the trimmed code (core {netlists.pop()})\n"
                   f"trimmed at {lock.TRIM_VDD:g} V and {lock.TRIM_TEMP} C, run at {lock.TRIM_VDD:g} V "
                   f"unless marked", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(target, metadata={"Source": f"drawn by doc/plot_drift.py from {folder}"})


if __name__ == "__main__":
    main()
