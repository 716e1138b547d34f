import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import plot, trip  # noqa: E402


def test_csv_columns_read_back(tmp_path):
    path = tmp_path / "moves.csv"
    path.write_text("frequency_khz,upper_pct,lower_pct\n5,1.25,1.5\n20,5,6\n")
    table = plot.read_csv(path, ["frequency_khz", "upper_pct", "lower_pct"])
    assert np.allclose(table["upper_pct"], [1.25, 5])
    assert np.allclose(table["lower_pct"], [1.5, 6])


def test_csv_with_other_columns_fails(tmp_path):
    path = tmp_path / "moves.csv"
    path.write_text("frequency_khz,lower_pct,upper_pct\n5,1.5,1.25\n")
    with pytest.raises(trip.MeasureError):
        plot.read_csv(path, ["frequency_khz", "upper_pct", "lower_pct"])


def test_garbled_or_missing_csv_fails(tmp_path):
    path = tmp_path / "moves.csv"
    path.write_text("frequency_khz,upper_pct,lower_pct\n5,one,1.5\n")
    with pytest.raises(trip.MeasureError):
        plot.read_csv(path, ["frequency_khz", "upper_pct", "lower_pct"])
    with pytest.raises(trip.MeasureError):
        plot.read_csv(tmp_path / "none.csv", ["frequency_khz"])


def test_printed_figure_found_and_missing_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("top_upper_move_pct = 5.25\ntop_lower_move_pct = 6.5\n")
    assert plot.printed(log, "top_lower_move_pct") == 6.5
    assert plot.printed(log, "top_upper_move_pct") == 5.25
    with pytest.raises(trip.MeasureError):
        plot.printed(log, "agree_pp")


def test_map_needs_every_pair(tmp_path):
    path = tmp_path / "model_pairs.csv"
    path.write_text("a,b,upper_ua,lower_ua\n0,0,0.015625,-0.015625\n")
    with pytest.raises(trip.MeasureError):
        plot.trip_map(path, tmp_path / "map.png")
