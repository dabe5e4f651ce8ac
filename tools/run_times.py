"""CPU seconds of every bench run under a signoff output folder, summed by configuration and bench.

usage: run_times.py FOLDER [FOLDER ...]

A deck's run.log gives ngspice's "Total analysis time (seconds)" (rusage time at the
end of its control section), and a command bench's command.log its own cpu_s figure.
Runs under a fault's folder are summed apart. A run log with no time is listed and
makes the exit status 1.
"""
import pathlib
import re
import sys

DECK_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND_TIME = re.compile(r"^cpu_s = ([0-9.eE+-]+)", re.MULTILINE)


def run_time(log):
    """Seconds that one run log reports, or None."""
    text = log.read_text(errors="replace")
    found = (DECK_TIME if log.name == "run.log" else COMMAND_TIME).findall(text)
    return sum(float(value) for value in found) if found else None


def bench_of(log, folder):
    """(configuration folder, fault or '', bench) of a run log under folder."""
    parts = log.relative_to(folder).parts
    if "spec" not in parts:
        return None
    spec = parts.index("spec")
    fault = ""
    for k, part in enumerate(parts[:spec]):
        if "fault" in part and k + 1 < spec:
            fault = parts[k + 1]
    return parts[0] if spec > 0 else folder.name, fault, parts[spec + 1]


def collect(folders):
    totals, missing = {}, []
    for folder in folders:
        folder = pathlib.Path(folder)
        for log in sorted(list(folder.rglob("run.log")) + list(folder.rglob("command.log"))):
            key = bench_of(log, folder)
            if key is None:
                continue
            seconds = run_time(log)
            if seconds is None:
                missing.append(log)
                continue
            runs, total = totals.get(key, (0, 0.0))
            totals[key] = (runs + 1, total + seconds)
    return totals, missing


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.strip().splitlines()[2])
    totals, missing = collect(argv[1:])
    print("| Configuration | Fault | Bench | Runs | CPU s | CPU min |")
    print("|---|---|---|---|---|---|")
    for (config, fault, bench), (runs, total) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {config} | {fault} | {bench} | {runs} | {total:.0f} | {total / 60:.1f} |")
    grand = sum(total for _, total in totals.values())
    print(f"\nall runs: {grand:.0f} CPU s ({grand / 60:.1f} min)")
    for log in missing:
        print(f"no time in {log}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
