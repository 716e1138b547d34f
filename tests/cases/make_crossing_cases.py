#!/usr/bin/env python3
"""Types out the slow-crossing cases of tests/cases (python3 tests/cases/make_crossing_cases.py)."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from make_cases import BITS, trigger, write  # noqa: E402

# codes of each wake and the trip errors (uA) built into the trigger
PAIRS = [(0, 0), (31, 31), (47, 15)]


def crossing_run(errors, holds, runt=None):
    """Three wakes, each a ramp up through +alpha and down through -beta; errors: [(upper, lower)] in uA.

    holds: widths of the busy pulses after the edges of out, taken in turn.
    runt: (time, width) of an extra low pulse cut into a high stretch of out.
    """
    t = np.arange(0, 150e-6, 0.1e-6)
    knots_t, knots_v = [0], [0]
    pd = np.zeros_like(t, dtype=bool)
    a_code = np.zeros_like(t, dtype=int)
    b_code = np.zeros_like(t, dtype=int)
    upper = np.zeros_like(t)
    lower = np.zeros_like(t)
    for k, (a, b) in enumerate(PAIRS):
        start = 50e-6 * k
        inside = t >= start
        a_code[inside], b_code[inside] = a, b
        upper[inside] = (a + 1) / 64 + errors[k][0]
        lower[inside] = (b + 1) / 64 - errors[k][1]
        pd |= (t >= start) & (t < start + 2e-6)
        knots_t += [start + 5e-6, start + 20e-6, start + 40e-6, start + 48e-6]
        knots_v += [0, (a + 1) / 64 + 0.05, -(b + 1) / 64 - 0.05, 0]
    pd |= t >= 148e-6
    signal = np.interp(t, knots_t, knots_v)
    vdd, dvdd = 1.2, 1.1
    out = trigger(t, signal, upper, lower, pd, vdd, 0.0)
    if runt:
        out[(t >= runt[0]) & (t < runt[0] + runt[1])] = 0.0
    busy = np.zeros_like(t)
    for k, edge in enumerate(np.nonzero(np.diff(out > 0.5 * vdd))[0]):
        busy[(t > t[edge]) & (t <= t[edge] + holds[k % len(holds)])] = vdd
    columns = {"time": t, "v(sig)": signal, "v(out)": out, "v(pd)": dvdd * pd,
               "v(vdd)": np.full_like(t, vdd), "v(dvdd)": np.full_like(t, dvdd),
               "v(xdut.xsplit.xsteer.busy)": busy}
    for name, code in (("a", a_code), ("b", b_code)):
        for bit in BITS:
            columns[f"v({name}{bit})"] = dvdd * ((code >> bit) & 1)
    return columns


if __name__ == "__main__":
    # trip errors of up to 12 nA, one edge a crossing
    write("noisy_clean.dat", crossing_run([(0.004, 0.002), (0.012, -0.003), (-0.005, -0.009)], [0.3e-6, 0.5e-6]))
    # no error, and a 0.3 us runt in the high stretch of the second wake
    write("noisy_runt.dat", crossing_run([(0, 0)] * 3, [0.4e-6], runt=(70e-6, 0.3e-6)))
