# Design failures

Each entry is a failure that we met while building ramquad, with its cause and the fix that stands in the design now. Figures are from `signoff sim` on the schematic at the corner named.

## OTA unit

- **lvt Early voltage.** In weak inversion the kit's nfet_01v8_lvt shows an Early voltage of only 3 to 6 V at any length, so a single long input device cannot give a unit gain of 300. Each input is a self-cascode stack on one gate.
- **Gain of 113 with a 2:1 self-cascode.** With the drain-side device at only twice the W/L of the gm device, the middle node sat near 20 mV and the drain-side device set the output conductance. The out-side drain devices now have 4 to 8 times the W/L of the gm device, and the pfet mirror is a self-cascode too. Gain is 480 at tt.
- **Mirror pole below 3.6 MHz.** Longer gm devices (L = 4 um) or a single long pfet (L = 3 um) dropped the measured pole to 1.8 to 3.1 MHz, because the input stacks' middle nodes load it as well. The gm devices stay at L = 1 um, and the mirror uses a short pfet over the long one.
- **Unit gm sigma of 10.8% and q_mc at 3.38 to 5.27.** Threshold mismatch inside each pair moves that pair along the slope of its tanh curve, and the pfet mirror's ratio error reaches gm at half its size. Larger gm devices, four times the tail area and a 3 um mirror bring the unit to 5.0%, and Q over 30 samples to 3.63 to 4.50 (ac bench).
- **Systematic offset of 17 mV.** The drain-side devices had 8 times the gm device's W/L on out but only twice on mirror, for the pole. A self-cascode acts as one device of W/L times m/(m+1), so the two sides of each pair differed by a third and bp sat 17 mV above vcm at tt. Equal lvt stacks removed the offset but cost either the mirror pole or gm sigma (7.2%). The gm devices are now std-Vt (W/L 24 and 96 at L = 0.5 um) under lvt cascodes with the same width ratio on both sides; the lvt cascode carries the current at a far lower Vgs, so it stays small on the mirror node. The ota bench reads -0.25 mV offset, gain 480 and a 4.28 MHz pole at tt (`signoff sim signoff/ramquad.toml ota --corner tt`).

- **Q sigma of 4.1% against the 4% budget.** Over 100 samples at tt (seed 1, schematic) the unit's gm sigma was 3.0% and Q's 4.1%, with the pfet mirror the largest share (2.6% of gm, 3.35% of Q), then the quad (1.9%, 2.7%) and the tails with the bias bank (0.84%, 1.36%). Three sizings at the cause did not help: a mirror at L = 6 um gave gm sigma 2.65% but a 3.32 MHz pole, L = 8 um a 2.55 MHz pole, and gm devices of twice the width a gain of 243 and a 3.66 MHz pole with no better Q sigma. The mirror's pole pins its size. The group runs (`make mc`'s group commands at 100 samples, seed 1, tt, on commit 874cf62's unit, which the design keeps; schematic, with OTA3 still one unit):

  | group | unit gm sigma | offset sigma | Q sigma |
  |---|---|---|---|
  | all devices | 3.0% | 4.45 mV | 4.1% |
  | pfet mirror | 2.6% | 4.43 mV | 3.35% |
  | quad | 1.9% | 1.12 mV | 2.7% |
  | tails, with the bias bank | 0.84% | 0.35 mV | 1.36% |

  At 300 samples the quad alone reads 1.95% gm sigma and 1.25 mV offset sigma (doc/mismatch.md).
