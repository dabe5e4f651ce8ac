"""Merge the fingers of an extracted netlist back into multi-finger devices.

Magic writes one device for each finger of a kit MOS PCell, so the drawn core
has several times the schematic's device count and simulates that much
slower. Fingers of one model, gate, bulk and length between the same two
diffusion nets are one device of the schematic: they are written as one
instance with the summed width, ng set to the finger count, and the summed
junction areas and perimeters. Every other line, the wiring capacitors
among them, is kept as it is.

usage: merge_fingers.py IN.spice OUT.spice
"""
import sys

from netlist import NetlistError, joined, number

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def mos(line):
    # X<name> d g s b model key=value ...
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"bad parameter {field!r} in: {line}")
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"device without w or l: {line}")
    if "m" in params or "ng" in params:
        raise NetlistError(f"device already multiplied: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    kept, groups, order = [], {}, []
    for line in lines:
        if not line.strip() or line[0] in "*.":
            kept.append(("line", line))
            continue
        device = mos(line) if line[0] in "xX" else None
        if device is None:
            kept.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = device
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("l",)))
        key = (model, gate, bulk, number(params["l"]), frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "l": params["l"], "fixed": fixed, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            kept.append(("device", key))
        group = groups[key]
        flipped = drain != group["nets"][0]
        group["count"] += 1
        for item in SUMMED:
            if item in params:
                target = SWAPPED.get(item, item) if flipped else item
                group["sums"][target] += number(params[item])

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        fields = [group["name"], *group["nets"], group["model"]]
        fields.append(f"w={group['sums']['w']:.6g}")
        fields.append(f"l={group['l']}")
        fields.append(f"ng={group['count']}")
        for name in SUMMED[1:]:
            if group["sums"][name]:
                fields.append(f"{name}={group['sums'][name]:.6g}")
        fields += [f"{key}={value}" for key, value in group["fixed"]]
        out.append(" ".join(fields) + "\n")
    return out, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = joined(handle.readlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no .subckt")
    out, devices = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its fingers merged by tools/merge_fingers.py\n")
        handle.writelines(out)
    fingers = sum(1 for line in lines if line[:1] in "xX" and mos(line))
    print(f"{argv[1]}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
