"""Gradient bench rows"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gradient", ROOT / "benches/gradient.py")
gradient = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gradient)

LOG = """Loading ...
row mf 27.980
row mi -34.120
slice pitch 41.0 um, height 81.98 um, array 328.0 x 81.98 um
"""


def test_rows_from_the_log():
    pitch, rows = gradient.layout_rows(LOG)
    assert pitch == 41.0
    assert rows == {"mf": 27.98, "mi": -34.12}


def test_log_without_rows_fails():
    with pytest.raises(SystemExit):
        gradient.layout_rows("slice pitch 41.0 um, height 81.98 um\n")


def test_log_without_pitch_fails():
    with pytest.raises(SystemExit):
        gradient.layout_rows("row mi -34.120\n")


def test_row_scale_runs_with_height(monkeypatch):
    pitch, rows = gradient.layout_rows(LOG)
    monkeypatch.setattr(gradient, "PITCH", pitch, raising=False)
    monkeypatch.setattr(gradient, "ROWS", rows, raising=False)
    assert gradient.row_scale("mi") == pytest.approx(1 - 0.005 * 34.12 / 41.0)
    assert gradient.row_scale("mf") == pytest.approx(1 + 0.005 * 27.98 / 41.0)
    with pytest.raises(SystemExit):
        gradient.row_scale("mx")