- **OTA3's single unit.** Q follows gm1 over gm3, and OTA1 and OTA2 average four units each, so OTA3's one unit carried most of the spread. OTA3 is now two units sharing I3; on the extracted core Q's sigma over 30 samples fell from 0.168 to 0.147 at tt, and q_mc_3sigma at ss_cold went from 3.363 to 3.391 (`signoff sim signoff/ramquad.toml ac`). Their lower density lowered Q by 1.2%, which ib3 takes back. With ib3 at 1.023 times a quarter of ib1, Q over 300 samples at tt on the drawn core reads 3.986 with sigma 0.148 (3.70%), mean plus and minus three sigma 3.543 to 4.429 (doc/mismatch.md); the 300-sample runs at ss_cold and ff_hot were not made.
- **Q moved -3.65 to +2.65% over supply, temperature and passives (review finding V11).** With 1.5 um fingers the std-Vt gm devices' drains sat only 40 to 68 mV (1.4 to 2.9 kT/q) above their sources, at the triode edge, so the unit's gain ran from 236 to 869 over the 16 combinations of process, supply, temperature and passives, and the stack nodes' phase moved with it; both lowered Q at ss and hot. The bias bank was not the cause: ib3 over a quarter of ib1 read 1.0222 to 1.0238 at all 17 corners, and the core bench on ideal currents gave the same spread. The gm devices now have 1 um fingers (W 32 and 8 at L = 0.5) for drain headroom, the out side's cascodes are twice the mirror side's, and the mirror's lower pfets are 4.5 um long. Q holds within -1.63 to +1.51% of tt on the extracted core at the 16 combinations, gain 1015 to 1173 and pole 3.80 to 4.07 MHz at the three corners (runs on the branch that landed as commit 6471531).
  - 0.625 um fingers (W 20 and 5) held Q within -1.56 to +1.26% but shrank the quad to 0.42 of its area, and Q's sigma rose to 4.30% at tt over 100 extracted samples. Reverted.
  - A longer L at the same or a larger area gains no headroom: at 1 um fingers the stack node stays 50 to 52 mV above the source from L = 0.5 to 1.2 um, because the std-Vt threshold falls with L about as fast as W/L does, and the mirror pole falls (3.98 MHz at ss_cold on the schematic at L = 0.75).
  - A 5 um mirror cut the gm sigma further (3.38% against 3.57% over 60 schematic samples) but left the pole at 3.75 MHz on the schematic, too close to the 3.6 MHz row once drawn.
- **Q sigma over 3% (review finding V11).** The unit's mismatch sets Q's sigma, above all through OTA3's two units, and the mirror's share is held by the pole row. Over 300 samples Q's sigma reads 3.64, 3.85 and 3.31% at tt, ss_cold and ff_hot (`make mc` on commits 63d74a5 and 44fd362), against 3.71, 3.93 and 3.37% before, and 3% is the aim. The three attempts are above: 0.625 um gm fingers (4.30% at tt over 100 samples), 1 um fingers with a 4.5 um mirror (kept, 3.53% over 100 samples), and a 5 um mirror (pole short). At the two combinations furthest from tt, Q's sigma reads 3.09% at ss, 1.7 V, 70 C with the passives high and 4.14% at ff, 1.9 V, 0 C with them low, where the mean plus three sigma reaches 4.612, over the Q row's 4.6: in weak inversion a threshold mismatch weighs more at 0 C. Two more OTA3 units would add about 7,900 um2 to the core, over its 45,000 um2 goal. Open in the pending list with these figures.

## Core

- **f0 could not be centred with 23.2 um capacitor units.** One unit moved f0 by 6%. C1 and C2 are now 20 units of 20 um each, with a 78 fF trim unit on lp for the node balance.
- **Q 4% high.** The integrators' excess phase (mirror pole and middle nodes) puts Q at 4.15 with I3 = I1 / 4. The ib3 source in rq_bias was first drawn 7.5% wider than a unit, for 4.3% more current. Since OTA3 became two units at half density (above), which lower Q by about 2% themselves, the source is 4% wider than a unit, and the bias bench reads ib3 at 1.023 times a quarter of ib1 at tt (65.958 nA against 257.9 nA, `signoff sim signoff/ramquad.toml bias --corner tt` on commit f264218), for Q of 3.984 on the extracted core. The ratio holds within 0.01% at ss_cold and ff_hot.

