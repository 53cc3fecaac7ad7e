import sys

from spice_run import ROOT, corner, need, run_deck, top_bench

# TIMELINES
# Each pin is (level at 0, times of its 10 ns edges). Windows hold whole 1 us clock periods.
# ANALOG: en low to 45 us, rst_n low 44 to 90 us, then the wake at 90 us with READY about
# 88.5 us later, and en low again from 202 us, after the ping.
# The active window starts just after READY: the filter has settled by then (its bias starts
# within 30 us of bias_en, the capacitors are released at 124 us), and it reads within 0.01% of
# a window 160 us later at each corner. The clock stops after its pulse at 179.5 us: d_cosim's
# clock draws nothing from vsupply, and with no edges the window runs at the 0.2 us step limit.
# AFTER A PING: en falls at 202 us. The switches pull the gate lines to their rails within
# a few us, and the window starts 20 us after the fall. The charge drawn from the fall to the
# window's start is printed beside it.
ANALOG = {
    "en": (False, [45e-6, 202e-6]),
    "rst_n": (True, [44e-6, 90e-6]),
    "wake": 90e-6,
    "clock_pulses": 180,
    "en_low": (20e-6, 40e-6),
    "reset": (65e-6, 85e-6),
    "active": (181e-6, 201e-6),
    "after_ping": (222e-6, 242e-6),
    "stop": 242e-6,
}
# LOGIC: the analog run's order in 130 us. en low to 16 us, rst_n low 15 to 30 us,
# the wake at 30 us, READY at 118.5 us, then the active window. The wake is a rst_n release at a
# clock fall in both runs, so both READY times count the same clock edges.
# From the operating point the cells' current is static, so the power-down windows start 5 us
# in; at each corner they read within 0.9% of 20 us windows that start 20 us in. After a
# wake it is not: at ff_hot the cells drew 4.51 nA 5 to 10 us after en fell, 4.39 nA 20 to
# 60 us after, and less after a shorter active time, so the steady power-down states come
# before the wake and the window after the ping is a state of its own, 20 us after en falls.
# The active window reads within 0.03% of one from 20 to 60 us after READY.
LOGIC = {
    "en": (False, [16e-6, 131e-6]),
    "rst_n": (True, [15e-6, 30e-6]),
    "wake": 30e-6,
    "en_low": (5e-6, 14e-6),
    "reset": (20e-6, 29e-6),
    "active": (120e-6, 130e-6),
    "after_ping": (151e-6, 160e-6),
    "stop": 160e-6,
}
WINDOWS = ("en_low", "reset", "active", "after_ping")
# pin levels in each window: en, rst_n
STATES = {"en_low": (False, True), "reset": (True, False), "active": (True, True), "after_ping": (False, True)}
KIT_CELLS = ROOT / "build" / "cells" / "rq_seq_kit_cells.spice"


def level_at(pin, time):
    # A time inside an edge counts as neither level.
    high, edges = pin
    for edge in edges:
        if time < edge:
            return high
        if time <= edge + 10e-9:
            return None
        high = not high
    return high


def check_timeline(timeline):
    # Every window lies wholly inside its state, and the active one after the wake.
    for name in WINDOWS:
        start, end = timeline[name]
        if not start < end <= timeline["stop"]:
            raise ValueError(f"window {name} is not inside the run")
        for pin, edges in (("en", timeline["en"]), ("rst_n", timeline["rst_n"])):
            inside = [time for time in edges[1] if start <= time <= end]
            wanted = STATES[name][0 if pin == "en" else 1]
            if inside or level_at(edges, start) is not wanted:
                raise ValueError(f"window {name} does not hold {pin} {'high' if wanted else 'low'}")
    if timeline["active"][0] <= timeline["wake"]:
        raise ValueError("active window before the wake")
    if timeline["after_ping"][0] <= timeline["active"][1]:
        raise ValueError("after_ping window before the active window")
    if level_at(timeline["rst_n"], timeline["wake"] - 1e-9) is not False or timeline["wake"] not in timeline["rst_n"][1]:
        raise ValueError("the wake is not a rst_n release")


def pwl(vdd, pin):
    high, edges = pin
    points = [f"0 {vdd if high else 0:g}"]
    for edge in edges:
        points.append(f"{edge * 1e6:g}u {vdd if high else 0:g}")
        high = not high
        points.append(f"{(edge + 10e-9) * 1e6:g}u {vdd if high else 0:g}")
    return f"pwl({' '.join(points)})"


def controls(vdd, clock, timeline):
    return f"""* CONTROLS
vclk clk_source 0 {clock}
ven en_source 0 {pwl(vdd, timeline["en"])}
vfsel fsel_source 0 {{vdd*fsel}}
vrst rst_source 0 {pwl(vdd, timeline["rst_n"])}
"""


