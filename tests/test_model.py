import math

import numpy as np
import pytest

from model import (PARAMETER_NAMES, bias_body, buffer_harmonics, buffer_start, code_current, core_parameters,
                   final_values, fit_buffer, fit_charge, fit_transfer, impulse_band, offsets_from_currents,
                   offsets_from_finals, precharge_s, read_parameters, release_body, release_figures,
                   settle_duration, settling_tau, shape_current, unit_counts, write_parameters)
from wake import RELEASE_GAP


def bandpass_impulse(f0, q, step=2e-8, length=1e-3):
    # Impulse response of (w0/Q) s / (s^2 + (w0/Q) s + w0^2).
    time = np.arange(0, length, step)
    omega = 2 * math.pi * f0
    alpha = omega / (2 * q)
    damped = math.sqrt(omega**2 - alpha**2)
    response = 2 * alpha * np.exp(-alpha * time) * (np.cos(damped * time) - alpha / damped * np.sin(damped * time))
    return time, response


# IMPULSE RESPONSE
def test_impulse_band_known_answer():
    time, response = bandpass_impulse(40e3, 4)
    f0, q = impulse_band(time, response * 1e-12, 1e-12)
    assert f0 == pytest.approx(40e3, rel=2e-3)
    assert q == pytest.approx(4, rel=5e-3)


def test_impulse_band_tells_q_apart():
    time, response = bandpass_impulse(20e3, 8)
    f0, q = impulse_band(time, response, 1.0)
    assert f0 == pytest.approx(20e3, rel=2e-3)
    assert q == pytest.approx(8, rel=5e-3)


def test_impulse_band_garbled_fails():
    time, response = bandpass_impulse(40e3, 4)
    response[100] = np.nan
    with pytest.raises(ValueError):
        impulse_band(time, response, 1.0)


def test_impulse_band_empty_or_zero_fails():
    with pytest.raises(ValueError):
        impulse_band([], [], 1.0)
    time = np.arange(0, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        impulse_band(time, np.zeros_like(time), 1.0)


# CORE ADMITTANCES
def admittances(gm1=4e-6, gm2=4e-6, gm3=1e-6, c1=18e-12, c2=17e-12, frequency=40e3):
    omega = 2 * math.pi * frequency
    return {
        "bp_vin": complex(-gm3, 0),
        "bp_bp": complex(gm3 + 1e-8, omega * c1),
        "lp_lp": complex(2e-8, omega * c2),
        "lp_bp": -gm2 * complex(1, -omega * 50e-9),
        "bp_lp": gm1 * complex(1, -omega * 20e-9),
    }


def test_core_parameters_known_answer():
    values = core_parameters(admittances(), 40e3, 1e-6)
    assert values["C1"] == pytest.approx(18e-12)
    assert values["C2"] == pytest.approx(17e-12)
    assert values["G1"] == pytest.approx(1e-8)
    assert values["G2"] == pytest.approx(2e-8)
    assert values["TAU1"] == pytest.approx(20e-9)
    assert values["TAU2"] == pytest.approx(50e-9)
    assert values["GM1_CORE"] == pytest.approx(4e-6, rel=1e-3)
    assert values["GM3_CORE"] == pytest.approx(1e-6)


def test_core_parameters_swapped_sign_fails():
    swapped = admittances()
    swapped["lp_bp"] = -swapped["lp_bp"]
    with pytest.raises(ValueError):
        core_parameters(swapped, 40e3, 1e-6)


def test_core_parameters_missing_or_zero_fails():
    broken = admittances()
    broken["lp_lp"] = 0j
    with pytest.raises(ValueError):
        core_parameters(broken, 40e3, 1e-6)
    del broken["lp_lp"]
    with pytest.raises(KeyError):
        core_parameters(broken, 40e3, 1e-6)


# PARAMETERS
def test_write_parameters(tmp_path):
    values = {name: 1.5 for name in PARAMETER_NAMES}
    values["SHAPE1"] = np.array([2.0, -0.25, 1e-3])
    write_parameters(tmp_path / "p.svh", values)
    text = (tmp_path / "p.svh").read_text()
    assert "localparam int UNITS_ON = 1;" in text
    assert "localparam real C1 = 1.500000000e+00;" in text
    assert "localparam real SHAPE1 [3] = '{2.000000000000e+00, -2.500000000000e-01, 1.000000000000e-03};" in text
    read = read_parameters(text)
    assert read["SHAPE1[1]"] == -0.25
    assert read["C1"] == 1.5


def test_write_parameters_missing_or_nan_fails(tmp_path):
    values = {name: 1.0 for name in PARAMETER_NAMES}
    values["SHAPE2"] = [2.0, math.nan]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "p.svh", values)
    values["SHAPE2"] = []
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "p.svh", values)
    values["SHAPE2"] = [2.0]
    values["C1"] = math.nan
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "p.svh", values)
    del values["C1"]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "p.svh", values)


