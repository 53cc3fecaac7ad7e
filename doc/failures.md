# Design failures

Each entry is a failure that we met while building ramquad, with its cause and the fix that stands in the design now.

## ADC buffer

- **Plain two-stage opamp had no headroom.** An nfet pair with a pfet mirror load needed about 1.9 V at ss_cold, because the pfet |Vgs| is near 1 V at 1 uA. We folded the first stage (pfet cascodes with their gates at vssa into an nfet mirror) and kept the nfet common-source second stage with Miller compensation.
- **Buffer port list.** The unity-gain connection needs the inverting input as a pin, so rq_buf has an `inn` port, tied to `out` in rq_afe.

## OTA

- **lvt Early voltage.** In weak inversion the kit's nfet_01v8_lvt shows an Early voltage of only 3 to 6 V at any length, so a single long input device cannot give a unit gain of 300. Each input is a self-cascode stack on one gate.

## Kit models

- **Negative Pclm bin.** pfet_01v8 with 1 um fingers at L of 6 um or more falls in a bin with a negative Pclm at ss. signoff's ngspice init sets ng_nomodcheck, which hides the warning, so we found it with plain ngspice. Every long pfet uses fingers of 2 um or more.

## Sequencer and benches

- **vlnggen output name.** With SystemVerilog sources only, vlnggen writes a library named `.so` in its folder. The Makefile renames it to build/rq_seq_cosim.so.
- **Cosim library not found in command benches.** The echo script read benches/top_bench.inc as text, so `$ROOT` reached ngspice unexpanded and d_cosim loaded nothing. ngspice reports that without the word "error", so the run went on with the sequencer's outputs stuck at zero and READY never rose. The script now expands `$ROOT`, and every scripted run fails on "failed" or "cannot open" in the log too.
- **Sequencer registers kept their state.** The flops' clock stops when en falls, so the registers kept their ones and a second wake would have skipped the precharge. Every flop, the synchroniser included, is now cleared asynchronously while en or rst_n is low, and the wake bench wakes twice.
