"""Waveform files written by ngspice's wrdata, and the edge and sample arithmetic of the benches."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: one time column, then one per vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: too short")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    for name in required:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no vector {name}")
    waves["time"] = time
    return waves


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise WaveError("direction must be +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("sample instant outside the simulated time")
    return np.interp(instants, time, value)


def clock_edges(waves, clock, reset, vdd):
    """Rising and falling clock edges after the reset is released."""
    time = waves["time"]
    released = crossings(time, waves[reset], vdd / 2, +1)
    if released.size == 0:
        raise WaveError("reset is never released")
    rises = crossings(time, waves[clock], vdd / 2, +1)
    falls = crossings(time, waves[clock], vdd / 2, -1)
    rises = rises[rises > released[0]]
    falls = falls[falls > released[0]]
    if rises.size == 0:
        raise WaveError("no clock edge after reset")
    falls = falls[falls > rises[0]]
    return rises, falls


def bits_on_falling_edges(waves, clock, reset, output, vdd, first, count):
    """Output bits read on the falling edges of cycles first .. first + count - 1 after reset.

    Cycle k starts at the k-th rising edge after reset (k = 1 is the first).
    """
    rises, falls = clock_edges(waves, clock, reset, vdd)
    if first < 1 or count < 1:
        raise WaveError("the window starts at cycle 1 or later and holds at least one bit")
    if falls.size < first + count - 1:
        raise WaveError(f"only {falls.size} cycles simulated, the window needs {first + count - 1}")
    instants = falls[first - 1:first - 1 + count]
    levels = sample(waves["time"], waves[output], instants)
    margin = np.abs(levels - vdd / 2)
    if np.min(margin) < 0.25 * vdd:
        raise WaveError(f"{output} is near mid-rail when read ({np.min(margin):.3g} V from it)")
    return (levels > vdd / 2).astype(int), instants


def density_error_pct(bits, vin):
    """Mean of the bits as +-1 minus the input as a fraction of full scale, in % of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise WaveError("bits must be 0 or 1")
    if not -1.0 <= vin <= 1.0 or math.isnan(vin):
        raise WaveError(f"input {vin} lies outside full scale")
    return 100.0 * (float(np.mean(2 * bits - 1)) - vin)


def edge_delays(waves, clock, reset, signal, vdd, first=1):
    """Delay of each edge of signal after the latest clock rise, for edges from cycle first on."""
    rises, _ = clock_edges(waves, clock, reset, vdd)
    time = waves["time"]
    start = rises[first - 1] if first >= 1 else rises[0]
    delays = {}
    for name, direction in (("rise", +1), ("fall", -1)):
        edges = crossings(time, waves[signal], vdd / 2, direction)
        edges = edges[edges > start]
        before = np.searchsorted(rises, edges) - 1
        delays[name] = edges - rises[before]
    return delays


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise WaveError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{name} = {text!r} is not a number") from None


def post_main(argv, description, file_name, columns, compute):
    """Entry of a bench's post script: read the run's waveform file, compute, print name = number lines.

    compute(data, vdd) returns the figures. Any failure is printed and gives exit status 1.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = environment_number("SIGNOFF_VDD")
        result = compute(read_wrdata(folder / file_name, columns), vdd)
    except WaveError as error:
        print(f"{file_name}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
