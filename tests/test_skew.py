import numpy as np
import pytest

from conftest import VDD, PERIOD, rise_time, write_wrdata
from olesig import skew, waves

STEP = 0.05e-9


def skew_record(up_delay=4.5e-9, down_delay=4.5e-9, slope_one=5.3e6, slope_zero=-5.4e6, jitter=None, lag=None):
    """The bench's record for an NRZ DAC whose 0-to-1 and 1-to-0 changes come at their own delays, with y1
    following the DAC through a first-order lag if one is given."""
    bits = skew.forced_bits()
    cycles = bits.size
    time = np.arange(0.0, rise_time(cycles) + 2e-9, STEP)
    phase = np.mod(time - rise_time(0), PERIOD)
    clock = np.where((time >= rise_time(0)) & (phase < PERIOD / 2), VDD, 0.0)

    edges, levels = [0.0], [0]
    for cycle in range(1, cycles):
        if bits[cycle] != bits[cycle - 1]:
            delay = up_delay if bits[cycle] else down_delay
            if jitter is not None:
                delay += jitter(cycle)
            edges.append(rise_time(cycle) + delay)
            levels.append(int(bits[cycle]))
    edges.append(time[-1] + 1e-9)

    # y1 integrates the DAC's slope exactly; the legs ramp in 100 ps around each edge
    ones = np.zeros_like(time)
    for start, stop, level in zip(edges[:-1], edges[1:], levels):
        if level:
            ones += np.clip(time - start, 0.0, stop - start)
    y1 = slope_zero * time + (slope_one - slope_zero) * ones
    if lag is not None:
        y1 = first_order_lag(y1, lag)
    corners_t, corners_v = [0.0], [1.0]
    for edge, level in zip(edges[1:-1], levels[1:]):
        corners_t += [edge - 50e-12, edge + 50e-12]
        corners_v += [corners_v[-1], -1.0 if level else 1.0]
    leg = np.interp(time, corners_t, corners_v)
    bit_edges = [rise_time(c) + 4e-9 for c in range(1, cycles) if bits[c] != bits[c - 1]]
    bit = np.zeros_like(time)
    for edge, level in zip(bit_edges, levels[1:]):
        bit[time >= edge] = VDD * level
    return {"time": time, "clk": clock, "bit": bit, "y1": y1, "leg": leg}


def first_order_lag(values, lag):
    factor = 1.0 - np.exp(-STEP / lag)
    out = np.empty_like(values)
    out[0] = values[0]
    for index in range(1, values.size):
        out[index] = out[index - 1] + factor * (values[index] - out[index - 1])
    return out


def test_plan_of_the_deck():
    bits = skew.forced_bits()
    assert skew.CYCLES == 36
    assert list(bits[:6]) == [0, 0, 0, 0, 1, 1]
    assert list(bits[18:24]) == [0, 0, 1, 1, 0, 1]
    assert list(bits[32:]) == [0, 1, 0, 0]
    assert skew.WINDOWS == ((3, 19), (19, 35))
    assert skew.changes(bits[3:20]) == 4
    assert skew.changes(bits[19:36]) == 7
    for first, last in skew.WINDOWS:
        assert bits[first - 1] == bits[first] == bits[last - 1] == bits[last]
        assert 2 * np.sum(bits[first:last]) == last - first


@pytest.mark.parametrize("up, down", [(4.54e-9, 4.50e-9), (4.50e-9, 4.54e-9), (5.2e-9, 4.7e-9)])
def test_known_skew_in_both_directions(up, down):
    result = skew.figures(skew_record(up, down), VDD)
    assert result["skew_ps"] == pytest.approx(1e12 * (up - down), abs=0.5)
    assert result["edge_skew_ps"] == pytest.approx(1e12 * (up - down), abs=0.5)
    # the sampled clock crosses half a step early, so the delays read up to 25 ps long
    assert result["edge_up_ns"] == pytest.approx(1e9 * up, abs=0.03)
    assert result["edge_down_ns"] == pytest.approx(1e9 * down, abs=0.03)
    assert result["wander_ps"] < 0.5


