import math

import numpy as np
import pytest

from model import (PARAMETER_NAMES, buffer_harmonics, code_current, core_parameters, fit_buffer, fit_charge,
                   fit_transfer, impulse_band, read_parameters, shape_current, unit_counts, write_parameters)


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
