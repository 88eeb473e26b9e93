"""Datasheet plots from the typical run"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from woodstack.rawfile import read_raw  # noqa: E402

RAW = Path("runs/typ/noise.raw")
OUT = Path("doc")


def main():
    plots = read_raw(RAW)
    transient = next(plot for plot in plots if plot.find("time"))
    noise = next(plot for plot in plots if plot.find("onoise_spectrum"))

    # Draw the output pulse for 0.1 pC at CF = 1 pF
    time = transient.vector("time") * 1e6
    out = transient.vector("v(out)")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(time, out, color="tab:blue")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (V)")
    axis.set_title("Output pulse, 0.1 pC, k = 8, CF = 1 pF, tt, schematic", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "pulse.png")
    print(f"wrote {OUT / 'pulse.png'}")

    # Draw the output noise density
    frequency = noise.vector("frequency")
    density = noise.vector("onoise_spectrum")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(frequency, density * 1e9, color="tab:red")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, k = 8, CF = 1 pF, tt, schematic", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "noise.png")
    print(f"wrote {OUT / 'noise.png'}")


if __name__ == "__main__":
    main()
