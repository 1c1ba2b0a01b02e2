"""Merge the parallel MOS fingers of an extracted netlist into one instance each."""

import re
import sys
from collections import OrderedDict

AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Every MOS line with the same nodes, model and sizes becomes one line with m=N.

    Magic gives each finger's diffusion to one device of the group, so the areas and
    perimeters are summed over the group and shared out again per instance.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "mos" not in line:
            out.append(line)
            continue
        nodes, model = fields[1:5], fields[5]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "m" in params:
            raise ValueError(f"already multiplied: {line.strip()}")
        key = (tuple(nodes), model, tuple(sorted((k, v) for k, v in params.items() if k not in AREAS)))
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0, "areas": dict.fromkeys(AREAS, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in AREAS:
            group["areas"][name] += number(params.get(name, "0"))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        nodes, model, params = item
        group = groups[item]
        count = group["count"]
        shared = " ".join(f"{name}={group['areas'][name] / count:.6g}" for name in AREAS)
        rest = " ".join(f"{k}={v}" for k, v in params)
        text.append(f"{group['name']} {' '.join(nodes)} {model} {shared} {rest} m={count}")
    return text


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not handled")
    with open(target, "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")
