import math
import os
import re
import subprocess
from pathlib import Path

from measure import parse_figures


ROOT = Path(__file__).resolve().parent.parent


def corner():
    keys = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return {
        "header": with_mode(header, os.environ.get("SIGNOFF_FSEL", "0")),
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "fsel": int(float(os.environ.get("SIGNOFF_FSEL", "0"))),
    }


# MODE
# A row's `at` sets fsel, and signoff then writes it into the header; without one the first mode
# is written here, so every deck sees exactly one fsel.
def with_mode(header, fsel):
    if float(fsel) not in (0, 1):
        raise ValueError(f"fsel is {fsel}, not 0 or 1")
    lines = re.findall(r"(?m)^\.param\s+fsel\s*=\s*(\S+)\s*$", header)
    if not lines:
        return f"{header.rstrip()}\n.param fsel={int(float(fsel))}\n"
    if len(lines) != 1 or float(lines[0]) != float(fsel):
        raise ValueError(f"header's fsel {lines} does not match SIGNOFF_FSEL {fsel}")
    return header


def at_trim_conditions(header, temp=27, vdd=1.8):
    # The trim code is chosen at 27 C and 1.8 V on the corner's own process and mismatch draw, in
    # the first mode: the second mode runs at the code chosen at 40 kHz.
    header, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
    header, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", header)
    if temps != 1 or vdds != 1:
        raise ValueError("header has no single .temp and .param vdd line")
    return with_mode(re.sub(r"(?m)^\.param\s+fsel\s*=.*\n?", "", header), 0)


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RuntimeError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def top_bench():
    # The cosim library's path is written out here, because only signoff's own decks get $ROOT.
    return (ROOT / "benches" / "top_bench.inc").read_text().replace("$ROOT", str(ROOT))


def run_deck(folder, name, header, netlist, body, cells=("rq_afe", "ramquad"), files=(), klu=True):
    deck = folder / f"{name}.sp"
    paths = [ROOT / "cells" / f"{cell}.spice" for cell in cells] + [Path(path) for path in files]
    includes = "\n".join(f".include {path}" for path in paths)
    # KLU runs the extracted core about a third faster with the same figures. A deck that runs
    # .noise, which cannot use it, passes klu=False.
    solver = ".option klu\n" if klu else ""
    deck.write_text(f"* {name}\n{header}\n{solver}.include {netlist}\n{includes}\n{body}\n.end\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3000
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # d_cosim reports a library that will not load without the word error
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|failed|cannot open", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{deck}: ngspice failed: {' / '.join(errors[:3]) or result.returncode}")
    return parse_figures(log)


# WAKE OF THE WHOLE CIRCUIT
# en rises at EN_RISE and READY 88.5 us later (98.5 us). The clock stops after CLOCK_CYCLES, once
# READY is up, and the echo and THD stimuli start at AFTER_READY.
EN_RISE = 10e-6
CLOCK_CYCLES = 100
AFTER_READY = 100e-6


def whole_circuit(vdd, en_rise, clock_cycles=None):
    # With clock_cycles the clock stops after that many pulses, once READY is up: the counter has
    # saturated and the sequencer's outputs no longer change.
    count = "" if clock_cycles is None else f" {clock_cycles}"
    return f"""{top_bench()}
* CONTROLS
vrst rst_source 0 {vdd}
vfsel fsel_source 0 {{vdd*fsel}}
vclk clk_source 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u{count})
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise + 10e-9} {vdd})
"""
