# ==============================================================================
# test_run_figures.py  reading the figures of a bench run for the plots
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from run_figures import RunError, core_netlist, figures, needed

LOG = """\
* 2.40 GHz: no output to judge
code = 12
f_trim_mhz = 406.9121
drift_85c_pct = -0.1500
Note: Simulation executed from .control section
"""


def test_figures_by_name(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    found = figures(tmp_path / "command.log")

    assert found == {"code": 12.0, "f_trim_mhz": 406.9121, "drift_85c_pct": -0.15}
    assert needed(found, ["drift_85c_pct", "code"], tmp_path) == [-0.15, 12.0]


def test_missing_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    with pytest.raises(RunError, match="drift_0c_pct"):
        needed(figures(tmp_path / "command.log"), ["code", "drift_0c_pct"], tmp_path)


@pytest.mark.parametrize("text", ["code = twelve\n", "code = nan\n", "code = 12\ncode = 13\n"])
def test_garbled_figure_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(RunError):
        figures(tmp_path / "command.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError):
        figures(tmp_path / "command.log")


def test_core_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench tuning\n* core, extracted by Magic\n.subckt core\n")
    assert core_netlist(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench tuning\n.subckt core\n")
    assert core_netlist(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(RunError):
        core_netlist(tmp_path)
