import math
import os
import sys

import numpy as np

from measure import first_crossing, read_columns, settle_time
from spice_run import corner, run_deck, top_bench
from trim import search, set_code

# WAKE WINDOWS
# Each wake: the clock starts 10 us before en rises, runs until READY (89 cycles after en) has
# been up two cycles, and en falls AWAKE after it rose. After the precharge release the output
# rings down at f0 from the step that the units' offsets put on bp (about 2 mV at tt, from the
# unit's systematic offset), with the envelope's 2Q/w0 of about 33 us. At 160 us after en the
# ring still moved the output by 103 to 197 uV over the window's last period at tt and ff_hot;
# 230 us leaves about a fifth of that.
CLOCK_LEAD = 10e-6
CLOCK_AFTER_EN = 91e-6
AWAKE = 230e-6
POWER_DOWN = 30e-6
FIRST_EN = CLOCK_LEAD + 20e-6
SECOND_EN = FIRST_EN + AWAKE + POWER_DOWN
WAKES = [(FIRST_EN, FIRST_EN + AWAKE), (SECOND_EN, SECOND_EN + AWAKE)]
TOLERANCE = 3e-3
# The output must hold within this of its final value over the window's last ring period.
FINAL_BAND = 50e-6
RING_PERIOD = 25e-6
NAMES = ["time", "v(en)", "v(ref_en)", "v(xdut.pre_n)", "v(ready)", "v(out)"]
# Core nodes for the model's settling inputs, read from the slowest wake.
CORE_NAMES = ["v(vcm)", "v(xdut.xafe.bp)", "v(xdut.xafe.lp)"]
# bp and lp are read this far before and after the precharge release: the switches' charge
# lands within the pre_n edge, and the loop moves them by far less in this time.
RELEASE_GAP = 0.2e-6

# MODE CHANGE WHILE AWAKE
# Second mode only: a wake in the bench's mode, then fsel flips to the other mode and back, each
# flip AWAKE after the one before. The sequencer holds the capacitors for N_PRE cycles while the
# bias steps and raises READY N_SETTLE cycles after their release, as on a wake with the bias
# already on. The clock runs from CLOCK_LEAD before en, and again before the second flip, until
# READY has been up two cycles: with the clock running throughout, the run took 7 min at tt.
# Each flip comes 0.7 us after a rising clock edge, in the low phase.
CHANGE_EN = CLOCK_LEAD + 20e-6
FIRST_FLIP = CHANGE_EN + 100.7e-6
FLIPS = [(FIRST_FLIP, FIRST_FLIP + AWAKE), (FIRST_FLIP + AWAKE, FIRST_FLIP + 2 * AWAKE)]
CHANGE_NAMES = ["time", "v(fsel)", "v(xdut.mode)", "v(xdut.pre_n)", "v(ready)", "v(out)"]


def us(seconds):
    return f"{seconds * 1e6:.6g}u"


def wake_body(code, vdd):
    cycles = round((CLOCK_LEAD + CLOCK_AFTER_EN) / 1e-6)
    (first_en, first_end), (second_en, second_end) = WAKES
    edges = [(0, 0), (first_en, 0), (first_en + 10e-9, vdd), (first_end, vdd), (first_end + 10e-9, 0),
             (second_en, 0), (second_en + 10e-9, vdd)]
    pwl = " ".join(f"{us(time)} {level:g}" for time, level in edges)
    return f"""{top_bench()}
* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
* The clock is stopped for the first 20 us of each power-down and starts 10 us before en rises.
* It stops once READY is up: the counter has saturated and the sequencer's outputs are static.
* The second wake follows a power-down with en alone low.
vrst rst_source 0 {vdd}
vfsel fsel_source 0 {{vdd*fsel}}
vclk clk_source clk_second pulse(0 {vdd} {us(first_en - CLOCK_LEAD)} 10n 10n 490n 1u {cycles})
vclk_second clk_second 0 pulse(0 {vdd} {us(second_en - CLOCK_LEAD)} 10n 10n 490n 1u {cycles})
ven en_source 0 pwl({pwl})

.control
set num_threads=1
{set_code(code, vdd)}
save v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out) v(vcm) v(xdut.xafe.bp) v(xdut.xafe.lp)
tran 0.1u {us(second_end)} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out) v(vcm) v(xdut.xafe.bp) v(xdut.xafe.lp)
.endc
"""


