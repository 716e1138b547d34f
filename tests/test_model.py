import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from measure import model, trip  # noqa: E402

COARSE, STEP, HALF_WINDOW = 10, 0.001, 0.08


def test_a_repeated_column_is_refused():
    with pytest.raises(trip.MeasureError):
        trip.read_table(CASES / "model_repeated_column.dat")


# ladder fit

def bits(code):
    return np.array([code >> bit & 1 for bit in range(6)], dtype=float)


def test_ladder_fit_returns_the_weights():
    weights = np.array([1, 2, 4, 8, 16, 32]) / 64 * np.array([1.01, 0.99, 1.0, 1.002, 0.998, 1.001])
    shape = trip.sum_dump_conductance()
    currents = [0.02 + bits(code) @ weights + 0.004 * shape[code] for code in range(64)]
    zero, found, sum_dump, residual = model.ladder_fit(currents)
    assert zero == pytest.approx(0.02, abs=1e-9)
    assert found == pytest.approx(list(weights), abs=1e-9)
    assert sum_dump == pytest.approx(0.004, abs=1e-9)
    assert residual < 1e-6


def test_ladder_fit_reports_a_code_off_the_bits():
    currents = np.array([(code + 1) / 64 for code in range(64)])
    currents[40] += 0.5 / 64
    residual = model.ladder_fit(currents)[3]
    assert 0.4 < residual < 0.5


def test_ladder_fit_refuses_bad_sweeps():
    with pytest.raises(trip.MeasureError):
        model.ladder_fit(np.linspace(0.01, 1, 63))
    with pytest.raises(trip.MeasureError):
        model.ladder_fit([np.nan] * 64)


# conductance and gain

def test_conductance_of_a_line():
    volts = np.linspace(-2e-3, 2e-3, 9)
    assert model.conductance(volts, 15e-6 * volts + 3e-9) == pytest.approx(15e-6, rel=1e-6)
    with pytest.raises(trip.MeasureError):
        model.conductance(volts, -15e-6 * volts)
    with pytest.raises(trip.MeasureError):
        model.conductance(volts[:2], volts[:2])


def test_unity_gain_of_one_pole():
    frequency = np.logspace(0, 9, 181)
    gain = 1000 / np.sqrt(1 + (frequency / 30e3) ** 2)
    crossing, low = model.unity_gain(frequency, gain)
    assert crossing == pytest.approx(30e6, rel=0.01)
    assert low == pytest.approx(1000, rel=1e-3)
    with pytest.raises(trip.MeasureError):
        model.unity_gain(frequency[:60], gain[:60])
    with pytest.raises(trip.MeasureError):
        model.unity_gain(frequency, gain / 2000)


# A2 on ramps

def comparator(t, ramp, offset, delays, slopes, inverted):
    """Ideal comparator that follows the ramp's crossing of offset after the delay of its segment's slope."""
    high = ramp < offset
    out = np.zeros_like(t)
    for k in range(len(t)):
        slope = np.abs(np.gradient(ramp, t))[k]
        delay = delays[int(np.argmin([abs(slope - value) for value in slopes]))] if slope > 0 else delays[0]
        out[k] = np.interp(t[k] - delay, t, high.astype(float))
    return 1.2 * (1 - out if inverted else out)


def ramp_case():
    slopes = [12e3, 20e3]
    knots = [(0, 0.01), (1e-6, 0.01)]
    now = 1e-6
    for slope in slopes:
        for target in (-0.01, 0.01):
            now += 0.02 / slope
            knots.append((now, target))
            now += 0.5e-6
            knots.append((now, target))
    t = np.arange(0, now, 1e-9)
    return t, np.interp(t, *zip(*knots)), slopes


@pytest.mark.parametrize("inverted", [False, True])
def test_decisions_give_offset_and_delays(inverted):
    t, ramp, slopes = ramp_case()
    cmp = comparator(t, ramp, 3e-4, [80e-9, 50e-9], slopes, inverted)
    offset, delays = model.decisions(t, ramp, cmp, 1.2, 0.5e-6, slopes)
    assert offset == pytest.approx(3e-4, abs=2e-5)
    assert delays == pytest.approx([80e-9, 50e-9], abs=2e-9)


def test_decisions_refuse_a_missing_edge():
    t, ramp, slopes = ramp_case()
    cmp = comparator(t, ramp, 3e-4, [80e-9, 50e-9], slopes, False)
    cmp[t > 5e-6] = cmp[t > 5e-6][0]
    with pytest.raises(trip.MeasureError):
        model.decisions(t, ramp, cmp, 1.2, 0.5e-6, slopes)


def test_delay_at_a_slope_between_two():
    # delay = 40 ns + 0.48 mV / slope
    slopes = [12e3, 20e3]
    delays = [40e-9 + 4.8e-4 / slope for slope in slopes]
    assert model.delay_at(15e3, slopes, delays) == pytest.approx(40e-9 + 4.8e-4 / 15e3, rel=1e-9)
    assert model.delay_at(20e3, slopes[::-1], delays[::-1]) == pytest.approx(delays[1], rel=1e-9)
    with pytest.raises(trip.MeasureError):
        model.delay_at(15e3, [12e3, 12e3], delays)


def test_sine_slope_at_the_trip():
    # peak 1.5 uA at 20 kHz through 0.5 uA: 0.178 uA/us
    assert model.sine_slope(1.5, 0.5, 20e3) == pytest.approx(0.1777e6, rel=1e-3)
    with pytest.raises(trip.MeasureError):
        model.sine_slope(1.5, 1.6, 20e3)


# code pairs

def pairs(case):
    return model.pair_trips((CASES / case).read_text(), COARSE, STEP, HALF_WINDOW)


def test_pairs_with_the_upper_trip_worst():
    trips = pairs("model_pairs_upper.log")
    assert trips[5, 9, 0] == pytest.approx(6 / 64 + 0.012, abs=1e-3)
    assert trips[40, 3, 1] == pytest.approx(-(4 / 64 + 0.009), abs=1e-3)
    assert np.isnan(trips[7, 7]).all() and np.isnan(trips[8, 8]).all()
    count, error = model.pair_figures(trips)
    assert count == 4094
    assert error == pytest.approx(1.2, abs=0.1)


def test_pairs_with_the_lower_trip_worst():
    count, error = model.pair_figures(pairs("model_pairs_lower.log"))
    assert count == 4094
    assert error == pytest.approx(1.7, abs=0.1)


@pytest.mark.parametrize("case", ["model_pairs_short.log", "model_pairs_garbled.log"])
def test_pairs_refuse_a_bad_log(case):
    with pytest.raises(trip.MeasureError):
        pairs(case)


def test_pair_figures_need_a_whole_pair():
    with pytest.raises(trip.MeasureError):
        model.pair_figures(np.full((64, 64, 2), np.nan))


# agreement

def test_agreement_takes_the_larger_difference():
    assert model.agreement((5.0, 6.0), (5.5, 4.0)) == pytest.approx(2.0)
    assert model.agreement((5.5, 4.0), (5.0, 6.0)) == pytest.approx(2.0)
    assert model.agreement((7.0, 6.0), (5.0, 5.9)) == pytest.approx(2.0)
    with pytest.raises(trip.MeasureError):
        model.agreement((5.0,), (5.0, 6.0))
    with pytest.raises(trip.MeasureError):
        model.agreement((5.0, np.nan), (5.0, 6.0))
