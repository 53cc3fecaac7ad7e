RTL := rtl/rq_seq.sv rtl/rq_seq_cosim.sv
BUILD := build

.PHONY: all cosim layout gates figures plots test bins echo logic clean mc crossings error-split doublet sweeps-clean model-trim model-ping model-thd model-parameters model-compare model-slowest

all: cosim layout gates

# COSIM LIBRARY
# Verilator's model of the sequencer with the project's own d_cosim shim, cosim/rq_seq_shim.cpp,
# in place of the one that ngspice's vlnggen compiles in. That shim frees the model's context when
# setup returns, and reports an output only when it changes, so an output event lost on ngspice's
# side would never be posted again (doc/failures.md, echo at ff_hot).
COSIM_HEADERS := $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT)/include
COSIM_DEFINES := -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 -DVM_TRACE=0

cosim: $(BUILD)/rq_seq_cosim.so

$(BUILD)/rq_seq_cosim.so: $(RTL) cosim/rq_seq_shim.cpp
	test -f $(COSIM_HEADERS)/ngspice/cosim.h || { echo "no ngspice/cosim.h under $(COSIM_HEADERS)"; exit 1; }
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	verilator --cc --build -j 1 --Mdir $(BUILD)/cosim --prefix Vrq_seq_cosim --top-module rq_seq_cosim -Wno-fatal -CFLAGS -fpic $(RTL) > $(BUILD)/cosim/verilator.log 2>&1
	$(CXX) -shared -fpic -Os -faligned-new $(COSIM_DEFINES) -I$(BUILD)/cosim -I$(VERILATOR_INCLUDE) -I$(VERILATOR_INCLUDE)/vltstd -I$(COSIM_HEADERS) \
	  cosim/rq_seq_shim.cpp $(BUILD)/cosim/Vrq_seq_cosim__ALL.a $(BUILD)/cosim/libverilated.a -pthread -latomic -o $@

# KIT CELLS OF THE GATE-LEVEL SEQUENCER
# The supply bench runs cells/rq_seq_gates.spice on the kit's own cell netlists, which are read
# from the kit here rather than copied into the project.
gates: $(BUILD)/cells/rq_seq_kit_cells.spice

$(BUILD)/cells/rq_seq_kit_cells.spice: cells/rq_seq_gates.spice scripts/gate_netlist.py
	python3 scripts/gate_netlist.py cells $< $@

# LAYOUT
# The unit first: the core's script loads it before generating its own devices. The bias bank
# loads neither and writes only its GDS. Magic's batch run exits 0 after a script error, so the
# log decides.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One run draws every block, so each block's output is listed. A kit generator that clamps a size
# says "must be" in the log.
LAYOUT_BLOCKS = rq_ota rq_core rq_buf rq_bias

layout: $(BUILD)/layout/rq_core.gds $(BUILD)/layout/rq_buf.gds $(BUILD)/layout/rq_bias.gds

$(BUILD)/layout/rq_core.gds $(BUILD)/layout/rq_buf.gds $(BUILD)/layout/rq_bias.gds &: $(addprefix layout/,$(addsuffix .tcl,$(LAYOUT_BLOCKS)))
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	for block in $(LAYOUT_BLOCKS); do \
	  $(MAGIC) layout/$$block.tcl > $(BUILD)/layout/$$block.log 2>&1 < /dev/null || exit 1; \
	  if grep -iE "error|must be|invalid|can't|unknown" $(BUILD)/layout/$$block.log; then exit 1; fi; \
	  test -s $(BUILD)/layout/$$block.gds || { echo "no $$block.gds"; exit 1; }; \
	done

# FIGURES
# The committed pictures of the drawn blocks, made from the layouts just built.
figures: layout
	python3 scripts/layout_png.py $(BUILD)/layout/rq_core.gds doc/figures/rq_core_layout.png
	python3 scripts/layout_png.py $(BUILD)/layout/rq_buf.gds doc/figures/rq_buf_layout.png
	python3 scripts/layout_png.py $(BUILD)/layout/rq_bias.gds doc/figures/rq_bias_layout.png

