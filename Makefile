IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/rtl

.PHONY: all rtl logic-test gmid plots system system-steps test layout layout-picture

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: rtl

# WHOLE CIRCUIT AT THE TYPICAL CORNER
system: rtl layout
	signoff sim signoff/maeboostlna.toml system --corner tt --samples 0

# STEP CONVERGENCE OF THE WHOLE CIRCUIT AT TT, WITH THE RECEIVE GAIN EVERY 100 NS AFTER DONE
# Outside signoff, one run at a time; the 7.5 ps run takes about 20 minutes.
SYSTEM_STEPS := 7.5e-12 15e-12 25e-12 30e-12 50e-12

system-steps: rtl
	for step in $(SYSTEM_STEPS); do \
	  PYTHONPATH=. python3 benches/system.py --corner tt --step $$step --charge-tolerance 1e-16 --tail 1.5e-6 \
	    --out build/system/step_$$step || exit 1; \
	done

# TESTS AND SIGN-OFF
test: rtl layout
	python3 -m pytest -q tests
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

# DRAWN BLOCKS
# lna_core, lna_bias and tune_bank from one gdstk script, into build/gds
layout:
	python3 layout/draw_core.py --out build/gds

layout-picture:
	python3 layout/draw_core.py --out build/gds --picture doc/lna_core.png lna_core

# GM/ID TABLES
gmid:
	python3 scripts/gmid_tables.py --jobs 4

# DATASHEET PLOTS, FROM THE GAIN BENCH'S RUN LOGS, EXTRACTED AND SCHEMATIC
# signoff sim exits non-zero when a row is missed, as on the extracted blocks, so its status is not taken;
# the plot script fails on a missing or garbled run log instead
plots: layout
	-signoff sim signoff/maeboostlna.toml gain
	rm -rf build/plots/extracted && mkdir -p build/plots
	cp -r build/signoff/maeboostlna.sim.gain/spec/gain build/plots/extracted
	-signoff sim signoff/maeboostlna.toml gain --schematic
	rm -rf build/plots/schematic
	cp -r build/signoff/maeboostlna.sim.gain/spec/gain build/plots/schematic
	PYTHONPATH=. python3 scripts/plot_gain_codes.py --extracted build/plots/extracted --schematic build/plots/schematic


# LOGIC FOR NGSPICE D_COSIM
rtl: $(BUILD)/tune_search.vvp $(BUILD)/tune_search.spice

$(BUILD)/tune_search.vvp: rtl/tune_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# d_cosim takes no environment variable in sim_args, so the model line is
# written here with the absolute path and the decks include it from $$ROOT
$(BUILD)/tune_search.spice: | $(BUILD)
	echo '.model tune_search d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$(BUILD)/tune_search.vvp"]' > $@

# ICARUS BENCHES
logic-test: $(BUILD)/tune_search_tb.vvp
	$(VVP) -n $<

$(BUILD)/tune_search_tb.vvp: rtl/tune_search.sv tests/bench/tune_search_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD):
	mkdir -p $@
