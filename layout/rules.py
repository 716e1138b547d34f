#!/usr/bin/env python3
"""Two of the kit's rules measured on a GDS: LU.b and the wide-metal spacing.

Usage: $PYTHON_EXE layout/rules.py CELL.gds
Exit status 0 when both hold, 1 on a violation, 2 when the check cannot run.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the drawn layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# Wide-line spacing: layer, width the line must exceed, run it must exceed, space (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class CannotRun(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path}: not readable as a layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CannotRun(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise CannotRun(f"{path}: the top cell is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """Polygon inscribed in a circle of this radius (dbu), so a reach it grants is never too long."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    """Everything within radius (dbu) of a tie."""
    covered = db.Region()
    if radius <= 0:
        return ties.dup()
    circle = disc(radius)
    for tie in ties.each():
        for piece in tie.decompose_convex():
            covered.insert(db.Polygon(piece).minkowski_sum(circle, False))
    return covered.merged() + ties


def latchup(layout, top):
    """LU.b: every part of N+ Activ outside NWell lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return [], "no N+ area outside NWell"

    far = nplus - reach(ties, round(TIE_REACH_UM / dbu))
    if not far.is_empty():
        findings = [f"LU.b: N+ beyond {TIE_REACH_UM:g} um of a substrate tie at {box_um(p.bbox(), dbu)}"
                    for p in far.each()]
        return findings, f"{ties.count()} substrate ties"

    # Farthest N+ point, to 0.1 um
    low, high = 0, round(TIE_REACH_UM / 0.1)
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, round(middle * 0.1 / dbu))).is_empty():
            high = middle
        else:
            low = middle
    return [], f"every N+ point lies within {high * 0.1:.1f} um of a tie ({ties.count()} substrate ties)"


def wide_spacing(layout, top):
    """Space beside a line wider than a bound, over a parallel run longer than a bound."""
    dbu = layout.dbu
    findings = []
    checked = []
    for metal, width, run, space in WIDE_SPACING:
        shapes = region(layout, top, METALS[metal])
        if shapes.is_empty():
            continue
        # Opening by just over half the width keeps the parts strictly wider than it.
        half = round(width / 2 / dbu) + 1
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            checked.append(f"{metal} has no line wider than {width:g} um")
            continue
        wide_edges = wide.edges() & shapes.edges()
        pairs = shapes.edges().separation_check(
            wide_edges, round(space / dbu), False, db.Edges.Projection, None,
            round(run / dbu) + 1, None)
        for pair in pairs.each():
            gap = pair.distance() * dbu
            findings.append(f"{metal}: {gap:.3f} um beside a line wider than {width:g} um "
                            f"over a run above {run:g} um (needs {space:g}) at {box_um(pair.bbox(), dbu)}")
        checked.append(f"{metal} wider than {width:g} um: {pairs.count()} too close")
    return findings, "; ".join(checked) if checked else "no metal"


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1])
        results = [("LU.b", *latchup(layout, top)), ("wide spacing", *wide_spacing(layout, top))]
    except CannotRun as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        return 2
    failed = False
    for name, findings, summary in results:
        print(f"{'FAIL' if findings else 'PASS'}  {name}: {summary}")
        for line in findings[:20]:
            print(f"      {line}")
        if len(findings) > 20:
            print(f"      and {len(findings) - 20} more")
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
