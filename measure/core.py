#!/usr/bin/env python3
"""DNL of the core's two ladders from the core bench's table: python3 measure/core.py [FOLDER]."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import trip  # noqa: E402

CODES = 2 ** trip.CODE_BITS
LADDERS = ("a", "b")


def read_sweep(path):
    """Sum and feed currents of each ladder, by code, from lines 'ladder code sum_na feed_na'."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise trip.MeasureError(f"{path}: no such file; the deck did not write its sweep")
    if lines[0].split() != ["ladder", "code", "sum_na", "feed_na"]:
        raise trip.MeasureError(f"{path}: header is not 'ladder code sum_na feed_na'")
    rows = {ladder: {} for ladder in LADDERS}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in LADDERS:
            raise trip.MeasureError(f"{path}, line {number}: cannot read '{line}'")
        try:
            code = int(fields[1])
            sum_na, feed_na = float(fields[2]), float(fields[3])
        except ValueError:
            raise trip.MeasureError(f"{path}, line {number}: cannot read '{line}'")
        if not 0 <= code < CODES or code in rows[fields[0]] or not np.isfinite([sum_na, feed_na]).all():
            raise trip.MeasureError(f"{path}, line {number}: code {fields[1]} out of range, repeated or not finite")
        rows[fields[0]][code] = (sum_na, feed_na)
    sweeps = {}
    for ladder, table in rows.items():
        if len(table) != CODES:
            raise trip.MeasureError(f"{path}: ladder {ladder} has {len(table)} of {CODES} codes")
        sweeps[ladder] = np.array([table[code] for code in range(CODES)])
    return sweeps


def feed_dnl(sums, feeds):
    """Worst |DNL| in LSB of a ladder's sum current, 1 LSB being 1/64 of its mean feed."""
    sums, feeds = np.asarray(sums, dtype=float), np.asarray(feeds, dtype=float)
    if sums.shape != (CODES,) or feeds.shape != (CODES,):
        raise trip.MeasureError(f"a ladder sweep needs {CODES} sum and feed currents")
    lsb = np.mean(feeds) / CODES
    if lsb <= 0:
        raise trip.MeasureError("the feed current is not positive")
    if sums[-1] <= sums[0]:
        raise trip.MeasureError("the sum current does not rise with the code")
    return float(np.max(np.abs(np.diff(sums) / lsb - 1.0)))


def worst_dnl(sweeps):
    """Worst |DNL| of each ladder and of both."""
    each = {ladder: feed_dnl(sweep[:, 0], sweep[:, 1]) for ladder, sweep in sweeps.items()}
    return each, max(each.values())


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        each, worst = worst_dnl(read_sweep(Path(folder) / "core.dat"))
    except trip.MeasureError as error:
        sys.exit(f"core: {error}")
    for ladder, value in each.items():
        print(f"{ladder}_dnl_lsb = {value:.6g}")
    print(f"dnl_lsb = {worst:.6g}")


if __name__ == "__main__":
    main(sys.argv)
