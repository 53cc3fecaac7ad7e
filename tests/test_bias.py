import re
from collections import Counter
from pathlib import Path

from netlist_lines import device

ROOT = Path(__file__).resolve().parent.parent


def text(*parts):
    return (ROOT.joinpath(*parts)).read_text()


def core_units():
    # rq_ota units on each ib line of the core
    units = Counter()
    for line in text("cells", "rq_core.spice").splitlines():
        words = line.split()
        if words[-1:] == ["rq_ota"]:
            units[words[-2]] += 1
    return units


def bench_units(bench, supply):
    # rq_ota loads on each ib line of a bench, through its meter
    source = text("benches", bench)
    meters = dict(re.findall(r"(?m)^vmeas\w* (ib\d) (load\d) 0$", source))
    loads = Counter(re.findall(rf"(?m)^xload\w* {supply} 0 mid mid mid (load\d) rq_ota$", source))
    return {line: loads[load] for line, load in meters.items()}


# LOADS
def test_core_units():
    assert core_units() == {"ib1": 4, "ib2": 4, "ib3": 2}


def test_bias_bench_loads_each_line_as_the_core():
    assert bench_units("bias.sp", "vload") == core_units()


def test_dac_bench_loads_each_line_as_the_core():
    assert bench_units("dac.sp", "vdda") == core_units()


def test_bias_bench_loads_ibuf_with_the_buffer():
    source = text("benches", "bias.sp")
    assert re.search(r"(?m)^vmeasbuf ibuf loadbuf 0$", source)
    assert re.search(r"(?m)^xbuffer vload 0 mid bufout bufout loadbuf en rq_buf$", source)


# GATE VOLTAGE WINDOWS
def test_buffer_replicas_are_the_buffers_bias_diode():
    source = text("benches", "bias.sp")
    cell_nets, cell_sizes = device(text("cells", "rq_buf.spice"), "XMB")
    assert cell_nets == ["ib", "ib", "vssa", "vssa", "sky130_fd_pr__nfet_01v8"]
    for side in ("low", "high"):
        nets, sizes = device(source, f"xunitbuf{side}")
        assert nets == [f"unitbuf{side}"] * 2 + ["0", "0", "sky130_fd_pr__nfet_01v8"]
        assert sizes == cell_sizes


def test_ota_replicas_are_whole_units():
    source = text("benches", "bias.sp")
    for line in ("1", "3"):
        for side in ("low", "high"):
            node = f"unit{line}{side}"
            assert re.search(rf"(?m)^xunit{line}{side} vload 0 mid mid mid {node} rq_ota$", source)
            assert re.search(rf"(?m)^iunit{line}{side} vload {node} 0$", source)


def test_replica_currents_are_each_units_share():
    # 0.98 and 1.02 of the line's final current over its unit count
    source = text("benches", "bias.sp")
    units = core_units()
    shares = re.findall(r"(?m)^let share = (\w+?)(?:/(\d))?\*(0\.98|1\.02)\nalter iunit(\w+?)(low|high) dc", source)
    found = {(replica, side): (final, int(count or 1), factor) for final, count, factor, replica, side in shares}
    assert found == {
        ("1", "low"): ("final1", units["ib1"], "0.98"),
        ("1", "high"): ("final1", units["ib1"], "1.02"),
        ("3", "low"): ("final3", units["ib3"], "0.98"),
        ("3", "high"): ("final3", units["ib3"], "1.02"),
        ("buf", "low"): ("finalbuf", 1, "0.98"),
        ("buf", "high"): ("finalbuf", 1, "1.02"),
    }


def test_start_is_judged_at_every_gate_line():
    source = text("benches", "bias.sp")
    for line, window in (("1", "1"), ("2", "1"), ("3", "3"), ("buf", "buf")):
        assert f"let error{line} = abs(v(load{line}) - line{line})/op1.window{window}" in source
    assert "meas tran settled when error=1 cross=last" in source


# DEVICES
def test_cells_use_the_specified_devices_only():
    allowed = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        used = set(re.findall(r"sky130_fd_pr__[np]fet_\w+", path.read_text()))
        assert used <= allowed, path.name


def test_each_follower_drain_has_a_std_vt_switch_off_in_power_down():
    source = text("cells", "rq_bias.spice")
    for follower, switch, gate, rail in (
        ("XHELPN", "XSHELPN", "enb", "vdda"),
        ("XHELPP", "XSHELPP", "en", "vssa"),
    ):
        nets, _ = device(source, follower)
        drain = nets[0]
        switch_nets, _ = device(source, switch)
        device_type = "pfet_01v8" if rail == "vdda" else "nfet_01v8"
        assert switch_nets == [drain, gate, rail, rail, f"sky130_fd_pr__{device_type}"]
        users = [line.split()[0] for line in source.splitlines()
                 if not line.startswith("*") and drain in line.split("$")[0].split()[1:]]
        assert sorted(users) == sorted([follower, switch])
