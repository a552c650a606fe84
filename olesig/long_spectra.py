"""Long transistor spectra, and the model's spread over start phases at the same input and length."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from olesig import conversion, model, spectrum, waves

WINDOW_START = conversion.WINDOW_START
RECORD_BITS = 2048
PHASES = 16
TRIM_CODE = 3
COLUMNS = ("clk", "rst_n", "dout", "vin")

# The drive's amplitude at the modulator's pins is checked, so a tone that did not reach the input fails the record.
# The 100 Ohm drivers against the 125 kOhm input resistors take under 0.1 %.
AMPLITUDE_TOLERANCE = 0.02

IN_BAND = ("sndr_db", "snr_db", "floor_dbfs", "h2_dbc", "h3_dbc")
LOBE_BINS = 2


class RecordError(ValueError):
    pass


def tone_amplitude(time, value, tone_hz, start, stop):
    """Amplitude of a tone in a waveform between two instants, by a least-squares fit of sine, cosine and DC."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise RecordError("too few time points to fit the input tone")
    phase = 2 * math.pi * tone_hz * time[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, value[keep], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def lobe(bins, center):
    low = max(0, int(round(center)) - LOBE_BINS)
    return np.arange(low, min(bins - 1, int(round(center)) + LOBE_BINS) + 1)


def record_figures(levels, tone_hz, level):
    """Figures of one short record: SNDR, floor and harmonics for a tone in the band, rejection for one above it.

    A 2,048-bit record has only 32 bins in the band, so the harmonic lobes of the model bench's analysis would cover
    all of it. The tones here are coherent, so a lobe of 2 bins each side holds all of a tone's power under the
    Hann-squared window, and only the second and third harmonics are taken out of the noise.
    """
    power = spectrum.power_spectrum(levels)
    count = levels.size
    band_bins = np.arange(1, int(math.floor(spectrum.BAND * count / spectrum.CLOCK)) + 1)
    used = np.zeros(power.size, dtype=bool)
    used[lobe(power.size, 0)] = True
    tone_bins = lobe(power.size, spectrum.folded_bin(tone_hz, count))
    tone = float(np.sum(power[tone_bins]))
    used[tone_bins] = True
    if tone_hz >= spectrum.BAND:
        noise_bins = band_bins[~used[band_bins]]
        return {"alias_rejection_db": spectrum.dbfs(0.5 * level * level) - spectrum.dbfs(tone),
                "floor_dbfs": spectrum.dbfs(float(np.mean(power[noise_bins])))}
    distortion_bins = band_bins[~used[band_bins]]
    harmonics = {}
    for order in (2, 3):
        bins = lobe(power.size, spectrum.folded_bin(order * tone_hz, count))
        bins = bins[~used[bins]]
        harmonics[order] = float(np.sum(power[bins]))
        used[bins] = True
    noise_bins = band_bins[~used[band_bins]]
    if noise_bins.size < 4 or tone <= 0:
        raise RecordError("too few bins in the band outside the tone and its harmonics")
    floor = float(np.mean(power[noise_bins]))
    return {
        "sndr_db": 10 * math.log10(tone / float(np.sum(power[distortion_bins]))),
        "snr_db": 10 * math.log10(tone / (floor * distortion_bins.size)),
        "floor_dbfs": spectrum.dbfs(floor),
        "h2_dbc": 10 * math.log10(max(harmonics[2], 1e-30) / tone),
        "h3_dbc": 10 * math.log10(max(harmonics[3], 1e-30) / tone),
    }


def transistor_figures(data, vdd, tone_hz, level):
    bits, instants = waves.bits_on_falling_edges(data, "clk", "rst_n", "dout", vdd, WINDOW_START, RECORD_BITS)
    amplitude = tone_amplitude(data["time"], data["vin"], tone_hz, instants[0], instants[-1])
    if abs(amplitude - level) > AMPLITUDE_TOLERANCE * level:
        raise RecordError(f"the input tone reads {amplitude:.4g} V at the pins, expected {level:.4g} V")
    figures = record_figures(spectrum.bits_to_levels(bits), tone_hz, level)
    figures["input_amplitude_v"] = amplitude
    figures["ones"] = int(bits.sum())
    return figures, bits


def post(argv=None):
    parser = argparse.ArgumentParser(description="figures of a long transistor record")
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = waves.environment_number("SIGNOFF_VDD")
        tone_hz = waves.environment_number("SIGNOFF_TONE_HZ")
        level = waves.environment_number("SIGNOFF_TONE_LEVEL")
        data = waves.read_wrdata(folder / "spectrum.txt", COLUMNS)
        figures, bits = transistor_figures(data, vdd, tone_hz, level)
    except (waves.WaveError, RecordError, spectrum.SpectrumError) as error:
        print(f"spectrum.txt: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_printed(path, prefix=""):
    """name = number lines of a run log, those starting with prefix, without it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).startswith(prefix):
            try:
                values[match.group(1)[len(prefix):]] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {line!r} is not a number") from None
    if not values:
        raise RecordError(f"{path}: no '{prefix}...' figures")
    return values


def model_spread(parameters, folder, tone_hz, level, phases=PHASES):
    """Figures of the model over start phases (tone phase and wander seed), at the record's input and length."""
    folder = pathlib.Path(folder).resolve()
    runs = []
    for index in range(phases):
        # ngspice's devices are silent in a transient, so the model leaves out its noise here too
        stimulus = {"tone_amplitude": level, "tone_hz": tone_hz, "tone_phase": 2 * math.pi * index / phases,
                    "seed": index + 1, "trim_code": TRIM_CODE, "ct_noise": 0.0, "ktc_noise": 0}
        record = model.run_model({**parameters, **stimulus}, folder, f"phase{index}", WINDOW_START + RECORD_BITS)
        bits = record["comp"][WINDOW_START:WINDOW_START + RECORD_BITS]
        runs.append(record_figures(spectrum.bits_to_levels(bits), tone_hz, level))
    return {name: (min(run[name] for run in runs), max(run[name] for run in runs)) for name in runs[0]}


def compare(argv=None):
    parser = argparse.ArgumentParser(description="transistor records against the model's spread")
    parser.add_argument("--model-log", type=pathlib.Path, required=True,
                        help="command.log of the model bench at the records' corner")
    parser.add_argument("--record", type=pathlib.Path, action="append", required=True,
                        help="run folder of a transistor record (its post.log and deck)")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_printed(args.model_log, "parameter_")
        lines = ["| Record | Figure | Transistors | Model, lowest | Model, highest | Inside |", "|---|---|---|---|---|---|"]
        for folder in args.record:
            deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
            tone = re.search(r"^\.param tone_hz=(\S+)", deck, re.M)
            level = re.search(r"^\.param tone_level=(\S+)", deck, re.M)
            if not (tone and level):
                raise RecordError(f"{folder}: the deck names no tone")
            tone_hz, level = float(tone.group(1)), float(level.group(1))
            measured = read_printed(folder / "post.log")
            spread = model_spread(parameters, args.out, tone_hz, level)
            for name, (low, high) in spread.items():
                if name not in measured:
                    raise RecordError(f"{folder}: post.log has no {name}")
                inside = "yes" if low <= measured[name] <= high else "no"
                lines.append(f"| {tone_hz / 1e3:.2f} kHz, {20 * math.log10(level):.1f} dBFS | {name} | "
                             f"{measured[name]:.4g} | {low:.4g} | {high:.4g} | {inside} |")
    except (RecordError, model.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"long spectra: {error}", file=sys.stderr)
        return 1
    (args.out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "compare":
        sys.exit(compare(sys.argv[2:]))
    sys.exit(post(sys.argv[1:]))
