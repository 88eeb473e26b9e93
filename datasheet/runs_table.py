#!/usr/bin/env python3
"""Datasheet runs table"""

import re
import sys
from pathlib import Path

# bench, figure, description
FIGURES = [
    ("reset", "capacity_pa", "Reset capacity, CSA level up 0.1 V, CF = 1 pF (pA)"),
    ("reset", "gate_pa", "Chain current without leakage, CF = 1 pF (pA)"),
    ("reset", "capacity_cf8_pa", "Reset capacity, CSA level up 0.1 V, CF = 8 pF (pA)"),
    ("reset", "gate_cf8_pa", "Chain current without leakage, CF = 8 pF (pA)"),
    ("rate", "small_capacity_rate_hz", "Highest rate of 0.1 pC, CF = 1 pF, mean current at the capacity (Hz)"),
    ("rate", "small_rate_hz", "Rate of 0.1 pC, CF = 1 pF, with the 8th peak within 1% and the CSA level settled (Hz)"),
    ("rate", "small_change_pct", "Largest 8th-peak change below that rate, 0.1 pC (%)"),
    ("rate", "full_capacity_rate_hz", "Highest rate of 3.2 pC, CF = 8 pF, mean current at the capacity (Hz)"),
    ("rate", "full_rate_hz", "Rate of 3.2 pC, CF = 8 pF, with the 8th peak within 1% and the CSA level settled (Hz)"),
    ("rate", "full_change_pct", "Largest 8th-peak change below that rate, 3.2 pC (%)"),
    ("recovery", "full8_out_us", "3.2 pC at CF = 8 pF: output within 1% of full scale (us)"),
    ("recovery", "full8_test_ms", "3.2 pC at CF = 8 pF: 0.1 pC test peak within 1% (ms)"),
    ("recovery", "full8_csa_ms", "3.2 pC at CF = 8 pF: CSA level within 1 mV (ms)"),
    ("recovery", "over8_out_us", "32 pC at CF = 8 pF: output within 1% of full scale (us)"),
    ("recovery", "over8_test_ms", "32 pC at CF = 8 pF: 0.1 pC test peak within 1% (ms)"),
    ("recovery", "over8_csa_ms", "32 pC at CF = 8 pF: CSA level within 1 mV (ms)"),
    ("recovery", "full1_out_us", "0.4 pC at CF = 1 pF: output within 1% of full scale (us)"),
    ("recovery", "full1_test_ms", "0.4 pC at CF = 1 pF: 0.1 pC test peak within 1% (ms)"),
    ("recovery", "full1_csa_ms", "0.4 pC at CF = 1 pF: CSA level within 1 mV (ms)"),
    ("recovery", "over1_out_us", "4 pC at CF = 1 pF: output within 1% of full scale (us)"),
    ("recovery", "over1_test_ms", "4 pC at CF = 1 pF: 0.1 pC test peak within 1% (ms)"),
    ("recovery", "over1_csa_ms", "4 pC at CF = 1 pF: CSA level within 1 mV (ms)"),
    ("powerup", "baseline_ms", "Power-up: output within 1 mV of its operating point (ms)"),
    ("powerup", "csa_ms", "Power-up: CSA level within 1 mV (ms)"),
    ("powerup", "test_ms", "Power-up: 0.1 pC test peak within 1% (ms)"),
    ("powerup", "bias_settle_ms", "Power-up: slowest bias line within 1 mV (ms)"),
    ("powerup", "vbp_mv", "Power-up: vbp at 60 ms against its operating point (mV)"),
    ("powerup", "vcg_mv", "Power-up: vcg at 60 ms against its operating point (mV)"),
    ("powerup", "vcn_mv", "Power-up: vcn at 60 ms against its operating point (mV)"),
    ("powerup", "vbn_mv", "Power-up: vbn at 60 ms against its operating point (mV)"),
    ("powerup", "vref_mv", "Power-up: vref at 60 ms against its operating point (mV)"),
    ("powerup", "ibo_mv", "Power-up: ibo at 60 ms against its operating point (mV)"),
    ("powerup", "ibb_mv", "Power-up: ibb at 60 ms against its operating point (mV)"),
    ("powerup", "ibr_mv", "Power-up: ibr at 60 ms against its operating point (mV)"),
    ("powerup", "chain_gate_mv", "Power-up: chain gate at 60 ms against its operating point (mV)"),
    ("change", "en_down_mv", "en 8 to 1: false pulse at the output (mV)"),
    ("change", "en_down_fc", "en 8 to 1: false pulse as charge (fC)"),
    ("change", "en_down_out_ms", "en 8 to 1: output within 1 mV (ms)"),
    ("change", "en_down_csa_ms", "en 8 to 1: CSA level within 1 mV (ms)"),
    ("change", "en_up_mv", "en 1 to 8: false pulse at the output (mV)"),
    ("change", "en_up_fc", "en 1 to 8: false pulse as charge (fC)"),
    ("change", "en_up_out_ms", "en 1 to 8: output within 1 mV (ms)"),
    ("change", "en_up_csa_ms", "en 1 to 8: CSA level within 1 mV (ms)"),
    ("change", "cf_up_mv", "cf 1 to 8 pF: false pulse at the output (mV)"),
    ("change", "cf_up_fc", "cf 1 to 8 pF: false pulse as charge (fC)"),
    ("change", "cf_up_out_ms", "cf 1 to 8 pF: output within 1 mV (ms)"),
    ("change", "cf_up_csa_ms", "cf 1 to 8 pF: CSA level within 1 mV (ms)"),
    ("change", "cf_down_mv", "cf 8 to 1 pF: false pulse at the output (mV)"),
    ("change", "cf_down_fc", "cf 8 to 1 pF: false pulse as charge (fC)"),
    ("change", "cf_down_out_ms", "cf 8 to 1 pF: output within 1 mV (ms)"),
    ("change", "cf_down_csa_ms", "cf 8 to 1 pF: CSA level within 1 mV (ms)"),
]

LINE = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?=, |$)")


def read_log(path, bench):
    """Figures of one bench's log, by corner."""
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        corner = match.group(2)
        figures[corner] = {name: float(value) for name, value in PAIR.findall(match.group(3))}
    return figures


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: runs_table.py LOG_FOLDER CORNER,CORNER,...")
    folder = Path(sys.argv[1])
    corners = sys.argv[2].split(",")

    # read every bench's log
    logs = {}
    for bench in dict.fromkeys(bench for bench, _, _ in FIGURES):
        path = folder / f"{bench}.log"
        if path.exists():
            logs[bench] = read_log(path, bench)
            print(f"read {path}: {len(logs[bench])} corners", file=sys.stderr)
        else:
            print(f"missing {path}", file=sys.stderr)
            logs[bench] = {}

    # one row a figure, one column a corner
    missing = 0
    print("Written by datasheet/runs_table.py from the logs of make datasheet-runs.")
    print()
    print("k = 8, extracted slice array, every other block from its schematic.")
    print()
    print("| Figure | Bench | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for bench, name, description in FIGURES:
        cells = []
        for corner in corners:
            value = logs[bench].get(corner, {}).get(name)
            if value is None:
                cells.append("failed")
                missing += 1
            else:
                cells.append(number(value))
        print(f"| {description} | {bench} | " + " | ".join(cells) + " |")

    if missing:
        print(f"{missing} figures missing", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
