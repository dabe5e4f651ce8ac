import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import run_times  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_decks_and_commands_summed_by_bench(tmp_path):
    write(tmp_path / "audiodac/spec/channel/tt/run.log", "x\nTotal analysis time (seconds) = 400.5\n")
    write(tmp_path / "audiodac/spec/channel/ss_hot/run.log", "Total analysis time (seconds) = 99.5\n")
    write(tmp_path / "audiodac/spec/model/tt/command.log", "sndr_db = 85.1\ncpu_s = 90.0\n")
    totals, missing = run_times.collect([tmp_path])
    assert missing == []
    assert totals[("audiodac", "", "channel")] == (2, 500.0)
    assert totals[("audiodac", "", "model")] == (1, 90.0)


def test_fault_runs_apart(tmp_path):
    write(tmp_path / "audiodac/faults/miller_cap/spec/stability/tt/command.log", "cpu_s = 60\n")
    write(tmp_path / "audiodac/spec/stability/tt/command.log", "cpu_s = 50\n")
    totals, _ = run_times.collect([tmp_path])
    assert totals[("audiodac", "miller_cap", "stability")] == (1, 60.0)
    assert totals[("audiodac", "", "stability")] == (1, 50.0)


def test_log_without_time_is_listed(tmp_path):
    write(tmp_path / "audiodac/spec/pd/tt/run.log", "i_avdd_ua = 0.03\nTotal analysis time (seconds) = garbled\n")
    totals, missing = run_times.collect([tmp_path])
    assert totals == {}
    assert [log.name for log in missing] == ["run.log"]
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
