import os
import sys
from pathlib import Path

from measure import parse_figures, read_columns, thd_dbc

SINE_START = 150e-6
ANALYSIS_START = 400e-6
PERIODS = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    printed = parse_figures((folder / "run.log").read_text())
    if "f0_khz" not in printed:
        raise SystemExit("run.log has no f0_khz")
    frequency = printed["f0_khz"] * 1e3
    columns = read_columns(folder / "thd.txt", ["time", "v(out)", "v(ready)"])
    time = columns["time"]
    ready_index = (time >= SINE_START).argmax()
    if columns["v(ready)"][ready_index] < vdd / 2:
        raise SystemExit("READY was low when the sine started")
    print(f"thd_dbc = {thd_dbc(time, columns['v(out)'], frequency, ANALYSIS_START, PERIODS):.4g}")


if __name__ == "__main__":
    sys.exit(main())
