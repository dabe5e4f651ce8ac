import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

ROUNDS = 3
RUNS = 4
# gds layers that mark a drawn device
ACTIV, GATPOLY, POLYRES, MIM = (1, 0), (5, 0), (128, 0), (36, 0)


def expected():
    """Transistor fingers, resistors and capacitors of dac_switch in its netlist."""
    instances = netlist.read(ROOT / "circuits" / "dac_switch.sp")["dac_switch"]["instances"]
    fingers = sum(int(i["params"].get("ng", "1")) for i in instances if "mos" in i["model"])
    resistors = sum(i["model"] == "rppd" for i in instances)
    capacitors = sum(i["model"] == "cap_cmim" for i in instances)
    return fingers, resistors, capacitors


def drawn(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # each finger is one piece of gate poly over active
    return (region(ACTIV) & region(GATPOLY)).count(), region(POLYRES).count(), region(MIM).count()


def test_simultaneous_runs_each_draw_every_device(tmp_path):
    """Four KLayout runs of the switch at once, each with its own TMPDIR as the Makefile gives it."""
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on the path"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    want = expected()
    assert want[0] > 0
    misses = []
    for round_number in range(ROUNDS):
        runs = []
        for run_number in range(RUNS):
            folder = tmp_path / f"round{round_number}_run{run_number}"
            (folder / "tmp").mkdir(parents=True)
            gds = folder / "dac_switch.gds"
            log = open(folder / "klayout.log", "w")
            process = subprocess.Popen([klayout, "-zz", "-r", "layout/dac_switch.py", "-rd", f"out={gds}"],
                                       cwd=ROOT, env=dict(environment, TMPDIR=str(folder / "tmp")),
                                       stdout=log, stderr=subprocess.STDOUT)
            runs.append((folder, gds, log, process))
        for folder, gds, log, process in runs:
            code = process.wait()
            log.close()
            if code != 0:
                misses.append(f"{folder.name}: exit {code}: {(folder / 'klayout.log').read_text()[-400:]}")
            elif not gds.exists():
                misses.append(f"{folder.name}: no GDS written")
            elif drawn(gds) != want:
                misses.append(f"{folder.name}: fingers, resistors, capacitors {drawn(gds)}, netlist {want}")
    assert not misses, "\n".join(misses)
