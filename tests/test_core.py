import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from measure import core, trip  # noqa: E402


def run_post(case, tmp_path):
    if case:
        shutil.copy(CASES / case, tmp_path / "core.dat")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "core.py"), str(tmp_path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


# known answers

def test_known_steps_of_both_ladders():
    each, worst = core.worst_dnl(core.read_sweep(CASES / "core_known.dat"))
    assert each["a"] == pytest.approx(0.4, abs=1e-4)
    assert each["b"] == pytest.approx(0.25, abs=1e-4)
    assert worst == pytest.approx(0.4, abs=1e-4)


def test_lsb_is_a_64th_of_the_feed_not_the_mean_step():
    each, _ = core.worst_dnl(core.read_sweep(CASES / "core_gain.dat"))
    assert each["a"] == pytest.approx(0.0, abs=1e-4)
    assert each["b"] == pytest.approx(0.1, abs=1e-4)


def test_offset_of_code_zero_cancels():
    sums = 15.625 * np.arange(1, 65) + 7.0
    assert core.feed_dnl(sums, np.full(64, 1000.0)) == pytest.approx(0.0, abs=1e-9)


# the worst ladder, in both orders

def test_worst_is_ladder_a(tmp_path):
    result, figures = run_post("core_known.dat", tmp_path)
    assert result.returncode == 0
    assert figures["dnl_lsb"] == pytest.approx(figures["a_dnl_lsb"])
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-4)


def test_worst_is_ladder_b(tmp_path):
    result, figures = run_post("core_worst_b.dat", tmp_path)
    assert result.returncode == 0
    assert figures["a_dnl_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(figures["b_dnl_lsb"])
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-4)


# inputs that must fail

def test_falling_ladder_fails():
    with pytest.raises(trip.MeasureError, match="does not rise"):
        core.worst_dnl(core.read_sweep(CASES / "core_falling.dat"))


@pytest.mark.parametrize("case", ["core_short.dat", "core_garbled.dat", None])
def test_missing_or_garbled_sweep_fails(case, tmp_path):
    result, figures = run_post(case, tmp_path)
    assert result.returncode != 0
    assert "dnl_lsb" not in figures
    assert result.stderr.startswith("core: ")
