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
DNL_CODES = [0, 1, 2, 4, 8, 16, 32, 31, 63]
# The dnl deck's parks lie 2 uA beyond the active trip, so an edge within this of its trip is its
# crossing, however far off, and a turn at a park is not.
CROSSING_UA = 1.0
LEAD_US = 0.5
# The cosim host writes beta 23 in power-down, enables, then writes alpha 15 under a pd pulse.
COSIM_WAKES = ("enable", "alpha write")
COSIM_CODES = (15, 23)
CODE_SETTLE_US = 0.05  # 2 kohm into the code pins, and 2 ns edges
PD_FORCE_US = 0.5
DECISION_DELAY_US = (0.05, 0.35)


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
        self.a_code = trip.code_word([trip.column(table, f"a{b}") for b in BITS], self.dvdd)
        self.b_code = trip.code_word([trip.column(table, f"b{b}") for b in BITS], self.dvdd)
        self.alpha = trip.fraction(self.a_code)
        self.beta = trip.fraction(self.b_code)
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


def noisy(table, folder):
    run = Run(table)
    spans, _ = crossings(run, folder, "noisy")
    figure("extra_edges", trip.extra_edges(run.edges, spans))
    figure("shortest_pulse_us", 1e6 * trip.shortest_pulse(run.edges))


def sine_moves(run):
    """Upper and lower trip moves under the sine, in % of alpha and beta I_REF, against the slow ramp's trips."""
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
    return (100 * max(level - upper for level in rises) / (alpha * trip.I_REF_UA),
            100 * max(lower - level for level in falls) / (beta * trip.I_REF_UA), split)


def sine20k(table, folder):
    run = Run(table)
    upper, lower, split = sine_moves(run)
    figure("upper_move_pct", upper)
    figure("lower_move_pct", lower)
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


def powerup(tables, folder):
    """First rise of out after pd falls, in runs that each start with vdd ramping from 0 under pd."""
    worst = 0.0
    for table in tables:
        run = Run(table)
        supply = trip.column(table, "vdd")
        if supply[0] > 0.1 * run.vdd:
            raise trip.MeasureError(f"the run starts at vdd = {supply[0]:.3f} V, not from 0")
        settled = run.t[np.nonzero(supply >= 0.99 * run.vdd)[0][0]]
        spans = run.wakes()
        if len(spans) != 1:
            raise trip.MeasureError(f"expected one release of pd, found {len(spans)}")
        start, stop = spans[0]
        if start < settled:
            raise trip.MeasureError(f"pd is released at {start * 1e6:.2f} us, before vdd settles")
        if stop - start < 10e-6:
            raise trip.MeasureError(f"the wake at {start * 1e6:.1f} us holds for less than 10 us")
        level = float(np.interp(start, run.t, run.signal))
        alpha = float(np.interp(start, run.t, run.alpha))
        if level < alpha * trip.I_REF_UA:
            raise trip.MeasureError(f"the input ({level:+.3f} uA) is below the upper trip at the release")
        rises = [when for when, direction in run.edges if direction > 0 and when < stop]
        falls = [when for when, direction in run.edges if direction < 0 and rises and rises[0] < when < stop]
        high = run.out > 0.5 * run.vdd
        good = rises and rises[0] > start and not falls and high[run.t <= stop][-1]
        release = rises[0] - start if good else np.inf
        worst = max(worst, release)
        with open(Path(folder) / "powerup_cases.txt", "a") as notes:
            notes.write(f"pd released {(start - settled) * 1e6:.2f} us after vdd settled, I_IN {level:+.3f} uA, "
                        f"alpha {alpha:.4f}: first rise of out {release * 1e6:.3f} us after the release\n")
    figure("release_us", 1e6 * worst)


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


def superposed(levels, checks=(31, 63)):
    """All 64 levels from code 0 and the six one-bit codes, and the worst miss of the check codes in LSB."""
    weights = [levels[1 << bit] - levels[0] for bit in range(trip.CODE_BITS)]
    every = np.array([levels[0] + sum(weights[bit] for bit in range(trip.CODE_BITS) if code >> bit & 1)
                      for code in range(2 ** trip.CODE_BITS)])
    lsb = (every[-1] - every[0]) / (2 ** trip.CODE_BITS - 1)
    worst = max(abs(every[code] - levels[code]) / lsb for code in checks)
    return every, worst