- **Extracted f0 6% under the schematic.** The drawn core's untrimmed f0 at tt read 37.30 kHz against 39.72 kHz on the schematic (`signoff sim signoff/ramquad.toml ac --corner tt`, before OTA3's split). Magic puts 940 fF from bp to vssa beside the 20 MIM devices (about 47 fF a unit, from the plates' edges and the met4 plate tracks over the bottom-plate sheet), and bp and lp carry 1172 and 1144 fF of wire in all (`signoff extract signoff/rq_core.toml rq_core`). The trim codes would have moved up by about four, out of their margin at ss_cold.

## Layout

- **Mirror pole under 3.6 MHz on the drawn unit.** The mirror node carried 5.5 fF of metal, and ota.fp_mhz at ss_cold read 3.53 MHz on the extracted unit. The mirror-side cascodes now join their drains on li under the diode device, and the pfet pair's gates meet through a poly bridge with one contact each at the outer ends. The node holds 3.70 fF, and the pole reads 3.67 MHz at ss_cold (`signoff sim` ota on the extracted unit).
- **ota bench stopped on the extracted unit.** The transient for the supply current stopped at 6 ns with "timestep too small" at tt, from the 1e12 H loop inductor. The unit holds no dynamic current, so the bench reads idd_ua from the operating point: 0.1889, 0.1713 and 0.2166 uA at tt, ss_cold and ff_hot, as the transient read where it ran.
- **Drawn bias bank starts too slowly.** With rq_bias extracted, the bias bench's start-up read 31.71 / 34.59 / 27.52 us at tt / ss_cold / ff_hot, against the bias_start row's 30 us and the schematic's 24.46 / 27.11 / 21.46 us (`signoff sim` of the bias bench with the bank's layout key, commit 3518fd6).
  - Cause: the sink units' drains ran on met3 tracks 0.35 um apart along all 29 live rows, about 17 mm a net. They put 2.1 pF of wiring on sum (against about 0.2 pF of devices), 0.94 pF of it to iref, 1.7 pF on iref and 0.54 pF on pbuf, all high-impedance nodes slewed by about 1 uA or less. At en, sum is pumped to 2.1 V and then falls at about 0.2 V/us in place of 3 V/us, and sum drives pdac's helper. Hand reruns of the bias deck cut to 72 us show it: the schematic with every extracted capacitor reads 31.49 us at tt, with only the iref-sum capacitor 36.83, and with every capacitor but those on sum, iref and pbuf 25.74; the extraction with every capacitor removed reads 24.43. The split fingers' junction areas equal the schematic's.
  - The attempts below read the bias bench with the bank's layout key at tt / ss_cold / ff_hot; attempts 1 and 2 ran on uncommitted trees over commit 3518fd6.
  - Attempt 1: drains on met3 stubs to a met4 column a net, 1 um apart, meeting in the top dummy row (sum 0.54 pF, iref 0.40 pF): 26.35 / 31.68 / 23.03 us. Dropped.
  - Attempt 2: columns 2 um apart, pbuf's in the bottom row, the channel's tracks reordered and cut at their last drops: 26.91 / 30.04 / 23.42 us. Dropped; layout alone stalled near 30 us at ss_cold.
  - Attempt 3: attempt 2's layout with iref's column clear of other stubs and sum's source-array track beside ib3 alone, and XRREF 4400 um (about 4.3 MOhm, from 3.3) and XRSUM 900 um (about 0.9 MOhm, from 1.0), the quickest at ss_cold in a sweep of both on the extracted netlist: 25.37 / 28.03 / 22.41 us, with signoff/rq_bias.toml passing (trim step 1.7235%, area 110,044 um2) and the dac bench on the new schematic unchanged (trim step 1.724%). It is commit caa6bb6 on branch bias-start, not yet on main, and the whole filter's benches have not run with it.
- **Kit MIM generator clamps at 30 um.** The buffer's Miller capacitor is 35 x 35 um. The kit's generator draws anything over 30 um a side at 30 um, and says only "Capacitor width must be <= 30.0" (a batch Magic run here), which the Makefile's log check, looking for "must be at least", let pass. The buffer's script raises the generator's limits to draw it at 35 um; both DRC decks pass it, it extracts at w = 35, l = 35, and the log check now stops on any "must be".

## Bias bank

- **Slow gate line.** The DAC's unit gates hold about 100 pF, which 1 uA of iref charges in about 40 us. iref now reaches the gate line through a poly resistor, and a diode and follower across it supply four times the part of iref that the reference does not yet take.
- **Overshoot and runaway of the start-up follower.** A plain follower overshot by 60 mV, and a ratio of 6 ran away at ss_cold because the reference drains couple the rising gate line back onto iref. An lvt diode across the resistor and a ratio of 4 settle the bias in 18.6 us at tt.
- **Self-cascoded reference held off.** The gate line's slew pumped the floating middle node of a self-cascoded reference above vdda, so it took no current for about 2 us, and the gate line overshot. The reference was first made of plain devices; now that it is built of the DAC's unit again (below), a return diode from the gate line to iref discharges the overshoot.
- **f0 drift of 2.16% from the bias chain.** A plain reference against self-cascoded DAC units put the DAC's sum over iref at 0.9466, 0.9537 and 0.9629 at 0, 27 and 70 C, and over 30 samples the trimmed parts drifted -2.16% at ss_cold and +2.16% at ff_hot. The reference and the buffer's sink are now 56 and 8 of the DAC's own units, and ib1 over its share of the PTAT source reads 0.9947, 0.9961 and 0.9974 at ss_cold, tt and ff_hot (bias bench). Over 30 samples the drift reads -1.72 to -1.24% at ss_cold and +1.17 to +1.94% at ff_hot on the schematic (trim bench, seed 1). The rest is the unit's gm over temperature (-0.80% at ss, 0 C; +1.00% at ff, 70 C) and f0's supply dependence (about 0.6% per 0.1 V).
- **ib1 4% low at mid code.** The plain reference sat at a higher drain voltage than the DAC units. We re-centred f0 by the capacitor unit count, so code 16 was nominal at tt.
- **Trim codes off centre.** The DAC-unit reference raised the current by about 4.4%, and with 41 always-on units the codes sat at 19 to 23 over 30 samples at ss_cold on the schematic. On the drawn core f0 is 6% lower, which moves them up by about three and a half. 42 always-on units centre the codes on the drawn core.

