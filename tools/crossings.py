"""Write the corner-crossing configuration for signoff sim.

The crossings are the corners that the specification's ranges allow beyond the
signed-off ones: slow and cold, fast and hot at low supply, and passives
against transistors. The configuration copies the channel's cells, spice
options and benches from signoff/audiodac.toml, adds the block benches, and
holds every binding row whose bench runs here at each crossing. It prints the
names of the benches, for signoff sim.

usage: crossings.py OUT.toml
"""
import sys
import tomllib

CROSSINGS = (
    # name, process, vdd, temp, passives, vdd_logic
    ("slow_cold", "ss", 3.0, -25, "wcs", 1.08),
    ("fast_hot_low", "ff", 3.0, 125, "bcs", 1.08),
    ("slow_fast_passives", "ss", 3.0, 125, "bcs", 1.08),
    ("fast_slow_passives", "ff", 3.6, -25, "wcs", 1.32),
)

BLOCK_BENCHES = (
    "level_shifter",
    "dac_switch",
    "clamp",
    "opamp_noise",
    "opamp_drive",
    "opamp_gain",
    "bias_startup",
)


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines)


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration(project, limits):
    parts = [table("", {"kind": "models", "kit": limits["kit"]}).strip()]
    parts.append(table("[models]", limits["models"]))

    for name, process, vdd, temp, passives, vdd_logic in CROSSINGS:
        parts.append(table("[[corner]]", {
            "name": name, "process": process, "vdd": vdd, "temp": temp,
            "res": passives, "cap": passives, "hbt": passives,
            "params": {"vdd_logic": vdd_logic},
        }))

    if "vars" in project:
        parts.append(table("[vars]", project["vars"]))
    parts.append(table("[library]", project["library"]))
    for cell in project.get("cell", []):
        parts.append(table("[[cell]]", cell))
    if "spice" in project:
        parts.append(table("[spice]", project["spice"]))

    benches = list(project["bench"])
    known = {bench["name"] for bench in benches}
    for name in BLOCK_BENCHES:
        if name not in known:
            benches.append({"name": name, "deck": f"benches/blocks/{name}.sp"})
    for bench in benches:
        parts.append(table("[[bench]]", bench))

    # binding rows of the benches run here, judged at every crossing
    names = {bench["name"] for bench in benches}
    for row in limits.get("spec", []) + project.get("spec", []):
        if row.get("stretch") or row["figure"].split(".")[0] not in names:
            continue
        if "samples" in row:
            continue
        kept = {key: entry for key, entry in row.items()
                if key not in ("corners", "reason", "at")}
        parts.append(table("[[spec]]", kept))

    return "\n\n".join(parts) + "\n", [bench["name"] for bench in benches]


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    project = load("signoff/audiodac.toml")
    limits = load(project["include"])
    text, benches = configuration(project, limits)
    with open(argv[1], "w") as handle:
        handle.write("# written by tools/crossings.py, not committed\n\n")
        handle.write(text)
    print(" ".join(benches))


if __name__ == "__main__":
    main(sys.argv)
