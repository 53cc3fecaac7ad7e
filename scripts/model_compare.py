import json
import sys
from pathlib import Path

from model import write_section

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "sweeps" / "compare"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = {0: "40 kHz", 1: "58 kHz"}
# Agreement that the model aims at (design review findings V7 and V8).
THD_AIM_DB = 1.0
SETTLE_AIM_PCT = 20.0
# bench, figure of the model bench, figure of the transistors' bench
PAIRS = {"thd": ("thd_dbc", "thd_dbc"), "wake": ("settle_us", "settle_us")}


# RECORDS
def load(bench, fsel):
    path = STORE / f"{bench}_fsel_{fsel}.json"
    if not path.exists():
        raise FileNotFoundError(f"no record {path}; make model-compare writes it")
    return json.loads(path.read_text())


def corner_figures(record, corner):
    # The run folder of one corner, as signoff names it with the mode's `at`.
    runs = [sample for sample in record["samples"] if sample["run"] == corner or sample["run"].startswith(f"{corner}_fsel")]
    if len(runs) != 1:
        raise ValueError(f"{record['bench']}: {len(runs)} runs at {corner}, not one")
    return runs[0]["figures"]


def figure(record, corner, name):
    figures = corner_figures(record, corner)
    if name not in figures:
        raise ValueError(f"{record['bench']} at {corner} printed no {name}")
    return figures[name]


# TABLE
def rows_for(fsel):
    model = load("model", fsel)
    transistors = {bench: load(bench, fsel) for bench in PAIRS}
    rows, misses = [], []
    commits = {(bench, record["commit"]) for bench, record in [("model", model), *transistors.items()]}
    for corner in CORNERS:
        thd_model = figure(model, corner, PAIRS["thd"][0])
        thd_transistors = figure(transistors["thd"], corner, PAIRS["thd"][1])
        settle_model = figure(model, corner, PAIRS["wake"][0])
        settle_transistors = figure(transistors["wake"], corner, PAIRS["wake"][1])
        thd_gap = thd_model - thd_transistors
        settle_gap = 100 * (settle_model - settle_transistors) / settle_transistors
        if abs(thd_gap) > THD_AIM_DB:
            misses.append(f"THD at {corner}, {MODES[fsel]}: {thd_gap:+.2f} dB")
        if abs(settle_gap) > SETTLE_AIM_PCT:
            misses.append(f"settle time at {corner}, {MODES[fsel]}: {settle_gap:+.1f}%")
        rows.append(f"| {corner} | {MODES[fsel]} | {thd_model:.2f} | {thd_transistors:.2f} | {thd_gap:+.2f} "
                    f"| {settle_model:.2f} | {settle_transistors:.2f} | {settle_gap:+.1f} |")
    return rows, misses, commits


def main():
    rows = ["| corner | mode | model THD (dBc) | transistors THD (dBc) | difference (dB) | model settle (us) "
            "| transistors settle (us) | difference (%) |", "|---|---|---|---|---|---|---|---|"]
    misses, commits = [], set()
    for fsel in MODES:
        mode_rows, mode_misses, mode_commits = rows_for(fsel)
        rows += mode_rows
        misses += mode_misses
        commits |= mode_commits
    verdict = (f"Every figure is within the aims, THD within {THD_AIM_DB:g} dB and settle time within "
               f"{SETTLE_AIM_PCT:g}%." if not misses else
               f"Outside the aims (THD within {THD_AIM_DB:g} dB, settle time within {SETTLE_AIM_PCT:g}%): "
               + "; ".join(misses) + ".")
    runs = ", ".join(f"the {bench} bench on commit {commit}" for bench, commit in sorted(commits))
    text = (f"Made by make model-compare: {runs}, at each corner in each mode, with the transistors on the "
            f"extracted core and the schematics of rq_bias and rq_buf. THD is "
            f"at 50 mVpp at the corner's f0 at mid code; the settle time runs from en until the output last "
            f"leaves 3 mV of its final value, the model at mid code and the transistors at the searched code."
            f"\n\n{verdict}\n\n" + "\n".join(rows))
    write_section("Agreement record", text)
    print(verdict)


if __name__ == "__main__":
    sys.exit(main())
