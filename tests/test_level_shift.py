"""OTA output lift against the shaper's R2"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"


def resistor(path, name):
    """Width, leg length and bend count of one rsil instance in a schematic."""
    text = path.read_text()
    found = re.search(r"\{name=" + name + r"\b(.*?)\}", text, re.S)
    if not found:
        raise ValueError(f"{path.name}: no instance {name}")
    body = found.group(1)
    values = {}
    for key in ("w", "l", "b", "model"):
        match = re.search(rf"^\s*{key}=(\S+)", body, re.M)
        if not match:
            raise ValueError(f"{path.name}: {name} has no {key}")
        values[key] = match.group(1)
    return values


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"not a length in um: {value}")
    return float(match.group(1))


def length_ratio(first, second):
    """Ratio of drawn lengths, (b + 1) l, of two resistors of one material and width."""
    if first["model"] != second["model"] or first["w"] != second["w"]:
        raise ValueError("the resistors differ in material or width")
    return (int(first["b"]) + 1) * microns(first["l"]) / ((int(second["b"]) + 1) * microns(second["l"]))


def test_rx_is_four_times_r2():
    # the OTA rests at vref (1 + R2 / rx), so rx must follow R2 in legs and material
    rx = resistor(CELLS / "ota.sch", "rx")
    r2 = resistor(CELLS / "shaper_net.sch", "r2")
    ratio = length_ratio(rx, r2)
    print(f"rx {rx}, r2 {r2}, ratio {ratio:.3f}")
    assert rx["model"] == "rsil"
    assert rx["b"] == r2["b"]
    assert ratio == pytest.approx(4.0)


def test_ratio_catches_rx_left_at_old_legs():
    rx = {"w": "0.5u", "l": "888u", "b": "19", "model": "rsil"}
    r2 = {"w": "0.5u", "l": "222u", "b": "59", "model": "rsil"}
    assert length_ratio(rx, r2) == pytest.approx(4 / 3)
    assert length_ratio(r2, rx) == pytest.approx(3 / 4)
    with pytest.raises(ValueError):
        length_ratio(dict(rx, model="rhigh"), r2)


def test_missing_instance_or_size_fails(tmp_path):
    path = tmp_path / "cell.sch"
    path.write_text("C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=rx\nw=0.5u\nmodel=rsil\nb=3\n}\n")
    with pytest.raises(ValueError):
        resistor(path, "r2")
    with pytest.raises(ValueError):
        resistor(path, "rx")
    with pytest.raises(ValueError):
        microns("0.5n")
