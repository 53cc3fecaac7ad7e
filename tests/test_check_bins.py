from pathlib import Path

import pytest

from check_bins import check, geometries, kit_header, model_faults

CASES = Path(__file__).parent / "cases"


def test_geometries_read_devices_once_and_skip_comments():
    found = geometries((CASES / "bins.spice").read_text())
    assert found == [
        ("sky130_fd_pr__nfet_01v8_lvt", "6", "0.5", "4"),
        ("sky130_fd_pr__pfet_01v8", "2", "8", "1"),
        ("sky130_fd_pr__pfet_01v8", "4", "8", "2"),
    ]


def test_model_faults_picks_fatal_lines_only():
    log = "Warning: Eta0 is negative.\nFatal: Pclm = -0.65 is not positive.\nv(d) = 0.9\n"
    assert model_faults(log) == ["Fatal: Pclm = -0.65 is not positive."]


def test_known_bad_bins_fail_and_good_bin_passes(tmp_path):
    assert check(("sky130_fd_pr__pfet_01v8", "4", "8", "2"), "tt", tmp_path)
    assert check(("sky130_fd_pr__nfet_01v8_lvt", "6", "0.5", "4"), "ss", tmp_path)
    assert check(("sky130_fd_pr__pfet_01v8", "2", "8", "1"), "ff", tmp_path) == []


def test_unknown_process_fails(monkeypatch):
    with pytest.raises(FileNotFoundError):
        kit_header("nokit")
