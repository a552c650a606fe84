import numpy as np
import pytest

from conftest import VDD, clock_and_reset, levels_from_edges, rise_time, write_wrdata
from olesig import impulse, loop, waves

V_RT = 0.117


def impulse_record(response, baseline=0.002, forced_delay=3e-9, compared_delay=3.4e-9, start_delay=3.5e-9,
                   end_delay=3.5e-9):
    """x2 steps to baseline + V_RT * response[n] at each phi2, with the comparator strobe 0.6 ns after the clock."""
    cycles = impulse.PULSE_CYCLE + impulse.SAMPLES + 2
    time, clock, reset = clock_and_reset(cycles)
    strobe_edges = [rise_time(k) + 0.6e-9 for k in range(1, cycles + 1)]
    clkc = levels_from_edges(time, strobe_edges, [VDD] * cycles, 0.0)
    for k in range(1, cycles + 1):
        clkc[(time >= rise_time(k) + 12e-9) & (time < rise_time(k + 1) + 0.6e-9)] = 0.0
    x2 = np.full(time.shape, baseline)
    for n, value in enumerate(response, start=1):
        x2[time >= rise_time(impulse.PULSE_CYCLE + n - 1) + 14e-9] = baseline + V_RT * value
    bit = levels_from_edges(time, [rise_time(impulse.PULSE_CYCLE) + forced_delay,
                                   rise_time(impulse.PULSE_CYCLE + 1) + compared_delay], [VDD, 0.0], 0.0)
    leg = -V_RT * levels_from_edges(time, [rise_time(impulse.PULSE_CYCLE) + start_delay,
                                           rise_time(impulse.PULSE_CYCLE + 1) + end_delay], [1.0, 0.0], 0.0)
    return {"time": time, "clk": clock, "rst_n": reset, "clkc": clkc, "bit": bit, "leg": leg,
            "x2p": 0.9 + x2 / 2, "x2n": 0.9 - x2 / 2,
            "refp": np.full(time.shape, 0.9 + V_RT / 2), "refn": np.full(time.shape, 0.9 - V_RT / 2)}


def test_prototype_response_has_no_error():
    result = impulse.figures(impulse_record(loop.prototype_pulse_response(8)), VDD)
    assert result["error_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert result["x2_1_mv"] == pytest.approx(-0.15 * 117, rel=1e-6)
    assert result["baseline_mv"] == pytest.approx(2.0)
    assert result["edge_forced_ns"] == pytest.approx(3.0, abs=0.3)
    assert result["edge_comparator_ns"] == pytest.approx(3.4, abs=0.3)
    assert result["v_rt_mv"] == pytest.approx(117.0)


@pytest.mark.parametrize("start, end", [(3.5e-9, 4.25e-9), (4.25e-9, 3.5e-9)])
def test_dac_pulse_edges_on_the_legs(start, end):
    result = impulse.figures(impulse_record(loop.prototype_pulse_response(8), start_delay=start, end_delay=end), VDD)
    assert result["dac_rise_ns"] == pytest.approx(1e9 * start, abs=0.15)
    assert result["dac_fall_ns"] == pytest.approx(1e9 * end, abs=0.15)
    assert result["dac_width_error_ps"] == pytest.approx(1e12 * (end - start), abs=1.0)


def test_legs_without_a_pulse_fail():
    record = impulse_record(loop.prototype_pulse_response(8))
    record["leg"] = np.zeros_like(record["leg"])
    with pytest.raises(waves.WaveError, match="legs"):
        impulse.figures(record, VDD)


def test_missing_or_reversed_cdac_fails_the_row():
    tau = 0.62
    a1, a2_dac = loop.solve_coefficients(tau)
    for wrong in (loop.hybrid_pulse_response(8, a1, 0.0, tau),
                  loop.hybrid_pulse_response(8, a1, -a2_dac, tau),
                  loop.hybrid_pulse_response(8, a1 / 2, a2_dac, tau)):
        assert impulse.figures(impulse_record(wrong), VDD)["error_pct_fs"] > 5.0


def test_small_gain_error_passes():
    result = impulse.figures(impulse_record(1.02 * loop.prototype_pulse_response(8)), VDD)
    assert 0.5 < result["error_pct_fs"] < 2.0


def test_bit_that_never_rises_fails():
    record = impulse_record(loop.prototype_pulse_response(8))
    record["bit"] = np.zeros_like(record["bit"])
    with pytest.raises(waves.WaveError):
        impulse.figures(record, VDD)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert impulse.main([str(tmp_path)]) == 1
    write_wrdata(tmp_path / "impulse.txt", impulse_record(loop.prototype_pulse_response(8)))
    assert impulse.main([str(tmp_path)]) == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert impulse.main([str(tmp_path)]) == 1
