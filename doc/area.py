"""Device area of the undrawn blocks"""

import re
import sys
from pathlib import Path

NETLISTS = Path("build/netlist")
BLOCKS = ["bias", "fbank", "rfb", "ccomp", "vcg_balance", "ota", "shaper_net", "buffer"]
UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}


def micrometres(text):
    value = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    if not value:
        raise ValueError(f"unreadable size {text}")
    return float(value.group(1)) * UNITS.get(value.group(2), 1e6)


def block_area(path):
    """Sum w l m of every device of a block's netlist, by kind, in um2."""
    areas = {"cap_cmim": 0.0, "resistor": 0.0, "mos": 0.0}
    for line in path.read_text().splitlines():
        if not line[:1] in "Xx":
            continue
        sizes = dict(re.findall(r"\b(w|l|m|b)=(\S+)", line))
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{path}: device without w and l: {line}")
        # a meandered resistor has b + 1 legs of length l
        legs = int(sizes.get("b", 0)) + 1
        area = micrometres(sizes["w"]) * micrometres(sizes["l"]) * legs * float(sizes.get("m", 1))
        kind = "cap_cmim" if "cap_cmim" in line else "resistor" if re.search(r"\br(sil|ppd|high)\b", line) else "mos"
        areas[kind] += area
    return areas


def main():
    print("| Block | cap_cmim (um2) | resistors (um2) | MOS gates (um2) | Total (um2) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for block in BLOCKS:
        path = NETLISTS / f"{block}.spice"
        if not path.exists():
            sys.exit(f"area: {path} is missing; run make netlist")
        areas = block_area(path)
        total += sum(areas.values())
        print(f"| {block} | {areas['cap_cmim']:.0f} | {areas['resistor']:.0f} | {areas['mos']:.0f} "
              f"| {sum(areas.values()):.0f} |")
    print(f"| all undrawn blocks | | | | {total:.0f} |")


if __name__ == "__main__":
    main()
