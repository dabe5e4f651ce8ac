import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cut_body(text):
    subckts, _ = stability.read_subckts(stability.logical_lines(text))
    ports, body = subckts[stability.CUT]
    return ports, {line.split()[0]: line.split() for _, line in body}


def test_schematic_cuts_each_opamp_input():
    text = (CASES / "stability_schematic.spice").read_text()
    cut, cuts, flop = stability.cut_netlist(text)
    assert cuts == {"x1": 1, "x2": 1, "x3": 1}
    assert flop == ["xsw.m1", "xsw.d"]
    ports, body = cut_body(cut)
    assert ports[-4:] == ["cut_x1", "cut_x2", "cut_x3", "x3"]
    assert body["xoa1"][1:3] == ["vcm", "cut_x1"]
    assert body["xoa2"][1:3] == ["vcm", "cut_x2"]
    assert body["xoa3"][1:3] == ["vcm", "cut_x3"]
    assert body["xr1"][1:3] == ["sw", "x1"]
    assert body["cw_x1"][1:3] == ["x1", "vss"]
    assert "cut_x1" not in " ".join(stability.read_subckts(stability.logical_lines(cut))[0]["opamp"][0])


def test_flat_cuts_every_gate_on_the_inputs_only():
    text = (CASES / "stability_flat.spice").read_text()
    cut, cuts, flop = stability.cut_netlist(text)
    assert cuts == {"x1": 2, "x2": 1, "x3": 2}
    assert flop == ["xsw_m1", "xsw_d"]
    _, body = cut_body(cut)
    assert body["x0"][2] == "cut_x1" and body["x1"][2] == "cut_x1"
    assert body["x4"][2] == "cut_x2"
    assert body["x4"][-2:] == ["w=10u", "l=2u"]
    assert body["x5"][2] == "cut_x3" and body["x6"][2] == "cut_x3"
    assert body["x2"][2] == "vcm"
    assert body["x7"][1:3] == ["x1", "xoa1_n1"]
    assert body["x8"][1:3] == ["v1", "x1"]
    assert body["cw1"][1:3] == ["x3", "xoa3_tail"]


def test_original_core_is_kept():
    text = (CASES / "stability_flat.spice").read_text()
    cut, _, _ = stability.cut_netlist(text)
    assert cut.startswith(text.rstrip("\n"))


def test_missing_gate_fails():
    text = (CASES / "stability_flat.spice").read_text()
    text = text.replace("xoa3_n1 x3 xoa3_tail", "xoa3_n1 xoa3_g xoa3_tail")
    text = text.replace("xoa3_tail x3 xoa3_n1", "xoa3_tail xoa3_g xoa3_n1")
    with pytest.raises(stability.NetlistError, match="no op-amp input gate on x3"):
        stability.cut_netlist(text)


def test_flop_hint_follows_the_running_state():
    hints = stability.nodesets(["xsw_m1"]).splitlines()
    assert len(hints) == 1
    assert "v(xp.xcore.xsw_m1)={vdd}" in hints[0]
    assert "v(xp.out)={vdd/2+1}" in hints[0]
    assert "v(xp.xcore.v3)={vdd/2-1}" in hints[0]


def test_each_loop_takes_its_own_voltage_sweep():
    lines = stability.injections().splitlines()
    assert lines.count(stability.SWEEP) == 6
    assert "let t2 = (ac3.tv*(1 - il) - il)/(ac3.tv*il + 1 + il)" in lines
    assert lines.index("alter @v.xp.vz2[acmag] = 1") < lines.index("let tv = -v(xp.x2)/v(xp.i2)")
    # each injection is switched off before the next one is switched on
    assert lines.index("alter @i.xp.iz1[acmag] = 0") < lines.index("alter @v.xp.vz2[acmag] = 1")
    assert lines[-2:] == ["let t1 = ac2.t1", "let t2 = ac4.t2"]


def test_missing_core_fails():
    text = (CASES / "stability_flat.spice").read_text().replace("filter_core", "filter_top")
    with pytest.raises(stability.NetlistError, match="no .subckt filter_core"):
        stability.cut_netlist(text)


@pytest.mark.parametrize("old, new, message", [
    ("X6 xoa3_tail x3 xoa3_n1 xoa3_tail sg13_hv_pmos", "X6 xoa3_tail x3 sg13_hv_pmos", "needs four nodes"),
    ("as=3.8p ps=20.38u w=10u l=2u\nX5", "as=3.8p ps=20.38u w= l=2u\nX5", "unparsed parameter"),
    ("Cw1 x3 xoa3_tail 2.3e-16", "Cw1 x3 2.3e-16", "two nodes and a value"),
    ("Rfloat0 net_133_89_281_51 0 1e15", "Qfloat0 net_133_89_281_51 0 1e15", "unknown element"),
    (".ends filter_core", "", "no .ends"),
])
def test_garbled_line_fails(old, new, message):
    text = (CASES / "stability_flat.spice").read_text()
    assert old in text
    with pytest.raises(stability.NetlistError, match=message):
        stability.cut_netlist(text.replace(old, new))


def test_schematic_instance_with_wrong_port_count_fails():
    text = (CASES / "stability_schematic.spice").read_text().replace("xoa1 vcm x1 v1 ib avdd vss opamp", "xoa1 vcm x1 v1 ib vss opamp")
    with pytest.raises(stability.NetlistError, match="xoa1 has 5 nodes"):
        stability.cut_netlist(text)


LOG = """\
No. of Data Rows : 121
raw start_oa1 = 2.5e+02
raw start_oa2 = 1.6e+02
raw start_oa3 = 4.1e+01
raw ugf_oa1 = 9.131822e+06
raw ugf_oa2 = 5.421600e+06
raw ugf_oa3 = 1.634440e+06
raw margin_oa1 = 4.776320e+02
raw margin_oa2 = 7.001840e+01
raw margin_oa3 = -1.240000e+02
"""


def test_figures_known_answer():
    figures = stability.read_figures(LOG)
    assert figures["pm_oa1_deg"] == pytest.approx(117.632)
    assert figures["pm_oa2_deg"] == pytest.approx(70.0184)
    assert figures["pm_oa3_deg"] == pytest.approx(-124.0)
    assert figures["ugf_oa2_mhz"] == pytest.approx(5.4216)
    assert figures["ugf_oa3_mhz"] == pytest.approx(1.63444)


def test_failed_measure_fails():
    log = LOG.replace("raw margin_oa2 = 7.001840e+01\n", "Error: measure  margin_oa2  (FIND) : out of interval\n")
    with pytest.raises(RuntimeError, match="ngspice"):
        stability.read_figures(log)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="oa3"):
        stability.read_figures(LOG.replace("raw ugf_oa3 = 1.634440e+06\n", ""))


def test_loop_gain_under_one_at_start_fails():
    with pytest.raises(RuntimeError, match="oa2 is 0.8"):
        stability.read_figures(LOG.replace("raw start_oa2 = 1.6e+02", "raw start_oa2 = 8.0e-01"))


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError, match="unparsed"):
        stability.read_figures(LOG.replace("5.421600e+06", "5.42.1e+06"))
