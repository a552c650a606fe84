"""Figures of the conversion bench: mean of 200 output bits, DAC edge timing and the swings of y1 and x2."""

import sys

import numpy as np

from olesig import waves

# The sequencer closes the loop at the 64th rising edge after reset, so the first loop bit is read in cycle 65.
# The window skips 15 more cycles for the hand-over from the held state.
LOOP_CLOSED_CYCLE = 64
WINDOW_START = 80
WINDOW_BITS = 200

COLUMNS = ("clk", "rst_n", "dout", "bit", "y1p", "y1n", "x2p", "x2n")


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
    return result


def main(argv=None):
    return waves.post_main(argv, __doc__, "conversion.txt", COLUMNS,
                           lambda data, vdd: figures(data, waves.environment_number("SIGNOFF_VIN"), vdd))


if __name__ == "__main__":
    sys.exit(main())
