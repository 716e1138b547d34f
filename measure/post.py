#!/usr/bin/env python3
"""Figures of one bench from the waveform its deck wrote: python3 measure/post.py BENCH [FOLDER]."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import trip  # noqa: E402

BITS = range(5, -1, -1)
WATCHDOG_VOLTS = 15  # the func deck stops once out has swung through this much in all
SMALL_CODE_ALPHA = 4 / 64  # wakes at alpha up to 1/16 are judged on their own


def load(folder, bench):
    table = trip.read_table(Path(folder) / f"{bench}.dat")
    clean = {}
    for name, values in table.items():
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        clean[key.split(".")[-1]] = values
    return clean


class Run:
    """Common views of a whole-circuit transient: time, signal, levels, codes, power-down."""

    def __init__(self, table):
        self.table = table
        self.t = trip.column(table, "time")
        self.signal = trip.column(table, "sig")
        self.vdd = float(np.median(trip.column(table, "vdd")))
        self.dvdd = float(np.median(trip.column(table, "dvdd")))
        self.out = trip.column(table, "out")
        self.active = trip.column(table, "pd") < 0.5 * self.dvdd
        self.alpha = trip.fraction(trip.code_word([trip.column(table, f"a{b}") for b in BITS], self.dvdd))
        self.beta = trip.fraction(trip.code_word([trip.column(table, f"b{b}") for b in BITS], self.dvdd))
        self.edges = trip.logic_edges(self.t, self.out, self.vdd)

    def wakes(self):
        """(start, stop) of every interval with power-down released."""
        falls = trip.crossings(self.t, trip.column(self.table, "pd"), 0.5 * self.dvdd, -1)
        rises = trip.crossings(self.t, trip.column(self.table, "pd"), 0.5 * self.dvdd, +1)
        spans = []
        for start in falls:
            later = rises[rises > start]
            spans.append((float(start), float(later[0]) if len(later) else float(self.t[-1])))
        if not spans:
            raise trip.MeasureError("power-down is never released")
        return spans


def figure(name, value):
    print(f"{name} = {value:.6g}")


def func(table, folder):
    run = Run(table)
    expected = trip.ideal_edges(run.t, run.signal, run.alpha * trip.I_REF_UA, run.beta * trip.I_REF_UA, run.active)
    wrong = trip.wrong_edges(run.edges, expected, run.t, run.signal, 0.1 * trip.I_REF_UA)
    # The deck's watchdog stops a run whose output keeps switching. Such a run is short, so at
    # least the edge it was waiting for is missing as well.
    if "swing" in table and table["swing"][-1] > WATCHDOG_VOLTS:
        figure("wrong_edges", max(wrong, 1))
        return
    if len(expected) < 4:
        raise trip.MeasureError(f"the stimulus crosses the trips only {len(expected)} times")
    figure("wrong_edges", wrong)
    figure("shortest_pulse_us", 1e6 * trip.shortest_pulse(run.edges))


def static_trips(run, stop):
    edges = [edge for edge in run.edges if edge[0] < stop]
    rises, falls = trip.trip_levels(edges, run.t, run.signal)
    if not rises or not falls:
        raise trip.MeasureError("the slow ramp gave no rising or no falling edge")
    return rises[0], falls[0]


def hyst(table, folder):
    run = Run(table)
    start, _ = run.wakes()[0]
    upper, lower = static_trips(run, run.t[-1])
    alpha = float(np.interp(start, run.t, run.alpha))
    beta = float(np.interp(start, run.t, run.beta))
    figure("width_err_pct", 100 * (upper - lower - (alpha + beta) * trip.I_REF_UA) / trip.I_REF_UA)
    figure("centre_pct", 100 * 0.5 * (upper + lower) / trip.I_REF_UA)

    # sink V_DS while ladder A is active, from 5 us after the wake to the upper trip
    rise = [when for when, direction in run.edges if direction > 0][0]
    window = (run.t > start + 5e-6) & (run.t < rise)
    figure("sink_vds_mv", 1000 * float(np.min(trip.column(table, "ia")[window])))


def crossings(run, folder, name):
    """Trip errors of each wake of a slow-crossing run, in % of I_REF, with a line per wake in NAME_cases.txt."""
    spans = run.wakes()
    alpha = [float(np.interp(start + 0.5e-6, run.t, run.alpha)) for start, _ in spans]
    beta = [float(np.interp(start + 0.5e-6, run.t, run.beta)) for start, _ in spans]
    errors = trip.trip_errors(run.edges, run.t, run.signal, spans,
                              [a * trip.I_REF_UA for a in alpha], [b * trip.I_REF_UA for b in beta])
    with open(Path(folder) / f"{name}_cases.txt", "w") as notes:
        for (start, _), a, b, (rise, fall) in zip(spans, alpha, beta, errors):
            notes.write(f"wake at {start * 1e6:.2f} us, alpha {a:.4f}, beta {b:.4f}: upper trip error "
                        f"{100 * rise / trip.I_REF_UA:+.3f} %, lower {100 * fall / trip.I_REF_UA:+.3f} % of I_REF\n")
    return spans, errors


def trips(table, folder):
    run = Run(table)
    spans, errors = crossings(run, folder, "trips")
    upper = max((rise for rise, _ in errors), key=abs)
    lower = max((fall for _, fall in errors), key=abs)
    figure("error_pct", 100 * max(abs(upper), abs(lower)) / trip.I_REF_UA)
    figure("upper_err_pct", 100 * upper / trip.I_REF_UA)
    figure("lower_err_pct", 100 * lower / trip.I_REF_UA)
    figure("extra_edges", trip.extra_edges(run.edges, spans))

    # hold-off after each edge, from the timer's busy signal; power-down clears a hold-off early
    holds = trip.pulse_widths(run.t, trip.column(table, "busy"), run.vdd, run.active)
    awake = [when for when, _ in run.edges if run.active[np.searchsorted(run.t, when)]]
    if len(holds) < len(awake):
        raise trip.MeasureError(f"{len(awake)} edges of out while awake but only {len(holds)} hold-offs")
    figure("holdoff_min_us", 1e6 * min(holds))
    figure("holdoff_max_us", 1e6 * max(holds))


def noisy(table, folder):
    run = Run(table)
    spans, _ = crossings(run, folder, "noisy")
    figure("extra_edges", trip.extra_edges(run.edges, spans))
    figure("shortest_pulse_us", 1e6 * trip.shortest_pulse(run.edges))


def sine20k(table, folder):
    run = Run(table)
    big = np.nonzero(np.abs(run.signal) > 1.0)[0]
    if len(big) == 0:
        raise trip.MeasureError("no sine above 1 I_REF in the waveform")
    split = run.t[big[0]]
    upper, lower = static_trips(run, split)
    alpha = float(np.interp(split, run.t, run.alpha))
    beta = float(np.interp(split, run.t, run.beta))
    rises, falls = trip.trip_levels([edge for edge in run.edges if edge[0] > split], run.t, run.signal)
    if len(rises) < 2 or len(falls) < 2:
        raise trip.MeasureError("the sine gave fewer than two rising and two falling edges")
    figure("upper_move_pct", 100 * max(level - upper for level in rises) / (alpha * trip.I_REF_UA))
    figure("lower_move_pct", 100 * max(lower - level for level in falls) / (beta * trip.I_REF_UA))
    figure("n2_min", float(np.min(trip.column(table, "n2")[run.t > split])))


def wake(table, folder):
    run = Run(table)
    difference = trip.column(table, "in") - trip.column(table, "n2")
    high = run.out > 0.5 * run.vdd
    plain, near, small = [], [], []
    for start, stop in run.wakes():
        inside = (run.t >= start) & (run.t <= stop)
        level = float(np.interp(start, run.t, run.signal))
        alpha = float(np.interp(start, run.t, run.alpha))
        beta = float(np.interp(start, run.t, run.beta))
        if stop - start < 10e-6:
            raise trip.MeasureError(f"the wake at {start * 1e6:.1f} us holds for less than 10 us")
        if level >= alpha * trip.I_REF_UA:
            rises = [when for when, direction in run.edges if direction > 0 and start < when < stop]
            falls = [when for when, direction in run.edges if direction < 0 and start < when < stop]
            good = rises and not [when for when in falls if when > rises[0]] and high[inside][-1]
            release = rises[0] - start if good else np.inf
        else:
            final = difference[inside][-1]
            release = trip.settle_time(run.t[inside], difference[inside], start, final, 0.1)
            if np.any(high[inside]):
                release = np.inf
        ratio = level / alpha if level > 0 else -level / beta
        if alpha <= SMALL_CODE_ALPHA:
            small.append(release)
        else:
            (near if 0.85 <= ratio <= 0.95 else plain).append(release)
        with open(Path(folder) / "wake_cases.txt", "a") as notes:
            notes.write(f"wake at {start * 1e6:.2f} us, I_IN {level:+.3f} uA, alpha {alpha:.4f}, "
                        f"beta {beta:.4f}: release {release * 1e6:.3f} us\n")
    # the wake bench has four plain cases, the small-code bench none
    if len(plain) not in (0, 4) or not plain and not small:
        raise trip.MeasureError(f"expected four plain wake cases or small-code cases, found {len(plain)} and {len(small)}")
    if plain:
        figure("release_us", 1e6 * max(plain))
    if near:
        figure("near_release_us", 1e6 * max(near))
    if small:
        figure("small_release_us", 1e6 * max(small))


def supply(table, folder):
    run = Run(table)
    t = run.t
    current = -trip.column(table, "i(vsupply)") + trip.column(table, "i(viref)")
    start, stop = run.wakes()[0]
    active = (t > stop - 10e-6) & (t < stop - 1e-6)
    down = t > t[-1] - 10e-6
    if stop - start < 15e-6 or stop > t[-1] - 20e-6:
        raise trip.MeasureError("the supply run needs 15 us awake and 20 us in power-down")
    figure("active_ua", 1e6 * np.trapezoid(current[active], t[active]) / np.ptp(t[active]))
    figure("pd_na", 1e9 * np.trapezoid(current[down], t[down]) / np.ptp(t[down]))


def ladder_levels(t, signal, difference, phase, code, calibrate, sweep, codes):
    """Sum current of each code in codes, up to one offset, from N2 - N1 through M1's calibrated curve.

    In the calibrate phase the input ramps at code 0, so the current in M1 is the input less one
    fixed ladder current. In the sweep phase the input is fixed and each code holds for a while.
    """
    ramp = phase == calibrate
    if not np.any(ramp):
        raise trip.MeasureError(f"no calibration phase {calibrate}")
    inside = np.nonzero(ramp)[0]
    slope = np.sign(np.gradient(signal, t))[inside]
    # the calibration is the longest stretch of the phase with the input moving one way
    runs = np.split(inside, np.nonzero((np.diff(inside) != 1) | (np.diff(slope) != 0))[0] + 1)
    runs = [run for run in runs if slope[np.searchsorted(inside, run[0])] != 0]
    if not runs:
        raise trip.MeasureError(f"the input never ramps in calibration phase {calibrate}")
    longest = max(runs, key=lambda run: t[run[-1]] - t[run[0]])
    span = longest[t[longest] > t[longest[0]] + 0.5e-6]
    curve_v, curve_i = difference[span], signal[span]
    order = np.argsort(curve_v)
    if np.any(np.diff(curve_v[order]) <= 0):
        curve_v, unique = np.unique(curve_v[order], return_index=True)
        curve_i = curve_i[order][unique]
    else:
        curve_v, curve_i = curve_v[order], curve_i[order]
    levels = {}
    for value in codes:
        samples = np.nonzero((phase == sweep) & (code == value))[0]
        if len(samples) < 2:
            raise trip.MeasureError(f"code {value} is not held in sweep phase {sweep}")
        # a code also shows for an instant while several bits switch, so take its longest hold
        held = max(np.split(samples, np.nonzero(np.diff(samples) != 1)[0] + 1),
                   key=lambda run: t[run[-1]] - t[run[0]])
        settled = held[t[held] >= t[held[0]] + 0.75 * (t[held[-1]] - t[held[0]])]
        reading = float(np.mean(difference[settled]))
        if not curve_v[0] <= reading <= curve_v[-1]:
            raise trip.MeasureError(f"code {value}: N2 - N1 of {reading * 1e3:.2f} mV is outside the calibration")
        levels[value] = float(np.interp(reading, curve_v, curve_i))
    return levels


def superposed(levels, checks=(31, 63)):
    """All 64 levels from code 0 and the six one-bit codes, and the worst miss of the check codes in LSB."""
    weights = [levels[1 << bit] - levels[0] for bit in range(trip.CODE_BITS)]
    every = np.array([levels[0] + sum(weights[bit] for bit in range(trip.CODE_BITS) if code >> bit & 1)
                      for code in range(2 ** trip.CODE_BITS)])
    lsb = (every[-1] - every[0]) / (2 ** trip.CODE_BITS - 1)
    worst = max(abs(every[code] - levels[code]) / lsb for code in checks)
    return every, worst


def dnl(table, folder):
    run = Run(table)
    phase = np.rint(trip.column(table, "phase")).astype(int)
    difference = trip.column(table, "n2") - trip.column(table, "in")
    a_code = trip.code_word([trip.column(table, f"a{b}") for b in BITS], run.dvdd)
    b_code = trip.code_word([trip.column(table, f"b{b}") for b in BITS], run.dvdd)
    codes = [0] + [1 << bit for bit in range(trip.CODE_BITS)] + [31, 63]
    alpha = {code: -level for code, level in ladder_levels(run.t, run.signal, difference, phase, a_code, 0, 1, codes).items()}
    beta = ladder_levels(run.t, run.signal, difference, phase, b_code, 2, 3, codes)
    for name, levels in (("alpha", alpha), ("beta", beta)):
        every, worst = superposed(levels)
        figure(f"{name}_lsb", trip.dnl(every))
        figure(f"{name}_check_lsb", worst)


def loop(table, folder):
    frequency = trip.column(table, "frequency")
    for prefix, name in (("a1", "a1_pm_deg"), ("buf", "buf_pm_deg"), ("ref", "ref_pm_deg"), ("copy", "copy_pm_deg")):
        def phasor(key):
            return trip.column(table, f"{prefix}_{key}_re") + 1j * trip.column(table, f"{prefix}_{key}_im")
        gain = trip.tian_loop_gain((phasor("vdrv"), phasor("vload")), phasor("idrv"))
        margin, crossing = trip.phase_margin(frequency, gain)
        figure(name, margin)
        figure(name.replace("pm_deg", "ugf_mhz"), crossing / 1e6)


def startup(table, folder):
    run = Run(table)
    lsb = trip.I_REF_UA / 2 ** trip.CODE_BITS
    supply = trip.column(table, "vdd")
    drops = trip.crossings(run.t, supply, 0.5 * run.vdd, -1)
    bounds = [run.t[0]] + list(drops) + [run.t[-1]]
    if len(bounds) != 3:
        raise trip.MeasureError(f"expected two supply ramps, found {len(bounds) - 1}")
    early, error = 0, 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (run.t >= start) & (run.t <= stop)
        settled = inside & (run.t > stop - 5e-6)
        alpha = float(np.median(run.alpha[settled]))
        beta = float(np.median(run.beta[settled]))
        # edges before the input comes within 3 LSB of the upper trip are early
        reach = np.nonzero(inside & (run.signal >= alpha * trip.I_REF_UA - 3 * lsb))[0]
        if len(reach) == 0:
            raise trip.MeasureError(f"the input never reaches the upper trip after the start at {start * 1e6:.1f} us")
        first = run.t[reach[0]]
        edges = [(when, direction) for when, direction in run.edges if start < when < stop]
        early += sum(1 for when, _ in edges if when < first)
        rises = [when for when, direction in edges if direction > 0 and when >= first]
        falls = [when for when, direction in edges if direction < 0 and rises and when > rises[0]]
        # a trip that never comes counts as the whole range of the ladder
        upper = float(np.interp(rises[0], run.t, run.signal)) if rises else np.inf
        lower = float(np.interp(falls[0], run.t, run.signal)) if falls else -np.inf
        error = max(error, min(abs(upper - alpha * trip.I_REF_UA) / lsb, 64.0),
                    min(abs(lower + beta * trip.I_REF_UA) / lsb, 64.0))
        with open(Path(folder) / "startup_cases.txt", "a") as notes:
            notes.write(f"start at {start * 1e6:.1f} us, alpha {alpha:.4f}, beta {beta:.4f}: "
                        f"trips {upper:+.4f} and {lower:+.4f} uA\n")
    figure("early_edges", early)
    figure("trip_err_lsb", error)


BENCHES = {"func": func, "startup": startup, "hyst": hyst, "sine20k": sine20k, "wake": wake,
           "supply": supply, "dnl": dnl, "loop": loop, "trips": trips, "noisy": noisy}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](load(folder, argv[1]), folder)
    except trip.MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
