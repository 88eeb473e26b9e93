"""Noise breakdown by device"""

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

from woodstack.enc import ELECTRON_CHARGE, EncError, parse_time, shaper_weight, trapezoid, volts_per_electron
from woodstack.rawfile import RawFileError, read_raw



def device_of(name):
    """Return the instance path that a per-device noise column belongs to."""
    body = name[len("onoise_"):]
    parts = body.split(".")
    # Drop the device letter and the model-level element at the ends
    return ".".join(parts[1:-1]) if len(parts) > 2 else body


# Repeated instances that a breakdown can add up: the slices and the rfb chain
REPEATED = [(re.compile(r"\.xs\d\."), ".xs*."), (re.compile(r"\.xrfb\.xr\d+$"), ".xrfb.xr*")]


def group(devices):
    """Add up the noise power of repeated instances, e.g. xs0.xmi to xs7.xmi into xs*.xmi."""
    grouped = defaultdict(float)
    for name, value in devices.items():
        for pattern, replacement in REPEATED:
            name = pattern.sub(replacement, name)
        grouped[name] += value**2
    return {name: float(np.sqrt(power)) for name, power in grouped.items()}


def breakdown(path, peaking_time=None, node="v(out)"):
    """Return the total ENC and each device's ENC in electrons.

    With a peaking time the input-referred noise is weighed by an ideal CR-(RC)^2.
    Without one, each device's output noise is taken over the peak per electron of
    the file's transient plot, which suits a run of the whole channel.
    """
    every_plot = read_raw(path)
    plots = [plot for plot in every_plot if plot.find("frequency") and plot.find("inoise_spectrum")]
    if len(plots) != 1:
        raise EncError("needs exactly one noise spectrum plot saved with per-device columns")
    plot = plots[0]
    if plot.is_complex or plot.columns is None:
        raise EncError("noise plot is complex or empty")

    frequency = plot.vector("frequency")
    total_out = plot.vector("onoise_spectrum") if plot.find("onoise_spectrum") else None
    total_in = plot.vector("inoise_spectrum")
    # Take each device's own total, which ngspice lists ahead of its components (name_flicker, ...)
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    power = defaultdict(lambda: np.zeros_like(frequency))
    for index, name in enumerate(plot.names):
        if name in names and not any(name.startswith(other + "_") for other in names if other != name):
            power[device_of(name)] += plot.columns[:, index] ** 2
    if not power:
        raise EncError("no per-device noise columns: run .noise with a points-per-summary of 1")

    if total_out is None:
        total_out = np.sqrt(sum(power.values()))

    # Output noise of each device over the channel's own gain
    if peaking_time is None:
        per_electron = volts_per_electron(every_plot, node)[0]
        total = np.sqrt(trapezoid(total_out**2, frequency)) / per_electron
        devices = {name: np.sqrt(trapezoid(density, frequency)) / per_electron
                   for name, density in power.items()}
        return total, devices

    # Refer each device to the input through the total transfer
    gain = (total_in / total_out) ** 2
    weight = shaper_weight(frequency, peaking_time)
    total = np.sqrt(trapezoid(total_in**2 * weight, frequency)) / ELECTRON_CHARGE
    devices = {name: np.sqrt(trapezoid(density * gain * weight, frequency)) / ELECTRON_CHARGE
               for name, density in power.items()}
    return total, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woodstack.breakdown",
                                     description="ENC of each device of a .noise raw file")
    parser.add_argument("raw")
    parser.add_argument("--peak", type=parse_time, help="weigh the input-referred noise with an ideal shaper")
    parser.add_argument("--node", default="v(out)")
    parser.add_argument("--most", type=int, default=25)
    parser.add_argument("--group", action="store_true", help="add up the slices and the rfb chain")
    options = parser.parse_args(argv)
    try:
        total, devices = breakdown(options.raw, options.peak, options.node)
    except (RawFileError, EncError) as error:
        print(f"breakdown: {options.raw}: {error}", file=sys.stderr)
        return 1

    if options.group:
        devices = group(devices)
    how = "output noise over the peak" if options.peak is None else f"CR-(RC)^2 peaking {options.peak * 1e6:g} us"
    print(f"{options.raw}: total {total:.1f} e- rms, {how}")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    for name, value in ranked[:options.most]:
        print(f"  {name:32s} {value:7.1f} e-  {100 * value**2 / total**2:5.1f} %")
    rest = sum(value**2 for _, value in ranked[options.most:])
    print(f"  {'others':32s} {np.sqrt(rest):7.1f} e-  {100 * rest / total**2:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
