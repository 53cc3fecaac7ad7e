import re
from collections import Counter
from pathlib import Path

from netlist_lines import device, subcircuit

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
    # before the mode flip (final) and after it (flipped), one operating point each
    shares = re.findall(r"(?m)^let share = (\w+?)(?:/(\d))?\*(0\.98|1\.02)\nalter iunit(\w+?)(low|high) dc", source)
    found = [(final, int(count or 1), factor, replica, side) for final, count, factor, replica, side in shares]
    expected = []
    for phase in ("final", "flipped"):
        expected += [
            (f"{phase}1", units["ib1"], "0.98", "1", "low"),
            (f"{phase}1", units["ib1"], "1.02", "1", "high"),
            (f"{phase}3", units["ib3"], "0.98", "3", "low"),
            (f"{phase}3", units["ib3"], "1.02", "3", "high"),
            (f"{phase}buf", 1, "0.98", "buf", "low"),
            (f"{phase}buf", 1, "1.02", "buf", "high"),
        ]
    assert found == expected


def test_start_is_judged_at_every_gate_line():
    source = text("benches", "bias.sp")
    for line, window in (("1", "1"), ("2", "1"), ("3", "3"), ("buf", "buf")):
        assert f"let error{line} = abs(v(load{line}) - line{line})/op1.window{window}" in source
    assert "meas tran settled when error=1 cross=last" in source


def test_mode_settling_is_judged_at_every_gate_line():
    source = text("benches", "bias.sp")
    for line, window in (("1", "1"), ("2", "1"), ("3", "3"), ("buf", "buf")):
        assert f"let error{line} = abs(v(load{line}) - flippedline{line})/op2.window{window}" in source
        assert f"meas tran flippedline{line} avg v(load{line}) from=80u to=90u" in source
    assert "meas tran mode_settled when error=1 cross=last" in source
    assert "let mode_settle_us = (mode_settled - mode_flip)*1e6" in source


def test_mode_flips_once_while_active():
    # the mode pin leaves fsel's level once, 60 us after en rises and 20 us before it falls
    source = text("benches", "bias.sp")
    assert re.search(r"(?m)^ven en_source 0 pwl\(0 0 10u 0 10\.01u \{vdd\} 90u \{vdd\} 90\.01u 0\)$", source)
    assert re.search(r"(?m)^vmode mode_source 0 pwl\(0 \{vdd\*fsel\} 70u \{vdd\*fsel\} 70\.01u \{vdd\*\(1-fsel\)\}\)$", source)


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


# MODE SWITCH
def test_mode_switches_are_std_vt_pfets():
    cell = text("cells", "rq_bias.spice")
    nets, _ = device(subcircuit(cell, "rq_bias_source_switched"), "XSWITCH")
    assert nets == ["top", "switch", "bottom", "vdda", "sky130_fd_pr__pfet_01v8"]
    bank = subcircuit(cell, "rq_bias")
    nets, _ = device(bank, "XSUM12S")
    assert nets == ["summodetop", "mode", "summodebottom", "vdda", "sky130_fd_pr__pfet_01v8"]
    users = sorted(line.split()[0] for line in bank.splitlines()
                   if not line.startswith("*") and "mode" in line.split("$")[0].split()[1:])
    assert users == ["XSUM12S", "XSUM13", "XSUM14", "XSUM15", "XSUM16"]
    for name in ("XSUM13", "XSUM14", "XSUM15", "XSUM16"):
        assert device(bank, name)[0] == ["sum", "pdac", "mode", "vdda", "rq_bias_source_switched"]


def test_switched_units_are_source_units():
    cell = text("cells", "rq_bias.spice")
    plain = subcircuit(cell, "rq_bias_source")
    switched = subcircuit(cell, "rq_bias_source_switched")
    for name in ("XBOTTOM", "XTOP"):
        assert device(switched, name)[1] == device(plain, name)[1]
    assert device(switched, "XBOTTOM")[0] == ["bottom", "gate", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"]
    assert device(switched, "XTOP")[0] == ["drain", "gate", "top", "vdda", "sky130_fd_pr__pfet_01v8"]


def test_sum_diode_keeps_sixteen_units():
    # 11 always on and 5 switched, one of each drawn narrower or wider than the unit for the
    # ratio's centring; both stay in the unit's model bin (3 to 5 um wide, 8 to 20.2 um long).
    bank = subcircuit(text("cells", "rq_bias.spice"), "rq_bias")
    unit = device(subcircuit(text("cells", "rq_bias.spice"), "rq_bias_source"), "XBOTTOM")[1]
    plain = [line for line in bank.splitlines() if line.split()[1:] == ["sum", "pdac", "vdda", "rq_bias_source"]]
    switched = [line for line in bank.splitlines() if line.split()[1:] == ["sum", "pdac", "mode", "vdda", "rq_bias_source_switched"]]
    assert len(plain) == 10 and len(switched) == 4
    for bottom, top, middle, drain in (("XSUM11B", "XSUM11T", "summid", "sum"), ("XSUM12B", "XSUM12T", "summodetop", "sum")):
        nets, sizes = device(bank, bottom)
        assert nets[1:] == ["pdac", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"]
        assert sizes["l"] == unit["l"] and sizes["nf"] == unit["nf"] == "1"
        assert 3 <= float(sizes["w"]) <= 5
        top_nets, top_sizes = device(bank, top)
        assert top_nets == [drain, "pdac", middle, "vdda", "sky130_fd_pr__pfet_01v8"]
        assert top_sizes["w"] == sizes["w"] and top_sizes["l"] == "0.5"
    assert device(bank, "XSUM11B")[0][0] == "summid"
    assert device(bank, "XSUM12B")[0][0] == "summodebottom"
