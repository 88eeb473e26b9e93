"""Noise and gain model of the channel"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from woodstack.enc import ELECTRON_CHARGE, trapezoid

SLICES = 8
SETTINGS_K = range(1, SLICES + 1)
SETTINGS_CF = range(1, 9)

SCALARS = {
    "c_detector": "F", "gm_slice": "S", "cgg_slice": "F", "c_in_off": "F", "c_in_wire": "F",
    "c_io_wire": "F", "c_fp_slice": "F", "c_fold_slice": "F", "gm_cascode": "S",
    "c_out_slice": "F", "c_out_wire": "F", "c_shaper_load": "F", "c_comp_unit": "F", "open_loop_gain": "",
    "series_white": "V^2/Hz", "series_flicker": "V^2", "parallel_white": "A^2/Hz",
    "parallel_flicker": "A^2", "chain_reference": "A", "chain_noise_exponent": "", "mismatch_white_sigma": "",
    "gradient_per_m": "1/m", "slice_pitch": "m", "step_volts": "V", "thermal_voltage": "V",
}
ARRAYS = ["frequency", "bias_series", "shaper_gain2", "post_noise", "step_time", "step_response",
          "transfer_in", "transfer_out"]
TABLES = ["feedback", "chain", "chain_saturation"]


class ModelError(Exception):
    pass


# Parameter file

def load(path):
    """Read a parameter file and check that every parameter is present and finite."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ModelError(f"{path}: no parameters")
    entries = data["parameters"]
    for name in [*SCALARS, *ARRAYS, *TABLES]:
        entry = entries.get(name)
        if not isinstance(entry, dict) or "value" not in entry or not entry.get("run"):
            raise ModelError(f"{path}: parameter {name} is missing or has no run")
    values = {}
    for name in SCALARS:
        value = entries[name]["value"]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
        values[name] = float(value)
    for name in ARRAYS:
        try:
            array = np.asarray(entries[name]["value"], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{path}: {name} is not a list of numbers") from None
        if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
            raise ModelError(f"{path}: {name} is not a finite list of two or more numbers")
        values[name] = array
    if len(values["frequency"]) != len(values["bias_series"]) or \
            len(values["frequency"]) != len(values["shaper_gain2"]) or \
            len(values["frequency"]) != len(values["post_noise"]):
        raise ModelError(f"{path}: the spectra do not share the frequency grid")
    if np.any(np.diff(values["frequency"]) <= 0) or values["frequency"][0] <= 0:
        raise ModelError(f"{path}: frequency is not positive and increasing")
    if len(values["step_time"]) != len(values["step_response"]) or \
            len(values["transfer_in"]) != len(values["transfer_out"]):
        raise ModelError(f"{path}: a curve has unequal columns")
    values["feedback"] = _table(path, entries["feedback"]["value"], SETTINGS_CF, "feedback")
    for name in ("chain", "chain_saturation"):
        chain = entries[name]["value"]
        if not isinstance(chain, dict):
            raise ModelError(f"{path}: {name} is not a table")
        values[name] = {k: _table(path, chain.get(str(k)), SETTINGS_CF, f"{name} k={k}") for k in SETTINGS_K}
    values["corner"] = str(data.get("corner", "?"))
    return values


def _table(path, table, keys, label):
    if not isinstance(table, dict):
        raise ModelError(f"{path}: {label} is not a table")
    result = {}
    for key in keys:
        value = table.get(str(key))
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise ModelError(f"{path}: {label} has no value for {key}")
        result[key] = float(value)
    return result


# Capacitances and static gain (Slice-Based Analog Design, Sections IV-B and V-A)

def feedback_capacitance(p, k, cf):
    """CF with the trunk's in to out wiring and the part that scales with the slices on."""
    return p["feedback"][cf] + p["c_io_wire"] + k * p["c_fp_slice"]


def input_capacitance(p, k):
    """C_D + k C_gg, with the gates of the slices that are off and the in trunk, there at every k."""
    return p["c_detector"] + k * p["cgg_slice"] + (SLICES - k) * p["c_in_off"] + p["c_in_wire"]


def static_attenuation(p, k, cf, gain=None):
    """gamma_ol = A CF / (C_D + k C_gg + (1 + A) CF)."""
    gain = p["open_loop_gain"] if gain is None else gain
    feedback = feedback_capacitance(p, k, cf)
    return gain * feedback / (input_capacitance(p, k) + (1 + gain) * feedback)


# CSA loop: dominant pole and damping (Slice-Based Analog Design, Section V-A-2)

def load_capacitance(p, k):
    """C_L(k) = k C_Lcsa + C_Lbuf, where the shaper's input and the out trunk are the fixed part.

    The loop compensation adds a unit for each slice on after the first.
    """
    return k * p["c_out_slice"] + (k - 1) * p["c_comp_unit"] + p["c_out_wire"] + p["c_shaper_load"]


def dominant_pole(p, k, cf):
    """|p(k)| = k Gm CF / (C_L CF + (C_L + CF)(C_D + k C_gg)) in rad/s."""
    feedback = feedback_capacitance(p, k, cf)
    load = load_capacitance(p, k)
    return k * p["gm_slice"] * feedback / (load * feedback + (load + feedback) * input_capacitance(p, k))


def fold_pole(p):
    """Non-dominant pole at the folding node, g_mCF / C_x, the same for every k."""
    return p["gm_cascode"] / p["c_fold_slice"]


def damping(p, k, cf):
    """zeta^2 = (g_mCF / C_x) / (4 |p|)."""
    return 0.5 * math.sqrt(fold_pole(p) / dominant_pole(p, k, cf))


def csa_response(p, k, cf, frequency):
    """Closed-loop CSA response normalised to 1 at DC, two poles."""
    omega0 = math.sqrt(dominant_pole(p, k, cf) * fold_pole(p))
    zeta = damping(p, k, cf)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return omega0**2 / (s**2 + 2 * zeta * omega0 * s + omega0**2)


# Signal

def pulse(p, k, cf, step=None):
    """Return time and the output per volt of CSA step, through the CSA poles, the chain and the shaper.

    The chain carries (I_F - I_0)(1 - exp(-v / U_T)) more than at rest, with
    I_F its saturation current and I_0 its current at the channel's levels, so
    a step well below U_T decays with U_T CF / (I_F - I_0) and a larger one as
    a ramp of (I_F - I_0) / CF. Without a step the small-signal pulse is
    returned.
    """
    time = p["step_time"]
    uniform = np.arange(time[0], time[-1], 1e-9)
    shaper = np.interp(uniform, time, p["step_response"])
    omega0 = math.sqrt(dominant_pole(p, k, cf) * fold_pole(p))
    zeta = damping(p, k, cf)
    csa = signal.lti([omega0**2], [1, 2 * zeta * omega0, omega0**2])
    _, rise = signal.step(csa, T=uniform - uniform[0])
    volts = 1e-3 * p["thermal_voltage"] if step is None else step
    output = chain_decay(p, k, cf, volts * rise, uniform[1] - uniform[0]) / volts
    shaped = signal.fftconvolve(np.diff(output, prepend=0.0), shaper)[: len(uniform)]
    return uniform, shaped


def chain_decay(p, k, cf, level, step):
    """CSA output with the charge that the chain takes back from CF, by forward Euler."""
    spare = max(abs(p["chain_saturation"][k][cf]) - abs(p["chain"][k][cf]), 0.0)
    rate = spare / feedback_capacitance(p, k, cf) * step
    thermal = p["thermal_voltage"]
    output = np.empty_like(level)
    taken = 0.0
    for index, value in enumerate(level):
        output[index] = value - taken
        taken += rate * -math.expm1(-output[index] / thermal)
    return output


def volts_per_electron(p, k, cf, charge=None):
    """Output peak per electron, q / CF times gamma_ol times the shaped peak, at a small charge or at charge."""
    feedback = feedback_capacitance(p, k, cf)
    attenuation = static_attenuation(p, k, cf)
    step = None if charge is None else charge / feedback * attenuation
    _, shaped = pulse(p, k, cf, step)
    peak = float(np.max(np.abs(shaped)))
    return ELECTRON_CHARGE / feedback * attenuation * peak


def gain_change_pct(p, cf, charge):
    """Change of the charge gain from k = 8 to k = 1 at charge, magnitude, in percent."""
    return 100 * abs(volts_per_electron(p, 1, cf, charge) / volts_per_electron(p, SLICES, cf, charge) - 1)


# Noise (Slice-Based Analog Design, Sections III-D and V-B)

def chain_scale(p, k, cf):
    """Parallel noise of the chain against its current, (I_F / I_ref)^n.

    Shot noise alone gives n = 1. The legs that set the chain's gate add noise
    that grows faster, so n comes from two block runs.
    """
    return abs(p["chain"][k][cf] / p["chain_reference"]) ** p["chain_noise_exponent"]


def noise_indices(p, k, cf):
    """Integrals of the channel's transfer that weigh each noise term.

    They take the place of tau_P N_Pn, N_Wn / tau_P and N_Fn of the ideal filter,
    with the measured shaper and the CSA poles in the transfer.
    """
    frequency = p["frequency"]
    transfer2 = p["shaper_gain2"] * np.abs(csa_response(p, k, cf, frequency)) ** 2
    omega2 = (2 * np.pi * frequency) ** 2
    return {
        "parallel_white": trapezoid(transfer2 / omega2, frequency),
        "parallel_flicker": trapezoid(transfer2 / omega2 / frequency, frequency),
        "series_white": trapezoid(transfer2, frequency),
        "series_flicker": trapezoid(transfer2 / frequency, frequency),
        "bias_series": trapezoid(transfer2 * p["bias_series"], frequency),
    }


def enc_terms(p, k, cf):
    """Return each ENC^2 term in electrons squared.

    ENC^2 = [I^2 W_P + (C_D + k C_gg + CF)^2 (V_W^2 W_S + K_F F_S) / k] / (CF v_e)^2
    plus the shared bias lines and the noise past the CSA.
    """
    index = noise_indices(p, k, cf)
    feedback = feedback_capacitance(p, k, cf)
    total_capacitance = input_capacitance(p, k) + feedback
    per_electron = volts_per_electron(p, k, cf) / static_attenuation(p, k, cf)
    scale = (1 / feedback / per_electron) ** 2
    chain = chain_scale(p, k, cf)
    return {
        "parallel": scale * chain * (p["parallel_white"] * index["parallel_white"]
                                     + p["parallel_flicker"] * index["parallel_flicker"]),
        "series_white": scale * total_capacitance**2 * p["series_white"] * index["series_white"] / k,
        "series_flicker": scale * total_capacitance**2 * p["series_flicker"] * index["series_flicker"] / k,
        "bias_lines": scale * total_capacitance**2 * index["bias_series"],
        "post_csa": trapezoid(p["post_noise"], p["frequency"])
        / (per_electron * static_attenuation(p, k, cf)) ** 2,
    }


def enc(p, k, cf):
    """ENC in electrons rms at k slices and CF in pF."""
    return math.sqrt(sum(enc_terms(p, k, cf).values()))


def output_density(p, k, cf):
    """Output noise density in V^2/Hz on the parameter grid."""
    frequency = p["frequency"]
    feedback = feedback_capacitance(p, k, cf)
    total_capacitance = input_capacitance(p, k) + feedback
    attenuation = static_attenuation(p, k, cf)
    transfer2 = p["shaper_gain2"] * np.abs(csa_response(p, k, cf, frequency)) ** 2 * attenuation**2
    current = chain_scale(p, k, cf) * (p["parallel_white"] + p["parallel_flicker"] / frequency)
    series = (p["series_white"] + p["series_flicker"] / frequency) / k + p["bias_series"]
    return transfer2 * (current / (2 * np.pi * frequency * feedback) ** 2
                        + series * (total_capacitance / feedback) ** 2) + p["post_noise"]


# Long shaped-noise records

def noise_record(p, k, cf, seed, points=2**22, rate=5e7):
    """Return a Gaussian output noise record whose spectrum is the model's, with a fixed seed.

    The default 84 ms at 50 MHz holds all but about 0.05% of the output noise
    power, which lies below 10 MHz behind the shaper.
    """
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(points, 1 / rate)
    density = np.interp(frequency, p["frequency"], output_density(p, k, cf), left=0.0, right=0.0)
    spectrum = generator.normal(size=len(frequency)) + 1j * generator.normal(size=len(frequency))
    # one-sided density to the amplitude of each bin
    spectrum *= np.sqrt(density * rate * points / 4)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, n=points)


