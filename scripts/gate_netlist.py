import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["VDD", "VSS", "clk", "rst_n", "en", "fsel", "bias_en", "pre_n", "ready", "mode"]
DIFFUSION_UM = 0.29


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def spice_name(name):
    # ngspice reads brackets as XSPICE vectors, and the dot as a hierarchy separator.
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def top_circuit(cdl_text):
    instances, ports, masters, names = [], None, set(), {}
    for line in joined_lines(cdl_text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            masters.add(words[-1])
            for word in words[:-1]:
                if names.setdefault(spice_name(word), word) != word:
                    raise SystemExit(f"{word} and {names[spice_name(word)]} share one name")
            instances.append(" ".join(spice_name(word) for word in words[:-1]) + f" {words[-1]}")
    if ports is None or sorted(ports) != sorted(PORTS):
        raise SystemExit(f"unexpected ports {ports}")
    return instances, masters


def kit_cells(masters):
    # Each single-finger device gets the kit's default junctions, W x 0.29 um a side, which
    # overstates a diffusion shared in the cell and so errs towards more leakage.
    cells, current = {}, None
    for line in joined_lines(KIT_CELLS.read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1] if words[1] in masters else None
            if current:
                cells[current] = [line]
            continue
        if current is None:
            continue
        if words and words[0].lower() == ".ends":
            cells[current].append(".ends")
            current = None
            continue
        width = re.search(r"\bw=([0-9.e+-]+)u\b", line)
        if "fet_01v8" in line and width:
            w = float(width.group(1)) * 1e-6
            area = round(w * DIFFUSION_UM, 6)
            perimeter = round(2 * (w + DIFFUSION_UM), 6)
            line += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        cells[current].append(line)
    missing = masters - set(cells)
    if missing:
        raise SystemExit(f"cells missing from the kit: {sorted(missing)}")
    return [cells[name] for name in sorted(cells)]


def write_top(cdl_path, out_path):
    instances, _ = top_circuit(Path(cdl_path).read_text())
    lines = [
        "* Made by flow/run.sh through scripts/gate_netlist.py from the routed rq_seq (write_cdl). Do not edit.",
        "* make gates writes the kit's cells that it uses, with junctions, to build/cells/rq_seq_kit_cells.spice.",
        "",
        f".subckt rq_seq_gates {' '.join(PORTS)}",
        *instances,
        ".ends",
        "",
    ]
    Path(out_path).write_text("\n".join(lines))


def write_cells(top_path, out_path):
    masters = {line.split()[-1] for line in joined_lines(Path(top_path).read_text())
               if line.split() and line.split()[0].upper().startswith("X")}
    if not masters:
        raise SystemExit(f"no cell instances in {top_path}")
    lines = ["* Written by make gates from the kit's sky130_fd_sc_hd.spice, with junctions added.", ""]
    for cell in kit_cells(masters):
        lines += cell + [""]
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "top":
        write_top(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "cells":
        write_cells(*sys.argv[2:])
    else:
        raise SystemExit("usage: gate_netlist.py top CDL OUT | cells TOP_NETLIST OUT")


if __name__ == "__main__":
    main()
