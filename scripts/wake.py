import os
import sys

from measure import first_crossing, read_columns, settle_time
from spice_run import corner, run_deck, top_bench
from trim import search, set_code

# WAKE WINDOWS
# en rises at 30 us and again at 330 us; each window ends where en next falls or the run stops.
WAKES = [(30e-6, 300e-6), (330e-6, 600e-6)]
TOLERANCE = 3e-3
NAMES = ["time", "v(en)", "v(ref_en)", "v(xdut.pre_n)", "v(ready)", "v(out)"]


def wake_body(code, vdd):
    return f"""{top_bench()}
* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
* The clock stays stopped for the first 20 us of power-down, so the sequencer sees no
* edge before en rises. The second wake follows a power-down with en alone low.
vrst rst_source 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20u 10n 10n 490n 1u)
ven en_source 0 pwl(0 0 30u 0 30.01u {vdd} 300u {vdd} 300.01u 0 330u 0 330.01u {vdd})

.control
set num_threads=1
{set_code(code, vdd)}
save v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out)
tran 0.1u 600u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out)
.endc
"""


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
        window = time <= end
        final = columns["v(out)"][window][-1]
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


def main():
    conditions = corner()
    folder = conditions["dir"]
    code, _ = search(conditions, folder)
    # CODE OFFSET
    # A row's `at` may move the code off the searched one, to the codes that the corner's samples need.
    code = min(31, max(0, code + int(os.environ.get("SIGNOFF_CODE_OFFSET", "0"))))
    run_deck(folder, "wake", conditions["header"], conditions["netlist"], wake_body(code, conditions["vdd"]))
    print(f"code = {code}")
    for name, value in wake_figures(read_columns(folder / "wake.txt", NAMES), conditions["vdd"]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
