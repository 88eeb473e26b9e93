"""rfb schematic against its script"""

import importlib.util
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def load_writer():
    spec = importlib.util.spec_from_file_location("rfb_sch", CELLS / "rfb_sch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_the_script_output():
    writer = load_writer()
    assert (CELLS / "rfb.sch").read_text() == writer.schematic()
    assert (CELLS / "rfb.sym").read_text() == writer.symbol()


def test_symbol_pin_order():
    writer = load_writer()
    names = [line.split("name=")[1].split()[0] for line in writer.symbol().splitlines() if line.startswith("B 5")]
    expected = ["in", "out", "ib", "vbn"] + [f"en{i}" for i in range(8)] + [f"cf{i}" for i in range(3)] + ["vdd", "vss"]
    assert names == expected