def test_cell_counts_of_the_core():
    assert unit_counts() == {"OTA1": 4, "OTA2": 4, "OTA3": 2}
    assert code_current(16, 42) == 1.0
    assert code_current(0, 42) == pytest.approx(42 / 58)


# OFFSETS
CORE = {"GM1": 4.4e-6, "GM2": 4.3e-6, "GM3": 1.1e-6, "G1": 2e-9, "G2": 3.5e-9}


def test_final_values_and_offsets_agree():
    parameters = dict(CORE, VOS1=-2.2e-3, VOS2=-1.8e-3)
    final_bp, final_lp = final_values(parameters)
    # bp settles where OTA2's output current is near zero, lp where OTA1 cancels OTA3
    assert final_bp == pytest.approx(1.8e-3, rel=2e-3)
    assert final_lp == pytest.approx(-2.2e-3 - 1.1e-6 / 4.4e-6 * 1.8e-3, rel=5e-3)
    offsets = offsets_from_finals(parameters, final_bp, final_lp)
    assert offsets["VOS1"] == pytest.approx(-2.2e-3, rel=1e-9)
    assert offsets["VOS2"] == pytest.approx(-1.8e-3, rel=1e-9)


def test_offsets_from_currents_refer_to_the_integrators():
    offsets = offsets_from_currents(CORE, -9.68e-9, 8.6e-9)
    assert offsets["VOS1"] == pytest.approx(-2.2e-3)
    assert offsets["VOS2"] == pytest.approx(2e-3)


# PRECHARGE RELEASE
def release_record(release=34e-6):
    time = np.arange(0, 36e-6, 0.05e-6)
    pre = np.where(time >= release, 1.8, 0.0)
    vcm = np.full_like(time, 0.8998)
    bp = np.where(time < release, 0.8998 - 0.25e-3, 0.8998 - 0.33e-3 + 1e-3 * (time - release) / 1e-6)
    lp = np.where(time < release, 0.8998 - 0.28e-3, 0.8998 - 0.38e-3)
    return {"time": time, "v(vcm)": vcm, "v(pre_n)": pre, "v(xdut.bp)": bp, "v(xdut.lp)": lp}


def test_release_figures_known_record():
    values = release_figures(release_record(), 1.8)
    assert values["HELD_BP"] == pytest.approx(-0.25e-3, abs=1e-9)
    assert values["HELD_LP"] == pytest.approx(-0.28e-3, abs=1e-9)
    # pre_n crosses half-way between samples, 25 ns early; bp climbs 1 mV/us after the release
    assert values["RELEASE_BP"] == pytest.approx(-0.08e-3 + 1e-3 * (RELEASE_GAP - 25e-9) / 1e-6, abs=1e-9)
    assert values["RELEASE_LP"] == pytest.approx(-0.10e-3, abs=1e-9)


def test_release_figures_without_release_fail():
    with pytest.raises(ValueError):
        release_figures(release_record(release=40e-6), 1.8)
    with pytest.raises(ValueError):
        release_figures(release_record(release=35.9e-6), 1.8)