- **Slower start-up with std-Vt pfets (review finding V1).** With the gate-line clamp and follower of the sum node as pfet_01v8 in place of the lvt devices, the follower stops helping near pdac = 1 V at ss_cold and the resistor alone takes pdac the last 0.4 V, so the bias settles 2 to 2.8 us later (bias bench, 27.11 us at ss_cold against 24.88 us with the lvt pair on the same bench). Four and eight times the diode's W/L recovered only 0.5 us. The row's 30 us still holds at every corner and crossing, 28.34 us at worst (ss, 1.7 V, 0 C with the passives low).
- **Start-up judged at the source (review finding V3).** bias.start_us watched each source's current, which settles with the gate line pdac while the load's own gate line is still charging. The bench now loads ib3 with two units, as the core does, and reads each load's gate voltage against the voltage that a 2% current error means at that load's diode (1.56, 1.28 and 1.43 mV at tt for ib1, ib3 and ibuf, from copies of the diodes at 0.98 and 1.02 of the final current). Start-up moved from 20.26 / 23.89 / 17.69 us to 24.46 / 27.11 / 21.46 us at tt / ss_cold / ff_hot, the slowest line being ib3.
- **Operating point without its nodes.** The bias bench's `op` after the transient kept only the nodes in the deck's `save` list, so the diode copies gave "RHS invalid". They are in the save list now.
- **Drift over 2% in one mismatch sample at ff_hot.** make mc's trim case at ff_hot (30 samples, seed 1, commit 2698d53) reads drift from +1.12% to +2.015%, so one sample is 0.015% over the 2% bound; the nominal part reads +1.51%. The samples spread with sigma 0.21% about a mean of +1.52%, on top of the unit's gm rise from 27 to 70 C and f0's supply dependence. Three attempts, counting the DAC-unit reference above as the first, left it unmet on that unit. On the unit with 1 um gm fingers (review finding V11) the same case (commit a26357b) reads +1.29 to +1.97% at ff_hot and -1.87 to -1.42% at ss_cold, inside 2% but with a thin margin: the mean plus three sigma at ff_hot is 2.14%.
  - Cause. We ran the ota bench's tt deck (from `signoff sim`, main at 8380f47) by hand on the unit's schematic at 1.7, 1.8 and 1.9 V and at 0, 27 and 70 C, with the PTAT tail source of the bench. gm rises 1.28% from 1.7 to 1.9 V and 1.33% from 0 to 70 C, and by 1.29% from 1.8 V, 27 C to 1.9 V, 70 C. With the bodies of the eight input devices tied to their tails in a copy of the unit, the same steps read 0.57%, 0.57% and 0.57%. So about 0.7% of the 1.5% drift is the body effect of the input devices: their sources follow the mid-supply common mode and move with temperature, which lowers the slope factor n, and in weak inversion gm = I / (n kT/q).
  - Second attempt, the tails. An lvt upper device in each tail self-cascode (a copy of the unit, same runs) moves gm's supply coefficient only from 0.64% to 0.59% per 0.1 V, because the unit's current changes by only 0.24% per 0.1 V (0.20% with the lvt devices), 0.1% of it from the bench source's own 1.6 GOhm. Not worth the change to the drawn unit.
  - Third attempt, the specified doublet. Two lvt pairs without cascodes at the same W/L (a copy of the unit, same runs) rise 1.13% from 1.8 V, 27 C to 1.9 V, 70 C, against 1.29%, but the unit's gain falls to 72 against the ota_gain row's 300.
  - What would mend it: input devices in isolated p-wells (deep n-well) with their bodies on their tails, or a tail current that follows n. The first costs area in every unit (the core stands at 43,189 um2 against its 45,000 um2 goal) and the body-tied copy's gain fell to 204, so it needs its own design work; we leave it open.