def test_skew_holds_when_y1_falls_for_a_one():
    result = skew.figures(skew_record(4.53e-9, 4.50e-9, slope_one=-4.1e6, slope_zero=3.9e6), VDD)
    assert result["skew_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["slope_mv_per_ns"] == pytest.approx(-8.0, rel=1e-3)


def test_slope_scales_out():
    fast = skew.figures(skew_record(4.54e-9, 4.50e-9, 7.5e6, -7.5e6), VDD)
    slow = skew.figures(skew_record(4.54e-9, 4.50e-9, 3.75e6, -3.75e6), VDD)
    assert fast["window_1010_mv"] - fast["window_1100_mv"] == pytest.approx(
        2 * (slow["window_1010_mv"] - slow["window_1100_mv"]), rel=1e-3)
    assert fast["skew_ps"] == pytest.approx(40.0, abs=0.5)
    assert slow["skew_ps"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("up, down", [(4.52e-9, 4.50e-9), (4.50e-9, 4.52e-9)])
def test_settling_tail_is_read_only_on_held_bits(up, down):
    lagged = skew_record(up, down, lag=2e-9)
    clean = skew_record(up, down)
    result = skew.figures(lagged, VDD)
    assert result["skew_ps"] == pytest.approx(1e12 * (up - down), abs=0.5)

    # Once settled, the lag sets y1 back by its slope times the lag (less half a step, as sampled). Cycle 34
    # changed to 0 at its DAC edge, so a window ending there reads the tail still left from the 1 before.
    def shortfall(cycle):
        read = rise_time(cycle) + PERIOD / 2 - skew.SAMPLE_LEAD
        index = np.searchsorted(clean["time"], read)
        return clean["y1"][index] - lagged["y1"][index]
    settled = shortfall(35)
    assert settled == pytest.approx(-5.4e6 * (2e-9 - STEP / 2), rel=1e-3)
    misread_ps = 1e12 * (shortfall(34) - settled) / (3 * result["slope_mv_per_ns"] * 1e6)
    assert abs(misread_ps) > 5


def test_window_ending_on_a_changed_bit_fails(monkeypatch):
    monkeypatch.setattr(skew, "WINDOWS", ((3, 19), (19, 34)))
    with pytest.raises(waves.WaveError, match="held bit"):
        skew.figures(skew_record(), VDD)


def test_windows_of_unequal_length_fail(monkeypatch):
    monkeypatch.setattr(skew, "WINDOWS", ((3, 19), (19, 35), (3, 35)))
    with pytest.raises(waves.WaveError, match="length"):
        skew.figures(skew_record(), VDD)


def test_wander_is_the_rms_spread_of_the_edges():
    # 12 of the 22 edges, six in each direction, move by 10 ps, half early and half late
    def jitter(cycle):
        if 21 <= cycle <= 27:
            return 10e-12
        if 28 <= cycle <= 33:
            return -10e-12
        return 0.0
    result = skew.figures(skew_record(jitter=jitter), VDD)
    assert result["wander_ps"] == pytest.approx(10.0 * np.sqrt(12 / 22), abs=0.3)
    assert abs(result["skew_ps"]) < 0.5


def test_wrong_bit_fails():
    record = skew_record()
    record["bit"][record["time"] > rise_time(28)] = 0.0
    with pytest.raises(waves.WaveError, match="forced pattern"):
        skew.figures(record, VDD)


def test_short_record_fails():
    record = skew_record()
    keep = record["time"] < rise_time(30)
    with pytest.raises(waves.WaveError, match="clock cycles"):
        skew.figures({name: value[keep] for name, value in record.items()}, VDD)


def test_missing_leg_edge_fails():
    record = skew_record()
    late = record["time"] > rise_time(24)
    record["leg"][late] = 1.0
    with pytest.raises(waves.WaveError, match="legs"):
        skew.figures(record, VDD)


def test_flat_y1_fails():
    record = skew_record()
    record["y1"] = np.zeros_like(record["y1"])
    with pytest.raises(waves.WaveError):
        skew.figures(record, VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record = skew_record(4.52e-9, 4.50e-9)
    write_wrdata(tmp_path / "rdac_skew.txt", {name: record[name] for name in ("time",) + skew.COLUMNS})
    assert skew.main([str(tmp_path)]) == 0
    assert "skew_ps = 20" in capsys.readouterr().out


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert skew.main([str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    garbled = (pathlib_cases() / "wrdata_garbled.txt").read_text()
    (tmp_path / "rdac_skew.txt").write_text(garbled)
    assert skew.main([str(tmp_path)]) == 1


def pathlib_cases():
    import pathlib
    return pathlib.Path(__file__).resolve().parent / "cases"