def test_release_deck_drives_bias_and_precharge_in_order():
    body = release_body(1.8, 32e-6)
    assert "vbias bias_source 0 pwl(0 0 2u 0 2.005u 1.8)" in body
    assert "vpre pre_source 0 pwl(0 0 34u 0 34.005u 1.8)" in body
    assert "wrdata model_release.txt" in body
    assert precharge_s() == pytest.approx(32e-6)


# BUFFER START
def buffer_record(delay=8e-6, slew=2e6, tau=0.1e-6, offset=-30e-6, step=5e-9):
    # rq_buf_start's own steps, en at 10 us
    time = np.arange(0, 72e-6, step)
    out = np.zeros_like(time)
    level, awake = 1e-6, 0.0
    for index, moment in enumerate(time):
        if moment >= 10e-6:
            if awake < delay:
                awake += step
            else:
                change = (0.9 + offset - level) * step / tau
                level += max(-slew * step, min(slew * step, change))
        out[index] = level
    return {"time": time, "v(en)": np.where(time >= 10e-6, 1.8, 0.0), "v(bufout)": out, "v(mid)": np.full_like(time, 0.9)}


def test_buffer_start_recovers_the_start_model():
    values = buffer_start(buffer_record(), 1.8)
    assert values["BUFFER_DOWN"] == pytest.approx(1e-6)
    assert values["BUFFER_DELAY_S"] == pytest.approx(8e-6, abs=20e-9)
    assert values["BUFFER_SLEW"] == pytest.approx(2e6, rel=1e-3)
    assert values["BUFFER_TAU_S"] == pytest.approx(0.1e-6, rel=0.05)
    assert values["BUFFER_OFFSET"] == pytest.approx(-30e-6, abs=1e-7)


def test_buffer_that_never_starts_fails():
    record = buffer_record()
    record["v(bufout)"] = np.full_like(record["time"], 1e-6)
    with pytest.raises(ValueError):
        buffer_start(record, 1.8)


def test_settling_tau_inverts_settle_duration():
    for tau in (20e-9, 0.1e-6, 1e-6):
        duration = settle_duration(tau, 0.09, 2e6)
        assert settling_tau(0.09, 2e6, duration) == pytest.approx(tau, rel=1e-6)
    # slewing throughout is the shortest it can take
    with pytest.raises(ValueError):
        settling_tau(0.09, 2e6, (0.09 - 3e-3) / 2e6 * 0.9)


def test_bias_deck_writes_the_buffer_output():
    body = bias_body()
    assert body.count("save v(bufout)") == 1
    assert body.index("save v(bufout)") < body.index("\ntran ") < body.index("wrdata model_buffer.txt")


# OTA TRANSFER
# A curve with odd and even terms, zero current at 1.5 mV, reaching the limit at both ends.
SHAPE = np.array([2.0, 0.02, -1.5, 0.0, 0.4])
GM, IMAX, ZERO = 1e-6, 1e-7, 1.5e-3


def known_sweep(step=0.005):
    sweep = np.round(np.arange(-0.6, 0.6 + step / 2, step), 9)
    return sweep, shape_current(sweep - ZERO, GM, IMAX, SHAPE)


def test_fit_transfer_recovers_a_known_curve():
    sweep, current = known_sweep()
    fit = fit_transfer(sweep, current, GM, IMAX, terms=len(SHAPE))
    assert fit["shape"] == pytest.approx(SHAPE, abs=1e-6)
    assert fit["zero"] == pytest.approx(ZERO, abs=1e-9)
    assert fit["sweep_gm"] == pytest.approx(GM, rel=1e-6)
    assert fit["range"] == pytest.approx(0.6 - ZERO)
    # the model's own number of terms leaves the higher ones at zero
    fit = fit_transfer(sweep, current, GM, IMAX)
    assert fit["shape"][:len(SHAPE)] == pytest.approx(SHAPE, abs=1e-4)
    assert np.max(np.abs(fit["shape"][len(SHAPE):])) < 1e-3


