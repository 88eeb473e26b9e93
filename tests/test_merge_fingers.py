"""Finger merge of the extracted array"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_merger():
    spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merger = load_merger()
    text, fingers, devices = merger.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text())
    lines = device_lines(text)
    print("merged lines:", *lines, sep="\n")
    assert (fingers, devices) == (6, 4)

    # X1 has drain and source swapped and the same sizes as X0
    assert lines[0].startswith("X0 out in tail vss sg13_lv_nmos") and lines[0].endswith(" m=3")

    # X3 has the other diffusion areas, so it stays apart
    assert lines[1].startswith("X3 ") and lines[1].endswith(" m=1")

    # X4 is read across its continuation line
    assert lines[2].startswith("X4 vdd bias out vdd sg13_lv_pmos") and "l=0.75u" in lines[2]

    # same gate and sizes on other nets is another device
    assert lines[3].startswith("X5 tail bias vss vss")
    assert "C0 in vss 41.0f" in text


def test_total_width_is_kept():
    merger = load_merger()
    text, _, _ = merger.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text())
    total = 0
    for line in device_lines(text):
        fields = dict(field.split("=") for field in line.split()[6:])
        if line.split()[5] == "sg13_lv_nmos" and "in" in line.split()[2]:
            total += float(fields["w"].rstrip("u")) * int(fields["m"])
    assert total == pytest.approx(20.0)


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n.subckt pair a b\nC0 a b 1f\n.ends pair\n",
    ".subckt pair a b\nX0 a b a b sg13_lv_nmos w=5u l=0.5u m=2\n.ends pair\n",
    ".subckt pair a b\nX0 a b a b sg13_lv_nmos w=5u l\n.ends pair\n",
    ".subckt pair a b\nX0 a b sg13_lv_nmos\n.ends pair\n",
    "+ w=5u\n",
])
def test_garbled_netlist_fails(text):
    merger = load_merger()
    with pytest.raises(merger.NetlistError):
        merger.merge(text)


def test_missing_file_fails(tmp_path, monkeypatch):
    merger = load_merger()
    monkeypatch.setattr("sys.argv", ["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit) as stop:
        merger.main()
    assert "merge_fingers" in str(stop.value.code)
    assert not (tmp_path / "out.spice").exists()
