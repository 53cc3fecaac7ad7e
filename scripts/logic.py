import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "rq_seq.sv"
BENCH = ROOT / "tests" / "logic" / "rq_seq_bench.sv"
RESET_TEST = ROOT / "tests" / "logic" / "rq_seq_reset.sv"
MODEL = [ROOT / "model" / "rq_bias.sv", ROOT / "model" / "rq_filter.sv", ROOT / "model" / "rq_buf.sv",
         ROOT / "model" / "rq_buf_start.sv"]
# The model bench's parameters at tt, which make model-parameters writes, and the slowest wake
# sample's, which scripts/model_case.py writes.
MODEL_PARAMETERS = ROOT / "tests" / "cases"
MARGINS = ["ready_margin_tt_us", "ready_margin_slowest_us"]

BENCH_CASES = [
    "first_wake", "second_wake", "stopped_clock", "reset_with_en_high",
    "short_en_pulse", "en_dropped_in_precharge", "fsel_changed_in_power_down", "second_mode_wake",
    "fsel_changed_awake", "fsel_changed_in_precharge", "fsel_with_en", "ready_after_settle",
]
RESET_CASES = ["reset_wake", "power_up_en_high_in_reset", "power_up_en_low_without_reset", "power_up_fsel_high"]

CASE = re.compile(r"case (\w+): (pass|fail \((.+)\))")
FIGURE = re.compile(r"logic\.(\w+) = (-?\d+(?:\.\d+)?)")
FINISH = re.compile(r"- \S+:\d+: Verilog \$finish")


class LogicError(Exception):
    pass


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed ({result.returncode}), see {folder / log_name}")
    return result


def parse(text, cases, figures):
    # Every line must be a case, a figure or Verilator's $finish line; each case appears once.
    results, values = {}, {}
    for line in text.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        case = CASE.fullmatch(line)
        figure = FIGURE.fullmatch(line)
        if case and case.group(1) in cases and case.group(1) not in results:
            results[case.group(1)] = case.group(3) if case.group(2) != "pass" else None
        elif figure and figure.group(1) in figures and figure.group(1) not in values:
            values[figure.group(1)] = float(figure.group(2))
        else:
            raise LogicError(f"line not understood: {line!r}")
    missing = [name for name in cases if name not in results] + [name for name in figures if name not in values]
    if missing:
        raise LogicError(f"missing from the output: {', '.join(missing)}")
    return results, values


def simulate(folder):
    # VERILATOR BENCH
    # Verilator's default C++ optimisation (-Os) and one make job; no -march=native. Flops start
    # at zero, as in the d_cosim library.
    sources = [str(BENCH), *map(str, MODEL), str(SEQUENCER)]
    run(["verilator", "--binary", "--timing", "--top-module", "rq_seq_bench", "-Mdir", "verilator", "-j", "1",
         f"+incdir+{MODEL_PARAMETERS}", *sources], folder, "verilator_build.log")
    bench = run([str(folder / "verilator" / "Vrq_seq_bench"), "+verilator+quiet"], folder, "bench.log")

    # ICARUS RESET TEST
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_TEST), str(SEQUENCER)], folder, "iverilog_build.log")
    reset = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")

    for result in (bench, reset):
        if result.stderr.strip():
            raise LogicError(f"unexpected error output: {result.stderr.strip().splitlines()[0]!r}")
    return bench.stdout, reset.stdout


def figures(bench_text, reset_text):
    lines, failures = [], 0
    runs = [
        (bench_text, BENCH_CASES, ["failures", *MARGINS]),
        (reset_text, RESET_CASES, ["reset_samples", "reset_unknowns"]),
    ]
    for text, cases, names in runs:
        results, values = parse(text, cases, names)
        failed = sum(reason is not None for reason in results.values())
        if "failures" in values and values["failures"] != failed:
            raise LogicError(f"bench counts {values['failures']:.0f} failures but {failed} cases failed")
        failures += failed
        lines += [f"case {name}: pass" if results[name] is None else f"case {name}: fail ({results[name]})"
                  for name in cases]
        if "ready_margin_tt_us" in values:
            lines.append("note: READY minus the model's settling within 3 mV at the worst wake, with the tt "
                         "parameters and with the slowest wake sample's settling")
            lines += [f"{name} = {values[name]:.2f}" for name in MARGINS]
        if "reset_unknowns" in values:
            unknowns = int(values["reset_unknowns"])
            lines.append(f"note: {unknowns} unknown outputs in {values['reset_samples']:.0f} points of four outputs")
    # The reset test's own wake check counts with the bench's failed cases.
    lines.append(f"failures = {failures}")
    lines.append(f"reset_unknowns = {unknowns}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = figures(*simulate(folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
