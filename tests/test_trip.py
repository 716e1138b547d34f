import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from measure import trip  # noqa: E402


def post(bench, case, tmp_path):
    if case:
        shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), bench, str(tmp_path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# crossings and edges

def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-3, 20001)
    y = np.sin(2 * np.pi * 1e3 * t)
    assert trip.crossings(t, y, 0.5, +1) == pytest.approx([1 / 12 * 1e-3], abs=1e-8)
    assert trip.crossings(t, y, 0.5, -1) == pytest.approx([5 / 12 * 1e-3], abs=1e-8)


def test_edges_of_a_ringing_pulse():
    t = np.linspace(0, 10e-6, 10001)
    v = np.where((t > 2e-6) & (t < 6e-6), 1.2, 0.0)
    v += 0.25 * ((t > 2.1e-6) & (t < 2.2e-6))
    v -= 0.5 * ((t > 2.3e-6) & (t < 2.35e-6))
    edges = trip.logic_edges(t, v, 1.2)
    assert [direction for _, direction in edges] == [+1, -1]
    assert edges[0][0] == pytest.approx(2e-6, abs=2e-9)
    assert edges[1][0] == pytest.approx(6e-6, abs=2e-9)


def test_code_word_reads_msb_first():
    bits = [np.array([1.2 * ((code >> bit) & 1) for code in (0, 1, 47, 63)]) for bit in range(5, -1, -1)]
    assert list(trip.code_word(bits, 1.2)) == [0, 1, 47, 63]
    assert trip.fraction(47) == 0.75
    with pytest.raises(trip.MeasureError):
        trip.code_word(bits[:5], 1.2)


# edge counting against an ideal trigger

def test_ideal_edges_of_a_triangle():
    t = np.linspace(0, 1, 1001)
    signal = np.interp(t, [0, 0.25, 0.75, 1], [0, 1.5, -1.5, 0])
    active = np.ones_like(t, dtype=bool)
    edges = trip.ideal_edges(t, signal, np.full_like(t, 0.75), np.full_like(t, 0.25), active)
    assert [(round(when, 4), direction) for when, direction, _ in edges] == [(0.125, 1), (0.5417, -1)]


def test_a_far_edge_counts_as_missing_and_extra():
    t = np.linspace(0, 1, 101)
    signal = t
    expected = [(0.5, +1, 0.5)]
    assert trip.wrong_edges([(0.55, +1)], expected, t, signal, 0.1) == 0
    assert trip.wrong_edges([(0.65, +1)], expected, t, signal, 0.1) == 2
    assert trip.wrong_edges([(0.55, -1)], expected, t, signal, 0.1) == 2
    assert trip.wrong_edges([], expected, t, signal, 0.1) == 1
    assert trip.wrong_edges([(0.5, +1), (0.52, +1)], expected, t, signal, 0.1) == 1


def test_func_known_good_run(tmp_path):
    result, figures = post("func", "func_good.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_edges"] == 0


def test_func_with_inverted_decision(tmp_path):
    result, figures = post("func", "func_inverted.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_edges"] >= 4


# trips of the slow ramp

