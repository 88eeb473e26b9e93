"""Crossing table from a signoff values file"""

import csv
import sys
import tomllib
from pathlib import Path


def bounds(config):
    """Return each row's min and max from the configuration and the files it includes."""
    rows = {}
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(Path(path).read_text())
        if "include" in data:
            read(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"))

    read(config)
    return rows


def worst(values, low, high):
    """Return the value nearest its bound, or outside it."""
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return min(values, key=lambda value: min(value - low, high - value))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: table.py CONFIG VALUES_CSV")
    limits = bounds(sys.argv[1])
    table = {}
    corners = []
    with open(sys.argv[2], newline="") as handle:
        for record in csv.DictReader(handle):
            if "sample" in record["where"]:
                continue
            corner = record["where"].split()[0]
            if corner not in corners:
                corners.append(corner)
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"table.py: {record['row']} at {record['where']} has no value ({record['value']!r})")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not table:
        sys.exit("table.py: no values")

    rows = list(table)
    print("| Corner | " + " | ".join(rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    for corner in corners:
        cells = []
        for row in rows:
            values = table[row].get(corner)
            if not values:
                cells.append("")
                continue
            low, high = limits.get(row, (None, None))
            value = worst(values, low, high)
            missed = (low is not None and value < low) or (high is not None and value > high)
            cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
        print(f"| {corner} | " + " | ".join(cells) + " |")

if __name__ == "__main__":
    main()
