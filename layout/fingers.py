#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist back into one multi-finger device each."""

import argparse
import re
import sys
from pathlib import Path

# Magic writes each gate of a multi-finger device as a device of its own. ngspice evaluates
# every one, which made the whole-circuit benches four times slower than the schematic.
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parse_device(line):
    """Name, nets, model and parameters of one X line; None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    words = [word for word in fields[1:] if "=" not in word]
    params = {}
    for word in fields[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = float(value)
            except ValueError as error:
                raise NetlistError(f"unreadable parameter {word!r} in {line!r}") from error
    if len(words) < 2:
        raise NetlistError(f"device line without nets: {line!r}")
    return fields[0], words[:-1], words[-1], params


def merge(lines):
    """Lines of a netlist with parallel MOS fingers merged; every other line is kept as it is.

    Fingers merge when model, gate, body and length agree and their drain and source are the
    same two nets in either order. Width, junction areas and perimeters add; nf counts fingers.
    """
    groups = {}
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None or not MOS.match(device[2]):
            out.append(line)
            continue
        name, nets, model, params = device
        if len(nets) != 4:
            raise NetlistError(f"MOS {name} has {len(nets)} nets")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"MOS {name} has no {key}")
        drain, gate, source, body = nets
        key = (model, gate, body, frozenset((drain, source)), round(params["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": dict(params),
                           "nf": params.get("nf", 1)}
            out.append(key)
            continue
        group = groups[key]
        swapped = drain != group["nets"][0]
        merged = group["params"]
        merged["w"] += params["w"]
        for area in ("ad", "as", "pd", "ps"):
            if area in params:
                target = AREAS[area] if swapped else area
                merged[target] = merged.get(target, 0.0) + params[area]
        group["nf"] += params.get("nf", 1)

    def text(key):
        group = groups[key]
        params = dict(group["params"])
        params["nf"] = group["nf"]
        words = " ".join(f"{k}={v:.6g}" for k, v in params.items())
        return f"{group['name']} {' '.join(group['nets'])} {group['model']} {words}"

    return [text(line) if isinstance(line, tuple) else line for line in out]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args()
    source = Path(args.netlist)
    if not source.is_file():
        sys.exit(f"no netlist {source}")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    merged = merge(lines)
    Path(args.out).write_text("\n".join(["* Written by layout/fingers.py from " + source.name] + merged) + "\n")


if __name__ == "__main__":
    main()
