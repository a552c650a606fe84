import math
import pathlib

import numpy as np
import pytest

from olesig import spectrum

CASES = pathlib.Path(__file__).parent / "cases"
COUNT = 32768
CLOCK = spectrum.CLOCK


def tone(amplitude, frequency, count=COUNT, phase=0.3):
    time = np.arange(count) / CLOCK
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_full_scale_sine_reads_zero_dbfs_and_half_reads_minus_six():
    full = spectrum.analyse(tone(1.0, 61e3) + 1e-6 * np.random.default_rng(1).standard_normal(COUNT), 61e3)
    half = spectrum.analyse(tone(0.5, 61e3) + 1e-6 * np.random.default_rng(1).standard_normal(COUNT), 61e3)
    assert full["signal_dbfs"] == pytest.approx(0.0, abs=0.02)
    assert half["signal_dbfs"] == pytest.approx(-6.02, abs=0.02)


def test_known_snr_of_white_noise():
    sigma = 0.01
    # White noise of variance sigma^2 spreads evenly to fs / 2, so the band holds 2 B / fs of it. One record reads
    # within about 0.3 dB rms, so eight are averaged.
    expected = 10 * math.log10(0.125 / (sigma ** 2 * 2 * spectrum.BAND / CLOCK))
    runs = [spectrum.analyse(tone(0.5, 125e3) + sigma * np.random.default_rng(seed).standard_normal(COUNT), 125e3)
            for seed in range(8)]
    assert np.mean([figures["snr_db"] for figures in runs]) == pytest.approx(expected, abs=0.3)
    assert np.mean([figures["sndr_db"] for figures in runs]) == pytest.approx(expected, abs=0.3)


def test_known_second_and_third_harmonic():
    record = tone(0.5, 61e3) + tone(0.5 * 10 ** (-50 / 20), 122e3) + tone(0.5 * 10 ** (-62 / 20), 183e3)
    record += 1e-5 * np.random.default_rng(3).standard_normal(COUNT)
    figures = spectrum.analyse(record, 61e3)
    assert figures["h2_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(-62.0, abs=0.1)
    # the harmonics are in band, so they set the SNDR
    assert figures["sndr_db"] == pytest.approx(49.7, abs=0.2)


def test_tone_between_bins_keeps_its_level():
    between = 50.5 * CLOCK / COUNT
    figures = spectrum.analyse(tone(0.5, between) + 1e-6 * np.random.default_rng(5).standard_normal(COUNT), between)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert figures["sndr_db"] > 75


def test_noise_level_is_not_off_by_the_window():
    sigma = 0.02
    runs = [spectrum.analyse(tone(0.1, 185e3) + sigma * np.random.default_rng(seed).standard_normal(COUNT), 185e3)
            for seed in range(8)]
    expected = 10 * math.log10(sigma ** 2 * 2 * spectrum.BAND / CLOCK / 0.5)
    assert np.mean([figures["noise_dbfs"] for figures in runs]) == pytest.approx(expected, abs=0.3)


def test_alias_rejection_of_a_tone_above_the_band():
    alias = tone(10 ** (-40 / 20) * 0.5, 300e3)
    assert spectrum.alias_rejection(alias, CLOCK - 300e3, 0.5) == pytest.approx(40.0, abs=0.1)


def test_bits_map_to_levels_and_reject_other_values():
    assert list(spectrum.bits_to_levels([0, 1, 1])) == [-1.0, 1.0, 1.0]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bits_to_levels([0, 2, 1])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bits_to_levels([])


def test_short_or_broken_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.ones(10), 61e3)
    broken = tone(0.5, 61e3)
    broken[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(broken, 61e3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(tone(0.5, 61e3), 700e3)


def test_worst_picks_the_lowest_in_either_order():
    first = {"a": {"sndr_db": 57.0}, "b": {"sndr_db": 55.5}}
    second = {"b": {"sndr_db": 55.5}, "a": {"sndr_db": 57.0}}
    assert spectrum.worst(first)[0] == "b"
    assert spectrum.worst(second)[0] == "b"
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({})


def test_model_record_reads_and_garbled_records_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0 0 1.0e-3 2.0e-3\n1 1 0 -2.5e-2 4.0e-2\n")
    record = spectrum.read_model_record(good)
    assert list(record["comp"]) == [0, 1]
    assert record["x2"][1] == pytest.approx(-2.5e-2)
    for name in ("model_garbled.txt", "model_short_line.txt", "model_out_of_order.txt", "model_empty.txt"):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.read_model_record(CASES / name)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_model_record(tmp_path / "missing.txt")
