"""Loop delay of a closed-loop conversion record, as the SC stage sees it.

Between two samples of y1 the R-DAC gives part of the old bit and part of the new one. A least-squares fit of each
cycle's step of y1 to the two bits, x2 (the resonator's charge) and a constant returns that split, and the split
gives the delay of the effective DAC edge after the rising clock edge.
"""

import argparse
import sys

import numpy as np

from olesig import loop, waves

PERIOD = loop.PERIOD
COLUMNS = ("clk", "rst_n", "bit", "y1p", "y1n", "x2p", "x2n")

# The loop closes at the 32nd clock edge; the fit starts two cycles later
FIRST_CYCLE = 34
MINIMUM_CYCLES = 40

# BIT is read this long before a falling edge, and x2 this long before it, where both hold still
BIT_LEAD = 0.3e-9
X2_LEAD = 0.5e-9


def split_fit(data, vdd, sample_lag, first=FIRST_CYCLE):
    """Fit each step of y1 between two samples; return the delay in s, the rms residual in V and the cycle count.

    y1 is read sample_lag after each falling clock edge, where the SC stage opens its sampling switch.
    """
    time = data["time"]
    rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
    if rises.size <= first:
        raise waves.WaveError(f"only {rises.size} clock cycles after reset, the fit starts at cycle {first}")
    falls = waves.crossings(time, data["clk"], vdd / 2, -1)
    falls = falls[falls > rises[first]]
    y1 = data["y1p"] - data["y1n"]
    x2 = data["x2p"] - data["x2n"]

    rows, steps = [], []
    for start, stop in zip(falls[:-1], falls[1:]):
        inside = rises[(rises > start) & (rises < stop)]
        if inside.size != 1 or stop + sample_lag > time[-1]:
            continue
        levels = waves.sample(time, data["bit"], [start - BIT_LEAD, stop - BIT_LEAD])
        if np.min(np.abs(levels - vdd / 2)) < 0.25 * vdd:
            raise waves.WaveError("BIT is near mid-rail when read")
        old, new = np.where(levels > vdd / 2, 1.0, -1.0)
        ends = waves.sample(time, y1, [start + sample_lag, stop + sample_lag])
        rows.append([old, new, waves.sample(time, x2, [start - X2_LEAD])[0], 1.0])
        steps.append(ends[1] - ends[0])
    if len(steps) < MINIMUM_CYCLES:
        raise waves.WaveError(f"{len(steps)} whole cycles to fit, at least {MINIMUM_CYCLES} needed")

    matrix, steps = np.array(rows), np.array(steps)
    if np.linalg.matrix_rank(matrix[:, :2]) < 2:
        raise waves.WaveError("the bit never changes, so the split can't be fitted")
    coefficients, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    old_share, new_share = coefficients[:2]
    per_bit = old_share + new_share
    if not per_bit < 0:
        raise waves.WaveError("y1 does not step against the bit, so this is not a closed loop")
    residual = float(np.sqrt(np.mean((steps - matrix @ coefficients) ** 2)))
    tau = old_share / per_bit
    if not 0.5 <= tau < 1.0:
        raise waves.WaveError(f"the split {tau:.3f} puts the DAC edge outside the first half period")
    return (tau - 0.5) * PERIOD, residual, len(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata record of a conversion run")
    parser.add_argument("vdd", type=float, help="supply of the run, V")
    parser.add_argument("--sample-lag", type=float, default=0.0,
                        help="sampling instant (PHI1E falling) after the falling clock edge, ns")
    args = parser.parse_args(argv)
    try:
        data = waves.read_wrdata(args.record, COLUMNS)
        delay, residual, cycles = split_fit(data, args.vdd, args.sample_lag * 1e-9)
    except (waves.WaveError, OSError) as error:
        print(f"loopdelay: {error}", file=sys.stderr)
        return 1
    print(f"loop_delay_ns = {delay * 1e9:.4f}")
    print(f"residual_mv = {residual * 1e3:.4f}")
    print(f"cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
