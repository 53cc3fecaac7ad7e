RTL := rtl/rq_seq.sv rtl/rq_seq_cosim.sv
BUILD := build

.PHONY: all cosim test bins echo clean

all: cosim

# COSIM LIBRARY
# vlnggen names its output after a .v source, so with .sv sources alone it writes
# a bare ".so" in its folder, which is renamed here.
cosim: $(BUILD)/rq_seq_cosim.so

$(BUILD)/rq_seq_cosim.so: $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module rq_seq_cosim -Wno-fatal $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	cp $(BUILD)/cosim/.so $@

clean:
	rm -rf $(BUILD)

# TESTS
# The scripts' own tests, the kit bin check, then the whole sign-off of every configuration.
test: cosim
	python3 -m pytest -q tests
	python3 scripts/check_bins.py
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

bins:
	python3 scripts/check_bins.py

# MAIN JOB
echo: cosim
	signoff sim signoff/ramquad.toml echo --corner tt --samples 0
