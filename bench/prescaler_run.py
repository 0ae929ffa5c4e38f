# ==============================================================================
# prescaler_run.py  ngspice runs of the whole prescaler for command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
# The core is a listed cell, drawn, so its levels come with $SIGNOFF_NETLIST.
LEVELS = ["spice/prescaler.spice"]

# Probe of one mismatch draw. The tail diode's threshold shift depends on the
# sample alone, so every run of one sample must print the same value.
DRAW_PROBE = "@m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]"

# The injection switches are the core's only devices of this model.
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# Solver faults that void a run; a failed measure or a ring that never starts
# is judged by the bench from the waveforms instead.
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|Unable to open", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, so no figure of this sample can be trusted."""


class Sample:
    """One corner and mismatch sample, as signoff hands it to a command."""

    def __init__(self, environ=os.environ, levels=LEVELS):
        self.levels = levels
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff's environment is incomplete: {error}") from None
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.text = self.header.read_text()
        if not re.search(r"(?m)^\.temp\s", self.text) or not re.search(r"(?m)^\.param vdd=", self.text):
            raise SimulationError(f"{self.header} has no .temp or .param vdd line")

    def conditions(self, vdd, temp):
        """The header with its supply and temperature replaced."""
        text = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", self.text)
        return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)

    def deck(self, name, vdd, temp, params, control):
        levels = "\n".join(f'.include "{ROOT / level}"' for level in self.levels)
        values = " ".join(f"{key}={value}" for key, value in params.items())
        return "\n".join([
            f"* {name}: {self.corner}, {vdd:g} V, {temp:g} C",
            self.conditions(vdd, temp),
            f'.include "{self.netlist}"',
            levels,
            f".param {values}",
            f'.include "{ROOT / "bench/harness.spice"}"',
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            control.strip(),
            f"print {DRAW_PROBE}",
            ".endc",
            ".end",
            "",
        ])

    def run(self, name, text):
        """Run one deck in the sample's folder and return its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        if done.returncode or FAULT.search(output):
            found = FAULT.search(output)
            raise SimulationError(f"ngspice failed in {deck}: {found[0] if found else f'exit {done.returncode}'}")
        return output


def draw(log):
    """Every value of the mismatch probe that a log printed."""
    return [float(value) for value in re.findall(r"(?m)^@m\.\S+\[delvto\]\s*=\s*(\S+)", log)]


def switches(netlist):
    """Probe paths of the switch devices between tails 1-2 and 3-4, and the
    tail node paths, for an extracted (flat) or a schematic core."""
    text = netlist.read_text()
    flat = re.findall(rf"(?mi)^(X\S+)\s+(xring_tail\d)\s+(INJ[PN])\s+(xring_tail\d)\s+VSS\s+{SWITCH_MODEL}\b", text)
    if flat:
        pairs = {"12": [], "34": []}
        for instance, _, gate, _ in flat:
            pairs["12" if gate.upper() == "INJP" else "34"].append(f"xdut.xcore.{instance.lower()}")
        tails = {label: (f"xdut.xcore.xring_tail{label[0]}", f"xdut.xcore.xring_tail{label[1]}") for label in pairs}
        return pairs, tails
    if re.search(rf"(?mi)^XMI12\s+TAIL1\s+INJP\s+TAIL2\s+VSS\s+{SWITCH_MODEL}\b", text):
        pairs = {"12": ["xdut.xcore.xring.xmi12"], "34": ["xdut.xcore.xring.xmi34"]}
        tails = {label: (f"xdut.xcore.xring.tail{label[0]}", f"xdut.xcore.xring.tail{label[1]}") for label in pairs}
        return pairs, tails
    raise SimulationError(f"no injection switches found in {netlist}")
