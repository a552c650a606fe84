"""Figures of the conversion bench: mean of 200 output bits, DAC edge timing and the swings of y1 and x2."""

import sys

import numpy as np

from olesig import waves

# The sequencer closes the loop at the 32nd rising edge after reset, so the first loop bit is read in cycle 33.
# The window skips 15 more cycles for the hand-over from the held state.
LOOP_CLOSED_CYCLE = 32
WINDOW_START = 48
WINDOW_BITS = 200

# A decision is wrong where x2 stood clearly on one side 1 ns before the clock rose and the bit that the cycle
# drives shows the other side. x2 holds still then, and 10 mV is far above the comparator's offset and kickback.
DECISION_LEAD = 1e-9
DECISION_BAND = 10e-3

COLUMNS = ("clk", "rst_n", "dout", "bit", "y1p", "y1n", "x2p", "x2n")


def wrong_decisions(data, vdd, first, count):
    """Cycles first .. first + count - 1 whose bit disagrees with the sign of x2 at their clock rise."""
    rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
    if rises.size < first + count:
        raise waves.WaveError(f"only {rises.size} clock rises, the check needs {first + count}")
    cycles = np.arange(first, first + count)
    time = data["time"]
    x2 = waves.sample(time, data["x2p"] - data["x2n"], rises[cycles - 1] - DECISION_LEAD)
    bit = waves.sample(time, data["bit"], rises[cycles] - DECISION_LEAD) > vdd / 2
    clear = np.abs(x2) > DECISION_BAND
    return int(np.sum(clear & ((x2 > 0) != bit)))


def figures(data, vin, vdd):
    bits, instants = waves.bits_on_falling_edges(data, "clk", "rst_n", "dout", vdd,
                                                 WINDOW_START, WINDOW_BITS)
    result = {"error_pct_fs": waves.density_error_pct(bits, vin), "ones": int(bits.sum())}

    delays = waves.edge_delays(data, "clk", "rst_n", "bit", vdd, first=LOOP_CLOSED_CYCLE + 1)
    edges = np.concatenate([delays["rise"], delays["fall"]])
    if edges.size == 0:
        raise waves.WaveError("the DAC bit never changes in closed loop")
    result["dac_edge_min_ns"] = 1e9 * float(edges.min())
    result["dac_edge_max_ns"] = 1e9 * float(edges.max())
    result["dac_rise_fall_ns"] = 1e9 * (float(np.mean(delays["rise"])) - float(np.mean(delays["fall"])))

    time = data["time"]
    window = (time >= instants[0]) & (time <= instants[-1])
    y1 = data["y1p"][window] - data["y1n"][window]
    x2 = data["x2p"][window] - data["x2n"][window]
    result["peak_y1_v"] = float(np.max(np.abs(y1)))
    result["peak_x2_v"] = float(np.max(np.abs(x2)))
    result["wrong_decisions"] = wrong_decisions(data, vdd, WINDOW_START, WINDOW_BITS)
    return result


def main(argv=None):
    return waves.post_main(argv, __doc__, "conversion.txt", COLUMNS,
                           lambda data, vdd: figures(data, waves.environment_number("SIGNOFF_VIN"), vdd))


if __name__ == "__main__":
    sys.exit(main())
