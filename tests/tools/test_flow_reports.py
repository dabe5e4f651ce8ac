import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

SLACKS = (CASES / "flow_corner_slack.rpt").read_text()


def test_worst_slack_of_each_corner():
    worst = flow_run.parse_corner_slacks(SLACKS)
    # slow setup has its worst group last, fast setup first
    assert worst[("slow", "setup")] == pytest.approx(3.71)
    assert worst[("fast", "setup")] == pytest.approx(4.47)
    assert worst[("slow", "hold")] == pytest.approx(0.27)
    assert worst[("fast", "hold")] == pytest.approx(0.12)


def test_violated_path_gives_negative_slack():
    text = SLACKS.replace(
        "sequencer.enable_sync$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.21    0.32    0.12 (MET)",
        "sequencer.enable_sync$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.41    0.32   -0.09 (VIOLATED)")
    assert flow_run.parse_corner_slacks(text)[("fast", "hold")] == pytest.approx(-0.09)


def test_cut_line_fails():
    with pytest.raises(flow_run.FlowError, match="unparsed line"):
        flow_run.parse_corner_slacks((CASES / "flow_corner_slack_cut.rpt").read_text())


def test_slack_against_its_columns_fails():
    text = SLACKS.replace("5.00    1.29    3.71 (MET)", "5.00    1.29    2.71 (MET)")
    with pytest.raises(flow_run.FlowError, match="does not follow"):
        flow_run.parse_corner_slacks(text)


def test_missing_corner_fails():
    slow_only = SLACKS.split("corner fast setup")[0]
    with pytest.raises(flow_run.FlowError, match="corner fast"):
        flow_run.parse_corner_slacks(slow_only)


def test_section_without_paths_fails():
    text = SLACKS.replace("corner fast hold", "corner fast hold\nNo paths found.")
    with pytest.raises(flow_run.FlowError, match="unparsed line"):
        flow_run.parse_corner_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing report"):
        flow_run.read_report(tmp_path / "6_corner_slack.rpt")


def test_route_violations_counted_and_matched_to_log():
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    count = report.count("violation type:")
    assert count > 1
    assert flow_run.parse_drc_count(report, log.replace("= 0.", f"= {count}.")) == count


def test_clean_route_is_zero():
    log = (CASES / "flow_route.log").read_text()
    assert flow_run.parse_drc_count("", log) == 0


def test_route_count_against_log_fails():
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow_run.FlowError, match="route log"):
        flow_run.parse_drc_count(report, log)


def test_garbled_drc_line_fails():
    report = (CASES / "flow_route_drc.rpt").read_text() + "bbox = ( 1.0, 2.0 ) - ( 3.0\n"
    with pytest.raises(flow_run.FlowError, match="unparsed DRC line"):
        flow_run.parse_drc_count(report, "")


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.FlowError, match="no violation count"):
        flow_run.parse_drc_count("", "[INFO DRT-0198] Complete detail routing.\n")


def test_typical_power():
    text = (CASES / "flow_power_typ.rpt").read_text()
    assert flow_run.parse_power_uw(text) == pytest.approx(174.0)


def test_power_without_total_fails():
    text = (CASES / "flow_power_typ.rpt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Total"))
    with pytest.raises(flow_run.FlowError, match="Total line"):
        flow_run.parse_power_uw(text)


def test_flow_without_orfs_prints_nothing(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""


GATED = (CASES / "flow_corner_slack_clock_gate.rpt").read_text()


def test_clock_gate_slacks_of_each_corner():
    gate = flow_run.parse_clock_gate_slacks(GATED)
    assert gate[("slow", "setup")] == pytest.approx(88.00)
    assert gate[("slow", "hold")] == pytest.approx(0.34)
    assert gate[("fast", "setup")] == pytest.approx(88.33)
    assert gate[("fast", "hold")] == pytest.approx(0.15)


def test_clock_gate_rows_count_in_the_worst_slack():
    text = GATED.replace("clock_gate.gate/B (sg13g2_and2_1)      88.76   88.91    0.15 (MET)",
                         "clock_gate.gate/B (sg13g2_and2_1)      88.76   88.81    0.05 (MET)")
    assert flow_run.parse_corner_slacks(text)[("fast", "hold")] == pytest.approx(0.05)
    assert flow_run.parse_clock_gate_slacks(text)[("fast", "hold")] == pytest.approx(0.05)


def test_report_without_clock_gate_check_fails():
    with pytest.raises(flow_run.FlowError, match="no clock gating check in the setup section of corner slow"):
        flow_run.parse_clock_gate_slacks(SLACKS)


def test_missing_clock_gate_group_of_one_corner_fails():
    fast_hold = GATED.index("corner fast hold")
    start = GATED.index("min_delay/hold group gated clock", fast_hold)
    end = GATED.index("min_delay/hold group clk", fast_hold)
    text = GATED[:start] + GATED[end:]
    with pytest.raises(flow_run.FlowError, match="no clock gating check in the hold section of corner fast"):
        flow_run.parse_clock_gate_slacks(text)


def test_clock_gate_check_at_another_gate_fails():
    text = GATED.replace("clock_gate.gate/B (sg13g2_and2_1)     177.50",
                         "cic.gate/B (sg13g2_and2_1)            177.50")
    with pytest.raises(flow_run.FlowError, match="not at the gate that makes dac_clk"):
        flow_run.parse_clock_gate_slacks(text)
