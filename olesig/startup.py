"""Figures of the start-up bench: when both integrators' output common modes have settled after a supply ramp."""

import sys

import numpy as np

from olesig import waves

# Sampled once a cycle, 1 ns before the clock rises, when both stages hold still
SAMPLE_LEAD = 1e-9
BAND = 10e-3
FINAL_SAMPLES = 20
DRIFT_SAMPLES = 10

COLUMNS = ("clk", "vcm", "y1p", "y1n", "x2p", "x2n")


def settling_time(instants, values, band=BAND):
    """Time of the first sample from which every later sample lies within band of the final value."""
    values = np.asarray(values)
    if values.size < FINAL_SAMPLES + 1:
        raise waves.WaveError(f"only {values.size} cycle samples")
    final = float(np.mean(values[-FINAL_SAMPLES:]))
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size and outside[-1] >= values.size - FINAL_SAMPLES:
        raise waves.WaveError("still moving at the end of the run")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(instants[first]), final


def drift(values):
    """Mean of the last DRIFT_SAMPLES samples minus the mean of the ones before them, which shows a slow tail that
    the settling band misses when the run is short."""
    values = np.asarray(values)
    if values.size < 2 * DRIFT_SAMPLES:
        raise waves.WaveError(f"only {values.size} cycle samples")
    return float(np.mean(values[-DRIFT_SAMPLES:]) - np.mean(values[-2 * DRIFT_SAMPLES:-DRIFT_SAMPLES]))


def figures(data, vdd):
    time = data["time"]
    rises = waves.crossings(time, data["clk"], vdd / 2, +1)
    if rises.size == 0:
        raise waves.WaveError("the clock never runs")
    instants = rises - SAMPLE_LEAD
    instants = instants[instants > time[0]]
    ct = waves.sample(time, (data["y1p"] + data["y1n"]) / 2, instants)
    sc = waves.sample(time, (data["x2p"] + data["x2n"]) / 2, instants)
    vcm = float(waves.sample(time, data["vcm"], instants[-1:])[0])
    ct_time, ct_final = settling_time(instants, ct)
    sc_time, sc_final = settling_time(instants, sc)
    drifts = [drift(ct), drift(sc)]
    return {"time_us": 1e6 * max(ct_time, sc_time), "ct_time_us": 1e6 * ct_time, "sc_time_us": 1e6 * sc_time,
            "ct_cm_offset_mv": 1e3 * (ct_final - vcm), "sc_cm_offset_mv": 1e3 * (sc_final - vcm),
            "final_drift_mv": 1e3 * max(drifts, key=abs)}


def main(argv=None):
    return waves.post_main(argv, __doc__, "startup.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
