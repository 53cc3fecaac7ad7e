import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import error_pct, first_crossing, read_columns, settle_time, thd_dbc, tone_amplitude
from spice_run import ROOT, corner, need, run_deck
from thd import AMPLITUDE, PERIODS, SETTLING_PERIODS, SINE_START, analysis_start
from trim import F0_MEASURE, MODE_HZ, bench_body, set_code
from wake import AWAKE, RELEASE_GAP, TOLERANCE, final_value, us

CODE_MID = 16
STEP_S = 5e-9
CLOCK_S = 1e-6
EN_RISE_S = 10e-6
IMPULSE_S = 150e-6
IMPULSE_END_S = 1.2e-3
# Small enough that OTA3's curve stays within 1e-4 of linear.
IMPULSE_V = 1e-4
LARGE_SIGNAL_V = 0.3
MODEL_SOURCES = ["model/rq_bias.sv", "model/rq_filter.sv", "model/rq_buf.sv", "model/rq_buf_start.sv",
                 "model/rq_ramquad.sv",
                 "model/rq_model_bench.sv", "rtl/rq_seq.sv"]
PARAMETER_NAMES = ["UNITS_ON", "CODE_MID", "START_S", "GM1", "GM2", "GM3", "GM_EXPONENT",
                   "IMAX1", "IMAX2", "IMAX3", "TAU1", "TAU2", "C1", "C2", "G1", "G2", "VOS1", "VOS2",
                   "STEP_S", "CLOCK_S", "EN_RISE_S", "VCM", "MODE_RATIO", "MODE_MEASURED"]
INTEGER_PARAMETERS = {"UNITS_ON", "CODE_MID", "MODE_MEASURED"}
# Settling from precharge and the buffer's start. The wake bench's figures can set the held
# values, the release steps and the buffer's offset, and VOS1 and VOS2 through offsets_from_finals.
SETTLING_NAMES = ["HELD_BP", "HELD_LP", "RELEASE_BP", "RELEASE_LP", "BUFFER_DOWN", "BUFFER_DELAY_S",
                  "BUFFER_SLEW", "BUFFER_TAU_S", "BUFFER_OFFSET"]
PARAMETER_NAMES += SETTLING_NAMES


# CELL COUNTS
def count_instances(path, pattern):
    count = sum(1 for line in Path(path).read_text().splitlines() if re.match(pattern, line))
    if count == 0:
        raise ValueError(f"{path}: no instance matches {pattern}")
    return count


def unit_counts():
    core = ROOT / "cells" / "rq_core.spice"
    return {ota: count_instances(core, rf"X{ota}[A-Z]\s") for ota in ("OTA1", "OTA2", "OTA3")}


def units_on():
    return count_instances(ROOT / "cells" / "rq_bias.spice", r"XON\d+\s")


def code_current(code, on):
    # DAC current over the mid code's: I1 = Iu (units on + code).
    return (on + code) / (on + CODE_MID)


# REUSED BENCHES
def deck_body(name):
    # A project deck without its title, its .end, the cells that run_deck includes and its
    # default fsel, which the header sets.
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end" or line.startswith(".include cells/") or re.match(r"\.param\s+fsel\s*=", line):
            continue
        body.append(line.replace(".include benches/", f".include {ROOT / 'benches'}/"))
    return "\n".join(body)


# UNIT BENCH
def unit_body(vdd, currents):
    # One unit for each current, output held at mid-supply: small-signal gm, then the output
    # current at +- LARGE_SIGNAL_V, and a follower for the offset.
    lines = [f"vdd vdda 0 {vdd}", f"vmid mid 0 {vdd / 2}"]
    control = []
    for name, current in currents.items():
        lines += [
            f"i{name} vdda ib{name} dc {current}",
            f"vsig{name} sig{name} 0 dc {vdd / 2} ac 1",
            f"x{name} vdda 0 sig{name} mid out{name} ib{name} rq_ota",
            f"vshort{name} out{name} mid 0",
            f"ihigh{name} vdda ibhigh{name} dc {current}",
            f"x{name}high vdda 0 high mid outhigh{name} ibhigh{name} rq_ota",
            f"vshorthigh{name} outhigh{name} mid 0",
            f"ilow{name} vdda iblow{name} dc {current}",
            f"x{name}low vdda 0 low mid outlow{name} iblow{name} rq_ota",
            f"vshortlow{name} outlow{name} mid 0",
            f"ifollow{name} vdda ibfollow{name} dc {current}",
            f"x{name}follow vdda 0 mid follow{name} follow{name} ibfollow{name} rq_ota",
        ]
        control += [
            f"let imax_{name} = (i(vshorthigh{name}) - i(vshortlow{name}))/2",
            f"let offset_{name} = v(follow{name}) - v(mid)",
            f"print imax_{name}",
            f"print offset_{name}",
        ]
    lines += [f"vhigh high 0 {vdd / 2 + LARGE_SIGNAL_V}", f"vlow low 0 {vdd / 2 - LARGE_SIGNAL_V}"]
    ac = ["ac lin 1 100 100"] + [
        f"let gm_{name} = real(i(vshort{name}))\nprint gm_{name}" for name in currents
    ]
    return "\n".join(lines + [".control", "set num_threads=1", "op"] + control + ac + [".endc"])


# OTA TRANSFER
# Each group's unit at its share of the group's current, output held at mid-supply, swept as the
# core drives it: OTA1's inverting input (lp) against vcm, OTA2's non-inverting input (bp) against
# vcm, and OTA3 about a fixed common mode, since vin and bp move together near f0. The sweep
# reaches the tails' limit well inside its ends at every corner, and OTA1 and OTA2 see about the
# output's swing, 0.4 V at 800 mVpp.
SWEEP_V = 0.6
SWEEP_STEP_V = 0.005
SWEEP_DRIVES = {"one": ("mid", "-"), "two": ("+", "mid"), "three": ("+/2", "-/2")}
# The input that the core drives from bp or lp, whose charge loads that node.
CORE_PINS = {"one": "inn", "two": "inp", "three": "inn"}
# The fit must hold for at least this much either side of the zero-current input.
SWEEP_LEAST_V = 0.15
# The curve is a polynomial in u = y / sqrt(SHAPE_SPREAD^2 + y^2), y = x gm / imax, which
# saturates as the tails do; a plain polynomial in x needs far more terms to turn flat. 19 terms
# hold the harmonics of a sine through the curve within 3% of those of the sweep itself from
# 6 to 400 mV.
SHAPE_TERMS = 19
SHAPE_SPREAD = 2.0
# Weights 1 / (|x| + SHAPE_KNEE_V), so that the few ppm of curvature near the origin that set
# the THD at small levels are not traded for the knee.
SHAPE_KNEE_V = 0.02
SHAPE_WORST_RESIDUAL = 1e-3

