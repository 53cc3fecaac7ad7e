import numpy as np
import pytest

from spice_run import at_trim_conditions, with_mode
from wake import FLIPS, WAKES, change_body, change_figures, settling_inputs, wake_body, wake_figures

VDD = 1.8


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def wake_record(second_pre_delay=32e-6, second_ready_delay=80e-6, tau=10e-6):
    (first, first_end), (second, second_end) = WAKES
    time = np.linspace(0, second_end, int(round(second_end / 10e-9)) + 1)
    en = step(time, first) - step(time, first_end) + step(time, second)
    bias = step(time, first + 2e-6) - step(time, first_end) + step(time, second + 2e-6)
    pre = step(time, first + 34e-6) - step(time, first_end) + step(time, second + 2e-6 + second_pre_delay)
    ready = step(time, first + 60e-6) - step(time, first_end) + step(time, second + second_ready_delay)
    out = np.full_like(time, 0.9)
    decay = (time > first + 34e-6) & (time < first_end)
    out[decay] += 0.05 * np.exp(-(time[decay] - first - 34e-6) / tau)
    return {
        "time": time, "v(en)": en, "v(ref_en)": bias,
        "v(xdut.pre_n)": pre, "v(ready)": ready, "v(out)": out,
    }


# WAKE
def test_wake_figures_known_record():
    figures = wake_figures(wake_record(), VDD)
    assert figures["ready1_us"] == pytest.approx(60, abs=0.05)
    assert figures["ready2_us"] == pytest.approx(80, abs=0.05)
    assert figures["ready_us"] == pytest.approx(80, abs=0.05)
    assert figures["precharge_us"] == pytest.approx(32, abs=0.05)
    # 50 mV into 3 mV after 10 us * ln(50/3) = 28.1 us, from 34 us after en
    assert figures["settle1_us"] == pytest.approx(34 + 28.13, abs=0.05)
    assert figures["settle2_us"] == pytest.approx(0, abs=0.05)
    # READY of the first wake rises 2.1 us before the output is within 3 mV
    assert figures["ready_margin_us"] == pytest.approx(60 - (34 + 28.13), abs=0.05)


def test_settling_inputs_read_the_slowest_wake():
    record = wake_record()
    time = record["time"]
    first, first_end = WAKES[0]
    release = first + 34e-6
    record["v(vcm)"] = np.full_like(time, 0.9)
    # held 0.1 mV over vcm, a 2 mV step at the release, settling to -1 mV on bp and 0.5 mV on lp
    bp = np.where(time < release, 0.9001, 0.9001 + 0.002)
    bp = np.where(time > release + 1e-6, 0.899, bp)
    record["v(xdut.xafe.bp)"] = bp
    record["v(xdut.xafe.lp)"] = np.where(time < release, 0.9, 0.9005)
    record["v(out)"] = bp + 0.0003
    figures = wake_figures(record, VDD)
    inputs = settling_inputs(record, VDD, figures)
    assert inputs["slowest_wake"] == 1
    assert inputs["held_bp_mv"] == pytest.approx(0.1, abs=1e-6)
    assert inputs["release_bp_mv"] == pytest.approx(2, abs=1e-6)
    assert inputs["release_lp_mv"] == pytest.approx(0.5, abs=1e-6)
    assert inputs["final_bp_mv"] == pytest.approx(-1, abs=1e-6)
    assert inputs["final_lp_mv"] == pytest.approx(0.5, abs=1e-6)
    assert inputs["buffer_offset_mv"] == pytest.approx(0.3, abs=1e-6)


def test_wake_second_precharge_skipped_shows():
    figures = wake_figures(wake_record(second_pre_delay=0.0, second_ready_delay=2e-6), VDD)
    assert figures["precharge_us"] == pytest.approx(0, abs=0.05)
    assert figures["ready2_us"] == pytest.approx(2, abs=0.05)


