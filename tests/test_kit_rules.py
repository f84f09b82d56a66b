import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

METAL1 = (8, 0)
METAL2 = (10, 0)


def cell_with(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


# LATCH-UP
# The N+ box is 1 um wide, so its far edge lies one micron beyond the gap
@pytest.mark.parametrize("gap, reach", [(5.0, 6.0), (15.0, 16.0)])
def test_latchup_reach_is_the_distance_to_the_tie(gap, reach):
    tie = [(kit_rules.ACTIV, (0, 0, 1, 1)), (kit_rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
    n_plus = [(kit_rules.ACTIV, (1 + gap, 0, 2 + gap, 1))]
    layout, cell = cell_with(tie + n_plus)
    assert kit_rules.latchup_reach(layout, cell) == pytest.approx(reach, abs=kit_rules.STEP_UM)


def test_far_n_plus_fails_and_n_plus_in_a_well_is_exempt():
    tie = [(kit_rules.ACTIV, (0, 0, 1, 1)), (kit_rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
    far = [(kit_rules.ACTIV, (30, 0, 31, 1))]
    layout, cell = cell_with(tie + far)
    assert kit_rules.latchup_reach(layout, cell) > kit_rules.LATCHUP_UM
    layout, cell = cell_with(tie + far + [(kit_rules.NWELL, (29, -1, 32, 2))])
    assert kit_rules.latchup_reach(layout, cell) == 0.0


def test_n_plus_without_any_tie_fails():
    layout, cell = cell_with([(kit_rules.ACTIV, (0, 0, 1, 1))])
    with pytest.raises(kit_rules.RuleError, match="no substrate tie"):
        kit_rules.latchup_reach(layout, cell)


# WIDE-LINE SPACING
@pytest.mark.parametrize("width, gap, run, violations", [
    (0.5, 0.20, 2.0, 1),    # wide, too close, long run
    (0.5, 0.23, 2.0, 0),    # wide, far enough
    (0.5, 0.20, 0.8, 0),    # wide, too close, but the run is short
    (0.25, 0.20, 2.0, 0),   # narrow lines keep the plain rule
])
def test_metal1_wide_spacing(width, gap, run, violations):
    layout, cell = cell_with([(METAL1, (0, 0, run, width)), (METAL1, (0, width + gap, run, width + gap + 0.2))])
    found, smallest = kit_rules.wide_spacing(layout, cell, METAL1, 0.30, 0.22, 1.0)
    assert found == violations
    if width > 0.3 and run > 1.0:
        assert smallest == pytest.approx(gap, abs=1e-3)


def test_metal2_uses_its_own_width_and_space():
    # 0.35 um is wide on Metal1 but not on Metal2; 0.23 um is short of Metal2's 0.24 um
    layout, cell = cell_with([(METAL2, (0, 0, 3, 0.35)), (METAL2, (0, 0.58, 3, 0.8)),
                              (METAL2, (5, 0, 8, 0.45)), (METAL2, (5, 0.68, 8, 0.9))])
    found, _ = kit_rules.wide_spacing(layout, cell, METAL2, 0.39, 0.24, 1.0)
    assert found == 1


def test_check_on_a_missing_cell_fails(tmp_path):
    layout, _ = cell_with([(METAL1, (0, 0, 1, 1))])
    path = tmp_path / "one.gds"
    layout.write(str(path))
    with pytest.raises(kit_rules.RuleError, match="no cell"):
        kit_rules.check(str(path), "ring")
    assert kit_rules.main([str(tmp_path / "none.gds"), "ring"]) == 2