def ladder_fit(levels, idle):
    """The 64 levels of a ladder from its readings at DNL_CODES, and the worst residual of the readings in LSB.

    A1 holds N1 a little off vbuf, which drives a current through each ladder from its sum line to
    its dump line. That current follows the ladder's sum-to-dump conductance, which does not add up
    by bits, and the idle ladder at its own code adds the same. So each reading is fitted as an
    offset, the weights of its bits, and one factor times the conductance of both ladders; the 64
    levels then leave the idle ladder's share out, as with a code that never changes.
    """
    shape = trip.sum_dump_conductance()
    rows = np.array([[1.0] + [float(code >> bit & 1) for bit in range(trip.CODE_BITS)]
                     + [shape[code] + shape[idle[code]]] for code in DNL_CODES])
    readings = np.array([levels[code] for code in DNL_CODES])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise trip.MeasureError("the readings cannot tell the bit weights from the sum-to-dump term")
    terms = np.linalg.lstsq(rows, readings, rcond=None)[0]
    every = np.array([terms[0] + sum(terms[1 + bit] for bit in range(trip.CODE_BITS) if code >> bit & 1)
                      + terms[-1] * shape[code] for code in range(2 ** trip.CODE_BITS)])
    lsb = (every[-1] - every[0]) / (2 ** trip.CODE_BITS - 1)
    return every, float(np.max(np.abs(rows @ terms - readings))) / lsb


def ladder_levels(crossings):
    """Each ladder's 64 fitted levels, the fit's worst residual and its readings, from the dnl crossings.

    Ladder A is read at its upper trips and ladder B at its lower trips, each beside the other's code.
    """
    ladders = {"alpha": ({}, {}), "beta": ({}, {})}
    for when, direction, a, b, value, _ in crossings:
        if direction > 0:
            ladders["alpha"][0][a], ladders["alpha"][1][a] = value, b
        else:
            ladders["beta"][0][b], ladders["beta"][1][b] = -value, a
    result = {}
    for name, (levels, idle) in ladders.items():
        missing = [code for code in DNL_CODES if code not in levels]
        if missing:
            raise trip.MeasureError(f"{name}: no crossing at code {', '.join(str(code) for code in missing)}")
        every, residual = ladder_fit(levels, idle)
        result[name] = (every, residual, levels)
    return result


def slow_crossings(run):
    """Every decision against the ideal trigger with the codes in force: (time, direction, a, b, signal, error)."""
    expected = trip.ideal_edges(run.t, run.signal, run.alpha * trip.I_REF_UA, run.beta * trip.I_REF_UA, run.active)
    awake = [(when, direction) for when, direction in run.edges if run.active[np.searchsorted(run.t, when)]]
    found, used = trip.match_edges(awake, expected, run.t, run.signal, CROSSING_UA)
    for (when, direction, level), match in zip(expected, found):
        if match is None:
            kind = "rising" if direction > 0 else "falling"
            raise trip.MeasureError(f"no {kind} edge within {CROSSING_UA * 1e3:g} nA of the trip at "
                                    f"{level:+.4f} uA near {when * 1e6:.2f} us")
    crossings = []
    for (_, direction, _), when in zip(expected, found):
        k = np.searchsorted(run.t, when)
        a, b = int(run.a_code[k]), int(run.b_code[k])
        ideal = trip.fraction(a) if direction > 0 else -trip.fraction(b)
        value = float(np.interp(when, run.t, run.signal))
        crossings.append((when, direction, a, b, value, value - ideal * trip.I_REF_UA))
    return crossings, used.count(False)