def test_wake_missing_ready_fails():
    record = wake_record()
    record["v(ready)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        wake_figures(record, VDD)


def test_wake_output_still_moving_at_the_window_end_fails():
    # 50 mV with a 30 us time constant is still 0.6 mV off 126 us after the release.
    with pytest.raises(ValueError):
        wake_figures(wake_record(tau=30e-6), VDD)


def test_wake_record_short_of_the_window_fails():
    record = wake_record()
    kept = record["time"] <= WAKES[1][1] - 20e-6
    with pytest.raises(ValueError):
        wake_figures({name: values[kept] for name, values in record.items()}, VDD)


def test_wake_clock_stops_after_ready_and_restarts_before_the_second_wake():
    text = wake_body(16, VDD)
    (first, first_end), (second, second_end) = WAKES
    assert f"pulse(0 {VDD} {first * 1e6 - 10:g}u 10n 10n 490n 1u 101)" in text
    assert f"pulse(0 {VDD} {second * 1e6 - 10:g}u 10n 10n 490n 1u 101)" in text
    # en falls at the first window's end and rises again after 30 us of power-down
    assert f"{first_end * 1e6:g}u {VDD:g} {first_end * 1e6 + 0.01:g}u 0 {second * 1e6:g}u 0" in text
    assert f"tran 0.1u {second_end * 1e6:g}u 0 0.2u" in text


# TRIM CONDITIONS
def test_trim_conditions_replace_temperature_and_supply():
    header = "* ss_cold\n.option seed=3\n.temp 0\n.param vdd=1.7\n"
    moved = at_trim_conditions(header)
    assert ".temp 27\n" in moved and ".param vdd=1.8\n" in moved
    assert ".option seed=3" in moved and ".temp 0" not in moved


def test_trim_conditions_search_in_the_first_mode():
    header = "* ss_cold\n.temp 0\n.param vdd=1.7\n.param fsel=1.0\n"
    moved = at_trim_conditions(header)
    assert ".param fsel=0\n" in moved and "fsel=1" not in moved


# MODE
def test_mode_written_once_when_the_header_has_none():
    assert with_mode(".param vdd=1.8\n", "0").endswith(".param vdd=1.8\n.param fsel=0\n")
    assert with_mode(".param vdd=1.8\n.param fsel=1.0\n", "1.0").count("fsel") == 1


def test_mode_other_than_zero_or_one_fails():
    with pytest.raises(ValueError):
        with_mode(".param vdd=1.8\n", "2")
    with pytest.raises(ValueError):
        with_mode(".param vdd=1.8\n.param fsel=1.0\n", "0")


def change_record(fsel=1, settle_tau=10e-6, ready_delay=88e-6):
    end = FLIPS[-1][1]
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    levels = [fsel, 1 - fsel, fsel]
    fsel_wave = np.full_like(time, levels[0] * VDD)
    mode = np.full_like(time, levels[0] * VDD)
    pre = np.full_like(time, VDD)
    ready = np.full_like(time, VDD)
    out = np.full_like(time, 0.9)
    for (flip, window_end), level in zip(FLIPS, levels[1:]):
        inside = (time >= flip) & (time < window_end)
        fsel_wave[time >= flip] = level * VDD
        mode[time >= flip + 1.3e-6] = level * VDD
        pre[inside & (time < flip + 33.3e-6)] = 0
        ready[inside & (time < flip + ready_delay)] = 0
        ring = inside & (time > flip + 33.3e-6)
        out[ring] += 0.02 * np.exp(-(time[ring] - flip - 33.3e-6) / settle_tau)
    return {"time": time, "v(fsel)": fsel_wave, "v(xdut.mode)": mode, "v(xdut.pre_n)": pre,
            "v(ready)": ready, "v(out)": out}


def test_change_figures_known_record():
    figures = change_figures(change_record(), VDD, 1)
    # 20 mV decaying with 10 us to 3 mV takes ln(20/3) * 10 us after the release
    assert figures["change_settle_us"] == pytest.approx(33.3 + 10 * np.log(20 / 3), abs=0.05)
    assert figures["change_ready_us"] == pytest.approx(88, abs=0.02)
    assert figures["change_margin_us"] == pytest.approx(88 - 33.3 - 10 * np.log(20 / 3), abs=0.05)
    assert figures["change1_precharge_us"] == pytest.approx(32, abs=0.02)


def test_change_ready_before_settling_is_negative():
    figures = change_figures(change_record(settle_tau=25e-6, ready_delay=60e-6), VDD, 1)
    assert figures["change_margin_us"] < 0


def test_change_without_mode_edge_fails():
    record = change_record()
    record["v(xdut.mode)"] = np.full_like(record["time"], VDD)
    with pytest.raises(ValueError):
        change_figures(record, VDD, 1)


def test_change_flips_in_the_clock_low_phase_and_back():
    text = change_body(17, VDD, 1)
    first, second = (start for start, _ in FLIPS)
    assert f"pwl(0u 1.8 {first * 1e6:g}u 1.8 {first * 1e6 + 0.01:g}u 0 {second * 1e6:g}u 0 {second * 1e6 + 0.01:g}u 1.8)" in text
    # clock edges rise at whole microseconds after 20 us; each flip comes 0.7 us after one
    for flip in (first, second):
        assert round((flip * 1e6 - 20) % 1, 6) == 0.7


def test_trim_conditions_garbled_header_fails():
    with pytest.raises(ValueError):
        at_trim_conditions("* no temperature here\n.param vdd=1.7\n")


# WHOLE CIRCUIT TEXT
def test_whole_circuit_expands_root_and_places_en_edge():
    from spice_run import ROOT, whole_circuit

    text = whole_circuit(1.7, 10e-6)
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/rq_seq_cosim.so"' in text
    assert "ven en_source 0 pwl(0 0 1e-05 0 1.001e-05 1.7)" in text
    assert "vrst rst_source 0 1.7" in text


# CLOCK AFTER READY
def test_whole_circuit_clock_count_only_when_asked():
    from spice_run import whole_circuit

    assert "pulse(0 1.8 0.5u 10n 10n 490n 1u)\n" in whole_circuit(1.8, 10e-6)
    assert "pulse(0 1.8 0.5u 10n 10n 490n 1u 100)\n" in whole_circuit(1.8, 10e-6, 100)


def test_echo_burst_follows_the_clock_and_ends_the_record():
    import echo

    text = echo.echo_body(16, 1.8)
    burst_end = echo.BURST_START + echo.BURST_CYCLES / echo.BURST_HZ
    assert f"1u {echo.CLOCK_CYCLES})" in text
    assert f"(time < {burst_end})" in text
    assert f"tran 0.1u {burst_end + 2e-6} 0 0.1u" in text
    assert echo.SETTLED_CYCLES < echo.BURST_CYCLES


def test_thd_window_inside_the_record():
    import thd

    frequency = 35e3
    text = thd.sine_body(frequency, 1.7)
    start = thd.analysis_start(frequency)
    assert start == pytest.approx(thd.SINE_START + thd.SETTLING_PERIODS / frequency)
    stop = start + thd.PERIODS / frequency + 1e-6
    assert f"tran 0.1u {stop} 0 0.1u" in text
    assert f"sin(0.85 {thd.AMPLITUDE} {frequency} {thd.SINE_START})" in text
