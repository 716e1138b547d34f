import numpy as np
import pytest

from test_trip import CASES, post, trip


# ladder levels from the trips

def staircase(weights, gain, sum_dump):
    """The 64 levels in uA of a ladder with these bit weights and sum-to-dump current, as the cases build them."""
    shape = trip.sum_dump_conductance()
    return np.array([gain * (1 + sum(weights[bit] for bit in range(6) if code >> bit & 1)) / 64 + sum_dump * shape[code]
                     for code in range(64)])


def test_sum_dump_conductance_of_the_ladder():
    shape = trip.sum_dump_conductance()
    # code 0: the terminating branch (1/2 unit) in series with the rest (1 unit less 1/1366)
    assert shape[0] == pytest.approx(0.5 * (1 - 1 / 1366) / (1.5 - 1 / 1366), rel=1e-9)
    assert shape[63] == pytest.approx(0.0, abs=1e-12)
    assert shape[31] == pytest.approx(0.25, rel=1e-9)
    assert shape[62] > shape[1] > 0


def test_dnl_of_a_known_staircase(tmp_path):
    # ladder A: bit 5 wide by 0.3 LSB; ladder B: bit 3 narrow by 0.2 LSB; both with a sum-to-dump
    # current of 6 nA a unit, which the bit weights alone cannot follow
    result, figures = post("dnl", "dnl_known.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["alpha_lsb"] == pytest.approx(trip.dnl(staircase([1, 2, 4, 8, 16, 32.3], 1.01, -0.006)), abs=0.002)
    assert figures["beta_lsb"] == pytest.approx(trip.dnl(staircase([1, 2, 4, 7.8, 16, 32], 1.0, 0.006)), abs=0.002)
    assert 0.15 < figures["alpha_lsb"] < 0.2 and 0.3 < figures["beta_lsb"] < 0.35
    assert figures["alpha_check_lsb"] > 1 and figures["beta_check_lsb"] > 1
    assert figures["alpha_fit_lsb"] < 0.01 and figures["beta_fit_lsb"] < 0.01
    assert figures["extra_edges"] == 0
    # +4 nA and 1% gain on the upper trip at a = 63; the lower one 5 nA low and 6 nA a unit at b = 4 beside a = 8
    shape = trip.sum_dump_conductance()
    assert figures["upper_err_pct"] == pytest.approx(100 * (0.004 + 0.01 * 64.3 / 64 + 0.3 / 64), abs=0.02)
    assert figures["lower_err_pct"] == pytest.approx(100 * (-0.005 - 0.006 * (shape[8] + shape[4])), abs=0.02)
    assert figures["sum_dump_mv"] == pytest.approx(0.2, abs=1e-3)


def test_dnl_reports_readings_that_no_fit_explains(tmp_path):
    # binary ladders, the upper trip at a = 63 off by +0.6 LSB and the lower one at b = 31 by 0.3 LSB
    result, figures = post("dnl", "dnl_check_miss.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["alpha_check_lsb"] == pytest.approx(0.6, abs=0.01)
    assert figures["beta_check_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["alpha_fit_lsb"] > 0.1
    assert figures["beta_fit_lsb"] > 0.05


# trip errors and hold-offs of the same run

@pytest.mark.parametrize("case, upper, lower, extra, worst", [
    ("dnl_upper_worst.dat", 2.0, -1.2, 2, ("the rise", "a 31, b 31")),
    ("dnl_lower_worst.dat", -1.2, 2.0, 0, ("the fall", "a 0, b 31")),
])
def test_dnl_picks_the_worst_trip_error(tmp_path, case, upper, lower, extra, worst):
    result, figures = post("dnl", case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["upper_err_pct"] == pytest.approx(upper, abs=0.02)
    assert figures["lower_err_pct"] == pytest.approx(lower, abs=0.02)
    assert figures["extra_edges"] == extra
    assert figures["holdoff_min_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["holdoff_max_us"] == pytest.approx(0.5, abs=0.01)
    notes = (tmp_path / "dnl_cases.txt").read_text().splitlines()
    assert [line[:4] for line in notes[1:-1]] == ["rise", "fall"] * 9
    assert all(words in notes[-1] for words in worst)


def test_a_runt_far_from_the_trip_is_no_crossing():
    t = np.linspace(0, 1, 101)
    signal = np.interp(t, [0, 0.5, 1], [0, 1, 0])
    expected = [(0.25, +1, 0.5), (0.75, -1, 0.5)]
    found, used = trip.match_edges([(0.25, +1), (0.5, -1), (0.51, +1), (0.76, -1)], expected, t, signal, 0.1)
    assert found == [0.25, 0.76]
    assert used == [True, False, False, True]


# runs that must fail

def test_dnl_short_run_fails(tmp_path):
    lines = (CASES / "dnl_known.dat").read_text().splitlines()
    keep = [line for line in lines[1:] if float(line.split()[0]) < 200e-6]
    (tmp_path / "dnl.dat").write_text("\n".join([lines[0]] + keep) + "\n")
    result, _ = post("dnl", None, tmp_path)
    assert result.returncode != 0
    assert "no crossing at code 4, 8, 16, 32" in result.stderr


def test_dnl_trip_beyond_the_park_fails(tmp_path):
    result, _ = post("dnl", "dnl_no_fall.dat", tmp_path)
    assert result.returncode != 0
    assert "no falling edge" in result.stderr


def test_dnl_garbled(tmp_path):
    result, _ = post("dnl", "garbled.dat", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr
