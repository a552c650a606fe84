import pathlib
import tomllib

import numpy as np
import pytest

from olesig import agreement, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Parameters that the model bench took at the typical corner
TYPICAL = {"r_in": 125098.0, "r_dac": 125098.0, "r_pre": 125098.0, "c_int": 1.58064e-12, "c_g": 1.12226e-14,
           "cs": 3.63529e-13, "cf2": 8.07842e-13, "cdac_base": 7.59139e-14, "cdac_step": 1.00917e-14,
           "ct_gain_db": 76.1096, "ct_loop_hz": 1.35812e8, "sc_gain_db": 77.5969, "sc_tau": 6.87997e-10,
           "sc_time": 1.19139e-8, "loop_delay": 3.27146e-9, "skew": -5.2803e-12, "comp_offset": 9.76562e-5}


def x2_limit():
    configuration = tomllib.loads((ROOT / "signoff" / "olesig.toml").read_text())
    rows = [row for row in configuration["spec"] if row["name"] == "model_x2"]
    assert len(rows) == 1
    return rows[0]["max"]


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """A run of the right model stands in for the transistors: its bits and its x2 before every rise."""
    folder = tmp_path_factory.mktemp("reference")
    last = agreement.WINDOW_START + agreement.WINDOW_BITS - 1
    record = model.run_model({**TYPICAL, **agreement.NOISELESS, "input_dc": agreement.VIN}, folder, "reference",
                             last + 1, trim_code=agreement.TRIM)
    cycles = np.arange(1, last + 1)
    return folder, cycles, record["comp"][1:last + 1], record["x2"][1:last + 1]


def replay_error(reference, **changes):
    folder, cycles, bits, x2 = reference
    window = cycles >= agreement.WINDOW_START
    replayed = agreement.replay_x2({**TYPICAL, **changes}, folder, cycles, bits, name="replay")
    return agreement.x2_residual_pct(replayed[window], x2[window])[0]


def test_right_model_replays_exactly(reference):
    assert replay_error(reference) < 0.01


def test_start_offsets_are_fitted_out(reference):
    """The charge that the switches leave when the loop closes shifts y1 and x2 at the window's start only."""
    folder, cycles, bits, x2 = reference
    window = cycles >= agreement.WINDOW_START
    shifted = x2[window] + agreement.free_responses(window.sum()) @ [0.02, -0.15, 1e-4]
    assert agreement.x2_error_pct(shifted, x2[window])[0] > 20
    assert agreement.x2_residual_pct(shifted, x2[window])[0] < 1e-6


@pytest.mark.parametrize("name, changes", [
    ("a1 halved", {"c_int": 2 * TYPICAL["c_int"]}),
    ("a1 doubled", {"c_int": 0.5 * TYPICAL["c_int"]}),
    ("c1 halved", {"cs": 0.5 * TYPICAL["cs"]}),
    ("c1 doubled", {"cs": 2 * TYPICAL["cs"]}),
    ("a2' halved", {"cdac_base": 0.5 * TYPICAL["cdac_base"], "cdac_step": 0.5 * TYPICAL["cdac_step"]}),
    ("a2' doubled", {"cdac_base": 2 * TYPICAL["cdac_base"], "cdac_step": 2 * TYPICAL["cdac_step"]}),
    ("no resonator", {"c_g": 0.0}),
    ("g halved", {"c_g": 0.5 * TYPICAL["c_g"]}),
    ("R-DAC edge half a period late", {"loop_delay": TYPICAL["loop_delay"] + 12.5e-9}),
])
def test_wrong_loop_breaks_the_x2_limit(reference, name, changes):
    assert replay_error(reference, **changes) > x2_limit(), name


def test_spike_survives_the_fit():
    basis = agreement.free_responses(200)
    model_x2 = basis @ [0.01, 0.1, 2e-4]
    transistor_x2 = np.zeros(200)
    transistor_x2[120] = -0.01
    assert agreement.x2_residual_pct(model_x2, transistor_x2)[0] == pytest.approx(1.0, rel=0.05)
    assert agreement.x2_residual_pct(transistor_x2, model_x2)[0] == pytest.approx(1.0, rel=0.05)


def test_error_is_the_largest_difference_in_either_order():
    low, high = np.array([0.0, 0.1, -0.2]), np.array([0.01, 0.1, -0.23])
    assert agreement.x2_error_pct(low, high)[0] == pytest.approx(3.0)
    assert agreement.x2_error_pct(high, low)[0] == pytest.approx(3.0)


def test_garbled_x2_records_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.x2_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(agreement.AgreementError):
        agreement.x2_error_pct([0.1, np.nan], [0.1, 0.2])
    with pytest.raises(agreement.AgreementError):
        agreement.x2_error_pct([], [])
    with pytest.raises(agreement.AgreementError):
        agreement.x2_residual_pct([0.1, 0.2, 0.3], [0.1, 0.2, 0.3])
