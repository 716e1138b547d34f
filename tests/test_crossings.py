import subprocess
import sys

import numpy as np
import pytest

from test_trip import CASES, ROOT, post, trip


# trip errors of slow crossings

def test_trip_errors_of_two_ramps():
    t = np.linspace(0, 4, 4001)
    signal = np.interp(t, [0, 1, 3, 4], [0, 1, -1, 0])
    edges = [(0.6, +1), (2.2, -1), (2.3, +1), (2.35, -1)]
    errors = trip.trip_errors(edges, t, signal, [(0.0, 4.0)], [0.5], [0.25])
    assert errors[0] == pytest.approx((0.1, 0.05), abs=1e-6)


def test_trip_errors_need_a_fall_after_the_rise():
    t = np.linspace(0, 2, 201)
    signal = t
    with pytest.raises(trip.MeasureError):
        trip.trip_errors([(0.5, -1), (1.0, +1)], t, signal, [(0.0, 2.0)], [1.0], [0.0])
    with pytest.raises(trip.MeasureError):
        trip.trip_errors([], t, signal, [(0.0, 2.0)], [1.0], [0.0])


def test_extra_edges_and_shortest_pulse():
    edges = [(1.0, +1), (1.2, -1), (1.25, +1), (3.0, -1), (5.0, +1), (6.0, -1)]
    assert trip.extra_edges(edges, [(0.0, 4.0), (4.0, 7.0)]) == 2
    assert trip.shortest_pulse(edges) == pytest.approx(0.05)
    with pytest.raises(trip.MeasureError):
        trip.shortest_pulse(edges[:1])


def test_pulse_widths_skip_a_cut_pulse():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 1) & (t < 1.5) | (t > 4) & (t < 6) | (t > 9.5), 1.0, 0.0)
    assert trip.pulse_widths(t, v, 1.0) == pytest.approx([0.5, 2.0], abs=0.02)


def test_pulse_widths_leave_out_a_pulse_cut_by_power_down():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 1) & (t < 1.5) | (t > 4) & (t < 4.05), 1.0, 0.0)
    assert trip.pulse_widths(t, v, 1.0, t < 4.02) == pytest.approx([0.5], abs=0.02)


# extra edges of a noisy crossing

def test_noisy_counts_a_runt(tmp_path):
    result, figures = post("noisy", "noisy_runt.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["extra_edges"] == 2
    assert figures["shortest_pulse_us"] == pytest.approx(0.3, abs=0.1)


def test_noisy_clean_run(tmp_path):
    result, figures = post("noisy", "noisy_clean.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["extra_edges"] == 0
    assert figures["shortest_pulse_us"] > 5


def test_noisy_missing_column(tmp_path):
    lines = (CASES / "noisy_runt.dat").read_text().splitlines()
    keep = [k for k, name in enumerate(lines[0].split()) if name != "v(out)"]
    (tmp_path / "noisy.dat").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "noisy", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "column" in result.stderr


# shortest pulse of the function run

def test_func_shortest_pulse(tmp_path):
    # high from +0.75 (35 us) to -0.25 (118.3 us) on the first triangle is the shortest pulse
    result, figures = post("func", "func_good.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["shortest_pulse_us"] == pytest.approx(83.33, abs=0.6)