# CHARGE
# At 40 kHz a unit's second harmonic is 2.5 to 7 dB above its DC sweep's at 25 mV: the charge of
# the tail and the input devices moves with the input as one side turns off, and draws currents
# in step with dv/dt. The same unit at each point of a coarser sweep gives, from an ac run, the
# capacitance of its output and of its core-side input against the input. It turns over several
# times within the sweep, so its fit takes 28 powers of x / SHAPE_RANGE, and the charge, its
# integral, one more. The linear part is the core's (C1, C2 and the TAUs), so the model takes the
# charge less its slope at the origin.
CHARGE_STEP_V = 0.01
CHARGE_TERMS = 29
# The weights leave the fit loosest at the sweep's ends, 7% of the largest capacitance at tt; a
# broken sweep misses by far more.
CHARGE_WORST_RESIDUAL = 0.15
TRANSFER_NAMES = ["SHAPE_TERMS", "SHAPE_SPREAD", "SHAPE1", "SHAPE2", "SHAPE3", "SHAPE_RANGE1", "SHAPE_RANGE2",
                  "SHAPE_RANGE3", "CHARGE_TERMS", "CHARGE_OUT1", "CHARGE_OUT2", "CHARGE_OUT3", "CHARGE_IN1",
                  "CHARGE_IN2", "CHARGE_IN3", "BUFFER_TERMS", "BUFFER_SHAPE", "BUFFER_RANGE"]
PARAMETER_NAMES += TRANSFER_NAMES
INTEGER_PARAMETERS |= {"SHAPE_TERMS", "CHARGE_TERMS", "BUFFER_TERMS"}


def transfer_body(vdd, currents, frequency):
    # Every operating point of the sweep needs gmin stepping, so its direct Newton iteration is
    # skipped.
    lines = [".option noopiter", f"vdd vdda 0 {vdd}", f"vmid mid 0 {vdd / 2}", "vsweep sweep 0 dc 0 ac 1"]
    nodes = {"mid": None, "+": ("sweep", "0", 1), "-": ("0", "sweep", 1), "+/2": ("sweep", "0", 0.5),
             "-/2": ("0", "sweep", 0.5)}
    for name, current in currents.items():
        pins = []
        for pin, drive in zip(("inp", "inn"), SWEEP_DRIVES[name]):
            if nodes[drive] is None:
                pins.append("mid")
                continue
            plus, minus, gain = nodes[drive]
            lines.append(f"e{pin}{name} {pin}{name} mid {plus} {minus} {gain}")
            pins.append(f"{pin}{name}")
        lines += [
            f"i{name} vdda ib{name} dc {current}",
            f"x{name} vdda 0 {pins[0]} {pins[1]} out{name} ib{name} rq_ota",
            f"vshort{name} out{name} mid 0",
        ]
    columns = " ".join(f"i(vshort{name})" for name in currents)
    points = int(round(2 * SWEEP_V / CHARGE_STEP_V)) + 1
    charges = []
    for name in currents:
        # capacitance out of the output, and into the core-side input from its source
        charges += [f"  let output_{name}[k] = imag(i(vshort{name}))/omega",
                    f"  let input_{name}[k] = -imag(i(e{CORE_PINS[name]}{name}))/omega"]
    vectors = [f"{kind}_{name}" for name in currents for kind in ("output", "input")]
    # The record's own vectors take other names, or wrdata finds the const plot's first.
    return "\n".join(lines + [
        ".control", "set num_threads=1",
        "* STATIC", f"dc vsweep {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata model_transfer.txt {columns}",
        "* CHARGE",
        "* Each point starts from an empty plot list, so a failed operating point leaves nothing behind.",
        "setplot const", f"let level = vector({points})*{CHARGE_STEP_V} - {SWEEP_V}",
        *[f"let {vector} = vector({points})*0" for vector in vectors],
        f"let omega = 2*pi*{frequency}", "let k = 0", f"while k < {points}", "  let point = level[k]",
        "  alter vsweep dc = $&point", "  destroy all", f"  ac lin 1 {frequency} {frequency}", *charges,
        "  let k = k + 1", "end",
        "setplot new", "let charge_sweep = const.level", *[f"let c_{vector} = const.{vector}" for vector in vectors],
        "setscale charge_sweep", f"wrdata model_charge.txt {' '.join('c_' + vector for vector in vectors)}", ".endc"])


def compress(y, spread=SHAPE_SPREAD):
    return y / np.sqrt(spread**2 + y**2)


def shape_current(x, gm, imax, shape, spread=SHAPE_SPREAD):
    # The model's unit current at the measured bias, x from the zero-current input.
    u = compress(np.asarray(x, dtype=float) * gm / imax, spread)
    return imax * u * np.polynomial.polynomial.polyval(u, shape)


def fit_transfer(sweep, current, gm, imax, terms=SHAPE_TERMS, spread=SHAPE_SPREAD):
    # A DC sweep of the unit's output current against its differential input, fitted about the
    # input of zero current, so that the offset stays out of the curve. Returns the coefficients
    # of u^1 to u^terms over imax, scaled so that the slope at the origin is gm, the input range
    # either side of the origin, and the sweep's own slope there.
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(sweep) != len(current) or len(sweep) < 4 * terms:
        raise ValueError(f"sweep of {len(sweep)} points against {len(current)} currents")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(current))):
        raise ValueError("sweep is not finite")
    if not (gm > 0 and imax > 0):
        raise ValueError(f"gm {gm} and imax {imax} must be positive")
    steps = np.diff(sweep)
    if steps[0] <= 0 or np.any(np.abs(steps / steps[0] - 1) > 1e-6):
        raise ValueError("sweep is not evenly spaced: a point is missing or out of order")
    signs = np.nonzero(np.diff(np.sign(current)) != 0)[0]
    if len(signs) != 1:
        raise ValueError(f"output current changes sign {len(signs)} times, not once")
    below = signs[0]
    zero = sweep[below] - current[below] * (sweep[below + 1] - sweep[below]) / (current[below + 1] - current[below])
    reach = min(sweep[-1] - zero, zero - sweep[0])
    if reach < SWEEP_LEAST_V:
        raise ValueError(f"sweep reaches {reach * 1e3:.0f} mV from the zero-current input, not {SWEEP_LEAST_V * 1e3:.0f}")
    if min(current[-1], -current[0]) < 0.9 * imax:
        raise ValueError("sweep does not reach the output limit at both ends")

    # CURVE
    # The line between the two points about the zero misses it by the curve's bend; a first fit
    # with a constant term moves the zero onto the curve's.
    for constant in (True, False):
        x = sweep - zero
        u = compress(x * gm / imax, spread)
        weight = 1 / (np.abs(x) + SHAPE_KNEE_V)
        basis = u[:, None] * np.polynomial.chebyshev.chebvander(u, terms - 1)
        if constant:
            basis = np.hstack([np.ones((len(u), 1)), basis])
        solution = np.linalg.lstsq(basis * weight[:, None], current / imax * weight, rcond=None)[0]
        if constant:
            slope = np.polynomial.chebyshev.cheb2poly(solution[1:])[0] / spread
            zero -= solution[0] / slope * imax / gm
    shape = np.polynomial.chebyshev.cheb2poly(solution)
    reach = min(sweep[-1] - zero, zero - sweep[0])
    residual = np.max(np.abs(shape_current(x, gm, imax, shape, spread) - current)) / imax
    if residual > SHAPE_WORST_RESIDUAL:
        raise ValueError(f"curve misses the sweep by {residual:.2g} of imax")

    # SLOPE AT THE ORIGIN
    sweep_gm = gm * shape[0] / spread
    return {"shape": shape * spread / shape[0], "zero": zero, "range": reach, "sweep_gm": sweep_gm,
            "residual": residual}


