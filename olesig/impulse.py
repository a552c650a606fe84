"""Figures of the impulse bench: x2 after a single forced DAC cycle against the DT prototype's pulse response."""

import sys

import numpy as np

from olesig import loop, waves

# The sequencer holds for 64 cycles after reset and forces the DAC bit in cycle 64, so the comparator instants of
# cycles 65 to 72 carry the response and cycle 64's instant carries the baseline.
PULSE_CYCLE = 64
SAMPLES = 8

COLUMNS = ("clk", "rst_n", "clkc", "bit", "x2p", "x2n", "refp", "refn", "leg")


def figures(data, vdd, pulse_response=None):
    """Worst sample error in % of the reduced reference, which is the prototype's full scale in this test."""
    if pulse_response is None:
        pulse_response = loop.prototype_pulse_response(SAMPLES)
    time = data["time"]
    rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
    strobes = waves.crossings(time, data["clkc"], vdd / 2, +1)
    if rises.size < PULSE_CYCLE + SAMPLES:
        raise waves.WaveError(f"only {rises.size} cycles simulated")

    # Comparator instant of each cycle: the first CLKC rise after that cycle's clock edge
    instants = []
    for cycle in range(PULSE_CYCLE, PULSE_CYCLE + SAMPLES + 1):
        later = strobes[strobes > rises[cycle - 1]]
        if later.size == 0 or later[0] > rises[cycle - 1] + 12.5e-9:
            raise waves.WaveError(f"no comparator strobe in cycle {cycle}")
        instants.append(later[0])
    x2 = waves.sample(time, data["x2p"] - data["x2n"], instants)
    v_rt = float(np.mean(waves.sample(time, data["refp"] - data["refn"], instants)))
    if v_rt <= 0:
        raise waves.WaveError(f"reduced reference {v_rt} V must be positive")
    baseline = x2[0]
    response = x2[1:] - baseline
    expected = v_rt * np.asarray(pulse_response[:SAMPLES])
    errors = 100.0 * (response - expected) / v_rt
    result = {"error_pct_fs": float(np.max(np.abs(errors))), "baseline_mv": 1e3 * float(baseline),
              "v_rt_mv": 1e3 * v_rt}
    for index, value in enumerate(response, start=1):
        result[f"x2_{index}_mv"] = 1e3 * float(value)

    # DAC edges: the forced 1 rises in the pulse cycle, the comparator's 0 takes over one cycle later
    bit_rises = waves.crossings(time, data["bit"], vdd / 2, +1)
    bit_falls = waves.crossings(time, data["bit"], vdd / 2, -1)
    pulse_edge = rises[PULSE_CYCLE - 1]
    next_edge = rises[PULSE_CYCLE]
    forced = bit_rises[(bit_rises > pulse_edge) & (bit_rises < next_edge)]
    compared = bit_falls[(bit_falls > next_edge) & (bit_falls < rises[PULSE_CYCLE + 1])]
    if forced.size != 1 or compared.size != 1:
        raise waves.WaveError("the DAC bit does not rise in the pulse cycle and fall in the next")
    result["edge_forced_ns"] = 1e9 * float(forced[0] - pulse_edge)
    result["edge_comparator_ns"] = 1e9 * float(compared[0] - next_edge)

    # The pulse on the DAC itself: the legs leave VTP and VTN and come back, read at half of V_RT
    leg = np.abs(data["leg"])
    starts = waves.crossings(time, leg, v_rt / 2, +1)
    ends = waves.crossings(time, leg, v_rt / 2, -1)
    starts = starts[(starts > rises[0]) & (starts < rises[PULSE_CYCLE + 1])]
    ends = ends[(ends > rises[0]) & (ends < rises[PULSE_CYCLE + 1])]
    if starts.size != 1 or ends.size != 1 or not pulse_edge < starts[0] < next_edge < ends[0]:
        raise waves.WaveError("the legs do not carry one pulse from the pulse cycle into the next")
    result["dac_rise_ns"] = 1e9 * float(starts[0] - pulse_edge)
    result["dac_fall_ns"] = 1e9 * float(ends[0] - next_edge)
    result["dac_width_error_ps"] = 1e12 * float((ends[0] - starts[0]) - (next_edge - pulse_edge))
    return result


def main(argv=None):
    return waves.post_main(argv, __doc__, "impulse.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
