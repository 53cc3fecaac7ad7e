import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


# RUN FOLDERS
def run_seconds(folder):
    # A run's time is from its first file, written when signoff starts it, to its last, written
    # when its simulator ends. It leaves out only the start of the first process.
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise ValueError(f"{folder}: fewer than two files, so no run time")
    return max(stamps) - min(stamps)


def corner_of(name, corners=CORNERS):
    # A run folder is named by its corner, alone or followed by a sample or an at-value.
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not found:
        raise ValueError(f"run folder {name!r} names no corner")
    return max(found, key=len)


def collect(stage):
    # stage/BENCH/RUN, where RUN is a corner, a corner and sample, or a corner and an at-value.
    if not stage.is_dir():
        raise FileNotFoundError(f"{stage}: missing")
    times = {}
    for bench in sorted(path for path in stage.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times.setdefault(bench.name, []).append((corner_of(run.name), run_seconds(run)))
    if not times:
        raise ValueError(f"{stage}: no bench runs")
    return times


# TABLE
def table(times, corners):
    heading = " / ".join(corners)
    lines = [f"| bench | runs ({heading}) | core-minutes ({heading}) | core-minutes | longest run (min) |",
             "|---|---|---|---|---|"]
    order = sorted(times, key=lambda bench: -sum(seconds for _, seconds in times[bench]))
    for bench in order:
        runs = times[bench]
        counts = [sum(1 for name, _ in runs if name == corner) for corner in corners]
        minutes = [sum(value for name, value in runs if name == corner) / 60 for corner in corners]
        seconds = [value for _, value in runs]
        lines.append(f"| {bench} | {' / '.join(map(str, counts))} | {' / '.join(f'{m:.1f}' for m in minutes)} "
                     f"| {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    every = [value for runs in times.values() for _, value in runs]
    lines.append(f"| all | {len(every)} | | {sum(every) / 60:.1f} | {max(every) / 60:.1f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER")
    run = Path(sys.argv[1])
    try:
        spec = collect(run / "spec")
        # Each planted fault reruns its row's bench in a copy of the project, after the spec stage.
        faults = {}
        for fault in sorted(path for path in (run / "faults").glob("*") if path.is_dir()):
            for bench, runs in collect(fault / "run" / "spec").items():
                faults[f"{bench} ({fault.name})"] = runs
    except (OSError, ValueError) as error:
        raise SystemExit(f"bench_times: {error}") from None
    print(table(spec, CORNERS))
    if faults:
        print()
        print(table(faults, CORNERS))


if __name__ == "__main__":
    sys.exit(main())
