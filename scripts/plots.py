import io
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from echo import AMPLITUDE, BURST_CYCLES, BURST_HZ, BURST_START, SETTLED_CYCLES
from measure import first_crossing, read_columns, tone_amplitude
from spice_run import ROOT
from wake import NAMES as WAKE_NAMES
from wake import TOLERANCE, WAKES

FIGURES = ROOT / "doc" / "figures"
MODEL_DOC = ROOT / "doc" / "model.md"
CONFIG = ROOT / "signoff" / "ramquad.toml"
CORNERS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
BLOCKS = ["rq_core", "rq_ota", "rq_bias", "rq_buf"]
FIGURE_INCHES = (8, 5)
DPI = 100
MAX_BYTES = 100_000
MODE_KHZ = {0: 40, 1: 58}
TARGET_KHZ = MODE_KHZ[0]
RESPONSE = "ac_response.txt"
RESPONSE_NAMES = ["frequency", "vdb(out)"]
ECHO_NAMES = ["time", "v(vin)", "v(out)", "v(ready)"]
TRIM_COLUMNS = ["code", "model f0 (kHz)", "transistors f0 (kHz)"]


# READERS
def need_file(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    return path


def block_sources(folder):
    # signoff heads each block in a run's cells.spice with "* NAME", adding ", extracted by Magic"
    # for a drawn one.
    sources = {}
    for line in need_file(folder / "cells.spice").read_text().splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if match and match.group(1) in BLOCKS:
            sources[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not sources:
        raise ValueError(f"{folder / 'cells.spice'}: no block headings")
    return sources


def same_sources(folders):
    sources = [block_sources(folder) for folder in folders]
    for folder, found in zip(folders[1:], sources[1:]):
        if found != sources[0]:
            raise ValueError(f"{folder} ran {found}, but {folders[0]} ran {sources[0]}")
    return sources[0]


def describe_sources(sources):
    parts = []
    for kind, words in (("extracted", "extracted layout"), ("schematic", "schematic")):
        names = [name for name in BLOCKS if sources.get(name) == kind]
        if names:
            parts.append(f"{', '.join(names)} as {words}")
    return "; ".join(parts)


def configured_sources():
    config = tomllib.loads(CONFIG.read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return {name: "extracted" if name in drawn else "schematic" for name in config["library"]["cells"]}


def read_response(path):
    columns = read_columns(need_file(path), RESPONSE_NAMES)
    frequency, gain = columns["frequency"], columns["vdb(out)"]
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise ValueError(f"{path}: frequency does not rise")
    if not np.all(np.isfinite(gain)):
        raise ValueError(f"{path}: gain is not finite")
    return frequency, gain


def sample_folders(bench, corner):
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = [(int(match.group(1)), path) for path in bench.iterdir()
             if path.is_dir() and (match := pattern.fullmatch(path.name))]
    return [path for _, path in sorted(found)]


def read_ac(run):
    bench = run / "spec" / "ac"
    corners, folders = {}, []
    for corner in CORNERS:
        nominal = bench / corner
        frequency, gain = read_response(nominal / RESPONSE)
        samples = []
        for folder in sample_folders(bench, corner):
            sample_frequency, sample_gain = read_response(folder / RESPONSE)
            if len(sample_frequency) != len(frequency) or not np.allclose(sample_frequency, frequency):
                raise ValueError(f"{folder / RESPONSE}: frequencies differ from {nominal / RESPONSE}")
            samples.append(sample_gain)
            folders.append(folder)
        corners[corner] = (frequency, gain, samples)
        folders.append(nominal)
    return corners, same_sources(folders)


def mode_folder(bench, corner):
    # A row's at = {fsel = [1]} runs in CORNER_fsel_1, or CORNER_fsel_1.0 when given on the command line.
    found = [bench / f"{corner}_fsel_{name}" for name in ("1", "1.0") if (bench / f"{corner}_fsel_{name}").is_dir()]
    if len(found) != 1:
        raise FileNotFoundError(f"{bench}: no single second-mode folder for {corner}")
    return found[0]


def read_modes(run):
    bench = run / "spec" / "ac"
    modes, folders = {}, []
    for corner in CORNERS:
        for mode, folder in ((0, bench / corner), (1, mode_folder(bench, corner))):
            modes[corner, mode] = read_response(folder / RESPONSE)
            folders.append(folder)
    return modes, same_sources(folders)


def read_wake(run):
    folder = run / "spec" / "wake" / "tt"
    return read_columns(need_file(folder / "wake.txt"), WAKE_NAMES), block_sources(folder)


def read_echo(run):
    folder = run / "spec" / "echo" / "tt"
    return read_columns(need_file(folder / "echo.txt"), ECHO_NAMES), block_sources(folder)


def read_trim_record(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing; make model-trim writes its trim record")
    section = re.search(r"(?ms)^## Trim record\n(.*?)(?=^## |\Z)", path.read_text())
    if not section:
        raise ValueError(f"{path}: no '## Trim record' section; make model-trim writes it")
    lines = [line.strip() for line in section.group(1).splitlines() if line.strip()]
    made_by = [line for line in lines if line.startswith("Made by")]
    if len(made_by) != 1:
        raise ValueError(f"{path}: the trim record has no single 'Made by' line")
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 4:
        raise ValueError(f"{path}: the trim record has no table of at least two codes")
    header = [cell.strip() for cell in table[0].strip("|").split("|")]
    missing = [name for name in TRIM_COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: the trim table has no column {', '.join(missing)}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", table[1]):
        raise ValueError(f"{path}: no separator under the trim table's header")
    rows = []
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: trim table line '{line}' has {len(cells)} cells, not {len(header)}")
        try:
            rows.append([float(cells[header.index(name)]) for name in TRIM_COLUMNS])
        except ValueError:
            raise ValueError(f"{path}: trim table line '{line}' is not numbers") from None
    data = np.array(sorted(rows))
    codes = data[:, 0]
    if not np.all(codes == np.round(codes)) or len(set(codes)) != len(codes):
        raise ValueError(f"{path}: trim codes are not distinct whole numbers")
    return made_by[0], codes.astype(int), data[:, 1], data[:, 2]


def checkout_name():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD") + (" with changes" if git("status", "--porcelain") else "")


# DRAWING
def new_figure(rows=1, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, axes


def finish(figure, title, caption, path):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    # A 64-colour palette keeps a dense transient well under the size limit.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RuntimeError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return size


def run_name(run):
    # The run's folder relative to the project that made it, which may be a clean clone elsewhere.
    folder = Path(run).resolve()
    for project in folder.parents:
        if (project / "signoff" / "ramquad.toml").is_file():
            return folder.relative_to(project).as_posix()
    raise ValueError(f"{run}: not inside a ramquad project")


def run_caption(run, commit, sources):
    return f"Run {run_name(run)}, commit {commit}. Transistors: {describe_sources(sources)}."


def plot_ac(corners, sources, run, commit, path):
    figure, axis = new_figure()
    counts = []
    for corner, colour in CORNERS.items():
        frequency, gain, samples = corners[corner]
        if samples:
            spread = np.array(samples)
            axis.fill_between(frequency / 1e3, spread.min(axis=0), spread.max(axis=0), color=colour, alpha=0.15,
                              linewidth=0)
        axis.semilogx(frequency / 1e3, gain, color=colour, linewidth=1.2, label=f"{corner}, {len(samples)} samples")
        counts.append(f"{corner} {len(samples)}")
    axis.axvline(TARGET_KHZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain, vin to out (dB)")
    axis.set_ylim(top=5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center", fontsize=8)
    caption = (f"{run_caption(run, commit, sources)} Lines: nominal at each corner, mid code 16. "
               f"Bands: smallest to largest gain over the mismatch samples ({', '.join(counts)}).")
    return finish(figure, "ramquad response at tt, ss_cold and ff_hot, simulated", caption, path)


def plot_modes(modes, sources, run, commit, path):
    figure, axis = new_figure()
    for (corner, mode), (frequency, gain) in modes.items():
        axis.semilogx(frequency / 1e3, gain, color=CORNERS[corner], linewidth=1.2, linestyle="-" if mode == 0 else "--",
                      label=f"{corner}, fsel = {mode}")
    for khz in MODE_KHZ.values():
        axis.axvline(khz, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain, vin to out (dB)")
    axis.set_ylim(top=5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center", fontsize=8, ncol=2)
    caption = (f"{run_caption(run, commit, sources)} Nominal at each corner, mid code 16: solid fsel = 0 "
               f"(40 kHz), dashed fsel = 1 (58 kHz), the same code in both modes.")
    return finish(figure, "ramquad response in both modes at tt, ss_cold and ff_hot, simulated", caption, path)


def plot_wake(columns, sources, run, commit, path):
    time = columns["time"]
    vdd = np.max(columns["v(en)"])
    if vdd <= 0:
        raise ValueError("wake.txt: en never rises")
    figure, (logic, out, error) = new_figure(3, [1.2, 1, 1])
    for offset, (name, label) in enumerate([("v(ready)", "READY"), ("v(xdut.pre_n)", "pre_n"), ("v(en)", "en")]):
        logic.plot(time * 1e6, columns[name] / vdd * 0.8 + offset, linewidth=1)
    logic.set_yticks([0.4, 1.4, 2.4], ["READY", "pre_n", "en"])
    logic.set_ylim(-0.2, 3)
    out.plot(time * 1e6, columns["v(out)"], color="black", linewidth=1)
    out.set_ylabel("out (V)")
    for start, end in WAKES:
        en_rise = first_crossing(time, columns["v(en)"], vdd / 2, after=start - 1e-6)
        window = (time >= en_rise) & (time <= end)
        final = columns["v(out)"][time <= end][-1]
        error.fill_between(time[window] * 1e6, -TOLERANCE * 1e3, TOLERANCE * 1e3, color="tab:green", alpha=0.2,
                           linewidth=0)
        error.plot(time[window] * 1e6, (columns["v(out)"][window] - final) * 1e3, color="black", linewidth=1)
    error.set_ylim(-4 * TOLERANCE * 1e3, 4 * TOLERANCE * 1e3)
    error.set_ylabel("out - final (mV)")
    error.set_xlabel("time (us)")
    for axis in (logic, out, error):
        axis.grid(True, linewidth=0.3)
    caption = (f"{run_caption(run, commit, sources)} Two wakes at the searched code; the second follows a "
               f"power-down with en alone low. Green: final value +- {TOLERANCE * 1e3:g} mV, final taken at each "
               f"wake's end.")
    return finish(figure, "ramquad wake-up at tt, simulated", caption, path)


def plot_echo(columns, sources, run, commit, path):
    time = columns["time"]
    shown = time >= BURST_START - 20e-6
    if not shown.any():
        raise ValueError("echo.txt: the record ends before the burst")
    resting = np.interp(BURST_START, time, columns["v(vin)"])
    start = BURST_START + (BURST_CYCLES - SETTLED_CYCLES) / BURST_HZ
    gain = tone_amplitude(time, columns["v(out)"], BURST_HZ, start, SETTLED_CYCLES) / tone_amplitude(
        time, columns["v(vin)"], BURST_HZ, start, SETTLED_CYCLES)
    figure, axis = new_figure()
    axis.axvspan(start * 1e6, (start + SETTLED_CYCLES / BURST_HZ) * 1e6, color="tab:green", alpha=0.12, linewidth=0,
                 label=f"gain {20 * np.log10(gain):.2f} dB over these {SETTLED_CYCLES} cycles")
    axis.plot(time[shown] * 1e6, (columns["v(vin)"][shown] - resting) * 1e3, color="grey", linewidth=1, label="in")
    axis.plot(time[shown] * 1e6, (columns["v(out)"][shown] - resting) * 1e3, color="black", linewidth=1, label="out")
    axis.set_xlabel("time (us)")
    axis.set_ylabel(f"voltage - {resting:.2f} V (mV)")
    reach = np.max(np.abs(columns["v(vin)"][shown] - resting)) * 1e3
    axis.set_ylim(-1.3 * reach, 1.7 * reach)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8, ncol=3)
    caption = (f"{run_caption(run, commit, sources)} {BURST_CYCLES} cycles of {BURST_HZ / 1e3:g} kHz at "
               f"{2 * AMPLITUDE * 1e3:g} mVpp after wake-up at the searched code.")
    return finish(figure, "ramquad echo burst at tt, simulated", caption, path)


def plot_trim(record, sources, path):
    made_by, codes, model, transistors = record
    figure, (axis, difference) = new_figure(2, [2.5, 1])
    axis.plot(codes, transistors, "o-", color="black", markersize=3, linewidth=1, label="transistors")
    axis.plot(codes, model, "s--", color="tab:orange", markersize=3, linewidth=1, label="real-number model")
    axis.axhline(TARGET_KHZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylabel("f0 (kHz)")
    axis.legend(loc="upper left", fontsize=8)
    difference.plot(codes, (model / transistors - 1) * 100, "s-", color="tab:orange", markersize=3, linewidth=1)
    difference.axhline(0, color="grey", linewidth=0.8)
    difference.set_ylabel("model error (%)")
    difference.set_xlabel("trim code")
    for panel in (axis, difference):
        panel.grid(True, linewidth=0.3)
    caption = (f"From the trim record in doc/model.md: {made_by} Transistors: {describe_sources(sources)}, "
               f"as signoff/ramquad.toml gives them.")
    return finish(figure, "ramquad f0 against trim code, model and transistors", caption, path)


# MAIN
def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plots.py RUN_FOLDER [COMMIT_NAME]")
    run = Path(sys.argv[1])
    commit = sys.argv[2] if len(sys.argv) == 3 else checkout_name()
    # Every input is read before any picture is written, so a failure leaves no mixed set.
    try:
        run_name(run)
        ac = read_ac(run)
        modes = read_modes(run)
        wake = read_wake(run)
        echo = read_echo(run)
        trim = read_trim_record(MODEL_DOC)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None
    FIGURES.mkdir(parents=True, exist_ok=True)
    sizes = {
        "ac_response.png": plot_ac(*ac, run, commit, FIGURES / "ac_response.png"),
        "modes.png": plot_modes(*modes, run, commit, FIGURES / "modes.png"),
        "wake.png": plot_wake(*wake, run, commit, FIGURES / "wake.png"),
        "echo.png": plot_echo(*echo, run, commit, FIGURES / "echo.png"),
        "trim_curve.png": plot_trim(trim, configured_sources(), FIGURES / "trim_curve.png"),
    }
    for name, size in sizes.items():
        print(f"doc/figures/{name}: {size} bytes")


if __name__ == "__main__":
    sys.exit(main())
