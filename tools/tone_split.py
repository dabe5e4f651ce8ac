"""Write a deck that splits the tone run's distortion between the switch and the filter.

Two copies of the channel play the tone run's own bit stream from an ideal
switch, a voltage source that steps between vcm - 1 V and vcm + 1 V in 0.5 ns
at each retimed edge. Both keep the extracted core's passives and parasitic
capacitances. The first keeps its transistor op-amps, the second has linear
op-amps with the gain and poles that the model bench measured at the corner.
Set beside the tone run at the same corner and setting, the first tells the
drawn switch from the rest of the channel and the second the op-amps from the
passives. The record holds the last whole tone period before 330 us.

It writes the deck and a configuration for signoff sim beside it, with the
deck as the bench tone_split.

usage: tone_split.py EXTRACTED.spice BITS.txt PARAMETERS.json OUT_FOLDER SETTING
"""
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tone_config  # noqa: E402

EDGE_NS = 0.5
# the drawn switch makes about this long after the logic's clock edge
DELAY_NS = 3.0


def strip(netlist, prefixes, name, ports):
    """The extracted core without every element on a net of the given blocks, renamed, with more ports."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            lines.append(" ".join([fields[0], name] + fields[2:] + list(ports)))
            continue
        if fields[0].lower() == ".ends":
            lines.append(f".ends {name}")
            continue
        if fields[0][0] in "CRX":
            nodes = fields[1:3] if fields[0][0] in "CR" else fields[1:5]
            if any(node.startswith(prefix) for node in nodes for prefix in prefixes):
                continue
        lines.append(line)
    return "\n".join(lines)


def bit_source(bits_path):
    """PWL of the retimed bit, 0 or 1, stepping at each change."""
    points = ["0 0"]
    previous = 0
    for line_number, line in enumerate(pathlib.Path(bits_path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise SystemExit(f"{bits_path} line {line_number}: {line!r}")
        bit = int(fields[1])
        if bit != previous:
            start = float(fields[0]) + DELAY_NS
            points.append(f"{start:.4f}n {previous}")
            points.append(f"{start + EDGE_NS:.4f}n {bit}")
            previous = bit
    return "vbit bit 0 pwl(\n" + "\n".join(f"+ {point}" for point in points) + ")"


def deck(extracted, bits_path, parameters, setting):
    p = parameters
    return f"""tone_split: the tone run's bit stream from an ideal switch, with transistor and linear op-amps

.include $ROOT/benches/board.sp

* the extracted core without its switch, and without its switch and op-amps
{strip(extracted, ("xsw_",), "filter_core_no_switch", ["sw"])}

{strip(extracted, ("xsw_", "xoa"), "filter_core_passives", ["sw", "x3", "v3"])}

* A0 / ((1 + s/p1) (1 + s/p2)) from the inverting input, about the other input
.subckt opamp_linear inp inn out gain=1 pole1=1 pole2=1
e1 a 0 inp inn {{gain}}
r1 a b 1k
c1 b 0 {{1/(2*3.141592653589793*1k*pole1)}}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {{1/(2*3.141592653589793*1k*pole2)}}
e3 out inp d 0 1
.ends opamp_linear

* ideal switch, the bit stream of the tone run
{bit_source(bits_path)}

* channel with transistor op-amps
xboard_t avdd_t dvdd_t vrefp_t vrefn_t vcm_t out_t board
xstate_t data_t data_b_t clk_t clk_b_t en_t en_b_t clamp_t clamp_b_t running_state
xbias_t en_t en_b_t ib1_t io1_t ib2_t io2_t ib3_t io3_t avdd_t 0 bias
xcore_t data_t data_b_t clk_t clk_b_t en_t en_b_t en_t en_b_t en_t en_b_t
+ vrefp_t vrefn_t vcm_t ib1_t io1_t ib2_t io2_t ib3_t io3_t x1_t v1_t x2_t out_t avdd_t 0 sw_t
+ filter_core_no_switch
xclamp_t clamp_t clamp_b_t out_t vcm_t x1_t v1_t x2_t out_t avdd_t 0 clamp
bsw_t sw_t 0 v = {{vdd/2 - 1}} + 2 * v(bit)

* channel with linear op-amps
xboard_l avdd_l dvdd_l vrefp_l vrefn_l vcm_l out_l board
xstate_l data_l data_b_l clk_l clk_b_l en_l en_b_l clamp_l clamp_b_l running_state
xbias_l en_l en_b_l ib1_l io1_l ib2_l io2_l ib3_l io3_l avdd_l 0 bias
xcore_l data_l data_b_l clk_l clk_b_l en_l en_b_l en_l en_b_l en_l en_b_l
+ vrefp_l vrefn_l vcm_l ib1_l io1_l ib2_l io2_l ib3_l io3_l x1_l v1_l x2_l out_l avdd_l 0 sw_l x3_l v3_l
+ filter_core_passives
xclamp_l clamp_l clamp_b_l out_l vcm_l x1_l v1_l x2_l out_l avdd_l 0 clamp
bsw_l sw_l 0 v = {{vdd/2 - 1}} + 2 * v(bit)
xoa1_l vcm_l x1_l v1_l opamp_linear gain={p['oa1_gain']:.6g} pole1={p['oa1_pole1_hz']:.6g} pole2={p['oa1_pole2_hz']:.6g}
xoa2_l vcm_l x2_l out_l opamp_linear gain={p['oa2_gain']:.6g} pole1={p['oa2_pole1_hz']:.6g} pole2={p['oa2_pole2_hz']:.6g}
xoa3_l vcm_l x3_l v3_l opamp_linear gain={p['oa1_gain']:.6g} pole1={p['oa1_pole1_hz']:.6g} pole2={p['oa1_pole2_hz']:.6g}

.options {tone_config.SETTINGS[setting]}

.control
set num_threads=1
set numdgt=12
save v(out_t) v(out_l)
tran 20n 330u 150u
wrdata split_transistor_out.txt v(out_t)
wrdata split_linear_out.txt v(out_l)
rusage time
.endc
.end
"""


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__.strip().splitlines()[-1])
    extracted, bits, parameters, folder, setting = argv[1:]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(pathlib.Path(extracted).read_text(), bits, json.loads(pathlib.Path(parameters).read_text()),
                setting)
    (folder / "tone_split.sp").write_text(text)
    project = tone_config.crossings.load("signoff/audiodac.toml")
    limits = tone_config.crossings.load(project["include"])
    with open(folder / "split.toml", "w") as handle:
        handle.write("# written by tools/tone_split.py, not committed\n\n")
        handle.write(tone_config.configuration(project, limits, {"tone_split": folder / "tone_split.sp"}))


if __name__ == "__main__":
    main(sys.argv)
