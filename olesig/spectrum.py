"""Spectra of a bit record: SNDR in the band, noise, harmonics and the level of one tone."""

import math
import pathlib

import numpy as np

CLOCK = 40e6
BAND = 625e3
# Hann squared: its main lobe spans 3 bins each side. A tone halfway between bins leaks -62 dBc past 4 bins and
# -78 dBc past 6, so 6 are taken.
LOBE_BINS = 6
HARMONICS = (2, 3, 4, 5)


class SpectrumError(ValueError):
    pass


def hann_squared(count):
    window = np.hanning(count + 1)[:count]
    return window * window


def check_record(bits):
    record = np.asarray(bits, dtype=float)
    if record.ndim != 1 or record.size < 256:
        raise SpectrumError(f"a record of {record.size} samples is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not a number")
    return record


def bits_to_levels(bits):
    """0/1 bits to -1/+1 levels; any other value fails."""
    record = np.asarray(bits)
    if record.size == 0 or not np.all((record == 0) | (record == 1)):
        raise SpectrumError("a bit record holds only 0 and 1")
    return 2.0 * record.astype(float) - 1.0


def power_spectrum(levels):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2 / 2 over its lobe.

    A full-scale sine (amplitude 1) therefore sums to 0.5, which is 0 dBFS.
    """
    record = check_record(levels)
    window = hann_squared(record.size)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    power = np.abs(spectrum) ** 2 / (record.size * np.sum(window * window))
    power[1:] *= 2.0
    return power


def dbfs(power):
    return 10.0 * math.log10(max(power, 1e-30) / 0.5)


def lobe(bins, center):
    low = max(0, int(round(center)) - LOBE_BINS)
    high = min(bins - 1, int(round(center)) + LOBE_BINS)
    return np.arange(low, high + 1)


def folded_bin(frequency, count, clock=CLOCK):
    """Bin of a frequency after folding it into the first Nyquist zone."""
    folded = abs(frequency - round(frequency / clock) * clock)
    return folded * count / clock


def tone_power(power, frequency, count, clock=CLOCK):
    center = folded_bin(frequency, count, clock)
    return float(np.sum(power[lobe(power.size, center)]))


def analyse(levels, tone_hz, clock=CLOCK, band=BAND):
    """SNDR, signal, noise and harmonics of a record with one tone in the band.

    Noise is everything in the band outside the DC lobe, the tone's lobe and the lobes of its harmonics, and SNDR
    takes the harmonics' lobes in as well.
    """
    record = check_record(levels)
    count = record.size
    if not 0 < tone_hz < band:
        raise SpectrumError(f"tone at {tone_hz} Hz lies outside the band")
    power = power_spectrum(record)
    band_bins = np.arange(0, int(math.floor(band * count / clock)) + 1)
    used = np.zeros(power.size, dtype=bool)
    used[lobe(power.size, 0)] = True

    signal_bins = lobe(power.size, tone_hz * count / clock)
    signal = float(np.sum(power[signal_bins]))
    used[signal_bins] = True

    # Noise and distortion: every bin of the band outside the DC and signal lobes
    other_bins = band_bins[~used[band_bins]]
    noise_and_distortion = float(np.sum(power[other_bins]))

    harmonics = {}
    for order in HARMONICS:
        bins = lobe(power.size, folded_bin(order * tone_hz, count, clock))
        bins = bins[~used[bins]]
        harmonics[order] = float(np.sum(power[bins]))
        used[bins] = True

    noise_bins = band_bins[~used[band_bins]]
    noise = float(np.sum(power[noise_bins]))
    if signal <= 0.0 or noise <= 0.0:
        raise SpectrumError("no signal or no noise in the band")
    # The lobes' bins hold noise too, so each noise sum is scaled up to the whole band
    noise *= (band_bins.size - 1) / max(noise_bins.size, 1)
    noise_and_distortion *= (band_bins.size - 1) / max(other_bins.size, 1)
    return {
        "sndr_db": 10.0 * math.log10(signal / noise_and_distortion),
        "snr_db": 10.0 * math.log10(signal / noise),
        "signal_dbfs": dbfs(signal),
        "noise_dbfs": dbfs(noise),
        "floor_dbfs": dbfs(noise / (band_bins.size - 1)),
        "h2_dbc": 10.0 * math.log10(max(harmonics[2], 1e-30) / signal),
        "h3_dbc": 10.0 * math.log10(max(harmonics[3], 1e-30) / signal),
    }


def alias_rejection(levels, tone_hz, amplitude, clock=CLOCK):
    """Input level of a tone above the band less the level of its alias in the bit record, in dB."""
    record = check_record(levels)
    if not amplitude > 0:
        raise SpectrumError(f"tone amplitude {amplitude}")
    power = power_spectrum(record)
    alias = tone_power(power, tone_hz, record.size, clock)
    return dbfs(0.5 * amplitude * amplitude) - dbfs(alias)


def spectrum_dbfs(levels, clock=CLOCK):
    """Frequencies and levels in dBFS per bin, for plots and tables."""
    power = power_spectrum(levels)
    frequency = np.arange(power.size) * clock / (2 * (power.size - 1))
    return frequency, 10.0 * np.log10(np.maximum(power, 1e-30) / 0.5)


def worst(results, key="sndr_db"):
    """The entry with the lowest figure, from a mapping of name to figures."""
    if not results:
        raise SpectrumError("no results to choose from")
    return min(results.items(), key=lambda item: item[1][key])


def read_model_record(path):
    """Columns of a model testbench record: cycle, comparator, bit, x2 and y1 sample."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 5:
            raise SpectrumError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        try:
            cycle, comp, bit = (int(field) for field in fields[:3])
            x2, y1 = float(fields[3]), float(fields[4])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: {line!r} is not a record line") from None
        if comp not in (0, 1) or bit not in (0, 1) or not (math.isfinite(x2) and math.isfinite(y1)):
            raise SpectrumError(f"{path}:{number}: {line!r} holds a value out of range")
        if cycle != number - 1:
            raise SpectrumError(f"{path}:{number}: cycle {cycle} out of order")
        rows.append((cycle, comp, bit, x2, y1))
    if not rows:
        raise SpectrumError(f"{path} is empty")
    table = np.array(rows)
    return {"cycle": table[:, 0].astype(int), "comp": table[:, 1].astype(int), "bit": table[:, 2].astype(int),
            "x2": table[:, 3], "y1": table[:, 4]}
