import numpy as np
import pytest

from olesig import loopdelay, waves

PERIOD = 25e-9
VDD = 1.8


def closed_loop_record(dac_delay, cycles=120, slope=1e6, x2_gain=0.02, seed=3, sign=-1.0):
    """Clock, reset, BIT and y1 of a loop whose R-DAC edge comes dac_delay after each rising clock edge.

    y1 ramps at slope (V/s) against the DAC's level and picks up x2_gain x2 over each cycle.
    """
    step = 0.02e-9
    time = np.arange(0.0, (cycles + 1) * PERIOD, step)
    start = 5e-9
    phase = np.mod(time - start, PERIOD)
    clk = np.where((time >= start) & (phase < PERIOD / 2), VDD, 0.0)
    rst_n = np.where(time > 2e-9, VDD, 0.0)

    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, cycles + 1)
    x2_levels = generator.uniform(-0.2, 0.2, cycles + 1)
    cycle = np.floor((time - start) / PERIOD).astype(int)
    cycle = np.clip(cycle, 0, cycles)
    since_rise = time - start - cycle * PERIOD
    dac_cycle = np.where(since_rise >= dac_delay, cycle, cycle - 1).clip(0)
    level = np.where(bits[dac_cycle] == 1, 1.0, -1.0)
    bit = np.where(bits[np.where(since_rise >= 0.5 * dac_delay, cycle, cycle - 1).clip(0)] == 1, VDD, 0.0)

    # x2 changes at each falling edge, and the resonator's share of y1 over a cycle takes x2 from before it
    fall_cycle = np.floor((time - start - PERIOD / 2) / PERIOD).astype(int).clip(0, cycles)
    x2 = x2_levels[fall_cycle]
    rate = sign * slope * level - x2_gain * x2_levels[(fall_cycle - 1).clip(0)] / PERIOD
    y1 = np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    return {"time": time, "clk": clk, "rst_n": rst_n, "bit": bit,
            "y1p": 0.9 + y1 / 2, "y1n": 0.9 - y1 / 2, "x2p": 0.9 + x2 / 2, "x2n": 0.9 - x2 / 2}


@pytest.mark.parametrize("dac_delay", [4.2e-9, 2.1e-9])
def test_known_delay_is_found(dac_delay):
    delay, residual, cycles = loopdelay.split_fit(closed_loop_record(dac_delay), VDD, 0.0)
    assert delay == pytest.approx(dac_delay, abs=0.05e-9)
    assert residual < 1e-4
    assert cycles >= 80


def test_late_sampling_shortens_the_delay_that_the_sc_stage_sees():
    delay, _, _ = loopdelay.split_fit(closed_loop_record(4.7e-9), VDD, 0.5e-9)
    assert delay == pytest.approx(4.2e-9, abs=0.05e-9)


def test_y1_that_follows_the_bit_is_refused():
    with pytest.raises(waves.WaveError, match="not a closed loop"):
        loopdelay.split_fit(closed_loop_record(4.2e-9, sign=1.0), VDD, 0.0)


def test_short_record_and_stuck_bit_are_refused():
    with pytest.raises(waves.WaveError):
        loopdelay.split_fit(closed_loop_record(4.2e-9, cycles=60), VDD, 0.0)
    record = closed_loop_record(4.2e-9)
    record["bit"] = np.full(record["time"].shape, VDD)
    with pytest.raises(waves.WaveError):
        loopdelay.split_fit(record, VDD, 0.0)


def test_garbled_and_missing_records_fail(tmp_path):
    assert loopdelay.main(["tests/cases/wrdata_garbled.txt", "1.8"]) == 1
    assert loopdelay.main([str(tmp_path / "none.txt"), "1.8"]) == 1