def change_body(code, vdd, fsel):
    flips = [start for start, _ in FLIPS]
    first_cycles = round((flips[0] - CHANGE_EN + CLOCK_LEAD + CLOCK_AFTER_EN) / 1e-6)
    second_cycles = round((CLOCK_LEAD + CLOCK_AFTER_EN) / 1e-6)
    # the second stretch keeps the first one's phase
    clock_start = CHANGE_EN - CLOCK_LEAD
    second_start = clock_start + math.floor((flips[1] - CLOCK_LEAD - clock_start) / 1e-6 + 1e-6) * 1e-6
    levels = [fsel, 1 - fsel, fsel]
    edges = [(0, levels[0])]
    for flip, level in zip(flips, levels[1:]):
        edges += [(flip, edges[-1][1]), (flip + 10e-9, level)]
    fsel_pwl = " ".join(f"{us(time)} {level * vdd:g}" for time, level in edges)
    return f"""{top_bench()}
* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
vrst rst_source 0 {vdd}
vfsel fsel_source 0 pwl({fsel_pwl})
vclk clk_source clk_second pulse(0 {vdd} {us(clock_start)} 10n 10n 490n 1u {first_cycles})
vclk_second clk_second 0 pulse(0 {vdd} {us(second_start)} 10n 10n 490n 1u {second_cycles})
ven en_source 0 pwl(0 0 {us(CHANGE_EN)} 0 {us(CHANGE_EN + 10e-9)} {vdd})

.control
set num_threads=1
{set_code(code, vdd)}
save v(fsel) v(xdut.mode) v(xdut.pre_n) v(ready) v(out)
tran 0.1u {us(FLIPS[-1][1])} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata change.txt v(fsel) v(xdut.mode) v(xdut.pre_n) v(ready) v(out)
.endc
"""


def final_value(time, out, end, name):
    # The output's last value in the window, once it no longer rings by more than FINAL_BAND.
    if time[-1] < end * (1 - 1e-9):
        raise ValueError(f"{name}: the record ends before the window")
    window = time <= end
    final = out[window][-1]
    tail = window & (time >= end - RING_PERIOD)
    drift = np.max(np.abs(out[tail] - final))
    if drift > FINAL_BAND:
        raise ValueError(f"{name}: the output moves {drift * 1e6:.0f} uV in the window's last "
                         f"{RING_PERIOD * 1e6:g} us")
    return window, final


def change_figures(columns, vdd, fsel):
    # For each flip: READY and the output's settling from the edge of fsel, and READY minus the
    # settling (finding e5 of the design review: a mode change has its own figure).
    time = columns["time"]
    half = vdd / 2
    figures = {}
    ready, settle, margin = [], [], []
    for number, ((start, end), level) in enumerate(zip(FLIPS, [1 - fsel, fsel]), 1):
        flip = first_crossing(time, columns["v(fsel)"], half, rising=level == 1, after=start - 1e-6)
        mode_edge = first_crossing(time, columns["v(xdut.mode)"], half, rising=level == 1, after=flip)
        pre_fall = first_crossing(time, columns["v(xdut.pre_n)"], half, rising=False, after=flip)
        pre_rise = first_crossing(time, columns["v(xdut.pre_n)"], half, after=pre_fall)
        ready_fall = first_crossing(time, columns["v(ready)"], half, rising=False, after=flip)
        ready_rise = first_crossing(time, columns["v(ready)"], half, after=ready_fall)
        if max(mode_edge, pre_fall, ready_fall) - flip > 3e-6:
            raise ValueError(f"flip {number}: mode, pre_n or READY moved more than 3 us after fsel")
        if ready_rise > end:
            raise ValueError(f"flip {number}: READY rose after the window")
        window, final = final_value(time, columns["v(out)"], end, f"flip {number}")
        settled = settle_time(time[window], columns["v(out)"][window], flip, TOLERANCE, final)
        ready.append((ready_rise - flip) * 1e6)
        settle.append(settled * 1e6)
        margin.append(ready[-1] - settle[-1])
        figures[f"change{number}_ready_us"] = ready[-1]
        figures[f"change{number}_settle_us"] = settle[-1]
        figures[f"change{number}_precharge_us"] = (pre_rise - mode_edge) * 1e6
    figures["change_ready_us"] = max(ready)
    figures["change_settle_us"] = max(settle)
    figures["change_margin_us"] = min(margin)
    return figures