def dnl(table, folder):
    run = Run(table)
    crossings, extra = slow_crossings(run)
    sum_dump = trip.column(table, "in") - trip.column(table, "vbuf")
    decision = trip.column(table, "n2") - trip.column(table, "in")
    if not crossings:
        raise trip.MeasureError("the input never crosses a trip")

    # each decision, with the operating point of A1 and A2 just before it
    worst = max(crossings, key=lambda crossing: abs(crossing[5]))
    with open(Path(folder) / "dnl_cases.txt", "w") as notes:
        notes.write(f"N1 - vbuf and N2 - N1 are read {LEAD_US:g} us before each edge\n")
        for when, direction, a, b, value, error in crossings:
            before = when - LEAD_US * 1e-6
            notes.write(f"{'rise' if direction > 0 else 'fall'} at {when * 1e6:8.2f} us, a {a:2d}, b {b:2d}: "
                        f"{value * 1e3:+9.3f} nA, error {100 * error / trip.I_REF_UA:+.3f} % of I_REF, "
                        f"N1 - vbuf {1e3 * np.interp(before, run.t, sum_dump):+.4f} mV, "
                        f"N2 - N1 {1e3 * np.interp(before, run.t, decision):+.4f} mV\n")
        notes.write(f"worst: the {'rise' if worst[1] > 0 else 'fall'} at {worst[0] * 1e6:.2f} us, "
                    f"a {worst[2]}, b {worst[3]}\n")

    figures = {}
    for name, (every, residual, levels) in ladder_levels(crossings).items():
        figures[f"{name}_lsb"] = trip.dnl(every)
        figures[f"{name}_check_lsb"] = superposed(levels)[1]
        figures[f"{name}_fit_lsb"] = residual

    # trip errors, each against its ideal with the codes of the moment
    upper = max((error for _, direction, _, _, _, error in crossings if direction > 0), key=abs)
    lower = max((error for _, direction, _, _, _, error in crossings if direction < 0), key=abs)
    figures["error_pct"] = 100 * max(abs(upper), abs(lower)) / trip.I_REF_UA
    figures["upper_err_pct"] = 100 * upper / trip.I_REF_UA
    figures["lower_err_pct"] = 100 * lower / trip.I_REF_UA
    figures["extra_edges"] = extra
    worst_sum_dump = max((np.interp(when - LEAD_US * 1e-6, run.t, sum_dump) for when, *_ in crossings), key=abs)
    figures["sum_dump_mv"] = 1e3 * worst_sum_dump

    # hold-off after each edge, from the timer's busy signal
    holds = trip.pulse_widths(run.t, trip.column(table, "busy"), run.vdd, run.active)
    awake = [when for when, _ in run.edges if run.active[np.searchsorted(run.t, when)]]
    if len(holds) < len(awake):
        raise trip.MeasureError(f"{len(awake)} edges of out while awake but only {len(holds)} hold-offs")
    figures["holdoff_min_us"] = 1e6 * min(holds)
    figures["holdoff_max_us"] = 1e6 * max(holds)

    for name, value in figures.items():
        figure(name, value)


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


def matched_pairs(first, second, earliest, latest):
    """Edges of first with no edge of the same direction in second between earliest and latest
    seconds later, plus the edges of second that answer none of first."""
    used = [False] * len(second)
    missing = 0
    for when, direction in first:
        for k, (other, other_direction) in enumerate(second):
            if not used[k] and other_direction == direction and when + earliest <= other <= when + latest:
                used[k] = True
                break
        else:
            missing += 1
    return missing + used.count(False)


