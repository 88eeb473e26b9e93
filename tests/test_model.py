"""Channel model equations"""

import json
import math

import numpy as np
import pytest

from woodstack import model
from woodstack.enc import ELECTRON_CHARGE, SHAPER_PEAK

TAU = 0.5e-6


def ideal_parameters(points_per_decade=100, top=1e8):
    """An ideal CR-(RC)^2 shaper behind a CSA much faster than it, with white series noise only."""
    frequency = np.logspace(3, math.log10(top), int(points_per_decade * (math.log10(top) - 3)) + 1)
    x = 2 * np.pi * frequency * TAU
    time = np.arange(0, 20e-6, 1e-9)
    # a chain far too weak to move the pulse
    chain = {k: {cf: 1e-16 for cf in model.SETTINGS_CF} for k in model.SETTINGS_K}
    return {
        "corner": "test",
        "c_detector": 10e-12, "gm_slice": 1e3, "cgg_slice": 0.25e-12, "c_in_off": 0.0, "c_in_wire": 0.0,
        "c_io_wire": 0.0, "c_fp_slice": 0.0, "c_fold_slice": 1e-15, "gm_cascode": 1e3,
        "c_out_slice": 0.0, "c_out_wire": 0.0, "c_shaper_load": 50e-12, "c_comp_unit": 0.0, "open_loop_gain": 1e12,
        "series_white": 1e-17, "series_flicker": 0.0, "parallel_white": 0.0, "parallel_flicker": 0.0,
        "chain_reference": 1e-16, "chain_noise_exponent": 1.0, "mismatch_white_sigma": 0.02, "gradient_per_m": 0.0,
        "slice_pitch": 41e-6, "step_volts": 0.01, "thermal_voltage": 0.025852,
        "frequency": frequency,
        "bias_series": np.zeros_like(frequency),
        "shaper_gain2": x**2 / (1 + x**2) ** 3,
        "post_noise": np.zeros_like(frequency),
        "step_time": time,
        "step_response": (time / TAU) ** 2 / 2 * np.exp(-time / TAU),
        "transfer_in": np.linspace(0.25, 0.27, 401),
        "transfer_out": np.linspace(0.8, 0.0, 401),
        "feedback": {cf: cf * 1e-12 for cf in model.SETTINGS_CF},
        "chain": chain,
        "chain_saturation": {k: {cf: 2e-16 for cf in model.SETTINGS_CF} for k in model.SETTINGS_K},
    }


def test_white_series_noise_through_ideal_shaper():
    p = ideal_parameters()
    # one slice's density over eight slices, and x^2 / (1 + x^2)^3 integrates to 1 / (32 tau) over f
    total = 10e-12 + 8 * 0.25e-12 + 1e-12
    expected = total * math.sqrt(1e-17 / 8 / (32 * TAU)) / (ELECTRON_CHARGE * SHAPER_PEAK)
    got = model.enc(p, 8, 1)
    print(f"white series ENC {got:.2f} e-, closed form {expected:.2f} e-")
    assert got == pytest.approx(expected, rel=0.01)


def test_series_noise_falls_as_one_over_k():
    p = ideal_parameters()
    p["cgg_slice"] = 0.0
    ratio = model.enc(p, 1, 1) / model.enc(p, 4, 1)
    print(f"ENC k = 1 over k = 4: {ratio:.4f}")
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_shaped_peak_of_ideal_shaper():
    p = ideal_parameters()
    per_electron = model.volts_per_electron(p, 8, 1)
    expected = ELECTRON_CHARGE / 1e-12 * SHAPER_PEAK
    print(f"peak per electron {per_electron:.4e} V, expected {expected:.4e} V")
    assert per_electron == pytest.approx(expected, rel=0.002)


# Peak of the equal-constant CR-(RC)^2 step response, 2 exp(-2), over its
# integral up to the peak, tau (1 - 5 exp(-2)): a slow decay of tau_f takes
# 1.1945 tau / tau_f of the peak, and a ramp of slope a takes 1.1945 a tau / V.
DECAY_LOSS = (1 - 5 * math.exp(-2)) / (2 * math.exp(-2))


