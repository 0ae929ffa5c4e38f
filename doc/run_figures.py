# ==============================================================================
# run_figures.py  figures and netlist of one bench run folder
# ==============================================================================

import math
import re
from pathlib import Path

FIGURE    = re.compile(r"^(\w+) = (\S+)$")
EXTRACTED = re.compile(r"(?m)^\* core, extracted\b")


class RunError(ValueError):
    """A run folder that lacks a figure or a file that a plot needs."""


def figures(path):
    """Every 'name = number' line of a bench's log, by name. A name printed
    twice with different values is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, printed = match.groups()
        try:
            value = float(printed)
        except ValueError:
            raise RunError(f"{path}: {name} = {printed} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} is not finite")
        if found.get(name, value) != value:
            raise RunError(f"{path}: {name} printed as {found[name]} and {value}")
        found[name] = value
    return found


def needed(found, names, where):
    """The named figures, in order; a missing one is an error."""
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


def core_netlist(folder):
    """'extracted' or 'schematic', from the cells that signoff handed the run."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    return "extracted" if EXTRACTED.search(text) else "schematic"
