"""Writes rtl/audiodac_gain_table.sv, the volume coefficients round(2^18 x 10^(-k/40)).

Run from the project's root: python3 tools/gain_table.py rtl/audiodac_gain_table.sv
"""
import sys

UNITY = 1 << 18
SETTINGS = 128
WIDTH = 19


def coefficient(setting):
    """Gain of a setting in 0.5 dB steps, unsigned with unity at 2^18."""
    return round(UNITY * 10 ** (-setting / 40))


def text():
    lines = [
        "`timescale 1ns / 1ps",
        "",
        "// Written by tools/gain_table.py, do not edit: round(2^18 x 10^(-k/40)) for setting k.",
        "module audiodac_gain_table (",
        "    input  logic [6:0]  setting,",
        f"    output logic [{WIDTH - 1}:0] coefficient",
        ");",
        "",
        "    always_comb",
        "        case (setting)",
    ]
    for setting in range(SETTINGS):
        lines.append(f"            7'd{setting}: coefficient = {WIDTH}'d{coefficient(setting)};")
    lines += [
        "            default: coefficient = '0;",
        "        endcase",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gain_table.py OUTPUT")
    with open(sys.argv[1], "w") as output:
        output.write(text())


if __name__ == "__main__":
    main()
