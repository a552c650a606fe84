import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

VDD = 1.8
PERIOD = 25e-9
FIRST_RISE = 5e-9
RESET = 20e-9
EDGE = 50e-12


def write_wrdata(path, columns):
    """A file in wrdata's single-scale layout from a dict of equal-length arrays; the first entry is time."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_and_reset(cycles, step=0.25e-9):
    """Time axis, a 40 MHz clock with its first rise at 5 ns and a reset released at 20 ns."""
    time = np.arange(0.0, FIRST_RISE + (cycles + 1.5) * PERIOD, step)
    phase = np.mod(time - FIRST_RISE, PERIOD)
    clock = np.where((time >= FIRST_RISE) & (phase < PERIOD / 2), VDD, 0.0)
    reset = np.where(time > RESET, VDD, 0.0)
    return time, clock, reset


def rise_time(cycle):
    """The k-th clock rise after reset (k = 1 at 30 ns)."""
    return FIRST_RISE + cycle * PERIOD


def levels_from_edges(time, edges, values, initial):
    """A logic waveform that takes values[i] from edges[i] on."""
    out = np.full(time.shape, initial, dtype=float)
    for edge, value in zip(edges, values):
        out[time >= edge] = value
    return out
