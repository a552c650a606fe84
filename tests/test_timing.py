import pathlib

import pytest

from olesig import timing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def cut(text, cycles=100):
    return timing.cut_deck(text, cycles, "/kit/sky130.lib.spice", ["/build/a.spice", "/build/b.spice"], "/repo")


def test_conversion_deck_cut_to_100_cycles():
    deck = cut((ROOT / "benches" / "conversion.sp").read_text())
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert tran == [".tran 1n 2.505e-06"]
    assert ".lib /kit/sky130.lib.spice tt" in deck
    assert ".include /build/b.spice" in deck
    assert "$ROOT" not in deck and ".include /repo/spice/olesig.spice" in deck
    assert "wrdata" not in deck and "meas" not in deck
    assert deck.count(".control") == 1 and "set num_threads=1" in deck


def test_stop_follows_the_cycle_count():
    deck = cut("title\n.tran 1n 7010n\n.end\n", cycles=2)
    assert ".tran 1n 5.5e-08" in deck


def test_deck_without_title_or_tran_fails():
    with pytest.raises(timing.TimingError):
        cut(".tran 1n 10n\n.end\n")
    with pytest.raises(timing.TimingError):
        cut("title\n.op\n.end\n")
    with pytest.raises(timing.TimingError):
        cut("title\n.tran 1n 10n\n.tran 1n 20n\n.end\n")
    with pytest.raises(timing.TimingError):
        cut("title\n.tran 1n 10n\n.end\n", cycles=0)


def test_missing_deck_fails(tmp_path):
    assert timing.main(["--deck", str(tmp_path / "none.sp"), "--out", str(tmp_path)]) == 1


def test_included_file_naming_root_is_inlined(tmp_path):
    (tmp_path / "bench.spice").write_text('.model seq d_cosim simulation="$ROOT/seq.so"\n')
    deck = timing.cut_deck("title\n.include $ROOT/bench.spice\n.tran 1n 10n\n.end\n", 1, "/kit/lib", [], tmp_path)
    assert f'simulation="{tmp_path}/seq.so"' in deck
    assert "$ROOT" not in deck and "bench.spice" not in deck
