"""Measurements on descant-trip waveforms: crossings, edges, trip points, DNL, loop gain."""
import numpy as np

# Nominal reference; benches drive I_REF = 1 uA and the photodiode signal in uA.
I_REF_UA = 1.0
CODE_BITS = 6


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file; the deck did not write its waveform")
    if not header or not rows:
        raise MeasureError(f"{path}: empty table")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a column name is repeated (a complex vector writes two)")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have the {len(header)} columns of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the table holds nan or inf")
    return {name: data[:, k] for k, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing (have {', '.join(sorted(table))})")
    return table[name]


def crossings(t, y, level, direction=0):
    """Times at which y crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    above = y >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in change:
        rising = above[k + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        fraction = (level - y[k]) / (y[k + 1] - y[k])
        times.append(t[k] + fraction * (t[k + 1] - t[k]))
    return np.array(times)


def logic_edges(t, v, high):
    """Edges of a logic waveform as (time at half swing, +1 or -1), every crossing counted.

    A runt pulse that crosses half swing counts twice, as a logic input would see it.
    """
    edges = [(when, +1) for when in crossings(t, v, 0.5 * high, +1)]
    edges += [(when, -1) for when in crossings(t, v, 0.5 * high, -1)]
    return sorted(edges)


def code_word(bits, high):
    """Integer code from bit waveforms given MSB first."""
    if len(bits) != CODE_BITS:
        raise MeasureError(f"a code word needs {CODE_BITS} bits, got {len(bits)}")
    code = np.zeros_like(bits[0], dtype=int)
    for bit in bits:
        code = 2 * code + (bit > 0.5 * high).astype(int)
    return code


def fraction(code):
    """alpha or beta of a ladder code."""
    return (np.asarray(code) + 1) / 2.0 ** CODE_BITS


def ideal_edges(t, signal, upper, lower, active):
    """Edges of an ideal trigger: rises at signal >= upper, falls at signal <= -lower, low while inactive.

    upper and lower are the trip magnitudes (alpha I_REF, beta I_REF) at each sample.
    Returns (time, direction, trip level) with the time of the ideal crossing.
    """
    edges = []
    state = 0
    for k in range(len(t)):
        if not active[k]:
            state = 0
            continue
        if state == 0 and signal[k] >= upper[k]:
            state = 1
            when = t[k] if k == 0 or not active[k - 1] else _between(t, signal, k, upper[k])
            edges.append((when, +1, upper[k]))
        elif state == 1 and signal[k] <= -lower[k]:
            state = 0
            when = t[k] if k == 0 or not active[k - 1] else _between(t, signal, k, -lower[k])
            edges.append((when, -1, -lower[k]))
    return edges


def _between(t, y, k, level):
    if y[k] == y[k - 1]:
        return t[k]
    return t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1])


def match_edges(actual, expected, t, signal, tolerance):
    """The actual edge that answers each expected one, or None, and the flags of the actual edges used.

    actual: [(time, direction)], expected: [(time, direction, level)] in time order.
    An expected edge takes the first free actual edge of its direction that falls after the
    expected edge before it and before the one after it, with the signal there within tolerance.
    """
    used = [False] * len(actual)
    found = []
    for k, (when, direction, level) in enumerate(expected):
        start = expected[k - 1][0] if k > 0 else -np.inf
        stop = expected[k + 1][0] if k + 1 < len(expected) else np.inf
        match = None
        for j, (edge_time, edge_direction) in enumerate(actual):
            if used[j] or edge_direction != direction or not start < edge_time < stop:
                continue
            if abs(np.interp(edge_time, t, signal) - level) <= tolerance:
                used[j] = True
                match = edge_time
                break
        found.append(match)
    return found, used


def wrong_edges(actual, expected, t, signal, tolerance):
    """Edges missing, extra, or further than tolerance from their trip, counted against an ideal trigger."""
    found, used = match_edges(actual, expected, t, signal, tolerance)
    return found.count(None) + used.count(False)


def trip_levels(edges, t, signal):
    """Signal at each rising and falling edge."""
    rises = [float(np.interp(when, t, signal)) for when, direction in edges if direction > 0]
    falls = [float(np.interp(when, t, signal)) for when, direction in edges if direction < 0]
    return rises, falls


def dnl(levels):
    """Worst |DNL| in LSB of a monotonic staircase, the LSB being its mean step."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("DNL needs at least three levels")
    steps = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean <= 0:
        raise MeasureError("the staircase does not rise")
    return float(np.max(np.abs(steps / mean - 1.0)))


def sum_dump_conductance():
    """Conductance from a ladder's sum line to its dump line at each code, in unit conductances, feed open.

    trip_mocd is an R-2R ladder of equal units: from the top down each node has a leg of one unit
    and a switch of one unit to the sum or the dump line, and a rung of one unit to the next node;
    the last node ends in two units in series to the sum line.
    """
    nodes = 6
    shape = np.zeros(2 ** CODE_BITS)
    for code in range(2 ** CODE_BITS):
        # unknowns: ladder nodes from the top, then the leg ends, then the terminating branch's middle
        size = 2 * nodes + 1
        matrix = np.zeros((size, size))
        drive = np.zeros(size)

        def unit(a, b):
            matrix[a, a] += 1
            matrix[b, b] += 1
            matrix[a, b] -= 1
            matrix[b, a] -= 1

        def to_line(a, volts):
            matrix[a, a] += 1
            drive[a] += volts

        for k in range(nodes):
            bit = CODE_BITS - 1 - k
            unit(k, nodes + k)
            to_line(nodes + k, float(code >> bit & 1))
            if k + 1 < nodes:
                unit(k, k + 1)
        unit(nodes - 1, 2 * nodes)
        to_line(2 * nodes, 1.0)
        volts = np.linalg.solve(matrix, drive)
        ends = [nodes + k for k in range(nodes) if code >> (CODE_BITS - 1 - k) & 1] + [2 * nodes]
        shape[code] = sum(1.0 - volts[end] for end in ends)
    return shape


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's double injection at one break.

    voltage_run: (v_driver, v_load) with the series source driven; current_run: i_driver, the
    current from the load side into the driver with the shunt source driven (unit injection).
    The result is positive at low frequency for negative feedback.
    """
    v_driver, v_load = voltage_run
    t_voltage = -v_driver / v_load
    t_current = current_run / (1.0 - current_run)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over every unity crossing of a complex loop gain, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    cross = np.nonzero((magnitude[:-1] > 1.0) != (magnitude[1:] > 1.0))[0]
    if len(cross) == 0:
        raise MeasureError("loop gain never crosses 1 in the sweep")
    worst = None
    for k in cross:
        ratio = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        at = np.exp(np.log(frequency[k]) + ratio * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        angle = phase[k] + ratio * (phase[k + 1] - phase[k])
        margin = 180.0 + np.degrees(angle)
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(at))
    return worst


def settle_time(t, y, start, final, band):
    """Time after start from which y stays within band * |final| of final."""
    inside = np.abs(y - final) <= band * abs(final)
    after = t >= start
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        return np.inf
    return float(t[last + 1] - start)


def trip_errors(edges, t, signal, spans, upper, lower):
    """Signal at the first rising edge and the first falling edge after it in each span, less +upper and -lower.

    spans: [(start, stop)] of the awake intervals; upper, lower: the ideal trip magnitudes of each span.
    Returns [(rise_error, fall_error)] in the signal's unit.
    """
    if not (len(spans) == len(upper) == len(lower)):
        raise MeasureError("one upper and one lower trip are needed for every span")
    errors = []
    for (start, stop), high, low in zip(spans, upper, lower):
        inside = [(when, direction) for when, direction in edges if start < when < stop]
        rises = [when for when, direction in inside if direction > 0]
        if not rises:
            raise MeasureError(f"no rising edge between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
        falls = [when for when, direction in inside if direction < 0 and when > rises[0]]
        if not falls:
            raise MeasureError(f"no falling edge after the rise at {rises[0] * 1e6:.2f} us")
        errors.append((float(np.interp(rises[0], t, signal)) - high, float(np.interp(falls[0], t, signal)) + low))
    return errors


def extra_edges(edges, spans):
    """Edges in each span beyond one rise and one fall."""
    return sum(max(0, len([when for when, _ in edges if start < when < stop]) - 2) for start, stop in spans)


def shortest_pulse(edges):
    """Shortest time between two successive edges, high or low pulse."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, so no pulse")
    return float(np.min(np.diff([when for when, _ in edges])))


def pulse_widths(t, v, high, active=None):
    """Widths of the high pulses of a logic waveform that both start and end inside it.

    active: optional boolean samples; a pulse that ends where active is false is left out.
    """
    rises = crossings(t, v, 0.5 * high, +1)
    falls = crossings(t, v, 0.5 * high, -1)
    widths = []
    for start in rises:
        later = falls[falls > start]
        if len(later) and (active is None or active[np.searchsorted(t, later[0])]):
            widths.append(float(later[0] - start))
    return widths
