#!/usr/bin/env python3
# ==============================================================================
# plot_amplitude.py  lock range against input amplitude, model and transistors
# ==============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RATIO = 6


def read_parameters(path):
    """Trimmed code, its frequency, and (Vpp, centre, half) of each amplitude."""
    text = Path(path).read_text()
    code = int(re.search(r"lock ranges fitted at code (\d+)", text)[1])
    codes = {int(index): float(value) for index, value in re.findall(r"(?m)^code\s+(\d+)\s+(\S+)$", text)}
    rows = [tuple(float(value) for value in row)
            for row in re.findall(r"(?m)^amplitude\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+$", text)]
    if len(codes) != 32 or not rows:
        raise SystemExit(f"{path}: incomplete model parameters")
    return code, codes[code], rows


def read_figures(path):
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", Path(path).read_text()))
    return {name: float(value) for name, value in figures.items()}


def main():
    folder, picture = Path(sys.argv[1]), Path(sys.argv[2])
    code, free, rows = read_parameters(folder / "model_params.txt")
    figures = read_figures(folder / "command.log")

    # model line, linear between fitted amplitudes from zero
    amplitudes = np.array([0.0] + [row[0] for row in rows])
    centres = np.array([0.0] + [row[1] for row in rows])
    halves = np.array([0.0] + [row[2] for row in rows])
    sweep = np.linspace(0.0, amplitudes[-1], 200)
    centre = free * (1 + np.interp(sweep, amplitudes, centres)) * RATIO / 1e9
    half = free * np.interp(sweep, amplitudes, halves) * RATIO / 1e9

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot(sweep * 1e3, centre - half, color="tab:blue", label="model edges")
    axes.plot(sweep * 1e3, centre + half, color="tab:blue")
    axes.plot(sweep * 1e3, centre, color="tab:blue", linestyle=":", label="model centre")

    # transistor figures
    fitted = [(row[0], figures[f"fit_low_{row[0] * 1000:.0f}mvpp_ghz"], figures[f"fit_high_{row[0] * 1000:.0f}mvpp_ghz"])
              for row in rows]
    axes.plot([row[0] * 1e3 for row in fitted], [row[1] for row in fitted], "o", color="tab:orange",
              label="blocks, fitted from locked and beating runs")
    axes.plot([row[0] * 1e3 for row in fitted], [row[2] for row in fitted], "o", color="tab:orange")
    for edge in ("low", "high"):
        inside, outside = figures[f"{edge}_locked_ghz"], figures[f"{edge}_unlocked_ghz"]
        axes.errorbar([400], [(inside + outside) / 2], yerr=[[abs(outside - inside) / 2]], fmt="s", color="tab:red",
                      capsize=3, label="prescaler, bracketed" if edge == "low" else None)

    for frequency in (2.40, 2.44, 2.48):
        axes.axhline(frequency, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("input frequency (GHz)")
    axes.set_title(f"Lock range at tt, code {code}, extracted core\n"
                   f"edge error {figures['edge_error_pct']:.3f}% of the input")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main()
