import math

import numpy as np
import pytest

from olesig import long_spectra, spectrum


def test_tone_amplitude_of_a_known_sine():
    time = np.linspace(0, 2e-6, 4001)
    value = 0.9 + 0.3 * np.sin(2 * math.pi * 39.7e6 * time + 0.4)
    assert long_spectra.tone_amplitude(time, value, 39.7e6, 0, 2e-6) == pytest.approx(0.3, rel=1e-6)
    # A fit at twice the frequency finds nearly nothing
    assert long_spectra.tone_amplitude(time, value, 79.4e6, 0, 2e-6) < 0.01


def test_tone_amplitude_needs_points():
    time = np.linspace(0, 1e-6, 10)
    with pytest.raises(long_spectra.RecordError):
        long_spectra.tone_amplitude(time, np.zeros(10), 1e6, 0, 1e-6)


def synthetic(tone_hz, amplitude, noise, count=2048, seed=3):
    n = np.arange(count)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * math.pi * tone_hz / spectrum.CLOCK * n + 0.3) + noise * rng.standard_normal(count)


def test_alias_figures_read_the_folded_tone():
    tone_hz = spectrum.CLOCK - 15 * spectrum.CLOCK / 2048
    alias = synthetic(15 * spectrum.CLOCK / 2048, 0.01, 1e-4)
    figures = long_spectra.record_figures(alias, tone_hz, 0.631)
    # 0.631 against 0.01 is 36.0 dB
    assert figures["alias_rejection_db"] == pytest.approx(20 * math.log10(0.631 / 0.01), abs=0.1)
    assert figures["floor_dbfs"] < -60


def test_in_band_figures_use_the_tone():
    tone_hz = 7 * spectrum.CLOCK / 2048
    figures = long_spectra.record_figures(synthetic(tone_hz, 0.5, 1e-3), tone_hz, 0.5)
    assert set(figures) == set(long_spectra.IN_BAND)
    assert figures["sndr_db"] > 40


def test_read_printed_takes_prefixed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("parameter_r_in = 125000\nother = 3\nparameter_skew = -2e-12\n")
    assert long_spectra.read_printed(log, "parameter_") == {"r_in": 125000.0, "skew": -2e-12}


def test_read_printed_fails_on_garbled_or_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("parameter_r_in = 12x5\n")
    with pytest.raises(long_spectra.RecordError):
        long_spectra.read_printed(log, "parameter_")
    with pytest.raises(long_spectra.RecordError):
        long_spectra.read_printed(tmp_path / "none.log", "parameter_")
    log.write_text("nothing here\n")
    with pytest.raises(long_spectra.RecordError):
        long_spectra.read_printed(log, "parameter_")


def test_in_band_figures_know_snr_and_harmonic():
    tone_hz = 7 * spectrum.CLOCK / 2048
    n = np.arange(2048)
    rng = np.random.default_rng(5)
    noise = 1e-3 * rng.standard_normal(2048)
    record = 0.5 * np.sin(2 * math.pi * tone_hz / spectrum.CLOCK * n) + 0.005 * np.sin(
        2 * math.pi * 2 * tone_hz / spectrum.CLOCK * n) + noise
    figures = long_spectra.record_figures(record, tone_hz, 0.5)
    # Harmonic at 1 % of the tone is -40 dBc
    assert figures["h2_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures["h3_dbc"] < -60
    # White noise of 1 mV rms: 0.5^2/2 against 1e-6 * (32 / 1024) of it in the band, 52.0 dB
    expected_snr = 10 * math.log10(0.125 / (1e-6 * 32 / 1024))
    assert figures["snr_db"] == pytest.approx(expected_snr, abs=1.0)
    assert figures["sndr_db"] < figures["snr_db"] - 5
