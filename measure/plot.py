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


def read_csv(path, columns):
    """Columns of a CSV that the model bench wrote, as float arrays."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise trip.MeasureError(f"{path}: {error}") from error
    if not lines or lines[0].split(",") != columns:
        raise trip.MeasureError(f"{path}: expected the columns {','.join(columns)}")
    try:
        rows = np.array([[float(cell) for cell in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise trip.MeasureError(f"{path}: {error}") from error
    if rows.ndim != 2 or len(rows) == 0 or rows.shape[1] != len(columns):
        raise trip.MeasureError(f"{path}: no rows")
    return {name: rows[:, k] for k, name in enumerate(columns)}


def printed(log, name):
    """A figure that a bench printed as 'name = value' in its run log."""
    try:
        for line in Path(log).read_text().splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                return float(parts[1])
    except (OSError, ValueError) as error:
        raise trip.MeasureError(f"{log}: {error}") from error
    raise trip.MeasureError(f"{log}: no figure {name}")


def trip_map(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_csv(path, ["a", "b", "upper_ua", "lower_ua"])
    size = 2 ** trip.CODE_BITS
    if len(table["a"]) != size * size:
        raise trip.MeasureError(f"{path}: {len(table['a'])} pairs, not {size * size}")
    lsb = trip.I_REF_UA / size
    upper = np.full((size, size), np.nan)
    lower = np.full((size, size), np.nan)
    a, b = table["a"].astype(int), table["b"].astype(int)
    upper[b, a] = (table["upper_ua"] - (a + 1) * lsb) / lsb
    lower[b, a] = (table["lower_ua"] + (b + 1) * lsb) / lsb
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.3), dpi=110, sharey=True)
    limit = max(1.0, float(np.nanmax(np.abs(np.concatenate([upper.ravel(), lower.ravel()])))))
    for axis, errors, title in ((axes[0], upper, "upper trip error (LSB)"), (axes[1], lower, "lower trip error (LSB)")):
        image = axis.imshow(errors, origin="lower", cmap="coolwarm", vmin=-limit, vmax=limit)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("a")
        print(f"{title}: {np.nanmin(errors):+.3f} to {np.nanmax(errors):+.3f}")
    axes[0].set_ylabel("b")
    figure.colorbar(image, ax=axes, shrink=0.8)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")


def moves(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_csv(path, ["frequency_khz", "upper_pct", "lower_pct"])
    log = Path(path).parent / "command.log"
    top = (printed(log, "top_upper_move_pct"), printed(log, "top_lower_move_pct"))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(table["frequency_khz"], table["upper_pct"], marker="o", color="tab:blue", label="model, upper trip")
    axis.plot(table["frequency_khz"], table["lower_pct"], marker="o", color="tab:orange", label="model, lower trip")
    axis.plot([20], [top[0]], marker="s", color="tab:blue", linestyle="none", label="transistors, upper")
    axis.plot([20], [top[1]], marker="s", color="tab:orange", linestyle="none", label="transistors, lower")
    axis.axhline(10, color="tab:gray", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlabel("sine frequency (kHz), peak 1.5 I_REF")
    axis.set_ylabel("trip move (% of alpha I_REF)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"transistors at 20 kHz: {top[0]:.3f} and {top[1]:.3f} %")
    print(f"wrote {png}")


KINDS = {"hysteresis": (hysteresis, "hyst"), "ladders": (ladders, "dnl"), "wake": (wake, "wake")}
TABLES = {"map": trip_map, "moves": moves}


def main(argv):
    if len(argv) != 4 or argv[1] not in {**KINDS, **TABLES}:
        sys.exit(f"usage: plot.py {{{'|'.join({**KINDS, **TABLES})}}} WAVEFORM|CSV PNG")
    kind, waveform, png = argv[1:]
    if kind in TABLES:
        try:
            TABLES[kind](waveform, png)
        except trip.MeasureError as error:
            sys.exit(f"plot {kind}: {error}")
        return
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
