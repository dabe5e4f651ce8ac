import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
import noise_contributions  # noqa: E402

KNOWN = """\
onoise_total = 1.300000e-05
onoise_total_n.xlow.xcore.xoa1.xm1.nsg13_hv_pmos = 2.0e+04
onoise_total_n.xlow.xcore.xoa1.xm1.nsg13_hv_pmos_idid = 3.0e-06
onoise_total_n.xlow.xcore.xoa1.xm3.nsg13_hv_nmos_flicker = 4.0e-06
onoise_total_n.xlow.xcore.xres.xr1a.nr1 = 1.0e+04
onoise_total_n.xlow.xcore.xres.xr1a.nr1_body thermal noise = 1.2e-05
onoise_total_n.xhigh.xcore.xoa2.xm1.nsg13_hv_pmos_idid = 9.0e-06
"""


def test_groups_known_answer():
    total, groups = noise_contributions.contributions(KNOWN.splitlines(), "xlow")
    assert total == pytest.approx(13e-6)
    assert groups["oa1"] == pytest.approx(5e-6, rel=1e-9)
    assert groups["resistor thermal"] == pytest.approx(12e-6, rel=1e-9)
    assert "oa2" not in groups


def test_other_copy_is_left_out():
    lines = KNOWN.replace("onoise_total = 1.300000e-05", "onoise_total = 9.0e-06").splitlines()
    total, groups = noise_contributions.contributions(lines, "xhigh")
    assert groups == {"oa2": pytest.approx(9e-6)}


def test_sum_off_total_fails():
    lines = KNOWN.replace("1.300000e-05", "2.600000e-05").splitlines()
    with pytest.raises(ValueError, match="add up"):
        noise_contributions.contributions(lines, "xlow")


def test_garbled_line_fails():
    lines = KNOWN.splitlines() + ["onoise_total_n.xlow.xcore.xoa3.xm1 3.0e-06"]
    with pytest.raises(ValueError, match="unparsed"):
        noise_contributions.contributions(lines, "xlow")


def test_missing_total_fails():
    lines = [line for line in KNOWN.splitlines() if not line.startswith("onoise_total =")]
    with pytest.raises(ValueError, match="no onoise_total"):
        noise_contributions.contributions(lines, "xlow")


def test_empty_copy_fails():
    with pytest.raises(ValueError, match="no contribution"):
        noise_contributions.contributions(KNOWN.splitlines(), "xmid")
