import math

import numpy as np
import pytest

from measure import (
    bisect_code,
    error_pct,
    first_crossing,
    first_low,
    parse_figures,
    pick_code,
    read_columns,
    settle_time,
    thd_dbc,
    tone_amplitude,
)


# FIGURE LINES
def test_parse_figures_reads_name_value_lines():
    text = "junk\nf0_khz = 4.012e+01\n  q = 3.9\nnot = a number\n"
    assert parse_figures(text) == {"f0_khz": 40.12, "q": 3.9}


def test_parse_figures_of_garbage_is_empty():
    assert parse_figures("Error: measure out of interval\n") == {}


# COLUMNS
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-6 2\n")
    columns = read_columns(path, ["time", "v(out)"])
    assert list(columns["v(out)"]) == [1, 2]


def test_read_columns_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n")
    with pytest.raises(ValueError):
        read_columns(path, ["time", "v(ready)"])


def test_read_columns_empty_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n")
    with pytest.raises(ValueError):
        read_columns(path, ["time"])


def test_read_columns_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 abc\n")
    with pytest.raises(ValueError):
        read_columns(path, ["time", "v(out)"])


# CROSSINGS
def test_first_crossing_rising_and_falling():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 1, 2, 3, 2, 1, 0, 0, 0, 0], dtype=float)
    assert first_crossing(time, value, 1.5) == pytest.approx(2.5)
    assert first_crossing(time, value, 1.5, rising=False) == pytest.approx(5.5)


def test_first_crossing_after():
    time = np.arange(6, dtype=float)
    value = np.array([0, 1, 0, 0, 1, 1], dtype=float)
    assert first_crossing(time, value, 0.5, after=2) == pytest.approx(3.5)


def test_first_crossing_missing_fails():
    with pytest.raises(ValueError):
        first_crossing([0, 1, 2], [0, 0, 0], 0.5)


# SETTLING
def test_settle_time_of_exponential():
    time = np.linspace(0, 200e-6, 20001)
    value = 0.9 + 0.1 * np.exp(-time / 20e-6)
    # 100 mV decays into 3 mV after 20 us * ln(100/3) = 70.1 us
    assert settle_time(time, value, 0, 3e-3, 0.9) == pytest.approx(70.13e-6, rel=2e-3)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 200e-6, 20001)
    value = 0.9 + 0.1 * np.exp(-time / 20e-6)
    assert settle_time(time, value, 30e-6, 3e-3, 0.9) == pytest.approx(40.13e-6, rel=5e-3)


def test_settle_time_sign_does_not_matter():
    time = np.linspace(0, 200e-6, 20001)
    up = 0.9 + 0.1 * np.exp(-time / 20e-6)
    down = 0.9 - 0.1 * np.exp(-time / 20e-6)
    assert settle_time(time, up, 0, 3e-3, 0.9) == pytest.approx(settle_time(time, down, 0, 3e-3, 0.9))


def test_settle_time_never_settled_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        settle_time(time, time, 0, 1e-3, 0.0)


# TONES
def test_tone_amplitude_known_sine():
    time = np.linspace(0, 1e-3, 40001)
    value = 0.9 + 0.025 * np.sin(2 * math.pi * 40e3 * time + 0.7)
    assert tone_amplitude(time, value, 40e3, 0.2e-3, 12) == pytest.approx(0.025, rel=1e-3)


def test_tone_amplitude_rejects_other_frequency():
    time = np.linspace(0, 1e-3, 40001)
    value = 0.05 * np.sin(2 * math.pi * 80e3 * time)
    assert tone_amplitude(time, value, 40e3, 0.2e-3, 12) < 1e-4


def test_tone_amplitude_short_record_fails():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.zeros(101), 40e3, 0, 12)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 1e-3, 100001)
    phase = 2 * math.pi * 40e3 * time
    value = np.sin(phase) + 0.01 * np.sin(3 * phase) + 0.01 * np.cos(2 * phase)
    # sqrt(2) x 1% is -36.99 dBc
    assert thd_dbc(time, value, 40e3, 0.1e-3, 16) == pytest.approx(-36.99, abs=0.05)


def test_thd_of_pure_sine_is_low():
    time = np.linspace(0, 1e-3, 100001)
    value = 0.025 * np.sin(2 * math.pi * 40e3 * time)
    assert thd_dbc(time, value, 40e3, 0.1e-3, 16) < -80


