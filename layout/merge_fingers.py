#!/usr/bin/env python3
"""Writes the extracted array with each multi-finger MOS as one device, for the whole-circuit benches.

Magic extracts every finger of a PCell's transistor as a device of its own, so the four-finger
switch of each unit becomes four PSP instances and the array holds 394 where its schematic holds
195. The whole-circuit transient spends almost all of its time in the PSP devices, so the benches
run on a copy in which fingers in parallel (same model, length, gate and bulk, and the same two
channel nets in either order) are one device: the widths, junction areas and perimeters add up,
and ng counts the fingers, as the kit's model expects. A shorted dummy (drain, gate and source on
one net) is left out, as LVS leaves it out. Every net, resistor and capacitor stays as Magic wrote it.

The kit's PSP cards divide the outer fringe capacitance by ng (cfrw = 2e-16/ng for the nMOS,
1e-16/ng for the pMOS), so a device of N fingers carries 1/N of the fringe of N one-finger devices
of the same total width. Each merged device therefore gets the fringe that the merge took away, as
two capacitors from its gate to its source and to its drain, which restores its charge exactly:
the fringe charge is linear in the gate's voltage to each end.

    python3 layout/merge_fingers.py build/extracted/ldo_array.spice build/extracted/ldo_array_merged.spice

It fails on a line it cannot read, and on a netlist with no transistor.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Outer fringe for 1 um of finger width at ng=1 (cfrw) and the charge width offset (dwq), from the
# sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp cards of the kit's sg13g2_moslv_parm.lib
FRINGE = {"sg13_lv_nmos": (2e-16, -1e-8), "sg13_lv_pmos": (1e-16, 1.5e-8)}
SUMMED = ("w", "ad", "as", "pd", "ps")
WRITTEN_UNIT = {"w": "u", "pd": "u", "ps": "u", "ad": "p", "as": "p"}
SCALE = {"": 1.0, "p": 1e-12, "u": 1e-6, "n": 1e-9, "m": 1e-3}
NUMBER = re.compile(r"^(-?[0-9.]+(?:e[-+]?[0-9]+)?)([pumn]?)$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def write_value(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def lost_fringe(model, widths):
    """Fringe capacitance at each end that N one-finger devices have and one of ng=N lacks."""
    per_micron, offset = FRINGE[model]
    count, total = len(widths), sum(widths)
    separate = per_micron * sum(width + offset for width in widths) / 1e-6
    merged = count * (per_micron / count) * (total / count + offset) / 1e-6
    return separate - merged


def merge(lines):
    kept, groups, order, dummies = [], {}, [], 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        parameters = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"unreadable device line: {line}")
            name, text = word.split("=", 1)
            parameters[name] = text
        if any(name not in parameters for name in SUMMED + ("l",)) or "ng" in parameters or "m" in parameters:
            raise ValueError(f"device line without w, l, ad, as, pd, ps or with ng or m: {line}")
        if drain == gate == source:
            dummies += 1
            continue
        channel = tuple(sorted((drain, source)))
        key = (model, parameters["l"], gate, bulk, channel, parameters.get("pre_layout", ""))
        if key not in groups:
            groups[key] = []
            order.append((key, len(kept)))
            kept.append(None)
        groups[key].append((words[0], drain, source, parameters))
    if not groups:
        raise ValueError("no transistor in the netlist")
    for key, place in order:
        fingers = groups[key]
        name, drain, source, first = fingers[0]
        model, length, gate, bulk = key[:4]
        sums = {field: 0.0 for field in SUMMED}
        for _, finger_drain, _, parameters in fingers:
            # A finger drawn the other way round has its drain on the first finger's source net.
            same = finger_drain == drain
            sums["w"] += value(parameters["w"])
            sums["ad"] += value(parameters["ad" if same else "as"])
            sums["as"] += value(parameters["as" if same else "ad"])
            sums["pd"] += value(parameters["pd" if same else "ps"])
            sums["ps"] += value(parameters["ps" if same else "pd"])
        words = [name, drain, gate, source, bulk, model]
        words += [f"{field}={write_value(sums[field], WRITTEN_UNIT[field])}" for field in SUMMED]
        words += [f"l={length}", f"ng={len(fingers)}"]
        if "pre_layout" in first:
            words.append(f"pre_layout={first['pre_layout']}")
        kept[place] = " ".join(words)
        if len(fingers) > 1:
            fringe = lost_fringe(model, [value(parameters["w"]) for *_, parameters in fingers])
            kept[place] += (f"\nC{name}_fringe_source {gate} {source} {fringe:.6g}"
                            f"\nC{name}_fringe_drain {gate} {drain} {fringe:.6g}")
    return kept, sum(len(fingers) for fingers in groups.values()) + dummies, len(groups), dummies


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines = source.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise ValueError("continuation lines are not read")
        merged, before, after, dummies = merge(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    dropped = f", {dummies} shorted dummies left out" if dummies else ""
    header = [f"* Generated by layout/merge_fingers.py from {source}: {before} extracted transistors "
              f"written as {after} multi-finger devices with the fringe capacitance that the merge takes "
              f"from them{dropped}. Do not edit."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + merged) + "\n")
    print(f"wrote {target}: {before} transistors as {after}{dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
