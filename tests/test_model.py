import math

import numpy as np
import pytest

from model import code_current, core_parameters, impulse_band, unit_counts, write_parameters, PARAMETER_NAMES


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
    write_parameters(tmp_path / "p.svh", values)
    text = (tmp_path / "p.svh").read_text()
    assert "localparam int UNITS_ON = 1;" in text
    assert "localparam real C1 = 1.500000000e+00;" in text


def test_write_parameters_missing_or_nan_fails(tmp_path):
    values = {name: 1.0 for name in PARAMETER_NAMES}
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
