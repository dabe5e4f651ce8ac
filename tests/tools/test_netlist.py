import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.45u", 0.45e-6), ("139.37u", 139.37e-6), ("10k", 10e3), ("1meg", 1e6),
    ("1MEG", 1e6), ("1m", 1e-3), ("50f", 50e-15), (".5p", 0.5e-12), ("-3", -3.0), ("2.5e-3", 2.5e-3),
    ("1e3n", 1e-6),
])
def test_number_known_answers(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x0u", "2 u", "1..2u", "2uu", "w=2u"])
def test_garbled_number_fails(text):
    with pytest.raises(netlist.NetlistError, match="not a number"):
        netlist.number(text)


def test_logical_lines_join_and_drop_comments():
    text = "* title\n\nxa a b$c model $ note\n+ w=2u\n* between\n+ l=1u ; more\nc1 a 0 1p\n"
    assert netlist.logical_lines(text) == [(3, "xa a b$c model w=2u l=1u"), (7, "c1 a 0 1p")]


def test_leading_continuation_fails():
    with pytest.raises(netlist.NetlistError, match="line 2: continuation"):
        netlist.logical_lines("* title\n+ w=2u\n")


def test_joined_keeps_every_other_line():
    lines = ["* extracted\n", "X0 a g b vdd sg13_hv_pmos\n", "+ w=1u l=2u\n", "C0 a vss 1.5f\n", "+ orphan\n"]
    assert netlist.joined(lines) == ["* extracted\n", "X0 a g b vdd sg13_hv_pmos w=1u l=2u\n",
                                     "C0 a vss 1.5f orphan\n"]
    assert netlist.joined(["+ first\n"]) == ["+ first\n"]


@pytest.mark.parametrize("line, parts", [
    ("XM1 D G S B sg13_hv_nmos w=2u l={lmin}", ("xm1", ["d", "g", "s", "b"], "sg13_hv_nmos", ["w=2u", "l={lmin}"])),
    ("m2 d g s b nch w=1u", ("m2", ["d", "g", "s", "b"], "nch", ["w=1u"])),
    ("Cw1 x3 vss 2.3e-16", ("cw1", ["x3", "vss"], "2.3e-16", [])),
    ("r1 a b 10k tc1=0", ("r1", ["a", "b"], "10k", ["tc1=0"])),
])
def test_split_element_known_answers(line, parts):
    assert netlist.split_element(4, line) == parts


@pytest.mark.parametrize("line, message", [
    ("x1 amp", "line 4: instance with no nodes"),
    ("m1 d g s nch", "MOS needs four nodes"),
    ("c1 a 1p", "two nodes and a value"),
    ("q1 c b e npn", "unknown element"),
    ("x1 a b amp w= l=1u", "unparsed parameter"),
])
def test_garbled_element_fails(line, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.split_element(4, line)


def test_read_subckts_known_answer():
    lines = [(1, ".include child.sp"), (2, ".SUBCKT Amp IN out vdd=3.3"), (3, "xm out in amp2"), (4, ".ends amp")]
    subckts, outside = netlist.read_subckts(lines)
    assert subckts == {"amp": (["in", "out"], [(3, "xm out in amp2")])}
    assert outside == [(1, ".include child.sp")]


@pytest.mark.parametrize("lines, message", [
    ([(1, ".subckt a x"), (2, ".subckt b y")], "line 2: .subckt inside .subckt a"),
    ([(1, ".ends a")], "line 1: .ends with no .subckt"),
    ([(1, ".subckt a x"), (2, "r1 x 0 1k")], ".subckt a has no .ends"),
    ([(1, ".subckt")], ".subckt with no name"),
])
def test_garbled_subckt_fails(lines, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_subckts(lines)


def test_read_follows_includes():
    subckts = netlist.read(CASES / "netlist_top.sp")
    assert sorted(subckts) == ["amp", "load", "top"]
    assert subckts["top"]["ports"] == ["in", "out", "vdd", "vss"]
    assert subckts["load"]["ports"] == ["a", "b", "vss"]
    # r1 is not an instance
    assert [i["name"] for i in subckts["top"]["instances"]] == ["xamp", "xload"]
    assert subckts["top"]["instances"][1] == {"name": "xload", "nodes": ["mid", "out", "vss"], "model": "load",
                                              "params": {"r": "10k", "c": "50f"}}
    xn = subckts["amp"]["instances"][1]
    assert (xn["name"], xn["nodes"], xn["model"]) == ("xn", ["out", "in", "vss", "vss"], "sg13_hv_nmos")
    assert netlist.number(xn["params"]["w"]) == pytest.approx(139.37e-6)
    assert subckts["amp"]["instances"][0]["params"] == {"w": "2u", "l": "0.45u", "ng": "2"}


def test_garbled_file_fails_with_its_name(tmp_path):
    child = (CASES / "netlist_child.sp").read_text().replace("l=19u", "l=")
    (tmp_path / "netlist_child.sp").write_text(child)
    (tmp_path / "top.sp").write_text((CASES / "netlist_top.sp").read_text())
    with pytest.raises(netlist.NetlistError, match=r"netlist_child.sp: line 9: unparsed parameter 'l='"):
        netlist.read(tmp_path / "top.sp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read(tmp_path / "none.sp")
    (tmp_path / "top.sp").write_text((CASES / "netlist_top.sp").read_text())
    with pytest.raises(FileNotFoundError, match="netlist_child.sp"):
        netlist.read(tmp_path / "top.sp")
