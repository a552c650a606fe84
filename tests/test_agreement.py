import pathlib
import tomllib

import numpy as np
import pytest

from olesig import agreement, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Characterisation figures of the typical corner, in the model's terms
TYPICAL = {"r_in": 125.1e3, "r_dac": 125.1e3, "r_pre": 125.1e3, "c_int": 1.5806e-12, "c_g": 0.0071 * 1.5806e-12,
           "cs": 0.36e-12, "cf2": 0.8e-12, "cdac_base": 75.18e-15, "cdac_step": 9.994e-15, "ct_gain_db": 76.1,
           "ct_loop_hz": 135.9e6, "sc_gain_db": 77.6, "sc_tau": 0.687e-9, "loop_delay": 3.47e-9, "skew": -6.4e-12,
           "comp_offset": -0.1e-3}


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
    return agreement.x2_error_pct(replayed[window], x2[window])[0]


def test_right_model_replays_exactly(reference):
    assert replay_error(reference) < 0.01


@pytest.mark.parametrize("name, changes", [
    ("a1 low", {"c_int": 1.04 * TYPICAL["c_int"]}),
    ("a1 high", {"c_int": 0.96 * TYPICAL["c_int"]}),
    ("c1 low", {"cs": 0.96 * TYPICAL["cs"]}),
    ("c1 high", {"cs": 1.04 * TYPICAL["cs"]}),
    ("a2' low", {"cdac_base": 0.96 * TYPICAL["cdac_base"], "cdac_step": 0.96 * TYPICAL["cdac_step"]}),
    ("a2' high", {"cdac_base": 1.04 * TYPICAL["cdac_base"], "cdac_step": 1.04 * TYPICAL["cdac_step"]}),
    ("no resonator", {"c_g": 0.0}),
    ("g low", {"c_g": 0.7 * TYPICAL["c_g"]}),
    ("no loop delay", {"loop_delay": 0.0}),
    ("loop delay doubled", {"loop_delay": 2 * TYPICAL["loop_delay"]}),
])
def test_wrong_loop_breaks_the_x2_limit(reference, name, changes):
    assert replay_error(reference, **changes) > x2_limit(), name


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
