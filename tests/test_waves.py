import numpy as np
import pytest

from conftest import VDD, clock_and_reset, levels_from_edges, rise_time, write_wrdata
from olesig import waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_of_a_known_ramp():
    time = np.linspace(0, 10, 101)
    value = np.concatenate([np.linspace(0, 1, 51), np.linspace(0.98, 0.0, 50)])
    assert waves.crossings(time, value, 0.5, +1) == pytest.approx([2.5])
    assert waves.crossings(time, value, 0.5, -1) == pytest.approx([7.5], abs=0.11)
    with pytest.raises(waves.WaveError):
        waves.crossings(time, value, 0.5, 0)


def test_reads_what_it_wrote(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "w.txt", {"time": time, "a": time * 2, "b": -time})
    data = waves.read_wrdata(path, ("a", "b"))
    assert data["a"] == pytest.approx(time * 2)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ("c",))


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_ragged.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / name)


def test_bits_are_read_on_falling_edges():
    time, clock, reset = clock_and_reset(12)
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1]
    # Output changes 3 ns after each rise, as DOUT does
    output = levels_from_edges(time, [rise_time(k) + 3e-9 for k in range(1, 13)], [VDD * b for b in pattern], 0.0)
    data = {"time": time, "clk": clock, "rst": reset, "out": output}
    bits, instants = waves.bits_on_falling_edges(data, "clk", "rst", "out", VDD, 3, 8)
    assert list(bits) == pattern[2:10]
    assert instants[0] == pytest.approx(rise_time(3) + 12.5e-9, abs=0.3e-9)
    with pytest.raises(waves.WaveError):
        waves.bits_on_falling_edges(data, "clk", "rst", "out", VDD, 10, 8)


def test_density_error_sign_and_scale():
    assert waves.density_error_pct([1, 1, 1, 0], 0.5) == pytest.approx(0.0)
    assert waves.density_error_pct([1, 1, 1, 1], 0.5) == pytest.approx(50.0)
    assert waves.density_error_pct([0, 0, 0, 1], 0.5) == pytest.approx(-100.0)
    assert waves.density_error_pct([0, 0, 0, 1], -0.5) == pytest.approx(0.0)
    for bad in ([], [0, 2]):
        with pytest.raises(waves.WaveError):
            waves.density_error_pct(bad, 0.0)
    with pytest.raises(waves.WaveError):
        waves.density_error_pct([1], 1.5)


def test_edge_delays_after_the_clock():
    time, clock, reset = clock_and_reset(6)
    edges = [rise_time(2) + 3e-9, rise_time(4) + 3.5e-9]
    signal = levels_from_edges(time, edges, [VDD, 0.0], 0.0)
    data = {"time": time, "clk": clock, "rst": reset, "s": signal}
    delays = waves.edge_delays(data, "clk", "rst", "s", VDD)
    assert delays["rise"] == pytest.approx([3e-9], abs=0.2e-9)
    assert delays["fall"] == pytest.approx([3.5e-9], abs=0.2e-9)