def cosim(table, folder):
    run = Run(table)
    lsb = trip.I_REF_UA / 2 ** trip.CODE_BITS
    spans = run.wakes()
    if len(spans) != len(COSIM_WAKES):
        raise trip.MeasureError(f"expected {len(COSIM_WAKES)} wakes ({', '.join(COSIM_WAKES)}), found {len(spans)}")

    # codes in force after the last write, and no code change while awake
    k = np.searchsorted(run.t, spans[-1][0] + CODE_SETTLE_US * 1e-6)
    if k >= len(run.t) or (run.a_code[k], run.b_code[k]) != COSIM_CODES:
        found = (int(run.a_code[k]), int(run.b_code[k])) if k < len(run.t) else "none"
        raise trip.MeasureError(f"codes at the last release are {found}, expected {COSIM_CODES}")
    changes = 0
    for start, stop in spans:
        inside = (run.t > start + CODE_SETTLE_US * 1e-6) & (run.t < stop - CODE_SETTLE_US * 1e-6)
        changes += int(np.count_nonzero(np.diff(run.a_code[inside]))) + int(np.count_nonzero(np.diff(run.b_code[inside])))

    # pd must take a high out low; that fall is expected and not a decision
    awake_edges = list(run.edges)
    wrong = 0
    pd = trip.column(table, "pd")
    for rise in trip.crossings(run.t, pd, 0.5 * run.dvdd, +1):
        if np.interp(rise, run.t, run.out) < 0.5 * run.vdd:
            continue
        forced = [edge for edge in awake_edges if edge[1] < 0 and rise <= edge[0] <= rise + PD_FORCE_US * 1e-6]
        if forced:
            awake_edges.remove(forced[0])
        else:
            wrong += 1
    expected = trip.ideal_edges(run.t, run.signal, run.alpha * trip.I_REF_UA, run.beta * trip.I_REF_UA, run.active)
    wrong += trip.wrong_edges(awake_edges, expected, run.t, run.signal, 0.1 * trip.I_REF_UA)

    # trip_ctrl's decision follows out two to three clock edges later
    decision = trip.logic_edges(run.t, trip.column(table, "decision"), run.dvdd)
    wrong += matched_pairs(run.edges, decision, *(1e-6 * delay for delay in DECISION_DELAY_US))

    # first trips with the new codes; one that never comes counts as the whole range
    start = spans[-1][0]
    alpha, beta = trip.fraction(COSIM_CODES[0]), trip.fraction(COSIM_CODES[1])
    rises = [when for when, direction in run.edges if direction > 0 and when > start]
    falls = [when for when, direction in run.edges if direction < 0 and rises and when > rises[0]]
    upper = float(np.interp(rises[0], run.t, run.signal)) if rises else np.inf
    lower = float(np.interp(falls[0], run.t, run.signal)) if falls else -np.inf
    error = max(min(abs(upper - alpha * trip.I_REF_UA) / lsb, 64.0), min(abs(lower + beta * trip.I_REF_UA) / lsb, 64.0))

    # wake hold after each release: from pd falling to hold falling
    hold = trip.column(table, "hold")
    ihold = trip.column(table, "ihold")
    holds = []
    with open(Path(folder) / "cosim_cases.txt", "w") as notes:
        for name, (begin, stop) in zip(COSIM_WAKES, spans):
            ends = trip.crossings(run.t, hold, 0.5 * run.vdd, -1)
            ends = ends[(ends > begin) & (ends < stop)]
            if len(ends) == 0:
                raise trip.MeasureError(f"the wake hold never ends after the release at {begin * 1e6:.2f} us")
            holds.append(float(ends[0] - begin))
            before = float(np.interp(begin, run.t, ihold))
            notes.write(f"{name}: pd falls at {begin * 1e6:.2f} us with ihold at {1000 * before:.1f} mV, "
                        f"hold ends {holds[-1] * 1e6:.2f} us later\n")
        notes.write(f"trips after the writes: {upper:+.4f} and {lower:+.4f} uA against "
                    f"{alpha * trip.I_REF_UA:+.4f} and {-beta * trip.I_REF_UA:+.4f} uA\n")

    figure("trip_err_lsb", error)
    figure("wrong_edges", wrong)
    figure("awake_code_changes", changes)
    figure("hold_after_enable_us", 1e6 * holds[0])
    figure("hold_after_pulse_us", 1e6 * min(holds[1:]))


BENCHES = {"func": func, "startup": startup, "hyst": hyst, "sine20k": sine20k, "wake": wake,
           "supply": supply, "dnl": dnl, "loop": loop, "noisy": noisy, "cosim": cosim, "powerup": powerup}
# benches whose deck writes each of its runs to a table of its own
RUNS = {"powerup": ("powerup_5us", "powerup_20us")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] in RUNS:
            BENCHES[argv[1]]([load(folder, name) for name in RUNS[argv[1]]], folder)
        else:
            BENCHES[argv[1]](load(folder, argv[1]), folder)
    except trip.MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