def fit_charge(sweep, capacitance, zero, reach, terms=CHARGE_TERMS):
    # Capacitance against the input from the ac sweep, fitted about the static curve's zero;
    # returns the coefficients of t^1 to t^terms, t = x / reach, of the charge less its slope at
    # the origin, so the first is zero, and the fit's worst miss over the largest capacitance.
    sweep = np.asarray(sweep, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(sweep) != len(capacitance) or len(sweep) < 2 * terms:
        raise ValueError(f"charge sweep of {len(sweep)} points against {len(capacitance)} values")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(capacitance))):
        raise ValueError("charge sweep is not finite")
    steps = np.diff(sweep)
    if steps[0] <= 0 or np.any(np.abs(steps / steps[0] - 1) > 1e-6):
        raise ValueError("charge sweep is not evenly spaced: a point is missing or out of order")
    if not (reach > 0 and sweep[0] <= zero - reach + 1e-9 and sweep[-1] >= zero + reach - 1e-9):
        raise ValueError(f"charge sweep does not cover {reach} V about {zero} V")
    t = (sweep - zero) / reach
    inside = np.abs(t) <= 1 + 1e-9
    weight = 1 / (np.abs(sweep[inside] - zero) + SHAPE_KNEE_V)
    series = np.polynomial.chebyshev.chebfit(t[inside], capacitance[inside], terms - 1, w=weight)
    residual = np.max(np.abs(np.polynomial.chebyshev.chebval(t[inside], series) - capacitance[inside]))
    residual /= np.max(np.abs(capacitance[inside]))
    if residual > CHARGE_WORST_RESIDUAL:
        raise ValueError(f"charge fit misses the capacitance by {residual:.2g} of its largest value")
    slope = np.polynomial.chebyshev.cheb2poly(series)
    slope[0] = 0.0
    charge = reach * slope / np.arange(1, len(slope) + 1)
    return np.concatenate([charge, np.zeros(terms - len(charge))]), residual


# BUFFER TRANSFER
# benches/buf.sp reads the buffer's harmonics for sines at the mode's frequency. Its static
# transfer is far more linear than that, so the model's static polynomial is fitted to those
# harmonics' magnitudes; their phases are lost, which matters only where the buffer's harmonics
# come near the core's.
# At ss_cold the buffer's third harmonic climbs steeply as it nears its input range: on the
# drawn buffer in the second mode by 23 dB from 200 to 300 mV and 20 dB more to 400 mV, which
# powers up to the ninth missed by 1.3 dB at 300 mV. Powers up to the eleventh give ten
# coefficients for the ten measured harmonics.
BUFFER_AMPLITUDES_MV = [50, 100, 200, 300, 400]
BUFFER_TERMS = 11
# Harmonics that matter: within the fit's tolerance down to this level.
BUFFER_FLOOR_DBC = -100
BUFFER_TOLERANCE_DB = 1.0


def harmonic_matrix(amplitude, terms, harmonics=(2, 3), points=256):
    # Each power's harmonic, projected onto cos for even and sin for odd harmonics.
    phase = 2 * math.pi * np.arange(points) / points
    rows = []
    for harmonic in harmonics:
        wave = np.cos(harmonic * phase) if harmonic % 2 == 0 else np.sin(harmonic * phase)
        rows.append([2 * np.mean((amplitude * np.sin(phase)) ** power * wave) for power in range(2, terms + 1)])
    return np.array(rows)


def buffer_harmonics(coefficients, amplitude, points=256):
    # HD2 and HD3 in dBc of a sine through in + sum(coefficients[k] in^(k + 1)).
    phase = 2 * math.pi * np.arange(points) / points
    wave = amplitude * np.sin(phase)
    spectrum = np.abs(np.fft.rfft(np.polynomial.polynomial.polyval(wave, np.concatenate([[0], coefficients]))))
    return [20 * math.log10(max(spectrum[k], 1e-300) / spectrum[1]) for k in (2, 3)]


def fit_buffer(amplitudes, fundamentals, hd2_dbc, hd3_dbc, terms=BUFFER_TERMS):
    # Coefficients of in^1 to in^terms, the first one, so that a sine of each amplitude gives
    # HD2 and HD3 of the measured magnitudes.
    data = [np.asarray(values, dtype=float) for values in (amplitudes, fundamentals, hd2_dbc, hd3_dbc)]
    if len({len(values) for values in data}) != 1 or len(data[0]) < 3:
        raise ValueError("buffer harmonics: unequal or too few amplitudes")
    if not all(np.all(np.isfinite(values)) for values in data) or np.any(data[0] <= 0) or np.any(data[1] <= 0):
        raise ValueError("buffer harmonics are not finite and positive")
    amplitudes, fundamentals, hd2_dbc, hd3_dbc = data
    rows, targets = [], []
    for amplitude, fundamental, hd2, hd3 in zip(amplitudes, fundamentals, hd2_dbc, hd3_dbc):
        # each harmonic's error over its own size, so that the fit holds in dB at every level
        target = fundamental * 10 ** (np.array([hd2, hd3]) / 20)
        rows.append(harmonic_matrix(amplitude, terms) / target[:, None])
        targets.append(np.ones(2))
    solution = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)[0]
    coefficients = np.concatenate([[1.0], solution])
    for amplitude, hd2, hd3 in zip(amplitudes, hd2_dbc, hd3_dbc):
        for measured, fitted in zip((hd2, hd3), buffer_harmonics(coefficients, amplitude)):
            if measured > BUFFER_FLOOR_DBC and abs(fitted - measured) > BUFFER_TOLERANCE_DB:
                raise ValueError(f"buffer fit gives {fitted:.1f} dBc against {measured:.1f} at {amplitude * 1e3:g} mV")
    return coefficients


# CORE ADMITTANCES
def probe_body(vdd, frequency):
    # The analog top with bp and lp brought out, each held at mid-supply by a source, at mid code.
    afe = (ROOT / "cells" / "rq_afe.spice").read_text()
    afe, renamed = re.subn(r"(?m)^\.subckt rq_afe (.*)$", r".subckt rq_afe_probe \1 bp lp", afe)
    bench = (ROOT / "benches" / "afe_bench.inc").read_text()
    bench, placed = re.subn(r"(?m)^(xdut .* out) rq_afe$", r"\1 bp lp rq_afe_probe", bench)
    if renamed != 1 or placed != 1:
        raise ValueError("rq_afe or its bench no longer has the expected instance lines")
    measures = []
    for drive, names in (("vinput", ["vbp"]), ("vbp", ["vbp", "vlp"]), ("vlp", ["vbp", "vlp"])):
        measures.append(f"alter {drive} acmag=1\nac lin 1 {frequency} {frequency}")
        node = {"vinput": "vin", "vbp": "bp", "vlp": "lp"}[drive]
        for name in names:
            # current into the circuit at the held node, over the driven voltage
            measures.append(f"let y = -i({name})/v({node})")
            key = f"y_{name[1:]}_{node}"
            measures.append(f"let {key}_re = real(y)\nlet {key}_im = imag(y)\nprint {key}_re\nprint {key}_im")
        measures.append(f"alter {drive} acmag=0")
    # The operating point's currents out of the core into the held nodes are the units' offset
    # currents.
    return f"""{afe}
{bench}
vbp bp 0 dc {vdd / 2} ac 0
vlp lp 0 dc {vdd / 2} ac 0
.control
set num_threads=1
op
let offset_bp = i(vbp)
let offset_lp = i(vlp)
print offset_bp
print offset_lp
alter vinput acmag=0
{chr(10).join(measures)}
.endc
"""