def test_chain_decay_small_signal():
    p = ideal_parameters()
    plain = model.volts_per_electron(p, 8, 1)
    tau_f = 100 * TAU
    p["chain_saturation"][8][1] = p["chain"][8][1] + p["thermal_voltage"] * 1e-12 / tau_f
    ratio = model.volts_per_electron(p, 8, 1) / plain
    print(f"small-signal peak with tau_f = 100 tau: {ratio:.5f}, first order {1 - DECAY_LOSS / 100:.5f}")
    assert ratio == pytest.approx(1 - DECAY_LOSS / 100, abs=3e-4)


def test_chain_decay_ramp_at_large_charge():
    p = ideal_parameters()
    plain = model.volts_per_electron(p, 8, 1)
    # a 1 V step discharged at 0.01 V per tau
    p["chain_saturation"][8][1] = p["chain"][8][1] + 0.01 * 1e-12 / TAU
    ratio = model.volts_per_electron(p, 8, 1, charge=1e-12) / plain
    print(f"peak with a ramp of 1% per tau: {ratio:.5f}, first order {1 - DECAY_LOSS / 100:.5f}")
    assert ratio == pytest.approx(1 - DECAY_LOSS / 100, abs=3e-4)

    # the same chain at a small charge acts as U_T CF / I_F, about 39 times faster
    small = model.volts_per_electron(p, 8, 1) / plain
    assert small < ratio - 0.2


def test_gain_change_follows_the_chain_in_both_orders():
    p = ideal_parameters()
    assert model.gain_change_pct(p, 1, 1e-16) == pytest.approx(0.0, abs=1e-6)
    fast = p["thermal_voltage"] * 1e-12 / (100 * TAU)
    for first, last in ((fast, 0.0), (0.0, fast)):
        p["chain_saturation"][1][1] = p["chain"][1][1] + first
        p["chain_saturation"][8][1] = p["chain"][8][1] + last
        change = model.gain_change_pct(p, 1, 1e-16)
        print(f"gain change with the decay at k = {1 if first else 8}: {change:.4f}%")
        assert change == pytest.approx(DECAY_LOSS, rel=0.05)


def test_dominant_pole_first_order():
    p = ideal_parameters()
    p["c_shaper_load"] = 0.0
    # with no load the pole is k gm / (C_D + k C_gg)
    assert model.dominant_pole(p, 4, 1) == pytest.approx(4 * 1e3 / (10e-12 + 1e-12))

    # a fold pole far above leaves one pole, 3 dB down at |p|
    p = ideal_parameters()
    p["gm_slice"] = 1e-3
    pole = model.dominant_pole(p, 8, 1)
    response = model.csa_response(p, 8, 1, [pole / (2 * np.pi)])
    print(f"pole {pole / 2 / np.pi / 1e6:.3f} MHz, |L| there {abs(response[0]):.4f}")
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert model.damping(p, 8, 1) > 10


def test_compensation_loads_every_slice_after_the_first():
    p = ideal_parameters()
    plain = [model.load_capacitance(p, k) for k in (1, 8)]
    p["c_comp_unit"] = 2e-12
    loaded = [model.load_capacitance(p, k) for k in (1, 8)]
    assert loaded[0] == pytest.approx(plain[0])
    assert loaded[1] - plain[1] == pytest.approx(14e-12)


def test_damping_falls_with_k():
    p = ideal_parameters()
    p["gm_slice"], p["gm_cascode"], p["c_fold_slice"] = 2.6e-3, 0.5e-3, 0.15e-12
    values = [model.damping(p, k, 1) for k in (1, 8)]
    print(f"damping at k = 1 and 8: {values}")
    assert values[0] > values[1]
    assert values[1] == pytest.approx(0.5 * math.sqrt(model.fold_pole(p) / model.dominant_pole(p, 8, 1)))


def test_gain_with_and_without_parasitic():
    p = ideal_parameters()
    plain = model.volts_per_electron(p, 8, 1)
    p["c_fp_slice"] = 21e-15
    loaded = model.volts_per_electron(p, 8, 1)
    print(f"gain with 8 x 21 fF: {loaded / plain:.4f} of plain")
    assert loaded / plain == pytest.approx(1e-12 / (1e-12 + 8 * 21e-15), rel=1e-6)

    # finite open-loop gain, gamma = A CF / (C_D + k C_gg + (1 + A) CF)
    p["c_fp_slice"] = 0.0
    p["open_loop_gain"] = 275.0
    gamma = model.static_attenuation(p, 8, 1)
    assert gamma == pytest.approx(275 * 1e-12 / (12e-12 + 276e-12))