def enc_from_record(p, k, cf, record):
    """ENC from the rms of an output record."""
    return float(np.std(record)) / volts_per_electron(p, k, cf)


# Mismatch of the noise (Slice-Based Analog Design, Section VI-D and E)

def noise_mismatch_variance(p, k):
    """sigma^2[dV_n^2 / V_n^2](k) = ((k - 1) / 2)^2 D_cc^2 S^2 + sigma_1^2 / k."""
    gradient = ((k - 1) / 2) ** 2 * (p["slice_pitch"] * p["gradient_per_m"]) ** 2
    return gradient + p["mismatch_white_sigma"] ** 2 / k


def enc_spread(p, k, cf):
    """sigma/mean of the ENC from the slices' own series noise alone."""
    terms = enc_terms(p, k, cf)
    share = (terms["series_white"] + terms["series_flicker"]) / sum(terms.values())
    return 0.5 * share * math.sqrt(noise_mismatch_variance(p, k))


# Compression over the CSA swing

def charge_for_swing(p, k, cf, swing):
    """Charge that moves the CSA output by swing, from the slice's DC transfer.

    The input falls by the open-loop curve's step while out rises, so
    Q = CF (dV_out - dV_in) - (C_D + k C_gg) dV_in.
    """
    inputs, outputs = p["transfer_in"], p["transfer_out"]
    order = np.argsort(outputs)
    base_out = np.interp(0.0, inputs - inputs.mean(), outputs)
    base_in = np.interp(base_out, outputs[order], inputs[order])
    level = base_out + swing
    if level > outputs.max() or level < outputs.min():
        raise ModelError(f"a swing of {swing:g} V leaves the slice's transfer curve")
    step_in = np.interp(level, outputs[order], inputs[order]) - base_in
    feedback = feedback_capacitance(p, k, cf)
    return feedback * (swing - step_in) - input_capacitance(p, k) * step_in


