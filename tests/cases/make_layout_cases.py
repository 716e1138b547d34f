#!/usr/bin/env python3
"""Small GDS cases for layout/rules.py, written at test time ($PYTHON_EXE tests/cases/make_layout_cases.py DIR)."""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def tie(self, x, y, contact=True):
        """1 um square substrate tie with its lower left corner at (x, y)."""
        self.box("Activ", x, y, x + 1, y + 1)
        self.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contact:
            self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def lines(self, layer, width, gap, run, neighbour=0.2, x=0.0, y=0.0):
        """A line of this width and a neighbour beside it, side by side over run um."""
        self.box(layer, x, y, x + width, y + run)
        self.box(layer, x + width + gap, y, x + width + gap + neighbour, y + run)

    def write(self, path):
        self.layout.write(str(path))


def cases():
    made = {}

    # N+ with a tie at a known distance
    def lu(name, tie_x, tie_y, **keywords):
        case = Case()
        case.nplus(0, 0, 1, 1)
        case.tie(tie_x, tie_y, **keywords)
        made[name] = case

    # The far corner of the N+ square at (0, 0) sets the distance.
    lu("lu_near", 19.5, 0)            # 19.5 um straight across
    lu("lu_far", 20.5, 0)             # 20.5 um
    lu("lu_diagonal_near", 14, 14)    # 19.80 um on the diagonal
    lu("lu_diagonal_far", 14.2, 14.2) # 20.08 um, only 14.2 um along either axis
    lu("lu_no_contact", 5, 0, contact=False)

    case = Case()
    case.nplus(0, 0, 25, 1)           # reaches 5 to 30 um from the tie
    case.tie(-6, 0)
    made["lu_partly_far"] = case

    case = Case()
    case.box("NWell", -1, -1, 3, 3)
    case.nplus(0, 0, 2, 2)
    case.tie(40, 0)
    made["lu_in_nwell"] = case

    # Wide lines: each case holds one neighbour pair
    def metal(name, *arguments, **keywords):
        case = Case()
        case.lines(*arguments, **keywords)
        made[name] = case

    metal("m1_wide_close", "Metal1", 0.5, 0.20, 2.0)
    metal("m1_wide_spaced", "Metal1", 0.5, 0.22, 2.0)
    metal("m1_wide_short_run", "Metal1", 0.5, 0.20, 1.0)
    metal("m1_narrow_close", "Metal1", 0.3, 0.18, 5.0)
    metal("m1_ten_close", "Metal1", 12.0, 0.5, 12.0)
    metal("m1_ten_spaced", "Metal1", 12.0, 0.6, 12.0)
    metal("m2_wide_close", "Metal2", 0.45, 0.23, 2.0)
    metal("m2_wide_spaced", "Metal2", 0.45, 0.24, 2.0)
    metal("m2_narrow_close", "Metal2", 0.39, 0.21, 5.0)
    metal("m3_ten_close", "Metal3", 12.0, 0.5, 12.0)
    metal("m3_ten_short_run", "Metal3", 12.0, 0.5, 10.0)
    metal("m5_wide_close", "Metal5", 0.45, 0.23, 2.0)
    metal("tm2_close", "TopMetal2", 6.0, 4.5, 60.0, neighbour=2.0)
    metal("tm2_spaced", "TopMetal2", 6.0, 5.0, 60.0, neighbour=2.0)
    metal("tm2_short_run", "TopMetal2", 6.0, 4.5, 50.0, neighbour=2.0)
    metal("tm2_narrow_close", "TopMetal2", 5.0, 4.5, 60.0, neighbour=2.0)

    # A clean cell with a bit of everything
    case = Case()
    case.nplus(0, 0, 2, 2)
    case.tie(10, 0)
    case.lines("Metal1", 1.0, 0.22, 5.0, x=0)
    case.lines("Metal2", 0.5, 0.24, 5.0, x=3)
    case.lines("Metal3", 12.0, 0.6, 12.0, x=6)
    case.lines("TopMetal2", 6.0, 5.0, 60.0, neighbour=2.0, x=20)
    made["clean"] = case

    made["empty"] = Case()
    return made


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in cases().items():
        case.write(folder / f"{name}.gds")