def core_parameters(admittances, frequency, gm3):
    # admittances: current into the core at the held bp or lp over the driven node's voltage.
    # The bp node's real part holds OTA3's gm and the losses; the cross terms carry each
    # integrator's gm with its excess phase, taken as a delay (negative for a lead).
    omega = 2 * math.pi * frequency
    y_bp_bp, y_lp_lp = admittances["bp_bp"], admittances["lp_lp"]
    y_lp_bp, y_bp_lp = admittances["lp_bp"], admittances["bp_lp"]
    for name, value in admittances.items():
        if not np.isfinite(value) or value == 0:
            raise ValueError(f"admittance {name} is {value}")
    gm2, gm1 = -y_lp_bp, y_bp_lp
    if gm2.real <= 0 or gm1.real <= 0:
        raise ValueError("integrator gm of the wrong sign: bp must drive lp up, lp must pull bp down")
    c1, c2 = y_bp_bp.imag / omega, y_lp_lp.imag / omega
    if c1 <= 0 or c2 <= 0:
        raise ValueError("bp or lp is not capacitive")
    lag1, lag2 = -np.angle(gm1), -np.angle(gm2)
    return {
        "C1": c1,
        "C2": c2,
        "G1": y_bp_bp.real - gm3,
        "G2": y_lp_lp.real,
        "TAU1": math.tan(lag1) / omega,
        "TAU2": math.tan(lag2) / omega,
        "GM1_CORE": abs(gm1),
        "GM2_CORE": abs(gm2),
        "GM3_CORE": -admittances["bp_vin"].real,
    }


# OFFSETS
# OTA3's offset current is referred to OTA1's input, so that the two offsets set bp's and lp's
# final values alone and can be taken back from them.
def offsets_from_currents(parameters, offset_bp, offset_lp):
    # offset_bp, offset_lp: current out of the core into bp and lp held at vcm, vin at vcm.
    return {"VOS1": offset_bp / parameters["GM1"], "VOS2": offset_lp / parameters["GM2"]}


def final_values(parameters):
    # bp and lp against vcm once settled with vin at vcm, from the model's balance at the mid code:
    # GM3 (-bp) + GM1 (VOS1 - lp) - G1 bp = 0 and GM2 (bp + VOS2) - G2 lp = 0.
    gm1, gm2, gm3, g1, g2 = (parameters[name] for name in ("GM1", "GM2", "GM3", "G1", "G2"))
    matrix = np.array([[-(gm3 + g1), -gm1], [gm2, -g2]])
    bp, lp = np.linalg.solve(matrix, [-gm1 * parameters["VOS1"], -gm2 * parameters["VOS2"]])
    return float(bp), float(lp)


def offsets_from_finals(parameters, final_bp, final_lp):
    # The balance above solved for the offsets, with the model's gm and losses.
    gm1, gm2, gm3, g1, g2 = (parameters[name] for name in ("GM1", "GM2", "GM3", "G1", "G2"))
    if min(gm1, gm2) <= 0:
        raise ValueError("no integrator gm to refer the offsets to")
    return {"VOS1": final_lp + (gm3 + g1) * final_bp / gm1, "VOS2": g2 * final_lp / gm2 - final_bp}


# PRECHARGE RELEASE
# The analog top with bias_en rising at BIAS_AT and pre_n N_PRE cycles later, as the sequencer
# drives them, with the bridges' 5 ns edges.
BIAS_AT = 2e-6
EDGE_S = 5e-9


def precharge_s():
    match = re.search(r"parameter int N_PRE = (\d+)", (ROOT / "rtl" / "rq_seq.sv").read_text())
    if not match:
        raise ValueError("rtl/rq_seq.sv has no N_PRE default")
    return int(match.group(1)) * CLOCK_S


def release_body(vdd, hold):
    bench = (ROOT / "benches" / "afe_bench.inc").read_text()
    for source, at in (("vbias bias_source", BIAS_AT), ("vpre pre_source", BIAS_AT + hold)):
        bench, count = re.subn(rf"(?m)^{source} 0 {{vdd}}$",
                               f"{source} 0 pwl(0 0 {us(at)} 0 {us(at + EDGE_S)} {vdd:g})", bench)
        if count != 1:
            raise ValueError(f"afe_bench.inc has no static {source.split()[0]}")
    end = BIAS_AT + hold + 1e-6
    return f"""{bench}
.control
set num_threads=1
save v(vcm) v(pre_n) v(xdut.bp) v(xdut.lp)
tran 0.05u {us(end)} 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata model_release.txt v(vcm) v(pre_n) v(xdut.bp) v(xdut.lp)
.endc
"""


def release_figures(columns, vdd):
    # bp and lp against vcm RELEASE_GAP before the release, and the step to RELEASE_GAP after it,
    # read as the wake bench reads them.
    time = columns["time"]
    release = first_crossing(time, columns["v(pre_n)"], vdd / 2)
    before, after = release - RELEASE_GAP, release + RELEASE_GAP
    if before < time[0] or after > time[-1]:
        raise ValueError("no record around the precharge release")

    def at(name, moment):
        return float(np.interp(moment, time, columns[name]))

    return {
        "HELD_BP": at("v(xdut.bp)", before) - at("v(vcm)", before),
        "HELD_LP": at("v(xdut.lp)", before) - at("v(vcm)", before),
        "RELEASE_BP": at("v(xdut.bp)", after) - at("v(xdut.bp)", before),
        "RELEASE_LP": at("v(xdut.lp)", after) - at("v(xdut.lp)", before),
    }


# BUFFER START
# benches/bias.sp loads ibuf with rq_buf, enabled with the bank, its input at mid-supply and 2 pF
# on its output; its record gives the buffer's start. Final values over the bench's window of
# final currents, settling read before its mode flip at 70 us.
BUFFER_FINAL = (60e-6, 70e-6)
BUFFER_SETTLED_BY = 69e-6


def bias_body():
    body, count = re.subn(r"(?m)^(tran .*)$", "save v(bufout)\n\\1\nset wr_singlescale\nset wr_vecnames\n"
                          "wrdata model_buffer.txt v(en) v(bufout) v(mid)", deck_body("bias.sp"))
    if count != 1:
        raise ValueError("bias.sp has no single tran line")
    return body


def settle_duration(tau, error, slew, band=TOLERANCE):
    # rq_buf_start's time to take its error from error to band: at its slew while the error
    # exceeds slew * tau, then as a first-order lag.
    knee = slew * tau
    if knee >= error:
        return tau * math.log(error / band)
    if knee <= band:
        return (error - band) / slew
    return (error - knee) / slew + tau * math.log(knee / band)


