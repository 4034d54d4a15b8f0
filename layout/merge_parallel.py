#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPS = ("cap_cmim",)
JUNCTIONS = (("ad", "as"), ("pd", "ps"))


class MergeError(Exception):
    pass


def parameters(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"not a parameter: {word!r}")
        key, value = word.split("=", 1)
        found[key.lower()] = value
    return found


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if match[2] not in scale:
        raise MergeError(f"unknown scale in {text!r}")
    return float(match[1]) * scale[match[2]]


def merge(text):
    """Netlist text with parallel devices of one model, size and nets merged into one with m.

    Source and drain are interchangeable, so each MOS keeps its junction areas and perimeters
    with the net they sit on, and the merged device carries their mean on each net. Every
    capacitor line and every other line is kept as it is.
    """
    kept, groups, order = [], defaultdict(list), []
    subcircuits = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if not words[0].upper().startswith("X"):
            kept.append(line)
            continue
        model = next((word for word in words[1:] if word in MOS + CAPS), None)
        if model is None:
            raise MergeError(f"unknown device: {line}")
        place = words.index(model)
        nets, values = words[1:place], parameters(words[place + 1:])
        if "m" in values and values["m"] != "1":
            raise MergeError(f"device already multiplied: {line}")
        if model in MOS:
            if len(nets) != 4:
                raise MergeError(f"a MOS needs four nets: {line}")
            drain, gate, source, bulk = nets
            pair = tuple(sorted((drain, source)))
            key = (model, gate, bulk, pair, values.get("w"), values.get("l"), values.get("pre_layout"))
            junctions = {}
            for names in JUNCTIONS:
                on_drain, on_source = (number(values.get(name, "0")) for name in names)
                first, second = (on_drain, on_source) if drain == pair[0] else (on_source, on_drain)
                junctions[names] = (first, second)
            item = junctions
        else:
            if len(nets) != 2:
                raise MergeError(f"a capacitor needs two nets: {line}")
            key = (model, tuple(nets), values.get("w"), values.get("l"))
            item = None
        if key not in groups:
            order.append(key)
        groups[key].append(item)
    if subcircuits != 1:
        raise MergeError(f"expected one subcircuit, found {subcircuits}")

    devices = []
    for index, key in enumerate(order):
        items = groups[key]
        count = len(items)
        if key[0] in MOS:
            model, gate, bulk, (first, second), width, length, pre = key
            words = [f"XM{index}", first, gate, second, bulk, model]
            for drain_name, source_name in JUNCTIONS:
                on_first = sum(item[(drain_name, source_name)][0] for item in items) / count
                on_second = sum(item[(drain_name, source_name)][1] for item in items) / count
                words += [f"{drain_name}={on_first:.6g}", f"{source_name}={on_second:.6g}"]
            words += [f"w={width}", f"l={length}"] + ([f"pre_layout={pre}"] if pre is not None else [])
        else:
            model, (top, bottom), width, length = key
            words = [f"XC{index}", top, bottom, model, f"w={width}", f"l={length}"]
        devices.append(" ".join(words + [f"m={count}"]))

    ends = next((i for i, line in enumerate(kept) if line.split()[:1] and line.split()[0].lower() == ".ends"), None)
    if ends is None:
        raise MergeError("no .ends")
    return "\n".join(kept[:ends] + devices + kept[ends:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as source:
            text = merge(source.read())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_parallel: {error}")
    with open(arguments.output, "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
