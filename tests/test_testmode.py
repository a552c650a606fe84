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