def settling_tau(error, slew, duration, band=TOLERANCE):
    # The time constant for which settle_duration gives the measured duration.
    if not (error > band and slew > 0 and duration > 0):
        raise ValueError(f"no settling to fit: error {error} V, slew {slew} V/s, {duration} s")
    shortest = (error - band) / slew
    if duration <= shortest:
        raise ValueError(f"settles in {duration * 1e6:.3g} us, sooner than its slew allows ({shortest * 1e6:.3g} us)")
    low, high = 0.0, duration
    while settle_duration(high, error, slew, band) < duration:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if settle_duration(middle, error, slew, band) < duration:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def buffer_start(columns, vdd):
    # Power-down level, delay to the slew's start, slew from 10 to 50% of the swing, settling
    # from 90% to within TOLERANCE of the final value as a time constant, and offset. The slew
    # must end past half the swing, where rq_buf_start's lag takes over, or the fit is not its own.
    time, out = columns["time"], columns["v(bufout)"]
    en_rise = first_crossing(time, columns["v(en)"], vdd / 2)
    asleep = time < en_rise
    final_window = (time >= BUFFER_FINAL[0]) & (time <= BUFFER_FINAL[1])
    if not asleep.any() or not final_window.any() or time[-1] < BUFFER_SETTLED_BY:
        raise ValueError("buffer record misses power-down or the final window")
    down = float(np.mean(out[asleep]))
    final = float(np.mean(out[final_window]))
    swing = final - down
    if swing < vdd / 4:
        raise ValueError(f"buffer output moved {swing:.3g} V from power-down: it did not start")
    low = first_crossing(time, out, down + 0.1 * swing, after=en_rise)
    middle = first_crossing(time, out, down + 0.5 * swing, after=low)
    high = first_crossing(time, out, down + 0.9 * swing, after=middle)
    slew = 0.4 * swing / (middle - low)
    window = time <= BUFFER_SETTLED_BY
    tau = settling_tau(0.1 * swing, slew, settle_time(time[window], out[window], high, TOLERANCE, final))
    if slew * tau > 0.5 * swing:
        raise ValueError(f"buffer leaves its slew {slew * tau * 1e3:.3g} mV from its final value, over half its swing")
    return {
        "BUFFER_DOWN": down,
        "BUFFER_DELAY_S": low - en_rise - 0.1 * swing / slew,
        "BUFFER_SLEW": slew,
        "BUFFER_TAU_S": tau,
        "BUFFER_OFFSET": final - float(np.mean(columns["v(mid)"][final_window])),
    }


# MODEL RUN
def write_parameters(path, parameters):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ValueError(f"no model parameter {', '.join(missing)}")
    lines = []
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if isinstance(value, (list, tuple, np.ndarray)):
            # an unpacked array, as many elements as the curve has terms
            if len(value) == 0 or not all(math.isfinite(item) for item in value):
                raise ValueError(f"model parameter {name} is {value}")
            items = ", ".join(f"{item:.12e}" for item in value)
            lines.append(f"localparam real {name} [{len(value)}] = '{{{items}}};")
            continue
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        if name in INTEGER_PARAMETERS:
            lines.append(f"localparam int {name} = {int(value)};")
        else:
            lines.append(f"localparam real {name} = {value:.9e};")
    Path(path).write_text("\n".join(lines) + "\n")


def build_model(folder):
    # Verilator at -O2 with the compiler's own defaults; never -march=native.
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint",
               "-Wno-TIMESCALEMOD", "--top-module", "rq_model_bench", "-CFLAGS", "-O2",
               f"+incdir+{folder}", "-Mdir", str(folder / "model_obj")]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"model build failed, see {folder / 'model_build.log'}")
    return folder / "model_obj" / "Vrq_model_bench"


