#!/usr/bin/env python3
"""Types out the cosim waveform cases of tests/cases (python3 tests/cases/make_cosim_cases.py)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import write  # noqa: E402

HERE = Path(__file__).resolve().parent
LEVEL = 1.2
LSB = 1 / 64
HOLD = 2.1e-6
DECISION_DELAY = 0.2e-6


def run(upper_shift=0.0, lower_shift=0.0, forced=True, decision=True, glitch=False, codes=(15, 23), bump=False):
    """Waveform of the cosim deck's sequence with an ideal trigger; shifts in LSB move the trips
    after the code writes, bump trips the reset codes before the writes, forced=False lets out
    stay high through power-down, glitch flips b0 for 1 us while awake."""
    t = np.round(np.arange(0, 20e-6, 0.05e-6), 12)
    times = [0, 8.5e-6, 9.5e-6, 13.5e-6, 15e-6, 19e-6, 19.5e-6]
    levels = [0.1, 0.1, 0.23, 0.27, -0.355, -0.395, 0]
    if bump:
        times[1:1] = [2.9e-6, 3.4e-6, 3.8e-6]
        levels[1:1] = [0.1, 0.6, 0.1]
    signal = np.interp(t, times, levels)
    pd = (t < 0.85e-6) | ((t >= 4.1e-6) & (t < 5.1e-6))
    a_code = np.where(t < 4.6e-6, 31, codes[0])
    b_code = np.where(t < 0.3e-6, 31, codes[1])
    if glitch:
        b_code = np.where((t >= 16e-6) & (t < 17e-6), b_code ^ 1, b_code)
    falls = [0.85e-6, 5.1e-6]
    holding = pd | np.array([any(0 <= when - fall < HOLD for fall in falls) for when in t])

    out = np.zeros_like(t)
    state = 0
    for k, when in enumerate(t):
        final = when >= 5.1e-6
        upper = (a_code[k] + 1) * LSB + (upper_shift * LSB if final else 0)
        lower = (b_code[k] + 1) * LSB - (lower_shift * LSB if final else 0)
        if holding[k]:
            if forced:
                state = 0
        elif state == 0 and signal[k] >= upper:
            state = 1
        elif state == 1 and signal[k] <= -lower:
            state = 0
        out[k] = LEVEL * state

    steps = int(round(DECISION_DELAY / 0.05e-6))
    follow = np.concatenate([np.zeros(steps), out[:-steps]]) if decision else np.zeros_like(t)
    ihold = np.where(pd, 0.0, 0.8)
    columns = {"time": t, "v(sig)": signal, "v(out)": out, "v(pd)": LEVEL * pd, "v(vdd)": np.full_like(t, LEVEL),
               "v(dvdd)": np.full_like(t, LEVEL)}
    for bit in range(5, -1, -1):
        columns[f"v(a{bit})"] = LEVEL * ((a_code >> bit) & 1)
    for bit in range(5, -1, -1):
        columns[f"v(b{bit})"] = LEVEL * ((b_code >> bit) & 1)
    columns["v(ready)"] = np.zeros_like(t)
    columns["v(decision)"] = follow
    columns["v(xdut.xsplit.hold)"] = LEVEL * holding
    columns["v(xdut.xsplit.ihold)"] = ihold
    return columns


def main():
    write("cosim_good.dat", run())
    write("cosim_upper_worst.dat", run(upper_shift=1.0, lower_shift=0.25))
    write("cosim_lower_worst.dat", run(upper_shift=-0.25, lower_shift=-1.0))
    write("cosim_forced.dat", run(bump=True))
    write("cosim_not_forced.dat", run(forced=False, bump=True))
    write("cosim_no_decision.dat", run(decision=False))
    write("cosim_code_glitch.dat", run(glitch=True))
    write("cosim_codes_swapped.dat", run(codes=(23, 15)))


if __name__ == "__main__":
    main()
