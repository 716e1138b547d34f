"""Fits of the model's parameters from block runs, and the model's own figures."""
import numpy as np

from measure import trip

CODES = 2 ** trip.CODE_BITS
LSB_UA = trip.I_REF_UA / CODES


def ladder_fit(currents):
    """Offset, six bit weights and a sum-to-dump factor (uA) of a ladder reading against a code, and the
    worst residual in LSB.

    N1 sits a little off vbuf, so each reading also carries a current through the ladders' sum-to-dump
    conductance, which does not add up by bits; it is fitted beside the bit weights. The same fit
    serves a reading against the idle ladder's code, whose bits and conductance move it a little.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise trip.MeasureError(f"a ladder needs {CODES} finite currents, got shape {currents.shape}")
    shape = trip.sum_dump_conductance()
    rows = np.array([[1.0] + [float(code >> bit & 1) for bit in range(trip.CODE_BITS)] + [shape[code]]
                     for code in range(CODES)])
    terms = np.linalg.lstsq(rows, currents, rcond=None)[0]
    residual = float(np.max(np.abs(rows @ terms - currents))) / LSB_UA
    return float(terms[0]), [float(weight) for weight in terms[1:-1]], float(terms[-1]), residual


def conductance(volts, amps):
    """Slope of a least-squares line through a DC sweep, which must be positive."""
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or len(volts) < 3 or np.ptp(volts) <= 0:
        raise trip.MeasureError("a conductance needs at least three points over a span of voltage")
    slope = float(np.polyfit(volts, amps, 1)[0])
    if slope <= 0:
        raise trip.MeasureError(f"the conductance is not positive ({slope:.3g} S)")
    return slope


def unity_gain(frequency, gain):
    """Frequency at which a falling gain magnitude first crosses 1 (log interpolation), and the gain at the lowest frequency."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or len(frequency) < 2:
        raise trip.MeasureError("the AC sweep is too short")
    if gain[0] <= 1:
        raise trip.MeasureError(f"the gain at {frequency[0]:g} Hz is not above 1")
    below = np.nonzero(gain <= 1)[0]
    if len(below) == 0:
        raise trip.MeasureError("the gain never falls to 1 in the sweep")
    k = below[0]
    ratio = np.log(gain[k - 1]) / (np.log(gain[k - 1]) - np.log(gain[k]))
    crossing = np.exp(np.log(frequency[k - 1]) + ratio * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return float(crossing), float(gain[0])


def decisions(t, ramp, cmp, vdd, start, slopes):
    """A2's offset and its delay at each ramp slope.

    The ramp (N2 - N1) falls and then rises at each slope in turn after start, so A2 switches four
    times. A falling ramp switches at offset - slope * delay and a rising one at offset + slope *
    delay, so each pair gives both.
    """
    edges = [(when, direction) for when, direction in trip.logic_edges(t, cmp, vdd) if when > start]
    if len(edges) != 2 * len(slopes):
        raise trip.MeasureError(f"A2 switched {len(edges)} times after {start * 1e6:g} us, "
                                f"expected {2 * len(slopes)}")
    if any(edges[k][1] == edges[k + 1][1] for k in range(len(edges) - 1)):
        raise trip.MeasureError("A2's edges do not alternate")
    levels = np.interp([when for when, _ in edges], t, ramp)
    offsets, delays = [], []
    for k, slope in enumerate(slopes):
        falling, rising = levels[2 * k], levels[2 * k + 1]
        offsets.append(0.5 * (falling + rising))
        delays.append((rising - falling) / (2 * slope))
    if min(delays) <= 0:
        raise trip.MeasureError(f"A2's delay on a ramp is not positive ({min(delays) * 1e9:.1f} ns)")
    return float(np.mean(offsets)), [float(delay) for delay in delays]


def delay_at(slope, slopes, delays):
    """Delay at a ramp slope, from a line through the measured delays against 1/slope."""
    if len(slopes) != 2 or len(delays) != 2 or slopes[0] == slopes[1]:
        raise trip.MeasureError("two delays at two different slopes are needed")
    inverse = [1 / value for value in slopes]
    gain = (delays[1] - delays[0]) / (inverse[1] - inverse[0])
    return float(delays[0] + gain * (1 / slope - inverse[0]))


def sine_slope(peak, level, frequency):
    """Slope of a sine of this peak where it crosses level."""
    if abs(level) >= peak:
        raise trip.MeasureError("the sine never reaches the trip")
    return 2 * np.pi * frequency * peak * np.sqrt(1 - (level / peak) ** 2)


def pair_trips(text, coarse, step, half_window):
    """Upper and lower trips (uA) of every code pair from the pairs deck's lines, nan where a sweep found none.

    Lines read 'up A B LOWS CHANGES COUNT' and 'down A B HIGHS CHANGES COUNT'. Point k of a sweep
    lies at the window's start plus (k - coarse) steps, so a sweep that changes state once, inside
    the window, trips halfway between its last point in the first state and its first in the other.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("up", "down"):
            continue
        try:
            a, b = int(fields[1]), int(fields[2])
            before, changes, count = (float(value) for value in fields[3:6])
        except (ValueError, IndexError):
            raise trip.MeasureError(f"line {number}: cannot read '{line}'")
        if len(fields) != 6 or not (0 <= a < CODES and 0 <= b < CODES):
            raise trip.MeasureError(f"line {number}: cannot read '{line}'")
        key = (fields[0], a, b)
        if key in found:
            raise trip.MeasureError(f"line {number}: the {fields[0]} sweep of a {a}, b {b} is repeated")
        level = (a if fields[0] == "up" else b) + 1
        start = level * LSB_UA - half_window
        inside = coarse + 1 <= round(before) <= count - 1
        value = start + (before - 0.5 - coarse) * step if round(changes) == 1 and inside else np.nan
        found[key] = value if fields[0] == "up" else -value
    trips = np.full((CODES, CODES, 2), np.nan)
    for a in range(CODES):
        for b in range(CODES):
            if ("up", a, b) not in found or ("down", a, b) not in found:
                raise trip.MeasureError(f"no sweep of a {a}, b {b}; the pairs run stopped early")
            trips[a, b] = found[("up", a, b)], found[("down", a, b)]
    return trips


def pair_figures(trips):
    """Pairs with both trips found, and the worst trip error of those in % of I_REF."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (CODES, CODES, 2):
        raise trip.MeasureError(f"expected {CODES} by {CODES} pairs of trips")
    ideal = np.empty_like(trips)
    codes = np.arange(CODES)
    ideal[:, :, 0] = ((codes + 1) * LSB_UA)[:, None]
    ideal[:, :, 1] = -((codes + 1) * LSB_UA)[None, :]
    whole = np.all(np.isfinite(trips), axis=2)
    if not np.any(whole):
        raise trip.MeasureError("no code pair gave both trips")
    error = np.abs(trips - ideal)[whole]
    return int(np.sum(whole)), float(100 * np.max(error) / trip.I_REF_UA)


def agreement(model, transistors):
    """Larger difference of the upper and lower moves, in percentage points."""
    if len(model) != 2 or len(transistors) != 2 or not np.all(np.isfinite(list(model) + list(transistors))):
        raise trip.MeasureError("agreement needs an upper and a lower move from each side")
    return float(max(abs(model[0] - transistors[0]), abs(model[1] - transistors[1])))
