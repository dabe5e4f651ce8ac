"""Loop gain of each op-amp inside the running filter, cut in the netlist that signoff gives.

The netlist is either the schematic (filter_core with opamp instances) or the
flat extraction (kit devices and capacitors, nets named as in the schematic).
Each op-amp's inverting-input gate on x1, x2 or x3 is moved to a probe node,
and a Middlebrook double injection sits between the probe and the net.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_time  # noqa: E402
from netlist import NetlistError, logical_lines, read_subckts, split_element  # noqa: E402

TOP = "filter_core"
CUT = "filter_core_cut"
OPAMP = "opamp"
OPAMP_INPUT = "inn"
LOOPS = (("oa1", "x1"), ("oa2", "x2"), ("oa3", "x3"))
PROBE = "cut_"
SWITCH = "dac_switch"
FLOP_NETS = ("m1", "d")
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos")
SWEEP = "ac dec 40 100k 100meg"
FIGURES = [f"pm_{name}_deg" for name, _ in LOOPS] + [f"ugf_{name}_mhz" for name, _ in LOOPS]


def cut_netlist(text):
    """The netlist with a copy of filter_core, cut at each op-amp input, as filter_core_cut.

    filter_core_cut has filter_core's ports, then the probe nodes cut_x1, cut_x2 and
    cut_x3 (op-amp side) and x3, which is inside filter_core otherwise. Also returns
    the gates cut on each net and the retiming flop's nets inside the core, where found.
    """
    subckts, _ = read_subckts(logical_lines(text))
    if TOP not in subckts:
        raise NetlistError(f"no .subckt {TOP}")
    ports, body = subckts[TOP]
    opamp_input = None
    if OPAMP in subckts:
        if OPAMP_INPUT not in subckts[OPAMP][0]:
            raise NetlistError(f".subckt {OPAMP} has no port {OPAMP_INPUT}")
        opamp_input = subckts[OPAMP][0].index(OPAMP_INPUT)
    switches = []
    switch_nets = set()
    if SWITCH in subckts:
        for _, line in subckts[SWITCH][1]:
            if not line.startswith("."):
                switch_nets.update(split_element(0, line)[1])
    probe = {net: PROBE + net for _, net in LOOPS}
    cuts = {net: 0 for _, net in LOOPS}
    nets = set(ports)
    out = []
    for number, line in body:
        if line.startswith("."):
            raise NetlistError(f"line {number}: {line.split()[0]} inside .subckt {TOP}")
        name, nodes, model, parameters = split_element(number, line)
        nets.update(nodes)
        if model == SWITCH:
            switches.append(name)
        gate = None
        if model == OPAMP and opamp_input is not None:
            if len(nodes) != len(subckts[OPAMP][0]):
                raise NetlistError(f"line {number}: {name} has {len(nodes)} nodes, {OPAMP} has {len(subckts[OPAMP][0])}")
            gate = opamp_input
        elif MOS_MODEL.fullmatch(model) or name[0] == "m":
            if len(nodes) != 4:
                raise NetlistError(f"line {number}: MOS {name} needs four nodes: {line!r}")
            gate = 1
        if gate is not None and nodes[gate] in cuts:
            cuts[nodes[gate]] += 1
            nodes = nodes[:gate] + [probe[nodes[gate]]] + nodes[gate + 1:]
        out.append(" ".join([name] + nodes + [model] + parameters))
    for net, count in cuts.items():
        if count == 0:
            raise NetlistError(f"no op-amp input gate on {net} in .subckt {TOP}")
    flop = [f"{switch}.{net}" for switch in switches for net in FLOP_NETS if net in switch_nets]
    flop += [f"xsw_{net}" for net in FLOP_NETS if f"xsw_{net}" in nets]
    taken = sorted(nets & set(probe.values()))
    if taken:
        raise NetlistError(f"probe net {taken[0]} already exists in .subckt {TOP}")

    cut_ports = ports + [probe[net] for _, net in LOOPS] + [net for _, net in LOOPS if net not in ports]
    copy = [f".subckt {CUT} " + " ".join(cut_ports)] + out + [f".ends {CUT}"]
    return text.rstrip("\n") + "\n\n" + "\n".join(copy) + "\n", cuts, flop


def nodesets(flop):
    """The running state's own levels as hints: the virtual grounds and v1 at VCM, out and v3 a volt away.

    The retiming flop holds the switch on the vrefp side only if the operating point
    search leaves it there, so its nets get the same state as a hint.
    """
    levels = {"x1": "vdd/2", "x2": "vdd/2", "x3": "vdd/2", "i1": "vdd/2", "i2": "vdd/2", "i3": "vdd/2",
              "v1": "vdd/2", "out": "vdd/2+1", "xcore.v3": "vdd/2-1"}
    levels.update({"xcore." + net: "vdd" for net in flop})
    return ".nodeset " + " ".join(f"v(xp.{net})={{{level}}}" for net, level in levels.items())


def injections():
    """Control lines: for each loop a voltage then a current injection, each in its own sweep."""
    lines = []
    for k, (_, net) in enumerate(LOOPS, start=1):
        voltage = 2 * k - 1
        lines += [f"alter @v.xp.vz{k}[acmag] = 1",
                  SWEEP,
                  f"let tv = -v(xp.{net})/v(xp.i{k})",
                  f"alter @v.xp.vz{k}[acmag] = 0",
                  f"alter @i.xp.iz{k}[acmag] = 1",
                  SWEEP,
                  f"let il = -i(v.xp.vz{k})",
                  f"let t{k} = (ac{voltage}.tv*(1 - il) - il)/(ac{voltage}.tv*il + 1 + il)",
                  f"alter @i.xp.iz{k}[acmag] = 0"]
    lines += [f"let t{k} = ac{2 * k}.t{k}" for k in range(1, len(LOOPS))]
    return "\n".join(lines)


def deck(header, netlist, flop):
    root = ROOT
    return f"""stability: loop gain of each op-amp inside the running filter, cut netlist
