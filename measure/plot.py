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


KINDS = {"hysteresis": (hysteresis, "hyst")}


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
