#!/usr/bin/env python3
# ==============================================================================
# logic.py  self-checking bench of the self-test logic
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus
from icarus import ROOT, BenchError

SOURCES = [ROOT / "bench/logic_tb.sv", ROOT / "model/prescaler_model.sv", ROOT / "rtl/self_test.sv"]
PARAMS  = ROOT / "bench/logic"
FIGURES = ("failures", "checks")


def main():
    try:
        folder = icarus.run_folder("logic")

        # The folder goes into a macro string, which a space would end.
        if any(character.isspace() for character in str(PARAMS)):
            raise BenchError(f"parameter folder has a space in its path: {PARAMS}")
        image = icarus.compile_bench(SOURCES, "logic_tb", folder / "logic.vvp", {"PARAM_DIR": str(PARAMS)})
        text = icarus.simulate(image)
        figures = icarus.read_figures(text, FIGURES)
        if figures["checks"] == 0:
            raise BenchError("the bench made no check")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(icarus.transcript(text, FIGURES))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