.include {header}
.include {netlist}
.include {root}/benches/board.sp

* the running filter with a probe on each op-amp input
.subckt probed_filter
xboard avdd dvdd vrefp vrefn vcm out board
vvss vss 0 0

* running state, switch held on the vrefp side
xstate data data_b clk clk_b en en_b clamp clamp_b running_state data_level=1

xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd vss bias
xcore data data_b clk clk_b en en_b en en_b en en_b
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 out avdd vss
+ i1 i2 i3 x3 {CUT}
xclamp clamp clamp_b out vcm x1 v1 x2 out avdd vss clamp

* probes, op-amp side first
vz1 i1 x1 dc 0 ac 0
iz1 vss x1 dc 0 ac 0
vz2 i2 x2 dc 0 ac 0
iz2 vss x2 dc 0 ac 0
vz3 i3 x3 dc 0 ac 0
iz3 vss x3 dc 0 ac 0
.ends probed_filter

xp probed_filter

{nodesets(flop)}
.control
set num_threads=1
* When gmin and source stepping fail, ngspice falls back to a transient of
* 10 us, which leaves the 44 kHz filter unsettled. This one runs 100 us,
* some 25 filter time constants.
optran 1 1 1 100n 100u 0

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti = (1 - il)/il written out
* so that a probe into an ideal gate (il = 0) does not divide by zero. Each
* injection has a sweep of its own, so the plots ac1 to ac6 hold them in turn,
* and the operating point is found once, where one copy of the filter per
* injection found it six times. Every crossover lies in the sweep's range, and
* each loop gain must start above one.
{injections()}
let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
let p3 = 180 + 180/pi*cph(t3)
meas ac ugf_oa1 when m1=1 fall=1
meas ac ugf_oa2 when m2=1 fall=1
meas ac ugf_oa3 when m3=1 fall=1
meas ac margin_oa1 find p1 at=ugf_oa1
meas ac margin_oa2 find p2 at=ugf_oa2
meas ac margin_oa3 find p3 at=ugf_oa3
let start1 = m1[0]
let start2 = m2[0]
let start3 = m3[0]
echo "raw start_oa1 = $&start1"
echo "raw start_oa2 = $&start2"
echo "raw start_oa3 = $&start3"
echo "raw ugf_oa1 = $&ugf_oa1"
echo "raw ugf_oa2 = $&ugf_oa2"
echo "raw ugf_oa3 = $&ugf_oa3"
echo "raw margin_oa1 = $&margin_oa1"
echo "raw margin_oa2 = $&margin_oa2"
echo "raw margin_oa3 = $&margin_oa3"
rusage time
.endc
.end
"""


def read_figures(log):
    """Crossovers and margins from the ngspice log; a failed measure or a missing figure fails."""
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.IGNORECASE):
            raise RuntimeError("ngspice: " + line.strip())
    raw = {}
    for match in re.finditer(r"^raw (\w+) = (\S+)\s*$", log, re.MULTILINE):
        try:
            raw[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RuntimeError(f"unparsed figure {match.group(0).strip()!r}") from None
    figures = {}
    for name, _ in LOOPS:
        ugf = raw.get("ugf_" + name)
        margin = raw.get("margin_" + name)
        start = raw.get("start_" + name)
        if None in (ugf, margin, start) or not all(map(math.isfinite, (ugf, margin, start))):
            raise RuntimeError(f"no crossover or margin for {name} in the ngspice log")
        if start <= 1:
            raise RuntimeError(f"loop gain of {name} is {start:.3g} at the start of the sweep, under one")
        # The unwrapped phase can gain a turn at the filter's own notch, so the
        # margin is folded into one turn about zero.
        figures[f"pm_{name}_deg"] = margin - 360 * math.floor((margin + 180) / 360)
        figures[f"ugf_{name}_mhz"] = ugf / 1e6
    return figures


def main():
    try:
        netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"stability: {missing.args[0]} is not set")
    try:
        cut, cuts, flop = cut_netlist(netlist_path.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"stability: {netlist_path}: {error}")

    cut_path = run_dir / "filter_core_cut.spice"
    deck_path = run_dir / "stability.sp"
    log_path = run_dir / "stability.log"
    cut_path.write_text(cut)
    deck_path.write_text(deck(header, cut_path, flop))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"stability: ngspice exited with {result.returncode}, see {log_path}")
    try:
        figures = read_figures(log_path.read_text())
    except RuntimeError as error:
        sys.exit(f"stability: {error}, see {log_path}")

    for net, count in cuts.items():
        print(f"gates_cut_{net} = {count}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {cpu_time.seconds():.1f}")


if __name__ == "__main__":
    main()
