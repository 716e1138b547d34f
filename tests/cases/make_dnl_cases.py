#!/usr/bin/env python3
"""Types out the dnl cases of tests/cases (python3 tests/cases/make_dnl_cases.py)."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "benches"))
sys.path.insert(0, str(HERE.parent.parent))
import dnl_deck  # noqa: E402
from make_cases import BITS  # noqa: E402
from measure.trip import sum_dump_conductance  # noqa: E402

LSB = 1 / 64  # uA
VDD, DVDD = 1.2, 1.1
STEP = 0.5e-6  # s, the coarse grid; every edge gets samples of its own


def write(name, columns):
    """Table as ngspice writes it, with time to the picosecond."""
    names = list(columns)
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(f"{row[0]:.12g} " + " ".join(f"{value:.6g}" for value in row[1:]) + "\n")


def binary(weights):
    """Level of every code in LSB from the weights of bits 0 to 5 and one terminating unit."""
    return np.array([1 + sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in range(64)])


def dnl_run(upper, lower, holds, runt=None):
    """The dnl deck's stimulus into an ideal trigger.

    upper(a, b) and lower(a, b) give the trips in uA, the lower one negative. holds are the widths
    of the busy pulses after the edges of out, taken in turn. runt: (time, width) of a low pulse cut
    into a high stretch of out, with a hold-off after each of its edges.
    """
    knots, _, changes = dnl_deck.schedule()
    knot_t = np.array([when for when, _ in knots]) * 1e-6
    knot_v = np.array([value for _, value in knots])
    stop = knot_t[-1] + dnl_deck.TAIL * 1e-6
    release = dnl_deck.RELEASE * 1e-6

    # codes of the moment
    def codes(when):
        a = b = dnl_deck.CODES[0]
        for change, ladder, code in changes:
            if change * 1e-6 <= when:
                a, b = (code, b) if ladder == "a" else (a, code)
        return a, b

    # exact crossings of an ideal trigger on a fine grid
    fine = np.arange(release, stop, 10e-9)
    signal = np.interp(fine, knot_t, knot_v)
    edges = []
    state = 0
    for k in range(1, len(fine)):
        a, b = codes(fine[k])
        trip = upper(a, b) if state == 0 else lower(a, b)
        if (state == 0 and signal[k] >= trip) or (state == 1 and signal[k] <= trip):
            # a code change can move the trip past the input, which then turns at once
            fraction = (trip - signal[k - 1]) / (signal[k] - signal[k - 1]) if signal[k] != signal[k - 1] else 1.0
            edges.append(fine[k - 1] + min(max(fraction, 0.0), 1.0) * (fine[k] - fine[k - 1]))
            state = 1 - state
    if runt:
        edges += [runt[0], runt[0] + runt[1]]
        edges.sort()

    # busy pulses after every edge
    pulses = [(when + 1e-9, when + 1e-9 + holds[k % len(holds)]) for k, when in enumerate(edges)]

    events = [release] + edges + [end for pulse in pulses for end in pulse]
    events += [change * 1e-6 for change, _, _ in changes]
    coarse = np.arange(0, stop, STEP)
    coarse = coarse[np.min(np.abs(coarse[:, None] - np.array(events)[None, :]), axis=1) > 2e-9]
    t = np.union1d(coarse, [when + offset for when in events for offset in (-0.5e-9, 0.5e-9)])
    t = t[(t >= 0) & (t <= stop)]
    out = VDD * (np.searchsorted(edges, t) % 2)
    busy = np.zeros_like(t)
    for start, end in pulses:
        busy[(t > start) & (t < end)] = VDD
    a_code, b_code = np.array([codes(when) for when in t]).T
    columns = {"time": t, "v(sig)": np.interp(t, knot_t, knot_v), "v(out)": out, "v(pd)": DVDD * (t < release),
               "v(vdd)": np.full_like(t, VDD), "v(dvdd)": np.full_like(t, DVDD),
               "v(in)": np.full_like(t, 0.3002), "v(xdut.n2)": np.full_like(t, 0.3001),
               "v(xdut.vbuf)": np.full_like(t, 0.3), "v(xdut.xsplit.vgl)": np.full_like(t, 0.8),
               "v(xdut.xsplit.xsteer.busy)": busy}
    for name, code in (("a", a_code), ("b", b_code)):
        for bit in BITS:
            columns[f"v({name}{bit})"] = DVDD * ((code >> bit) & 1)
    return columns


def ideal(errors_up=None, errors_down=None):
    """Ideal ladders with the errors (uA) given for some crossings, by code of the crossed ladder."""
    errors_up, errors_down = errors_up or {}, errors_down or {}
    return (lambda a, b: (a + 1) * LSB + errors_up.get(a, 0.0),
            lambda a, b: -(b + 1) * LSB + errors_down.get(b, 0.0))


SHAPE = sum_dump_conductance()
# sum-to-dump current of each ladder per unit conductance (uA), as A1's offset at ff_hot gives it
SUM_DUMP = 0.006


if __name__ == "__main__":
    # ladder A: bit 5 wide by 0.3 LSB, 1% gain, 4 nA high; ladder B: bit 3 narrow by 0.2 LSB, 5 nA low;
    # both ladders' sum-to-dump current on each reading, as A1's offset at ff_hot gives it
    a_levels = binary([1, 2, 4, 8, 16, 32.3])
    b_levels = binary([1, 2, 4, 7.8, 16, 32])
    write("dnl_known.dat", dnl_run(lambda a, b: 0.004 + 1.01 * a_levels[a] * LSB - SUM_DUMP * (SHAPE[a] + SHAPE[b]),
                                   lambda a, b: -0.005 - b_levels[b] * LSB - SUM_DUMP * (SHAPE[a] + SHAPE[b]),
                                   [0.4e-6]))

    # worst trip errors: upper +20 nA at a = 31, lower -12 nA at b = 63, and a runt as code a turns to 8
    _, _, changes = dnl_deck.schedule()
    turn = [when for when, ladder, code in changes if ladder == "a" and code == 8][0]
    write("dnl_upper_worst.dat", dnl_run(*ideal({31: 0.020, 8: -0.009}, {63: -0.012, 2: 0.005}), [0.3e-6, 0.5e-6],
                                         runt=((turn + 0.5) * 1e-6, 0.6e-6)))
    # the same sizes with upper and lower swapped, and the long hold-off first
    write("dnl_lower_worst.dat", dnl_run(*ideal({63: -0.012, 2: 0.005}, {31: 0.020, 8: -0.009}), [0.5e-6, 0.3e-6]))

    # binary ladders whose check codes miss: a = 63 by +0.6 LSB, b = 31 by +0.3 LSB
    write("dnl_check_miss.dat", dnl_run(*ideal({63: 0.6 * LSB}, {31: -0.3 * LSB}), [0.4e-6]))

    # the lower trip at b = 16 lies beyond the park
    write("dnl_no_fall.dat", dnl_run(*ideal({}, {16: -3.0}), [0.4e-6]))
