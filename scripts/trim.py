import re
import sys

from measure import bisect_code, error_pct
from spice_run import ROOT, at_trim_conditions, corner, run_deck

# f0 of each mode; the code is searched in the first
MODE_HZ = {0: 40e3, 1: 58e3}
TARGET_HZ = MODE_HZ[0]
BITS = 5

F0_MEASURE = """ac dec 400 4k 400k
meas ac peak max vdb(out)
let edge = peak - 3
meas ac low when vdb(out)=edge rise=1
meas ac high when vdb(out)=edge fall=1
let {name} = sqrt(low*high)
print {name}
destroy all
"""

VISIT_LINE = re.compile(r"^\s*visit_(code|f0)\s*=\s*(\S+)\s*$")


def set_code(code, vdd):
    return "\n".join(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


def bench_body(control):
    circuit = (ROOT / "benches" / "afe_bench.inc").read_text()
    # Only out is kept, and each code's plot is dropped once measured: with every node of the
    # drawn core saved, the 32 plots of a search held nearly 4 GB.
    return f"{circuit}\n.control\nset num_threads=1\nsave v(out)\n{control}\n.endc\n"


# BISECTION IN NGSPICE
# The control language repeats bisect_code: a trial code is kept while its f0 is at most the
# target, then the codes from one under to two over the kept code are measured where not yet
# seen. Each visit prints its code and f0, and search() replays bisect_code on them.
def visit(vdd):
    bits = "\n".join(
        f"let level = {vdd} * (floor(visit_code / {1 << bit}) - 2 * floor(visit_code / {2 << bit}))\n"
        f"alter vtrim{bit} dc = $&level"
        for bit in range(BITS)
    )
    # The plot of each visit is destroyed after its decision, so a failed meas finds no old low or
    # high to keep, and visit_f0 is then undefined and the run stops with an error.
    measure = F0_MEASURE.format(name="visit_f0")
    if measure.count("destroy all\n") != 1:
        raise ValueError("the f0 measurement no longer ends by destroying its plot")
    return f"print visit_code\nlet seen[visit_code] = 1\n{bits}\n{measure.replace('destroy all', '')}"


def search_control(target, vdd):
    top = (1 << BITS) - 1
    neighbours = "\n".join(
        f"let visit_code = code + {offset}\n"
        f"if visit_code >= 0\nif visit_code <= {top}\nif seen[visit_code] = 0\n{visit(vdd)}destroy all\n"
        f"end\nend\nend"
        for offset in (-1, 0, 1, 2)
    )
    return f"""let seen = vector({top + 1}) * 0
let code = 0
let weight = {1 << (BITS - 1)}
while weight >= 1
let visit_code = code + weight
{visit(vdd)}if visit_f0 <= {target:.10g}
let code = visit_code
end
destroy all
let weight = weight / 2
end
{neighbours}
"""


def read_visits(log):
    visits = []
    for line in log.splitlines():
        match = VISIT_LINE.match(line)
        if not match:
            continue
        kind, value = match.group(1), float(match.group(2))
        if kind == "code":
            if visits and visits[-1][1] is None:
                raise ValueError(f"code {visits[-1][0]} has no f0")
            if value != int(value) or not 0 <= value < 1 << BITS:
                raise ValueError(f"visited code {value} is not a trim code")
            visits.append([int(value), None])
        elif not visits or visits[-1][1] is not None:
            raise ValueError("an f0 with no code")
        else:
            visits[-1][1] = value
    if not visits or visits[-1][1] is None:
        raise ValueError("the search measured no code in full")
    return [tuple(pair) for pair in visits]


def pick_from_visits(visits, target):
    measured = dict(visits)
    if len(measured) != len(visits):
        raise ValueError("the search measured a code twice")

    def lookup(code):
        if code not in measured:
            raise ValueError(f"the search did not measure code {code}")
        return measured[code]

    code, asked = bisect_code(lookup, target, BITS)
    if list(asked) != [code for code, _ in visits]:
        raise ValueError(f"the search visited {[code for code, _ in visits]}, the bisection asks {list(asked)}")
    return code, measured


def search(conditions, folder):
    # SEARCH AT 27 C AND 1.8 V
    run_deck(
        folder, "trim_search", at_trim_conditions(conditions["header"]),
        conditions["netlist"], bench_body(search_control(TARGET_HZ, 1.8)),
    )
    try:
        return pick_from_visits(read_visits((folder / "trim_search.log").read_text()), TARGET_HZ)
    except ValueError as error:
        raise RuntimeError(f"trim search: {error}") from None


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
    # In the second mode the code searched at 40 kHz is held, and f0 is read against 58 kHz.
    f0 = f0_at_corner(conditions, conditions["dir"], code)
    print(f"code = {code}")
    print(f"f0_search_khz = {measured[code] / 1e3:.5g}")
    print(f"f0_khz = {f0 / 1e3:.5g}")
    print(f"f0_err_pct = {error_pct(f0, MODE_HZ[conditions['fsel']]):.4g}")
    if conditions["fsel"] == 0:
        print(f"drift_pct = {(f0 / measured[code] - 1) * 100:.4g}")
    else:
        print(f"mode_ratio = {f0 / measured[code]:.5g}")


if __name__ == "__main__":
    sys.exit(main())
