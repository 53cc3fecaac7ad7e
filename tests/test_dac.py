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
