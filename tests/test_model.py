import math

import numpy as np
import pytest

from olesig import model, spectrum

R = 125e3
C = 1.5e-12
ALIAS_TONE = spectrum.CLOCK - 300e3
QUIET = {"ktc_noise": 0, "ct_noise": 0.0, "wander": 0.0, "skew": 0.0}
IDEAL_OTA = {"ct_gain_db": 240.0, "ct_loop_hz": 1e15}


def open_loop_samples(tmp_path, amplitude, frequency, phase, cycles=400, **parameters):
    """y1 at each sampling instant (CLK fall) of the CT integrator driven by the tone alone, and those instants."""
    stimulus = {"tone_amplitude": amplitude, "tone_hz": frequency, "tone_phase": phase, "r_in": R, "r_dac": R,
                "c_int": C, **QUIET, **parameters}
    record = model.run_model(stimulus, tmp_path, "open", cycles, open_loop=1)
    # The line of rise k holds the sample of the fall 12.5 ns before it
    instants = 5e-9 + 25e-9 * record["cycle"][1:] - 12.5e-9
    return instants, record["y1"][1:]


def rc_steps(amplitude, frequency, phase, instants, r=R, c=C):
    """Closed form: the change of an ideal RC integrator's output between instants for A sin(w t + phase)."""
    w = 2 * math.pi * frequency
    return amplitude / (w * r * c) * (np.cos(w * instants[:-1] + phase) - np.cos(w * instants[1:] + phase))


def sine_amplitude(instants, values, frequency):
    """Amplitude of the tone in samples, by least squares on a sine, a cosine and an offset."""
    w = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(w * instants), np.cos(w * instants), np.ones_like(instants)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def test_ct_integrator_follows_the_rc_integrator_at_fs_minus_300k(tmp_path):
    instants, y1 = open_loop_samples(tmp_path, 0.5, ALIAS_TONE, 0.7, **IDEAL_OTA)
    steps = np.diff(y1[5:])
    expected = rc_steps(0.5, ALIAS_TONE, 0.7, instants[5:])
    # The samples alias the tone to 300 kHz at the amplitude that the RC integrator leaves, about 39 dB down
    ideal = 0.5 / (2 * math.pi * ALIAS_TONE * R * C)
    assert sine_amplitude(instants[5:], y1[5:], ALIAS_TONE) == pytest.approx(ideal, rel=1e-3)
    assert np.max(np.abs(steps - expected)) < 1e-3 * np.max(np.abs(expected))


def test_ct_integrator_in_band_tone(tmp_path):
    instants, y1 = open_loop_samples(tmp_path, 0.2, 125e3, 0.2, **IDEAL_OTA)
    steps = np.diff(y1[5:])
    expected = rc_steps(0.2, 125e3, 0.2, instants[5:])
    assert np.max(np.abs(steps - expected)) < 1e-3 * np.max(np.abs(expected))


def test_ct_integrator_is_not_off_by_rc(tmp_path):
    instants, y1 = open_loop_samples(tmp_path, 0.5, ALIAS_TONE, 0.7, **IDEAL_OTA)
    expected = rc_steps(0.5, ALIAS_TONE, 0.7, instants[5:], r=2 * R)
    assert np.max(np.abs(np.diff(y1[5:]) - expected)) > 0.3 * np.max(np.abs(expected))


def test_ota_bandwidth_takes_its_first_order_share_of_the_alias(tmp_path):
    loop_hz = 150e6
    instants, y1 = open_loop_samples(tmp_path, 0.5, ALIAS_TONE, 0.7, ct_gain_db=240.0, ct_loop_hz=loop_hz)
    ideal = 0.5 / (2 * math.pi * ALIAS_TONE * R * C)
    lag = 1 / math.hypot(1, ALIAS_TONE / loop_hz)
    assert sine_amplitude(instants[20:], y1[20:], ALIAS_TONE) == pytest.approx(ideal * lag, rel=0.01)


def test_sub_step_halving_moves_the_ct_response_little(tmp_path):
    instants, coarse = open_loop_samples(tmp_path, 0.5, ALIAS_TONE, 0.7, ct_loop_hz=150e6, substeps=16)
    _, fine = open_loop_samples(tmp_path, 0.5, ALIAS_TONE, 0.7, ct_loop_hz=150e6, substeps=32)
    assert np.max(np.abs(fine - coarse)) < 0.01 * np.max(np.abs(fine - fine.mean()))


def test_missing_model_binary_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model({}, tmp_path, "none", 10, binary=tmp_path / "absent")


def test_numpy_numbers_reach_the_model_as_numbers(tmp_path):
    plain = model.run_model({"input_dc": 0.5, "skew": -4.0e-10}, tmp_path, "plain", 120)
    numpy = model.run_model({"input_dc": np.float64(0.5), "skew": np.float64(-4.0e-10)}, tmp_path, "numpy", 120)
    without = model.run_model({"input_dc": 0.5}, tmp_path, "without", 120)
    assert np.array_equal(plain["x2"], numpy["x2"])
    assert not np.array_equal(plain["x2"], without["x2"])
    assert model.plusarg_value("trim_code", np.int64(3)) == "3"
    with pytest.raises(model.ModelError):
        model.plusarg_value("skew", float("nan"))
    with pytest.raises(model.ModelError):
        model.plusarg_value("skew", [1.0])


def test_rc_test_precharges_and_ramps_at_the_reduced_reference(tmp_path):
    record = model.run_model({"vref_span": 0.117, "v_test": 0.5, "r_in": R, "r_dac": R, "r_pre": R, "c_int": C,
                              **QUIET}, tmp_path, "rc_test", 260, mode_code=1)
    y1 = record["y1"]
    # Held 64 cycles on VTP and VTN through R_pre, y1 stands at +V_TEST, then falls V_RT T / (R C) a cycle
    assert y1[64] == pytest.approx(0.5, abs=2e-3)
    slope = np.diff(y1[70:90])
    assert np.all(slope == pytest.approx(-0.117 * 25e-9 / (R * C), rel=0.01))
    crossing = int(np.argmax(y1[64:] < 0)) + 64
    assert record["comp"][crossing + 1] == 0 and record["comp"][crossing - 1] == 1
    # The second polarity precharges to -V_TEST with T_SWAP before its ramp runs back up
    assert np.min(y1[crossing:]) == pytest.approx(-0.5, abs=5e-3)
