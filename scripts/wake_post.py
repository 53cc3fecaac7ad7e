import os
import sys
from pathlib import Path

from measure import first_crossing, read_columns, settle_time

# WAKE WINDOWS
# en rises at 30 us and again at 330 us; each window ends where en next falls or the run stops.
WAKES = [(30e-6, 300e-6), (330e-6, 600e-6)]
TOLERANCE = 3e-3


def wake_figures(columns, vdd):
    time = columns["time"]
    half = vdd / 2
    figures = {}
    ready, settle, precharge = [], [], []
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
        figures[f"ready{number}_us"] = ready[-1]
        figures[f"settle{number}_us"] = settle[-1]
        figures[f"precharge{number}_us"] = precharge[-1]
    figures["ready_us"] = max(ready)
    figures["settle_us"] = max(settle)
    figures["precharge_us"] = min(precharge)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["time", "v(en)", "v(ref_en)", "v(xdut.pre_n)", "v(ready)", "v(out)"]
    for name, value in wake_figures(read_columns(folder / "wake.txt", names), vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
