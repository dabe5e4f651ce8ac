import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_log_gives_its_total():
    assert logic.read_log(case("logic_bench_counts.log"), "failures") == 42


def test_known_reset_log_gives_its_total():
    assert logic.read_log(case("reset_bench_counts.log"), "unknown_outputs") == 4


def test_clean_log_gives_zero():
    text = "pass reset_and_off: 0 mismatches in 89 looks, 0 clocks saturated\nfailures = 0\n"
    assert logic.read_log(text, "failures") == 0


def test_log_without_summary_fails():
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.read_log(case("logic_bench_no_summary.log"), "failures")


def test_reset_log_without_summary_fails():
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.read_log(case("reset_bench_no_summary.log"), "unknown_outputs")


def test_empty_log_fails():
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.read_log("", "failures")


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="line 2: unparsed"):
        logic.read_log(case("logic_bench_garbled.log"), "failures")


def test_other_figure_as_summary_fails():
    text = case("reset_bench_counts.log").replace("unknown_outputs = 4", "failures = 4")
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.read_log(text, "unknown_outputs")


def test_summary_not_last_fails():
    text = case("logic_bench_counts.log") + "pass extra: 0 mismatches in 1 looks, 0 clocks saturated\n"
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.read_log(text, "failures")


def test_summary_that_disagrees_with_the_cases_fails():
    text = case("logic_bench_counts.log").replace("failures = 42", "failures = 40")
    with pytest.raises(logic.BenchError, match="add up to 42"):
        logic.read_log(text, "failures")


def test_pass_with_a_count_fails():
    text = case("logic_bench_counts.log").replace("FAIL step_latency: 2", "pass step_latency: 2")
    with pytest.raises(logic.BenchError, match="pass with a count of 2"):
        logic.read_log(text, "failures")


def test_case_counted_twice_fails():
    text = case("logic_bench_counts.log").replace("pass clock_stopped_high", "pass reset_and_off")
    with pytest.raises(logic.BenchError, match="counted twice"):
        logic.read_log(text, "failures")


def test_detail_of_another_case_fails():
    text = case("logic_bench_counts.log").replace("mismatch random_codes at 301554", "mismatch enable_long at 301554")
    with pytest.raises(logic.BenchError, match="do not belong to random_codes"):
        logic.read_log(text, "failures")


def test_summary_alone_fails():
    with pytest.raises(logic.BenchError, match="counts nothing"):
        logic.read_log("failures = 0\n", "failures")


def test_compile_failure_is_an_error(tmp_path):
    missing = tmp_path / "absent_bench.sv"
    with pytest.raises(logic.BenchError, match="iverilog exited"):
        logic.simulate("absent_bench", [missing], "failures", tmp_path)


def write_bench(folder, body):
    path = folder / "stub_bench.sv"
    path.write_text(f"module stub_bench;\n    initial begin\n{body}\n    end\nendmodule\n")
    return path


def test_run_without_summary_is_an_error(tmp_path):
    bench = write_bench(tmp_path, '        $display("pass off: 0 of 4 looks unknown");\n        $finish(0);')
    with pytest.raises(logic.BenchError, match="summary line"):
        logic.simulate("stub_bench", [bench], "unknown_outputs", tmp_path)


def test_run_that_stops_is_an_error(tmp_path):
    bench = write_bench(tmp_path, '        $display("failures = 0");\n        $fatal(1, "stopped");')
    with pytest.raises(logic.BenchError, match="vvp exited"):
        logic.simulate("stub_bench", [bench], "failures", tmp_path)


def test_stub_with_its_summary_is_read(tmp_path):
    bench = write_bench(
        tmp_path, '        $display("FAIL off: 3 of 4 looks unknown");\n'
                  '        $display("unknown_outputs = 3");\n        $finish(0);')
    assert logic.simulate("stub_bench", [bench], "unknown_outputs", tmp_path) == 3


def test_bench_without_run_folder_exits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        logic.main()
