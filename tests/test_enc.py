"""ENC measurement tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from woodstack import enc
from woodstack.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 300.15
INPUT_CAPACITANCE = 17e-12
PEAKING_TIME = 1e-6


def series_enc(resistance):
    """ENC of the thermal noise of a series resistor on the input capacitance."""
    density = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
    return density * INPUT_CAPACITANCE / ELECTRON * math.sqrt(0.853 / PEAKING_TIME)


def single_thread_environment():
    search_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return dict(os.environ, PYTHONPATH=search_path, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def run_enc(*arguments, folder):
    return subprocess.run([sys.executable, "-m", "woodstack.enc", *map(str, arguments)], cwd=folder,
                          env=single_thread_environment(), capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="session")
def raw_folder(tmp_path_factory):
    # Fail rather than skip when ngspice is missing
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder = tmp_path_factory.mktemp("raw")
    for deck in ("series_noise.sp", "series_noise_240r.sp", "shaped_pulse.sp"):
        result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder, env=single_thread_environment(),
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"{deck} failed:\n{result.stdout}\n{result.stderr}"
    return folder


def assert_failure(result):
    assert result.returncode != 0
    assert "ENC =" not in result.stdout and "worst" not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("enc: "), result.stderr


# White series noise

@pytest.mark.parametrize("name", ["series_bin.raw", "series_asc.raw"])
def test_white_series_noise(raw_folder, name):
    measured, note = enc.measure_file(raw_folder / name, peaking_time=PEAKING_TIME)
    expected = series_enc(60)
    assert measured == pytest.approx(expected, rel=0.01)
    assert "warning" not in note


def test_binary_and_ascii_agree(raw_folder):
    binary, _ = enc.measure_file(raw_folder / "series_bin.raw", PEAKING_TIME)
    ascii_, _ = enc.measure_file(raw_folder / "series_asc.raw", PEAKING_TIME)
    assert binary == pytest.approx(ascii_, rel=1e-9)


def test_peak_suffixes(raw_folder):
    assert enc.parse_time("1u") == enc.parse_time("1e-6") == enc.parse_time("1us") == pytest.approx(1e-6)
    assert enc.parse_time("500n") == pytest.approx(5e-7)
    result = run_enc("series_bin.raw", "--peak", "1u", folder=raw_folder)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"series_bin\.raw: ENC = ([0-9.]+) e- rms \(CR-\(RC\)\^2 peaking 1 us, input-referred\)\n",
                         result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(series_enc(60), rel=0.01)


# Transient peak and output noise

@pytest.mark.parametrize("name", ["shaped_bin.raw", "shaped_asc.raw"])
def test_output_mode(raw_folder, name):
    plots = read_raw(raw_folder / name)
    transient = next(plot for plot in plots if plot.find("time"))
    gain = 10
    expected_peak = gain * ELECTRON / INPUT_CAPACITANCE * 2 / math.e**2
    assert enc.peak_per_electron(transient.vector("v(out)"), 1e-15) == pytest.approx(expected_peak, rel=0.005)

    measured, _ = enc.measure_file(raw_folder / name)
    assert measured == pytest.approx(series_enc(60), rel=0.01)


def test_output_mode_needs_transient(raw_folder):
    result = run_enc("series_bin.raw", folder=raw_folder)
    assert_failure(result)
    assert "transient" in result.stderr


# Several files

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(raw_folder, order):
    names = ["series_bin.raw", "series_240r.raw"][::order]
    result = run_enc(*names, "--peak", "1u", folder=raw_folder)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    match = re.fullmatch(r"worst: ([0-9.]+) e- rms in series_240r\.raw", lines[-1])
    assert match, lines[-1]
    assert float(match.group(1)) == pytest.approx(series_enc(240), rel=0.01)


# Damaged and missing files

def test_truncated_binary(raw_folder, tmp_path):
    data = (raw_folder / "series_bin.raw").read_bytes()
    for cut in (len(data) - 8, len(data) // 2, 200):
        (tmp_path / "cut.raw").write_bytes(data[:cut])
        result = run_enc("cut.raw", "--peak", "1u", folder=tmp_path)
        assert_failure(result)
        assert "truncated" in result.stderr


def test_truncated_appended_file(raw_folder, tmp_path):
    data = (raw_folder / "shaped_bin.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-1000])
    assert_failure(run_enc("cut.raw", folder=tmp_path))


@pytest.mark.parametrize("old, new", [
    ("9.972782", "9.97x782"),
    ("No. Points: 301", "No. Points: 3x1"),
    ("No. Points: 301", "No. Points: 250"),
    ("No. Variables: 3", "No. Variables: 2"),
    ("Values:", "Valves:"),
], ids=["number", "points", "fewer points", "variables", "values"])
def test_garbled_ascii(raw_folder, tmp_path, old, new):
    text = (raw_folder / "series_asc.raw").read_text()
    assert old in text
    (tmp_path / "garbled.raw").write_text(text.replace(old, new, 1))
    assert_failure(run_enc("garbled.raw", "--peak", "1u", folder=tmp_path))


def test_ascii_cut_inside_number(raw_folder, tmp_path):
    text = (raw_folder / "series_asc.raw").read_text().rstrip("\n")
    (tmp_path / "cut.raw").write_text(text[:-6])
    result = run_enc("cut.raw", "--peak", "1u", folder=tmp_path)
    assert_failure(result)
    assert "truncated" in result.stderr


def test_missing_file(raw_folder):
    result = run_enc("missing.raw", "--peak", "1u", folder=raw_folder)
    assert_failure(result)
    assert "missing.raw" in result.stderr

    # Report the good file, but name no worst when another one fails
    result = run_enc("series_bin.raw", "missing.raw", "--peak", "1u", folder=raw_folder)
    assert result.returncode != 0
    assert "worst" not in result.stdout
    assert result.stdout.startswith("series_bin.raw: ENC =")
