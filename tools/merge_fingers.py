#!/usr/bin/env python3
"""Write Magic's extracted core with the fingers of each device merged into one instance.

A finger is one MOS instance of Magic's netlist. Fingers that share the model, length, gate,
bulk and the pair of drain and source nets (in either order) are one device of the schematic,
so they become one instance of the summed width, finger count and junction areas and
perimeters. An instance whose four terminals sit on one net is a shorted dummy and is dropped.
Every other line, the capacitances among them, is written as it came.
"""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def parse_mos(line):
    """Name, terminals (d, g, s, b), model and parameters of one MOS instance line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"garbled parameter '{word}' in: {line}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    for key in SUMMED + ("l", "ng"):
        if key in parameters:
            spice_number(parameters[key])
    return words[0], tuple(words[1:5]), words[5], parameters


def device_key(terminals, model, parameters):
    drain, gate, source, bulk = terminals
    fixed = tuple(sorted((key, value) for key, value in parameters.items()
                         if key not in SUMMED + ("ng",)))
    return model, gate, bulk, frozenset((drain, source)), fixed


def merge(fingers):
    """One instance line from fingers of one device, oriented as the first."""
    name, terminals, model, parameters = fingers[0]
    drain = terminals[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    count = 0
    for _, finger_terminals, _, finger in fingers:
        swapped = finger_terminals[0] != drain
        for key in SUMMED:
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            if source_key in finger:
                totals[key] += spice_number(finger[source_key])
        count += round(spice_number(finger.get("ng", "1")))
    words = [name, *terminals, model]
    for key, value in parameters.items():
        if key in SUMMED:
            words.append(f"{key}={totals[key]:.6g}")
        elif key != "ng":
            words.append(f"{key}={value}")
    words.append(f"ng={count}")
    return " ".join(words)


def merge_netlist(text):
    """The netlist text with its fingers merged, and the counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    devices = {}
    order = []
    out = []
    before = dropped = 0
    for line in lines:
        if line[:1] not in ("X", "x", "M", "m"):
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        before += 1
        _, terminals, model, parameters = mos
        if len(set(terminals)) == 1:
            dropped += 1
            continue
        key = device_key(terminals, model, parameters)
        if key not in devices:
            devices[key] = []
            order.append(key)
            out.append(key)
        devices[key].append(mos)
    merged = [merge(devices[item]) if isinstance(item, tuple) else item for item in out]
    return "\n".join(merged) + "\n", before, dropped, len(order)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    text, before, dropped, after = merge_netlist(arguments.extracted.read_text())
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(
        f"* written by tools/merge_fingers.py from {arguments.extracted.name}\n" + text)
    print(f"merge_fingers: {before} MOS instances, {dropped} shorted dummies dropped, {after} written")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
