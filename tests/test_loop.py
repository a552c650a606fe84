import math

import numpy as np
import pytest

from olesig import loop


def test_one_period_delay_leaves_a2():
    a1, a2_dac = loop.solve_coefficients(1.0)
    assert a1 == pytest.approx(2 / 15, rel=1e-9)
    assert a2_dac == pytest.approx(0.15, rel=1e-9)


def test_designed_delay_gives_split_pulse_correction():
    tau = 0.5 + 3e-9 / 25e-9
    a1, a2_dac = loop.solve_coefficients(tau)
    assert a1 == pytest.approx(2 / 15, rel=1e-9)
    assert a2_dac == pytest.approx(0.15 - 0.45 * (2 / 15) * (1 - tau), rel=1e-9)
    assert a2_dac == pytest.approx(0.1272, abs=1e-4)


def test_design_delay_is_the_middle_of_the_measured_delays():
    # The extracted core's loop delay is 4.19 to 4.66 ns, not the 3 ns first assumed
    assert loop.T_D == pytest.approx(4.425e-9, abs=1e-12)
    design = loop.design()
    assert design["tau_periods"] == pytest.approx(0.5 + 4.425 / 25, rel=1e-9)
    assert design["a2_dac"] == pytest.approx(0.1306, abs=1e-4)


def test_design_delay_takes_both_ends_in_either_order():
    assert loop.design_delay({"a": 3e-9, "b": 5e-9, "c": 4.5e-9}) == pytest.approx(4e-9)
    assert loop.design_delay({"c": 4.5e-9, "b": 5e-9, "a": 3e-9}) == pytest.approx(4e-9)
    assert loop.design_delay({"a": 5e-9, "b": 3e-9}) == pytest.approx(4e-9)
    assert loop.design_delay({"tt": 3.5e-9}) == pytest.approx(3.5e-9)


@pytest.mark.parametrize("edges", [{}, {"tt": -1e-9}, {"tt": 3e-9, "ss_cold": 13e-9}, {"tt": 3.5}])
def test_design_delay_refuses_edges_outside_the_half_period(edges):
    with pytest.raises(loop.LoopError):
        loop.design_delay(edges)


def test_twice_the_resistance_halves_a1():
    assert loop.a1_from_rc(250e3, 1.5e-12) == pytest.approx(loop.a1_from_rc(125e3, 1.5e-12) / 2)
    assert loop.a1_from_rc(125e3, 1.5e-12) == pytest.approx(2 / 15)


def test_wrong_dac_sign_or_scale_is_caught():
    tau = 0.62
    a1, a2_dac = loop.solve_coefficients(tau)
    target = loop.prototype_pulse_response(8)
    right = loop.hybrid_pulse_response(8, a1, a2_dac, tau)
    assert np.max(np.abs(right - target)) < 1e-12
    for wrong in (loop.hybrid_pulse_response(8, a1, -a2_dac, tau),
                  loop.hybrid_pulse_response(8, 2 * a1, a2_dac, tau),
                  loop.hybrid_pulse_response(8, a1, 2 * a2_dac, tau),
                  loop.hybrid_pulse_response(8, -a1, a2_dac, tau)):
        assert np.max(np.abs(wrong - target)) > 0.05


def test_structure_that_cannot_match_is_refused():
    with pytest.raises(loop.LoopError):
        loop.solve_coefficients(0.62, target=loop.prototype_pulse_response(16, g=0.02))


def test_ntf_zero_at_the_optimum_for_order_two():
    assert loop.ntf_zero_hz() == pytest.approx(625e3 / math.sqrt(3), rel=0.01)
    assert loop.ntf_zero_hz(g=0.0) == pytest.approx(0.0, abs=1.0)


def test_trim_keeps_b_within_seven_percent():
    design = loop.design()
    tau = design["tau_periods"]
    table = design["trim_table"]
    ladder = design["trim_a2_dac"]
    worst = 0.0
    for rc in np.linspace(loop.RC_MIN, loop.RC_MAX, 1500):
        total = 2 * loop.ramp_count(rc, tau)
        b = loop.loop_b(ladder[table[total]], rc, tau)
        worst = max(worst, abs(b / loop.B_TARGET - 1))
    assert worst <= 0.07
    # Without trim the extremes leave the window
    assert abs(loop.loop_b(design["a2_dac"], loop.RC_MIN, tau) / loop.B_TARGET - 1) > 0.07