def test_hyst_known_trips(tmp_path):
    result, figures = post("hyst", "hyst_known.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["width_err_pct"] == pytest.approx(-1.0, abs=0.15)
    assert figures["centre_pct"] == pytest.approx(2.5, abs=0.1)
    assert figures["sink_vds_mv"] == pytest.approx(150, abs=0.01)


# DNL

@pytest.mark.parametrize("where", [5, 40])
def test_dnl_finds_one_wide_step_anywhere(where):
    levels = np.arange(64, dtype=float)
    levels[where:] += 0.5
    mean = 63.5 / 63
    assert trip.dnl(levels) == pytest.approx(1.5 / mean - 1, rel=1e-9)


def test_dnl_of_a_falling_staircase_fails():
    with pytest.raises(trip.MeasureError):
        trip.dnl(np.arange(64.0)[::-1])


# loop gain

def test_tian_on_a_resistive_loop():
    # amplifier of -100 behind 1 kohm into a 10k/10k divider: T = 100 * 20/21 * 0.5
    v_load = 1.0 / (1 - 50.05)
    v_driver = -50.05 * v_load
    i_driver = 1020.0 / 1021.0
    assert trip.tian_loop_gain((v_driver, v_load), i_driver) == pytest.approx(47.619, rel=1e-4)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    f = np.logspace(2, 9, 701)
    gain = two_pole(f, 1000, 1e3, 1e6)
    margin, crossing = trip.phase_margin(f, gain)
    s = 1j * crossing
    expected = 180 + np.degrees(np.angle(1 / ((1 + s / 1e3) * (1 + s / 1e6))))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60


@pytest.mark.parametrize("centre", [3e5, 3e6])
def test_phase_margin_takes_the_worst_crossing(centre):
    # one pole crossing at 1 MHz with 90 deg, plus a gain bump (or notch) with 60 deg of extra
    # lag that crosses unity twice more, after (or before) the main crossing
    f = np.logspace(2, 9, 2801)
    shape = 1 / (1 + ((np.log10(f) - np.log10(centre)) / 0.05) ** 2)
    magnitude = 1e6 / f * ((1 + 4 * shape) if centre > 1e6 else 1 / (1 + 4 * shape))
    gain = magnitude * np.exp(1j * (-np.pi / 2 - np.radians(60) * shape))
    margin, crossing = trip.phase_margin(f, gain)
    assert crossing == pytest.approx(centre, rel=0.2)
    assert 30 < margin < 60


def test_loop_below_unity_fails():
    f = np.logspace(2, 9, 71)
    with pytest.raises(trip.MeasureError):
        trip.phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))


# settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 100001)
    y = 1 - np.exp(-t / 1e-6)
    assert trip.settle_time(t, y, 0.0, 1.0, 0.1) == pytest.approx(np.log(10) * 1e-6, rel=1e-3)


# bad input

def test_missing_waveform(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "func", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_waveform(tmp_path):
    result, _ = post("func", "garbled.dat", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_missing_column(tmp_path):
    result, _ = post("hyst", "func_good.dat", tmp_path)
    assert result.returncode != 0
    assert "column" in result.stderr


def test_nan_in_a_table(tmp_path):
    (tmp_path / "bad.dat").write_text("time v(out)\n0 0\n1 nan\n")
    with pytest.raises(trip.MeasureError):
        trip.read_table(tmp_path / "bad.dat")


def test_unknown_bench():
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "nosuch"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# bit-weight sums

from measure import post as bench_post  # noqa: E402

CODES = [0, 1, 2, 4, 8, 16, 32, 31, 63]


@pytest.mark.parametrize("code, miss", [(63, 0.6), (31, -0.3)])
def test_superposition_reports_a_check_code_that_misses(code, miss):
    step = 0.015625
    levels = {value: step * (value + 1) for value in CODES}
    levels[code] += miss * step
    every, worst = bench_post.superposed(levels)
    assert worst == pytest.approx(abs(miss), abs=1e-6)
    assert trip.dnl(every) == pytest.approx(0.0, abs=1e-9)


def test_func_stopped_early_while_oscillating(tmp_path):
    # the deck's watchdog stops an oscillating run before the first trip is reached
    lines = (CASES / "func_good.dat").read_text().splitlines()
    header, rows = "v(swing) " + lines[0], [row.split() for row in lines[1:61]]
    for k, row in enumerate(rows):
        if k > 10:
            row[2] = "1.2" if (k // 2) % 2 else "0"
        row.insert(0, f"{0.6 * max(0, k - 10):g}")
    header = " ".join([header.split()[1], header.split()[0]] + header.split()[2:])
    rows = [[row[1], row[0]] + row[2:] for row in rows]
    (tmp_path / "func.dat").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "func", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) >= 10
