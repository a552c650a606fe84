import numpy as np
import pytest

from conftest import VDD, write_wrdata
from olesig import startup, waves


def ramp_record(ct_tau, sc_tau, stop=6e-6, glitch=0.05):
    """Both common modes rise exponentially from 1 us, with a switching glitch in each clock high phase."""
    time = np.arange(0.0, stop, 0.1e-9)
    phase = np.mod(time - 1.1e-6, 25e-9)
    clock = np.where((time >= 1.1e-6) & (phase < 12.5e-9), VDD, 0.0)
    glitches = np.where((time >= 1.1e-6) & (phase < 2e-9), glitch, 0.0)
    settle = lambda tau: np.where(time < 1e-6, 0.0, 0.9 * (1 - np.exp(-(time - 1e-6) / tau)))
    ct, sc = settle(ct_tau), settle(sc_tau)
    return {"time": time, "clk": clock, "vcm": np.full(time.shape, 0.9),
            "y1p": ct + glitches, "y1n": ct, "x2p": sc + glitches, "x2n": sc}


def test_known_settling_time():
    expected = 1e-6 + 0.5e-6 * np.log(0.9 / 0.01)
    result = startup.figures(ramp_record(0.5e-6, 0.2e-6), VDD)
    assert result["ct_time_us"] == pytest.approx(expected * 1e6, abs=0.03)
    assert result["time_us"] == pytest.approx(result["ct_time_us"])
    assert result["sc_time_us"] < result["ct_time_us"]
    assert result["ct_cm_offset_mv"] == pytest.approx(0.0, abs=1.0)


def test_the_slower_loop_decides_in_either_order():
    one = startup.figures(ramp_record(0.5e-6, 0.2e-6), VDD)["time_us"]
    other = startup.figures(ramp_record(0.2e-6, 0.5e-6), VDD)["time_us"]
    assert one == pytest.approx(other, abs=0.03)


def test_offset_from_vcm_is_reported_not_counted():
    record = ramp_record(0.3e-6, 0.3e-6)
    record["y1p"] = record["y1p"] - 0.015
    record["y1n"] = record["y1n"] - 0.015
    result = startup.figures(record, VDD)
    assert result["ct_cm_offset_mv"] == pytest.approx(-15.0, abs=1.0)
    assert result["time_us"] < 3.0


def test_still_moving_fails():
    with pytest.raises(waves.WaveError):
        startup.figures(ramp_record(3e-6, 0.2e-6), VDD)


def test_main_needs_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert startup.main([str(tmp_path)]) == 1
    write_wrdata(tmp_path / "startup.txt", ramp_record(0.3e-6, 0.3e-6, stop=4e-6))
    assert startup.main([str(tmp_path)]) == 0


def test_drift_shows_a_slow_tail_of_either_sign_in_either_stage():
    settled = startup.figures(ramp_record(0.1e-6, 0.1e-6, stop=3e-6), VDD)
    assert abs(settled["final_drift_mv"]) < 0.1
    for ct_tail, sc_tail in ((2e-3, 0.0), (0.0, -2e-3)):
        record = ramp_record(0.1e-6, 0.1e-6, stop=3e-6)
        time = record["time"]
        tail = np.where(time > 2e-6, (time - 2e-6) / 1e-6, 0.0)
        for name in ("y1p", "y1n"):
            record[name] = record[name] + ct_tail * tail
        for name in ("x2p", "x2n"):
            record[name] = record[name] + sc_tail * tail
        # 2 mV a microsecond, and the two windows' centres lie 10 cycles (0.25 us) apart
        expected = 1e3 * (ct_tail + sc_tail) * 0.25
        assert startup.figures(record, VDD)["final_drift_mv"] == pytest.approx(expected, rel=0.05)


def test_two_microsecond_run_reads_a_slow_start_up_as_moving():
    # The deck stops at 2 us: a start-up at 1.3 us is read, and one at 1.7 us must fail rather than pass
    fast = startup.figures(ramp_record(0.3e-6 / 4.5, 0.2e-6 / 4.5, stop=2e-6), VDD)
    assert fast["time_us"] == pytest.approx(1.3, abs=0.03)
    with pytest.raises(waves.WaveError):
        startup.figures(ramp_record(0.7e-6 / 4.5, 0.2e-6 / 4.5, stop=2e-6), VDD)