def test_trim_holds_b_with_each_corner_delay():
    # TRIM follows the RC test, so a part whose delay is off the design keeps that error in b
    tau = loop.design()["tau_periods"]
    for delay in loop.LOOP_DELAY.values():
        corner_tau = 0.5 + delay / loop.PERIOD
        worst = max(abs(loop.trimmed_b(rc, corner_tau, tau) / loop.B_TARGET - 1)
                    for rc in np.linspace(loop.RC_MIN, loop.RC_MAX, 600))
        assert worst <= 0.07
    # Half a period more delay than designed would leave the window
    late = 0.5 + (loop.T_D + loop.PERIOD / 2) / loop.PERIOD
    assert abs(loop.loop_b(loop.design()["a2_dac"], 1.0, min(late, 1.0)) / loop.B_TARGET - 1) > 0.07


def test_trim_table_is_monotonic_in_count():
    table = loop.design()["trim_table"]
    codes = [table[total] for total in sorted(table)]
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))
    assert codes[0] == 7 and codes[-1] == 0


def test_nominal_ramp_count():
    assert loop.ramp_count(1.0, 0.62) == 33
    assert loop.ramp_count(2.0, 0.62) > 60


def test_resistor_and_capacitor_sizes_round_trip():
    length = loop.resistor_unit_length(12.5e3)
    assert loop.resistor_unit_value(length) == pytest.approx(12.5e3, rel=1e-9)
    assert 30 < length < 45
    side = loop.mim_square_side(1.5e-12)
    assert loop.mim_value(side, side) == pytest.approx(1.5e-12, rel=1e-9)


def test_delay_outside_a_period_is_refused():
    with pytest.raises(loop.LoopError):
        loop.hybrid_pulse_response(4, 0.1, 0.1, 1.5)


@pytest.mark.parametrize("argv", [["--out", "x", "--t-d", "-1e-9"], ["--out", "x", "--t-d", "three"], []])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as failure:
        loop.main(argv)
    assert failure.value.code != 0


def test_writes_its_values(tmp_path):
    assert loop.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "loop.json").read_text()
    assert '"c_int_f"' in text and '"trim_table"' in text


def prototype_bits(vin, count):
    x1 = x2 = 0.0
    bits = []
    for _ in range(count):
        v = 1.0 if x2 >= 0.0 else -1.0
        x1, x2 = x1 + loop.A1 * (vin - v) - loop.G * x2, x2 + loop.C1 * x1 - loop.A2 * v
        bits.append(v)
    return np.array(bits)


def test_loop_with_a_full_period_delay_is_the_prototype():
    assert np.array_equal(loop.loop_bits(0.0, 400, tau=1.0, a2_dac=loop.A2), prototype_bits(0.0, 400))


def test_long_run_mean_follows_the_input():
    # The resonator leaves the DC signal gain about 0.7 % short of 1 in the prototype as well
    for vin in (-0.5, 0.3, 0.5):
        bits = loop.loop_bits(vin, 20000)
        assert np.mean(bits) == pytest.approx(vin, abs=5e-3)
        assert np.mean(bits) == pytest.approx(np.mean(prototype_bits(vin, 20000)), abs=1e-3)


def test_long_run_mean_follows_the_input_at_rc_extremes():
    for rc in (0.72, 1.39):
        assert np.mean(loop.loop_bits(-0.4, 20000, rc=rc)) == pytest.approx(-0.4, abs=5e-3)


def test_conversion_window_is_200_bits_of_one_percent():
    for vin in loop.CONVERSION_INPUTS:
        error = loop.conversion_error_pct(vin)
        assert error == pytest.approx(round(error), abs=1e-9)
        assert abs(error) <= 2


def test_window_counts_from_the_first_loop_bit():
    bits = loop.loop_bits(0.25, loop.WINDOW_FIRST_BIT + loop.WINDOW_BITS)
    expected = 100.0 * (np.mean(bits[15:215]) - 0.25)
    assert loop.conversion_error_pct(0.25) == pytest.approx(expected)


def test_conversion_rejects_bad_inputs():
    with pytest.raises(loop.LoopError):
        loop.conversion_error_pct(1.5)
    with pytest.raises(loop.LoopError):
        loop.conversion_error_pct(0.0, rc=0.0)
    with pytest.raises(loop.LoopError):
        loop.conversion_error_pct(0.0, trim_code=8)
