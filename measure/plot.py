#!/usr/bin/env python3
"""Datasheet plots from bench waveforms: python3 measure/plot.py KIND WAVEFORM PNG."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import post, trip  # noqa: E402


def hysteresis(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = post.Run(table)
    start, _ = run.wakes()[0]
    awake = run.t > start + 5e-6
    rises, falls = trip.trip_levels(run.edges, run.t, run.signal)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(run.signal[awake], run.out[awake], color="tab:blue")
    for level in rises[:1] + falls[:1]:
        axis.axvline(level, color="tab:gray", linestyle=":")
    axis.set_xlabel("I_IN (uA)")
    axis.set_ylabel("out (V)")
    axis.set_title(f"alpha = beta = 1/2: trips {rises[0]:+.4f} and {falls[0]:+.4f} uA")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"upper trip = {rises[0]:.5f} uA")
    print(f"lower trip = {falls[0]:.5f} uA")
    print(f"wrote {png}")


def ladders(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    crossings, _ = post.slow_crossings(post.Run(table))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for (name, (every, _, _)), colour in zip(post.ladder_levels(crossings).items(), ("tab:blue", "tab:orange")):
        steps = np.diff(every)
        dnl = steps / ((every[-1] - every[0]) / (len(every) - 1)) - 1.0
        label = "ladder A (upper trips)" if name == "alpha" else "ladder B (lower trips)"
        axis.step(np.arange(1, len(every)), dnl, where="mid", color=colour, label=label)
        print(f"{name} worst DNL = {np.max(np.abs(dnl)):.4f} LSB")
    axis.axhline(0.5, color="tab:gray", linestyle=":")
    axis.axhline(-0.5, color="tab:gray", linestyle=":")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_ylim(-0.6, 0.6)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")


def wake(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = post.Run(table)
    rising = [(start, stop) for start, stop in run.wakes()
              if np.interp(start, run.t, run.signal) >= np.interp(start, run.t, run.alpha) * trip.I_REF_UA]
    if not rising:
        raise trip.MeasureError("no wake with the input above the upper trip")
    start, stop = rising[0]
    window = (run.t > start - 1e-6) & (run.t < start + 6e-6)
    time = 1e6 * (run.t[window] - start)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=110, sharex=True)
    top.plot(time, trip.column(table, "pd")[window], color="tab:gray", label="pd")
    top.plot(time, run.out[window], color="tab:blue", label="out")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="center right")
    bottom.plot(time, 1e3 * (trip.column(table, "n2") - trip.column(table, "in"))[window], color="tab:orange")
    bottom.set_ylabel("N2 - N1 (mV)")
    bottom.set_xlabel("time from the release of pd (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    level = np.interp(start, run.t, run.signal)
    top.set_title(f"wake with I_IN = {level:+.2f} uA")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")


KINDS = {"hysteresis": (hysteresis, "hyst"), "ladders": (ladders, "dnl"), "wake": (wake, "wake")}


def main(argv):
    if len(argv) != 4 or argv[1] not in KINDS:
        sys.exit(f"usage: plot.py {{{'|'.join(KINDS)}}} WAVEFORM PNG")
    kind, waveform, png = argv[1:]
    function, bench = KINDS[kind]
    try:
        folder = Path(waveform).parent
        if Path(waveform).name != f"{bench}.dat":
            raise trip.MeasureError(f"{waveform}: expected a {bench}.dat written by the {bench} bench")
        function(post.load(folder, bench), png)
    except trip.MeasureError as error:
        sys.exit(f"plot {kind}: {error}")


if __name__ == "__main__":
    main(sys.argv)