def compression_pct(p, k, cf, charge):
    """Fall of the charge gain at charge against a small signal, in percent."""
    feedback = feedback_capacitance(p, k, cf)
    small = 1e-3
    small_gain = small / charge_for_swing(p, k, cf, small)
    swing = charge / feedback
    for _ in range(50):
        swing *= charge / charge_for_swing(p, k, cf, swing)
    return 100 * (1 - swing / charge / small_gain)


# Figures

def figures(p, k, cf):
    """ENC, charge gain, dominant pole and damping at one setting."""
    return {
        "enc_e": enc(p, k, cf),
        "gain_mv_per_fc": volts_per_electron(p, k, cf) / ELECTRON_CHARGE * 1e-15 * 1e3,
        "pole_mhz": dominant_pole(p, k, cf) / (2 * np.pi) / 1e6,
        "damping": damping(p, k, cf),
    }


def worst(results, key):
    """Return the setting with the largest figure, whichever order the settings come in."""
    return max(results, key=lambda setting: results[setting][key])


def sweep(p, record_seed=None):
    """Every (k, CF) setting, with the record ENC beside the spectral one when a seed is given."""
    results = {}
    for k in SETTINGS_K:
        for cf in SETTINGS_CF:
            row = figures(p, k, cf)
            if record_seed is not None:
                record = noise_record(p, k, cf, record_seed + 8 * (k - 1) + cf)
                row["record_enc_e"] = enc_from_record(p, k, cf, record)
            results[(k, cf)] = row
    return results


