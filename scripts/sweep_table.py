import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from measure import parse_figures

ROOT = Path(__file__).resolve().parent.parent
STORE_ROOT = ROOT / "build" / "sweeps"
LOGS = ("run.log", "command.log")
CASE_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


# COLLECT ONE SIM
def collect(store, config, bench, case, status):
    # One sim's run folders; a folder without figures counts as a failed run.
    runs = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench
    samples = []
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        if not folder.is_dir():
            continue
        logs = [folder / name for name in LOGS if (folder / name).exists()]
        figures = parse_figures("\n".join(log.read_text(errors="replace") for log in logs))
        samples.append({"run": folder.name, "figures": figures})
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    record = {"bench": bench, "case": case, "status": int(status), "commit": commit, "date": date, "samples": samples}
    folder = STORE_ROOT / store
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}_{case}.json").write_text(json.dumps(record, indent=1))


# TABLES
def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return count, mean, sigma, min(values), max(values)


def case_table(record, names):
    rows = ["| figure | runs | mean | sigma | mean - 3 sigma | mean + 3 sigma | least | greatest |", "|---|---|---|---|---|---|---|---|"]
    samples = [sample for sample in record["samples"] if "_sample_" in sample["run"]] or record["samples"]
    empty = [sample["run"] for sample in samples if not sample["figures"]]
    for name in names:
        values = [sample["figures"][name] for sample in samples if name in sample["figures"]]
        if not values:
            rows.append(f"| {name} | 0 | no figure | | | | | |")
            continue
        count, mean, sigma, least, greatest = statistics(values)
        rows.append(
            f"| {name} | {count} | {mean:.4g} | {sigma:.3g} | {mean - 3 * sigma:.4g} | {mean + 3 * sigma:.4g} | {least:.4g} | {greatest:.4g} |"
        )
    notes = []
    if record["status"] != 0:
        notes.append(f"The sim exited with status {record['status']}; see its run folders.")
    if empty:
        notes.append(f"Runs without figures (failed): {', '.join(empty)}.")
    if not record["samples"]:
        notes.append("No run folder was found.")
    return "\n".join(rows + ([""] + notes if notes else []))


def committed_sections(output):
    # Each case's section in the file as it stands, by heading.
    sections = {}
    heading = None
    for line in Path(output).read_text().splitlines() if Path(output).exists() else []:
        if line.startswith("## "):
            heading = line
            sections[heading] = []
        elif heading:
            sections[heading].append(line)
    return {key: "\n".join(lines).strip() for key, lines in sections.items()}


def write(store, output, title, preamble, run, cases):
    # A case without a record here keeps its committed section, which names the commit it ran on,
    # so that a sweep resumed on another machine does not erase results that it did not rerun.
    committed = committed_sections(output)
    parts = [f"# {title}", "", preamble.strip(), "", run.strip(), ""]
    for entry in cases:
        bench, case, names = entry.split(":")
        path = STORE_ROOT / store / f"{bench}_{case}.json"
        heading = f"## {bench} at {case}"
        parts.append(heading)
        parts.append("")
        kept = committed.get(heading, "")
        if not path.exists() and kept.startswith("Run on commit"):
            parts.append(kept)
        elif not path.exists():
            parts.append("Not run: no record was collected.")
        else:
            record = json.loads(path.read_text())
            parts.append(f"Run on commit {record.get('commit', 'not recorded')}, {record.get('date', 'date not recorded')}.")
            parts.append("")
            parts.append(case_table(record, names.split(",")))
        parts.append("")
    Path(output).write_text("\n".join(parts))


def main():
    if sys.argv[1] == "collect":
        collect(*sys.argv[2:7])
    elif sys.argv[1] == "write":
        store, output, title, preamble_file, run = sys.argv[2:7]
        write(store, output, title, Path(preamble_file).read_text(), run, sys.argv[7:])
    else:
        raise SystemExit("usage: sweep_table.py collect STORE CONFIG BENCH CASE STATUS | write STORE OUTPUT TITLE PREAMBLE RUN BENCH:CASE:FIGURES...")


if __name__ == "__main__":
    sys.exit(main())
