# Build, tests and sign-off of the modulator

PYTHON ?= python3
BUILD := build

DWA_RTL := rtl/dwa.sv

.DELETE_ON_ERROR:
.PHONY: all layout dwa-sim test check loop-sine loop-long crossings

all: $(BUILD)/dwa_cosim.so layout

# Drawn first integrator
# The PDK's PCells exist only inside the KLayout application, so the script
# runs in klayout, not in a plain Python.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(BUILD)/extracted/int1_merged.spice $(BUILD)/extracted/ota1_merged.spice

$(BUILD)/gds/int1.gds $(BUILD)/gds/ota1.gds &: $(wildcard layout/*.py)
	mkdir -p $(BUILD) && rm -f $(BUILD)/gds/int1.gds $(BUILD)/gds/ota1.gds
	klayout -zz -r layout/int1.py >$(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	test -f $(BUILD)/gds/int1.gds -a -f $(BUILD)/gds/ota1.gds || { cat $(BUILD)/layout.log; echo "layout/int1.py wrote no GDS" >&2; exit 1; }

# Extracted blocks with their parallel fingers merged, which the sign-off
# simulates in place of Magic's finger-by-finger netlists
$(BUILD)/extracted/%_merged.spice: $(BUILD)/gds/%.gds python/merge_fingers.py $(wildcard spice/*.spice)
	signoff extract signoff/$*.toml -D merged= --out $(BUILD)/extract/$* $*
	$(PYTHON) python/merge_fingers.py $(BUILD)/extracted/$*.spice $@

doc/int1_layout.png: $(BUILD)/gds/int1.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# d_cosim library
# vlnggen names its library after the first .v argument and writes it to the
# working directory (".so" for .sv sources), so it runs in a folder of its own
# on a .v link to the wrapper.
$(BUILD)/dwa_cosim.so: rtl/dwa_cosim.sv $(DWA_RTL)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	ln -s $(CURDIR)/rtl/dwa_cosim.sv $(BUILD)/vlnggen/dwa_cosim.v
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module dwa_cosim dwa_cosim.v $(CURDIR)/$(DWA_RTL) \
		</dev/null >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlnggen/dwa_cosim.so || { cat $(BUILD)/vlnggen/vlnggen.log; echo "vlnggen made no library" >&2; exit 1; }
	mv $(BUILD)/vlnggen/dwa_cosim.so $@

# DWA bench (Verilator) and reset test (Icarus)
$(BUILD)/dwa_tb/Vdwa_tb: tests/dwa_tb.sv $(DWA_RTL)
	rm -rf $(BUILD)/dwa_tb
	mkdir -p $(BUILD)
	verilator --binary --build-jobs 2 --top-module dwa_tb --Mdir $(BUILD)/dwa_tb tests/dwa_tb.sv $(DWA_RTL) \
		>$(BUILD)/dwa_tb_build.log 2>&1 || { cat $(BUILD)/dwa_tb_build.log; exit 1; }

$(BUILD)/dwa_reset.vvp: tests/dwa_reset_tb.sv $(DWA_RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ tests/dwa_reset_tb.sv $(DWA_RTL)

# Misses go to stderr so that stdout holds the two figures alone.
dwa-sim: $(BUILD)/dwa_tb/Vdwa_tb $(BUILD)/dwa_reset.vvp
	$(BUILD)/dwa_tb/Vdwa_tb >$(BUILD)/dwa_tb.log
	vvp -n $(BUILD)/dwa_reset.vvp >$(BUILD)/dwa_reset.log
	grep '^miss' $(BUILD)/dwa_tb.log >&2 || true
	grep '^failures = ' $(BUILD)/dwa_tb.log
	grep '^reset_unknowns = ' $(BUILD)/dwa_reset.log

# Python tests, the cosim smoke test among them
test: all
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration, then the open list
# The configurations run side by side. Each other configuration takes one core
# and sdm, whose loop benches are the long ones, takes the rest, so the shares
# add up to the machine's cores. A run that leaves no exit status has failed.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

check: test
	@rm -rf $(BUILD)/check && mkdir -p $(BUILD)/check
	@others=$$(( $(words $(CONFIGS)) - 1 )); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		if [ $$name = sdm ]; then share=$$(( $(CORES) - others )); else share=1; fi; \
		[ $$share -ge 1 ] || share=1; \
		echo "== signoff run $$config -j $$share"; \
		( signoff run $$config -j $$share 2>&1; echo $$? >$(BUILD)/check/$$name.status ) | tee $(BUILD)/check/$$name.log & \
	done; \
	wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		code=$$(cat $(BUILD)/check/$$name.status 2>/dev/null || echo missing); \
		echo "== $$name: $$(tail -n 1 $(BUILD)/check/$$name.log), exit $$code"; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The main job: the -3 dBFS sine on the whole transistor circuit at tt
loop-sine: all
	signoff sim signoff/sdm.toml loop_sine --corner tt

# The 544-clock record, too long for CI (several hours)
loop-long: all
	signoff sim sweeps/long.toml loop_long --corner tt

# Block benches at the corner crossings, run once outside CI (about two and a half CPU-hours)
CROSSING_BENCHES := tgate ota1 ota2 comparator settle noise

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) -j 2 --out $(BUILD)/crossings