def spot_checks(path, name="enc", keys=("k", "cf")):
    """Transistor figures of one row by setting, from a values.csv of signoff."""
    import csv
    checks = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["row"] != name:
                    continue
                settings = dict(item.split("=") for item in row["where"].split()[1:])
                setting = tuple(int(float(settings[key])) for key in keys)
                checks[setting[0] if len(keys) == 1 else setting] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        raise ModelError(f"{path}: unreadable spot checks ({error})") from None
    if not checks:
        raise ModelError(f"{path}: no {name} rows")
    return checks


def gain_table(p, checks):
    """Markdown table of the gain change from k = 8 to k = 1 at 0.1 pC for every CF code."""
    lines = ["| CF (pF) | model gain change (%) | transistor gain change (%) |", "|---|---|---|"]
    for cf in SETTINGS_CF:
        transistor = f"{checks[cf]:.2f}" if cf in checks else ""
        lines.append(f"| {cf} | {gain_change_pct(p, cf, 0.1e-12):.2f} | {transistor} |")
    return lines


def sweep_table(p, parameters, seed, checks, gain_checks=None):
    """Markdown table of every setting, with the spot checks beside the model."""
    results = sweep(p, seed)
    lines = [f"Generated by `make sweep` (python3 -m woodstack.model sweep) from {parameters}, "
             f"corner {p['corner']}; do not edit.", "",
             "| k | CF (pF) | ENC (e-) | record ENC (e-) | gain (mV/fC) | pole (MHz) | damping "
             "| transistor ENC (e-) | model error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for (k, cf), row in results.items():
        transistor, error = "", ""
        if (k, cf) in checks:
            difference = 100 * (row["enc_e"] / checks[(k, cf)] - 1)
            transistor, error = f"{checks[(k, cf)]:.1f}", f"{difference:+.1f}"
            if abs(difference) > 15:
                misses.append(f"k = {k}, CF = {cf} pF ({difference:+.1f}%)")
        lines.append(f"| {k} | {cf} | {row['enc_e']:.1f} | {row['record_enc_e']:.1f} | "
                     f"{row['gain_mv_per_fc']:.4f} | {row['pole_mhz']:.2f} | {row['damping']:.2f} "
                     f"| {transistor} | {error} |")
    missing = sorted(set(checks) - set(results))
    if missing:
        raise ModelError(f"spot checks at settings the sweep does not hold: {missing}")
    k, cf = worst(results, "enc_e")
    lines += ["", "Gain change from k = 8 to k = 1 with 0.1 pC, model beside the transistors' "
              "`gain_change_all` row at the same corner:", "", *gain_table(p, gain_checks or {})]
    lines += ["", f"Worst model ENC: {results[(k, cf)]['enc_e']:.1f} e- at k = {k}, CF = {cf} pF.",
              "Spot checks more than 15% from the model: " + ("; ".join(misses) if misses else "none") + "."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woodstack.model", description="the channel's model")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("show", help="print each parameter with the run it came from")
    show.add_argument("parameters")
    table = commands.add_parser("sweep", help="every (k, CF) setting as a markdown table")
    table.add_argument("parameters")
    table.add_argument("--seed", type=int, default=1)
    table.add_argument("--spot", help="values.csv of transistor enc runs to print beside the model")
    table.add_argument("--gain-spot", help="values.csv of transistor gain_change_all runs")
    options = parser.parse_args(argv)

    try:
        p = load(options.parameters)
        if options.command == "show":
            entries = json.loads(Path(options.parameters).read_text())["parameters"]
            print(f"model parameters at {p['corner']} from {options.parameters}")
            for name, unit in SCALARS.items():
                print(f"  {name:22s} {p[name]:12.5g} {unit:8s} {entries[name]['run']}")
            for name in [*ARRAYS, *TABLES]:
                print(f"  {name:22s} {'table':>12s} {'':8s} {entries[name]['run']}")
            return 0
        checks = spot_checks(options.spot) if options.spot else {}
        gain_checks = spot_checks(options.gain_spot, "gain_change_all", ("cf",)) if options.gain_spot else {}
        print(f"model: sweeping 64 settings at {p['corner']}", file=sys.stderr)
        print(sweep_table(p, options.parameters, options.seed, checks, gain_checks))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
