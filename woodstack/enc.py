"""Equivalent noise charge"""

import argparse
import math
import re
import sys

import numpy as np

from woodstack.rawfile import RawFileError, read_raw

ELECTRON_CHARGE = 1.602176634e-19

# Step response peak of s tau / (1 + s tau)^3, reached at t = 2 tau
SHAPER_PEAK = 2 / math.e**2

NOISE_VECTORS = ("frequency", "onoise_spectrum", "inoise_spectrum")
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class EncError(Exception):
    pass


def trapezoid(values, points):
    """Integrate sampled values over their points with the trapezoid rule."""
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def shaper_weight(frequency, peaking_time):
    """Return |H(j 2 pi f)|^2 / (2 pi f)^2 of a CR-(RC)^2 shaper normalised to a unit charge peak."""
    tau = peaking_time / 2
    omega_tau = 2 * np.pi * np.asarray(frequency, dtype=float) * tau
    # |H|^2 / omega^2 reduces to tau^2 / (1 + (omega tau)^2)^3, which stays finite at f = 0
    return tau**2 / (1 + omega_tau**2) ** 3 / SHAPER_PEAK**2


def shaper_coverage(low, high, peaking_time):
    """Return the smaller share of white parallel and white series noise that a sweep from low to high passes."""
    # Closed-form integrals of 1 / (1 + x^2)^3 and x^2 / (1 + x^2)^3
    def parallel(x):
        return x / (4 * (1 + x**2) ** 2) + 3 * x / (8 * (1 + x**2)) + 3 / 8 * math.atan(x)

    def series(x):
        return (math.atan(x) + x * (x**2 - 1) / (1 + x**2) ** 2) / 8

    # Cap the upper edge to keep x**2 from overflowing
    start = 2 * math.pi * low * peaking_time / 2
    end = min(2 * math.pi * high * peaking_time / 2, 1e12)
    return min((parallel(end) - parallel(start)) / (3 * math.pi / 16),
               (series(end) - series(start)) / (math.pi / 16))


def enc_from_input_noise(frequency, input_density, peaking_time):
    """Return the ENC in electrons of an input current noise density (A^2/Hz) behind the shaper."""
    weighted = input_density * shaper_weight(frequency, peaking_time)
    return math.sqrt(trapezoid(weighted, frequency)) / ELECTRON_CHARGE


def output_rms(frequency, output_density):
    """Return the rms output noise of an output noise density (V^2/Hz)."""
    return math.sqrt(trapezoid(output_density, frequency))


def peak_per_electron(output, charge):
    """Return the output peak per injected electron, measured from the first point."""
    output = np.asarray(output, dtype=float)
    return float(np.max(np.abs(output - output[0]))) / (abs(charge) / ELECTRON_CHARGE)


def parse_time(text):
    """Return seconds from a time such as 1u, 500n, 1us or 1e-6."""
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][+-]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise ValueError(f"not a time: '{text}'")
    value = float(match.group(1)) * SI_PREFIXES[match.group(2)]
    if value <= 0:
        raise ValueError(f"not a positive time: '{text}'")
    return value