def test_fit_transfer_keeps_the_gm_it_is_given():
    sweep, current = known_sweep()
    fit = fit_transfer(sweep, current, 1.01 * GM, IMAX)
    slope = (shape_current(1e-7, 1.01 * GM, IMAX, fit["shape"]) - shape_current(-1e-7, 1.01 * GM, IMAX, fit["shape"])) / 2e-7
    assert slope == pytest.approx(1.01 * GM, rel=1e-6)
    assert fit["sweep_gm"] == pytest.approx(GM, rel=1e-4)


def test_fit_transfer_refuses_a_missing_point():
    sweep, current = known_sweep()
    with pytest.raises(ValueError, match="missing"):
        fit_transfer(np.delete(sweep, 100), np.delete(current, 100), GM, IMAX)


def test_fit_transfer_refuses_a_short_or_broken_sweep():
    sweep, current = known_sweep()
    inside = np.abs(sweep) <= 0.1
    with pytest.raises(ValueError):
        fit_transfer(sweep[inside], current[inside], GM, IMAX)
    broken = current.copy()
    broken[30] = math.nan
    with pytest.raises(ValueError):
        fit_transfer(sweep, broken, GM, IMAX)
    with pytest.raises(ValueError, match="sign"):
        fit_transfer(sweep, np.abs(current) + 1e-9, GM, IMAX)


# CHARGE
def test_fit_charge_recovers_a_known_capacitance():
    sweep = np.round(np.arange(-0.6, 0.6001, 0.01), 9)
    reach = 0.5
    t = (sweep - ZERO) / reach
    capacitance = 80e-15 + 20e-15 * t - 30e-15 * t**2 + 5e-15 * t**3
    charge, residual = fit_charge(sweep, capacitance, ZERO, reach, terms=6)
    assert residual < 1e-9
    # less the slope at the origin: reach (20 t^2 / 2 - 30 t^3 / 3 + 5 t^4 / 4) fC
    assert charge == pytest.approx(reach * np.array([0, 10e-15, -10e-15, 1.25e-15, 0, 0]), abs=1e-22)


def test_fit_charge_refuses_a_missing_point_or_short_sweep():
    sweep = np.round(np.arange(-0.6, 0.6001, 0.01), 9)
    capacitance = 80e-15 + 20e-15 * sweep
    with pytest.raises(ValueError, match="missing"):
        fit_charge(np.delete(sweep, 7), np.delete(capacitance, 7), ZERO, 0.5)
    with pytest.raises(ValueError):
        fit_charge(sweep, capacitance, ZERO, 0.7)


# BUFFER
def test_fit_buffer_matches_the_harmonics():
    known = np.array([1.0, 3e-3, 2e-3, -8e-3, 0.02, 0.05, -0.2])
    amplitudes = np.array([0.05, 0.1, 0.2, 0.3, 0.4])
    harmonics = np.array([buffer_harmonics(known, amplitude) for amplitude in amplitudes])
    coefficients = fit_buffer(amplitudes, amplitudes, harmonics[:, 0], harmonics[:, 1])
    assert coefficients[0] == 1.0
    for amplitude, measured in zip(amplitudes, harmonics):
        for fitted, level in zip(buffer_harmonics(coefficients, amplitude), measured):
            # the fit leaves harmonics below -100 dBc to themselves
            if level > -100:
                assert fitted == pytest.approx(level, abs=0.5)


def test_fit_buffer_refuses_missing_or_bad_figures():
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    with pytest.raises(ValueError):
        fit_buffer(amplitudes, amplitudes, [-80, -74, -70], [-110, -100, -90, -80])
    with pytest.raises(ValueError):
        fit_buffer(amplitudes, amplitudes, [-80, -74, math.nan, -66], [-110, -100, -90, -80])
    with pytest.raises(ValueError):
        fit_buffer(amplitudes, [0.1, 0.2, 0.0, 0.4], [-80, -74, -70, -66], [-110, -100, -90, -80])
