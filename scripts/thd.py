import sys

from measure import first_crossing, first_low, read_columns, thd_dbc
from spice_run import AFTER_READY, CLOCK_CYCLES, EN_RISE, corner, run_deck, whole_circuit
from trim import F0_MEASURE, bench_body

SINE_START = AFTER_READY
AMPLITUDE = 0.025
# ANALYSIS WINDOW
# The output's mean and the second harmonic settle with the envelope, about 0.45 a period, and a
# window that still holds the start-up reads the THD off by up to 0.7 dB (the earlier window, 6.3
# periods after the sine's start at ss_cold, read -55.31 dBc against -56.0 at steady state).
# From 11 periods after the start, 2 periods read within 0.05 dB of later windows at all three
# corners.
SETTLING_PERIODS = 11
PERIODS = 2


def analysis_start(frequency):
    return SINE_START + SETTLING_PERIODS / frequency


def sine_body(frequency, vdd):
    stop = analysis_start(frequency) + PERIODS / frequency + 1e-6
    return f"""{whole_circuit(vdd, EN_RISE, CLOCK_CYCLES)}
* INPUT SINE
* Starts after READY, at the corner's own f0 found by the AC run.
vsignal vin_source 0 sin({vdd / 2} {AMPLITUDE} {frequency} {SINE_START})
rvin vin_source vin 1k

.control
set num_threads=1
save v(out) v(ready) v(xdut.pre_n)
tran 0.1u {stop} 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out) v(ready) v(xdut.pre_n)
.endc
"""


def main():
    conditions = corner()
    folder = conditions["dir"]

    # CORNER F0 AT MID CODE
    figures = run_deck(
        folder, "thd_f0", conditions["header"], conditions["netlist"],
        bench_body(F0_MEASURE.format(name="f0_hz")),
    )
    if "f0_hz" not in figures:
        raise RuntimeError("the AC run printed no f0")
    frequency = figures["f0_hz"]

    # SINE AT F0
    run_deck(folder, "thd", conditions["header"], conditions["netlist"], sine_body(frequency, conditions["vdd"]))
    columns = read_columns(folder / "thd.txt", ["time", "v(out)", "v(ready)", "v(xdut.pre_n)"])
    half = conditions["vdd"] / 2
    ready = first_crossing(columns["time"], columns["v(ready)"], half, after=EN_RISE)
    if ready > SINE_START:
        raise SystemExit(f"READY rose at {ready * 1e6:.1f} us, after the sine began")
    # A filter held in precharge would read a THD of its feedthrough.
    low = first_low(columns["time"], {"READY": columns["v(ready)"], "pre_n": columns["v(xdut.pre_n)"]}, half, ready)
    if low:
        raise SystemExit(f"{low[0]} low at {low[1] * 1e6:.2f} us, after READY rose at {ready * 1e6:.2f} us")
    print(f"f0_khz = {frequency / 1e3:.5g}")
    print(f"thd_dbc = {thd_dbc(columns['time'], columns['v(out)'], frequency, analysis_start(frequency), PERIODS):.4g}")


if __name__ == "__main__":
    sys.exit(main())