def _peak_argument(text):
    try:
        return parse_time(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def format_si(value, unit):
    for prefix, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if value >= scale * (1 - 1e-9) and value < 1 - 1e-9:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def _single_plot(plots, names, label):
    matches = [plot for plot in plots if all(plot.find(name) for name in names)]
    if not matches:
        raise EncError(f"no {label} with {', '.join(names)}")
    if len(matches) > 1:
        raise EncError(f"{len(matches)} {label}s, expected one (was the file appended to twice?)")
    return matches[0]


def _finite(plot, name):
    values = plot.vector(name)
    if not np.all(np.isfinite(values)):
        raise EncError(f"{name} holds non-finite values")
    return values


def _power_density(plot, name, quantity):
    # ngspice writes amplitude densities, or squared ones when sqrnoise is set
    kind = plot.kind(name)
    values = np.abs(_finite(plot, name))
    if kind == f"{quantity}-density":
        return values**2
    if kind == f"{quantity}^2-density":
        return values
    raise EncError(f"{name} is a {kind} vector, expected a {quantity} noise density")


def _noise_plot(plots):
    plot = _single_plot(plots, NOISE_VECTORS, "noise spectrum plot")
    frequency = np.real(_finite(plot, "frequency"))
    if len(frequency) < 2:
        raise EncError("the noise spectrum holds fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EncError("the noise frequencies are not positive and increasing")
    return plot, frequency


def volts_per_electron(plots, node="v(out)"):
    """Return the output peak per electron of a file's transient plot and the output's name."""
    names = ["time", node, "charge"]
    if not any(candidate.find(node) for candidate in plots) and "(" not in node:
        names[1] = f"v({node})"
    transient = _single_plot(plots, names, "transient plot")
    output = _finite(transient, names[1])
    charge = _finite(transient, "charge")
    if np.iscomplexobj(output) or np.iscomplexobj(charge):
        raise EncError("the transient plot holds complex vectors")
    if len(output) < 2:
        raise EncError("the transient plot holds fewer than two points")
    if charge[0] == 0 or np.ptp(charge) > 1e-9 * abs(charge[0]):
        raise EncError("charge must be a constant, nonzero injected charge in coulombs")

    per_electron = peak_per_electron(output, charge[0])
    if per_electron == 0:
        raise EncError(f"{names[1]} never leaves its first value")
    return per_electron, transient.find(names[1]), charge[0]


def measure_file(path, peaking_time=None, node="v(out)"):
    """Return the ENC of one raw file in electrons rms and a note on how it was measured."""
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise EncError(str(error)) from None

    # Input-referred noise through the ideal shaper
    if peaking_time is not None:
        plot, frequency = _noise_plot(plots)
        if plot.kind("inoise_spectrum").startswith("voltage"):
            raise EncError("inoise_spectrum is a voltage density, so the noise input is not a current source")
        density = _power_density(plot, "inoise_spectrum", "current")
        enc = enc_from_input_noise(frequency, density, peaking_time)
        note = f"CR-(RC)^2 peaking {format_si(peaking_time, 's')}, input-referred"
        coverage = shaper_coverage(frequency[0], frequency[-1], peaking_time)
        if coverage < 0.99:
            note += f", warning: the sweep passes only {100 * coverage:.0f} % of the shaper band"
        return enc, note

    # Output noise over the transient peak
    plot, frequency = _noise_plot(plots)
    density = _power_density(plot, "onoise_spectrum", "voltage")

    per_electron, output_name, charge = volts_per_electron(plots, node)
    enc = output_rms(frequency, density) / per_electron
    return enc, f"{output_name} rms noise over its peak for {format_si(abs(charge), 'C')}, output-referred"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m woodstack.enc",
        description="Print the equivalent noise charge of ngspice noise raw files.")
    parser.add_argument("files", nargs="+", metavar="FILE.raw")
    parser.add_argument("--peak", type=_peak_argument, metavar="T",
                        help="peaking time of an ideal CR-(RC)^2 shaper applied to inoise_spectrum")
    parser.add_argument("--node", default="v(out)", metavar="NAME",
                        help="output vector of the transient plot (default v(out))")
    arguments = parser.parse_args(argv)

    results = []
    failed = False
    for name in arguments.files:
        try:
            enc, note = measure_file(name, arguments.peak, arguments.node)
        except EncError as error:
            print(f"enc: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name}: ENC = {enc:.1f} e- rms ({note})")
        results.append((enc, name))

    # Name no worst file when any file failed, because the failed one could be worse
    if failed:
        return 1
    if len(results) > 1:
        enc, name = max(results, key=lambda result: result[0])
        print(f"worst: {enc:.1f} e- rms in {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
