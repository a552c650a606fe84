import pathlib

import pytest

from olesig import sequencer

CASES = pathlib.Path(__file__).parent / "cases"


def test_model_log_gives_failures_and_their_lines():
    text = (CASES / "sequencer_model_ok.log").read_text()
    sequencer.finished(text)
    assert sequencer.figures(text, ["failures"]) == {"failures": 2}
    assert len(sequencer.failure_lines(text)) == 2


def test_garbled_count_fails():
    with pytest.raises(sequencer.BenchError, match="not a count"):
        sequencer.figures((CASES / "sequencer_garbled.log").read_text(), ["reset_unknown_outputs"])


def test_missing_and_repeated_figures_fail():
    with pytest.raises(sequencer.BenchError, match="no failures"):
        sequencer.figures("reset_checks = 3\n", ["failures"])
    with pytest.raises(sequencer.BenchError, match="twice"):
        sequencer.figures("failures = 0\nfailures = 0\n", ["failures"])


def test_run_that_stops_early_fails():
    with pytest.raises(sequencer.BenchError, match="finish"):
        sequencer.finished((CASES / "sequencer_unfinished.log").read_text())


def test_reset_test_counts_each_unreset_bit(tmp_path):
    stand_in = CASES / "sequencer_unreset.sv"
    assert sequencer.reset_test(tmp_path, stand_in)["reset_unknown_outputs"] == 1
    assert sequencer.reset_test(tmp_path, stand_in, ["TWO_UNRESET"])["reset_unknown_outputs"] == 2
    assert sequencer.reset_test(tmp_path)["reset_unknown_outputs"] == 0


def test_model_bench_passes_the_sequencer_and_catches_a_swapped_bit(tmp_path):
    assert sequencer.model_bench(tmp_path) == (0, [])
    text = sequencer.SEQUENCER.read_text()
    slip = "c.force_bit = ~second;"
    assert slip in text
    swapped = tmp_path / "olesig_sequencer.sv"
    swapped.write_text(text.replace(slip, "c.force_bit = second;"))
    failures, lines = sequencer.model_bench(tmp_path, swapped)
    assert failures > 0
    assert any("ramp" in line for line in lines)
