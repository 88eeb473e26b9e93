"""Datasheet plots from the typical run"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from woodstack import model  # noqa: E402
from woodstack.rawfile import read_raw  # noqa: E402

RAW = Path("runs/typ/noise.raw")
PARAMETERS = Path("build/model/tt/spec/model/tt/model_parameters.json")
SPOT = Path("build/sweep/spec/values.csv")
PSRR = Path("build/psrr_curve/spec/psrr")
OUT = Path("doc")


def enc_plot():
    """ENC against k from the model, with the transistor spot checks."""
    p = model.load(PARAMETERS)
    checks = model.spot_checks(SPOT)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, cf in enumerate([1, 2, 4, 8]):
        color = f"C{index}"
        axis.plot(list(model.SETTINGS_K), [model.enc(p, k, cf) for k in model.SETTINGS_K],
                  color=color, label=f"CF = {cf} pF, model")
        spots = sorted((k, value) for (k, spot_cf), value in checks.items() if spot_cf == cf)
        if spots:
            axis.plot(*zip(*spots), "o", color=color, markerfacecolor="none")
    axis.plot([], [], "o", color="gray", markerfacecolor="none", label="transistors, extracted array")
    axis.set_xlabel("slices on, k")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("ENC against k, 10 pF detector, 1 us peaking, tt", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "enc_k.png")
    print(f"wrote {OUT / 'enc_k.png'}")


def psrr_plot():
    """Supply rejection against frequency at CF = 1 and 8 pF."""
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for cf in (1, 8):
        path = PSRR / f"tt_cf_{cf}.0_k_8.0" / "psrr_curve.txt"
        curve = np.loadtxt(path)
        if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 10:
            raise SystemExit(f"{path}: not a curve")
        axis.loglog(curve[:, 0], curve[:, 1], label=f"CF = {cf} pF")
    axis.axhline(250, color="gray", linestyle="--", linewidth=0.8, label="limit at CF = 1 pF")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("response to 1 mV on vdd (e-)")
    axis.set_title("Supply rejection, k = 8, tt, extracted array", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png")
    print(f"wrote {OUT / 'psrr.png'}")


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
    axis.set_title("Output pulse, 0.1 pC, k = 8, CF = 1 pF, tt, extracted array", fontsize=9)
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
    axis.set_title("Output noise density, k = 8, CF = 1 pF, tt, extracted array", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "noise.png")
    print(f"wrote {OUT / 'noise.png'}")

    enc_plot()
    psrr_plot()


if __name__ == "__main__":
    main()
