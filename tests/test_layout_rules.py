import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# KLayout's Python module is only in the EDA tools' interpreter; without it the check cannot run,
# and these tests fail rather than skip.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    assert KLAYOUT_PYTHON, "PYTHON_EXE (the interpreter with KLayout's module) is not set"
    subprocess.run([KLAYOUT_PYTHON, str(ROOT / "tests" / "cases" / "make_layout_cases.py"), str(folder)],
                   check=True)
    return folder


def rules(path):
    return subprocess.run([KLAYOUT_PYTHON, str(RULES), str(path)], capture_output=True, text=True)


PASSING = ["clean", "lu_near", "lu_diagonal_near", "lu_in_nwell", "m1_wide_spaced", "m1_wide_short_run",
           "m1_narrow_close", "m1_ten_spaced", "m2_wide_spaced", "m2_narrow_close", "m3_ten_short_run",
           "tm2_spaced", "tm2_short_run", "tm2_narrow_close"]

FAILING = [
    ("lu_far", "LU.b"), ("lu_diagonal_far", "LU.b"), ("lu_no_contact", "LU.b"), ("lu_partly_far", "LU.b"),
    ("m1_wide_close", "Metal1: 0.200 um"), ("m1_ten_close", "Metal1: 0.500 um"),
    ("m2_wide_close", "Metal2: 0.230 um"), ("m3_ten_close", "Metal3: 0.500 um"),
    ("m5_wide_close", "Metal5: 0.230 um"), ("tm2_close", "TopMetal2: 4.500 um"),
]


@pytest.mark.parametrize("name", PASSING)
def test_rules_pass(cases, name):
    result = rules(cases / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("PASS") == 2


@pytest.mark.parametrize("name, finding", FAILING)
def test_rules_fail(cases, name, finding):
    result = rules(cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert finding in result.stdout
    assert result.stdout.count("FAIL") == 1


def test_farthest_n_plus_reported(cases):
    result = rules(cases / "lu_near.gds")
    assert "within 19.5 um" in result.stdout


def test_empty_layout_cannot_run(cases):
    result = rules(cases / "empty.gds")
    assert result.returncode == 2
    assert "cannot run" in result.stderr


def test_missing_and_garbled_files_cannot_run(tmp_path):
    assert rules(tmp_path / "nothing.gds").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    result = rules(garbled)
    assert result.returncode == 2
    assert "cannot run" in result.stderr