- **16 / 11 alone put the second mode's f0 0.7% low (review finding e2).** With 5 of the sum diode's 16 units switched out, f0 at fsel = 1 over f0 at fsel = 0 read 1.4402 at tt, 1.4387 at ss_cold and 1.4410 at ff_hot (ac bench at mid code, extracted core), because gm per current falls at the higher density. One always-on unit is now drawn at 0.875 and one switched unit at 1.12 of the unit width, which moves about 0.08 of a unit to the switched side: the current rises 1.4644 times and f0 1.4499 / 1.4484 / 1.4506 times, with the first mode's currents within 0.01% of before (runs on the branch that landed as commit 8901386).
- **Mode switch in the sum node's drain line.** A std-Vt pfet (w = 1, l = 0.5) between a diode unit and the sum node dropped 0.16 to 0.56 V, because the sum node sits only 0.56 to 0.87 V above ground. Each switch now sits inside its unit, between the long bottom device and the self-cascode's top, where its source is near vdda and it drops about 2 mV.
- **Partial unit in another model bin.** A switched fraction drawn as a 0.42 um wide unit carried about 4.5 times its share of current, because narrow devices fall in another bin of the kit's model, and the first mode's f0 fell 2.5% (39.105 to 38.108 kHz at tt). Both odd-sized units are now wider, at 3.5 and 4.48 um, in the unit's own bin.
- **Mode flip settles in 4.2 to 4.6 us, not 1 to 2 us.** The design review expected the bias step on a mode flip to settle in 1 to 2 us. The bias bench, which judges it as start-up at each load's gate line, reads 4.2 to 4.6 us at the three corners in both directions; on a rise the source current first dips to 0.62 of its new value, and ib3's two-unit line settles last. It is inside the 32 us precharge that the sequencer holds on every mode change, so no row moves; we keep it as measured.

## ADC buffer

- **Plain two-stage opamp had no headroom.** An nfet pair with a pfet mirror load needed about 1.9 V at ss_cold, because the pfet |Vgs| is near 1 V at 1 uA. We folded the first stage (pfet cascodes with their gates at vssa into an nfet mirror) and kept the nfet common-source second stage with Miller compensation.
- **Buffer port list.** The unity-gain connection needs the inverting input as a pin, so rq_buf has an `inn` port, tied to `out` in rq_afe.

## Kit models

- **Negative Pclm bins.** Some geometries fall in bins whose Pclm is negative at every process: pfet_01v8 at w=4 nf=2 for L of 8 and 20 um (and 1 um fingers at long L), and nfet_01v8_lvt at w=6 l=0.5 nf=4. signoff's ngspice init sets ng_nomodcheck, which hides the fault, so these devices gave wrong output conductance without a message. The bias units, the buffer's current sources and one OTA device now use other finger counts, and `make test` runs scripts/check_bins.py, which loads every geometry in cells/ at tt, ss and ff without that setting.
- **Faulty bins at the new sizes.** pfet_01v8 w=6 l=0.5 at nf=2 (3 um fingers) has a negative Pscbe2 at tt, ss and ff, so XHELPP is one 6 um finger. nfet_01v8 at w=5 with nf=8 for L of 0.6 to 1.2 um, and w=6 or 7 at nf=8 for L of 0.5 to 1.2 um, fall in bins with negative Pclm and Dsub, which ruled out 0.625 and 0.75 um gm fingers at a longer L (scripts/check_bins.py).

## Sequencer and benches

