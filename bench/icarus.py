#!/usr/bin/env python3
# ==============================================================================
# icarus.py  Icarus compile, run and figures of the logic benches
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Iterable, Mapping, Sequence

ROOT = Path(__file__).resolve().parent.parent
KIT  = Path("sky130A/libs.ref/sky130_fd_sc_hd")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    """A logic bench that could not run, or that gave no figure to judge."""


# ------------------------------------------------------------------------------
# Files and tools
# ------------------------------------------------------------------------------

def kit_folder() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk) / KIT


def kit_verilog() -> list[Path]:
    """The kit's functional cell models, placed after the project's sources
    because they leave `default_nettype none behind them."""
    folder = kit_folder() / "verilog"
    return [existing(folder / "primitives.v"), existing(folder / "sky130_fd_sc_hd.v")]


def existing(path: Path) -> Path:
    if not Path(path).is_file():
        raise BenchError(f"missing file: {path}")
    return Path(path)


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise BenchError(f"missing tool: {name}")
    return found


def run_folder(name: str) -> Path:
    """$SIGNOFF_DIR under signoff, else a folder of build/ by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command: Sequence[str], folder: Path, log: str) -> str:
    """Runs a tool in the folder, keeps its transcript and returns its output."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (see {folder / log}):\n{tail}")
    return result.stdout


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(sources: Iterable[Path], top: str, image: Path, defines: Mapping[str, str] = {}) -> Path:
    """Compiles with the kit's functional models, zero delay."""
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", image]
    command += [f"-D{name}={value}" for name, value in defines.items()]
    command += [existing(source) for source in sources] + kit_verilog()
    run(command, image.parent, f"{image.stem}.compile.log")
    return image


def simulate(image: Path) -> str:
    """Runs the image; vvp exits non-zero on $fatal and on an error."""
    return run([tool("vvp"), "-n", image], image.parent, f"{image.stem}.log")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(text: str, names: Sequence[str]) -> dict[str, int]:
    """Each named figure, printed exactly once as 'name = N' with N a whole
    number of zero or more."""
    found: dict[str, list[str]] = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))

    figures = {}
    for name, values in found.items():
        if not values:
            raise BenchError(f"no figure {name} in the transcript")
        if len(values) > 1:
            raise BenchError(f"figure {name} printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"figure {name} is not a count: {values[0]!r}")
        figures[name] = int(values[0])
    return figures


def transcript(text: str, names: Sequence[str]) -> str:
    """The transcript without its figure lines, which the script prints once."""
    kept = [line for line in text.splitlines()
            if not ((match := FIGURE.match(line)) and match.group(1) in names)]
    return "\n".join(kept)
