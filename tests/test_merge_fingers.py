# ------------------------------------------------------------------------------
# test_merge_fingers.py    Known-answer tests of the finger merge of the core
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers                                # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"


def lines_of(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith(("X", "C"))}


def values_of(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_three_fingers_become_one_device():
    merged, before, after = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (6, 4)
    lines = lines_of(merged)
    assert "X2" not in lines and "X3" not in lines
    words = lines["X0"].split()
    assert words[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = values_of(lines["X0"])
    assert values["m"] == "3" and values["mult"] == "3"
    assert (values["w"], values["l"]) == ("2", "0.5")
    # A carries 0.29 + 0.2 (X2's source) + 0.2, B 0.2 + 0.2 (X2's drain) + 0.35
    assert float(values["ad"]) == pytest.approx(0.69 / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx(0.75 / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx(5.38 / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx(5.8 / 3, rel=1e-5)


def test_other_gate_width_or_kind_stays_apart():
    merged, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    lines = lines_of(merged)
    for name in ("X4", "X5", "X7"):
        assert "m" not in values_of(lines[name]), name
    source = lines_of((CASES / "fingers.spice").read_text())
    assert lines["C1"] == source["C1"] and lines["X6"] == source["X6"]


def test_order_is_kept():
    merged, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    names = [line.split()[0] for line in merged.split("\n") if line.startswith(("X", "C"))]
    assert names == ["X0", "C1", "X4", "X5", "X6", "X7"]


def test_drain_on_source_shares_its_area():
    text = (".subckt d A G VSS\n"
            "X0 A G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15\n"
            "X1 A G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=2 w=1 l=0.15\n.ends d")
    merged, _, after = merge_fingers.merge(text)
    values = values_of(lines_of(merged)["X0"])
    assert after == 1 and values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(0.2) and float(values["as"]) == pytest.approx(0.2)


def test_garbled_and_merged_lines_fail():
    with pytest.raises(merge_fingers.NetlistError, match="no number for w"):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text())
    with pytest.raises(merge_fingers.NetlistError, match="already merged"):
        merge_fingers.merge(".subckt c A\nX0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2\n.ends")
    with pytest.raises(merge_fingers.NetlistError, match="four nodes"):
        merge_fingers.merge(".subckt c A\nX0 A G B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends")


def test_command_fails_on_missing_or_empty_input(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "merge_fingers" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt c A\nC1 A 0 1f\n.ends c\n")
    none = subprocess.run([sys.executable, script, empty, tmp_path / "out.spice"], capture_output=True, text=True)
    assert none.returncode != 0 and "no MOSFET" in none.stderr
    target = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, script, CASES / "fingers.spice", target], capture_output=True, text=True)
    assert done.returncode == 0 and target.read_text().startswith("* written by layout/merge_fingers.py")
