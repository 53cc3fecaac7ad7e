import numpy as np
import pytest

from spice_run import at_trim_conditions
from wake import wake_figures

VDD = 1.8


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def wake_record(second_pre_delay=32e-6, second_ready_delay=80e-6):
    time = np.linspace(0, 600e-6, 60001)
    en = step(time, 30e-6) - step(time, 300e-6) + step(time, 330e-6)
    bias = step(time, 32e-6) - step(time, 300e-6) + step(time, 332e-6)
    pre = step(time, 64e-6) - step(time, 300e-6) + step(time, 332e-6 + second_pre_delay)
    ready = step(time, 112e-6) - step(time, 300e-6) + step(time, 330e-6 + second_ready_delay)
    out = np.full_like(time, 0.9)
    decay = (time > 64e-6) & (time < 300e-6)
    out[decay] += 0.05 * np.exp(-(time[decay] - 64e-6) / 20e-6)
    return {
        "time": time, "v(en)": en, "v(ref_en)": bias,
        "v(xdut.pre_n)": pre, "v(ready)": ready, "v(out)": out,
    }


# WAKE
def test_wake_figures_known_record():
    figures = wake_figures(wake_record(), VDD)
    assert figures["ready1_us"] == pytest.approx(82, abs=0.05)
    assert figures["ready2_us"] == pytest.approx(80, abs=0.05)
    assert figures["ready_us"] == pytest.approx(82, abs=0.05)
    assert figures["precharge_us"] == pytest.approx(32, abs=0.05)
    # 50 mV into 3 mV after 20 us * ln(50/3) = 56.3 us, from 34 us after en
    assert figures["settle1_us"] == pytest.approx(34 + 56.27, abs=0.1)
    assert figures["settle2_us"] == pytest.approx(0, abs=0.05)
    # READY of the first wake rises 8.3 us before the output is within 3 mV
    assert figures["ready_margin_us"] == pytest.approx(82 - (34 + 56.27), abs=0.1)


def test_wake_second_precharge_skipped_shows():
    figures = wake_figures(wake_record(second_pre_delay=0.0, second_ready_delay=2e-6), VDD)
    assert figures["precharge_us"] == pytest.approx(0, abs=0.05)
    assert figures["ready2_us"] == pytest.approx(2, abs=0.05)


def test_wake_missing_ready_fails():
    record = wake_record()
    record["v(ready)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        wake_figures(record, VDD)


# TRIM CONDITIONS
def test_trim_conditions_replace_temperature_and_supply():
    header = "* ss_cold\n.option seed=3\n.temp 0\n.param vdd=1.7\n"
    moved = at_trim_conditions(header)
    assert ".temp 27\n" in moved and ".param vdd=1.8\n" in moved
    assert ".option seed=3" in moved and ".temp 0" not in moved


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
