import argparse
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Wide-line spacing: layer, width above which a line is wide, space over a run above 1 um,
# and the space where width and run both pass 10 um (TopMetal2: its own width and run)
WIDE_RULES = (
    ("Metal1", (8, 0), 0.30, 0.22, 1.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0, None, None),
)
LATCHUP_UM = 20.0               # every N+ area outside a well within this of a substrate tie
STEP_UM = 0.25
REACH_UM = 5.0                  # how far the wide-line measurement looks


class RuleError(RuntimeError):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


# LATCH-UP
# Returns the distance within which a substrate tie covers every part of every N+ area
# outside a well, in steps of STEP_UM
def latchup_reach(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    n_plus = (activ - psd) - well
    ties = (activ & psd) - well
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ area outside a well but no substrate tie")
    reach = 0.0
    while reach <= LATCHUP_UM + STEP_UM:
        grown = ties.sized(int(round(reach / dbu)), int(round(reach / dbu)), 2)
        if (n_plus - grown).is_empty():
            return reach
        reach += STEP_UM
    return reach


# WIDE-LINE SPACING
# Returns (violations, smallest space beside a wide part over the rule's run, or None). A
# separation check between a layer and its own wide part finds nothing where they overlap, so
# every space of the layer is taken and kept where one of its edges lies on a wide part.
def wide_spacing(layout, cell, layer, width, space, run):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = int(round(width / 2 / dbu))
    wide_edges = metal.sized(-half).sized(half).edges()
    if wide_edges.is_empty():
        return 0, None
    near = metal.space_check(int(round(REACH_UM / dbu)), False, db.Metrics.Projection, None,
                             int(round(run / dbu)) + 1, None)
    distances = []
    for pair in near.each():
        sides = (db.Edges([pair.first]), db.Edges([pair.second]))
        if any(not (side & wide_edges).is_empty() for side in sides):
            distances.append(pair.distance() * dbu)
    violations = sum(1 for distance in distances if distance < space - 1e-6)
    return violations, (min(distances) if distances else None)


def check(path, name):
    layout, cell = load(path, name)
    lines = []
    errors = 0

    reach = latchup_reach(layout, cell)
    lines.append(f"lu_b_reach_um = {reach:g}")
    if reach > LATCHUP_UM:
        lines.append(f"{name}: LU.b: N+ area farther than {LATCHUP_UM:g} um from a substrate tie")
        errors += 1

    for label, layer, width, space, run, wide10, space10 in WIDE_RULES:
        checks = [(width, space, run, "")]
        if wide10:
            checks.append((wide10, space10, wide10, "_10um"))
        for rule_width, rule_space, rule_run, suffix in checks:
            violations, smallest = wide_spacing(layout, cell, layer, rule_width, rule_space, rule_run)
            key = f"{label.lower()}_wide{suffix}"
            lines.append(f"{key}_violations = {violations}")
            if smallest is not None:
                lines.append(f"{key}_space_um = {smallest:g}")
            if violations:
                lines.append(f"{name}: {label} lines wider than {rule_width:g} um need {rule_space:g} um "
                             f"over a run above {rule_run:g} um: {violations} places")
                errors += 1
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/kit_rules.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        lines, errors = check(args.gds, args.cell)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