def test_thd_short_record_fails():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(ValueError):
        thd_dbc(time, np.zeros(101), 40e3, 0, 16)


# TRIM
def test_pick_code_nearest_target():
    measured = {15: 39.0e3, 16: 40.3e3, 17: 41.0e3}
    assert pick_code(measured, 40e3) == 16


def test_pick_code_order_does_not_matter():
    forward = {0: 30e3, 1: 39.9e3, 2: 40.2e3}
    backward = dict(reversed(list(forward.items())))
    assert pick_code(forward, 40e3) == pick_code(backward, 40e3) == 1


def test_pick_code_falling_curve():
    measured = {0: 50e3, 1: 40.4e3, 2: 39.8e3, 3: 30e3}
    assert pick_code(measured, 40e3) == 2


def test_pick_code_empty_or_garbled_fails():
    with pytest.raises(ValueError):
        pick_code({}, 40e3)
    with pytest.raises(ValueError):
        pick_code({3: float("nan")}, 40e3)
    with pytest.raises(ValueError):
        pick_code({3: -1.0}, 40e3)


def rising(step=700.0, start=29e3):
    return {code: start + step * code + 3.0 * code * code for code in range(32)}


def test_bisect_code_picks_as_the_full_scan():
    curve = rising()
    # Targets on, between and at the midpoint of codes, and outside the range at both ends.
    targets = [25e3, 29e3, 29.3e3, 29.5e3, 40e3, 41.2e3, 47.77e3, 54e3, 55e3, 60e3]
    targets += [(curve[code] + curve[code + 1]) / 2 + shift for code in range(31) for shift in (-1, 1)]
    for target in targets:
        code, measured = bisect_code(curve.__getitem__, target)
        assert code == pick_code(curve, target), target
        assert len(measured) <= 7


def test_bisect_code_visits_msb_first_then_neighbours():
    curve = rising()
    code, measured = bisect_code(curve.__getitem__, curve[17] + 100)
    assert code == 17
    assert list(measured) == [16, 24, 20, 18, 17, 19]


def test_bisect_code_at_each_end():
    curve = rising()
    assert bisect_code(curve.__getitem__, curve[0] - 500)[0] == 0
    assert bisect_code(curve.__getitem__, curve[0] + 100)[0] == 0
    assert bisect_code(curve.__getitem__, curve[1] - 100)[0] == 1
    assert bisect_code(curve.__getitem__, curve[31] + 500)[0] == 31
    assert bisect_code(curve.__getitem__, curve[30] + 100)[0] == 30
    assert bisect_code(curve.__getitem__, curve[31] - 100)[0] == 31


def test_bisect_code_non_monotonic_step_fails():
    curve = rising()
    target = curve[17] + 100
    for code, f0 in ((16, curve[18] + 50), (16, curve[17] + 50), (19, curve[18] - 50)):
        broken = dict(curve)
        broken[code] = f0
        with pytest.raises(ValueError):
            bisect_code(broken.__getitem__, target)


def test_bisect_code_missing_or_garbled_fails():
    curve = rising()
    del curve[15]
    with pytest.raises(KeyError):
        bisect_code(curve.__getitem__, 40e3)
    curve = rising()
    curve[14] = float("nan")
    with pytest.raises(ValueError):
        bisect_code(curve.__getitem__, 40e3)


def test_error_pct_both_sides():
    assert error_pct(41.6e3, 40e3) == pytest.approx(4.0)
    assert error_pct(38.4e3, 40e3) == pytest.approx(4.0)


def test_first_low_names_the_earliest_signal_under_the_level():
    time = np.arange(10.0)
    ready = np.array([0, 0, 1, 1, 1, 1, 1, 0, 1, 1.0])
    pre_n = np.array([0, 1, 1, 1, 1, 0, 1, 1, 1, 1.0])
    assert first_low(time, {"READY": ready, "pre_n": pre_n}, 0.5, 2.0) == ("pre_n", 5.0)
    assert first_low(time, {"READY": ready}, 0.5, 2.0) == ("READY", 7.0)
    assert first_low(time, {"READY": ready, "pre_n": pre_n}, 0.5, 8.0) is None
