import sys

from measure import error_pct, pick_code
from spice_run import ROOT, at_trim_conditions, corner, run_deck

TARGET_HZ = 40e3
CODES = range(32)

F0_MEASURE = """ac dec 400 4k 400k
meas ac peak max vdb(out)
let edge = peak - 3
meas ac low when vdb(out)=edge rise=1
meas ac high when vdb(out)=edge fall=1
let {name} = sqrt(low*high)
print {name}
destroy all
"""


def set_code(code, vdd):
    return "\n".join(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5))


def bench_body(control):
    circuit = (ROOT / "benches" / "afe_bench.inc").read_text()
    # Only out is kept, and each code's plot is dropped once measured: with every node of the
    # drawn core saved, the 32 plots of a search held nearly 4 GB.
    return f"{circuit}\n.control\nset num_threads=1\nsave v(out)\n{control}\n.endc\n"


def search(conditions, folder):
    # SEARCH AT 27 C AND 1.8 V
    steps = [f"{set_code(code, 1.8)}\n{F0_MEASURE.format(name=f'f0_code_{code}')}" for code in CODES]
    figures = run_deck(
        folder, "trim_search", at_trim_conditions(conditions["header"]),
        conditions["netlist"], bench_body("\n".join(steps)),
    )
    measured = {}
    for code in CODES:
        key = f"f0_code_{code}"
        if key not in figures:
            raise RuntimeError(f"trim search printed no f0 for code {code}")
        measured[code] = figures[key]
    return pick_code(measured, TARGET_HZ), measured


def f0_at_corner(conditions, folder, code):
    control = f"{set_code(code, conditions['vdd'])}\n{F0_MEASURE.format(name='f0_trimmed')}"
    figures = run_deck(
        folder, "trim_corner", conditions["header"], conditions["netlist"], bench_body(control)
    )
    if "f0_trimmed" not in figures:
        raise RuntimeError("no f0 at the corner")
    return figures["f0_trimmed"]


def main():
    conditions = corner()
    code, measured = search(conditions, conditions["dir"])
    f0 = f0_at_corner(conditions, conditions["dir"], code)
    print(f"code = {code}")
    print(f"f0_search_khz = {measured[code] / 1e3:.5g}")
    print(f"f0_khz = {f0 / 1e3:.5g}")
    print(f"f0_err_pct = {error_pct(f0, TARGET_HZ):.4g}")
    print(f"drift_pct = {(f0 / measured[code] - 1) * 100:.4g}")


if __name__ == "__main__":
    sys.exit(main())
