#!/usr/bin/env python3
# ==============================================================================
# reset.py  reset test of the self-test logic, RTL and gates
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus
from icarus import ROOT, BenchError

BENCH   = ROOT / "bench/reset_tb.sv"
RTL     = ROOT / "rtl/self_test.sv"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FIGURE  = "unknown_outputs"

# The low-power cells have no place in this logic, so abc is kept off them.
SYNTHESIS = """\
read_liberty -lib {liberty}
read_verilog -sv {rtl}
hierarchy -check -top self_test
synth -top self_test -flatten
dfflibmap -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean
check -assert
stat -liberty {liberty}
write_verilog -noattr {netlist}
"""


def synthesise(folder):
    liberty = icarus.existing(icarus.kit_folder() / LIBERTY)
    netlist = folder / "self_test_gates.v"
    script = folder / "synthesis.ys"
    script.write_text(SYNTHESIS.format(liberty=liberty, rtl=icarus.existing(RTL), netlist=netlist.name))
    netlist.unlink(missing_ok=True)
    icarus.run([icarus.tool("yosys"), "-q", "-l", "synthesis.log", script.name], folder, "synthesis.out")
    return icarus.existing(netlist)


def unknown_outputs(design, name, folder):
    image = icarus.compile_bench([BENCH, design], "reset_tb", folder / f"reset_{name}.vvp")
    text = icarus.simulate(image)
    print(f"{name}: {icarus.transcript(text, (FIGURE,))}")
    return icarus.read_figures(text, (FIGURE,))[FIGURE]


def main():
    try:
        folder = icarus.run_folder("reset")
        rtl = unknown_outputs(RTL, "rtl", folder)
        gates = unknown_outputs(synthesise(folder), "gates", folder)
    except BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"{FIGURE}_rtl = {rtl}")
    print(f"{FIGURE}_gates = {gates}")
    print(f"{FIGURE} = {rtl + gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
