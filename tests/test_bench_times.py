import os

import pytest

from bench_times import collect, corner_of, table


def make_run(stage, bench, name, start, seconds):
    folder = stage / bench / name
    folder.mkdir(parents=True)
    first, last = folder / "header.spice", folder / "run.log"
    first.write_text("")
    last.write_text("")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


# CORNERS
def test_corner_of_plain_sample_and_at_value():
    assert corner_of("tt") == "tt"
    assert corner_of("tt_sample_12") == "tt"
    assert corner_of("ss_cold_sample_3") == "ss_cold"
    assert corner_of("ff_hot_code_offset_-3") == "ff_hot"


def test_corner_of_unknown_fails():
    with pytest.raises(ValueError):
        corner_of("slow_sample_1")


# RUN TIMES
def test_collect_and_table_known_times(tmp_path):
    make_run(tmp_path, "trim", "tt", 1000, 120)
    make_run(tmp_path, "trim", "tt_sample_1", 1000, 60)
    make_run(tmp_path, "trim", "ff_hot", 2000, 300)
    make_run(tmp_path, "ac", "ss_cold", 3000, 30)
    times = collect(tmp_path)
    assert sorted(times["trim"]) == [("ff_hot", 300), ("tt", 60), ("tt", 120)]
    text = table(times, ["tt", "ss_cold", "ff_hot"])
    lines = text.splitlines()
    # the costlier bench first, whatever the folders' order
    assert lines[2] == "| trim | 2 / 0 / 1 | 3.0 / 0.0 / 5.0 | 8.0 | 5.0 |"
    assert lines[3] == "| ac | 0 / 1 / 0 | 0.0 / 0.5 / 0.0 | 0.5 | 0.5 |"
    assert lines[4] == "| all | 4 | | 8.5 | 5.0 |"


def test_collect_missing_stage_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        collect(tmp_path / "spec")


def test_collect_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(ValueError):
        collect(tmp_path)


def test_collect_empty_stage_fails(tmp_path):
    with pytest.raises(ValueError):
        collect(tmp_path)
