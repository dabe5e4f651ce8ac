import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402

METAL2, ACTIV, PSD, NWELL = (10, 0), (1, 0), (14, 0), (31, 0)


def drawn(*shapes):
    """A one-cell layout of (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def lines(width_a, width_b, space, run=3.42):
    """Two Metal2 lines one above the other, facing over run."""
    return drawn((METAL2, 0, 0, run, width_a), (METAL2, 0, width_a + space, run, width_a + space + width_b))


def test_two_wide_lines_too_close():
    # the level shifter's drain and gate bars as first drawn
    found = layout_rules.check(*lines(0.40, 0.44, 0.21))
    assert found["M2.e"] == [(1.71, 0.505)]
    assert found["M2.f"] == []


def test_wide_lines_at_the_rule():
    assert layout_rules.check(*lines(0.40, 0.44, 0.24))["M2.e"] == []


def test_one_wide_line_is_enough():
    assert len(layout_rules.check(*lines(0.30, 0.40, 0.22))["M2.e"]) == 1


def test_narrow_lines_need_only_the_plain_space():
    assert layout_rules.check(*lines(0.39, 0.39, 0.21))["M2.e"] == []


def test_short_run_is_exempt():
    assert layout_rules.check(*lines(0.40, 0.40, 0.21, run=1.0))["M2.e"] == []


def test_notch_of_one_line():
    # a U of wide arms 0.22 apart: the space is a notch in one polygon
    found = layout_rules.check(*drawn((METAL2, 0, 0, 3, 0.5), (METAL2, 0, 0.72, 3, 1.22), (METAL2, 2.5, 0, 3, 1.22)))
    assert len(found["M2.e"]) == 1


def test_diffusion_far_from_its_tie():
    # 30 um of N+ with a tie under its lower end: the top 8.5 um is too far
    layout, cell = drawn((ACTIV, 0, 0, 5, 1), (PSD, -0.2, -0.2, 5.2, 1.2), (ACTIV, 0, 1.5, 5, 31.5))
    found = layout_rules.check(layout, cell)
    assert len(found["LU.b"]) == 1
    assert found["LU.b"][0][1] > 21.0


def test_diffusion_tied_at_both_ends():
    layout, cell = drawn((ACTIV, 0, 0, 5, 1), (PSD, -0.2, -0.2, 5.2, 1.2), (ACTIV, 0, 1.5, 5, 31.5),
                         (ACTIV, 0, 32, 5, 33), (PSD, -0.2, 31.8, 5.2, 33.2))
    assert layout_rules.check(layout, cell)["LU.b"] == []


def test_diffusion_in_nwell_is_not_judged():
    layout, cell = drawn((ACTIV, 0, 0, 5, 1), (PSD, -0.2, -0.2, 5.2, 1.2), (ACTIV, 0, 1.5, 5, 31.5),
                         (NWELL, -1, 1.2, 6, 32.5))
    assert layout_rules.check(layout, cell)["LU.b"] == []


def test_every_rule_is_reported(capsys):
    layout, cell = lines(0.40, 0.44, 0.21)
    assert layout_rules.report("blocks", "case", layout_rules.check(layout, cell)) == 1
    out = capsys.readouterr().out.splitlines()
    assert "MISS blocks:drc:case/M2.e: 1 at (1.71, 0.505)" in out
    assert len(out) == 11 and sum(line.startswith("pass ") for line in out) == 10
