#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  the core's extracted netlist with parallel fingers merged
# ==============================================================================
# Magic writes every gate finger of a drawn transistor as a device of its own,
# so the extracted core holds some 330 MOSFETs against about 170 distinct
# ones, and ngspice spends most of a transient evaluating them. This script
# writes the same netlist with the fingers of each transistor (same model,
# w, l, gate, bulk and the same two diffusion nets, in either order) as one
# device:
#
#   m    = k   ngspice's instance multiplier, so currents and charges are the
#              sum of the k fingers;
#   mult = k   the kit's mismatch scale, sqrt(l*w*mult), so the threshold
#              shift drawn for the device has the spread of the mean of k
#              independent fingers;
#   ad, as, pd, ps  the mean per finger of the diffusion on each net, so the
#              junctions add up to the drawn ones.
#
# Every other line (capacitors, resistors, the MIM units, lone devices) is
# written unchanged, in its place. The result is the project's extraction of
# the core that the prescaler configuration names; signoff compares it with
# the schematic and with Magic's capacitance before it is simulated.

import argparse
import re
import sys
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """The netlist can't be read as Magic's flat extraction."""


def device(line, number):
    """(name, [d, g, s, b], model, {key: value}) of a MOSFET line, or None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models or not FET.match(words[models[0]]):
        return None
    index = models[0]
    if index != 5:
        raise NetlistError(f"line {number}: a MOSFET needs four nodes before its model: {line.strip()}")
    values = {}
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: '{word}' is not key=value: {line.strip()}")
        values[key.lower()] = value
    if "m" in values or "mult" in values:
        raise NetlistError(f"line {number}: the netlist is already merged: {line.strip()}")
    for key in ("w", "l", *DIFFUSION):
        try:
            float(values[key])
        except (KeyError, ValueError):
            raise NetlistError(f"line {number}: no number for {key}: {line.strip()}") from None
    return words[0], words[1:5], words[index], values


def merge(text):
    """The netlist text with the fingers of each transistor merged, and the
    number of MOSFET lines before and after."""
    lines = text.split("\n")
    groups, order, out = {}, [], []
    before = 0
    for number, line in enumerate(lines, 1):
        found = device(line, number)
        if found is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, values = found
        key = (model, values["w"], values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "values": values, "count": 0, "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + float(values[area])
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + float(values[perimeter])

    def written(key):
        group = groups[key]
        drain, gate, source, bulk = group["nodes"]
        count = group["count"]
        values = dict(group["values"])
        # A finger whose drain and source are one net puts both areas on it.
        share = 2 if drain == source else 1
        values["ad"] = f"{group['area'][drain] / count / share:.6g}"
        values["pd"] = f"{group['perimeter'][drain] / count / share:.6g}"
        values["as"] = f"{group['area'][source] / count / share:.6g}"
        values["ps"] = f"{group['perimeter'][source] / count / share:.6g}"
        if count > 1:
            values["m"] = str(count)
            values["mult"] = str(count)
        words = [group["name"], drain, gate, source, bulk, group["model"]]
        words += [f"{key}={value}" for key, value in values.items()]
        return " ".join(words)

    result = [written(line) if isinstance(line, tuple) else line for line in out]
    return "\n".join(result), before, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="Magic's flat extraction of the core")
    parser.add_argument("target", type=Path, help="the netlist with merged fingers")
    arguments = parser.parse_args()
    try:
        text = arguments.source.read_text()
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    if not re.search(r"(?mi)^\.subckt\s", text) or not re.search(r"(?mi)^\.ends\b", text):
        sys.exit(f"merge_fingers: {arguments.source} holds no subcircuit")
    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.source}: {error}")
    if not before:
        sys.exit(f"merge_fingers: {arguments.source} holds no MOSFET")
    header = (f"* written by layout/merge_fingers.py from {arguments.source.name}: "
              f"{before} MOSFET fingers as {after} devices\n")
    arguments.target.write_text(header + merged)
    print(f"{arguments.target}: {before} MOSFET fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
