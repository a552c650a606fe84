import numpy as np
import pytest

from olesig import loop, testmode


def test_nominal_count():
    assert testmode.ramp_count(0.5, 0.117, 125e3, 1.5e-12, 3e-9) == 33
    assert testmode.predicted_sum(0.5, 0.117, 125e3, 1.5e-12, 3e-9) == 66


def test_count_follows_rc_and_voltages():
    assert testmode.ramp_count(0.5, 0.117, 250e3, 1.5e-12, 3e-9) == 65
    assert testmode.ramp_count(0.5, 0.234, 125e3, 1.5e-12, 3e-9) == 17
    assert testmode.ramp_count(1.0, 0.117, 125e3, 1.5e-12, 3e-9) == 65
    assert testmode.predicted_sum(0.5, 0.117, 1e6, 1.5e-12, 3e-9) == 255


def test_edge_delay_moves_the_rounding():
    # 801.3 ns to zero: the 32nd sample comes 9.5 ns + 31 T = 784.5 ns after the edge with 3 ns, 33rd at 809.5 ns
    assert testmode.ramp_count(0.5, 0.117, 125e3, 1.5e-12, 3e-9) == 33
    # With the edge 12 ns late the samples fall 9 ns earlier relative to it, so one more is needed
    assert testmode.ramp_count(0.5, 0.117, 125e3, 1.5e-12, 12e-9) == 34


def test_agrees_with_the_loop_script():
    for rc in (0.72, 0.9, 1.0, 1.17, 1.39):
        assert testmode.ramp_count(0.5, 0.117, 125e3 * rc, 1.5e-12, 3e-9) == loop.ramp_count(rc, 0.62)


@pytest.mark.parametrize("args", [(0.0, 0.117, 125e3, 1.5e-12, 3e-9), (0.5, -0.117, 125e3, 1.5e-12, 3e-9),
                                  (0.5, 0.117, float("nan"), 1.5e-12, 3e-9), (0.5, 0.117, 125e3, 1.5e-12, 20e-9)])
def test_bad_inputs_fail(args):
    with pytest.raises(testmode.TestModeError):
        testmode.ramp_count(*args)


def test_count_bits_msb_first():
    assert testmode.read_count([0, 1, 0, 0, 0, 0, 1, 0], 1.0) == 66
    assert testmode.read_count([1.8, 0, 0, 0, 0, 0, 0, 0.1], 1.8) == 128
    with pytest.raises(testmode.TestModeError):
        testmode.read_count([0, 1, 0, 0, 0, 0.5, 1, 0], 1.0)
    with pytest.raises(testmode.TestModeError):
        testmode.read_count([0, 1], 1.0)


def test_figures_from_a_log():
    log = "noise\ncount_bit7 = 0\nr = 3\n c_int = 1.5e-12\n"
    assert testmode.parse_figures(log, ("count_bit7", "c_int")) == {"count_bit7": 0.0, "c_int": 1.5e-12}
    with pytest.raises(testmode.TestModeError):
        testmode.parse_figures(log, ("count_bit6",))
    with pytest.raises(testmode.TestModeError):
        testmode.parse_figures(log + "c_int = 2\n", ("c_int",))


def settling_record(tau, final=-0.5, start=testmode.STEP_TIME, stop=3e-6, points=3001):
    time = np.linspace(0.0, stop, points)
    y1 = np.where(time < start, 0.0, final * (1.0 - np.exp(-(time - start) / tau)))
    return time, y1


def test_time_constant_of_a_known_step():
    for tau in (150e-9, 187.5e-9, 253e-9):
        time, y1 = settling_record(tau)
        assert testmode.settling_time_constant(time, y1, testmode.STEP_TIME) == pytest.approx(tau, rel=2e-3)


def test_time_constant_ignores_a_late_start_and_the_sign():
    time, y1 = settling_record(187.5e-9, final=+0.5, start=testmode.STEP_TIME + 5e-9)
    assert testmode.settling_time_constant(time, y1, testmode.STEP_TIME) == pytest.approx(187.5e-9, rel=2e-3)


def test_unsettled_or_flat_record_fails():
    time, y1 = settling_record(1.5e-6)
    with pytest.raises(testmode.TestModeError):
        testmode.settling_time_constant(time, y1, testmode.STEP_TIME)
    with pytest.raises(testmode.TestModeError):
        testmode.settling_time_constant(time, 0.0 * y1, testmode.STEP_TIME)


def test_elements_from_the_precharge():
    r_pre, c_int = 131e3, 1.57e-12
    time, y1 = settling_record(r_pre * c_int)
    outn = 0.9 + y1 / 2
    sump = np.full_like(time, 0.9)
    data = {"time": time, "y1": y1, "outn": outn, "sump": sump, "sense": (outn - sump) / r_pre}
    r, c = testmode.element_values(data)
    assert r == pytest.approx(r_pre, rel=1e-9)
    assert c == pytest.approx(c_int, rel=2e-3)
    data["sense"] = -data["sense"]
    with pytest.raises(testmode.TestModeError):
        testmode.element_values(data)


def ramp_record(first_late, second_late, ramp_time=800e-9):
    """DACON rises at 2 us and 5 us; y1 falls through zero in the first ramp and rises through it in the second."""
    time = np.arange(0.0, 8e-6, 0.5e-9)
    starts = (2e-6, 5e-6)
    dacon = np.where(((time > starts[0]) & (time < 4e-6)) | (time > starts[1]), 1.8, 0.0)
    slope = 0.25 / ramp_time
    y1 = np.where(time < starts[0], 0.25, 0.25 - slope * (time - starts[0] - first_late))
    y1 = np.where(time < starts[0] + first_late, 0.25, y1)
    y1 = np.where(time >= 4e-6, -0.25, y1)
    y1 = np.where(time > starts[1] + second_late, -0.25 + slope * (time - starts[1] - second_late), y1)
    y1 = np.clip(y1, -0.25, 0.25)
    return {"time": time, "dacon": dacon, "y1": y1}


def test_ramp_errors_in_periods_for_each_ramp():
    errors = testmode.ramp_errors(ramp_record(17.5e-9, -5e-9), 1.8, 800e-9)
    assert errors == pytest.approx([0.7, -0.2], abs=0.01)
    # A ramp time twice too long reads as 32 periods early in both ramps
    errors = testmode.ramp_errors(ramp_record(0.0, 0.0), 1.8, 1600e-9)
    assert errors == pytest.approx([-32.0, -32.0], abs=0.01)


def test_ramp_errors_need_two_ramps_and_a_crossing():
    record = ramp_record(0.0, 0.0)
    record["dacon"] = np.where(record["time"] > 5e-6, 1.8, 0.0)
    with pytest.raises(testmode.TestModeError):
        testmode.ramp_errors(record, 1.8, 800e-9)
    record = ramp_record(0.0, 0.0)
    record["y1"] = np.full(record["time"].shape, 0.25)
    with pytest.raises(testmode.TestModeError):
        testmode.ramp_errors(record, 1.8, 800e-9)
