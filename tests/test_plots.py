import shutil
from pathlib import Path

import numpy as np
import pytest

from plots import block_sources, read_ac, read_modes, read_response, read_trim_record, run_name

CASES = Path(__file__).resolve().parent / "cases"
RESPONSE = CASES / "ac_response.txt"
TRIM = CASES / "trim_record.md"
CELLS = "* The cells of bench ac\n* rq_core, extracted by Magic\n.subckt rq_core a b\n.ends\n* rq_bias\n* rq_buf\n"


def write_run(root, corners=("tt", "ss_cold", "ff_hot"), samples=()):
    for name in list(corners) + list(samples):
        folder = root / "spec" / "ac" / name
        folder.mkdir(parents=True)
        shutil.copy(RESPONSE, folder / "ac_response.txt")
        (folder / "cells.spice").write_text(CELLS)
    return root


# AC RESPONSE
def test_read_response():
    frequency, gain = read_response(RESPONSE)
    assert len(frequency) == 9
    assert frequency[4] == pytest.approx(40e3)
    assert gain[4] == pytest.approx(0.2232, abs=1e-4)
    assert gain[0] < -30


def test_read_response_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_response(tmp_path / "ac_response.txt")


def test_read_response_unparsed_line_fails(tmp_path):
    path = tmp_path / "ac_response.txt"
    path.write_text(RESPONSE.read_text() + " 5e5 nan?\n")
    with pytest.raises(ValueError):
        read_response(path)


def test_read_response_short_line_fails(tmp_path):
    path = tmp_path / "ac_response.txt"
    path.write_text(RESPONSE.read_text() + " 5e5\n")
    with pytest.raises(ValueError):
        read_response(path)


def test_read_response_header_alone_fails(tmp_path):
    path = tmp_path / "ac_response.txt"
    path.write_text(RESPONSE.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        read_response(path)


# RUN FOLDER
def test_read_ac_counts_samples_in_order(tmp_path):
    run = write_run(tmp_path, samples=["tt_sample_10", "tt_sample_2", "ff_hot_sample_1"])
    corners, sources = read_ac(run)
    assert [len(corners[name][2]) for name in ("tt", "ss_cold", "ff_hot")] == [2, 0, 1]
    assert sources == {"rq_core": "extracted", "rq_bias": "schematic", "rq_buf": "schematic"}


def test_read_modes_takes_both_folders_of_each_corner(tmp_path):
    run = write_run(tmp_path, samples=["tt_fsel_1", "ss_cold_fsel_1", "ff_hot_fsel_1.0", "tt_sample_1"])
    modes, sources = read_modes(run)
    assert sorted(modes) == sorted((corner, mode) for corner in ("tt", "ss_cold", "ff_hot") for mode in (0, 1))
    assert sources["rq_core"] == "extracted"


def test_read_modes_missing_second_mode_fails(tmp_path):
    run = write_run(tmp_path, samples=["tt_fsel_1", "ss_cold_fsel_1"])
    with pytest.raises(FileNotFoundError):
        read_modes(run)


def test_read_ac_missing_corner_fails(tmp_path):
    run = write_run(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(FileNotFoundError):
        read_ac(run)


def test_read_ac_sample_without_response_fails(tmp_path):
    run = write_run(tmp_path, samples=["tt_sample_1"])
    (run / "spec" / "ac" / "tt_sample_1" / "ac_response.txt").unlink()
    with pytest.raises(FileNotFoundError):
        read_ac(run)


def test_read_ac_mixed_sources_fail(tmp_path):
    run = write_run(tmp_path, samples=["tt_sample_1"])
    (run / "spec" / "ac" / "tt_sample_1" / "cells.spice").write_text("* rq_core\n* rq_bias\n* rq_buf\n")
    with pytest.raises(ValueError):
        read_ac(run)


def test_block_sources_without_headings_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt rq_core a b\n.ends\n")
    with pytest.raises(ValueError):
        block_sources(tmp_path)


# TRIM RECORD
def test_read_trim_record():
    made_by, codes, model, transistors = read_trim_record(TRIM)
    assert made_by.startswith("Made by make model-trim at tt")
    assert list(codes) == [0, 8, 16, 24, 31]
    assert model[2] == pytest.approx(39.9)
    assert transistors[2] == pytest.approx(39.846)
    assert np.all(np.diff(transistors) > 0)


def test_read_trim_record_without_section_fails(tmp_path):
    path = tmp_path / "model.md"
    path.write_text(TRIM.read_text().replace("## Trim record", "## Other record"))
    with pytest.raises(ValueError, match="make model-trim"):
        read_trim_record(path)


def test_read_trim_record_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make model-trim"):
        read_trim_record(tmp_path / "model.md")


def test_read_trim_record_unparsed_line_fails(tmp_path):
    path = tmp_path / "model.md"
    path.write_text(TRIM.read_text().replace("| 24 | 45.100 |", "| 24 | n/a |"))
    with pytest.raises(ValueError, match="not numbers"):
        read_trim_record(path)


def test_read_trim_record_short_line_fails(tmp_path):
    path = tmp_path / "model.md"
    path.write_text(TRIM.read_text().replace("| 31 | 50.400 | 50.200 | 0.40 |", "| 31 | 50.400 | 50.200 |"))
    with pytest.raises(ValueError, match="cells"):
        read_trim_record(path)


# RUN NAME
def test_run_name_is_relative_to_its_project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ramquad.toml").write_text("")
    run = tmp_path / "build" / "signoff" / "ramquad"
    run.mkdir(parents=True)
    assert run_name(run) == "build/signoff/ramquad"
    assert str(tmp_path) not in run_name(run)


def test_run_name_outside_a_project_fails(tmp_path):
    run = tmp_path / "build" / "signoff" / "ramquad"
    run.mkdir(parents=True)
    with pytest.raises(ValueError, match="not inside"):
        run_name(run)