def wake_figures(columns, vdd):
    time = columns["time"]
    half = vdd / 2
    figures = {}
    ready, settle, precharge, margin = [], [], [], []
    for number, (start, end) in enumerate(WAKES, 1):
        en_rise = first_crossing(time, columns["v(en)"], half, after=start - 1e-6)
        bias_rise = first_crossing(time, columns["v(ref_en)"], half, after=en_rise)
        pre_rise = first_crossing(time, columns["v(xdut.pre_n)"], half, after=en_rise)
        ready_rise = first_crossing(time, columns["v(ready)"], half, after=en_rise)
        for name, edge in (("bias", bias_rise), ("pre", pre_rise), ("ready", ready_rise)):
            if edge > end:
                raise ValueError(f"wake {number}: {name} rose after the window")
        window, final = final_value(time, columns["v(out)"], end, f"wake {number}")
        settled = settle_time(time[window], columns["v(out)"][window], en_rise, TOLERANCE, final)
        ready.append((ready_rise - en_rise) * 1e6)
        settle.append(settled * 1e6)
        precharge.append((pre_rise - bias_rise) * 1e6)
        margin.append(ready[-1] - settle[-1])
        figures[f"ready{number}_us"] = ready[-1]
        figures[f"settle{number}_us"] = settle[-1]
        figures[f"precharge{number}_us"] = precharge[-1]
    figures["ready_us"] = max(ready)
    figures["settle_us"] = max(settle)
    figures["precharge_us"] = min(precharge)
    # READY AFTER SETTLING
    # Negative where READY rose while the output was still more than 3 mV from its final value.
    figures["ready_margin_us"] = min(margin)
    return figures


# SETTLING INPUTS
# What the model's settling takes, as the transistors show it in the wake that settles last: bp
# and lp against vcm while held and once settled, the step that the release puts on them, and
# the buffer's offset. make mc records them for every sample.
def settling_inputs(columns, vdd, figures):
    time = columns["time"]
    slowest = 1 if figures["settle1_us"] >= figures["settle2_us"] else 2
    start, end = WAKES[slowest - 1]
    en_rise = first_crossing(time, columns["v(en)"], vdd / 2, after=start - 1e-6)
    release = first_crossing(time, columns["v(xdut.pre_n)"], vdd / 2, after=en_rise)
    if time[-1] < end * (1 - 1e-9) or release + RELEASE_GAP > end:
        raise ValueError(f"wake {slowest}: no record around the release and at the window's end")

    def at(name, moment):
        return float(np.interp(moment, time, columns[name]))

    def against_vcm(name, moment):
        return (at(name, moment) - at("v(vcm)", moment)) * 1e3

    before, after = release - RELEASE_GAP, release + RELEASE_GAP
    return {
        "slowest_wake": slowest,
        "held_bp_mv": against_vcm("v(xdut.xafe.bp)", before),
        "held_lp_mv": against_vcm("v(xdut.xafe.lp)", before),
        "release_bp_mv": (at("v(xdut.xafe.bp)", after) - at("v(xdut.xafe.bp)", before)) * 1e3,
        "release_lp_mv": (at("v(xdut.xafe.lp)", after) - at("v(xdut.xafe.lp)", before)) * 1e3,
        "final_bp_mv": against_vcm("v(xdut.xafe.bp)", end),
        "final_lp_mv": against_vcm("v(xdut.xafe.lp)", end),
        "buffer_offset_mv": (at("v(out)", end) - at("v(xdut.xafe.bp)", end)) * 1e3,
    }


def main():
    conditions = corner()
    folder = conditions["dir"]
    code, _ = search(conditions, folder)
    # CODE OFFSET
    # A row's `at` may move the code off the searched one, to the codes that the corner's samples need.
    code = min(31, max(0, code + int(os.environ.get("SIGNOFF_CODE_OFFSET", "0"))))
    run_deck(folder, "wake", conditions["header"], conditions["netlist"], wake_body(code, conditions["vdd"]))
    print(f"code = {code}")
    columns = read_columns(folder / "wake.txt", NAMES + CORE_NAMES)
    figures = wake_figures(columns, conditions["vdd"])
    figures.update(settling_inputs(columns, conditions["vdd"], figures))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if conditions["fsel"] == 1:
        run_deck(folder, "change", conditions["header"], conditions["netlist"],
                 change_body(code, conditions["vdd"], conditions["fsel"]))
        for name, value in change_figures(read_columns(folder / "change.txt", CHANGE_NAMES), conditions["vdd"],
                                                  conditions["fsel"]).items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
