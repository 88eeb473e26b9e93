# Wiring capacitance of the extracted slice array

import collections
import re
import sys

netlist = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/slice_array.spice"
slices = 8
scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}

# sum every capacitor on each net and between each pair of nets
total = collections.Counter()
pair = collections.Counter()
print(f"reading {netlist}")
with open(netlist) as handle:
    for line in handle:
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        match = re.match(r"([-+0-9.eE]+)([a-zA-Z]?)", fields[3])
        farads = float(match.group(1)) * scale[match.group(2).lower()]
        total[fields[1]] += farads
        total[fields[2]] += farads
        pair[frozenset(fields[1:3])] += farads

# report the trunks, per slice and for the array
print(f"{'net':<12}{'array fF':>10}{'per slice fF':>14}")
for net in ["in", "out", "vbp", "vcg", "vcn", "vbn", "vdd", "vss"]:
    print(f"{net:<12}{total[net] * 1e15:>10.2f}{total[net] * 1e15 / slices:>14.2f}")
coupling = pair[frozenset(("in", "out"))] * 1e15
print(f"{'in to out':<12}{coupling:>10.3f}{coupling / slices:>14.3f}")
print(f"{'all wiring':<12}{sum(pair.values()) * 1e15:>10.1f}")
