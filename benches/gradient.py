"""Slice order against a linear gradient"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ELECTRON = 1.602176634e-19

# Physical position of each slice in slice pitches from the array centre
CENTRE_OUT = [-0.5, 0.5, -1.5, 1.5, -2.5, 2.5, -3.5, 3.5]
PLAIN = [index - 3.5 for index in range(8)]
ORDERS = {"centre": CENTRE_OUT, "plain": PLAIN}

# Width change per slice pitch, every device of the slice
GRADIENT = 0.005

SETTINGS = [1, 2, 4, 8]
LEAVES = ["bias", "fbank", "rfb", "ota", "shaper_net", "buffer"]
LEVELS = ["csa", "shaper", "woodstack"]


def fail(message):
    print(f"gradient: {message}", file=sys.stderr)
    sys.exit(1)


def scaled_slice(netlist, name, scale):
    """Return the slice subcircuit renamed, with every device width times scale."""
    match = re.search(r"^\.subckt slice .*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        fail("no .subckt slice in the cell netlist")
    text = match.group(0).replace(".subckt slice ", f".subckt {name} ", 1)

    def widen(found):
        return f"w={float(found.group(1)) * scale:.6g}u"

    text, count = re.subn(r"\bw=([0-9.]+)u", widen, text)
    if count == 0:
        fail("no device width in the slice")
    return text


def array_text(positions, gradient):
    """Return the slice array with each slice drawn from its own scaled copy."""
    source = (ROOT / "spice/slice_array.spice").read_text()
    lines = []
    for line in source.splitlines():
        found = re.match(r"^(xs(\d)\s.*\s)slice\s*$", line, re.I)
        if found:
            line = f"{found.group(1)}slice_p{found.group(2)}"
        lines.append(line)
    if sum(1 for line in lines if re.match(r"^xs\d.*slice_p\d$", line)) != 8:
        fail("spice/slice_array.spice does not hold eight slice instances")
    copies = [scaled_slice(NETLIST, f"slice_p{index}", 1 + gradient * positions[index]) for index in range(8)]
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
    path = WORK / f"{name}.sp"
    path.write_text(text)
    print(f"gradient: running {name}", file=sys.stderr)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, env=environment,
                            capture_output=True, text=True, timeout=None)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|failed", result.stdout, re.M):
        fail(f"{name} did not simulate, see {name}.log")
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    for needed in ["peak"] + (["total"] if "enc" in name else []):
        if needed not in figures:
            fail(f"{name} printed no {needed}")
    return {key: float(value) for key, value in figures.items()}


def main():
    global HEADER, NETLIST, WORK
    try:
        HEADER = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        NETLIST = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        WORK = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; run through signoff")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", WORK)

    cases = [("none", PLAIN, 0.0)] + [(order, positions, GRADIENT) for order, positions in ORDERS.items()]
    print(f"gradient_pct_per_slice = {100 * GRADIENT:g}")
    for order, positions, gradient in cases:
        settings = [1, 8] if order == "none" else SETTINGS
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
