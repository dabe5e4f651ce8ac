import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def test_fingers_merge_with_flipped_areas():
    out, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    merged = devices(out)
    assert count == 3
    nets, params = merged["X0"]
    assert nets == ["a", "g", "b", "vdd", "sg13_hv_pmos"]
    assert merge_fingers.number(params["w"]) == pytest.approx(30e-6)
    assert params["ng"] == "3"
    # X1 is drawn with a and b exchanged, so its source area counts as drain area
    assert merge_fingers.number(params["ad"]) == pytest.approx(6e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(3e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx(30e-6)


def test_other_length_and_lines_kept():
    out, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    merged = devices(out)
    assert merged["X4"][1]["ng"] == "1"
    assert merged["X3"][1]["ng"] == "1"
    assert "X1" not in merged and "X2" not in merged
    assert any(line.startswith("C0 a vss 1.5f") for line in out)


def test_numbers_with_suffixes():
    assert merge_fingers.number("0.13937m") == pytest.approx(139.37e-6)
    assert merge_fingers.number("6.8p") == pytest.approx(6.8e-12)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("line", [
    "X9 a g b vdd sg13_hv_pmos w=10u l=2u ad=\n",
    "X9 a g b vdd sg13_hv_pmos w=1x0u l=2u\n",
    "X9 a g b vdd sg13_hv_pmos l=2u\n",
    "X9 a g b vdd sg13_hv_pmos w=10u l=2u ng=2\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt t a b g vdd\n", line, ".ends t\n"])


def test_file_without_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                          str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
