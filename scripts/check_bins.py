import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ["tt", "ss", "ff"]
DEVICE = re.compile(
    r"(sky130_fd_pr__(?:nfet_01v8_lvt|nfet_01v8|pfet_01v8))\s+w=([\d.]+)\s+l=([\d.]+)\s+nf=(\d+)"
)


def geometries(text):
    found = set()
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = DEVICE.search(line)
        if match:
            found.add((match[1], match[2], match[3], match[4]))
    return sorted(found)


def kit_header(process):
    # signoff's ngspice init sets ng_nomodcheck, which hides a bin whose parameters fail BSIM4's
    # own checks, so every geometry is loaded here with the kit's models and no such setting.
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    continuous = kit / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / "parameters_res_nom.spice",
        continuous / "parameters_cap_nom.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        kit / "corners" / f"{process}.spice",
    ]
    missing = [str(name) for name in files if not name.exists()]
    if missing:
        raise FileNotFoundError(f"kit files missing: {', '.join(missing)}")
    switches = "".join(f".param {name}=0\n" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"))
    factors = "".join(
        f".param {name}=1\n" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")
    )
    return switches + factors + "".join(f".include {name}\n" for name in files)


def model_faults(log):
    return [line.strip() for line in log.splitlines() if re.search(r"fatal|not positive", line, re.I)]


def check(geometry, process, folder):
    device, width, length, fingers = geometry
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"bin_{process}.sp"
    deck.write_text(
        f"bin check\n{kit_header(process)}vd d 0 0.9\nvg g 0 0.6\n"
        f"x1 d g 0 0 {device} w={width} l={length} nf={fingers}\n"
        ".control\nop\nprint v(d)\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    faults = model_faults(log)
    if not faults and (result.returncode != 0 or "v(d) = " not in log):
        faults = [f"ngspice gave no operating point (exit {result.returncode})"]
    return faults


def main():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    found = geometries(text)
    if not found:
        raise SystemExit("no MOS geometry found in cells/")
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for geometry in found:
            for process in PROCESSES:
                for fault in check(geometry, process, folder):
                    failures += 1
                    print(f"{process} {' '.join(geometry)}: {fault}")
    print(f"{len(found)} geometries at {len(PROCESSES)} processes, {failures} model faults")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
