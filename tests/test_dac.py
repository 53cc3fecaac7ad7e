import re
from pathlib import Path

from netlist_lines import device

ROOT = Path(__file__).resolve().parent.parent


def test_ibuf_load_is_the_buffers_bias_diode():
    # The dac bench loads ibuf with a copy of rq_buf's XMB, not the whole buffer.
    bench = (ROOT / "benches" / "dac.sp").read_text()
    buffer = (ROOT / "cells" / "rq_buf.spice").read_text()
    nets, sizes = device(bench, "xbufferinput")
    cell_nets, cell_sizes = device(buffer, "XMB")
    assert cell_nets == ["ib", "ib", "vssa", "vssa", "sky130_fd_pr__nfet_01v8"]
    assert nets == ["loadbuf", "loadbuf", "0", "0", "sky130_fd_pr__nfet_01v8"]
    assert sizes == cell_sizes


def test_every_bias_output_keeps_its_load():
    bench = (ROOT / "benches" / "dac.sp").read_text()
    assert len(re.findall(r"(?m)^xload1[a-d] vdda 0 mid mid mid load1 rq_ota$", bench)) == 4
    assert len(re.findall(r"(?m)^xload2[a-d] vdda 0 mid mid mid load2 rq_ota$", bench)) == 4
    assert len(re.findall(r"(?m)^xload3[a-b] vdda 0 mid mid mid load3 rq_ota$", bench)) == 2
    assert re.search(r"(?m)^vmeasbuf ibuf loadbuf 0$", bench)


def test_mode_ratio_is_taken_at_mid_code():
    # one more operating point, code 16 in the mode that the bench's fsel does not give
    bench = (ROOT / "benches" / "dac.sp").read_text()
    block = bench.split("* OTHER MODE AT MID CODE", 1)[1].split("* FIGURES", 1)[0]
    for bit in range(4):
        assert f"alter vtrim{bit} dc = 0\n" in block
    assert "let level = high\nalter vtrim4 dc = $&level\n" in block
    assert "let level = (1 - mode_level)*high\nalter vmode dc = $&level\n" in block
    assert "destroy all\nop\nlet other_mode = i(vmeas1)\n" in block
    assert ".csparam mode_level={fsel}" in bench
    assert "let mode_ratio = high_mode/low_mode" in bench
