"""Switch charges at 6.144 MHz as the model derives them, against the charge deck run at that clock.

Reads the charge bench's runs at its own period and at 162.76 ns at each
corner, from one signoff sim with --at period, and writes the comparison as a
reStructuredText table.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import modes  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
PERIOD_44K = "177.154n"
PERIOD_48K = "162.76n"
PAIRS = ("00", "01", "10", "11")
NAMES = [f"charge_{pair}_pc" for pair in PAIRS] + ["charge_error_fc", "measured_period_ns"]


def run_figures(runs, corner, period):
    log = runs / f"{corner}_period_{period}" / "run.log"
    if not log.is_file():
        raise bench.BenchError(f"{log} missing")
    return bench.figures_of(log.read_text(), NAMES, f"charge at {corner}, period {period}")


def comparison(at_44k, at_48k):
    """Charges in pC at 44.1 kHz, derived and measured at 48 kHz, the charge errors in fC, and
    the part of each held pair's charge in fC that does not scale with the period.

    The ratio is that of the two decks' own periods, so that the check is of
    the derivation's form alone.
    """
    ratio = at_48k["measured_period_ns"] / at_44k["measured_period_ns"]
    derived = modes.derived_charges(bench.measured_charges(at_44k), ratio)
    measured = bench.measured_charges(at_48k)
    rows = [(pair, at_44k[f"charge_{pair}_pc"], derived[pair] * 1e12, measured[pair] * 1e12)
            for pair in PAIRS]
    # derivation keeps the error, so the deck's figure from unrounded charges is the derived one
    error = (at_44k["charge_error_fc"], at_48k["charge_error_fc"])
    fixed = {pair: (measured[pair] - ratio * at_44k[f"charge_{pair}_pc"] * 1e-12) / (1 - ratio) * 1e15
             for pair in ("11", "00")}
    return rows, error, fixed


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def table(results):
    charge_rows = []
    error_rows = []
    fixed_rows = []
    for corner, (rows, (error_44k, error_48k), fixed) in results.items():
        for pair, at_44k, derived, measured in rows:
            charge_rows.append([corner, pair, f"{at_44k:.5f}", f"{derived:.5f}", f"{measured:.5f}",
                                f"{(derived - measured) * 1e3:+.2f}"])
        error_rows.append([corner, f"{error_44k:.3f}", f"{error_48k:.3f}", f"{error_44k - error_48k:+.3f}"])
        fixed_rows.append([corner, f"{fixed['11']:.1f}", f"{fixed['00']:.1f}"])
    title = "Switch charges at 6.144 MHz"
    lines = [title, "=" * len(title), "",
             "Written by model/charge_48k.py (make charge-48k). The charge deck ran at its own",
             f"period, {PERIOD_44K}s, and at {PERIOD_48K}s. The 48 kHz charges are derived from the",
             "first run as the model bench model_modes derives them, the held pairs scaled by the",
             "period and the transitions moved by as much as the held pair of their new bit, which",
             "keeps the charge error E = Q01 + Q10 - Q00 - Q11. The deck prints each charge to",
             "0.01 fC.", ""]
    lines += list_table(["Corner", "Pair", "44.1 kHz, measured (pC)", "48 kHz, derived (pC)",
                         "48 kHz, measured (pC)", "Derived less measured (fC)"], charge_rows)
    lines += list_table(["Corner", "E at 44.1 kHz, kept at 48 kHz (fC)", "E at 48 kHz, measured (fC)",
                         "Kept less measured (fC)"], error_rows)
    lines += ["A held period's charge is not wholly in proportion to its length. The retiming edge",
              "of each period kicks the switch node whether the bit changes or not, and the part of",
              "Q11 and Q00 that does not scale with the period, from the two runs, is below. The",
              "derivation scales it, which leaves the derived charges short by (1 - r) times it, r",
              "the ratio of the periods, and moves each transition with its held pair, so E stays.", ""]
    lines += list_table(["Corner", "Q11 part not scaling (fC)", "Q00 part not scaling (fC)"], fixed_rows)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("table", type=pathlib.Path)
    arguments = parser.parse_args()
    results = {}
    for corner in CORNERS:
        at_44k = run_figures(arguments.runs, corner, PERIOD_44K)
        at_48k = run_figures(arguments.runs, corner, PERIOD_48K)
        results[corner] = comparison(at_44k, at_48k)
    text = table(results)
    arguments.table.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"charge at 48 kHz: {error}", file=sys.stderr)
        sys.exit(1)
