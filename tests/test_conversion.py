import numpy as np
import pytest

from conftest import VDD, clock_and_reset, levels_from_edges, rise_time, write_wrdata
from olesig import conversion, waves


def modulator_record(ones_every, cycles=290, delay=3e-9):
    """DOUT and BIT high in a fixed share of cycles, changing delay after each clock rise."""
    time, clock, reset = clock_and_reset(cycles)
    pattern = [1 if (k % len(ones_every)) < sum(ones_every) else 0 for k in range(cycles)]
    edges = [rise_time(k) + delay for k in range(1, cycles + 1)]
    output = levels_from_edges(time, edges, [VDD * b for b in pattern], 0.0)
    y1 = 0.3 * np.sin(2 * np.pi * time / 1e-6)
    return {"time": time, "clk": clock, "rst_n": reset, "dout": output, "bit": output,
            "y1p": 0.9 + y1 / 2, "y1n": 0.9 - y1 / 2, "x2p": 0.9 + y1 / 4, "x2n": 0.9 - y1 / 4}


def test_three_quarters_ones_is_half_scale():
    result = conversion.figures(modulator_record([1, 1, 1, 0]), 0.5, VDD)
    assert result["error_pct_fs"] == pytest.approx(0.0)
    assert result["ones"] == 150
    assert conversion.figures(modulator_record([1, 1, 1, 0]), -0.5, VDD)["error_pct_fs"] == pytest.approx(100.0)


def test_swings_and_edges():
    result = conversion.figures(modulator_record([1, 0], delay=3.2e-9), 0.0, VDD)
    assert result["error_pct_fs"] == pytest.approx(0.0)
    assert result["peak_y1_v"] == pytest.approx(0.3, rel=1e-3)
    assert result["peak_x2_v"] == pytest.approx(0.15, rel=1e-3)
    assert result["dac_edge_min_ns"] == pytest.approx(3.2, abs=0.2)
    assert result["dac_edge_max_ns"] == pytest.approx(3.2, abs=0.2)


def test_too_short_a_record_fails():
    with pytest.raises(waves.WaveError):
        conversion.figures(modulator_record([1, 0], cycles=200), 0.0, VDD)


def test_main_needs_its_file_and_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert conversion.main([str(tmp_path)]) == 1
    write_wrdata(tmp_path / "conversion.txt", modulator_record([1, 1, 1, 0]))
    assert conversion.main([str(tmp_path)]) == 0
    assert "error_pct_fs = 0" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_VIN", "half")
    assert conversion.main([str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_VIN")
    assert conversion.main([str(tmp_path)]) == 1


def decided_record(flip_cycles=(), small_cycles=(), sign=1.0):
    """BIT follows the sign of x2 at each clock rise; x2 is turned over in flip_cycles and made 5 mV in small_cycles."""
    record = modulator_record([1, 1, 0], cycles=290)
    pattern = [1 if (k % 3) < 2 else 0 for k in range(290)]
    levels = []
    for k in range(1, 290):
        level = 0.1 if pattern[k] else -0.1
        if k + 1 in small_cycles:
            level = -0.005 * np.sign(level)
        if k + 1 in flip_cycles:
            level = -level
        levels.append(sign * level)
    x2 = levels_from_edges(record["time"], [rise_time(k) for k in range(1, 290)], levels, 0.1)
    record["x2p"], record["x2n"] = 0.9 + x2 / 2, 0.9 - x2 / 2
    return record


def test_wrong_decisions_counted():
    assert conversion.figures(decided_record(), 0.0, VDD)["wrong_decisions"] == 0
    assert conversion.figures(decided_record(flip_cycles=(100, 201)), 0.0, VDD)["wrong_decisions"] == 2
    assert conversion.figures(decided_record(flip_cycles=(38, 249)), 0.0, VDD)["wrong_decisions"] == 0
    assert conversion.figures(decided_record(small_cycles=(120, 121)), 0.0, VDD)["wrong_decisions"] == 0
    assert conversion.figures(decided_record(sign=-1.0), 0.0, VDD)["wrong_decisions"] == 200


def test_wrong_decisions_need_the_next_rise():
    record = decided_record()
    with pytest.raises(waves.WaveError):
        conversion.wrong_decisions(record, VDD, 80, 290)
