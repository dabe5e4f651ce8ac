"""Group the in-band noise of a .noise run by block.

Reads the integrated-noise plot that the noise bench writes with
`print all > FILE` and prints the rms contribution of each block in uVrms.
The groups' squares must add up to onoise_total within 1 %, otherwise a term
was lost or counted twice and the run fails.
"""
import re
import sys

GROUPS = (
    ("oa1", ".xoa1."),
    ("oa2", ".xoa2."),
    ("oa3", ".xoa3."),
    ("switch", ".xsw."),
    ("bias", ".xbias."),
    ("clamp", ".xclamp."),
)

# device totals of the kit's MOS and rppd models are printed unscaled, so only
# their named parts count
DEVICE_TOTAL = re.compile(r"n(sg13_hv_[np]mos|sg13_lv_[np]mos|r1)")


def group_of(name):
    if ".xres." in name:
        return "resistor flicker" if "1/f" in name else "resistor thermal"
    for group, mark in GROUPS:
        if mark in name:
            return group
    return "other"


def contributions(lines, copy):
    prefix = "onoise_total_n." + copy + "."
    total = None
    squares = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        if " = " not in line:
            raise ValueError("unparsed line: " + line)
        name, value = line.rsplit(" = ", 1)
        value = float(value)
        if name == "onoise_total":
            total = value
            continue
        if not name.startswith(prefix):
            continue
        if DEVICE_TOTAL.fullmatch(name.split(".")[-1]):
            continue
        group = group_of(name)
        squares[group] = squares.get(group, 0.0) + value * value
    if total is None:
        raise ValueError("no onoise_total in the file")
    if not squares:
        raise ValueError("no contribution of copy " + copy)
    summed = sum(squares.values()) ** 0.5
    if abs(summed - total) > 0.01 * total:
        raise ValueError(f"contributions add up to {summed:.4g} V, total is {total:.4g} V")
    return total, {group: square ** 0.5 for group, square in squares.items()}


def main(path, copy):
    with open(path) as source:
        total, groups = contributions(source, copy)
    for group, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{group:18s} {value * 1e6:8.2f} uVrms")
    print(f"{'total':18s} {total * 1e6:8.2f} uVrms")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: noise_contributions.py FILE COPY")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"noise_contributions: {error}")
