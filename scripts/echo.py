import math
import sys

from measure import first_crossing, first_low, read_columns, tone_amplitude
from spice_run import AFTER_READY, CLOCK_CYCLES, EN_RISE, corner, run_deck, whole_circuit
from trim import search, set_code

BURST_START = AFTER_READY
BURST_HZ = 40e3
AMPLITUDE = 0.025
# BURST LENGTH
# The filter's envelope settles with 2Q / w0, about 1.3 cycles. At tt, the gain over the last 2 of
# 16 cycles is within 0.00002 dB of that over the last 12 of 24, where 12 cycles read 0.001 dB low
# and 14 cycles 0.0002 dB low.
BURST_CYCLES = 16
SETTLED_CYCLES = 2


def echo_body(code, vdd):
    burst_end = BURST_START + BURST_CYCLES / BURST_HZ
    return f"""{whole_circuit(vdd, EN_RISE, CLOCK_CYCLES)}
* ECHO BURST
* {BURST_CYCLES} cycles of 40 kHz at 50 mVpp, gated by a pulse-shaped sine that starts at zero phase.
bburst vin_source 0 v = {vdd / 2} + {AMPLITUDE} * sin(6.283185307179586 * {BURST_HZ} * (time - {BURST_START})) * (time > {BURST_START}) * (time < {burst_end})
rvin vin_source vin 1k

.control
set num_threads=1
{set_code(code, vdd)}
save v(vin) v(out) v(ready) v(xdut.pre_n)
* The gain is read within the burst, so the record ends with it.
tran 0.1u {burst_end + 2e-6} 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata echo.txt v(vin) v(out) v(ready) v(xdut.pre_n)
.endc
"""


def main():
    conditions = corner()
    folder = conditions["dir"]
    code, _ = search(conditions, folder)
    run_deck(folder, "echo", conditions["header"], conditions["netlist"], echo_body(code, conditions["vdd"]))
    columns = read_columns(folder / "echo.txt", ["time", "v(vin)", "v(out)", "v(ready)", "v(xdut.pre_n)"])
    time = columns["time"]
    half = conditions["vdd"] / 2
    ready = first_crossing(time, columns["v(ready)"], half, after=EN_RISE)
    if ready > BURST_START:
        raise SystemExit(f"READY rose at {ready * 1e6:.1f} us, after the burst began")
    # SEQUENCER HELD THROUGH THE BURST
    # READY and the precharge release must hold once up: a filter held in precharge passes the
    # burst at about -34 dB, which alone reads as a gain.
    low = first_low(time, {"READY": columns["v(ready)"], "pre_n": columns["v(xdut.pre_n)"]}, half, ready)
    if low:
        raise SystemExit(f"{low[0]} low at {low[1] * 1e6:.2f} us, after READY rose at {ready * 1e6:.2f} us")
    start = BURST_START + (BURST_CYCLES - SETTLED_CYCLES) / BURST_HZ
    gain = tone_amplitude(time, columns["v(out)"], BURST_HZ, start, SETTLED_CYCLES) / tone_amplitude(
        time, columns["v(vin)"], BURST_HZ, start, SETTLED_CYCLES
    )
    print(f"code = {code}")
    print(f"ready_us = {(ready - EN_RISE) * 1e6:.4g}")
    print(f"gain_db = {20 * math.log10(gain):.4g}")


if __name__ == "__main__":
    sys.exit(main())
