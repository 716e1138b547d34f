import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LSB = 1 / 64


def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def run_bench(bench, folder):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), bench, str(folder)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def write_run(path, shifts=(0.0, 0.0), glitch=None, ramps=2):
    """Start-up waveform like the bench's, with each start's trips moved by shifts (in LSB)."""
    t = np.arange(0, 205e-6, 0.1e-6)
    vdd = np.interp(t, [0, 10e-6, 100e-6, 102e-6, 107e-6, 117e-6], [0, 1.2, 1.2, 0, 0, 1.2])
    if ramps == 1:
        vdd = np.interp(t, [0, 10e-6], [0, 1.2])
    signal = np.interp(t, [0, 25e-6, 32e-6, 52e-6, 60e-6, 80e-6, 85e-6, 140e-6, 142e-6, 162e-6, 172e-6,
                           192e-6, 200e-6],
                       [0, 0, 0.70, 0.80, -0.20, -0.30, 0, 0, 0.20, 0.30, -0.70, -0.80, 0])
    pd = np.where((t > 99e-6) & (t < 122e-6), 1.2, 0.0)
    code_a = np.where(t < 104e-6, 47, 15)
    code_b = np.where(t < 104e-6, 15, 47)
    out = np.zeros_like(t)
    state = 0
    for k in range(len(t)):
        first = t[k] < 101e-6
        shift = (shifts[0] if first else shifts[1]) * LSB
        alpha, beta = (code_a[k] + 1) / 64, (code_b[k] + 1) / 64
        if pd[k] > 0.6 or vdd[k] < 0.6:
            state = 0
        elif state == 0 and signal[k] >= alpha + shift:
            state = 1
        elif state == 1 and signal[k] <= -beta + shift:
            state = 0
        out[k] = 1.2 * state
    if glitch is not None:
        out[(t > glitch) & (t < glitch + 0.2e-6)] = 1.2
    columns = {"time": t, "v(sig)": signal, "v(out)": out, "v(pd)": pd, "v(vdd)": vdd,
               "v(dvdd)": np.full_like(t, 1.2)}
    for bit in range(5, -1, -1):
        columns[f"v(a{bit})"] = 1.2 * ((code_a >> bit) & 1)
        columns[f"v(b{bit})"] = 1.2 * ((code_b >> bit) & 1)
    write_table(path, columns)


