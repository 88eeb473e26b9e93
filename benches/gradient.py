"""Slice order against a linear gradient"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woodstack.bench import Bench  # noqa: E402

ELECTRON = 1.602176634e-19

# Physical position of each slice in slice pitches from the array centre
CENTRE_OUT = [-0.5, 0.5, -1.5, 1.5, -2.5, 2.5, -3.5, 3.5]
PLAIN = [index - 3.5 for index in range(8)]
ORDERS = {"centre": CENTRE_OUT, "plain": PLAIN}

# Width change per slice pitch, every device of the slice
GRADIENT = 0.005

# Drawn slice's pitch and device rows, as make layout prints them
MAGIC_LOG = ROOT / "build/layout/magic.log"

SETTINGS = [1, 2, 4, 8]
LEAVES = ["bias", "fbank", "rfb", "ccomp", "vcg_balance", "ota", "shaper_net", "buffer"]
LEVELS = ["csa", "shaper", "woodstack"]


def fail(message):
    print(f"gradient: {message}", file=sys.stderr)
    sys.exit(1)


def scaled_slice(netlist, name, scale_of):
    """Return the slice subcircuit renamed, each device width times scale_of(device)."""
    match = re.search(r"^\.subckt slice .*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        fail("no .subckt slice in the cell netlist")
    lines = match.group(0).replace(".subckt slice ", f".subckt {name} ", 1).splitlines()
    count = 0
    for index, line in enumerate(lines):
        device = re.match(r"^x(\w+)\s", line, re.I)
        if not device:
            continue
        scale = scale_of(device.group(1).lower())

        def widen(found):
            return f"w={float(found.group(1)) * scale:.6g}u"

        lines[index], found = re.subn(r"\bw=([0-9.]+)u", widen, line)
        count += found
    if count == 0:
        fail("no device width in the slice")
    return "\n".join(lines)


def layout_rows(text):
    """Return the slice pitch and each device's row centre above the slice centre, in um."""
    pitch = re.search(r"^slice pitch ([0-9.]+) um", text, re.M)
    rows = {key: float(value) for key, value in re.findall(r"^row (\w+) (-?[0-9.]+)$", text, re.M)}
    if not pitch or not rows:
        fail(f"{MAGIC_LOG} has no slice pitch or rows; run make layout")
    return float(pitch.group(1)), rows


def row_scale(device):
    """Return the width scale of a device under the gradient along the slice height.

    The same gradient goes into every slice, to show what MI at the bottom and
    MF at the top of one slice see."""
    if device not in ROWS:
        fail(f"no row for slice device {device} in {MAGIC_LOG}")
    return 1 + GRADIENT * ROWS[device] / PITCH


def array_text(positions, gradient):
    """Return the slice array with each slice drawn from its own scaled copy.

    positions None puts the vertical gradient into every slice."""
    source = (ROOT / "spice/slice_array.spice").read_text()
    lines = []
    for line in source.splitlines():
        found = re.match(r"^(xs(\d)\s.*\s)slice\s*$", line, re.I)
        if found:
            line = f"{found.group(1)}slice_p{found.group(2)}"
        lines.append(line)
    if sum(1 for line in lines if re.match(r"^xs\d.*slice_p\d$", line)) != 8:
        fail("spice/slice_array.spice does not hold eight slice instances")
    copies = []
    for index in range(8):
        if positions is None:
            scale_of = row_scale
        else:
            scale = 1 + gradient * positions[index]
            scale_of = lambda device, scale=scale: scale
        copies.append(scaled_slice(NETLIST, f"slice_p{index}", scale_of))
    return "\n".join(copies + lines)


def deck(positions, gradient, k, cf, charge, noise):
    """Return one deck of the channel at k slices and CF in pF."""
    parts = [f"* gradient run k={k} cf={cf}", HEADER, array_text(positions, gradient)]
    parts += [f".include {ROOT}/build/netlist/{leaf}.spice" for leaf in LEAVES]
    parts += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]
    parts += [f".param k={k} cf={cf} charge={charge}",
              f".include {ROOT}/benches/fixture.inc",
              "xdut in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 woodstack",
              ".control", "set num_threads=1", "op", "tran 2n 4u",
              "meas tran base find v(out) at=0.99u",
              "meas tran low min v(out) from=1u to=4u",
              "let peak = base - low", "print peak"]
    if noise:
        parts += ["noise v(out) iq dec 20 1k 1g", "let total = noise2.onoise_total", "print total"]
    parts += [".endc", ".end", ""]
    return "\n".join(parts)


def simulate(name, text):
    """Run one deck in the run folder and return its printed figures."""
    figures = BENCH.run(name, text)
    for needed in ["peak"] + (["total"] if "enc" in name else []):
        if needed not in figures:
            fail(f"{name} printed no {needed}")
    return figures


def main():
    global BENCH, HEADER, NETLIST, PITCH, ROWS
    BENCH = Bench("gradient")
    HEADER, NETLIST = BENCH.header, BENCH.netlist
    if not MAGIC_LOG.exists():
        fail(f"no {MAGIC_LOG}; run make layout")
    PITCH, ROWS = layout_rows(MAGIC_LOG.read_text())

    cases = [("none", PLAIN, 0.0)] + [(order, positions, GRADIENT) for order, positions in ORDERS.items()]
    cases.append(("vertical", None, GRADIENT))
    print(f"gradient_pct_per_slice = {100 * GRADIENT:g}")
    for order, positions, gradient in cases:
        settings = [1, 8] if order in ("none", "vertical") else SETTINGS
        peaks = {}
        for k in settings:
            # ENC at CF = 1 pF, 0.1 pC
            figures = simulate(f"{order}_enc_k{k}", deck(positions, gradient, k, 1, "0.1p", True))
            volts_per_electron = figures["peak"] / (0.1e-12 / ELECTRON)
            print(f"enc_{order}_k{k} = {figures['total'] / volts_per_electron:.2f}")

            # shaped peak at CF = 8 pF, 1 pC
            peaks[k] = simulate(f"{order}_gain_k{k}", deck(positions, gradient, k, 8, "1p", False))["peak"]
        for k in settings:
            print(f"gain_{order}_k{k}_pct = {100 * (peaks[k] / peaks[8] - 1):.4f}")


if __name__ == "__main__":
    main()