def run_model(binary, folder, name, **settings):
    work = folder / name
    work.mkdir(exist_ok=True)
    arguments = [str(binary)] + [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(arguments, cwd=work, capture_output=True, text=True, timeout=900)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise RuntimeError(f"model run {name} failed, see {work / 'model.log'}")
    # The curves hold their ends beyond the measured range, and count the steps spent there.
    beyond = re.findall(r"beyond the measured (\w+): (\d+) steps", result.stdout)
    if len(beyond) != 2 or any(int(steps) for _, steps in beyond):
        raise RuntimeError(f"model run {name} left the measured transfers: {beyond or 'no count'}")
    return read_columns(work / "model_wave.txt", ["time", "vin", "out", "ready"])


# RESPONSE
def response_at(time, impulse, frequency):
    step = time[1] - time[0]
    return np.sum(impulse * np.exp(-2j * math.pi * frequency * time)) * step


def impulse_band(time, response, area):
    # f0 and Q from an impulse response as benches/ac.sp takes them: the peak, the two
    # -3 dB points, f0 their geometric mean and Q f0 over their distance.
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(time) < 100 or len(time) != len(response) or not area:
        raise ValueError("no impulse response to measure")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ValueError("impulse response is not finite")
    if np.any(np.abs(np.diff(time) / (time[1] - time[0]) - 1) > 1e-3):
        raise ValueError("impulse response is not evenly sampled")
    impulse = response / area
    if not np.any(impulse):
        raise ValueError("impulse response is zero")
    grid = np.logspace(np.log10(4e3), np.log10(400e3), 801)
    gains = np.array([abs(response_at(time, impulse, f)) for f in grid])
    top = int(np.argmax(gains))
    if top in (0, len(grid) - 1):
        raise ValueError("no peak inside 4 kHz to 400 kHz")
    low, high = grid[max(top - 1, 0)], grid[top + 1]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if abs(response_at(time, impulse, left)) < abs(response_at(time, impulse, right)):
            low = left
        else:
            high = right
    peak = abs(response_at(time, impulse, (low + high) / 2))
    edge = peak / math.sqrt(2)

    def crossing(inside, outside):
        for _ in range(60):
            middle = math.sqrt(inside * outside)
            if abs(response_at(time, impulse, middle)) > edge:
                inside = middle
            else:
                outside = middle
        return math.sqrt(inside * outside)

    below = np.nonzero(gains[:top] < edge)[0]
    above = np.nonzero(gains[top:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError("no -3 dB point on one side of the peak")
    band_low = crossing(grid[top], grid[below[-1]])
    band_high = crossing(grid[top], grid[top + above[0]])
    f0 = math.sqrt(band_low * band_high)
    return f0, f0 / (band_high - band_low)


def model_band(binary, folder, code):
    # The same run with and without the impulse, so that the settling from precharge and offset
    # drops out of the difference.
    runs = {}
    for name, amplitude in (("quiet", 0.0), ("impulse", IMPULSE_V)):
        runs[name] = run_model(binary, folder, f"{name}_{code}", code=code, kind=0,
                               amplitude=amplitude, start=IMPULSE_S, end=IMPULSE_END_S)
    time = runs["impulse"]["time"]
    ready = time[np.nonzero(runs["impulse"]["ready"] > 0.5)[0]]
    if len(ready) == 0 or ready[0] >= IMPULSE_S:
        raise RuntimeError("model READY did not rise before the impulse")
    window = time > IMPULSE_S
    response = runs["impulse"]["out"][window] - runs["quiet"]["out"][window]
    return impulse_band(time[window], response, IMPULSE_V * STEP_S)


# BLOCK MEASUREMENTS
def measure_blocks(conditions):
    folder, header, netlist, vdd = conditions["dir"], conditions["header"], conditions["netlist"], conditions["vdd"]
    counts = unit_counts()
    on = units_on()

    # BIAS BANK
    # benches/bias.sp: start-up and the final currents into OTA loads at mid code.
    # The bench runs in the header's mode and then flips to the other one.
    bias = run_deck(folder, "model_bias", header, netlist, bias_body())
    start_us, ib1_na, ib2_na, ib3_na, flipped_na = need(
        bias, ["start_us", "ib1_na", "ib2_na", "ib3_na", "ib1_flipped_na"], "bias bench")
    if min(start_us, ib1_na, ib2_na, ib3_na, flipped_na) <= 0:
        raise RuntimeError("bias bench printed a current or start time that is not positive")
    mode_ratio = flipped_na / ib1_na if conditions["fsel"] == 0 else ib1_na / flipped_na

    # OTA UNITS
    # Each unit of a group takes its share of the group's bias current.
    unit_currents = {
        "one": ib1_na * 1e-9 / counts["OTA1"],
        "two": ib2_na * 1e-9 / counts["OTA2"],
        "three": ib3_na * 1e-9 / counts["OTA3"],
        "codelow": ib1_na * 1e-9 / counts["OTA1"] * code_current(0, on),
        "codehigh": ib1_na * 1e-9 / counts["OTA1"] * code_current(31, on),
    }
    units = run_deck(folder, "model_unit", header, netlist, unit_body(vdd, unit_currents))
    gm = dict(zip(unit_currents, need(units, [f"gm_{name}" for name in unit_currents], "unit bench")))
    imax = dict(zip(unit_currents, need(units, [f"imax_{name}" for name in unit_currents], "unit bench")))
    (unit_offset,) = need(units, ["offset_one"], "unit bench")
    if min(gm.values()) <= 0 or min(imax.values()) <= 0:
        raise RuntimeError("unit bench printed a gm or output current that is not positive")
    parameters = {
        "UNITS_ON": on,
        "CODE_MID": CODE_MID,
        "START_S": start_us * 1e-6,
        "GM1": counts["OTA1"] * gm["one"],
        "GM2": counts["OTA2"] * gm["two"],
        "GM3": counts["OTA3"] * gm["three"],
        "GM_EXPONENT": math.log(gm["codehigh"] / gm["codelow"])
        / math.log(unit_currents["codehigh"] / unit_currents["codelow"]),
        "IMAX1": counts["OTA1"] * imax["one"],
        "IMAX2": counts["OTA2"] * imax["two"],
        "IMAX3": counts["OTA3"] * imax["three"],
        "UNIT_OFFSET": unit_offset,
        "STEP_S": STEP_S,
        "CLOCK_S": CLOCK_S,
        "EN_RISE_S": EN_RISE_S,
        "VCM": vdd / 2,
        "MODE_RATIO": mode_ratio,
        "MODE_MEASURED": conditions["fsel"],
    }

    # OTA TRANSFER
    groups = {1: "one", 2: "two", 3: "three"}
    run_deck(folder, "model_transfer", header, netlist,
             transfer_body(vdd, {name: unit_currents[name] for name in groups.values()}, MODE_HZ[conditions["fsel"]]))
    sweep = read_columns(folder / "model_transfer.txt", ["v-sweep"] + [f"i(vshort{name})" for name in groups.values()])
    charges = read_columns(folder / "model_charge.txt", ["charge_sweep"] + [
        f"c_{kind}_{name}" for name in groups.values() for kind in ("output", "input")])
    parameters.update({"SHAPE_TERMS": SHAPE_TERMS, "SHAPE_SPREAD": SHAPE_SPREAD, "CHARGE_TERMS": CHARGE_TERMS})
    for group, name in groups.items():
        fit = fit_transfer(sweep["v-sweep"], sweep[f"i(vshort{name})"], gm[name], imax[name])
        # The sweep's slope at zero current and the ac gm at zero input differ by the curvature
        # over the offset, well under 1%.
        if error_pct(fit["sweep_gm"], gm[name]) > 2:
            raise RuntimeError(f"OTA{group} unit: sweep gm {fit['sweep_gm']:.4g} S against ac gm {gm[name]:.4g} S")
        parameters[f"SHAPE{group}"] = fit["shape"]
        parameters[f"SHAPE_RANGE{group}"] = fit["range"]
        parameters[f"SHAPE_RESIDUAL{group}"] = fit["residual"]
        count = counts[f"OTA{group}"]
        for kind, key in (("output", "OUT"), ("input", "IN")):
            charge, residual = fit_charge(charges["charge_sweep"], charges[f"c_{kind}_{name}"], fit["zero"], fit["range"])
            parameters[f"CHARGE_{key}{group}"] = count * charge
            parameters[f"CHARGE_RESIDUAL_{key}{group}"] = residual

    # BUFFER TRANSFER
    figures = run_deck(folder, "model_buffer_sine", header, netlist, deck_body("buf.sp"), klu=False)
    names = [f"sine_{kind}_{level}" for level in BUFFER_AMPLITUDES_MV for kind in ("h1_mv", "hd2_dbc", "hd3_dbc")]
    values = np.array(need(figures, names, "buffer bench")).reshape(len(BUFFER_AMPLITUDES_MV), 3)
    amplitudes = np.array(BUFFER_AMPLITUDES_MV) * 1e-3
    parameters["BUFFER_SHAPE"] = fit_buffer(amplitudes, values[:, 0] * 1e-3, values[:, 1], values[:, 2])
    parameters["BUFFER_TERMS"] = BUFFER_TERMS
    parameters["BUFFER_RANGE"] = amplitudes[-1]
    parameters["BUFFER_HD2_DBC"] = values[-1, 1]

    # CORE NODES
    # At the mode's own f0, where the excess phase matters.
    probe_hz = MODE_HZ[conditions["fsel"]]
    probe = run_deck(folder, "model_core", header, netlist, probe_body(vdd, probe_hz))
    admittances = {}
    for key in ("bp_vin", "bp_bp", "lp_bp", "bp_lp", "lp_lp"):
        real, imag = need(probe, [f"y_{key}_re", f"y_{key}_im"], "core probe")
        admittances[key] = complex(real, imag)
    parameters.update(core_parameters(admittances, probe_hz, parameters["GM3"]))
    parameters.update(offsets_from_currents(parameters, *need(probe, ["offset_bp", "offset_lp"], "core probe")))

    # SETTLING
    run_deck(folder, "model_release", header, netlist, release_body(vdd, precharge_s()))
    parameters.update(release_figures(read_columns(folder / "model_release.txt",
                                                   ["time", "v(vcm)", "v(pre_n)", "v(xdut.bp)", "v(xdut.lp)"]), vdd))
    parameters.update(buffer_start(read_columns(folder / "model_buffer.txt", ["time", "v(en)", "v(bufout)", "v(mid)"]),
                                   vdd))
    return parameters


# The model's wake runs four times the wake bench's window, since a model run costs little: with
# ib3 halved (planted fault ib3_source_half_width) Q is near 8 and the ring still moved 109 uV
# over the last 25 us of the bench's 230 us, which stopped the bench before it printed Q.
MODEL_AWAKE = 4 * AWAKE


def model_settle(binary, folder):
    # The model's wake at the mid code read as the wake bench reads the transistors: from en until
    # out last leaves TOLERANCE of its final value, MODEL_AWAKE after en.
    end = EN_RISE_S + MODEL_AWAKE
    wave = run_model(binary, folder, "wake", code=CODE_MID, kind=0, amplitude=0.0, end=end)
    window, final = final_value(wave["time"], wave["out"], end, "model wake")
    return settle_time(wave["time"][window], wave["out"][window], EN_RISE_S, TOLERANCE, final)


def transistor_band(conditions):
    # benches/ac.sp at the corner and the mid code.
    figures = run_deck(conditions["dir"], "model_ac", conditions["header"], conditions["netlist"],
                       deck_body("ac.sp"))
    f0_khz, q, idd_ua = need(figures, ["f0_khz", "q", "idd_ua"], "ac bench")
    if idd_ua < 10:
        raise RuntimeError(f"ac bench's filter draws {idd_ua} uA: not powered up")
    return f0_khz * 1e3, q


# MODEL THD
# A sine at the transistors' f0 at the corner, from SINE_START after READY, read over PERIODS
# periods from the SETTLING_PERIODS-th, as scripts/thd.py reads the transistors.
def model_thd(binary, folder, frequency, level):
    cycles = SETTLING_PERIODS + PERIODS
    wave = run_model(binary, folder, f"thd_{level * 1e3:g}", code=CODE_MID, kind=1, amplitude=level / 2,
                     frequency=frequency, cycles=cycles, start=SINE_START, end=SINE_START + cycles / frequency)
    ready = wave["time"][np.nonzero(wave["ready"] > 0.5)[0]]
    if len(ready) == 0 or ready[0] >= SINE_START:
        raise RuntimeError("model READY did not rise before the sine")
    return thd_dbc(wave["time"], wave["out"], frequency, analysis_start(frequency), PERIODS)


# RECORDS
# Longer than CI allows; run by make model-trim, model-ping and model-thd, each of which
# writes its own section of doc/model.md.
BURST_HZ = 40e3
BURST_CYCLES = 24
BURST_V = 0.025
SETTLED_CYCLES = 12
THD_TARGET_DBC = -40
THD_LEVELS_V = [0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
DOC = ROOT / "doc" / "model.md"


def write_section(title, text):
    # Replaces the section of that title, or adds it at the end.
    document = DOC.read_text() if DOC.exists() else ""
    pattern = re.compile(rf"(?ms)^## {re.escape(title)}\n.*?(?=^## |\Z)")
    section = f"## {title}\n\n{text.strip()}\n\n"
    document = pattern.sub(lambda _: section, document) if pattern.search(document) else document + section
    DOC.write_text(document)


def run_name(conditions, commit):
    return (f"Made by make {os.environ['MODEL_RECORD']} at {os.environ.get('SIGNOFF_CORNER', '?')} "
            f"({conditions['temp']:g} C, {conditions['vdd']:g} V) on commit {commit}, with the model's "
            f"parameters from the block benches at that corner.")


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with changes" if dirty else "")


def transistor_codes(conditions):
    # The trim search's deck at the corner itself, with Q.
    steps = []
    for code in range(32):
        measure = F0_MEASURE.format(name=f"f0_code_{code}").replace(
            "destroy all", f"let q_code_{code} = sqrt(low*high)/(high - low)\nprint q_code_{code}\ndestroy all")
        steps.append(f"{set_code(code, conditions['vdd'])}\n{measure}")
    figures = run_deck(conditions["dir"], "model_codes", conditions["header"], conditions["netlist"],
                       bench_body("\n".join(steps)))
    return {code: need(figures, [f"f0_code_{code}", f"q_code_{code}"], "code sweep") for code in range(32)}


def record_trim(conditions, binary, commit):
    transistors = transistor_codes(conditions)
    rows = ["| code | model f0 (kHz) | transistors f0 (kHz) | f0 error (%) | model Q | transistors Q | Q error (%) |",
            "|---|---|---|---|---|---|---|"]
    worst = 0.0
    for code in range(32):
        f0, q = model_band(binary, conditions["dir"], code)
        f0_t, q_t = transistors[code]
        worst = max(worst, error_pct(f0, f0_t))
        rows.append(f"| {code} | {f0 / 1e3:.3f} | {f0_t / 1e3:.3f} | {error_pct(f0, f0_t):.2f} | {q:.3f} | {q_t:.3f} "
                    f"| {error_pct(q, q_t):.2f} |")
    print(f"trim_worst_f0_err_pct = {worst:.4g}")
    write_section("Trim record", f"{run_name(conditions, commit)}\n\nThe model takes gm at each code from the "
                  f"mid code's gm and the DAC's unit count, as a power law of the current.\n\n" + "\n".join(rows))


def record_ping(conditions, binary, commit):
    burst_end = IMPULSE_S + BURST_CYCLES / BURST_HZ
    stop = burst_end + 20e-6
    wave = run_model(binary, conditions["dir"], "ping", code=CODE_MID, kind=1, amplitude=BURST_V,
                     frequency=BURST_HZ, cycles=BURST_CYCLES, start=IMPULSE_S, stop=stop, end=stop + 30e-6)
    time, ready = wave["time"], wave["ready"]
    rises = np.nonzero(np.diff(ready) > 0.5)[0]
    falls = np.nonzero(np.diff(ready) < -0.5)[0]
    if len(rises) != 1 or len(falls) != 1:
        raise RuntimeError("model READY did not rise and fall once in the ping")
    ready_s = time[rises[0] + 1] - EN_RISE_S
    start = IMPULSE_S + (BURST_CYCLES - SETTLED_CYCLES) / BURST_HZ
    gain = tone_amplitude(time, wave["out"], BURST_HZ, start, SETTLED_CYCLES) / tone_amplitude(
        time, wave["vin"], BURST_HZ, start, SETTLED_CYCLES)
    held = np.max(np.abs(wave["out"][time > stop + 2 * CLOCK_S]))
    print(f"ping_ready_us = {ready_s * 1e6:.4g}")
    print(f"ping_gain_db = {20 * math.log10(gain):.4g}")
    print(f"ping_down_mv = {held * 1e3:.4g}")
    rows = ["| figure | value |", "|---|---|",
            f"| en to READY | {ready_s * 1e6:.1f} us |",
            f"| burst gain over the last {SETTLED_CYCLES} cycles | {20 * math.log10(gain):.2f} dB |",
            f"| READY falls after en | {(time[falls[0] + 1] - stop) * 1e6:.2f} us |",
            f"| largest out - vcm after power-down | {held * 1e3:.3f} mV |"]
    write_section("Ping record", f"{run_name(conditions, commit)}\n\nen rises at {EN_RISE_S * 1e6:g} us, a "
                  f"{BURST_CYCLES}-cycle {BURST_HZ / 1e3:g} kHz burst of {2 * BURST_V * 1e3:g} mVpp starts at "
                  f"{IMPULSE_S * 1e6:g} us, and en falls 20 us after it.\n\n" + "\n".join(rows))


def record_thd(conditions, binary, commit):
    frequency = conditions["f0_hz"]
    rows = ["| input (mVpp) | THD (dBc) |", "|---|---|"]
    levels = []
    for level in THD_LEVELS_V:
        thd = model_thd(binary, conditions["dir"], frequency, level)
        levels.append((level, thd))
        rows.append(f"| {level * 1e3:g} | {thd:.1f} |")
    crossing = None
    for (low, thd_low), (high, thd_high) in zip(levels, levels[1:]):
        if thd_low < THD_TARGET_DBC <= thd_high:
            crossing = low + (THD_TARGET_DBC - thd_low) / (thd_high - thd_low) * (high - low)
            break
    if crossing is None:
        note = f"THD does not reach {THD_TARGET_DBC} dBc between the levels run."
    else:
        print(f"thd_level_mvpp = {crossing * 1e3:.4g}")
        note = f"THD reaches {THD_TARGET_DBC} dBc at about {crossing * 1e3:.0f} mVpp in, read between the levels run."
    write_section("THD record", f"{run_name(conditions, commit)}\n\nEach OTA group's unit is the curve fitted to its "
                  f"DC sweep at the corner, odd and even terms, with the charge of its output and core-side input from "
                  f"an ac run at each point of the sweep, and the buffer the polynomial fitted to its harmonics at the "
                  f"mode's frequency. The sine runs at the transistors' f0 ({frequency / 1e3:.3f} kHz) from "
                  f"{SINE_START * 1e6:g} us and is read over periods {SETTLING_PERIODS} to "
                  f"{SETTLING_PERIODS + PERIODS}, as the thd bench reads the transistors. {note}\n\n" + "\n".join(rows))


# TT SNAPSHOT
# The logic bench runs the model with the parameters that this bench measures at tt, kept in
# tests/cases so that the logic bench needs no analog run. At tt the bench counts the
# parameters that differ from that file.
SNAPSHOT = ROOT / "tests" / "cases" / "rq_model_tt.svh"
PARAMETER_LINE = re.compile(r"localparam (?:int|real) (\w+) = (\S+);")
ARRAY_LINE = re.compile(r"localparam real (\w+) \[(\d+)\] = '\{([^}]*)\};")


def read_parameters(text):
    values = {match.group(1): float(match.group(2)) for match in PARAMETER_LINE.finditer(text)}
    for match in ARRAY_LINE.finditer(text):
        items = [float(item) for item in match.group(3).split(",")]
        if len(items) != int(match.group(2)):
            raise ValueError(f"{match.group(1)} has {len(items)} elements, not {match.group(2)}")
        values.update({f"{match.group(1)}[{index}]": item for index, item in enumerate(items)})
    return values


def snapshot_changes(parameters_path):
    if not SNAPSHOT.exists():
        raise RuntimeError(f"no snapshot {SNAPSHOT.relative_to(ROOT)}; make model-parameters writes it")
    measured = read_parameters(Path(parameters_path).read_text())
    kept = read_parameters(SNAPSHOT.read_text())
    names = sorted(set(measured) | set(kept))
    return sum(not (name in measured and name in kept and math.isclose(measured[name], kept[name], rel_tol=1e-6))
               for name in names)


def record_parameters(conditions, binary, commit):
    if os.environ.get("SIGNOFF_CORNER") != "tt" or conditions["fsel"] != 0:
        raise RuntimeError("the snapshot is taken at tt in the first mode")
    text = (conditions["dir"] / "rq_model_parameters.svh").read_text()
    SNAPSHOT.write_text(f"// Generated by make model-parameters from the model bench at tt on commit {commit}; "
                        f"the logic bench runs the model with these parameters.\n{text}")


RECORDS = {"model-trim": record_trim, "model-ping": record_ping, "model-thd": record_thd,
           "model-parameters": record_parameters}


def main():
    conditions = corner()
    folder = conditions["dir"]
    parameters = measure_blocks(conditions)
    write_parameters(folder / "rq_model_parameters.svh", parameters)
    binary = build_model(folder)
    f0_model, q_model = model_band(binary, folder, CODE_MID)
    settle_s = model_settle(binary, folder)
    final_bp, final_lp = final_values(parameters)
    f0_transistors, q_transistors = transistor_band(conditions)
    conditions["f0_hz"] = f0_transistors
    thd = model_thd(binary, folder, f0_transistors, 2 * AMPLITUDE)
    print(f"gm1_us = {parameters['GM1'] * 1e6:.5g}")
    print(f"gm1_core_us = {parameters['GM1_CORE'] * 1e6:.5g}")
    print(f"gm3_us = {parameters['GM3'] * 1e6:.5g}")
    print(f"c1_pf = {parameters['C1'] * 1e12:.5g}")
    print(f"c2_pf = {parameters['C2'] * 1e12:.5g}")
    print(f"tau1_ns = {parameters['TAU1'] * 1e9:.4g}")
    print(f"tau2_ns = {parameters['TAU2'] * 1e9:.4g}")
    print(f"start_us = {parameters['START_S'] * 1e6:.4g}")
    print(f"offset_mv = {parameters['UNIT_OFFSET'] * 1e3:.4g}")
    print(f"gm_exponent = {parameters['GM_EXPONENT']:.4g}")
    # SETTLING
    # bp and lp in mV against vcm as the wake bench prints them, then the buffer's start.
    print(f"vos1_mv = {parameters['VOS1'] * 1e3:.4g}")
    print(f"vos2_mv = {parameters['VOS2'] * 1e3:.4g}")
    print(f"held_bp_mv = {parameters['HELD_BP'] * 1e3:.4g}")
    print(f"held_lp_mv = {parameters['HELD_LP'] * 1e3:.4g}")
    print(f"release_bp_mv = {parameters['RELEASE_BP'] * 1e3:.4g}")
    print(f"release_lp_mv = {parameters['RELEASE_LP'] * 1e3:.4g}")
    print(f"final_bp_mv = {final_bp * 1e3:.4g}")
    print(f"final_lp_mv = {final_lp * 1e3:.4g}")
    print(f"buffer_down_mv = {parameters['BUFFER_DOWN'] * 1e3:.4g}")
    print(f"buffer_delay_us = {parameters['BUFFER_DELAY_S'] * 1e6:.4g}")
    print(f"buffer_slew_v_per_us = {parameters['BUFFER_SLEW'] * 1e-6:.4g}")
    print(f"buffer_tau_us = {parameters['BUFFER_TAU_S'] * 1e6:.4g}")
    print(f"buffer_offset_mv = {parameters['BUFFER_OFFSET'] * 1e3:.4g}")
    print(f"settle_us = {settle_s * 1e6:.4g}")
    print(f"mode_ratio = {parameters['MODE_RATIO']:.5g}")
    print(f"f0_khz = {f0_model / 1e3:.5g}")
    print(f"q = {q_model:.4g}")
    print(f"f0_transistors_khz = {f0_transistors / 1e3:.5g}")
    print(f"q_transistors = {q_transistors:.4g}")
    print(f"f0_err_pct = {error_pct(f0_model, f0_transistors):.4g}")
    print(f"q_err_pct = {error_pct(q_model, q_transistors):.4g}")
    # TRANSFER
    # The model's THD at 50 mVpp, the fits' worst miss of the sweeps in ppm of the limit, and the
    # buffer's HD2 at its largest amplitude.
    print(f"thd_dbc = {thd:.4g}")
    print(f"shape_residual_ppm = {max(parameters[f'SHAPE_RESIDUAL{group}'] for group in (1, 2, 3)) * 1e6:.3g}")
    print(f"buffer_hd2_dbc = {parameters['BUFFER_HD2_DBC']:.4g}")
    record = os.environ.get("MODEL_RECORD")
    if record == "model-parameters":
        record_parameters(conditions, binary, commit_name())
    nominal = "MC_MM_SWITCH=0" in conditions["header"].replace(" ", "")
    if os.environ.get("SIGNOFF_CORNER") == "tt" and nominal and conditions["fsel"] == 0:
        print(f"snapshot_changes = {snapshot_changes(folder / 'rq_model_parameters.svh')}")
    if record and record != "model-parameters":
        RECORDS[record](conditions, binary, commit_name())


if __name__ == "__main__":
    sys.exit(main())
