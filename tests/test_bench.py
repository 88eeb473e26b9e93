"""Command bench runs"""

import os

import pytest

from woodstack.bench import TROUBLE, Bench

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return Bench("test")


def test_figures_of_a_divider(bench):
    figures = bench.run("divider", DIVIDER)
    assert figures["half"] == pytest.approx(0.75, rel=1e-6)
    assert (bench.work / "divider.log").exists()


def test_deck_with_an_error_fails(bench):
    with pytest.raises(SystemExit):
        bench.run("broken", DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        Bench("test")


def test_missing_header_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit):
        Bench("test")


def test_transient_op_counts_as_trouble():
    assert TROUBLE.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert TROUBLE.search("Error: no such vector v(x)\n")
    assert not TROUBLE.search("Note: Simulation executed from .control section\n")