# PLOTS
# The datasheet's plots from a signoff run folder and doc/model.md's trim record. COMMIT names
# the run's commit, by default the checkout's.
RUN ?= $(BUILD)/signoff/ramquad
plots:
	python3 scripts/plots.py $(RUN) $(if $(COMMIT),"$(COMMIT)")

clean:
	rm -rf $(BUILD)

# TESTS
# The scripts' own tests, the kit bin check, then the whole sign-off of every configuration, side
# by side. ramquad's benches take nearly all of the time, so it gets every core; each drawn block's
# own configuration needs about a minute on one core, and runs beside it on one more worker.
CORES := $(shell nproc)
CONFIGS = $(filter-out %.limits.toml signoff/ramquad.toml,$(wildcard signoff/*.toml))

test: cosim layout gates
	python3 -m pytest -q tests
	python3 scripts/check_bins.py
	mkdir -p $(BUILD)/test
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run -j 1 $$config > $(BUILD)/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(CORES) signoff/ramquad.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/test/$$(basename $$config .toml).log; done; \
	exit $$status

bins:
	python3 scripts/check_bins.py

# LOGIC
# The sequencer's Verilator bench and Icarus reset test, as the logic bench runs them.
logic:
	python3 scripts/logic.py

# MAIN JOB
echo: cosim
	signoff sim signoff/ramquad.toml echo --corner tt --samples 0

# MODEL RECORDS
# The model bench at tt in the first mode, then a record that is too long for CI, each written
# to its own section of doc/model.md.
model-trim model-ping model-thd model-parameters: cosim layout
	MODEL_RECORD=$@ signoff sim signoff/ramquad.toml model --corner tt --samples 0 --at fsel=0

# MODEL AGAINST THE TRANSISTORS
# The model, thd and wake benches at the three corners in each mode, each bench's corners in one
# sim; doc/model.md's agreement record is written from them.
COMPARE_CORNERS = tt,ss_cold,ff_hot
model-compare: cosim layout
	for fsel in 0 1; do \
	  for bench in model thd wake; do \
	    bash scripts/sweep_case.sh compare signoff/ramquad.toml $$bench $(COMPARE_CORNERS) 0 fsel_$$fsel --at fsel=$$fsel -j 3 $(SWEEP_OPTIONS) & \
	  done; wait; \
	done
	python3 scripts/model_compare.py

# SLOWEST WAKE SAMPLE
# The logic bench's second model case, tests/cases/rq_model_slowest.svh, from make mc's wake
# record at tt. A failed sample is left out only by name, and the case file says so: on commit
# e2319de sample 10028 still rang by 53 uV at the window's end (doc/mismatch.md).
MODEL_CASE_LEAVE_OUT = tt_fsel_0.0_sample_10028
model-slowest:
	python3 scripts/model_case.py $(BUILD)/sweeps/mc/wake_tt.json $(addprefix --leave-out ,$(MODEL_CASE_LEAVE_OUT))

# SWEEPS OUTSIDE CI
# Each run holds about 1.1 GB with the drawn core, so run one sweep at a time on a 24 GB machine.
# Each sim's figures are collected before the next one empties its folder. Cases run in the
# order below. Each case names its own commit, and
# the document is written again after each case, so a stopped sweep leaves the cases it ran.
SWEEP_RUN = Made by make $@; netlists as the configuration gives them (see each rq_core layout key).
# Options passed on to each signoff sim, for example SWEEP_OPTIONS="-j 4" beside another job.
SWEEP_OPTIONS =
MC_RUNS = $(foreach corner,tt ss_cold ff_hot,signoff/ramquad.toml:ac:$(corner):300:$(corner)) \
  $(foreach corner,ss_cold ff_hot,signoff/ramquad.toml:trim:$(corner):30:$(corner)) \
  signoff/ramquad.toml:wake:tt:30:tt:fsel=0 signoff/ramquad.toml:ota:tt:300:tt \
  $(foreach group,$(GROUPS),build/groups/ota_$(group).toml:ota:tt:300:tt_$(group)) \
  $(foreach group,$(GROUPS),build/groups/ota_$(group).toml:ac:tt:300:tt_$(group)) \
  $(foreach corner,tt ss_cold ff_hot,signoff/ramquad.toml:dac:$(corner):300:$(corner)) \
  $(foreach corner,ss_cold ff_hot,signoff/ramquad.toml:wake:$(corner):30:$(corner):fsel=0) \
  $(foreach corner,$(Q_EXTREMES),sweeps/crossings.toml:ac:$(corner):300:$(corner))
MC_RUNS += $(foreach corner,tt ss_cold ff_hot,signoff/ramquad.toml:ac:$(corner):300:$(corner)_58k:fsel=1) \
  $(foreach corner,ss_cold ff_hot,signoff/ramquad.toml:trim:$(corner):30:$(corner)_58k:fsel=1)
MC_CASES = $(foreach corner,tt ss_cold ff_hot,ac:$(corner):f0_khz,q,peak_gain_db dac:$(corner):down_pct,up_pct,step_pct,step_local_pct) \
  $(foreach corner,tt ss_cold ff_hot,ac:$(corner)_58k:f0_khz,q,peak_gain_db) \
  $(foreach corner,ss_cold ff_hot,trim:$(corner)_58k:code,f0_khz,f0_err_pct,mode_ratio) \
  trim:ss_cold:code,f0_khz,f0_err_pct,drift_pct trim:ff_hot:code,f0_khz,f0_err_pct,drift_pct \
  $(foreach corner,tt ss_cold ff_hot,wake:$(corner):$(WAKE_FIGURES)) $(foreach corner,$(Q_EXTREMES),ac:$(corner):f0_khz,q,peak_gain_db) \
  ota:tt:gm_us,offset_mv $(foreach group,$(GROUPS),ota:tt_$(group):gm_us,offset_mv ac:tt_$(group):q)
GROUPS = quad tails mirror
# The wake's figures, with what the model's settling takes from the slowest wake of each sample.
WAKE_FIGURES = code,ready_us,settle_us,ready_margin_us,held_bp_mv,release_bp_mv,final_bp_mv,final_lp_mv,buffer_offset_mv
# The two combinations whose nominal Q lies furthest below and above tt's in make crossings.
Q_EXTREMES = ss_1v7_70c_high ff_1v9_0c_low
CROSSING_CORNERS = ss_cold_high_supply ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES = ota:gm_us,gain,fp_mhz,offset_mv core:f0_khz,q dac:down_pct,up_pct,step_pct bias:start_us,ib1_na,ib3_na,ibuf_na buf:gbw_mhz,pm_deg ac:f0_khz,q,peak_gain_db trim:code,f0_err_pct,drift_pct
CROSSING_CASES = $(foreach corner,$(CROSSING_CORNERS),$(foreach entry,$(CROSSING_BENCHES),$(firstword $(subst :, ,$(entry))):$(corner):$(lastword $(subst :, ,$(entry)))))
# Q at every combination of process, supply, temperature and passives, and at tt (review finding V11).
COMBINATION_CORNERS = tt ss_cold ss_cold_passives_low ss_cold_high_supply ss_1v7_70c_low ss_1v7_70c_high ss_1v9_0c_low \
  ss_1v9_70c_low ss_1v9_70c_high ff_hot ff_hot_low_supply ff_hot_passives_high ff_1v7_0c_low ff_1v7_0c_high \
  ff_1v7_70c_high ff_1v9_0c_low ff_1v9_0c_high
COMBINATION_CASES = $(foreach corner,$(filter-out $(CROSSING_CORNERS),$(COMBINATION_CORNERS)),ac:$(corner):f0_khz,q,peak_gain_db)

mc: cosim layout
	python3 scripts/mismatch_groups.py
	for entry in $(MC_RUNS); do \
	  set -- $$(echo $$entry | tr : ' '); \
	  bash scripts/sweep_case.sh mc $$1 $$2 $$3 $$4 $$5 $${6:+--at $$6} $(SWEEP_OPTIONS); \
	  python3 scripts/sweep_table.py write mc doc/mismatch.md "Mismatch sweeps" sweeps/mismatch.md.in "$(SWEEP_RUN)" $(MC_CASES); \
	done

crossings: cosim layout
	for corner in $(CROSSING_CORNERS); do for entry in $(CROSSING_BENCHES); do \
	  bash scripts/sweep_case.sh crossings sweeps/crossings.toml $${entry%%:*} $$corner 0 $$corner; \
	  python3 scripts/sweep_table.py write crossings doc/crossings.md "Crossings" sweeps/crossings.md.in "$(SWEEP_RUN)" $(CROSSING_CASES) $(COMBINATION_CASES); \
	done; done
	for corner in $(filter-out $(CROSSING_CORNERS),$(COMBINATION_CORNERS)); do \
	  bash scripts/sweep_case.sh crossings sweeps/crossings.toml ac $$corner 0 $$corner; \
	  python3 scripts/sweep_table.py write crossings doc/crossings.md "Crossings" sweeps/crossings.md.in "$(SWEEP_RUN)" $(CROSSING_CASES) $(COMBINATION_CASES); \
	done

ERROR_SPLIT_CORNERS = tt ss_cold_passives_typical ff_hot_passives_typical tt_passives_low tt_passives_high
ERROR_SPLIT_CASES = $(foreach corner,$(ERROR_SPLIT_CORNERS),ac:$(corner):f0_khz,f0_err_pct,q)

error-split: cosim layout
	for corner in $(ERROR_SPLIT_CORNERS); do \
	  bash scripts/sweep_case.sh split sweeps/error_split.toml ac $$corner 0 $$corner; \
	  python3 scripts/sweep_table.py write split doc/error_split.md "Error split" sweeps/error_split.md.in "$(SWEEP_RUN)" $(ERROR_SPLIT_CASES); \
	done

# SPECIFIED DOUBLET
# The specification's doublet (sweeps/doublet/rq_ota.spice) against the built unit, both on the
# schematic. Each variant runs in a copy of the project's files whose cells/rq_ota.spice is that
# variant, and its records are copied back under the case name CORNER_VARIANT.
DOUBLET_RUNS = ota:tt:0 ota:tt:300 ota:ss_cold:0 ac:tt:0 ac:ss_cold:0
DOUBLET_CASES = $(foreach variant,built specified,ota:tt_$(variant):gm_us,gain,fp_mhz,offset_mv \
  ota:tt_$(variant)_mismatch:gm_us,offset_mv ota:ss_cold_$(variant):gm_us,gain,fp_mhz,offset_mv \
  ac:tt_$(variant):f0_khz,q,peak_gain_db ac:ss_cold_$(variant):f0_khz,q,peak_gain_db)

doublet:
	for variant in built specified; do \
	  copy=$(BUILD)/variants/$$variant; mkdir -p $$copy $(BUILD)/sweeps/doublet; \
	  git ls-files | tar -cf - -T - | tar -xf - -C $$copy; \
	  if [ $$variant = specified ]; then cp sweeps/doublet/rq_ota.spice $$copy/cells/rq_ota.spice; fi; \
	  for entry in $(DOUBLET_RUNS); do \
	    set -- $$(echo $$entry | tr : ' '); \
	    case=$$2_$$variant; if [ $$3 != 0 ]; then case=$${case}_mismatch; fi; \
	    if [ ! -f $(BUILD)/sweeps/doublet/$$1_$$case.json ]; then \
	      (cd $$copy && bash scripts/sweep_case.sh doublet signoff/ramquad.toml $$1 $$2 $$3 $$case --schematic) && \
	      cp $$copy/build/sweeps/doublet/$$1_$$case.json $(BUILD)/sweeps/doublet/ || exit 1; \
	    fi; \
	    python3 scripts/sweep_table.py write doublet doc/doublet.md "Specified doublet" sweeps/doublet.md.in \
	      "Made by make doublet, on the schematic of every cell." $(DOUBLET_CASES); \
	  done; \
	done

# Records stay in build/sweeps across runs, so that a stopped sweep resumes; empty them after a design change.
sweeps-clean:
	rm -rf $(BUILD)/sweeps
