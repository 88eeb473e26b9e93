#!/usr/bin/env python3
"""Datasheet runs table"""

import re
import sys
from pathlib import Path

# bench, figure, description
FIGURES = [
    ("reset", "capacity_pa", "Reset capacity, CSA level up 0.1 V, CF = 1 pF (pA)"),
    ("reset", "gate_pa", "Chain current at rest, CF = 1 pF (pA)"),
    ("reset", "capacity_cf8_pa", "Reset capacity, CSA level up 0.1 V, CF = 8 pF (pA)"),
    ("reset", "gate_cf8_pa", "Chain current at rest, CF = 8 pF (pA)"),
    ("rate", "small_rate_hz", "0.1 pC at CF = 1 pF: highest rate, 8th peak within 1% and CSA level settled (Hz)"),
    ("rate", "small_capacity_rate_hz", "0.1 pC at CF = 1 pF: rate whose mean current is the reset capacity (Hz)"),
    ("rate", "small_change_pct", "0.1 pC at CF = 1 pF: largest 8th-peak change up to the highest rate (%)"),
    ("rate", "small_over_pct", "0.1 pC at CF = 1 pF: 8th-peak change at 1.5 times the capacity rate (%)"),
    ("rate", "full_rate_hz", "3.2 pC at CF = 8 pF: highest rate, 8th peak within 1% and CSA level settled (Hz)"),
    ("rate", "full_capacity_rate_hz", "3.2 pC at CF = 8 pF: rate whose mean current is the reset capacity (Hz)"),
    ("rate", "full_change_pct", "3.2 pC at CF = 8 pF: largest 8th-peak change up to the highest rate (%)"),
    ("rate", "full_over_pct", "3.2 pC at CF = 8 pF: 8th-peak change at 1.5 times the capacity rate (%)"),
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
    ("powerup", "vbp_uv", "Power-up: vbp at 200 ms against its operating point (uV)"),
    ("powerup", "vcg_uv", "Power-up: vcg at 200 ms against its operating point (uV)"),
    ("powerup", "vcn_uv", "Power-up: vcn at 200 ms against its operating point (uV)"),
    ("powerup", "vbn_uv", "Power-up: vbn at 200 ms against its operating point (uV)"),
    ("powerup", "vref_uv", "Power-up: vref at 200 ms against its operating point (uV)"),
    ("powerup", "ibo_uv", "Power-up: ibo at 200 ms against its operating point (uV)"),
    ("powerup", "ibb_uv", "Power-up: ibb at 200 ms against its operating point (uV)"),
    ("powerup", "ibr_uv", "Power-up: ibr at 200 ms against its operating point (uV)"),
    ("powerup", "chain_gate_uv", "Power-up: chain gate at 200 ms against its operating point (uV)"),
    ("powerup", "ota_gate_uv", "Power-up: OTA class-AB gate at 200 ms against its operating point (uV)"),
    ("powerup", "sink_gate_uv", "Power-up: buffer sink gate at 200 ms against its operating point (uV)"),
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
PAIR = re.compile(r"(\w+)=(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?=, |$)")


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
        sys.exit("usage: runs_table.py LOG CORNER,CORNER,...")
    log = Path(sys.argv[1])
    corners = sys.argv[2].split(",")

    # read every bench's lines of the log
    if not log.exists():
        sys.exit(f"missing {log}")
    logs = {}
    for bench in dict.fromkeys(bench for bench, _, _ in FIGURES):
        logs[bench] = read_log(log, bench)
        print(f"{bench}: figures at {', '.join(logs[bench]) or 'no corner'}", file=sys.stderr)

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