def averages(current, suffix, timeline):
    # Each window's mean current into the circuit, in nA, and the charge from en's fall after
    # the ping to the window after it, in pC.
    lines = []
    for name in WINDOWS:
        start, end = timeline[name]
        lines.append(f"meas tran {name} avg {current} from={start:g} to={end:g}")
        lines.append(f"let {name}_{suffix} = -{name}*1e9")
    lines.append(f"meas tran ping_charge integ {current} from={timeline['en'][1][-1]:g} to={timeline['after_ping'][0]:g}")
    lines.append(f"let ping_charge_{suffix.replace('na', 'pc')} = -ping_charge*1e12")
    lines.append(f"print {' '.join(f'{name}_{suffix}' for name in WINDOWS)} ping_charge_{suffix.replace('na', 'pc')}")
    return "\n".join(lines)


def analog_body(vdd):
    # The whole filter with the sequencer in d_cosim, which draws no current of its own.
    clock = f"pulse(0 {vdd} 0.5u 10n 10n 490n 1u {ANALOG['clock_pulses']})"
    return f"""{top_bench()}
* INPUT AT MID-SUPPLY
rvin mid vin 1k

{controls(vdd, clock, ANALOG)}
.control
set num_threads=1
save i(vsupply) v(ready) v(mid)
tran 0.1u {ANALOG["stop"]:g} 0 0.2u
{averages("i(vsupply)", "na", ANALOG)}
meas tran ready_at when v(ready)=v(mid) rise=1
let ready_at_us = ready_at*1e6
print ready_at_us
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
rfsel fsel_source fsel 1k
cen en 0 10f
crst rst_n 0 10f
cclk clk 0 10f
cfsel fsel 0 10f

* SEQUENCER AND LOADS
xsequencer vdd_logic 0 clk rst_n en fsel bias_en pre_n ready mode rq_seq_gates
cbias bias_en 0 200f
cpre pre_n 0 50f
cready ready 0 20f
cmode mode 0 50f

{controls(vdd, clock, LOGIC)}
.control
set num_threads=1
save i(vlogic) v(ready)
tran 1n {LOGIC["stop"]:g} 0 2n
{averages("i(vlogic)", "logic_na", LOGIC)}
meas tran logic_ready_at when v(ready)={vdd / 2} rise=1
let logic_ready_at_us = logic_ready_at*1e6
print logic_ready_at_us
.endc
"""


def combine(analog, logic):
    # Power-down is en low or rst_n low, before a wake or after a ping; the row takes the worst,
    # each with the logic's share. Each list: en low, reset, active, after the ping (nA), then
    # the charge from en's fall to the window after the ping (pC).
    en_low, reset, active, after_ping, charge = (a + l for a, l in zip(analog, logic))
    return {
        "pd_en_low_na": en_low,
        "pd_reset_na": reset,
        "pd_after_ping_na": after_ping,
        "pd_na": max(en_low, reset, after_ping),
        "ping_charge_pc": charge,
        "active_ua": active / 1e3,
        "logic_en_low_na": logic[0],
        "logic_reset_na": logic[1],
        "logic_after_ping_na": logic[3],
        "logic_active_ua": logic[2] / 1e3,
    }


def ready_times(analog_at_us, logic_at_us):
    # READY GAP
    # The cells must count as the RTL in d_cosim does, or the logic run is not the sequencer.
    # Each READY is taken from its own run's wake, and must come before that run's active window.
    times = {}
    for name, at_us, timeline in (("ready_us", analog_at_us, ANALOG), ("logic_ready_us", logic_at_us, LOGIC)):
        if not timeline["wake"] < at_us * 1e-6 < timeline["active"][0]:
            raise RuntimeError(f"READY at {at_us:g} us is not between the wake and the active window")
        times[name] = at_us - timeline["wake"] * 1e6
    times["ready_gap_us"] = abs(times["logic_ready_us"] - times["ready_us"])
    return times


def main():
    conditions = corner()
    folder, vdd = conditions["dir"], conditions["vdd"]
    if not KIT_CELLS.exists():
        raise SystemExit(f"missing {KIT_CELLS.relative_to(ROOT)}: run make gates")
    check_timeline(ANALOG)
    check_timeline(LOGIC)
    analog = run_deck(folder, "supply_analog", conditions["header"], conditions["netlist"], analog_body(vdd))
    logic = run_deck(folder, "supply_logic", conditions["header"], conditions["netlist"], logic_body(vdd),
                     cells=("rq_seq_gates",), files=(KIT_CELLS,))
    figures = combine(need(analog, ["en_low_na", "reset_na", "active_na", "after_ping_na", "ping_charge_pc"], "supply_analog"),
                      need(logic, ["en_low_logic_na", "reset_logic_na", "active_logic_na", "after_ping_logic_na",
                                   "ping_charge_logic_pc"], "supply_logic"))
    figures.update(ready_times(*need(analog, ["ready_at_us"], "supply_analog"),
                               *need(logic, ["logic_ready_at_us"], "supply_logic")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
