import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import area  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# a 2 um by 1 um NMOS, a 10 um square MIM and a three-segment rppd of 0.5 um by 30 um
BLOCK = [
    ".subckt blk a b vss",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
    "XC1 a vss cap_cmim w=10e-6 l=10e-6 m=1",
    "XR1 a b vss rppd w=0.5e-6 l=30e-6 m=1 b=2",
    ".ends",
]
MOS = (2 + 0.6) * (1 + 0.9)
MIM = (10 + 1.2) ** 2
RES = 3 * (0.5 + 1.0) * (10 + 1.0)


def test_known_block():
    total, devices = area.block_area(BLOCK)
    assert devices == 3
    assert total == pytest.approx(2 * MOS + MIM + 2 * RES)


def test_multiplier_and_fingers():
    two = area.device_area("sg13_lv_pmos", {"w": 4e-6, "l": 0.5e-6, "ng": 2, "m": 2})
    assert two == pytest.approx(2 * (4 + 2 * 0.6) * (0.5 + 0.9))


def test_device_without_width_fails():
    with pytest.raises(area.AreaError):
        area.block_area(["XM1 a b vss vss sg13_lv_nmos l=1u"])


def test_garbled_value_fails():
    with pytest.raises(area.AreaError):
        area.block_area(["XM1 a b vss vss sg13_lv_nmos w=two l=1u"])


def test_netlist_without_devices_fails():
    with pytest.raises(area.AreaError):
        area.block_area([".subckt empty a", ".ends"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "area.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
