#!/usr/bin/env python3
"""Merge the fingers of each extracted transistor."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
SIZE = re.compile(r"^([-+0-9.eE]+)([munpf]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def value(text, where):
    match = SIZE.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(words, where):
    if len(words) < 6:
        raise MergeError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{where}: '{word}' is not a parameter")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{where}: transistor {name} has no {key}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "parameters": parameters, "where": where}


def oriented(device, drain):
    """Drain and source areas and perimeters with the drain on the given net."""
    parameters = device["parameters"]
    swap = device["drain"] != drain
    pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    result = {}
    for key in pairs:
        source_key = pairs[key] if swap else key
        result[key] = value(parameters.get(source_key, "0"), device["where"])
    return result


def merge(devices):
    first = devices[0]
    parameters = dict(first["parameters"])
    width = sum(value(device["parameters"]["w"], device["where"]) for device in devices)
    fingers = sum(int(device["parameters"].get("ng", "1")) for device in devices)
    totals = {key: 0.0 for key in ("ad", "as", "pd", "ps")}
    for device in devices:
        for key, amount in oriented(device, first["drain"]).items():
            totals[key] += amount
    parameters["w"] = f"{width * 1e6:.6g}u"
    parameters["ng"] = str(fingers)
    for key in ("ad", "as"):
        parameters[key] = f"{totals[key] * 1e12:.6g}p"
    for key in ("pd", "ps"):
        parameters[key] = f"{totals[key] * 1e6:.6g}u"
    words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    words += [f"{key}={text}" for key, text in parameters.items()]
    return " ".join(words)


def merge_netlist(text):
    lines = text.splitlines()
    groups = {}
    order = []

    # Group transistors that share gate, bulk, length and both channel nets
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and words[5] in MOS_MODELS:
            device = parse_mos(words, f"line {number}")
            key = (device["model"], device["gate"], device["bulk"],
                   value(device["parameters"]["l"], device["where"]),
                   frozenset((device["drain"], device["source"])))
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(device)
        else:
            order.append(("line", line))

    if not groups:
        raise MergeError("the netlist holds no transistor")
    if not any(line.split() and line.split()[0].lower() == ".subckt" for kind, line in order if kind == "line"):
        raise MergeError("the netlist holds no subcircuit")

    merged = [merge(groups[item]) if kind == "group" else item for kind, item in order]
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source", help="netlist written by the extraction")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source, encoding="ascii") as handle:
            text = handle.read()
        merged, before, after = merge_netlist(text)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w", encoding="ascii") as handle:
        handle.write(merged)
    print(f"merge_fingers: {before} transistors merged into {after}, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
