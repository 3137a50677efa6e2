import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from cpu_table import bench_table, main  # noqa: E402


def make_run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("done\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / log, (end, end))


def test_seconds_add_up_per_bench(tmp_path):
    make_run(tmp_path / "trim" / "tt_sample_1", 1000, 1070)
    make_run(tmp_path / "trim" / "ss_sample_1", 2000, 2030)
    make_run(tmp_path / "function" / "tt", 500, 1400, deck="command.log.cmd", log="command.log")
    table = bench_table(tmp_path)
    assert table["trim"] == (2, pytest.approx(100))
    assert table["function"] == (1, pytest.approx(900))


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "trim" / "tt", 1070, 1000)
    with pytest.raises(ValueError, match="older than its deck"):
        bench_table(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no run folder"):
        bench_table(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such folder"):
        main([str(tmp_path / "none")])
