"""Write the tone run's configuration and decks for signoff sim.

The configuration copies the channel's cells, spice options and the corners
tt and ss_cold from signoff/audiodac.toml and its limits, and holds one bench
for each integration setting. Each bench's deck is benches/tone.sp with its
options line replaced by the setting. It holds no rows, so signoff judges
nothing here. It prints the names of the benches, for signoff sim.

usage: tone_config.py OUT_FOLDER [SETTING ...]
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import crossings  # noqa: E402

DECK = pathlib.Path("benches/tone.sp")
OPTIONS_LINE = ".options method=trap reltol=1e-4 xtrtol=7 rshunt=1e12"
CORNERS = ("tt", "ss_cold")

# Trapezoidal integration at the ngspice default trtol of 7, which XSPICE
# would otherwise cut to 1. The channel bench's setting before its clock was
# pinned (a trtol of 14) is kept as a reference for the false charge it puts on
# each transition.
SETTINGS = {
    "coarse": "method=trap reltol=1e-4 xtrtol=7 rshunt=1e12",
    "fine": "method=trap reltol=1e-5 xtrtol=7 rshunt=1e12",
    "finer": "method=trap reltol=1e-6 xtrtol=7 rshunt=1e12",
    "channel": "method=trap reltol=1e-3 xtrtol=14 rshunt=1e12",
}
DEFAULT = ("coarse", "fine")
MINUTES = 240


def deck(setting):
    text = DECK.read_text()
    if text.count(OPTIONS_LINE) != 1:
        raise SystemExit(f"{DECK} does not hold the line {OPTIONS_LINE!r} once")
    return text.replace(OPTIONS_LINE, ".options " + SETTINGS[setting])


def configuration(project, limits, decks):
    parts = [crossings.table("", {"kind": "models", "kit": limits["kit"]}).strip()]
    parts.append(crossings.table("[models]", limits["models"]))
    for corner in limits["corner"]:
        if corner["name"] in CORNERS:
            parts.append(crossings.table("[[corner]]", corner))
    if "vars" in project:
        parts.append(crossings.table("[vars]", project["vars"]))
    parts.append(crossings.table("[library]", project["library"]))
    for cell in project.get("cell", []):
        parts.append(crossings.table("[[cell]]", cell))
    if "spice" in project:
        parts.append(crossings.table("[spice]", project["spice"]))
    for name, path in decks.items():
        parts.append(crossings.table("[[bench]]", {"name": name, "deck": str(path), "minutes": MINUTES}))
    return "\n\n".join(parts) + "\n"


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    folder = pathlib.Path(argv[1])
    settings = argv[2:] or list(DEFAULT)
    unknown = [name for name in settings if name not in SETTINGS]
    if unknown:
        sys.exit(f"unknown settings {', '.join(unknown)}; known: {', '.join(SETTINGS)}")
    folder.mkdir(parents=True, exist_ok=True)
    decks = {}
    for setting in settings:
        path = folder / f"tone_{setting}.sp"
        path.write_text(deck(setting))
        decks[f"tone_{setting}"] = path
    project = crossings.load("signoff/audiodac.toml")
    limits = crossings.load(project["include"])
    with open(folder / "tone.toml", "w") as handle:
        handle.write("# written by tools/tone_config.py, not committed\n\n")
        handle.write(configuration(project, limits, decks))
    print(" ".join(decks))


if __name__ == "__main__":
    main(sys.argv)
