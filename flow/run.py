#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_time  # noqa: E402

DESIGN = "audiodac_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2

# the derate that the constraints set, as write_sdc gives it back
DERATE_LINES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# report_checks -format end
GROUP_LINE = re.compile(r"^(max|min)_delay/(setup|hold) group (?P<group>\S.*)$")
ENDPOINT_LINE = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
TABLE_LINES = (
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)
SECTION_LINE = re.compile(r"^corner (?P<corner>\S+) (?P<check>setup|hold)$")

# OpenSTA's group of the clock-gating checks that it infers, and the enable pin
# of the gate that makes dac_clk
CLOCK_GATE_GROUP = "gated clock"
CLOCK_GATE_ENABLE = re.compile(r"^clock_gate\.gate/B \(sg13g2_and2_\d+\)$")


def endpoint_rows(lines, check):
    """Group, endpoint and slack of one section's endpoint rows, each checked against its own columns."""
    rows = []
    group = None
    for line in lines:
        heading = GROUP_LINE.match(line)
        if heading:
            if ("setup" in line) != (check == "setup"):
                raise FlowError(f"{check} section holds another check: {line!r}")
            group = heading["group"]
            continue
        if any(pattern.match(line) for pattern in TABLE_LINES):
            continue
        row = ENDPOINT_LINE.match(line)
        if not row:
            raise FlowError(f"unparsed line {line!r}")
        required = float(row["required"])
        actual = float(row["actual"])
        slack = float(row["slack"])
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > 0.011:
            raise FlowError(f"slack does not follow from its columns: {line!r}")
        if (slack < 0) != (row["state"] == "VIOLATED"):
            raise FlowError(f"slack sign against its state: {line!r}")
        if group is None:
            raise FlowError(f"endpoint row before its group: {line!r}")
        rows.append((group, row["endpoint"], slack))
    return rows


def read_sections(text, corners):
    """Endpoint rows of every corner and check, from the report of corner_report.tcl."""
    sections = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        heading = SECTION_LINE.match(line)
        if heading:
            current = (heading["corner"], heading["check"])
            if current in sections:
                raise FlowError(f"section {line!r} appears twice")
            sections[current] = []
            continue
        if current is None:
            raise FlowError(f"line before the first section: {line!r}")
        sections[current].append(line)

    rows = {}
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in sections:
                raise FlowError(f"no {check} section for corner {corner}")
            rows[(corner, check)] = endpoint_rows(sections[(corner, check)], check)
            if not rows[(corner, check)]:
                raise FlowError(f"no timed endpoint in the {check} section of corner {corner}")
    extra = set(sections) - set(rows)
    if extra:
        raise FlowError(f"unexpected sections {sorted(extra)}")
    return rows


def parse_corner_slacks(text, corners=CORNERS):
    """Worst slack of every corner and check, from the report of corner_report.tcl."""
    return {key: min(slack for _, _, slack in rows)
            for key, rows in read_sections(text, corners).items()}


def parse_clock_gate_slacks(text, corners=CORNERS):
    """Slack of the clock-gating check at the gate that makes dac_clk, for every corner and check."""
    slacks = {}
    for (corner, check), rows in read_sections(text, corners).items():
        gate_rows = [(endpoint, slack) for group, endpoint, slack in rows if group == CLOCK_GATE_GROUP]
        if not gate_rows:
            raise FlowError(f"no clock gating check in the {check} section of corner {corner}")
        if len(gate_rows) != 1 or not CLOCK_GATE_ENABLE.match(gate_rows[0][0]):
            ends = ", ".join(endpoint for endpoint, _ in gate_rows)
            raise FlowError(f"the clock gating check of corner {corner} {check} ends at {ends}, "
                            "not at the gate that makes dac_clk")
        slacks[(corner, check)] = gate_rows[0][1]
    return slacks


# detailed_route -output_drc
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^srcs:.*$"),
    re.compile(r"^bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+$"),
)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def parse_drc_count(report_text, log_text):
    """Violations of the final route: the DRC report's entries, equal to the log's last count."""
    count = 0
    for raw in report_text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise FlowError(f"unparsed DRC line {line!r}")
        if line.startswith("violation type:"):
            count += 1
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the route log {counts[-1]}")
    return count


POWER_TOTAL = re.compile(
    r"^Total\s+(-?[\d.]+e[-+]\d+)\s+(-?[\d.]+e[-+]\d+)\s+(-?[\d.]+e[-+]\d+)"
    r"\s+(?P<total>-?[\d.]+e[-+]\d+)\s+100\.0%$")


def parse_power_uw(text):
    """Total power of report_power, in uW."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"expected one Total line in the power report, found {len(totals)}")
    return float(totals[0]["total"]) * 1e6


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    # a fresh run every time, so that no stale step is reused
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ)
    env["NUM_CORES"] = str(THREADS)
    run_logged(
        ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log", env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    final_sdc = read_report(results / "6_final.sdc")
    for line in DERATE_LINES:
        if line not in final_sdc.splitlines():
            raise FlowError(f"the final constraints lack {line!r}")

    # typical power of the routed design
    pdk_lib = Path(flow_home) / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    env["TYP_LIB_FILE"] = str(pdk_lib)
    env["RESULTS_DIR"] = str(results)
    env["REPORTS_DIR"] = str(reports)
    run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / "power.tcl")],
               work / "power.log", env)

    corner_report = read_report(reports / "6_corner_slack.rpt")
    slacks = parse_corner_slacks(corner_report)
    sample_slacks = parse_corner_slacks(read_report(reports / "6_sample_path_slack.rpt"))
    gate_slacks = parse_clock_gate_slacks(corner_report)
    violations = parse_drc_count(read_report(reports / "5_route_drc.rpt"),
                                 read_report(logs / "5_2_route.log"))
    power = parse_power_uw(read_report(reports / "6_power_typ.rpt"))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.3f}")
        print(f"clock_gate_setup_{corner}_ns = {gate_slacks[(corner, 'setup')]:.3f}")
        print(f"clock_gate_hold_{corner}_ns = {gate_slacks[(corner, 'hold')]:.3f}")
        print(f"sample_path_setup_{corner}_ns = {sample_slacks[(corner, 'setup')]:.3f}")
    print(f"route_violations = {violations}")
    print(f"power_typ_uw = {power:.3g}")
    print(f"cpu_s = {cpu_time.seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
