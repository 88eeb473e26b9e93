"""Model fit from block runs"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woodstack import model  # noqa: E402
from woodstack.bench import Bench  # noqa: E402
from woodstack.rawfile import RawFileError, read_raw  # noqa: E402

BLOCKS = ROOT / "benches" / "model"
DETECTOR = 10e-12
SMALL_CHARGE = 0.1e-12
MISMATCH_SAMPLES = 20
LEVELS = ["csa", "shaper", "woodstack"]


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(name, body, header=None):
    """Run one deck in the run folder and return its printed figures."""
    return BENCH.run(name, "\n".join([f"* model run {name}", header or HEADER, NETLIST, body, ""]))


def block(name, params=None, header=None):
    """Run a block deck of benches/model with its .param values set."""
    body = (BLOCKS / f"{name}.sp").read_text()
    for key, value in (params or {}).items():
        body, count = re.subn(rf"(\.param .*\b{key}=)\S+", rf"\g<1>{value:.6g}", body)
        if count != 1:
            fail(f"{name}.sp has no .param {key}")
    return simulate(name, body, header)


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{run} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def channel_enc():
    """Transistor ENC of the whole channel at k = 8, CF = 1 pF, as the enc bench runs it."""
    fixture = []
    for line in (ROOT / "benches" / "channel.inc").read_text().splitlines():
        # the levels are in the netlist already
        if re.match(r"\.include spice/", line):
            continue
        line = line.replace(".include fixture.inc", f".include {ROOT / 'benches' / 'fixture.inc'}")
        fixture.append(line)
    deck = (ROOT / "benches" / "enc.sp").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.strip() == ".include channel.inc":
            body += fixture
        elif line.startswith("let volts_per_electron"):
            body += [line, "print volts_per_electron"]
        elif line.strip() == "op":
            body += [line, "let vin_op = v(in)", "let vcsa_op = v(xdut.csa)", "print vin_op vcsa_op"]
        else:
            body.append(line)
    figures = simulate("channel_enc", "\n".join(body))
    return need(figures, ["enc_e", "volts_per_electron", "vin_op", "vcsa_op"], "channel_enc")


def noise_plot(path):
    try:
        plots = read_raw(path)
    except RawFileError as error:
        fail(f"{path}: {error}")
    for plot in plots:
        if plot.find("frequency") and plot.find("onoise_spectrum"):
            return plot
    fail(f"{path}: no noise spectrum")


def device_power(plot, prefix):
    """Output noise power of the devices whose names start with prefix, from the per-device columns."""
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    total = np.zeros(len(plot.vector("frequency")))
    for name in names:
        if name.startswith(f"onoise_{prefix}") or re.match(rf"onoise_\w\.{prefix}", name):
            if not any(name.startswith(other + "_") for other in names if other != name):
                total += np.abs(plot.vector(name)) ** 2
    return total


def fit_white_flicker(frequency, density, high=10e6):
    """Least squares of density = white + flicker / f, weighed to relative error, neither term negative."""
    band = frequency <= high
    basis = np.vstack([np.ones(band.sum()), 1 / frequency[band]]).T / density[band, None]
    scale = basis.max(axis=0)
    (white, flicker), _ = optimize.nnls(basis / scale, np.ones(band.sum()))
    return float(white / scale[0]), float(flicker / scale[1])


def wiring(netlist):
    """in, out and in-to-out wiring capacitance of the extracted array, per slice where it scales."""
    match = re.search(r"^\.subckt slice_array .*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        fail("no slice_array in the netlist")
    totals = {"in": 0.0, "out": 0.0, "io": 0.0}
    units = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    for first, second, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", match.group(0), re.M):
        number = float(value[:-1]) * units[value[-1]] if value[-1] in units else float(value)
        nodes = {first, second}
        if nodes == {"in", "out"}:
            totals["io"] += number
        elif "in" in nodes:
            totals["in"] += number
        elif "out" in nodes:
            totals["out"] += number
    return totals


def main():
    global BENCH, HEADER, NETLIST, WORK
    BENCH = Bench("model")
    HEADER, NETLIST, WORK, corner = BENCH.header, BENCH.netlist, BENCH.work, BENCH.corner
    for level in LEVELS:
        NETLIST += (ROOT / "spice" / f"{level}.spice").read_text()
    parameters = {}

    def keep(name, value, run):
        parameters[name] = {"value": value, "run": f"{run} at {corner}"}

    # transistor ENC and the channel's levels
    enc_transistor, per_electron, vin_op, vcsa_op = channel_enc()

    # one slice: operating point, gain and noise
    slice_run = block("slice", {"vshift": vcsa_op - vin_op})
    vin_slice, gm, cgg, gm_cascode, c_fold, c_out, gain = need(
        slice_run, ["vin_op", "gm_mi", "cgg_mi", "gm_mcf", "c_fold", "c_out", "gain_1k"], "slice")
    keep("gm_slice", gm, "benches/model/slice.sp op, MI")
    keep("gm_cascode", gm_cascode, "benches/model/slice.sp op, MCF")
    keep("c_fold_slice", c_fold, "benches/model/slice.sp op, MCI and MF drains and MCF source")
    keep("c_out_slice", c_out, "benches/model/slice.sp op, MCF and ML drains")
    keep("open_loop_gain", gain, "benches/model/slice.sp ac at 1 kHz")

    plot = noise_plot(WORK / "slice_noise.raw")
    frequency = np.real(plot.vector("frequency"))
    gain2 = (np.abs(plot.vector("onoise_spectrum")) / np.abs(plot.vector("inoise_spectrum"))) ** 2
    own = device_power(plot, "xslice") / gain2
    bias = device_power(plot, "xbias") / gain2
    white, flicker = fit_white_flicker(frequency, own)
    keep("series_white", white, "benches/model/slice.sp noise, slice devices, fit to 10 MHz")
    keep("series_flicker", flicker, "benches/model/slice.sp noise, slice devices, fit to 10 MHz")
    keep("bias_series", bias.tolist(), "benches/model/slice.sp noise, bias block devices")
    keep("frequency", frequency.tolist(), "benches/model/slice.sp noise grid")

    # open-loop DC transfer over the swing
    block("slice_transfer", {"vin_op": vin_slice})
    curve = np.loadtxt(WORK / "slice_transfer.txt")
    keep("transfer_in", curve[:, 0].tolist(), "benches/model/slice_transfer.sp dc")
    keep("transfer_out", curve[:, 1].tolist(), "benches/model/slice_transfer.sp dc")

    # feedback chain and bank
    chain_run = block("rfb", {"vin_op": vin_op, "vout_op": vcsa_op})
    chain = {str(k): {str(cf): need(chain_run, [f"chain_{k}{cf}"], "rfb")[0] for cf in model.SETTINGS_CF}
             for k in model.SETTINGS_K}
    keep("chain", chain, "benches/model/rfb.sp op at every setting")
    saturation = {str(k): {str(cf): need(chain_run, [f"saturation_{k}{cf}"], "rfb")[0] for cf in model.SETTINGS_CF}
                  for k in model.SETTINGS_K}
    keep("chain_saturation", saturation, "benches/model/rfb.sp op at every setting, out 0.3 V higher")
    keep("chain_reference", need(chain_run, ["chain_ref"], "rfb")[0], "benches/model/rfb.sp op, k = 8, CF = 1 pF")
    try:
        kelvin = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        fail("SIGNOFF_TEMP is not a temperature")
    keep("thermal_voltage", 1.380649e-23 * kelvin / model.ELECTRON_CHARGE, "kT/q at the corner temperature")
    chain_plot = noise_plot(WORK / "rfb_noise.raw")
    chain_frequency = np.real(chain_plot.vector("frequency"))
    white, flicker = fit_white_flicker(chain_frequency, np.abs(chain_plot.vector("onoise_spectrum")) ** 2)
    keep("parallel_white", white, "benches/model/rfb.sp noise, k = 8, CF = 1 pF, fit to 10 MHz")
    keep("parallel_flicker", flicker, "benches/model/rfb.sp noise, k = 8, CF = 1 pF, fit to 10 MHz")

    # noise against current from the second run at k = 1
    chain_k1 = need(chain_run, ["chain_k1"], "rfb")[0]
    white_k1, _ = fit_white_flicker(chain_frequency, np.abs(noise_plot(WORK / "rfb_noise_k1.raw").vector("onoise_spectrum")) ** 2)
    exponent = np.log(white_k1 / white) / np.log(abs(chain_k1 / parameters["chain_reference"]["value"]))
    keep("chain_noise_exponent", float(exponent), "benches/model/rfb.sp noise at k = 8 and k = 1, CF = 1 pF")

    bank = block("fbank", {"vin_op": vin_op, "vout_op": vcsa_op})
    keep("feedback", {str(cf): need(bank, [f"cf_code{cf}"], "fbank")[0] for cf in model.SETTINGS_CF},
         "benches/model/fbank.sp ac at 1 MHz")

    # shaper and buffer
    shaper_run = block("shaper", {"vcsa_op": vcsa_op})
    keep("c_shaper_load", need(shaper_run, ["c_load"], "shaper")[0], "benches/model/shaper.sp ac at 10 kHz")
    comp = block("ccomp", {"vout_op": vcsa_op})
    keep("c_comp_unit", need(comp, ["c_comp"], "ccomp")[0], "benches/model/ccomp.sp ac at 1 MHz, one unit on against off")
    transfer = [plot for plot in read_raw(WORK / "shaper_ac.raw") if plot.find("v(out)")]
    if len(transfer) != 1:
        fail("shaper_ac.raw holds no single transfer")
    if not np.allclose(np.real(transfer[0].vector("frequency")), frequency):
        fail("the shaper and slice runs do not share the frequency grid")
    keep("shaper_gain2", (np.abs(transfer[0].vector("v(out)")) ** 2).tolist(), "benches/model/shaper.sp ac")
    post = noise_plot(WORK / "shaper_noise.raw")
    keep("post_noise", (np.abs(post.vector("onoise_spectrum")) ** 2).tolist(), "benches/model/shaper.sp noise")
    step = np.loadtxt(WORK / "shaper_step.txt")
    start = step[:, 0] >= 1e-6
    baseline = np.interp(1e-6, step[:, 0], step[:, 1])
    keep("step_time", step[start, 0].tolist(), "benches/model/shaper.sp tran")
    keep("step_response", ((step[start, 1] - baseline) / 0.01).tolist(), "benches/model/shaper.sp tran, per volt")
    keep("step_volts", 0.01, "benches/model/shaper.sp step")

    # extracted wiring
    wires = wiring(NETLIST)
    keep("c_in_wire", wires["in"], "slice_array netlist, in wiring")
    keep("c_out_wire", wires["out"], "slice_array netlist, out wiring")
    keep("c_io_wire", wires["io"], "slice_array netlist, in to out")
    own = block("slice_feedback", {"vin_op": vin_op, "vout_op": vcsa_op})
    feedback, input_on, input_off = need(own, ["c_feedback", "c_input_on", "c_input_off"], "slice_feedback")
    keep("c_fp_slice", feedback, "benches/model/slice_feedback.sp ac at 1 MHz, out driven")
    keep("cgg_slice", input_on, "benches/model/slice_feedback.sp ac at 1 MHz, slice on")
    keep("c_in_off", input_off, "benches/model/slice_feedback.sp ac at 1 MHz, slice off")
    keep("c_detector", DETECTOR, "benches/fixture.inc detector")

    # slice noise under the kit's mismatch, fixed seeds
    mismatch_header = re.sub(r"(cornerMOS[lh]v\.lib mos_\w\w)\b", r"\1_mismatch", HEADER)
    samples = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = re.sub(r"\bseed=\d+", f"seed={seed}", mismatch_header)
        if f"seed={seed}" not in header:
            header += f"\n.option seed={seed}\n"
        block("slice", {"vshift": vcsa_op - vin_op}, header)
        sample = noise_plot(WORK / "slice_noise.raw")
        own_sample = device_power(sample, "xslice") / (
            np.abs(sample.vector("onoise_spectrum")) / np.abs(sample.vector("inoise_spectrum"))) ** 2
        samples.append(fit_white_flicker(frequency, own_sample)[0])
    spread = float(np.std(samples) / np.mean(samples))
    keep("mismatch_white_sigma", spread, f"benches/model/slice.sp noise, {MISMATCH_SAMPLES} mismatch seeds")
    keep("gradient_per_m", 0.0, "none: the kit has no gradient model")
    keep("slice_pitch", 41.0e-6, "layout/slice_array.tcl slice pitch")

    path = WORK / "model_parameters.json"
    path.write_text(json.dumps({"corner": corner, "parameters": parameters}, indent=1))
    try:
        p = model.load(path)
        figures = model.figures(p, 8, 1)
        spread_model = model.enc_spread(p, 8, 1)
    except model.ModelError as error:
        fail(str(error))

    print(f"transistor_enc_e = {enc_transistor:.4g}")
    print(f"transistor_gain_mv_per_fc = {per_electron / model.ELECTRON_CHARGE * 1e-12:.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"enc_spread = {spread_model:.4g}")
    for name, value in model.enc_terms(p, 8, 1).items():
        print(f"enc_{name}_e = {value ** 0.5:.4g}")
    for cf in model.SETTINGS_CF:
        print(f"gain_change_cf{cf}_pct = {model.gain_change_pct(p, cf, SMALL_CHARGE):.4g}")
    print(f"enc_error_pct = {100 * abs(figures['enc_e'] / enc_transistor - 1):.4g}")


if __name__ == "__main__":
    main()