- **READY before the output settled.** With N_SETTLE = 48 the wake bench raised READY at 82 us while the output settled at 102 us after en, because the OTA offset rings out with the 32 us envelope time constant. N_SETTLE is now 76, so READY rises at 110 us at tt. The wake stretch rows (90 us) are missed. With the offset removed at its cause (OTA unit above), the output is within 3 mV by 20.4 us at tt (`signoff sim signoff/ramquad.toml wake --corner tt`), and N_SETTLE is 54, for READY at 88 us.
- **Runs killed for memory.** Each ngspice run with the kit's mismatch models and the extracted core holds about 1.1 GB. With `make mc`, `make crossings` and CI side by side, up to 17 runs at once filled the 24 GB machine, and the kernel killed runs ("ngspice failed: -9"), which signoff counts as failures. The trim search was the worst: it kept every node of the drawn core for all 32 codes and grew to nearly 4 GB, so eight searches in one CI run could not fit even alone. It now saves only the output and drops each code's plot once measured, and holds 1.19 GB with the same code and f0 at tt (`signoff sim signoff/ramquad.toml trim --corner tt`). We run the sweeps alone, or beside CI on one core each.
- **DAC bench too slow for 300 samples.** Each of the dac bench's 33 operating points needs dynamic gmin stepping, and a sample took about 90 s alone and 2.3 to 3.8 min with eight at once, so 300 samples at three corners would take about 4.4 h. A dc sweep of one code source decoded into the five pins gave the same figures but no speed-up, because Newton failed even from the previous code's solution. The cause was the load on ibuf, not the bias bank: the whole buffer's unity-gain loop took about 900 of the 1090 Newton iterations of each operating point. The netlist itself loads in 2.3 s; the 53 s we had put down to its load was the first operating point. ibuf is a mirror branch of its own, so I1 does not depend on its load, and the bench now loads it with a copy of the buffer's bias diode (XMB), which a test holds equal to the cell's. With `.option noopiter` a run takes about 30 s in place of 3.6 min (one core of a busy machine), 18 s with KLU at ff_hot, and the four figures agree with the old bench to 4.3e-7 relative at tt, ss_cold, ff_hot and three samples at tt (`signoff sim signoff/ramquad.toml dac`, one core). noopiter alone saved only 9%; it halves each operating point once the buffer's loop is gone.
- **Echo bench timed out in CI.** In a clean-clone CI run of commit bc5755b (empty HOME, with one `make crossings` run beside it on one core), the echo command at tt and at ff_hot had not finished after its 20 minutes, so function and function_tt gave no value and CI failed. Its trim search took 6.6 min and the 770 us transient of the drawn core with the 1 MHz clock 13 min or more; the wake runs took 18 to 19 min. The wake and echo benches, each a trim search and then a transient, now get 30 min; thd (12 min at worst) and supply keep 20.
- **vlnggen output name.** With SystemVerilog sources only, vlnggen writes a library named `.so` in its folder, which the Makefile renamed to build/rq_seq_cosim.so. The Makefile no longer uses vlnggen (echo at ff_hot, below).
- **Cosim library not found in command benches.** The echo script read benches/top_bench.inc as text, so `$ROOT` reached ngspice unexpanded and d_cosim loaded nothing. ngspice reports that without the word "error", so the run went on with the sequencer's outputs stuck at zero and READY never rose. The script now expands `$ROOT`, and every scripted run fails on "failed" or "cannot open" in the log too.
- **Sequencer registers kept their state.** The flops' clock stops when en falls, so the registers kept their ones and a second wake would have skipped the precharge. Every flop, the synchroniser included, is now cleared asynchronously while en or rst_n is low, and the wake bench wakes twice.
- **Clock current of the dlclkp gate in power-down.** The glitch-free gate first mapped to sky130_fd_sc_hd__dlclkp_1, whose CLK input drives inverters directly, so the 1 MHz clock still switched them with en or rst_n low. With the bench's 10 ns edges their crowbar current is about 105 fC a cycle. The routed sequencer alone at ff, 70 C and 1.9 V (the kit's ngspice ff corner, not signoff's models) drew 130 nA with en low, against the 40 nA that the budget gives the logic. The gate is now three kit cells: or2b_1 (clk or not run) into the GATE_N of a dlrtn_1 reset by run, then and2_1 with clk. In power-down the or2b output and the latch are held, so the clock stops at the two gates' inputs.
- **Clock tree ahead of the gate.** With the kit-cell gate the stock CTS built its tree on clk itself, balancing the latch's gate pin against the flops. Its root and delay buffers (clkbuf_8) sat on clk and would switch in power-down. The flow now gives CTS the gated net alone as its root (CTS_ARGS with -clk_nets clk_gated), and clk reaches only the or2b and the and2.
- **Clock edges stepped over.** With a pulse clock and a 0.2 us step limit the same run read 49 nA, because no time point falls inside most 10 ns edges. The supply bench draws the edges as a repeated PWL with a corner every 1 ns, which read 130 nA, as a 0.2 ns step limit did (122 nA).
- **Supply bench too slow with the cells in the whole filter.** The top with the gate-level sequencer in place of d_cosim had not finished after 30 minutes at ff_hot (signoff sim, one core shared with another run), because every 1 ns clock corner drags the drawn core's matrix through small steps. The bench now makes two runs at each corner: the filter with the d_cosim sequencer (6.7 min at ff_hot) and the routed sequencer alone on its own supply, whose averages over the same windows are added. Its outputs are static in every window, so the split loses nothing there.
- **Gate-level sequencer miscounts at transistor level.** In the supply bench's logic run at ff_hot the routed sequencer raised READY at 170.5 us, against 178.5 us for the RTL in d_cosim. A plain ngspice rerun saving the counter showed count_0 rising about 2 ns before its leaf clock at the first counting edge, and the clock gate's latch output dropping as the latch closed, so one edge counted twice; pre_n came at edge 30 and READY at edge 82 (RTL: 34 and 88). With `.option method=gear` it counted further off, with `.option cshunt=0.5f` it came at 33 and 83, and the netlist after the next flow run missed edges instead (38 and 92). The same routed netlist on the kit's Verilog cell models counts right in Icarus. The kit's cell netlists carry no wiring capacitance, so a time step of a few ns that lands inside a clock edge let a latch settle into its other state. With steps held to 2 ns the cells count as the RTL does (edges 2, 34 and 88), and the supply bench's logic run now holds that limit and checks READY against the RTL's (row gate_level_ready: 0.0095 us at ff_hot, `signoff sim` on commit 3667d97, with pd_na 10.19 nA of which the logic's 4.07 nA). Its logic run takes 20 min of the bench's 26 at ff_hot.
- **Hold buffers drawing current at ss_cold.** The clean-clone CI run of commit bb2b84f read 582 nA of power-down current at ss_cold from the sequencer's cells, and READY from the cells 1 us early there. An operating point of that deck in signoff's ngspice settings (HSPICE compatibility, which applies the kit's scale to the cells) put 145 nA through each of the four dlygate4sd3_1 hold buffers; plain ngspice settings read 0.7 nA. The flow now leaves the dlygate4sd cells out, hold repair takes clkdlybuf4s cells, and the same operating point reads 0.72 nA at ss_cold, 0.91 nA at tt and 3.9 nA at ff_hot. Our earlier plain-ngspice checks of the cells had missed it, because they ran without signoff's settings.
- **THD read during the start-up transient.** The thd bench's window began 6.3 to 7.2 periods after the sine started, while the output's envelope was still settling, and read -56.84 / -55.31 / -57.44 dBc at tt / ss_cold / ff_hot. THD settles by about 0.45 dB a period there. The window now starts 11 periods after the sine, within 0.05 dB of later windows at every corner, and reads -56.66 / -56.05 / -57.38 dBc (`signoff sim signoff/ramquad.toml thd`, commit a72e4db).
- **Power-down current after a wake is not steady.** In the supply bench's logic run at ff_hot, the sequencer's cells drew 4.51 nA 5 to 10 us after en fell, 4.39 nA 20 to 60 us after, and less after a shorter active time, against 3.92 nA from the operating point. Both power-down windows therefore stay before the wake, where the current is static within 0.2% of a 20 us window. The excess after a ping is about 15% of the cells' share, far under the 100 nA row.
- **Wake bench's final value not settled at 160 us.** With the unit's 1 um gm fingers and doubled out-side cascodes, the unit's systematic offset is about -2 mV, against -0.25 mV before, and the precharge release puts a step of about 2.2 mV on the output at tt. In a clean-clone CI run of commit 63d74a5 the wake bench stopped at tt and ff_hot because the output still rang by 103 to 197 uV over the last period of its 160 us windows, against the 50 uV that defines the final value. The ring decays with the envelope's 2Q/w0 of about 33 us, so the windows are now 230 us (wake bench at tt and ff_hot, READY after settling by 49.09 us or more).
- **CI over its 30-minute aim.** A clean-clone CI run took 69 to 84 min, about 445 core-minutes on 8 cores (the table in the README). The trim, wake and echo benches each scanned all 32 codes by AC; the wake, echo and thd transients ran far past what their figures need, with the 1 MHz bench clock's edges throughout; the supply bench's gate-level logic ran 260 us at a 2 ns step; every dac operating point solved the buffer's loop; and the two configurations ran one after another. The trim search is now a bisection of at most seven AC runs that picks the full scan's code, the transients stop at what their rows need with the clock stopped after READY, the logic run is 130 us with its 1 ns edges and 2 ns limit kept, the dac bench loads ibuf with the buffer's bias diode, every deck but the noise decks uses KLU, and `make test` runs the configurations side by side.
- **Echo at ff_hot read -34.34 dB in CI, twice.** The project's CI runs of commits 85eb673 and 7a82743 both failed row function at ff_hot with exactly -34.34 dB, while tt read 0.3999 dB and every other row was met. Every run here reads 0.3169 dB: clean-clone CI runs of 138820b, 7e7c294 and 7a82743, the bench alone on 85eb673, twice with glibc's AVX, AVX2 and FMA code paths turned off, and hand reruns with KLU off, a 0.08 us step limit, reltol 5e-4, 1.899 V, 70.5 C or gmin 1e-11 (0.2472 to 0.3178 dB).
  - The figure is a filter held in precharge. The echo deck of the clean-clone CI run of 7a82743 at ff_hot, run by hand with pre_n tied to vssa, reads -34.34 dB; with bias_en tied low it reads -178.6 dB, and with mode tied high -10.25 dB. Started from all nodes at zero (uic), or with its operating point begun from bp and lp at 0 or 1.9 V, the deck reads 0.3169 dB, so the circuit shows no second state.
  - The bench took READY's first rise as proof of the wake. The RTL lowers pre_n only together with READY, so in CI either the sequencer's pre_n output never reached the circuit, or READY and pre_n fell back after READY rose, with the clock already stopped. We did not reproduce it: 55 hand runs of the deck to 130 us, with reltol from 5e-4 to 1.1e-3 and the step limit from 0.07 to 0.13 us, all released pre_n at 44.51 us and held it.
  - ngspice's Verilator shim, which vlnggen compiled in, frees the model's context when setup returns and reports an output only when it changes. An output event lost on ngspice's side, for instance with a timestep thrown away after it was posted, would then never be posted again.
  - Fix: the Makefile builds the library with the project's own shim, cosim/rq_seq_shim.cpp. Its context lives as long as the model. It reports a changed output at once, and every output again after each input edge, and d_cosim posts only those that differ from what ngspice holds. The echo bench also fails with the time at which READY or pre_n is low after READY rose, instead of reading a gain. With the new library the echo deck reads 0.3169 dB at ff_hot by hand, as does `signoff sim signoff/ramquad.toml echo --corner ff_hot` (code 11, READY 88.51 us); the clean-clone CI run of commit d20a6d3, with the buffer extracted, read 0.3189 dB there. Whether the shim removes what failed in the project's CI is shown only by that CI.
- **Hand runs without the run's init file.** A signoff deck run with plain `ngspice -b` skips the run folder's spice/.spiceinit (ngbehavior=hsa, numdgt=10), took 74 s in place of 15 s and gave a different f0. Hand runs point SPICE_USERINIT_DIR at the run's spice/ folder.
- **Model snapshot moved with KLU.** The clean-clone CI run of commit e40f1de failed row model_snapshot at tt: with KLU the model bench's block runs gave G1 and VOS 2.5 and 2.8 parts per million away from tests/cases/rq_model_tt.svh, over the 1 ppm that the row allows, and the other parameters within it. The snapshot is written again by `make model-parameters` with the solver that CI runs.

## Model

- **Tanh OTAs optimistic on THD (review finding V7).** At tt and 50 mVpp the model read -60.5 dBc against the transistors' -58.41. Each unit's DC sweep, fitted with odd and even terms, still gave the model -65.7 dBc: a unit driven by a 25 mV sine at 39 kHz shows HD2 of -60.0 (OTA1) and -57.6 dBc (OTA2), against -62.7 and -65.0 from its DC sweep, because the tail's and the inputs' charge move as one side turns off. The model now also takes each unit's nonlinear charge from an ac run at every 10 mV of the sweep, and reads -58.88 dBc at tt (model bench, commit 07aee7e). The buffer's static transfer gives HD2 of only -94.8 dBc at 400 mV, 30 dB under its sines at 40 kHz, so the buffer is fitted to its harmonics at the mode's frequency.
- **Model's output never left 3 mV (review finding V8).** It held bp and lp at vcm in precharge, every unit had one offset, and the buffer was ideal. It now takes the held values, the release step, two effective offsets and the buffer's start from block benches. It still settles in 11.9 to 12.5 us at tt and ss_cold, where the transistors take 22.8 to 24.7 us: in the transistors the OTAs' start pulls bp by up to -1.6 mV and vcm by -1.2 mV (through the bench's 10 kOhm) while precharge holds them, 12 to 28 us after en, and the model holds bp at a constant level there. We did not model that start; the agreement record says by how much it misses.
- **One wake sample undecided.** In make mc's wake at tt on commit e2319de, sample 10028 (final bp 7.22 mV, lp -7.40 mV from vcm) still rang by 53 uV over the last 25 us of its 230 us window, over the 50 uV that defines the final value, so the bench gave no settle time. Read by hand with the last value as final it settles 64.99 us after en. The record keeps it as a failed run, and the logic bench's slowest-sample case takes sample 10017 (64.99 us) with 10028 left out by name.
- **Planted fault stopped the model bench.** In the clean-clone CI run of commit 7e7c294 the fault ib3_source_half_width was not caught: with ib3 halved, Q is near 5.9 and the model's own wake still rang by 109 uV over the last 25 us of the wake bench's 230 us window, so the model bench stopped with an error before it printed Q, and model_q read no value rather than a miss. The model's wake now runs four times that window; the fault reads model_q 5.891 (missed) at tt, and the nominal settle time at tt stays 11.89 us (`signoff sim` at tt on the change).
- **Buffer fit missed on the drawn buffer.** With rq_buf extracted, a clean-clone CI run of commit fdc6447 gave no value for row model_f0_58k at ss_cold: the model bench stopped because its polynomial for the buffer, with powers up to the ninth, read HD3 at 300 mV as -72.7 dBc against the buffer's -74.0, over the fit's 1 dB. There the drawn buffer's HD3 climbs by 23 dB from 200 to 300 mV and 20 dB more to 400 mV. Powers up to the eleventh give ten coefficients for the ten measured harmonics and fit all six corners and modes of that run within 1 dB. The model bench at ss_cold in the second mode then reads model_f0 0.088% (`signoff sim`), and the tt snapshot is written again by `make model-parameters`.
