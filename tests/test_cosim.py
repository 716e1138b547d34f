import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(case, tmp_path):
    if case:
        shutil.copy(CASES / case, tmp_path / "cosim.dat")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "cosim", str(tmp_path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_known_good_run(tmp_path):
    result, figures = post("cosim_good.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["trip_err_lsb"] < 0.05
    assert figures["wrong_edges"] == 0
    assert figures["awake_code_changes"] == 0
    assert figures["hold_after_enable_us"] == pytest.approx(2.1, abs=0.06)
    assert figures["hold_after_pulse_us"] == pytest.approx(2.1, abs=0.06)


# one trip 1 LSB off and the other 0.25 LSB, in both orders and both signs
@pytest.mark.parametrize("case", ["cosim_upper_worst.dat", "cosim_lower_worst.dat"])
def test_worst_trip_error(case, tmp_path):
    result, figures = post(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["trip_err_lsb"] == pytest.approx(1.0, abs=0.05)
    assert figures["wrong_edges"] == 0


def test_out_taken_low_by_pd(tmp_path):
    result, figures = post("cosim_forced.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_edges"] == 0
    assert figures["trip_err_lsb"] < 0.05


def test_out_not_taken_low_by_pd(tmp_path):
    result, figures = post("cosim_not_forced.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    # no fall under pd, and no rise at the new upper trip
    assert figures["wrong_edges"] == 2
    assert figures["trip_err_lsb"] == 64


def test_decision_that_never_follows(tmp_path):
    result, figures = post("cosim_no_decision.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_edges"] == 2


def test_code_change_while_awake(tmp_path):
    result, figures = post("cosim_code_glitch.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["awake_code_changes"] == 2


def test_codes_other_than_the_host_wrote(tmp_path):
    result, _ = post("cosim_codes_swapped.dat", tmp_path)
    assert result.returncode != 0
    assert "codes" in result.stderr


def test_missing_waveform(tmp_path):
    result, _ = post(None, tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_waveform(tmp_path):
    result, _ = post("garbled.dat", tmp_path)
    assert result.returncode != 0


def test_missing_hold_column(tmp_path):
    lines = (CASES / "cosim_good.dat").read_text().splitlines()
    keep = [k for k, name in enumerate(lines[0].split()) if "hold" not in name]
    text = "\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n"
    (tmp_path / "cosim.dat").write_text(text)
    result, _ = post(None, tmp_path)
    assert result.returncode != 0
    assert "column" in result.stderr