def test_startup_reads_a_trip_half_an_lsb_off(tmp_path):
    write_run(tmp_path / "startup.dat", shifts=(0.5, 0.0))
    result, figures = run_bench("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["early_edges"] == 0
    assert figures["trip_err_lsb"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("shifts", [(0.3, -0.9), (-0.9, 0.3)])
def test_startup_takes_the_worse_start(tmp_path, shifts):
    write_run(tmp_path / "startup.dat", shifts=shifts)
    _, figures = run_bench("startup", tmp_path)
    assert figures["trip_err_lsb"] == pytest.approx(0.9, abs=0.05)


@pytest.mark.parametrize("when", [9e-6, 130e-6])
def test_startup_counts_a_glitch_before_the_input_arrives(tmp_path, when):
    write_run(tmp_path / "startup.dat", glitch=when)
    _, figures = run_bench("startup", tmp_path)
    assert figures["early_edges"] == 2


def test_startup_needs_two_ramps(tmp_path):
    write_run(tmp_path / "startup.dat", ramps=1)
    result, figures = run_bench("startup", tmp_path)
    assert result.returncode != 0 and not figures


def test_startup_with_a_garbled_table(tmp_path):
    write_run(tmp_path / "startup.dat")
    text = (tmp_path / "startup.dat").read_text().splitlines()
    text[100] = text[100][: len(text[100]) // 2]
    (tmp_path / "startup.dat").write_text("\n".join(text) + "\n")
    result, figures = run_bench("startup", tmp_path)
    assert result.returncode != 0 and not figures


def write_wake(path, small_level, rise=None):
    """Wake waveform at codes 3 then 0 with the input held; out stays low unless told."""
    t = np.arange(0, 30e-6, 5e-9)
    signal = np.where(t < 15.5e-6, small_level[0], small_level[1])
    pd = np.where(((t > 4e-6) & (t < 15e-6)) | (t > 19e-6), 0.0, 1.2)
    code_a = np.where(t < 17e-6, 3, 0)
    since = np.where(t > 19e-6, t - 19e-6, t - 4e-6)
    difference = np.where(pd > 0.6, 0.0, 0.05 * (1 - np.exp(-np.clip(since, 0, None) / 0.5e-6)))
    out = np.where((t > rise) & (pd < 0.6), 1.2, 0.0) if rise else np.zeros_like(t)
    columns = {"time": t, "v(sig)": signal, "v(out)": out, "v(pd)": pd, "v(vdd)": np.full_like(t, 1.2),
               "v(dvdd)": np.full_like(t, 1.2), "v(in)": np.full_like(t, 0.25), "v(xdut.n2)": 0.25 - difference}
    for bit in range(5, -1, -1):
        columns[f"v(a{bit})"] = 1.2 * ((code_a >> bit) & 1)
        columns[f"v(b{bit})"] = np.full_like(t, 1.2)
    write_table(path, columns)


def test_wake_at_small_codes_is_judged_apart(tmp_path):
    write_wake(tmp_path / "wake.dat", (0.03125, 0.0078125))
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "wake", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"small_release_us"}
    assert float(figures["small_release_us"]) == pytest.approx(0.5 * np.log(10), abs=0.05)


def test_wake_at_small_codes_that_rises_never_releases(tmp_path):
    write_wake(tmp_path / "wake.dat", (0.03125, 0.0078125), rise=21e-6)
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), "wake", str(tmp_path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["small_release_us"]) == np.inf


def write_powerup(path, wait, rise, start_vdd=0.0, fall=None, level=1.5):
    """Cold start: vdd ramps in 1 us under pd, pd falls wait us later, out rises rise us after that."""
    release = (1 + wait) * 1e-6
    t = np.arange(0, release + 11e-6, 5e-9)
    vdd = np.interp(t, [0, 1e-6], [start_vdd, 1.2])
    pd = np.where(t < release, 1.2, 0.0)
    out = np.where(t >= release + rise * 1e-6, 1.2, 0.0) if rise is not None else np.zeros_like(t)
    if fall is not None:
        out[(t > release + fall * 1e-6) & (t < release + fall * 1e-6 + 0.6e-6)] = 0.0
    columns = {"time": t, "v(sig)": np.where(t > 0.6e-6, level, 0.0), "v(out)": out, "v(pd)": pd, "v(vdd)": vdd,
               "v(dvdd)": np.full_like(t, 1.2)}
    for bit in range(5, -1, -1):
        columns[f"v(a{bit})"] = np.full_like(t, 1.2 * ((31 >> bit) & 1))
        columns[f"v(b{bit})"] = np.full_like(t, 1.2 * ((31 >> bit) & 1))
    write_table(path, columns)


@pytest.mark.parametrize("early, late", [(2.7, 7.8), (7.8, 2.7)])
def test_powerup_takes_the_later_first_rise(tmp_path, early, late):
    write_powerup(tmp_path / "powerup_5us.dat", 5, early)
    write_powerup(tmp_path / "powerup_20us.dat", 20, late)
    result, figures = run_bench("powerup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["release_us"] == pytest.approx(7.8, abs=0.01)
    notes = (tmp_path / "powerup_cases.txt").read_text().splitlines()
    assert len(notes) == 2 and "released 5.0" in notes[0] and "released 20.0" in notes[1]


@pytest.mark.parametrize("rise, fall", [(None, None), (2.5, 4.0)])
def test_powerup_without_a_lasting_rise_never_releases(tmp_path, rise, fall):
    write_powerup(tmp_path / "powerup_5us.dat", 5, 2.5)
    write_powerup(tmp_path / "powerup_20us.dat", 20, rise, fall=fall)
    _, figures = run_bench("powerup", tmp_path)
    assert figures["release_us"] == np.inf


def test_powerup_counts_an_edge_before_the_release(tmp_path):
    write_powerup(tmp_path / "powerup_5us.dat", 5, -2.0)
    write_powerup(tmp_path / "powerup_20us.dat", 20, 2.5)
    _, figures = run_bench("powerup", tmp_path)
    assert figures["release_us"] == np.inf


@pytest.mark.parametrize("problem", ["warm start", "missing run", "input below the trip"])
def test_powerup_refuses_a_run_it_cannot_judge(tmp_path, problem):
    write_powerup(tmp_path / "powerup_5us.dat", 5, 2.5, start_vdd=1.2 if problem == "warm start" else 0.0,
                  level=0.3 if problem == "input below the trip" else 1.5)
    if problem != "missing run":
        write_powerup(tmp_path / "powerup_20us.dat", 20, 2.5)
    result, figures = run_bench("powerup", tmp_path)
    assert result.returncode != 0 and not figures
