"""Figures of the rdac_skew bench: the R-DAC's skew between its two directions, as charge, and its edge wander.

Each window holds as many ones as zeros, so y1 comes back to the same value over it unless a 0-to-1 change of
the bit moves a different charge from a 1-to-0 change. The 1010 window has three more pairs of changes than the
1100 window, and the difference of the two, divided by the DAC's own slope of y1, gives the skew in seconds.
"""

import sys

import numpy as np

from olesig import loop, waves

PERIOD = loop.PERIOD
COLUMNS = ("clk", "bit", "y1", "leg")

# Cycle plan of the deck
RESET_CYCLES = 2
ZERO_CYCLES = 2
FIRST_PATTERN = RESET_CYCLES + ZERO_CYCLES
SEGMENTS = ((1, 1, 0, 0) * 4, (1,), (1, 0) * 7, (0,))

# Windows as (first, last) cycles. Both ends sit on a bit that has held for a whole cycle, since y1 still
# carries the DAC line's settling tail 8 ns after a change. The lone 1 ahead of 1010 keeps that window's ones
# and zeros equal. Both windows are 16 cycles long, so the drift from unequal slopes for a 1 and a 0 cancels.
WINDOWS = ((FIRST_PATTERN - 1, FIRST_PATTERN + 15), (FIRST_PATTERN + 15, FIRST_PATTERN + 31))

# y1 is read just before the SC stage opens its sampling switch on the falling clock edge
SAMPLE_LEAD = 0.3e-9


def forced_bits():
    """The bit of every cycle of the deck, 0 through the reset and the zero cycles."""
    bits = [0] * FIRST_PATTERN
    for segment in SEGMENTS:
        bits += list(segment)
    return np.array(bits)


CYCLES = forced_bits().size


def changes(bits):
    """Number of 0-to-1 changes inside a window of bits, counting the one into its first bit."""
    return int(np.sum((bits[1:] == 1) & (bits[:-1] == 0)))


def cycle_edges(data, vdd):
    time = data["time"]
    rises = waves.crossings(time, data["clk"], vdd / 2, +1)
    falls = waves.crossings(time, data["clk"], vdd / 2, -1)
    if rises.size < CYCLES:
        raise waves.WaveError(f"only {rises.size} clock cycles simulated, the bench needs {CYCLES}")
    rises = rises[:CYCLES]
    after = np.searchsorted(falls, rises)
    if after[-1] >= falls.size:
        raise waves.WaveError(f"the clock does not fall in cycle {CYCLES - 1}")
    falls = falls[after]
    if np.any(falls - rises > 0.75 * PERIOD) or np.any(np.diff(rises) > 1.25 * PERIOD):
        raise waves.WaveError("the clock is not a steady 40 MHz square wave")
    return rises, falls


def figures(data, vdd):
    time = data["time"]
    bits = forced_bits()
    rises, falls = cycle_edges(data, vdd)

    # The bit on the DAC must be the forced one in every cycle
    levels = waves.sample(time, data["bit"], falls)
    if np.min(np.abs(levels - vdd / 2)) < 0.25 * vdd:
        raise waves.WaveError("BIT is near mid-rail when read")
    wrong = np.nonzero((levels > vdd / 2).astype(int) != bits)[0]
    if wrong.size:
        raise waves.WaveError(f"BIT differs from the forced pattern in cycle {wrong[0]}")

    y1 = waves.sample(time, data["y1"], falls - SAMPLE_LEAD)

    # The DAC's own slope of y1 over every cycle whose bit stays for the next one as well
    slopes = {0: [], 1: []}
    for cycle in range(FIRST_PATTERN, CYCLES - 1):
        if bits[cycle] == bits[cycle + 1]:
            slopes[bits[cycle]].append((y1[cycle + 1] - y1[cycle]) / (falls[cycle + 1] - falls[cycle]))
    if not slopes[0] or not slopes[1]:
        raise waves.WaveError("no cycle pair with a steady bit to take the slope from")
    slope_one, slope_zero = float(np.mean(slopes[1])), float(np.mean(slopes[0]))
    swing = slope_one - slope_zero
    if np.sign(np.min(slopes[1])) != np.sign(np.max(slopes[1])) or \
            np.sign(np.min(slopes[0])) != np.sign(np.max(slopes[0])) or np.sign(slope_one) == np.sign(slope_zero):
        raise waves.WaveError("y1 does not ramp one way for a 1 and the other way for a 0")

    # Each window runs from the falling edge of its first cycle to that of its last
    deltas, pairs = [], []
    for first, last in WINDOWS:
        if bits[first] != bits[last] or bits[first - 1] != bits[first] or bits[last - 1] != bits[last]:
            raise waves.WaveError("a window does not start and end on the same held bit")
        if 2 * np.sum(bits[first:last]) != last - first:
            raise waves.WaveError("a window does not hold as many ones as zeros")
        deltas.append(y1[last] - y1[first])
        pairs.append(changes(bits[first:last + 1]))
    if len({last - first for first, last in WINDOWS}) != 1:
        raise waves.WaveError("the windows differ in length")
    skew = (deltas[0] - deltas[1]) / ((pairs[1] - pairs[0]) * swing)

    # DAC edge: the differential leg voltage crosses zero, once at every change of the bit
    start = rises[FIRST_PATTERN - 1]
    ups_expected = [c for c in range(FIRST_PATTERN, CYCLES) if bits[c] == 1 and bits[c - 1] == 0]
    downs_expected = [c for c in range(FIRST_PATTERN, CYCLES) if bits[c] == 0 and bits[c - 1] == 1]
    delays = {}
    for name, expected in (("up", ups_expected), ("down", downs_expected)):
        found = {}
        for direction in (+1, -1):
            edges = waves.crossings(time, data["leg"], 0.0, direction)
            edges = edges[edges > start]
            cycle = np.searchsorted(rises, edges) - 1
            found[direction] = (edges, cycle)
        for direction in (+1, -1):
            edges, cycle = found[direction]
            if edges.size == len(expected) and np.array_equal(cycle, expected):
                delays[name] = edges - rises[cycle]
                break
        else:
            raise waves.WaveError(f"the legs do not cross once at every {name} change of the bit")
    if np.any(delays["up"] > PERIOD / 2) or np.any(delays["down"] > PERIOD / 2):
        raise waves.WaveError("a DAC edge comes later than half a period after the clock")
    spread = np.concatenate([delays["up"] - np.mean(delays["up"]), delays["down"] - np.mean(delays["down"])])

    return {
        "skew_ps": 1e12 * skew,
        "wander_ps": 1e12 * float(np.sqrt(np.mean(spread ** 2))),
        "edge_up_ns": 1e9 * float(np.mean(delays["up"])),
        "edge_down_ns": 1e9 * float(np.mean(delays["down"])),
        "edge_skew_ps": 1e12 * float(np.mean(delays["up"]) - np.mean(delays["down"])),
        "window_1100_mv": 1e3 * deltas[0],
        "window_1010_mv": 1e3 * deltas[1],
        "slope_mv_per_ns": 1e-6 * swing,
    }


def main(argv=None):
    return waves.post_main(argv, __doc__, "rdac_skew.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
