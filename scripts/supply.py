import sys

from spice_run import ROOT, corner, need, run_deck, top_bench

# WINDOWS
# 0 to 40 us: en low, rst_n high. 44 to 90 us: rst_n low, en high. Then a wake and active.
EN_LOW = (20e-6, 40e-6)
RESET = (65e-6, 85e-6)
ACTIVE = (340e-6, 400e-6)
STOP = 400e-6
# The logic is steady once READY is up at 178.5 us, so its run stops earlier.
LOGIC_ACTIVE = (200e-6, 260e-6)
LOGIC_STOP = 260e-6
KIT_CELLS = ROOT / "build" / "cells" / "rq_seq_kit_cells.spice"


def controls(vdd, clock):
    return f"""* CONTROLS
vclk clk_source 0 {clock}
ven en_source 0 pwl(0 0 45u 0 45.01u {vdd})
vrst rst_source 0 pwl(0 {vdd} 44u {vdd} 44.01u 0 90u 0 90.01u {vdd})
"""


def averages(current, suffix, active=ACTIVE):
    # Each window's mean current into the circuit, in nA.
    lines = []
    for name, (start, end) in (("en_low", EN_LOW), ("reset", RESET), ("active", active)):
        lines.append(f"meas tran {name} avg {current} from={start} to={end}")
        lines.append(f"let {name}_{suffix} = -{name}*1e9")
    lines.append(f"print en_low_{suffix} reset_{suffix} active_{suffix}")
    return "\n".join(lines)


def analog_body(vdd):
    # The whole filter with the sequencer in d_cosim, which draws no current of its own.
    return f"""{top_bench()}
* INPUT AT MID-SUPPLY
rvin mid vin 1k

{controls(vdd, f"pulse(0 {vdd} 0.5u 10n 10n 490n 1u)")}
.control
set num_threads=1
save i(vsupply) v(ready) v(mid)
tran 0.1u {STOP} 0 0.2u
{averages("i(vsupply)", "na")}
meas tran ready_at when v(ready)=v(mid) rise=1
let ready_us = ready_at*1e6
print ready_us
.endc
"""


def logic_body(vdd):
    # The routed sequencer alone, the kit's cells at transistor level, on its own supply. Its
    # outputs are static in every window, so their loads only shape the edges between them.
    # The clock's 10 ns edges are drawn in 1 ns steps, so that every edge gets time points and
    # the cells' crowbar current is counted. A pulse edge is stepped over and reads less than half.
    # Steps are held to 2 ns: the kit's cell netlists carry no wiring capacitance, and a longer
    # step let a latch flip, so the counter took extra or missed edges.
    rise = " ".join(f"{500 + step}n {step / 10 * vdd:.6g}" for step in range(1, 11))
    fall = " ".join(f"{1000 + step}n {(10 - step) / 10 * vdd:.6g}" for step in range(1, 11))
    clock = f"pwl(0 0 500n 0 {rise} {fall} 1500n 0) r=500n"
    return f"""* SUPPLY
vlogic vdd_logic 0 {vdd}

* PINS
ren en_source en 1k
rrst rst_source rst_n 1k
rclk clk_source clk 1k
cen en 0 10f
crst rst_n 0 10f
cclk clk 0 10f

* SEQUENCER AND LOADS
xsequencer vdd_logic 0 clk rst_n en bias_en pre_n ready rq_seq_gates
cbias bias_en 0 200f
cpre pre_n 0 50f
cready ready 0 20f

{controls(vdd, clock)}
.control
set num_threads=1
save i(vlogic) v(ready)
tran 1n {LOGIC_STOP} 0 2n
{averages("i(vlogic)", "logic_na", LOGIC_ACTIVE)}
meas tran logic_ready_at when v(ready)={vdd / 2} rise=1
let logic_ready_us = logic_ready_at*1e6
print logic_ready_us
.endc
"""


def combine(analog, logic):
    # Power-down is either en low or rst_n low; the row takes the worse, each with the logic's share.
    en_low, reset, active = (a + l for a, l in zip(analog, logic))
    return {
        "pd_en_low_na": en_low,
        "pd_reset_na": reset,
        "pd_na": max(en_low, reset),
        "active_ua": active / 1e3,
        "logic_en_low_na": logic[0],
        "logic_reset_na": logic[1],
        "logic_active_ua": logic[2] / 1e3,
    }


def main():
    conditions = corner()
    folder, vdd = conditions["dir"], conditions["vdd"]
    if not KIT_CELLS.exists():
        raise SystemExit(f"missing {KIT_CELLS.relative_to(ROOT)}: run make gates")
    analog = run_deck(folder, "supply_analog", conditions["header"], conditions["netlist"], analog_body(vdd))
    logic = run_deck(folder, "supply_logic", conditions["header"], conditions["netlist"], logic_body(vdd),
                     cells=("rq_seq_gates",), files=(KIT_CELLS,))
    figures = combine(need(analog, ["en_low_na", "reset_na", "active_na"], "supply_analog"),
                      need(logic, ["en_low_logic_na", "reset_logic_na", "active_logic_na"], "supply_logic"))
    figures["ready_us"], = need(analog, ["ready_us"], "supply_analog")
    figures["logic_ready_us"], = need(logic, ["logic_ready_us"], "supply_logic")
    # READY GAP
    # The cells must count as the RTL in d_cosim does, or the logic run is not the sequencer.
    figures["ready_gap_us"] = abs(figures["logic_ready_us"] - figures["ready_us"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
