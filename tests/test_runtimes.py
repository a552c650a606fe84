import os

import pytest

from olesig import runtimes


def run_folder(root, name, start, end, command="run.log.cmd"):
    folder = root / name
    folder.mkdir(parents=True)
    for file_name, stamp in ((command, start), ("cells.spice", start - 5), ("run.log", end)):
        path = folder / file_name
        path.write_text("x")
        os.utime(path, (stamp, stamp))
    return folder


def test_each_folder_from_its_command_to_its_last_file(tmp_path):
    run_folder(tmp_path, "spec/conversion/tt_vin_0.0", 1000.0, 1600.0)
    run_folder(tmp_path, "spec/ct_ac/ss_cold", 2000.0, 2030.0)
    run_folder(tmp_path, "spec/testmode/ff_hot", 3000.0, 3900.0, command="command.log.cmd")
    times = runtimes.run_times(tmp_path)
    assert times == pytest.approx({"spec/conversion/tt_vin_0.0": 600.0, "spec/ct_ac/ss_cold": 30.0,
                                   "spec/testmode/ff_hot": 900.0})


def test_sum_and_longest_in_either_order(tmp_path, capsys):
    for names in (("a", "b"), ("b", "a")):
        root = tmp_path / "".join(names)
        run_folder(root, names[0], 0.0, 100.0)
        run_folder(root, names[1], 0.0, 250.0)
        assert runtimes.main([str(root)]) == 0
        out = capsys.readouterr().out
        assert "runs = 2" in out
        assert "run_time_sum_s = 350" in out
        assert f"run_time_max_s = 250 ({root.name}/{names[1]})" in out


def test_missing_or_empty_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "none")]) == 1
    assert runtimes.main([str(tmp_path)]) == 1