def test_worst_in_both_orders():
    low, high = {"enc_e": 120.0}, {"enc_e": 180.0}
    assert model.worst({(8, 1): low, (1, 8): high}, "enc_e") == (1, 8)
    assert model.worst({(1, 8): high, (8, 1): low}, "enc_e") == (1, 8)


def test_record_agrees_with_spectrum():
    p = ideal_parameters(points_per_decade=40, top=1e8)
    record = model.noise_record(p, 8, 1, seed=7, points=2**21, rate=2e8)
    from_record = model.enc_from_record(p, 8, 1, record)
    spectral = model.enc(p, 8, 1)
    print(f"record ENC {from_record:.2f} e-, spectral {spectral:.2f} e-")
    assert from_record == pytest.approx(spectral, rel=0.04)


def test_mismatch_variance_scaling():
    p = ideal_parameters()
    assert model.noise_mismatch_variance(p, 4) == pytest.approx(0.02**2 / 4)
    p["gradient_per_m"] = 100.0
    expected = (3 / 2) ** 2 * (41e-6 * 100) ** 2 + 0.02**2 / 4
    assert model.noise_mismatch_variance(p, 4) == pytest.approx(expected)


def write_parameters(path, p):
    entries = {}
    for name in [*model.SCALARS, *model.ARRAYS]:
        value = p[name]
        entries[name] = {"value": value.tolist() if isinstance(value, np.ndarray) else value, "run": "test"}
    entries["feedback"] = {"value": {str(cf): v for cf, v in p["feedback"].items()}, "run": "test"}
    for name in ("chain", "chain_saturation"):
        entries[name] = {"value": {str(k): {str(cf): v for cf, v in row.items()} for k, row in p[name].items()},
                         "run": "test"}
    path.write_text(json.dumps({"corner": "test", "parameters": entries}))
    return entries


def test_parameter_file_round_trip(tmp_path):
    p = ideal_parameters(points_per_decade=20)
    write_parameters(tmp_path / "p.json", p)
    loaded = model.load(tmp_path / "p.json")
    assert model.enc(loaded, 8, 1) == pytest.approx(model.enc(p, 8, 1))


@pytest.mark.parametrize("damage", ["missing", "not json", "no run", "nan", "short", "chain hole",
                                    "saturation hole", "grid"])
def test_bad_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "p.json"
    entries = write_parameters(path, ideal_parameters(points_per_decade=20))
    if damage == "missing":
        path = tmp_path / "none.json"
    elif damage == "not json":
        path.write_text(path.read_text()[:-40])
    else:
        if damage == "no run":
            entries["gm_slice"]["run"] = ""
        elif damage == "nan":
            entries["series_white"]["value"] = float("nan")
        elif damage == "short":
            entries["post_noise"]["value"] = entries["post_noise"]["value"][:-1]
        elif damage == "chain hole":
            del entries["chain"]["value"]["3"]["5"]
        elif damage == "saturation hole":
            del entries["chain_saturation"]["value"]["8"]["1"]
        elif damage == "grid":
            entries["frequency"]["value"][4] = entries["frequency"]["value"][3]
        path.write_text(json.dumps({"corner": "test", "parameters": entries}))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_gain_spot_checks_by_feedback_code(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain_change_all,tt charge=0.1p cf=2.0,1.5,%,extracted\n"
                    "enc,tt cf=1.0 k=8.0,180.0,e- rms,extracted\n"
                    "gain_change_all,tt charge=0.1p cf=1.0,1.9,%,extracted\n")
    checks = model.spot_checks(path, "gain_change_all", ("cf",))
    assert checks == {1: 1.9, 2: 1.5}
    lines = model.gain_table(ideal_parameters(points_per_decade=20), checks)
    print("\n".join(lines))
    assert lines[2].endswith("| 1.90 |") and lines[3].endswith("| 1.50 |") and lines[4].endswith("|  |")

    # a garbled value or no such row fails
    path.write_text("row,where,value,unit,netlist\ngain_change_all,tt charge=0.1p cf=1.0,n/a,%,x\n")
    with pytest.raises(model.ModelError):
        model.spot_checks(path, "gain_change_all", ("cf",))
    with pytest.raises(model.ModelError):
        model.spot_checks(path, "enc")
