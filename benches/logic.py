import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_time  # noqa: E402

BENCH = ROOT / "tests" / "logic" / "bench"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

COUNT_LINES = {
    "failures": re.compile(r"(pass|FAIL) ([a-z0-9_]+): (\d+) mismatches in \d+ looks, \d+ clocks saturated"),
    "unknown_outputs": re.compile(r"(pass|FAIL) ([a-z0-9_]+): (\d+) of \d+ looks unknown"),
}
DETAIL_LINES = {
    "failures": re.compile(r"mismatch ([a-z0-9_]+) at \d+\.\d{3} ns: \S.* got \S+ expected \S+"),
    "unknown_outputs": re.compile(
        r"unknown ([a-z0-9_]+) at \d+\.\d{3} ns: sample_load data dac_clk sw_en bias_en drive_en clamp = [01xz]{7}"
        r" gain started samples phase scaled = [01xz]{33}"),
}

# top module, its own sources, and the figure that its log ends with
BENCHES = (
    ("logic_bench", ("logic_bench.sv", "audiodac_reference.sv"), "failures"),
    ("reset_bench", ("reset_bench.sv",), "unknown_outputs"),
)


class BenchError(RuntimeError):
    pass


def read_log(text, figure):
    """The count that a bench log ends with, after every line of it has been checked."""
    summary = re.compile(rf"{figure} = (\d+)")
    count_line = COUNT_LINES[figure]
    detail_line = DETAIL_LINES[figure]
    lines = text.splitlines()
    if not lines or not summary.fullmatch(lines[-1]):
        raise BenchError(f"the log does not end with its summary line '{figure} = N'")

    total = 0
    names = set()
    details = []
    for number, line in enumerate(lines[:-1], 1):
        detail = detail_line.fullmatch(line)
        if detail:
            details.append(detail.group(1))
            continue
        counted = count_line.fullmatch(line)
        if not counted:
            raise BenchError(f"line {number}: unparsed line {line!r}")
        verdict, name, count = counted.group(1), counted.group(2), int(counted.group(3))
        if name in names:
            raise BenchError(f"line {number}: {name} is counted twice")
        if (verdict == "pass") != (count == 0):
            raise BenchError(f"line {number}: {verdict} with a count of {count}")
        if any(owner != name for owner in details) or len(details) > count:
            raise BenchError(f"line {number}: {len(details)} detail lines before it do not belong to {name}")
        names.add(name)
        details = []
        total += count

    if details:
        raise BenchError(f"{len(details)} detail lines follow the last count")
    if not names:
        raise BenchError("the log counts nothing")
    stated = int(summary.fullmatch(lines[-1]).group(1))
    if stated != total:
        raise BenchError(f"the summary says {stated}, the lines before it add up to {total}")
    return total


def kit_models():
    """The kit's cell models, for the cells that the RTL instantiates."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models are not found")
    folder = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing kit model {model}")
    return models


def simulate(top, sources, figure, run_dir):
    """Compile and run one bench in run_dir, and read its log."""
    binary = run_dir / f"{top}.vvp"
    compile_log = run_dir / f"{top}.compile.log"
    log_path = run_dir / f"{top}.log"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)]
    command += [str(path) for path in sources] + [str(path) for path in RTL]
    for model in kit_models():
        command += ["-l", str(model)]
    try:
        with open(compile_log, "w") as log:
            compiled = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog exited with {compiled.returncode}, see {compile_log}")
        with open(log_path, "w") as log:
            ran = subprocess.run(["vvp", "-n", str(binary)], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(str(error)) from error
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}, see {log_path}")
    try:
        return read_log(log_path.read_text(), figure)
    except BenchError as error:
        raise BenchError(f"{log_path}: {error}") from error


def main():
    try:
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("logic: SIGNOFF_DIR is not set")
    if not RTL:
        sys.exit(f"logic: no RTL under {ROOT / 'rtl'}")

    figures = {}
    for top, sources, figure in BENCHES:
        try:
            figures[figure] = simulate(top, [BENCH / name for name in sources], figure, run_dir)
        except BenchError as error:
            sys.exit(f"logic: {top}: {error}")

    for figure, count in figures.items():
        print(f"{figure} = {count}")
    print(f"cpu_s = {cpu_time.seconds():.1f}")


if __name__ == "__main__":
    main()
