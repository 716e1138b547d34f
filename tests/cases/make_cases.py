#!/usr/bin/env python3
"""Types out the waveform cases of tests/cases (python3 tests/cases/make_cases.py)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BITS = range(5, -1, -1)


def write(name, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def trigger(t, signal, alpha, beta, pd, vdd, delay):
    """Ideal trigger with trips alpha and -beta (uA) and a pure delay, low in power-down."""
    out = np.zeros_like(t)
    state = 0
    for k in range(len(t)):
        if pd[k]:
            state = 0
        elif state == 0 and signal[k] >= alpha[k]:
            state = 1
        elif state == 1 and signal[k] <= -beta[k]:
            state = 0
        out[k] = state
    shifted = np.interp(t - delay, t, out, left=0)
    return vdd * shifted


def func_case():
    # wake, triangle at alpha 3/4 beta 1/4, power-down, codes 0 and 0, wake, triangle
    t = np.arange(0, 440e-6, 0.5e-6)
    signal = np.interp(t, [0, 10e-6, 60e-6, 160e-6, 210e-6, 230e-6, 280e-6, 380e-6, 430e-6, 440e-6],
                       [0, 0, 1.5, -1.5, 0, 0, 1.5, -1.5, 0, 0])
    pd = (t < 2e-6) | ((t > 215e-6) & (t < 222e-6)) | (t > 435e-6)
    first = t < 218e-6
    a_code = np.where(first, 47, 0)
    b_code = np.where(first, 15, 0)
    alpha = (a_code + 1) / 64
    beta = (b_code + 1) / 64
    vdd, dvdd = 1.2, 1.2
    columns = {"time": t, "v(sig)": signal, "v(out)": trigger(t, signal, alpha, beta, pd, vdd, 300e-9),
               "v(pd)": dvdd * pd, "v(vdd)": np.full_like(t, vdd), "v(dvdd)": np.full_like(t, dvdd)}
    for name, code in (("a", a_code), ("b", b_code)):
        for bit in BITS:
            columns[f"v({name}{bit})"] = dvdd * ((code >> bit) & 1)
    write("func_good.dat", columns)

    # the same run with the ladder roles swapped: out follows the inverse decision
    broken = dict(columns)
    broken["v(out)"] = vdd - columns["v(out)"]
    broken["v(out)"][pd] = 0.0
    write("func_inverted.dat", broken)


def hyst_case():
    # trips at +0.52 and -0.47 uA (width error +1%, centre +2.5%), sink at 150 mV
    t = np.arange(0, 431e-6, 1e-6)
    signal = np.interp(t, [0, 10e-6, 14e-6, 214e-6, 224e-6, 424e-6, 430e-6, 431e-6],
                       [0, 0, 0.4, 0.6, -0.4, -0.6, 0, 0])
    pd = t < 2e-6
    alpha = np.full_like(t, 0.52)
    beta = np.full_like(t, 0.47)
    vdd = 1.2
    columns = {"time": t, "v(sig)": signal, "v(out)": trigger(t, signal, alpha, beta, pd, vdd, 0.0),
               "v(pd)": vdd * pd, "v(vdd)": np.full_like(t, vdd), "v(dvdd)": np.full_like(t, vdd)}
    for name in "ab":
        for bit in BITS:
            columns[f"v({name}{bit})"] = np.full_like(t, vdd * ((31 >> bit) & 1))
    columns["v(xdut.xsplit.ia)"] = np.where(t < 6e-6, 0.05, 0.15 + 0.01 * (t > 214e-6))
    write("hyst_known.dat", columns)


if __name__ == "__main__":
    func_case()
    hyst_case()
