#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each."""
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or "fet" not in line:
            out.append(line)
            continue
        nets = fields[1:5]
        model = fields[5]
        params = dict(field.split("=", 1) for field in fields[6:])
        if set(params) - set(SUMMED) - {"l"}:
            raise SystemExit(f"merge_fingers: unexpected parameter in: {line.strip()}")
        drain, gate, source, body = nets
        key = (tuple(sorted((drain, source))), gate, body, model, params["l"])
        if key in groups:
            total = groups[key][1]
            for name in SUMMED:
                total[name] += float(params[name])
        else:
            groups[key] = ((drain, gate, source, body), {name: float(params[name]) for name in SUMMED})
            out.append(key)
    merged = []
    for index, item in enumerate(out):
        if isinstance(item, tuple):
            nets, total = groups[item]
            sizes = " ".join(f"{name}={total[name]:.6g}" for name in SUMMED)
            merged.append(f"XM{index} {' '.join(nets)} {item[3]} {sizes} l={item[4]}\n")
        else:
            merged.append(item)
    return merged


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(re.match(r"\s*\.subckt\s", line, re.I) for line in lines):
        raise SystemExit(f"merge_fingers: no subcircuit in {source}")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {source} with parallel fingers merged by scripts/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"{sum(1 for line in lines if 'fet' in line)} MOS fingers into {sum(1 for line in merged if 'fet' in line)} devices")
