"""Noise breakdown tests"""

import math
import shutil
import subprocess
import sys

import pytest

from woodstack.breakdown import breakdown, group
from test_enc import CASES, single_thread_environment


@pytest.fixture(scope="module")
def two_resistors(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("breakdown")
    result = subprocess.run([ngspice, "-b", str(CASES / "two_resistors.sp")], cwd=folder,
                            env=single_thread_environment(), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "two_resistors.raw"


def test_resistors_share_by_conductance(two_resistors):
    total, devices = breakdown(two_resistors, peaking_time=1e-6)
    assert set(devices) == {"ra", "rb"}

    # Current noise powers go as 1/R, so 1 kOhm gives twice the ENC of 4 kOhm
    assert devices["ra"] / devices["rb"] == pytest.approx(2.0, rel=0.01)
    assert math.hypot(devices["ra"], devices["rb"]) == pytest.approx(total, rel=0.01)


def test_repeated_instances_add_in_power():
    devices = {"xdut.xcsa.xarray.xs0.xmi": 3.0, "xdut.xcsa.xarray.xs7.xmi": 4.0,
               "xdut.xcsa.xrfb.xr1": 1.0, "xdut.xcsa.xrfb.xr10": 1.0, "xdut.xshaper.xnet.xr2": 2.0}
    grouped = group(devices)
    assert grouped["xdut.xcsa.xarray.xs*.xmi"] == pytest.approx(5.0)
    assert grouped["xdut.xcsa.xrfb.xr*"] == pytest.approx(math.sqrt(2))
    assert grouped["xdut.xshaper.xnet.xr2"] == pytest.approx(2.0)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "woodstack.breakdown", str(tmp_path / "none.raw")],
                            env=single_thread_environment(), capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "breakdown:" in result.stderr and "e-" not in result.stdout


def test_garbled_file_fails(two_resistors, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(two_resistors.read_bytes()[:2000])
    result = subprocess.run([sys.executable, "-m", "woodstack.breakdown", str(garbled)],
                            env=single_thread_environment(), capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "breakdown:" in result.stderr
